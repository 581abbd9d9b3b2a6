"""Resolution fit of the deoc register"""

import importlib.util
import math
import os

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location("flop_resolution",
                                              os.path.join(HERE, "..", "scripts", "flop_resolution.py"))
flop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flop)

TAU = 55e-12
T0 = -1.6e-9
BALANCE = -116.8e-12


def curve(tau=TAU, t0=T0, count=12, ripple=0.5e-12):
    """Clock-to-Q on the capture side of the balance offset, with a small deterministic ripple."""
    distance = np.geomspace(3e-15, 3e-11, count)
    delay = t0 - tau * np.log(distance) + ripple * np.sin(np.arange(count))
    return BALANCE - distance, delay


def test_known_curve():
    print("synthetic curve, tau 55 ps: fit gives tau and t0 back")
    t0, tau = flop.fit_tau(*curve(), BALANCE)
    assert tau == pytest.approx(TAU, rel=0.05)
    assert t0 == pytest.approx(T0, rel=0.05)


def test_double_tau():
    print("a curve with tau twice as long is told apart")
    _, tau = flop.fit_tau(*curve(tau=2 * TAU), BALANCE)
    assert tau == pytest.approx(2 * TAU, rel=0.05)
    assert not math.isclose(tau, TAU, rel_tol=0.05)


def test_too_few_points():
    print("three points are refused")
    offsets, delay = curve(count=3)
    with pytest.raises(flop.ResolutionError, match="at least"):
        flop.fit_tau(offsets, delay, BALANCE)


@pytest.mark.parametrize("garble", ["nan", "shape", "falling", "scatter", "balance"])
def test_garbled_points(garble):
    print(f"garbled points ({garble}) are refused")
    offsets, delay = curve()
    if garble == "nan":
        delay[4] = np.nan
    elif garble == "shape":
        delay = delay[:-1]
    elif garble == "falling":
        delay = delay[::-1]
    elif garble == "scatter":
        delay = np.random.default_rng(7).permutation(delay)
    elif garble == "balance":
        offsets[0] = BALANCE
    with pytest.raises(flop.ResolutionError):
        flop.fit_tau(offsets, delay, BALANCE)


def test_delay_cells_counted():
    print("checking the count of delay cells in the bench and in an edited copy")
    deck = flop.DECK.read_text()
    assert flop.delay_cells(deck) == 8
    one_less = deck.replace("xdelay8 ck_update node7", "rdelay8 ck_update node7 1")
    assert flop.delay_cells(one_less) == 7
    with pytest.raises(flop.ResolutionError, match="holds no sg13g2_dlygate4sd3_1"):
        flop.delay_cells(deck.replace("sg13g2_dlygate4sd3_1", "sg13g2_buf_1"))
