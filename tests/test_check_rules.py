"""Tests of the own latch-up and wide-metal spacing checks."""

import importlib.util
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "check_rules.py"
CASE_SCRIPT = ROOT / "tests" / "cases" / "rules_cases.py"

spec = importlib.util.spec_from_file_location("rules_cases", CASE_SCRIPT)
rules_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules_cases)
CASES = {name: (rule, violations) for name, _, rule, violations in rules_cases.cases()}


def klayout_python():
    """The interpreter with the klayout module. Without it the checks cannot run, so the tests fail."""
    python = os.environ.get("PYTHON_EXE")
    assert python and Path(python).is_file(), "set PYTHON_EXE to a Python interpreter that has the klayout module"
    return python


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules")
    print("drawing the cases in", folder)
    subprocess.run([klayout_python(), str(CASE_SCRIPT), str(folder)], check=True, capture_output=True, text=True)
    return folder


def run(*paths):
    result = subprocess.run([klayout_python(), str(SCRIPT), *map(str, paths)], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def counts(text):
    """{rule: violations} as the check printed them."""
    return {rule: int(count) for rule, count in re.findall(r"^  (\S+): (\d+) violations?$", text, re.M)}


@pytest.mark.parametrize("name", sorted(CASES))
def test_case(drawn, name):
    rule, violations = CASES[name]
    print(f"checking {name}: {violations} {rule} violations expected")
    status, text = run(drawn / f"{name}.gds")
    found = counts(text)
    assert found.get(rule) == violations, text
    assert sum(found.values()) == violations, text
    assert status == (1 if violations else 0), text


def test_place(drawn):
    print("checking the place printed for an N+ strip that reaches past the tie")
    _, text = run(drawn / "lu_outside.gds")
    assert re.search(r"LU\.b .* to \(21\.100, 1\.000\)", text), text
    _, text = run(drawn / "metal2_e_outside.gds")
    assert re.search(r"M2\.e space 0\.230 um", text), text


def test_several_files(drawn):
    print("checking a clean file and a failing one together")
    status, text = run(drawn / "lu_inside.gds", drawn / "metal1_e_outside.gds")
    assert status == 1
    assert re.search(r"lu_inside\.gds: 0 violations", text)
    assert re.search(r"metal1_e_outside\.gds: 1 violation$", text, re.M)


def test_missing(tmp_path):
    print("checking that a missing GDS fails")
    status, text = run(tmp_path / "absent.gds")
    assert status == 2
    assert "no such file" in text


def test_garbled(drawn, tmp_path):
    print("checking that a garbled GDS fails")
    noise = tmp_path / "noise.gds"
    noise.write_bytes(bytes(range(256)) * 4)
    cut = tmp_path / "cut.gds"
    whole = (drawn / "lu_inside.gds").read_bytes()
    cut.write_bytes(whole[: len(whole) // 2])
    for path in (noise, cut):
        status, text = run(path)
        assert status == 2, text
        assert "error:" in text


def test_empty(drawn):
    print("checking that a GDS with an empty cell fails")
    status, text = run(drawn / "empty.gds")
    assert status == 2
    assert "holds no shapes" in text


def test_unreadable_wins(drawn, tmp_path):
    print("checking that an unreadable file fails a run that also finds violations")
    status, _ = run(drawn / "metal1_e_outside.gds", tmp_path / "absent.gds")
    assert status == 2
