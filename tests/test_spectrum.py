"""Tests of the SNDR of a coherent record."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.spectrum import SpectrumError, sndr  # noqa: E402

COUNT = 4096
CYCLES = 2039
AMPLITUDE = 511.5 * 10 ** (-0.5 / 20)


def sine(amplitude=AMPLITUDE, cycles=CYCLES, count=COUNT, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


def test_quantised_sine():
    print("measuring a 10-bit quantised sine at -0.5 dBFS")
    codes = np.floor(sine() + 512)
    ratio, enob = sndr(codes, CYCLES)
    assert ratio == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.2)
    assert enob == pytest.approx((ratio - 1.76) / 6.02)


@pytest.mark.parametrize("sigma", [1.0, 2.0])
def test_added_noise(sigma):
    print(f"measuring an unquantised sine with {sigma} LSB of noise")
    noise = np.random.default_rng(3).normal(0, sigma, COUNT)
    ratio, _ = sndr(sine() + noise, CYCLES)
    assert ratio == pytest.approx(10 * math.log10(AMPLITUDE**2 / 2 / sigma**2), abs=0.15)


def test_harmonic():
    print("measuring a sine with its third harmonic at -50 dBc, aliased")
    record = sine() + AMPLITUDE * 10 ** (-50 / 20) * np.sin(2 * np.pi * 3 * CYCLES * np.arange(COUNT) / COUNT)
    assert sndr(record, CYCLES)[0] == pytest.approx(50.0, abs=0.01)


def test_nyquist_counted_once():
    print("measuring a sine beside a tone at half the sampling rate")
    tone = 4.0 * (-1.0) ** np.arange(COUNT)
    assert sndr(sine() + tone, CYCLES)[0] == pytest.approx(10 * math.log10(AMPLITUDE**2 / 2 / 16.0), abs=0.01)


def test_dc_left_out():
    print("measuring with and without a DC level")
    record = sine() + np.random.default_rng(4).normal(0, 1, COUNT)
    assert sndr(record + 300.0, CYCLES)[0] == pytest.approx(sndr(record, CYCLES)[0], abs=1e-9)


def test_wrong_bin():
    print("measuring with the signal bin off by two, where the quantisation error of an odd cycle count lies")
    codes = np.floor(sine() + 512)
    assert sndr(codes, CYCLES + 2)[0] < -20
    assert sndr(codes, CYCLES - 2)[0] < -20


@pytest.mark.parametrize("codes, signal_bin, message", [
    ([], 3, "at least 8"),
    (np.zeros((2, 64)), 3, "at least 8"),
    ([1.0] * 63 + [float("nan")], 3, "finite"),
    (list(range(64)), 0, "signal bin"),
    (list(range(64)), 32, "signal bin"),
    (list(range(64)), 3.0, "signal bin"),
    (list(range(64)), True, "signal bin"),
    ([5.0] * 64, 3, "no signal"),
    (sine(cycles=5, count=64), 5, "no noise"),
])
def test_bad_record(codes, signal_bin, message):
    print(f"measuring a bad record: {message}")
    with pytest.raises(SpectrumError, match=message):
        sndr(codes, signal_bin)
