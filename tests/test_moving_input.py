"""Tests of the moving-input run: its deck, its sine and its fit, and the step effort read from ngspice"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure import adc, run
from measure.waves import WaveError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("moving_input", ROOT / "benches" / "moving_input.py")
moving = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(moving)

ADC_DECK = (ROOT / "benches" / "adc.sp").read_text()
VREF = 1.0


def test_deck_keeps_the_step_setting():
    print("checking that the moving-input deck differs from the adc bench's only in its input, stop and output")
    deck = moving.moving_deck(ADC_DECK)
    lines = deck.splitlines()
    assert "vinput_p input_p 0 sin(0.5 0.472 4843750)" in lines
    assert "vinput_n input_n 0 sin(0.5 -0.472 4843750)" in lines
    assert "tran 0.5n 1710n 0 0.1n" in lines
    assert not any(line.startswith("meas tran supply_avg") for line in lines)
    # Every other line of the adc bench stays, among them its tolerances and step controls
    kept = [line for line in ADC_DECK.splitlines()
            if not line.startswith(("vinput_", "+ ", "tran ", "meas tran supply_avg", "wrdata "))]
    assert [line for line in lines if line in kept] == kept
    for setting in (".options rshunt=1e12 reltol=1e-3 method=trap", "set xtrtol=7", "set num_threads=1"):
        assert setting in lines


@pytest.mark.parametrize("change, message", [
    (("vinput_p input_p 0 pwl\n", "vinput_p input_p 0 dc 0.5\n"), "0 stepped sources of input_p"),
    (("tran 0.5n 3710n 0 0.1n", "tran 0.5n 3710n"), "0 tran lines with a maximum step"),
    (("tran 0.5n 3710n 0 0.1n", "tran 0.5n 3710n 0 0.1n\ntran 0.5n 10n 0 0.1n"), "2 tran lines"),
    (("meas tran supply_avg", "meas tran other"), "0 supply_avg lines"),
])
def test_garbled_deck_fails(change, message):
    print(f"checking that a deck without what the run replaces fails with {message!r}")
    assert change[0] in ADC_DECK
    with pytest.raises(WaveError, match=message):
        moving.moving_deck(ADC_DECK.replace(*change))


def test_sine_known_values():
    print("checking the sine at zero, a quarter and three quarters of its period")
    period = 1 / moving.FREQUENCY
    assert moving.sine_at(0) == pytest.approx(0.0, abs=1e-12)
    assert moving.sine_at(period / 4) == pytest.approx(0.944)
    assert moving.sine_at(3 * period / 4) == pytest.approx(-0.944)
    assert moving.FREQUENCY == pytest.approx(4.84375e6)


EDGES = 530e-9 + 100e-9 * np.arange(12)


def ideal_codes(delay):
    return [adc.ideal_code(float(moving.sine_at(edge + delay)), VREF) for edge in EDGES]


@pytest.mark.parametrize("delay", [-2.1e-9, 0.0, 1.5e-9, 3.95e-9])
def test_aperture_fit_known_delay(delay):
    print(f"checking that codes taken {delay * 1e9:g} ns after each edge give that delay back, with no error")
    found, worst = moving.aperture_fit(ideal_codes(delay), EDGES, VREF)
    assert found == pytest.approx(delay, abs=0.026e-9) and worst == 0


def test_aperture_fit_error_both_signs():
    print("checking that one code off by 3 or 40 either way, first or last, shows in the largest error")
    for index in (0, 11):
        for sign in (1, -1):
            codes = ideal_codes(1.5e-9)
            codes[index] += 3 * sign
            found, worst = moving.aperture_fit(codes, EDGES, VREF)
            # A slight shift of the instant takes up part of a small error, never all of it
            assert 1 < worst <= 3 and found == pytest.approx(1.5e-9, abs=0.3e-9)
            assert worst == max(abs(e) for e in moving.code_errors(codes, EDGES, VREF, found))
            codes[index] += 37 * sign
            assert moving.aperture_fit(codes, EDGES, VREF)[1] > 10


def test_aperture_fit_needs_matching_inputs():
    with pytest.raises(WaveError, match="11 codes and 12 sampling edges"):
        moving.aperture_fit(ideal_codes(0)[:11], EDGES, VREF)


LOG = """Total iterations = 1131
Transient iterations = 1128
Transient timepoints = 565
Accepted timepoints = 565
Transient iterations for the last time point = 0
"""


def test_effort_known_answer():
    print("checking the Newton iterations and time points read from the rusage lines")
    assert run.transient_effort(LOG) == (1128, 565)


@pytest.mark.parametrize("change, message", [
    (("Transient timepoints = 565\n", ""), "0 lines of Transient timepoints"),
    (("Transient iterations = 1128\n", ""), "0 lines of Transient iterations"),
    (("= 1128", "= 11x8"), "garbled Transient iterations"),
    (("Transient timepoints = 565\n", "Transient timepoints = 565\nTransient timepoints = 12\n"), "2 lines"),
    (("Transient timepoints = 565", "Transient timepoints = 0"), "no transient time points"),
])
def test_effort_garbled_fails(change, message):
    with pytest.raises(WaveError, match=message):
        run.transient_effort(LOG.replace(*change))
