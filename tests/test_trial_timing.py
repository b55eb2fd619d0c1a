"""Trial instants of the SAR logic against the DAC settling bench and the fractional-code measurement."""

import math
import re
import subprocess
from pathlib import Path

import pytest

from tools import conversion

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "cdac_settle.sp"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = re.compile(r"(?<![\w.])(\d+(?:\.\d*)?(?:e-?\d+)?)([fpnumk]?)(?![\w.])")


def logic_instants(tmp_path):
    """Run the logic in Icarus and return each printed event in seconds."""
    vvp = tmp_path / "sar_timing.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl" / "burdenlog_sar.sv"),
                    str(ROOT / "tests" / "logic" / "sar_timing_tb.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True).stdout
    return parse_instants(output)


def parse_instants(output):
    instants = {}
    for line in output.split("\n"):
        words = line.split()
        if len(words) == 2 and re.fullmatch(r"\w+", words[0]):
            instants[words[0]] = float(words[1]) * 1e-9
    wanted = (["sample_top_fall", "sample_fall", "done_rise"] + [f"dp{bit}_rise" for bit in range(10)]
              + [f"strobe_{trial}" for trial in range(10)])
    if missing := [name for name in wanted if name not in instants]:
        raise ValueError(f"the timing run printed no {', '.join(missing)}")
    return instants


def spice_value(text, known):
    """A .param value: a number with a SPICE suffix, or a quoted expression of earlier parameters."""
    expression = NUMBER.sub(lambda match: repr(float(match[1]) * SUFFIX.get(match[2], 1.0)), text.strip("'{}"))
    return eval(expression, {"__builtins__": {}, "floor": math.floor}, known)


def bench_parameters(text):
    known = {}
    for line in text.split("\n"):
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=('[^']*'|\S+)", line[6:]):
                known[name] = spice_value(value, known)
    return known


def bench_instant(text, name):
    """Seconds of a 'let NAME = A + trial*period [- B]' line of the bench's control block."""
    match = re.search(rf"let {name} = ([\d.e-]+) \+ trial\*period(?: - ([\d.e-]+))?\n", text)
    if not match:
        raise ValueError(f"the bench has no instant {name}")
    period = float(re.search(r"let period = ([\d.e-]+)\n", text)[1])
    return lambda trial: float(match[1]) + trial * period - float(match[2] or 0)


def test_parse_instants_known_answer():
    print("the timing run's lines are read in seconds, and a missing event fails")
    lines = ["sample_top_fall 16500.0", "sample_fall 17000.0", "done_rise 49500.0"]
    lines += [f"dp{bit}_rise {17000.0 + 3000 * (9 - bit)}" for bit in range(10)]
    lines += [f"strobe_{trial} {18500.0 + 3000 * trial}" for trial in range(10)]
    instants = parse_instants("\n".join(lines) + "\n")
    assert instants["sample_fall"] == pytest.approx(17e-6) and instants["strobe_9"] == pytest.approx(45.5e-6)
    with pytest.raises(ValueError, match="strobe_3"):
        parse_instants("\n".join(line for line in lines if not line.startswith("strobe_3")))


def test_bench_parameters_known_answer():
    print("deck parameters with suffixes and expressions")
    known = bench_parameters(".param a=16.5u b=17u\n.param c='a+b' d={2*c}\n.param e='floor(7/2)'\n")
    assert known["c"] == pytest.approx(33.5e-6) and known["d"] == pytest.approx(67e-6) and known["e"] == 3


def test_msb_trial_is_shorter(tmp_path):
    print("the logic gives the MSB trial 1.5 us from bottom release to strobe, and every later trial 2 us")
    instants = logic_instants(tmp_path)
    assert instants["strobe_0"] - instants["sample_fall"] == pytest.approx(1.5e-6, abs=1e-9)
    for trial in range(1, 10):
        update = instants[f"dp{9 - trial}_rise"]
        assert instants[f"strobe_{trial}"] - update == pytest.approx(2e-6, abs=1e-9)


def test_settling_bench_follows_the_logic(tmp_path):
    print("the DAC settling bench switches and samples at the logic's instants")
    instants, text = logic_instants(tmp_path), BENCH.read_text()
    known = bench_parameters(text)
    assert known["top_open"] == pytest.approx(instants["sample_top_fall"], abs=1e-9)
    assert known["bottom_release"] == pytest.approx(instants["sample_fall"], abs=1e-9)
    early, late = bench_instant(text, "early"), bench_instant(text, "late")
    for trial in range(10):
        assert known[f"t{trial}"] == pytest.approx(instants[f"dp{9 - trial}_rise"], abs=1e-9)
        assert early(trial) == pytest.approx(instants[f"strobe_{trial}"], abs=1e-9)
        assert known[f"t{trial + 1}"] - late(trial) == pytest.approx(10e-9, abs=1e-12)


def test_fractional_code_reads_at_the_strobes(tmp_path):
    print("the fractional-code measurement reads each trial at its strobe")
    instants = logic_instants(tmp_path)
    for trial in range(10):
        before = instants["done_rise"] - instants[f"strobe_{trial}"]
        assert conversion.STROBE_BEFORE_DONE[trial] == pytest.approx(before, abs=1e-9)
