"""Tests of the whole-converter figures on synthetic runs with known answers."""

import types

import numpy as np
import pytest

from measure import adc
from measure.waves import WaveError, read_wrdata

VDD, VREF = 1.2, 1.0
LSB = 2 * VREF / 1024
STEP = 0.05e-9


def synthetic(codes, levels, decisions, conversions=32):
    """A run in the bench's timing: conversion n from (30 + 100 n) ns to (n + 1) * 100 ns."""
    time = np.arange(0, (conversions + 1) * 100e-9 + 5.5e-9, STEP)
    wave = {"time": time}
    clock = np.where((time % 100e-9) < 30e-9, VDD, 0.0)
    ready = np.zeros_like(time)
    dout = np.zeros((10, time.size))
    level = np.zeros((4, time.size))
    for number in range(1, conversions + 1):
        start, end = (30 + 100 * number) * 1e-9, (number + 1) * 100e-9
        for decision in range(decisions[number - 1]):
            begin = start + 2e-9 + decision * 5e-9
            ready[(time >= begin) & (time < begin + 2e-9)] = VDD
        after = time >= end
        for bit in range(10):
            dout[bit, after] = VDD * ((codes[number - 1] >> bit) & 1)
        window = (time >= number * 100e-9) & (time < end)
        for bit in range(levels[number - 1] - 1):
            level[bit, window] = VDD
    wave["v(ck_sam)"] = clock
    wave["v(xadc.cmp_p)"] = ready
    wave["v(xadc.cmp_n)"] = np.zeros_like(time)
    for bit in range(10):
        wave[f"v(dout{bit})"] = dout[bit]
    for bit in range(4):
        wave[f"v(level{bit})"] = level[bit]
    return wave


def inputs_for(ideal):
    return [(code - 511.63) * LSB for code in ideal]


IDEAL = [596, 427, 986, 37, 853, 170, 682, 341, 768, 255, 512, 511, 1022, 1, 930, 93,
         93, 930, 1, 1022, 511, 512, 255, 768, 341, 682, 170, 853, 37, 986, 427, 596]
DITHER = [3] * 8 + [4, 4, 4, 4, 3, 3, 3, 3] * 3


def measure(codes=IDEAL, levels=DITHER, decisions=None, conversions=32):
    decisions = decisions or [10] * 32
    wave = synthetic(codes, levels, decisions, conversions)
    found = adc.conversions(wave, VDD, VREF, inputs_for(IDEAL), 50e-9)
    return found, adc.figures(found, 265e-6)


def test_ideal_codes_from_inputs():
    print("checking ideal codes of the stimulus")
    assert [adc.ideal_code(x, VREF) for x in inputs_for(IDEAL)] == IDEAL
    assert adc.ideal_code(1.5, VREF) == 1023 and adc.ideal_code(-1.5, VREF) == 0


def test_perfect_run():
    found, values = measure()
    assert [one.code for one in found] == IDEAL
    assert values["dc_error_lsb"] == 0 and values["late_bits"] == 0
    assert values["supply_ua"] == pytest.approx(265)


def test_dc_error_removes_offset_and_keeps_sign():
    for sign in (1, -1):
        codes = list(IDEAL)
        for number in adc.LOCKED:
            codes[number - 1] += sign
        codes[24] += 3 * sign
        _, values = measure(codes=codes)
        assert values["offset_lsb"] == pytest.approx(sign * 15 / 12)
        assert values["dc_error_lsb"] == pytest.approx(4 - 15 / 12)


def test_errors_outside_locked_conversions_are_ignored():
    codes = list(IDEAL)
    codes[19] += 9
    _, values = measure(codes=codes)
    assert values["dc_error_lsb"] == 0


def test_late_bits_counted_after_lock_only():
    decisions = [10] * 32
    decisions[24] = 7
    decisions[5] = 2
    _, values = measure(decisions=decisions)
    assert values["late_bits"] == 3


def test_level_range_both_orders():
    _, values = measure(levels=[3] * 20 + [4] * 6 + [5] * 6)
    assert (values["level_min"], values["level_max"]) == (4, 5)
    _, values = measure(levels=[3] * 20 + [5] * 6 + [4] * 6)
    assert (values["level_min"], values["level_max"]) == (4, 5)


