"""Ramp DNL and INL"""

import numpy as np
import pytest

from measure.linearity import LinearityError, dnl_inl, ramp_inputs


def quantise(inputs, vref=1.0, edges=None):
    """Codes of an ideal 10-bit quantiser, or of one with the given transition levels."""
    inputs = np.asarray(inputs)
    if edges is None:
        return np.clip(np.floor(inputs / (2 * vref / 1024) + 512), 0, 1023).astype(int)
    return np.searchsorted(edges, inputs, side="right")


def ideal_edges(vref=1.0):
    return (np.arange(1, 1024) - 512) * 2 * vref / 1024


def test_ideal_ramp():
    print("an ideal quantiser gives zero DNL and INL")
    dnl, inl = dnl_inl(quantise(ramp_inputs(1.0, 16)))
    assert np.max(np.abs(dnl)) < 1e-9 and np.max(np.abs(inl)) < 1e-9
    assert len(dnl) == 1022


def test_missing_and_wide_codes():
    print("code 600 swallowed by code 599: DNL -1 at 600 and +1 at 599")
    edges = ideal_edges()
    edges[599] = edges[600]
    dnl, _ = dnl_inl(quantise(ramp_inputs(1.0, 16), edges=edges))
    assert dnl[600 - 1] == pytest.approx(-1, abs=0.01)
    assert dnl[599 - 1] == pytest.approx(1, abs=0.01)


def test_bowed_transfer():
    print("transitions moved late or early by 2 LSB in the middle give an INL of +2 or -2 LSB there")
    bow = 2 * 2 / 1024 * np.sin(np.pi * np.arange(1, 1024) / 1024)
    for sign in (1, -1):
        _, inl = dnl_inl(quantise(ramp_inputs(1.0, 64), edges=ideal_edges() + sign * bow))
        assert np.max(np.abs(inl)) == pytest.approx(2, abs=0.15)
        assert inl[510] == pytest.approx(2 * sign, abs=0.15)


def test_bad_codes_fail():
    print("an empty ramp, codes out of range or only end codes fail")
    with pytest.raises(LinearityError):
        dnl_inl([])
    with pytest.raises(LinearityError):
        dnl_inl([5, 1024])
    with pytest.raises(LinearityError):
        dnl_inl([0, 1023, 0])
    with pytest.raises(LinearityError):
        dnl_inl(np.array([1.5, 2.0]))
