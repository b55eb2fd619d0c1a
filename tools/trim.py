"""Production trim of a mismatch sample: the tester's search, and the trimmed part at 0, 27 and 70 C."""

import math
import os
import re
import sys
from pathlib import Path

from tools import conversion, figures, fit as fitting, mismatch, model

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "trim"
BITS = 7
DEFAULT_WORD = 64
# K moves by this share of its default value for each step of the word, and falls as the word rises (ktrim)
STEP = -0.0008
JUDGED = (10e-9, 1e-6, 200e-6)
TEMPERATURES = (27.0, 0.0, 70.0)
# The trimmed sample is converted at the range ends at each temperature, where the conversions depart most from
# the operating points. 1 uA takes its operating point and the mean shift of the two.
CONVERTED = {temp: (10e-9, 200e-6) for temp in TEMPERATURES}
FINGERPRINT_LSB = 1e-3

# an operating point counts only where the slow nodes of the reference path show a settled state
RETRY_FACTORS = (1.0, 1.001, 0.999)
K_RANGE = (8.0, 13.0)
START_BELOW_SUPPLY_V = 0.01
WELL_BELOW_SUPPLY_V = 0.01
KICK_ABOVE_EMITTER_V = 0.01
TAP_RANGE = (-1e-4, 1.2e-3)
GAIN_RANGE = (1.7, 2.3)

FIELDS = ("code", "vdda", "vref", "vptat", "vtrim", "start_ref", "start_vr", "well_ref", "well_vr", "kick", "emit1",
          "va", "vr", "vin", "vrefin")
PROBES = {"vdda": "vdda", "vref": "xdut.vref", "vptat": "xdut.vptat", "vtrim": "xdut.vtrim",
          "start_ref": "xdut.xrefbuf.start", "start_vr": "xdut.xvrbuf.start", "well_ref": "xdut.xrefbuf.well",
          "well_vr": "xdut.xvrbuf.well", "kick": "xdut.xptat.kick", "emit1": "xdut.xptat.emit1", "va": "xdut.va",
          "vr": "xdut.vr", "vin": "iin", "vrefin": "iref"}
BEGIN = re.compile(r"^begin (\w+) temp=(\S+) word=(\d+) iin=(\S+) factor=(\S+)$")
POINT = re.compile(r"^point (.*)$")
FIELD = re.compile(r"(\w+)=(\S+)")
TEMP_LINE = re.compile(r"TEMP = (\S+)")
# ngspice's words for a failed solve, which the sign-off also reads as a voided run, so they are never echoed
FAILURE = re.compile(r"^(error|fatal)\b|error:|aborted|too small", re.IGNORECASE)


def word_for_slope(word, slope, target):
    """The word, unrounded, that brings a measured slope to the target.

    The slope falls as 1/K, and K follows the tap's resistance, which is a straight line in the word with one
    STEP of the default K a step, so K(w) / K(word) = (1/STEP - DEFAULT_WORD + w) / (1/STEP - DEFAULT_WORD + word).
    """
    if not slope > 0 or not target > 0:
        raise ValueError(f"slopes of {slope:g} and {target:g} codes a decade cannot be trimmed")
    base = 1 / STEP - DEFAULT_WORD
    return (base + word) * slope / target - base


def tester_word(word, slope, target):
    """The nearest word in range, and whether the part needed one outside it."""
    wanted = round(word_for_slope(word, slope, target))
    chosen = min(max(wanted, 0), 2 ** BITS - 1)
    return chosen, chosen != wanted


def slope_of(codes, word, temp=27.0):
    """Codes a decade between the fit's two currents at one word and temperature."""
    low, high = codes[temp, word, fitting.LOW], codes[temp, word, fitting.HIGH]
    return (high - low) / (math.log10(fitting.HIGH) - math.log10(fitting.LOW))


def part_offset(codes, word, fit, shift):
    """The per-part offset constant, in LSB: the mean distance of the tester's two codes from the fit."""
    return sum(codes[27.0, word, current] + shift - fit.code(current)
               for current in (fitting.LOW, fitting.HIGH)) / 2


def trimmed_error(code, current, fit):
    """Error of the expanded current in percent, as for a conversion: |fractional - fit| + 0.5 LSB."""
    result = conversion.Conversion(round(code), code, math.nan, math.nan)
    return figures.error_pct({"iin": current}, result, fit)


# operating points

