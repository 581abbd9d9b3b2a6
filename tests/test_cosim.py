"""Tests of the d_cosim registers: Liberty timing, the latch check and loading."""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import adc, liberty, run
from measure.waves import WaveError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2

TABLE_CELL = """
library (test) {
  cell (test_dff) {
    pin (CLK) { direction : "input"; capacitance : 0.0025; }
    pin (D) { direction : "input"; capacitance : 0.0014; }
    pin (RESET_B) { direction : "input"; capacitance : 0.005; }
    pin (Q) {
      direction : "output";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ( \\
            "0.2, 0.4", \\
            "0.3, 0.5");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.05, 0.15", "0.05, 0.15");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.4, 0.6", "0.5, 0.7");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.05, 0.25", "0.05, 0.25");
        }
      }
    }
  }
}
"""


def test_liberty_interpolation_known_answer():
    print("checking the register timing read from a small Liberty")
    timing = liberty.register_timing(TABLE_CELL, cell="test_dff", slew=0.2, load=0.02)
    # cell_rise 0.35 and cell_fall 0.55 at the middle of each table
    assert timing["clock_to_q_ns"] == pytest.approx(0.45)
    assert timing["transition_ns"] == pytest.approx(0.125)
    assert timing["clock_pf"] == pytest.approx(0.0025)
    assert timing["data_pf"] == pytest.approx(0.0014)


def test_liberty_axes_not_swapped():
    print("checking that slew and load index the table in that order")
    first, second, values = liberty.table(liberty.group(TABLE_CELL, "cell", "test_dff"), "Q", "CLK", "cell_rise")
    assert liberty.interpolate(first, second, values, 0.3, 0.01) == pytest.approx(0.3)
    assert liberty.interpolate(first, second, values, 0.1, 0.03) == pytest.approx(0.4)


def test_liberty_outside_range_fails():
    print("checking that a point outside the table fails")
    with pytest.raises(WaveError, match="outside the table's index_2 range"):
        liberty.register_timing(TABLE_CELL, cell="test_dff", slew=0.2, load=0.5)


@pytest.mark.parametrize("garble, message", [
    (("test_dff", "other_dff"), "no cell test_dff"),
    (('"0.3, 0.5");', '"0.3");'), "holds 3 values"),
    (("related_pin : \"CLK\";", "related_pin : \"D\";"), "no timing arc from CLK"),
    (("capacitance : 0.0014;", ""), "pin D has no capacitance"),
])
def test_liberty_garbled_fails(garble, message):
    print(f"checking that a garbled Liberty fails with {message!r}")
    with pytest.raises(WaveError, match=message):
        liberty.register_timing(TABLE_CELL.replace(*garble), cell="test_dff", slew=0.2, load=0.02)


def test_kit_register_slower_at_slow_corner():
    print("checking the kit's register delay over its three Liberty corners")
    delays = {process: liberty.register_timing(liberty.library_path(process).read_text())["clock_to_q_ns"]
              for process in ("ff", "tt", "ss")}
    assert 0.05 < delays["ff"] < delays["tt"] < delays["ss"] < 1.0


def test_unknown_process_fails():
    print("checking that an unknown process corner fails")
    with pytest.raises(WaveError, match="no standard-cell Liberty for process 'xx'"):
        liberty.library_path("xx")


def test_models_need_the_compiled_registers(tmp_path):
    print("checking that a missing compiled Verilog fails before the run")
    with pytest.raises(WaveError, match="no compiled registers"):
        liberty.register_models("tt", tmp_path / "sar_registers.vvp")


# Latch check
CELLS = ".subckt sg13g2_nand2_1 Y A B VDD VSS\n.ends\n.subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n"
NETLIST = """
xadc vdd 0 macro
.subckt macro vdd vss
xsequencer set_b reset_b out vdd vss sequencer
.ends
.subckt sequencer set_b reset_b out vdd vss
x1 q set_b q_b vdd vss sg13g2_nand2_1
x2 q_b q reset_b vdd vss sg13g2_nand2_1
x3 out q vdd vss sg13g2_inv_1
x4 loose set_b q vdd vss sg13g2_nand2_1
.ends
"""
Q, Q_B = "v(xadc.xsequencer.q)", "v(xadc.xsequencer.q_b)"
SET, RESET = "v(xadc.set_b)", "v(xadc.reset_b)"


def latch_wave(q_rises, q_b_rises, set_lows, reset_lows):
    time = np.arange(0, 100e-9, 0.05e-9)

    def level(rises, start_high):
        value = np.full(time.size, VDD if start_high else 0.0)
        for when in rises:
            value[time >= when] = VDD
        return value

    def strobe(lows):
        value = np.full(time.size, VDD)
        for begin, end in lows:
            value[(time >= begin) & (time < end)] = 0.0
        return value

    q = np.zeros(time.size)
    events = sorted([(when, VDD) for when in q_rises] + [(when, 0.0) for when in q_b_rises])
    for when, value in events:
        q[time >= when] = value
    return {"time": time, Q: q, Q_B: VDD - q, SET: strobe(set_lows), RESET: strobe(reset_lows)}


def test_latches_found_with_their_enables():
    print("checking that the cross-coupled pair is found with its set and reset")
    found = adc.latches(NETLIST, CELLS)
    assert sorted((one.net, one.enable) for one in found) == sorted([(Q, SET), (Q_B, RESET)])


