"""Tests of the logic bench's log parser."""

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def test_known_log():
    print("parsing a recorded failing log")
    assert logic.parse_log_file(CASES / "logic_tb_fail.log") == {"failures": 2, "unknown_outputs": 3}


def test_missing_log(tmp_path):
    with pytest.raises(logic.BenchError, match="no simulator log"):
        logic.parse_log_file(tmp_path / "absent.log")


def test_unfinished_log():
    text = (CASES / "logic_tb_fail.log").read_text().replace("logic_tb done", "")
    with pytest.raises(logic.BenchError, match="did not finish"):
        logic.parse_log(text)


@pytest.mark.parametrize("line, replacement", [
    ("failures = 2", "failures = x"),
    ("failures = 2", "failures = -1"),
    ("unknown_outputs = 3", ""),
    ("failures = 2", "failures = 2\nfailures = 0"),
])
def test_garbled_figures(line, replacement):
    text = (CASES / "logic_tb_fail.log").read_text().replace(line, replacement)
    with pytest.raises(logic.BenchError):
        logic.parse_log(text)


def test_empty_log():
    with pytest.raises(logic.BenchError):
        logic.parse_log("")


LOOP_CASES = (
    "wake-up with ck_sam low, the empty edge ignored",
    "wake-up with ck_sam high, conversion 1 counted",
    "slow corner, a dither of levels 3 and 4 stepping every four conversions",
    "fast codes in the first block at a slow corner, no lock a level low",
    "level 3 late for some codes and in time for others, two levels only",
    "drift, one contradiction at each level of the pair keeps the lock",
    "drift, level 4 late at two turns moves the pair up",
    "drift, level 4 in time at two turns moves the pair down",
    "pair move past level 5, level 5 held",
    "pair move past level 1, level 1 held",
    "deoc moving across the rising edge",
    "lock at each pair of levels",
)


def run_bench(root, workdir):
    environment = dict(os.environ, SIGNOFF_DIR=str(workdir))
    result = subprocess.run([sys.executable, str(root / "benches" / "logic.py")], cwd=root,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_bench_runs(tmp_path):
    print("running the bench in", tmp_path)
    output = run_bench(ROOT, tmp_path)
    figures = [line for line in output.splitlines() if " = " in line]
    assert figures == ["failures = 0", "unknown_outputs = 0"]
    progress = output.splitlines()
    for case in LOOP_CASES:
        assert f"  {case}" in progress, f"case not run: {case}"


def copy_bench(copy):
    """Copy the bench, the logic, the model and the bench's parameter file."""
    names = ["benches/logic.py", "benches/logic_tb.sv", "design/rtl/level_loop.sv", "design/rtl/sar_registers.sv",
             "design/rtl/sar_control.sv",
             "measure/__init__.py", "measure/model.py", "tests/cases/logic_params.txt",
             *(str(path.relative_to(ROOT)) for path in (ROOT / "design" / "model").glob("*.sv"))]
    for name in names:
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, copy / name)


def test_bench_fails_on_garbled_parameters(tmp_path):
    print("running the bench on a copy whose parameter file lacks hold_ns")
    copy = tmp_path / "project"
    copy_bench(copy)
    path = copy / "tests" / "cases" / "logic_params.txt"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("hold_ns")))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(copy / "benches" / "logic.py")], cwd=copy,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "hold_ns" in result.stderr
    assert "failures = " not in result.stdout


def test_bench_fails_on_level_sense(tmp_path):
    print("running the bench on a copy with the level-sense fault")
    copy = tmp_path / "project"
    copy_bench(copy)
    patch = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "level_sense.patch")],
                           cwd=copy, capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    figures = dict(line.split(" = ") for line in run_bench(copy, tmp_path / "run").splitlines() if " = " in line)
    assert int(figures["failures"]) > 0
