"""Codes, fractional codes and reconstructed currents from burdenlog testbench waveforms."""

import bisect
import math
import re
from dataclasses import dataclass
from pathlib import Path

BITS = 10
CYCLE = 1e-6
# Trial k is strobed at cycle 18 + 3 k, and DONE rises at the start of cycle 49.
STROBE_BEFORE_DONE = [(31 - 3 * trial) * CYCLE for trial in range(BITS)]
SETTLED = 20e-9
CODE_DELAY = 0.5e-6
RESIDUE_LIMIT = 4.0
MATCH_LSB = 1.0

RAW = re.compile(r"^raw\s+(.*)$")
FIELD = re.compile(r"(\w+)=(\S+)")


@dataclass
class Conversion:
    code: int
    fractional: float
    step_mv: float
    residue_lsb: float
    clipped: bool = False


@dataclass
class Waveforms:
    time: list
    columns: dict

    def at(self, name, when):
        """Linear interpolation of one column."""
        values, time = self.columns[name], self.time
        if not time[0] <= when <= time[-1]:
            raise ValueError(f"{when:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
        index = bisect.bisect_left(time, when)
        if time[index] == when or index == 0:
            return values[index]
        share = (when - time[index - 1]) / (time[index] - time[index - 1])
        return values[index - 1] + share * (values[index] - values[index - 1])


def read_waveforms(path):
    """A file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise ValueError(f"{path}: the first line names no columns")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise ValueError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        rows.append([float(word) for word in words])
    if len(rows) < 2:
        raise ValueError(f"{path}: no waveform")
    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    return Waveforms(columns.pop("time"), columns)


def rising_edges(waves, name, threshold):
    """Times at which a column crosses the threshold upward."""
    values, time, edges = waves.columns[name], waves.time, []
    for index in range(1, len(values)):
        if values[index - 1] < threshold <= values[index]:
            share = (threshold - values[index - 1]) / (values[index] - values[index - 1])
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return edges


def trial_codes(code):
    """The code on the P array during each trial, MSB first."""
    codes = []
    for trial in range(BITS):
        bit = BITS - 1 - trial
        codes.append((code >> (bit + 1) << (bit + 1)) | (1 << bit))
    return codes


def fractional_code(code, trial_volts, final_volts):
    """Integer code plus the residue over the measured LSB step, less half an LSB.

    The step is the slope of a straight line through the trial voltages of TOPP - TOPN against the trial codes,
    so it comes from the same conversion. The half LSB makes each integer code stand for the centre of its step.
    An input beyond either end leaves its end code with a residue pointing outward, which is returned as clipped.
    """
    codes = trial_codes(code) + [code]
    volts = list(trial_volts) + [final_volts]
    mean_code, mean_volts = sum(codes) / len(codes), sum(volts) / len(volts)
    spread = sum((one - mean_code) ** 2 for one in codes)
    step = sum((one - mean_code) * (volt - mean_volts) for one, volt in zip(codes, volts)) / spread
    if not step > 0:
        raise ValueError(f"the DAC step is {step:g} V a code, so TOPP - TOPN does not rise with the code")
    residue = -final_volts / step
    if code in (0, 2 ** BITS - 1) and abs(residue) > RESIDUE_LIMIT and (residue < 0) == (code == 0):
        return Conversion(code, float(code), step * 1e3, residue, clipped=True)
    if not -RESIDUE_LIMIT <= residue <= RESIDUE_LIMIT:
        raise ValueError(f"the residue after the last trial is {residue:.2f} LSB, so the search went wrong")
    return Conversion(code, code + residue - 0.5, step * 1e3, residue)


def done_edges(waves):
    """Times at which DONE rose for a conversion that the run holds whole."""
    high = max(waves.columns["v(done)"])
    if high < 0.9:
        raise ValueError("DONE never rose, so no conversion finished")
    return [done for done in rising_edges(waves, "v(done)", high / 2)
            if done + CODE_DELAY <= waves.time[-1] and done - STROBE_BEFORE_DONE[0] >= waves.time[0]]


def conversion_at(waves, done):
    """The conversion whose DONE rose at the given time."""
    threshold = max(waves.columns["v(done)"]) / 2
    code = sum((waves.at(f"v(code{bit})", done + CODE_DELAY) > threshold) << bit for bit in range(BITS))
    difference = lambda when: waves.at("v(xdut.topp)", when) - waves.at("v(xdut.topn)", when)
    trials = [difference(done - before - SETTLED) for before in STROBE_BEFORE_DONE]
    return fractional_code(code, trials, difference(done - SETTLED))


def conversions(waves):
    """Every complete conversion in a run, in order."""
    return [conversion_at(waves, done) for done in done_edges(waves)]


def raw_points(log_text, predecessors=True):
    """The 'raw' lines that a deck echoes: which data file, conversion, predecessor and input current to judge."""
    points = []
    for line in log_text.split("\n"):
        match = RAW.match(line.strip())
        if not match:
            continue
        fields = dict(FIELD.findall(match[1]))
        try:
            point = {"data": fields["data"], "iin": float(fields["iin"]), "conversion": int(fields["conversion"]),
                     "temp": float(fields.get("temp", "nan"))}
            if predecessors:
                point["previous"] = int(fields["previous"])
        except (KeyError, ValueError) as error:
            raise ValueError(f"garbled raw line: {line.strip()!r}") from error
        if predecessors and point["previous"] != point["conversion"] - 1:
            raise ValueError(f"conversion {point['conversion']} must be judged after conversion "
                             f"{point['conversion'] - 1}, not after {point['previous']}: {line.strip()!r}")
        points.append(point)
    if not points:
        raise ValueError("the deck printed no raw line")
    return points


def check_predecessor(point, previous, result):
    """Refuse a judged conversion unless the one before it was a real conversion at the same input.

    A dead conversion after a reset reads code 0 with a residue inside the step, unlike an input clipped below
    the range, so code 0 before a judged code above 0 is refused. Code 0 before code 0 is an input just below
    the range, which mismatch can put there, and the distance decides. A predecessor more than MATCH_LSB away
    from the judged conversion was still settling or converted another current.
    """
    where = f"{point['data']} conversion {point['conversion']}"
    if previous.code == 0 and not previous.clipped and result.code != 0:
        raise ValueError(f"{where} follows code 0, a dead conversion, so it follows no real conversion")
    if abs(result.fractional - previous.fractional) > MATCH_LSB:
        raise ValueError(f"{where} reads {result.fractional:.3f} after {previous.fractional:.3f}, more than "
                         f"{MATCH_LSB:g} LSB apart, so it follows no conversion at the same current")


def point_conversions(folder, log_text, predecessors=True):
    """Each raw point with its judged conversion, and with its predecessor checked unless predecessors is False."""
    edges, cache, judged = {}, {}, []

    def pick(data, index):
        if data not in edges:
            waves = read_waveforms(Path(folder) / data)
            edges[data] = (waves, done_edges(waves))
        waves, found = edges[data]
        if not 0 <= index < len(found):
            raise ValueError(f"{data} holds {len(found)} conversions, not conversion {index}")
        if (data, index) not in cache:
            cache[data, index] = conversion_at(waves, found[index])
        return cache[data, index]

    for point in raw_points(log_text, predecessors):
        result = pick(point["data"], point["conversion"])
        if predecessors:
            previous = pick(point["data"], point["previous"])
            check_predecessor(point, previous, result)
            point["previous_code"], point["previous_fractional"] = previous.code, previous.fractional
        judged.append((point, result))
    return judged


def log10_ratio(current, reference):
    if current <= 0:
        raise ValueError(f"a current of {current:g} A has no logarithm")
    return math.log10(current / reference)
