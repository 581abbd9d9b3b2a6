"""Tests of the parameters kept for the second characterisation of the same inputs"""

import json

import pytest

from measure import characterise as chars

ENV = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_VREF": "1.0", "SIGNOFF_TEMP": "27"}


@pytest.fixture
def inputs(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n.lib models mos_tt\n.temp 27\n")
    netlist.write_text("* The cells of bench adc\n.subckt a x\nr1 x 0 1k\n.ends\n")
    return header, netlist


def test_key_ignores_comments_only(inputs, tmp_path):
    print("checking that the key follows every input but the comment lines")
    header, netlist = inputs
    first = chars.shared_key(header, netlist, ENV, 16)
    netlist.write_text(netlist.read_text().replace("bench adc", "bench model"))
    assert chars.shared_key(header, netlist, ENV, 16) == first
    assert chars.shared_key(header, netlist, ENV, 17) != first
    assert chars.shared_key(header, netlist, dict(ENV, SIGNOFF_TEMP="105"), 16) != first
    netlist.write_text(netlist.read_text().replace("1k", "2k"))
    assert chars.shared_key(header, netlist, ENV, 16) != first


def test_key_follows_the_included_subcircuits(inputs, tmp_path):
    print("checking that the key changes with a subcircuit that the decks include, and fails without any")
    header, netlist = inputs
    spice = tmp_path / "spice"
    spice.mkdir()
    (spice / "comparator_core.spice").write_text(".subckt comparator_core a\nr1 a 0 1k\n.ends\n")
    first = chars.shared_key(header, netlist, ENV, 16, spice=spice)
    assert chars.shared_key(header, netlist, ENV, 16, spice=spice) == first
    (spice / "comparator_core.spice").write_text(".subckt comparator_core a\nr1 a 0 2k\n.ends\n")
    assert chars.shared_key(header, netlist, ENV, 16, spice=spice) != first
    with pytest.raises(chars.CharacteriseError):
        chars.shared_key(header, netlist, ENV, 16, spice=tmp_path / "empty")


def test_second_run_takes_the_kept_parameters(inputs, tmp_path, monkeypatch):
    print("checking that a second characterisation of the same inputs runs nothing and gets the same values")
    header, netlist = inputs
    calls = []

    def stand_in(folder, header, netlist, env, trim_code):
        calls.append(folder)
        return {"corner": "tt", "td_ns": 6.0 + len(calls), "trim_code": trim_code}

    monkeypatch.setattr(chars, "characterise", stand_in)
    shared = tmp_path / "shared"
    first = chars.characterise_shared(tmp_path / "one", header, netlist, ENV, 16, shared=shared)
    second = chars.characterise_shared(tmp_path / "two", header, netlist, ENV, 16, shared=shared)
    assert first == second == {"corner": "tt", "td_ns": 7.0, "trim_code": 16}
    assert len(calls) == 1
    third = chars.characterise_shared(tmp_path / "three", header, netlist, ENV, 20, shared=shared)
    assert third["td_ns"] == 8.0 and third["trim_code"] == 20 and len(calls) == 2


def test_garbled_kept_parameters_fail(inputs, tmp_path):
    print("checking that a garbled kept file fails instead of being used")
    header, netlist = inputs
    shared = tmp_path / "shared"
    shared.mkdir()
    key = chars.shared_key(header, netlist, ENV, 16)
    (shared / f"{key}.json").write_text(json.dumps({"params": {"td_ns": 6.0}}))
    with pytest.raises(chars.CharacteriseError, match="garbled"):
        chars.characterise_shared(tmp_path / "one", header, netlist, ENV, 16, shared=shared)