def test_latches_missing_fail():
    print("checking that a sequencer without latches fails")
    with pytest.raises(WaveError, match="holds no latch"):
        adc.latches(NETLIST.replace("x2 q_b q reset_b", "x2 q_b other reset_b"), CELLS)


def test_latch_set_and_reset_pass():
    print("checking a latch set and reset by its strobes")
    wave = latch_wave([10.2e-9], [30.2e-9], [(10e-9, 11e-9)], [(30e-9, 31e-9)])
    assert adc.latch_faults(wave, adc.latches(NETLIST, CELLS), VDD) == []


@pytest.mark.parametrize("first_side", ["q", "q_b"])
def test_latch_upset_fails_first_in_both_orders(first_side):
    print(f"checking two latch upsets, 50 and 70.4 ns, the first on side {first_side}")
    if first_side == "q":
        # q rises at 50 ns with set high, and falls at 70.4 ns with reset high
        q_rises, q_b_rises, sets = [10.2e-9, 50e-9], [30.2e-9, 70.4e-9], [(10e-9, 11e-9)]
    else:
        # q is set again at 40 ns, falls at 50 ns with reset high, and rises at 70.4 ns with set high
        q_rises, q_b_rises, sets = [10.2e-9, 40.2e-9, 70.4e-9], [30.2e-9, 50e-9], [(10e-9, 11e-9), (40e-9, 41e-9)]
    wave = latch_wave(q_rises, q_b_rises, sets, [(30e-9, 31e-9)])
    found = adc.latches(NETLIST, CELLS)
    faults = adc.latch_faults(wave, found, VDD)
    assert len(faults) == 2
    assert faults[0][0] == pytest.approx(50e-9, abs=0.1e-9)
    assert faults[1][0] == pytest.approx(70.4e-9, abs=0.1e-9)
    side = "q of x1" if first_side == "q" else "q_b of x2"
    assert side in faults[0][1]
    with pytest.raises(WaveError, match=f"latch check: latch {side} rose at {faults[0][0] * 1e9:.2f} ns"):
        adc.check_latches(wave, found, VDD)


def test_latch_late_after_strobe_fails():
    print("checking that a rise 1 ns after its set strobe ended fails")
    wave = latch_wave([12e-9], [30.2e-9], [(10e-9, 11e-9)], [(30e-9, 31e-9)])
    faults = adc.latch_faults(wave, adc.latches(NETLIST, CELLS), VDD)
    assert len(faults) == 1 and "q of x1" in faults[0][1]


def test_latch_missing_column_fails():
    print("checking that a missing latch vector fails")
    wave = latch_wave([10.2e-9], [30.2e-9], [(10e-9, 11e-9)], [(30e-9, 31e-9)])
    del wave[RESET]
    with pytest.raises(WaveError, match="no v\\(xadc.reset_b\\)"):
        adc.latch_faults(wave, adc.latches(NETLIST, CELLS), VDD)


def test_saved_vectors_hold_latches():
    print("checking that the latch vectors are saved")
    names = adc.saved_vectors(adc.latches(NETLIST, CELLS))
    assert {Q, Q_B, SET, RESET} <= set(names)


# Loading d_cosim
COSIM_DECK = """d_cosim load test
vclock clock 0 pulse(0 1.2 0 100p 100p 4.9n 10n)
ain [clock] [clock_d] bridge_in
.model bridge_in adc_bridge(in_low=0.6 in_high=0.6)
alogic [clock_d] [q_d] null logic
.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"]
aout [q_d] [q] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1.2)
rload q 0 10k
.control
set xtrtol=7
tran 0.1n 30n
.endc
"""


@pytest.fixture
def empty_signoff(tmp_path, monkeypatch):
    for name in ("header.spice", "netlist.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    return tmp_path


@pytest.mark.skipif(shutil.which("ngspice") is None or shutil.which("iverilog") is None,
                    reason="needs ngspice and iverilog")
def test_cosim_loads_and_runs(empty_signoff):
    print("checking that a compiled register runs inside d_cosim")
    source = empty_signoff / "toggle.v"
    source.write_text("`timescale 1ns / 1ps\nmodule toggle(input [0:0] in, output reg [0:0] out);\n"
                      "initial out = 0;\nalways @(posedge in[0]) out <= ~out;\nendmodule\n")
    subprocess.run(["iverilog", "-o", str(empty_signoff / "toggle.vvp"), str(source)], check=True)
    body = COSIM_DECK.split("\n", 1)[1].replace("{vvp}", str(empty_signoff / "toggle.vvp"))
    run.run_deck(empty_signoff, "load", "d_cosim load test", body)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
@pytest.mark.parametrize("change, message", [
    (("{vvp}", "missing_registers.vvp"), "d_cosim could not load the registers .*Unable to open input file"),
    (('simulation="ivlng"', 'simulation="nolib"'), "d_cosim could not load the registers .*nolib"),
])
def test_cosim_load_failure_fails(empty_signoff, change, message):
    print(f"checking that ngspice's exit 0 after {change[1]} still fails")
    body = COSIM_DECK.split("\n", 1)[1].replace(*change).replace("{vvp}", "missing_registers.vvp")
    with pytest.raises(WaveError, match=message):
        run.run_deck(empty_signoff, "load", "d_cosim load test", body)
