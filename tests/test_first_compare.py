"""First-comparison figures"""

import importlib.util
import os

import numpy as np
import pytest

from measure.waves import WaveError

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location("first_compare", os.path.join(HERE, "..", "benches", "first_compare.py"))
first = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(first)

VDD, VREF = 1.08, 1.0
LSB = 2 * VREF / 1024
STEP = 0.01e-9


def pulse(time, start, stop):
    return np.where((time >= start) & (time < stop), VDD, 0.0)


def synthetic(hold=531.2e-9, clock=531.5e-9, decide=532.7e-9, positive=True, code=700, slope=0.1e9, zero=531.0e-9):
    """Conversion 1: ck_sam falls at 530 ns, the plates follow a ramp until hold, the comparator clock
    rises at clock and one output at decide; the code is out after the rising edge at 600 ns."""
    time = np.arange(0, 610e-9, STEP)
    ck = np.zeros_like(time)
    for k in range(7):
        ck += pulse(time, k * 100e-9, k * 100e-9 + 30e-9)
    difference = slope * (np.minimum(time, hold) - zero)
    wave = {"time": time, "v(ck_sam)": ck, "v(xadc.cmp_clk)": pulse(time, clock, clock + 2e-9),
            "v(xadc.cmp_p)": pulse(time, decide, decide + 1e-9) if positive else 0 * time,
            "v(xadc.cmp_n)": 0 * time if positive else pulse(time, decide, decide + 1e-9),
            first.TOP_P: 0.5 + difference / 2, first.TOP_N: 0.5 - difference / 2}
    for bit in range(10):
        wave[f"v(dout{bit})"] = np.where(time > 601e-9, VDD * ((code >> bit) & 1), 0.0)
    return wave


def test_held_sample():
    print("plates held 0.3 ns before the comparator clock: no drift, decision on the held sign")
    values = first.first_decision(synthetic(), VDD, VREF)
    assert values["start_ns"] == pytest.approx(1.5, abs=0.02)
    assert values["decision_ns"] == pytest.approx(1.2, abs=0.02)
    assert values["held_mv"] == pytest.approx(20.0, abs=0.2)
    assert values["drift_lsb"] == pytest.approx(0.0, abs=0.01)
    assert values["agrees"] == 1
    assert values["code"] == 700
    assert values["held_code"] == 512 + 10


def test_tracking_plates_drift():
    print("plates still tracking until after the decision: 0.1 V/ns over 1.2 ns is 61 LSB")
    values = first.first_decision(synthetic(hold=540e-9), VDD, VREF)
    assert values["drift_lsb"] == pytest.approx(0.1e9 * 1.2e-9 / LSB, rel=0.02)


def test_decision_against_the_held_sign():
    print("a negative decision on a positive held sample disagrees, and agrees on a negative one")
    assert first.first_decision(synthetic(positive=False), VDD, VREF)["agrees"] == 0
    negative = first.first_decision(synthetic(positive=False, zero=531.4e-9), VDD, VREF)
    assert negative["held_mv"] < 0 and negative["agrees"] == 1


def test_missing_or_short_run_fails():
    print("a run without the top plates, without a decision or without its code fails")
    wave = synthetic()
    del wave[first.TOP_N]
    with pytest.raises(WaveError, match="topn"):
        first.first_decision(wave, VDD, VREF)
    wave = synthetic()
    wave["v(xadc.cmp_p)"] = 0 * wave["time"]
    with pytest.raises(WaveError, match="neither comparator output"):
        first.first_decision(wave, VDD, VREF)
    wave = {name: values[wave_cut(values)] for name, values in synthetic().items()}
    with pytest.raises(WaveError, match="ends before"):
        first.first_decision(wave, VDD, VREF)


def wave_cut(values):
    return slice(0, int(603e-9 / STEP))