def test_settle_on_dither():
    assert adc.settle_conversion(DITHER, [True] * 32) == 1
    levels = [3, 3, 3, 3, 2, 2, 2, 2, 1, 1, 1, 1] + [2, 2, 2, 2, 3, 3, 3, 3] * 2 + [2, 2, 2, 2, 3, 3, 3, 3][:4]
    assert adc.settle_conversion(levels, [True] * 32) == 13


def test_settle_on_level_one_needs_every_conversion_in_time():
    levels = [3] * 4 + [2] * 4 + [1] * 24
    assert adc.settle_conversion(levels, [True] * 32) == 9
    in_time = [True] * 32
    in_time[29] = False
    assert adc.settle_conversion(levels, in_time) == 31


def test_never_settles():
    wander = [3] * 4 + ([4] * 4 + [5] * 4 + [4] * 4 + [3] * 4) * 2
    assert adc.settle_conversion(wander[:32], [True] * 32) > 20
    stuck = [3] * 4 + [4] * 4 + [5] * 24
    assert adc.settle_conversion(stuck, [True] * 32) == 33
    _, values = measure(levels=stuck)
    assert values["settle_conv"] == 33


def test_short_run_fails():
    with pytest.raises(WaveError, match="20 complete conversions"):
        measure(conversions=20)


def test_missing_signal_fails():
    wave = synthetic(IDEAL, DITHER, [10] * 32)
    del wave["v(dout3)"]
    with pytest.raises(WaveError, match="dout3"):
        adc.conversions(wave, VDD, VREF, inputs_for(IDEAL), 50e-9)


def test_wrdata_reader(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    wave = read_wrdata(good)
    assert list(wave["v(b)"]) == [2, 4]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a)\n 0 1\n 1e-9 x\n")
    with pytest.raises(WaveError):
        read_wrdata(garbled)
    with pytest.raises(WaveError, match="no waveform table"):
        read_wrdata(tmp_path / "missing.txt")
    headless = tmp_path / "headless.txt"
    headless.write_text(" 0 1\n 1 2\n")
    with pytest.raises(WaveError):
        read_wrdata(headless)


def coded(codes, first=1):
    return [types.SimpleNamespace(number=first + n, code=code) for n, code in enumerate(codes)]


def test_model_error_known_answer():
    print("comparing model and transistor codes over conversions 17 to 32")
    transistor = coded(list(range(100, 132)))
    model = coded([code + (3 if number == 20 else 0) for number, code in enumerate(range(100, 132), 1)])
    assert adc.model_error(transistor, model) == 3
    assert adc.model_error(model, transistor) == 3
    early = coded([code + (5 if number == 10 else -1) for number, code in enumerate(range(100, 132), 1)])
    assert adc.model_error(transistor, early) == 1


def test_model_error_missing_conversion_fails():
    print("a run that lacks one of conversions 17 to 32 fails the comparison")
    transistor = coded(list(range(100, 132)))
    with pytest.raises(WaveError, match=r"\[32\]"):
        adc.model_error(transistor, coded(list(range(100, 131))))
    with pytest.raises(WaveError, match="missing"):
        adc.model_error([], transistor)


@pytest.mark.parametrize("conversion", [5, 25])
def test_more_than_ten_decisions_fails(conversion):
    print(f"checking that eleven decisions in conversion {conversion} fail")
    decisions = [10] * 32
    decisions[conversion - 1] = 11
    with pytest.raises(WaveError, match=f"conversion {conversion} .* holds 11 comparator decisions, more than 10"):
        measure(decisions=decisions)


def test_late_bits_of_a_chattering_conversion_fails():
    print("checking that late_bits refuses a conversion with twelve decisions")
    one = adc.Conversion(3, 0.0, 70e-9, 12, 0, 1, 0)
    with pytest.raises(WaveError, match="12 comparator decisions"):
        one.late_bits
    assert adc.Conversion(3, 0.0, 70e-9, 7, 0, 1, 0).late_bits == 3
