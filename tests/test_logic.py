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


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog not installed")
def test_bench_runs(tmp_path):
    print("running the bench in", tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = [line for line in result.stdout.splitlines() if " = " in line]
    assert figures == ["failures = 0", "unknown_outputs = 0"]