def unsettled(point):
    """Why an operating point is not a settled state of the converter, or None where it is."""
    if not math.isfinite(point["code"]):
        return f"the code is {point['code']}"
    if not math.isclose(point["sim_temp"], point["temp"], abs_tol=0.01):
        return f"the point ran at {point['sim_temp']:g} C instead of {point['temp']:g} C"
    ratio = point["vref"] / model.thermal_voltage(point["temp"])
    if not K_RANGE[0] <= ratio <= K_RANGE[1]:
        return f"VREF / VT is {ratio:.2f}, outside {K_RANGE[0]:g} to {K_RANGE[1]:g}"
    start = min(point["start_ref"], point["start_vr"]) - point["vdda"]
    if start < -START_BELOW_SUPPLY_V:
        return f"a well start-up gate sits {-1e3 * start:.1f} mV below VDDA"
    well = min(point["well_ref"], point["well_vr"]) - point["vdda"]
    if well < -WELL_BELOW_SUPPLY_V:
        return f"a buffer well sits {-1e3 * well:.1f} mV below VDDA"
    kick = point["kick"] - point["emit1"]
    if kick > KICK_ABOVE_EMITTER_V:
        return f"the PTAT kick sits {1e3 * kick:.1f} mV above its emitter"
    tap = (point["vptat"] - point["vtrim"]) / point["vptat"]
    if not TAP_RANGE[0] <= tap <= TAP_RANGE[1]:
        return f"VTRIM sits {100 * tap:.3f} % below VPTAT, off its tap"
    input_difference = point["vin"] - point["vrefin"]
    if abs(input_difference) < 1e-3:
        return "IN and REF are too close to judge the amplifier's gain"
    gain = (point["va"] - point["vr"]) / input_difference
    if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
        return f"the amplifier's gain reads {gain:.2f}, so its loop is not settled"
    return None


def read_segments(log_text):
    """Each operating point's stretch of the log: its request, its printed figures and any failure."""
    segments, current = [], None
    for line in log_text.split("\n"):
        stripped = line.strip()
        if match := BEGIN.match(stripped):
            try:
                role, temp, word, iin, factor = match[1], float(match[2]), int(match[3]), float(match[4]), float(match[5])
            except ValueError as error:
                raise ValueError(f"garbled begin line: {stripped!r}") from error
            current = {"role": role, "temp": temp, "word": word, "iin": iin, "factor": factor, "lines": []}
            segments.append(current)
        elif stripped.startswith("begin "):
            raise ValueError(f"garbled begin line: {stripped!r}")
        elif current is not None:
            current["lines"].append(stripped)
        elif stripped.startswith("point"):
            raise ValueError(f"a point line before any begin line: {stripped!r}")
    return segments


def judge_segment(segment):
    """The point's figures, or the reason it is refused."""
    printed = [POINT.match(line) for line in segment["lines"]]
    printed = [match for match in printed if match]
    if len(printed) != 1:
        return None, f"it printed {len(printed)} point lines"
    fields = dict(FIELD.findall(printed[0][1]))
    if not fields:
        return None, "it printed no values, so its operating point failed"
    if missing := [name for name in FIELDS if name not in fields]:
        return None, f"its point line lacks {', '.join(missing)}"
    try:
        point = {name: float(fields[name]) for name in FIELDS}
    except ValueError:
        return None, f"its point line is garbled: {printed[0][0]!r}"
    temps = [float(match[1]) for line in segment["lines"] if (match := TEMP_LINE.search(line))]
    if not temps:
        return None, "the log names no analysis temperature for it"
    if any(FAILURE.search(line) and not line.startswith("point") for line in segment["lines"]):
        return None, "ngspice reported a failed solve"
    point.update(temp=segment["temp"], sim_temp=temps[-1])
    if reason := unsettled(point):
        return None, reason
    return point, None


def word_lines(word, supply):
    """Alter lines that set the TRIM_K sources to one word."""
    return [f"alter vtrim_k{bit} dc = {supply if word >> bit & 1 else 0.0:g}" for bit in range(BITS)]


def point_lines(requests, supply):
    """Control lines for operating points, each (role, temperature, word, current, factor).

    A reset drops the temperature, so each block of one temperature and word sets it again after its reset.
    """
    lines, block = [], None
    for role, temp, word, current, factor in requests:
        if (temp, word) != block:
            lines += ["reset", f"option temp = {temp:g}"] + word_lines(word, supply)
            block = (temp, word)
        value = current * factor
        printed = " ".join(f"{name}=$&v({probe})" for name, probe in PROBES.items())
        lines += [f'echo "begin {role} temp={temp:g} word={word} iin={current:g} factor={factor:g}"',
                  f"alter iin dc = {value:.9g}", "op",
                  "let code = 511 + 512*(v(xdut.va) - v(xdut.vr))/v(xdut.vref)",
                  f'echo "point code=$&code {printed}"', "destroy all"]
    return "\n".join(lines) + "\n"


