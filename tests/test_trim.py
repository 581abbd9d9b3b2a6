"""Trim procedure"""
import importlib.util
import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
SPEC = importlib.util.spec_from_file_location("trim", os.path.join(HERE, "..", "benches", "trim.py"))
trim = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim)

from measure import trim_search  # noqa: E402

CASES = os.path.join(HERE, "cases")
SESSIONS = ("characterise", "confirm", "measure")


def recorded(session):
    with open(os.path.join(CASES, f"trim_tt_sample4_{session}.log")) as f:
        return f.read()


def recorded_steps():
    """The bisections of the recorded sample's sessions; the confirmed codes are read from its own log."""
    confirm = sorted(int(code) for code in re.findall(r"(?m)^TRIM confirm(\d+) ", recorded("confirm")))
    return {"characterise": trim.characterisation(), "confirm": trim.confirmation(confirm),
            "measure": trim.measurement(RECORDED_CODE, 1.2, 27)}


# The recorded sample: tt, seed 4, at 1.2 V and 27 C
RECORDED_CODE = 16


def synthetic_measured(**values):
    found = dict(level1=0.001, level5=0.001, code16=0.0, code0=-0.040, code31=0.040)
    found.update(values)
    return found


def figures_of(measured):
    characterised = dict(char16=-0.007, char0=-0.055, char31=0.038)
    confirmed = {"confirm18": -0.001}
    return trim.figures(characterised, confirmed, measured, 18, {18: -1.0})


def test_recorded_sample():
    print("checking the recorded tt sample 4: its search, confirmation and figures")
    steps = recorded_steps()
    found = {session: trim.parse(recorded(session), steps[session]) for session in SESSIONS}
    comparator = trim.comparator_parameters(found["characterise"])
    assert comparator["trim_step_mv"] == pytest.approx(
        (found["characterise"]["char31"] - found["characterise"]["char0"]) * 1e3 / 31)
    assert trim.best(found["confirm"], [step[1] for step in steps["confirm"]]) == RECORDED_CODE
    result = trim.figures(found["characterise"], found["confirm"], found["measure"], RECORDED_CODE,
                          {RECORDED_CODE: trim_search.offset_mv(comparator, RECORDED_CODE)})
    assert result["code"] == RECORDED_CODE
    assert result["offset_raw_mv"] == pytest.approx(found["characterise"]["char16"] * 1e3)
    assert result["offset_lsb"] == pytest.approx(
        max(abs(found["measure"]["level1"]), abs(found["measure"]["level5"])) / trim.LSB)
    assert result["offset_lsb"] < 3


def test_recorded_search(tmp_path):
    print("checking that the model search finds a code whose neighbourhood the recorded confirmation holds")
    steps = recorded_steps()
    comparator = trim.comparator_parameters(trim.parse(recorded("characterise"), steps["characterise"]))
    code = trim_search.search(comparator, tmp_path)
    assert [step[1] for step in steps["confirm"]] == trim.candidates(code)


def test_worse_level_in_both_orders():
    print("checking that the worse of levels 1 and 5 is reported")
    first = figures_of(synthetic_measured(level1=-0.003, level5=0.001))
    second = figures_of(synthetic_measured(level1=0.001, level5=-0.003))
    assert first["offset_lsb"] == pytest.approx(3e-3 / 1.953125e-3)
    assert second["offset_lsb"] == pytest.approx(3e-3 / 1.953125e-3)


def test_smaller_range_side_in_both_orders():
    print("checking that the smaller side of the trim range is reported")
    first = figures_of(synthetic_measured(code16=0.002, code0=-0.030, code31=0.050))
    second = figures_of(synthetic_measured(code16=-0.002, code0=-0.050, code31=0.030))
    assert first["range_mv"] == pytest.approx(32.0)
    assert second["range_mv"] == pytest.approx(32.0)


