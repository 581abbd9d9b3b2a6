"""Trim code of a mismatch sample"""

import importlib.util
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
SPEC = importlib.util.spec_from_file_location("mismatch_code", os.path.join(HERE, "..", "scripts", "mismatch_code.py"))
mismatch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mismatch)

from measure import trim_search  # noqa: E402


def test_offset_is_read():
    print("reading the converter offset from an adc output")
    assert mismatch.converter_offset("dc_error_lsb = 1.1\noffset_lsb = -2.5\nsupply_ua = 130\n") == -2.5


def test_missing_or_garbled_offset_fails():
    print("an output without one numeric offset_lsb fails")
    with pytest.raises(ValueError, match="0 offset_lsb"):
        mismatch.converter_offset("dc_error_lsb = 1.1\n")
    with pytest.raises(ValueError, match="2 offset_lsb"):
        mismatch.converter_offset("offset_lsb = 1\noffset_lsb = 2\n")
    with pytest.raises(ValueError, match="not a number"):
        mismatch.converter_offset("offset_lsb = 1.2.3\n")


def test_code_cancels_the_offset(tmp_path):
    print("a converter reading 4 LSB high with 3.5 mV steps needs codes two to three steps up")
    high = trim_search.search(mismatch.comparator(4.0, 3.5), tmp_path / "high")
    low = trim_search.search(mismatch.comparator(-4.0, 3.5), tmp_path / "low")
    assert mismatch.comparator(4.0, 3.5)["offset16_mv"] == pytest.approx(-7.8125)
    assert high == 18 and low == 13
