"""SAR bench on the clean logic, with the planted trial-window fault, and with a garbled parameter file."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = Path("tests") / "logic" / "sar_bench.sh"
PARAMETERS = Path("tests") / "cases" / "model_params_nominal.txt"
GARBLED = ROOT / "tests" / "cases" / "model_params_garbled.txt"
FAULT = ROOT / "tests" / "faults" / "sar_trial_window_short.patch"
FILES = [Path("rtl") / "burdenlog_sar.sv", Path("rtl") / "burdenlog_model.sv", SCRIPT,
         Path("tests") / "logic" / "sar_bench_tb.sv", PARAMETERS]


def run_bench(tree, tmp_path):
    # Keep the bench's work files out of the tree and out of any folder signoff gave the caller
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    work = tmp_path / "work"
    work.mkdir()
    environment = dict(os.environ, SIGNOFF_DIR=str(work))
    return subprocess.run(["bash", str(SCRIPT)], cwd=tree, env=environment, capture_output=True, text=True,
                          timeout=120)


def copy_tree(tmp_path):
    tree = tmp_path / "tree"
    for name in FILES:
        (tree / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, tree / name)
    return tree


def failures(output):
    found = re.findall(r"^failures = (\d+)$", output, re.MULTILINE)
    assert len(found) == 1, f"the bench printed {len(found)} failures lines"
    return int(found[0])


def test_clean_logic_passes(tmp_path):
    print("the SAR logic as committed passes every check of the bench")
    result = run_bench(ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert failures(result.stdout) == 0, result.stdout


def test_planted_fault_is_caught(tmp_path):
    print("the trial window one cycle short leaves bit 0 set, and the bench counts failed checks")
    tree = copy_tree(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tree, check=True, capture_output=True)
    assert (tree / "rtl" / "burdenlog_sar.sv").read_text() != (ROOT / "rtl" / "burdenlog_sar.sv").read_text()
    result = run_bench(tree, tmp_path)
    assert result.returncode == 0, result.stderr
    assert failures(result.stdout) > 0, result.stdout


def test_garbled_parameters_fail(tmp_path):
    print("a parameter line without its value stops the run with no failures line")
    tree = copy_tree(tmp_path)
    shutil.copy2(GARBLED, tree / PARAMETERS)
    result = run_bench(tree, tmp_path)
    assert result.returncode != 0
    assert not re.search(r"^failures = ", result.stdout, re.MULTILINE)
    assert "unreadable line" in result.stdout + result.stderr
