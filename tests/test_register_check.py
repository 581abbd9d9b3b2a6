"""Tests of the register check of the whole-converter run."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure import adc
from measure.run import save_also
from measure.waves import WaveError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LOGIC = (CASES / "register_logic.spice").read_text()
CELLS = (CASES / "register_cells.spice").read_text()
EXCERPTS = sorted(CASES.glob("register_upset_*.txt"))

VDD = 1.2
STEP = 0.1e-9
RAMP = 0.1e-9
ENABLE = 450e-9
CLOCK_TO_OUTPUT = 0.4e-9
LEVEL_CLOCK = "v(xadc.xcontrol.ck_level)"
INVERTED_CLOCK = "v(xadc.xcontrol.ck_sam_b)"

# The recorded cases simulate the whole logic as transistors under xadc.xcontrol
RECORDED_PATH = ("xadc", "xcontrol")


def found():
    return adc.registers(LOGIC, CELLS, path=RECORDED_PATH)


def ramps(time, toggles, start=0.0):
    """A logic signal that starts at start and toggles at each time given, crossing half supply there."""
    points, values, level = [time[0]], [start], start
    for when in sorted(toggles):
        points += [when - RAMP / 2, when + RAMP / 2]
        values += [level, VDD - level]
        level = VDD - level
    points.append(time[-1])
    values.append(level)
    return np.interp(time, points, values)


def synthetic(stop=1500e-9, level_delay=3e-9, disable=None, delays=None, clocks=None, extra=None, reset_delays=None):
    """A run in the bench's timing: ck_sam rises every 100 ns and falls 30 ns later, en rises at 450 ns.

    Every register toggles CLOCK_TO_OUTPUT after each rising edge of its clock while en is high, and falls
    0.6 ns after en falls at disable. delays, clocks and reset_delays override the delays and the clock of
    named vectors, and extra adds toggles at the times given."""
    delays, clocks, extra, reset_delays = delays or {}, clocks or {}, extra or {}, reset_delays or {}
    time = np.arange(0, stop, STEP)
    rises = np.arange(100e-9, stop - 1e-9, 100e-9)
    falls = rises + 30e-9
    wave = {"time": time, "v(ck_sam)": ramps(time, np.concatenate([rises, falls]))}
    edges = {"v(ck_sam)": rises, INVERTED_CLOCK: falls + 0.05e-9, LEVEL_CLOCK: rises + level_delay}
    wave[INVERTED_CLOCK] = ramps(time, np.concatenate([rises, falls]) + 0.05e-9, start=VDD)
    wave[LEVEL_CLOCK] = ramps(time, np.concatenate([rises, falls]) + level_delay)
    wave["v(en)"] = ramps(time, [ENABLE] + ([disable] if disable else []))
    for register in found():
        clock = edges[clocks.get(register.net, register.clock)]
        active = clock[(clock > ENABLE) & (clock < (disable or stop))]
        toggles = list(active + delays.get(register.net, CLOCK_TO_OUTPUT))
        if disable and len(toggles) % 2:
            toggles.append(disable + reset_delays.get(register.net, 0.6e-9))
        toggles += extra.get(register.net, [])
        wave[register.net] = ramps(time, toggles)
    return wave


def faults(wave):
    return [message for _, message in adc.register_faults(wave, found(), VDD)]


def test_registers_from_netlist():
    print("reading the flip-flops of the logic netlist")
    registers = {register.net: register for register in found()}
    assert registers["v(xadc.result9)"].name == "dout9 of x1"
    assert registers["v(dout0)"].clock == "v(ck_sam)" and registers["v(dout0)"].resets == ("v(en)",)
    assert registers["v(xadc.xcontrol.deoc_sampled)"].clock == "v(ck_sam)"
    assert registers["v(level3)"].clock == LEVEL_CLOCK
    assert registers["v(xadc.xcontrol.enabled)"].clock == INVERTED_CLOCK
    assert registers["v(level1)"].name == "level1 from level1_b of x15"
    assert registers["v(level0)"].clock == LEVEL_CLOCK
    assert "v(xadc.xcontrol.flag_b)" in registers
    assert not any("open_17_q_n" in net for net in registers)
    assert len(registers) == 21
    saved = adc.saved_vectors(found())
    assert saved[0] == "v(ck_sam)" and len(saved) == len(set(saved)) == 25
    assert {LEVEL_CLOCK, INVERTED_CLOCK, "v(en)"} <= set(saved)


def test_output_without_flip_flop_fails():
    print("checking that a registered output driven by logic fails")
    text = LOGIC.replace("X16 level1 level1_b vdd vss sg13g2_inv_1", "X16 level1 level1_b deoc vdd vss sg13g2_nand2_1")
    with pytest.raises(WaveError, match="output level1 of control is not driven by a flip-flop"):
        adc.registers(text, CELLS, path=RECORDED_PATH)


def test_missing_logic_fails():
    print("checking that a netlist without the logic instance fails")
    with pytest.raises(WaveError, match="xadc.xlogic"):
        adc.registers(LOGIC, CELLS, path=("xadc", "xlogic"))
    with pytest.raises(WaveError, match="holds no flip-flop"):
        adc.registers(LOGIC, CELLS.replace("sg13g2_dfrbp", "sg13g2_other"), path=RECORDED_PATH)


def test_clean_run_passes():
    print("checking a clean run, level registers on a clock 3 ns behind ck_sam")
    wave = synthetic()
    assert faults(wave) == []
    adc.check_registers(wave, found(), VDD)


def test_change_away_from_edge_fails():
    print("checking an upset 4.4 ns after a rising ck_sam edge")
    wave = synthetic(extra={"v(xadc.xcontrol.deoc_sampled)": [904.4e-9]})
    with pytest.raises(WaveError, match=r"register deoc_sampled of x12 fell at 904\.40 ns, 4\.40 ns after the "
                                        r"nearest rising edge of v\(ck_sam\) at 900\.00 ns"):
        adc.check_registers(wave, found(), VDD)


def test_window_is_tight():
    print("checking changes just inside and just outside the window")
    inside = synthetic(delays={"v(dout4)": 0.75 * adc.REGISTER_WINDOW})
    assert faults(inside) == []
    outside = synthetic(delays={"v(dout4)": 1.25 * adc.REGISTER_WINDOW})
    assert faults(outside) and all("dout4 of x6" in message for message in faults(outside))
    upset = synthetic(delays={"v(dout4)": 3.9e-9})
    assert len(faults(upset)) == len(faults(outside))
    early = synthetic(delays={"v(dout4)": -0.5e-9})
    assert faults(early) and "0.50 ns before the nearest rising edge" in faults(early)[0]


def test_swapped_edge_fails():
    print("checking registers that change on the other ck_sam edge")
    falling = synthetic(clocks={"v(dout3)": INVERTED_CLOCK})
    assert faults(falling) and all("dout3 of x7" in message for message in faults(falling))
    rising = synthetic(clocks={"v(xadc.xcontrol.enabled)": "v(ck_sam)"})
    assert faults(rising) and all("enabled of x24" in message for message in faults(rising))


def test_reset_edge():
    print("checking changes at reset")
    assert faults(synthetic(disable=1350e-9)) == []
    messages = faults(synthetic(disable=1350e-9, reset_delays={"v(late)": 3e-9}))
    assert len(messages) == 1 and "register late of x11 fell at 1353.00 ns" in messages[0]


def test_second_change_after_one_edge_fails():
    print("checking a glitch inside the window")
    wave = synthetic(extra={"v(xadc.xcontrol.flag)": [1001.2e-9, 1001.6e-9]})
    messages = faults(wave)
    assert len(messages) == 2
    assert all("second change" in message and "flag of x21" in message for message in messages)


@pytest.mark.parametrize("first, second", [(1204e-9, 1350e-9), (1250e-9, 1304e-9)])
def test_first_of_two_faults_in_both_orders(first, second):
    print("checking that the first of two unequal faults is reported")
    wave = synthetic(extra={"v(dout3)": [first], "v(xadc.xcontrol.flag)": [second]})
    listed = adc.register_faults(wave, found(), VDD)
    assert [when for when, _ in listed] == pytest.approx([first, second], abs=1e-12)
    with pytest.raises(WaveError, match=rf"dout3 of x7 \w+ at {first * 1e9:.2f} ns.*\(2 faults in all\)"):
        adc.check_registers(wave, found(), VDD)


@pytest.mark.parametrize("vector", ["v(xadc.xcontrol.flag)", "v(level0)", LEVEL_CLOCK, "v(en)", "v(ck_sam)"])
def test_missing_column_fails(vector):
    print("checking that a missing column fails:", vector)
    wave = synthetic()
    del wave[vector]
    with pytest.raises(WaveError, match=rf"no {vector.replace('(', '[(]').replace(')', '[)]')}"):
        adc.check_registers(wave, found(), VDD)


def test_clock_glitch_fails():
    print("checking a derived clock that rises away from ck_sam")
    wave = synthetic()
    wave[LEVEL_CLOCK] = np.maximum(wave[LEVEL_CLOCK], ramps(wave["time"], [1150e-9, 1152e-9]))
    with pytest.raises(WaveError, match=r"clock v\(xadc\.xcontrol\.ck_level\) rises at 1150\.00 ns"):
        adc.check_registers(wave, found(), VDD)


def test_clock_copy_too_late_fails():
    print("checking a copy of ck_sam delayed beyond the clock limit")
    assert faults(synthetic(level_delay=0.8 * adc.CLOCK_DELAY)) == []
    assert any("ck_level" in message for message in faults(synthetic(level_delay=1.2 * adc.CLOCK_DELAY)))


@pytest.mark.parametrize("path", EXCERPTS, ids=[path.stem for path in EXCERPTS])
def test_upset_excerpt_fails(path):
    """A wrdata excerpt register_upset_NAME.txt must fail the check, with the registers of
    register_upset_NAME.spice beside it (the netlist from the top level down to the logic), or of
    register_logic.spice when there is none."""
    print("checking the excerpt", path.name)
    netlist = path.with_suffix(".spice")
    registers = adc.registers(netlist.read_text() if netlist.exists() else LOGIC, CELLS, path=RECORDED_PATH, outputs=())
    wave = read_wrdata(path)
    with pytest.raises(WaveError, match="register check: register "):
        adc.check_registers(wave, registers, VDD)


def bench():
    spec = importlib.util.spec_from_file_location("adc_bench", ROOT / "benches" / "adc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_saves_the_registers():
    print("checking the save and wrdata lines of the run deck")
    adc_bench = bench()
    body = adc_bench.DECK.read_text()
    names = adc.saved_vectors(found())
    text = save_also(body, names, adc_bench.WAVE)
    for keyword in ("save", "wrdata adc_wave.txt"):
        line = next(line for line in text.splitlines() if line.startswith(keyword + " "))
        old = next(line for line in body.splitlines() if line.startswith(keyword + " "))
        words = line.split()
        assert line.startswith(old) and len(words) == len(set(words))
        assert set(names) <= set(words)
    assert len(text.splitlines()) == len(body.splitlines())


def test_bench_deck_without_save_line_fails():
    print("checking that a deck without one save and one wrdata line fails")
    adc_bench = bench()
    body = adc_bench.DECK.read_text()
    with pytest.raises(WaveError, match="0 lines"):
        save_also(body.replace("\nsave ", "\n* save "), ["v(en)"], adc_bench.WAVE)
    wrdata = next(line for line in body.splitlines() if line.startswith("wrdata "))
    with pytest.raises(WaveError, match="2 lines"):
        save_also(body.replace(wrdata, wrdata + "\n" + wrdata), ["v(en)"], adc_bench.WAVE)


def test_bench_reads_the_trim_code():
    print("reading the trim code from the deck's trim sources")
    adc_bench = bench()
    body = adc_bench.DECK.read_text()
    assert adc_bench.trim_code(body) == 16
    flipped = body.replace("vtrim0 trim0 0 0", "vtrim0 trim0 0 {vdd}").replace("vtrim4 trim4 0 {vdd}", "vtrim4 trim4 0 0")
    assert adc_bench.trim_code(flipped) == 1
    with pytest.raises(WaveError, match="trim0 to trim4"):
        adc_bench.trim_code(body.replace("vtrim2 trim2 0 0", "vtrim2 trim2 0 0.6"))


def test_bench_sets_the_trim_code():
    print("setting the trim code in the deck and reading it back")
    adc_bench = bench()
    body = adc_bench.DECK.read_text()
    for code in (0, 5, 16, 22, 31):
        assert adc_bench.trim_code(adc_bench.set_trim(body, code)) == code
    with pytest.raises(WaveError, match="outside"):
        adc_bench.set_trim(body, 32)
    with pytest.raises(WaveError, match="sources of trim3"):
        adc_bench.set_trim(body.replace("vtrim3 trim3 0 0", "* no trim3"), 4)
