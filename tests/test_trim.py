"""Trim bench figures"""
import importlib.util
import os
import re
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location("trim", os.path.join(HERE, "..", "benches", "trim.py"))
trim = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim)


CASES = os.path.join(HERE, "cases")


def recorded():
    with open(os.path.join(HERE, "cases", "trim_tt_seed4.log")) as f:
        return f.read()


def synthetic(**values):
    found = dict(sar=16, trip_low=-0.001, trip_high=0.002, code=16, level1=0.001, level5=0.001,
                 code16=0.0, code0=-0.040, code31=0.040)
    found.update(values)
    return "\n".join(f"TRIM {key} {value}" for key, value in found.items()) + "\n"


def test_recorded_run():
    print("checking the recorded tt run, seed 4")
    result = trim.figures(trim.parse(recorded()))
    assert result["code"] == 18
    assert result["offset_lsb"] == pytest.approx(2.59399 / 1.953125, abs=1e-4)
    assert result["offset_raw_mv"] == pytest.approx(-6.56129, abs=1e-4)
    assert result["range_mv"] == pytest.approx(42.9383 + 6.56129, abs=1e-3)
    assert result["offset_level1_mv"] == pytest.approx(1.49536, abs=1e-4)


def test_worse_level_in_both_orders():
    print("checking that the worse of levels 1 and 5 is reported")
    first = trim.figures(trim.parse(synthetic(level1=-0.003, level5=0.001)))
    second = trim.figures(trim.parse(synthetic(level1=0.001, level5=-0.003)))
    assert first["offset_lsb"] == pytest.approx(3e-3 / 1.953125e-3)
    assert second["offset_lsb"] == pytest.approx(3e-3 / 1.953125e-3)


def test_smaller_range_side_in_both_orders():
    print("checking that the smaller side of the trim range is reported")
    first = trim.figures(trim.parse(synthetic(code16=0.002, code0=-0.030, code31=0.050)))
    second = trim.figures(trim.parse(synthetic(code16=-0.002, code0=-0.050, code31=0.030)))
    assert first["range_mv"] == pytest.approx(32.0)
    assert second["range_mv"] == pytest.approx(32.0)


def test_sign_of_raw_offset_is_kept():
    print("checking the sign of the raw offset")
    assert trim.figures(trim.parse(synthetic(code16=0.004)))["offset_raw_mv"] == pytest.approx(4.0)
    assert trim.figures(trim.parse(synthetic(code16=-0.004)))["offset_raw_mv"] == pytest.approx(-4.0)


def test_missing_output_fails():
    print("checking that a missing trip point fails")
    text = "".join(line + "\n" for line in recorded().splitlines() if not line.startswith("TRIM code31"))
    with pytest.raises(ValueError, match="lacks code31"):
        trim.parse(text)
    with pytest.raises(ValueError, match="lacks"):
        trim.parse("")


def test_garbled_output_fails():
    print("checking that a garbled trip point fails")
    with pytest.raises(ValueError, match="garbled"):
        trim.parse(recorded().replace("TRIM level5 -0.00259399", "TRIM level5 -0.002x9399"))
    with pytest.raises(ValueError, match="garbled"):
        trim.parse(recorded().replace("TRIM level5 -0.00259399", "TRIM level5"))


def test_search_window_edge_fails():
    print("checking that a trip point at the window edge fails")
    with pytest.raises(ValueError, match="edge"):
        trim.parse(synthetic(code0=-0.12494))


def test_deck_holds_one_session():
    print("checking the generated control section")
    text = trim.control(1.08, -40)
    assert text.count("repeat 12") == 7
    assert "option temp = 27" in text and "option temp = -40" in text
    assert "alterparam vsup = 1.08" in text
    assert text.index("option temp = 27") < text.index("alterparam vsup = 1.08") < text.index("option temp = -40")


def test_unresolved_comparison_fails():
    print("checking that an unresolved comparison fails the run")
    text = recorded().replace("TRIM code0", "SLOW code0 at vid -0.0625 phase 2.2e-09\n"
                              "SLOW code0 at vid -0.0625 phase 4.1e-09\n"
                              "SLOW code0 at vid -0.0625 phase 7.9e-09\n"
                              "UNRESOLVED code0 at vid -0.0625\nTRIM code0")
    with pytest.raises(ValueError, match="code0 at vid -0.0625 unresolved: neither comparator output rose"):
        trim.parse(text)
    cut = recorded().split("TRIM code0")[0] + "UNRESOLVED code0 at vid -0.0625\n"
    with pytest.raises(ValueError, match="unresolved"):
        trim.parse(cut)


def test_slow_phases_are_counted():
    print("checking the count of comparisons run again")
    text = recorded().replace("TRIM level5", "SLOW level5 at vid 0.001 phase 2.2e-09\nTRIM level5")
    assert trim.retried(text) == 1 and trim.retried(recorded()) == 0
    assert trim.figures(trim.parse(text)) == trim.figures(trim.parse(recorded()))


def test_every_comparison_checks_its_outputs():
    print("checking that every comparison tests both outputs against half supply")
    text = trim.control(1.08, -40)
    assert text.count("tran 10p $stop") == text.count("if abs(d) gt") == 12
    assert text.count("if abs(d) gt 0.6\n") == 7 and text.count("if abs(d) gt 0.54\n") == 5
    assert text.count("quit") == 12 and "if d gt 0\nset positive = 1" in text
    assert trim.STOPS == pytest.approx((2.2e-9, 4.1e-9, 7.9e-9))


def standin(tmp_path, name, **values):
    """Run the trim deck on the stand-in comparator of tests/cases at 1.08 V and -40 C, returning the log."""
    with open(os.path.join(CASES, "trim_standin_models.spice")) as f:
        models = f.read()
    for key, value in values.items():
        models = re.sub(rf"\b{key}=\S+", f"{key}={value}", models)
    header = tmp_path / f"{name}_models.spice"
    header.write_text(models)
    deck = tmp_path / f"{name}.sp"
    deck.write_text(trim.deck(str(header), os.path.join(CASES, "trim_standin_latch.spice"),
                              os.path.join(CASES, "trim_standin_core.spice"),
                              os.path.join(CASES, "trim_standin_cells.spice"), 1.08, -40))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout


def test_standin_comparator(tmp_path):
    print("running the trim procedure on a stand-in comparator with 7 mV offset and 3 mV steps")
    log = standin(tmp_path, "fast")
    result = trim.figures(trim.parse(log))
    assert trim.retried(log) == 0
    assert result["code"] == 18
    assert result["offset_raw_mv"] == pytest.approx(-7.0, abs=0.07)
    assert result["offset_level1_mv"] == pytest.approx(-1.0, abs=0.07)
    assert result["offset_lsb"] == pytest.approx(1.0 / 1.953125, abs=0.04)
    assert result["range_mv"] == pytest.approx(45.0, abs=0.1)


def test_slow_comparator_is_retried(tmp_path):
    print("running the trim procedure on a stand-in comparator that needs a longer phase near its trip point")
    fast = trim.parse(standin(tmp_path, "fast"))
    log = standin(tmp_path, "slow", tau="0.25n")
    assert trim.retried(log) > 0
    assert trim.parse(log) == fast


def test_dead_comparator_fails(tmp_path):
    print("running the trim procedure on a stand-in comparator whose outputs never rise")
    log = standin(tmp_path, "dead", tau="100n")
    assert trim.retried(log) == trim.RETRIES + 1
    with pytest.raises(ValueError, match="sar bit 4 at vid 0 unresolved"):
        trim.parse(log)