def test_raw_offset_and_model_miss():
    print("checking the raw offset's sign and the model's miss at the confirmed codes")
    characterised = dict(char16=0.004, char0=-0.05, char31=0.05)
    confirmed = {"confirm14": -0.0025, "confirm15": 0.0005}
    result = trim.figures(characterised, confirmed, synthetic_measured(), 15, {14: -2.0, 15: 1.0})
    assert result["offset_raw_mv"] == pytest.approx(4.0)
    assert result["model_miss_mv"] == pytest.approx(0.5)
    characterised["char16"] = -0.004
    assert trim.figures(characterised, confirmed, synthetic_measured(), 15, {14: -2.0, 15: 1.0})[
        "offset_raw_mv"] == pytest.approx(-4.0)


def test_best_code_in_both_orders():
    print("checking that the confirmed code closest to zero offset is kept")
    assert trim.best({"confirm17": -0.002, "confirm18": 0.001, "confirm19": 0.004}, [17, 18, 19]) == 18
    assert trim.best({"confirm17": 0.004, "confirm18": -0.003, "confirm19": -0.0005}, [17, 18, 19]) == 19
    assert trim.best({"confirm17": 0.001, "confirm18": -0.001}, [17, 18]) == 17


def test_candidates_stay_in_range():
    print("checking the neighbours of a code at each end of the range")
    assert trim.candidates(0) == [0, 1]
    assert trim.candidates(31) == [30, 31]
    assert trim.candidates(18) == [17, 18, 19]


@pytest.mark.parametrize("offset16, step, code", [(-7.0, 3.0, 18), (7.0, -3.0, 18), (-1.0, 3.0, 16),
                                                  (0.5, 3.0, 15), (100.0, 3.0, 0), (-100.0, 3.0, 31),
                                                  (100.0, -3.0, 31), (-100.0, -3.0, 0)])
def test_model_search(tmp_path, offset16, step, code):
    print(f"searching the model with {offset16} mV at code 16 and {step} mV a step")
    assert trim_search.search({"offset16_mv": offset16, "trim_step_mv": step}, tmp_path) == code


def test_model_search_bad_parameters(tmp_path):
    print("checking that a search without a usable comparator fails")
    with pytest.raises(trim_search.SearchError, match="offset16_mv"):
        trim_search.search({"trim_step_mv": 3.0}, tmp_path)
    with pytest.raises(trim_search.SearchError, match="zero"):
        trim_search.search({"offset16_mv": 1.0, "trim_step_mv": 0.0}, tmp_path)
    with pytest.raises(trim_search.SearchError, match="trim_step_mv"):
        trim_search.search({"offset16_mv": 1.0, "trim_step_mv": float("nan")}, tmp_path)


def test_missing_output_fails():
    print("checking that a missing trip point fails")
    steps = recorded_steps()["measure"]
    text = "".join(line + "\n" for line in recorded("measure").splitlines() if not line.startswith("TRIM code31"))
    with pytest.raises(ValueError, match="lacks code31"):
        trim.parse(text, steps)
    with pytest.raises(ValueError, match="lacks"):
        trim.parse("", steps)


def test_garbled_output_fails():
    print("checking that a garbled trip point fails")
    steps = recorded_steps()["measure"]
    line = re.search(r"(?m)^TRIM level5 (\S+)$", recorded("measure"))
    with pytest.raises(ValueError, match="garbled"):
        trim.parse(recorded("measure").replace(line[0], "TRIM level5 -0.002x9399"), steps)
    with pytest.raises(ValueError, match="garbled"):
        trim.parse(recorded("measure").replace(line[0], "TRIM level5"), steps)
    with pytest.raises(ValueError, match="garbled"):
        trim.parse(recorded("measure") + "TRIM char16 0.001\n", steps)


def test_search_window_edge_fails():
    print("checking that a trip point at the window edge fails, at each bisection depth")
    with pytest.raises(ValueError, match="edge"):
        trim.parse("".join(f"TRIM {tag} 0.0\n" for tag in ("level1", "level5", "code16", "code31"))
                   + "TRIM code0 -0.12476\n", trim.measurement(18, 1.2, 27))
    with pytest.raises(ValueError, match="edge"):
        trim.parse("TRIM char16 0.12494\nTRIM char0 0.0\nTRIM char31 0.0\n", trim.characterisation())
    trim.parse("TRIM char16 0.12490\nTRIM char0 0.0\nTRIM char31 0.0\n", trim.characterisation())