def solve_points(folder, decks, name, wanted, supply, slope, log=print):
    """Codes at each (temperature, word, current), each from a settled operating point.

    The run starts and ends with a fingerprint at 1 uA, the default word and the corner's temperature, which must
    agree, or the resets lost the sample's mismatch. A point that is refused is solved again at 1.001 and then
    0.999 times its current, in runs of their own, and its code is moved back by the fit's slope times the
    logarithm of that factor. A point refused at all three fails the sample.
    """
    corner_temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    fingerprint = ("fingerprint", corner_temp, DEFAULT_WORD, 1e-6, 1.0)
    tries = {key: 0 for key in wanted}
    codes, fingerprints, run = {}, [], 0
    while len(codes) < len(wanted):
        pending = [key for key in wanted if key not in codes]
        requests = [fingerprint] + [("point", *key, RETRY_FACTORS[tries[key]]) for key in pending] + [fingerprint]
        marker = "* operating points\n"
        deck = model.compose(DECKS / "points.sp", folder, f"{name}_{run}", decks,
                             [(marker, marker + point_lines(requests, supply))])
        segments = read_segments(model.run_ngspice(deck, allow_errors=True))
        run += 1
        seen = set()
        for segment in segments:
            point, reason = judge_segment(segment)
            if segment["role"] == "fingerprint":
                if point is None:
                    raise ValueError(f"{name}: the fingerprint point was refused, because {reason}")
                fingerprints.append(point["code"])
                continue
            key = (segment["temp"], segment["word"], segment["iin"])
            if key not in tries or key in codes:
                raise ValueError(f"{name}: a point at {key} was not asked for")
            seen.add(key)
            if point is not None:
                codes[key] = point["code"] - slope * math.log10(segment["factor"])
                if segment["factor"] != 1.0:
                    log(f"point {key} settled at {segment['factor']:g} times its current")
                continue
            log(f"point {key} refused at {segment['factor']:g} times its current, because {reason}")
            tries[key] += 1
            if tries[key] == len(RETRY_FACTORS):
                raise ValueError(f"{name}: the point at {segment['temp']:g} C, word {segment['word']}, "
                                 f"{segment['iin']:g} A was refused at every current tried, last because {reason}")
        if not seen:
            raise ValueError(f"{name}: the run reached no point")
        if len(fingerprints) < 2 or abs(fingerprints[-1] - fingerprints[0]) > FINGERPRINT_LSB:
            raise ValueError(f"{name}: the fingerprints read {fingerprints}, so the run lost its sample's mismatch "
                             "or stopped early")
    return codes, fingerprints[0]


# conversions of the trimmed sample

def conversion_body(text, name, temp, current, word, supply):
    """Substitutions that set the conversion deck's current, temperature, word, tolerance and judged conversion.

    At 0 and 27 C a relative tolerance of 1e-3 and a largest step of 100 ns moved 10 nA and 200 uA by under
    0.02 LSB and save about 40 % of the CPU time. At 70 C they moved 200 uA by 0.57 LSB and 10 nA by 1.04 LSB,
    so 70 C keeps the harness's tolerance. Each point judges its second conversion.
    """
    loose = temp < 50
    tran = "tran 20n 100.2u" + (" 0 100n" if loose else "")
    options = ".options reltol=1e-3\n" if loose else ""
    (source,) = re.findall(r"^iin 0 iin dc \S+$", text, re.MULTILINE)
    (setting,) = re.findall(r"^option temp = \S+$", text, re.MULTILINE)
    (analysis,) = re.findall(r"^tran .*$", text, re.MULTILINE)
    (raw,) = re.findall(r'^echo "raw data=conversion .*"$', text, re.MULTILINE)
    return [(source, f"iin 0 iin dc {current:g}\n{options}".rstrip("\n")),
            (setting, f"option temp = {temp:g}"),
            ("* trim word\n", "* trim word\n" + "\n".join(word_lines(word, supply)) + "\n"),
            (analysis, tran), ("wrdata conversion", f"wrdata {name}"),
            (raw, f'echo "raw data={name} iin={current:g} conversion=1 previous=0"')]


def converted(folder, decks, word, fit, supply):
    """Fractional codes of the judged conversions at each temperature, at the given word."""
    template = DECKS / "conversion.sp"
    text = template.read_text()
    results = {}
    for temp, currents in CONVERTED.items():
        for current in currents:
            name = f"conversion_{temp:g}c_{current:g}a".replace("-", "").replace(".", "p")
            body = conversion_body(text, name, temp, current, word, supply)
            log = model.run_ngspice(model.compose(template, folder, name, decks, body))
            temps = {float(match[1]) for match in TEMP_LINE.finditer(log)}
            if temps != {temp}:
                raise ValueError(f"{name} ran at {sorted(temps)} C instead of {temp:g} C")
            print(f"converted {current:g} A at {temp:g} C", flush=True)
            results[temp, current] = mismatch.conversion_error(folder, log, current, fit)[0].fractional
    return results


