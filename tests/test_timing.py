"""Tests of the conversion timing on synthetic runs with known answers."""

import numpy as np
import pytest

from measure.timing import conversion_timing
from measure.waves import WaveError

VDD = 1.2
STEP = 0.02e-9


def synthetic(cycle, delay, periods=3, low=70e-9, decisions=10):
    """ck_sam high 30 ns then low, ten decisions cycle apart from 2 ns after the fall."""
    period = 30e-9 + low
    time = np.arange(0, periods * period, STEP)
    phase = time % period
    wave = {"time": time, "v(ck_sam)": np.where(phase < 30e-9, VDD, 0.0)}
    ready = np.zeros_like(time)
    eoc = np.zeros_like(time)
    for decision in range(decisions):
        begin = 30e-9 + 2e-9 + decision * cycle
        ready[(phase >= begin) & (phase < begin + cycle / 2)] = VDD
    finish = 30e-9 + 2e-9 + (decisions - 1) * cycle + 0.5e-9
    if decisions == 10:
        eoc[phase >= finish] = VDD
    deoc = np.zeros_like(time)
    deoc[(phase >= finish + delay) | ((phase < 1e-9) & (time > period))] = VDD if decisions == 10 else 0.0
    wave.update({"v(eoc)": eoc, "v(xadc.deoc)": deoc, "v(xadc.cmp_p)": ready, "v(xadc.cmp_n)": np.zeros_like(time)})
    return wave


def test_known_timing():
    print("timing a run with a 5 ns cycle and a 9 ns delay")
    found = conversion_timing(synthetic(5e-9, 9e-9), VDD)
    assert len(found) == 2
    for one in found:
        assert one.cycle == pytest.approx(5e-9, rel=0.01)
        assert one.conversion == pytest.approx(2e-9 + 45e-9 + 0.5e-9, abs=0.05e-9)
        assert one.delay == pytest.approx(9e-9, abs=0.05e-9)
        assert one.decisions == 10


def test_cycle_and_delay_not_swapped():
    print("a 4 ns cycle with a 12 ns delay against a 6 ns cycle with an 8 ns delay")
    short, long = conversion_timing(synthetic(4e-9, 12e-9), VDD)[0], conversion_timing(synthetic(6e-9, 8e-9), VDD)[0]
    assert short.cycle < long.cycle and short.delay > long.delay
    assert long.conversion - short.conversion == pytest.approx(18e-9, abs=0.1e-9)


def test_unfinished_conversion_fails():
    print("a conversion with nine decisions and no eoc")
    with pytest.raises(WaveError, match="has no eoc"):
        conversion_timing(synthetic(5e-9, 9e-9, decisions=9), VDD)


def test_missing_column_fails():
    print("a table without deoc")
    wave = synthetic(5e-9, 9e-9)
    del wave["v(xadc.deoc)"]
    with pytest.raises(WaveError, match="deoc"):
        conversion_timing(wave, VDD)