def test_sessions():
    print("checking where each session runs and how finely it bisects")
    characterise = trim.session(trim.characterisation())
    measure = trim.session(trim.measurement(18, 1.08, -40))
    assert characterise.count("option temp = 27") == 3 and "alter vsup dc = 1.2\n" in characterise
    assert "alterparam" not in characterise and "reset" not in characterise
    assert characterise.count(f"repeat {trim.FINE}\n") == 1 and characterise.count(f"repeat {trim.COARSE}\n") == 2
    assert measure.count("option temp = -40") == 5 and measure.count("tran 10p ") == 15
    assert "option temp = 27" not in measure and "alter vsup dc = 1.08" in measure
    assert measure.count(f"repeat {trim.FINE}\n") == 2 and measure.count(f"repeat {trim.COARSE}\n") == 3
    levels = re.findall(r"alter vl3 dc = (\S+)", measure)
    assert levels == ["0", "1.08", "0", "0", "0"]
    codes = re.findall(r"alter vt1 dc = (\S+)", measure)
    assert codes == ["1.08", "1.08", "0", "0", "1.08"]
    confirm = trim.session(trim.confirmation([17, 18, 19]))
    assert confirm.count(f"repeat {trim.FINE}\n") == 3 and "echo TRIM confirm19" in confirm


def test_unresolved_comparison_fails():
    print("checking that an unresolved comparison fails the run")
    steps = recorded_steps()["measure"]
    text = recorded("measure").replace("TRIM code0", "SLOW code0 at vid -0.0625 phase 2.2e-09\n"
                                       "SLOW code0 at vid -0.0625 phase 4.1e-09\n"
                                       "SLOW code0 at vid -0.0625 phase 7.9e-09\n"
                                       "UNRESOLVED code0 at vid -0.0625\nTRIM code0")
    with pytest.raises(ValueError, match="code0 at vid -0.0625 unresolved: neither comparator output rose"):
        trim.parse(text, steps)
    cut = recorded("measure").split("TRIM code0")[0] + "UNRESOLVED code0 at vid -0.0625\n"
    with pytest.raises(ValueError, match="unresolved"):
        trim.parse(cut, steps)


def test_slow_phases_are_counted():
    print("checking the count of comparisons run again")
    steps = recorded_steps()["measure"]
    text = recorded("measure").replace("TRIM level5", "SLOW level5 at vid 0.001 phase 2.2e-09\nTRIM level5")
    assert trim.retried(text) == 1 and trim.retried(recorded("measure")) == 0
    assert trim.parse(text, steps) == trim.parse(recorded("measure"), steps)


def test_every_comparison_checks_its_outputs():
    print("checking that every comparison tests both outputs against half supply")
    text = trim.session(trim.measurement(18, 1.08, -40))
    assert text.count("tran 10p ") == text.count("if abs(d) gt") == 15
    assert text.count("if abs(d) gt 0.54\n") == 15 and "if d gt 0\nset positive = 1" in text
    assert text.count("quit") == 5
    for stop in ("2.2e-09", "4.1e-09", "7.9e-09"):
        assert text.count(f"tran 10p {stop} 0 40p\n") == 5
    # The clock stays high 0.8 ns past each phase's end, at the session's supply
    assert text.count("alter @vck[pulse] = [ 0 1.08 3e-10 100p 100p 3e-09 6e-09 ]") == 5
    assert text.count("alter @vck[pulse] = [ 0 1.08 3e-10 100p 100p 8.7e-09 1.74e-08 ]") == 5
    assert trim.STOPS == pytest.approx((2.2e-9, 4.1e-9, 7.9e-9))