def shifts_at(fractional, codes, word):
    """Conversion minus operating point at each converted (temperature, current)."""
    return {(temp, current): value - codes[temp, word, current] for (temp, current), value in fractional.items()}


def agreement(shifts, temp):
    """The mean shift at one temperature, and the largest departure of a converted point from it."""
    values = [shift for (at, _), shift in shifts.items() if at == temp]
    if len(values) < 2:
        raise ValueError(f"agreement at {temp:g} C needs two converted currents, not {len(values)}")
    mean = sum(values) / len(values)
    return mean, max(abs(value - mean) for value in values)


def trimmed_codes(codes, fractional, word, means):
    """The trimmed sample's code at each judged point: its conversion, or its operating point moved by the mean
    shift at its temperature."""
    return {(temp, current): fractional.get((temp, current), codes[temp, word, current] + means[temp])
            for temp in TEMPERATURES for current in JUDGED}


def bench():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    fit = fitting.read()
    decks = mismatch.includes(folder)

    # tester's search from operating points at 27 C, repeated once if the word moves
    # A tester that still wants another word after the repeat keeps the word it measured.
    print("finding the trim word from operating points at 27 C", flush=True)
    tester = [(27.0, DEFAULT_WORD, current) for current in (fitting.LOW, fitting.HIGH)]
    codes, fingerprint = solve_points(folder, decks, "points_default", tester, supply, fit.slope)
    untrimmed_slope = slope_of(codes, DEFAULT_WORD)
    word, clipped = tester_word(DEFAULT_WORD, untrimmed_slope, fit.slope)
    for attempt in range(2):
        print(f"judging trim word {word} at 27, 0 and 70 C", flush=True)
        wanted = [(27.0, word, current) for current in (fitting.LOW, fitting.HIGH)]
        wanted += [(temp, word, current) for temp in TEMPERATURES for current in JUDGED]
        found, again = solve_points(folder, decks, f"points_trimmed_{attempt}", wanted, supply, fit.slope)
        if abs(again - fingerprint) > FINGERPRINT_LSB:
            raise ValueError("the operating-point runs disagree at the default word, so they hold different samples")
        codes.update(found)
        refined, clipped = tester_word(word, slope_of(codes, word), fit.slope)
        print(f"trim_search_{attempt}_word = {word}")
        if refined == word or attempt == 1:
            break
        word = refined

    # conversions of the trimmed sample against its operating points
    print(f"converting the sample at word {word}", flush=True)
    fractional = converted(folder, decks, word, fit, supply)
    shifts = shifts_at(fractional, codes, word)
    means, worst = {}, 0.0
    for temp in TEMPERATURES:
        means[temp], departure = agreement(shifts, temp)
        print(f"conversion_shift_{temp:g}c_lsb = {means[temp]:.4f}")
        print(f"trim_agreement_{temp:g}c_lsb = {departure:.4f}")
        worst = max(worst, departure)
    for (temp, current), shift in sorted(shifts.items()):
        print(f"shift_{current:g}a_{temp:g}c_lsb = {shift:.4f}")
    print(f"trim_agreement_lsb = {worst:.4f}")

    # trimmed errors with the part's offset constant
    offset = part_offset(codes, word, fit, means[27.0])
    worst_by_current = {}
    for (temp, current), code in trimmed_codes(codes, fractional, word, means).items():
        error = trimmed_error(code - offset, current, fit)
        print(f"trimmed_{current:g}a_{temp:g}c_pct = {error:.4f}")
        worst_by_current[current] = max(worst_by_current.get(current, 0.0), error)

    print(f"untrimmed_slope = {untrimmed_slope:.4f}")
    print(f"trimmed_slope = {slope_of(codes, word):.4f}")
    print(f"trim_word = {word}")
    print(f"trim_word_clipped = {int(clipped)}")
    print(f"part_offset_lsb = {offset:.4f}")
    print(f"trimmed_10n_pct = {worst_by_current[10e-9]:.4f}")
    print(f"trimmed_1u_pct = {worst_by_current[1e-6]:.4f}")
    print(f"trimmed_200u_pct = {worst_by_current[200e-6]:.4f}")


if __name__ == "__main__":
    if sys.argv[1:] != ["bench"]:
        sys.exit("usage: python3 -m tools.trim bench")
    try:
        bench()
    except (ValueError, RuntimeError) as failure:
        print(f"the trim search failed on this sample, so its trim rows have no figure: {failure}", flush=True)
        sys.exit(1)
