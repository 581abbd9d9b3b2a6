"""Trim bench figures"""
import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location("trim", os.path.join(HERE, "..", "benches", "trim.py"))
trim = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim)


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