def standin_paths(tmp_path, name, **values):
    """Models and netlists of the stand-in comparator of tests/cases, with values set in its models."""
    with open(os.path.join(CASES, "trim_standin_models.spice")) as f:
        models = f.read()
    for key, value in values.items():
        models = re.sub(rf"\b{key}=\S+", f"{key}={value}", models)
    header = tmp_path / f"{name}_models.spice"
    header.write_text(models)
    return (str(header), os.path.join(CASES, "trim_standin_latch.spice"),
            os.path.join(CASES, "trim_standin_core.spice"), os.path.join(CASES, "trim_standin_cells.spice"))


def standin_session(tmp_path, name, steps, **values):
    """Run one session on the stand-in comparator, returning its log."""
    deck = tmp_path / f"{name}.sp"
    deck.write_text(trim.deck(*standin_paths(tmp_path, name, **values), steps))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout


def test_standin_procedure(tmp_path):
    print("running the whole procedure on a stand-in comparator with 7 mV offset and 3 mV steps")
    result = trim.procedure(standin_paths(tmp_path, "fast"), str(tmp_path), dict(os.environ), 1.08, -40)
    assert result["code"] == 18
    assert result["offset_raw_mv"] == pytest.approx(-7.0, abs=0.07)
    assert result["offset_level1_mv"] == pytest.approx(-1.0, abs=0.07)
    assert result["offset_lsb"] == pytest.approx(1.0 / 1.953125, abs=0.04)
    assert result["range_mv"] == pytest.approx(45.0, abs=0.3)
    assert result["model_miss_mv"] < 0.3


def test_slow_comparator_is_retried(tmp_path):
    print("running a session on a stand-in comparator that needs a longer phase near its trip point")
    steps = trim.measurement(18, 1.08, -40)
    fast = trim.parse(standin_session(tmp_path, "fast", steps), steps)
    log = standin_session(tmp_path, "slow", steps, tau="0.25n")
    assert trim.retried(log) > 0
    assert trim.parse(log, steps) == fast


def test_dead_comparator_fails(tmp_path):
    print("running a session on a stand-in comparator whose outputs never rise")
    steps = trim.characterisation()
    log = standin_session(tmp_path, "dead", steps, tau="100n")
    assert trim.retried(log) == trim.RETRIES + 1
    with pytest.raises(ValueError, match="char16 at vid 0 unresolved"):
        trim.parse(log, steps)


def test_step_keys():
    print("checking which bisections count as the same one")
    assert trim.step_key(("char16", 16, 1, 1.2, 27)) == trim.step_key(("confirm16", 16, 1, 1.2, 27.0))
    assert trim.step_key(("char0", 0, 1, 1.2, 27)) == trim.step_key(("code0", 0, 1, 1.2, 27))
    # code16 bisects coarsely, char16 finely; level, supply and temperature each tell steps apart
    assert trim.step_key(("code16", 16, 1, 1.2, 27)) != trim.step_key(("char16", 16, 1, 1.2, 27))
    assert trim.step_key(("level5", 16, 5, 1.2, 27)) != trim.step_key(("level1", 16, 1, 1.2, 27))
    assert trim.step_key(("level1", 16, 1, 1.08, 27)) != trim.step_key(("level1", 16, 1, 1.2, 27))
    assert trim.step_key(("level1", 16, 1, 1.2, -40)) != trim.step_key(("level1", 16, 1, 1.2, 27))


def test_standin_procedure_at_the_trim_point(tmp_path):
    print("running the procedure on the stand-in comparator at 1.2 V and 27 C, where most trip points repeat")
    result = trim.procedure(standin_paths(tmp_path, "fast"), str(tmp_path), dict(os.environ), 1.2, 27)
    measure = (tmp_path / "trim_measure.sp").read_text()
    assert re.findall(r"(?m)^\* trip point (\w+)$", measure) == ["level5", "code16"]
    assert result["code"] == 18
    assert result["offset_level1_mv"] == pytest.approx(-1.0, abs=0.07)
    assert result["range_mv"] == pytest.approx(45.0, abs=0.3)
