"""Tests of the dda_pairs benches on stand-in circuits with known answers."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_bench(tmp_path, bench, standin):
    # Swap the block for the stand-in and drop the kit's models, which the stand-ins do not use
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = (ROOT / "benches" / bench).read_text()
    assert ".include ../spice/dda_pairs.spice" in deck
    deck = deck.replace(".include ../spice/dda_pairs.spice", f".include {CASES / standin}")
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith(".lib "))
    (tmp_path / bench).write_text(deck + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", bench], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


def figure(output, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
    assert len(found) <= 1, f"{name} printed {len(found)} times"
    return float(found[0]) if found else None


def test_known_capacitance(tmp_path):
    print("1 pF from IN to a drain reads 1 pF")
    assert figure(run_bench(tmp_path, "dda_pairs_cin.sp", "dda_pairs_cap_1p.spice"), "cin_pf") == pytest.approx(1.0, rel=0.005)


def test_larger_capacitance_at_the_top(tmp_path):
    print("a capacitance that rises with IN is read at 0.8 V")
    assert figure(run_bench(tmp_path, "dda_pairs_cin.sp", "dda_pairs_cap_rising.spice"), "cin_pf") == pytest.approx(0.8819, rel=0.005)


def test_larger_capacitance_at_the_bottom(tmp_path):
    print("a capacitance that falls with IN is read at 0.37 V")
    assert figure(run_bench(tmp_path, "dda_pairs_cin.sp", "dda_pairs_cap_falling.spice"), "cin_pf") == pytest.approx(0.8090, rel=0.005)


def test_no_gate_gives_no_capacitance(tmp_path):
    print("an IN with nothing on it gives no figure")
    output = run_bench(tmp_path, "dda_pairs_cin.sp", "dda_pairs_no_gate.spice")
    assert "no figure" in output and figure(output, "cin_pf") is None


def test_held_tail_gives_no_capacitance(tmp_path):
    print("a TAIL1 that does not follow IN gives no figure")
    output = run_bench(tmp_path, "dda_pairs_cin.sp", "dda_pairs_tail_held.spice")
    assert "no figure" in output and figure(output, "cin_pf") is None


def test_known_offsets(tmp_path):
    print("offsets of +1 mV on pair 1 and -0.5 mV on pair 2")
    output = run_bench(tmp_path, "dda_pairs_offset.sp", "dda_pairs_offsets.spice")
    assert figure(output, "offset1_mv") == pytest.approx(1.0, rel=0.005)
    assert figure(output, "offset2_mv") == pytest.approx(0.5, rel=0.005)


def test_open_pair_gives_no_offset(tmp_path):
    print("a pair that carries no current gives no offset")
    output = run_bench(tmp_path, "dda_pairs_offset.sp", "dda_pairs_pair2_open.spice")
    assert figure(output, "offset1_mv") == pytest.approx(1.0, rel=0.005)
    assert figure(output, "offset2_mv") is None
