"""Timing sweep bench figures and table"""

import importlib.util
import os
import tomllib

import numpy as np
import pytest

from measure.run import save_also
from measure.waves import WaveError

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SPEC = importlib.util.spec_from_file_location("timing_bench", os.path.join(HERE, "..", "benches", "timing.py"))
timing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(timing)

VDD = 1.08
STEP = 0.05e-9
HIGH = [(k * 100e-9, k * 100e-9 + 30e-9) for k in range(6)] + [(650e-9, 680e-9), (800e-9, 1)]
STARTS = (530e-9, 680e-9)
ENDS = (650e-9, 800e-9)


def synthetic(cycles=(3e-9, 5e-9), delays=(9e-9, 10e-9), codes=(0, 341), decisions=(10, 10)):
    """The deck's clock, with the fast code converted from 530 ns and the slow one from 680 ns."""
    time = np.arange(0, 810e-9, STEP)
    wave = {"time": time, "v(ck_sam)": np.zeros_like(time)}
    for begin, end in HIGH:
        wave["v(ck_sam)"][(time >= begin) & (time < end)] = VDD
    ready, eoc, deoc = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    dout = np.zeros((10, time.size))
    for start, end, cycle, delay, code, count in zip(STARTS, ENDS, cycles, delays, codes, decisions):
        for decision in range(count):
            begin = start + 2e-9 + decision * cycle
            ready[(time >= begin) & (time < begin + cycle / 2)] = VDD
        if count == 10:
            finish = start + 2e-9 + 9 * cycle + 0.5e-9
            eoc[(time >= finish) & (time < end)] = VDD
            deoc[(time >= finish + delay) & (time < end + delay)] = VDD
        for bit in range(10):
            dout[bit, time >= end] = VDD * ((code >> bit) & 1)
    wave.update({"v(cmp_p)": ready, "v(cmp_n)": np.zeros_like(time), "v(eoc)": eoc, "v(deoc)": deoc})
    for bit in range(10):
        wave[f"v(dout{bit})"] = dout[bit]
    return wave


def test_known_timing():
    print("timing a 3 ns cycle on the fast code and a 5 ns cycle on the slow code")
    values = timing.measure(synthetic(), VDD)
    assert values["t_fast_ns"] == pytest.approx(2 + 27 + 0.5, abs=0.1)
    assert values["t_slow_ns"] == pytest.approx(2 + 45 + 0.5, abs=0.1)
    assert values["cycle_ns"] == pytest.approx(5, rel=0.01)
    assert values["td_ns"] == pytest.approx(10, abs=0.1)
    assert values["sum_fast_ns"] == pytest.approx(29.5 + 9, abs=0.1)
    assert values["sum_slow_ns"] == pytest.approx(47.5 + 10, abs=0.1)
    assert (values["code_fast"], values["code_slow"]) == (0, 341)


def test_longer_delay_and_cycle_in_both_orders():
    print("the longer delay and cycle on either conversion")
    first = timing.measure(synthetic(cycles=(6e-9, 4e-9), delays=(12e-9, 8e-9)), VDD)
    second = timing.measure(synthetic(cycles=(4e-9, 6e-9), delays=(8e-9, 12e-9)), VDD)
    for values in (first, second):
        assert values["td_ns"] == pytest.approx(12, abs=0.1)
        assert values["cycle_ns"] == pytest.approx(6, rel=0.01)
    assert first["t_fast_ns"] - first["t_slow_ns"] == pytest.approx(18, abs=0.1)
    assert second["t_slow_ns"] - second["t_fast_ns"] == pytest.approx(18, abs=0.1)
    assert first["sum_fast_ns"] - first["t_fast_ns"] == pytest.approx(12, abs=0.1)
    assert second["sum_fast_ns"] - second["t_fast_ns"] == pytest.approx(8, abs=0.1)


def test_unfinished_conversion_fails():
    print("a slow conversion with nine decisions and no eoc")
    with pytest.raises(WaveError, match="has no eoc"):
        timing.measure(synthetic(decisions=(10, 9)), VDD)


def test_missing_deoc_fails():
    print("a table without deoc")
    wave = synthetic()
    del wave["v(deoc)"]
    with pytest.raises(WaveError, match="deoc"):
        timing.measure(wave, VDD)


def test_run_cut_before_the_last_code_fails():
    print("a run that stops 2 ns after the last rising edge")
    wave = {name: values[:int(802e-9 / STEP)] for name, values in synthetic().items()}
    with pytest.raises(WaveError, match="ends before the code"):
        timing.measure(wave, VDD)


def test_levels():
    print("reading SIGNOFF_LEVEL")
    assert timing.held_level("3.0") == 3
    assert timing.held_level("5") == 5
    for text in (None, "", "2.5", "0", "6", "three"):
        with pytest.raises(WaveError, match="SIGNOFF_LEVEL"):
            timing.held_level(text)


def test_recorded_run_log():
    print("reading the figures of a recorded run log")
    values = timing.read_run(os.path.join(CASES, "timing_run.log"))
    assert values["t_slow_ns"] == pytest.approx(39.0431)
    assert values["td_ns"] == pytest.approx(6.0498)
    assert values["code_slow"] == 340


def test_garbled_run_logs(tmp_path):
    print("run logs that are missing, cut short or garbled")
    assert timing.read_run(tmp_path / "absent.log") is None
    lines = open(os.path.join(CASES, "timing_run.log")).read().splitlines()
    short = tmp_path / "short.log"
    short.write_text("\n".join(line for line in lines if not line.startswith("td_ns")) + "\n")
    assert timing.read_run(short) is None
    garbled = tmp_path / "garbled.log"
    garbled.write_text("\n".join(line.replace("39.0431", "3x.0431") for line in lines) + "\n")
    assert timing.read_run(garbled) is None
    nan = tmp_path / "nan.log"
    nan.write_text("\n".join(line.replace("39.0431", "nan") for line in lines) + "\n")
    assert timing.read_run(nan) is None


def run(fast, slow, delay):
    return {"t_fast_ns": fast, "t_slow_ns": slow, "td_ns": delay, "cycle_ns": slow / 10,
            "sum_fast_ns": fast + delay, "sum_slow_ns": slow + delay, "code_fast": 0, "code_slow": 341}


def sweep(slow_times, other_time=40.0, delay=10.0):
    """Slow-corner conversion times by level as (fast, slow), the same at both ends."""
    results = {}
    for corner in ("ss_cold", "ss_hot"):
        for level, (fast, slow) in zip(range(1, 6), slow_times):
            results[(corner, level)] = run(fast, slow, delay)
    for corner in ("tt", "ff_cold", "ff_hot"):
        results[(corner, 1)] = run(other_time - 2, other_time, delay)
    return results


def statuses(results):
    return {(name.split(",")[0], corner): met for name, corner, _, _, met in timing.conditions(results)}


def test_conditions_met():
    print("a sweep that meets every condition")
    found = statuses(sweep([(70, 72), (66, 68), (62, 64), (60, 62), (56, 58)]))
    assert all(found.values()) and len(found) == 10


def test_conditions_take_the_worse_code():
    print("the faster code decides T(3) + Td and the slower one T(5) + Td, in either order")
    for fast, slow in ((60, 64), (64, 60)):
        found = statuses(sweep([(70, 72), (66, 68), (fast, slow), (60, 62), (57, 58.5)]))
        assert found[("T(3) + Td", "ss_cold")] is False
    for fast, slow in ((55, 59.5), (59.5, 55)):
        found = statuses(sweep([(70, 72), (66, 68), (62, 64), (60, 62), (fast, slow)]))
        assert found[("T(5) + Td", "ss_hot")] is False
        assert found[("T(3) + Td", "ss_hot")] is True


def test_ratio_and_typical():
    print("a ratio of 1.1 and a typical corner at 52 ns")
    found = statuses(sweep([(62, 64), (60, 62), (62, 64), (60, 62), (56, 58)], other_time=52.0))
    assert found[("T(1)/T(5)", "ss_cold")] is False
    assert found[("T(1) + Td", "tt")] is False
    assert found[("T(1) + Td", "ff_hot")] is False


def test_flatness_over_temperature():
    print("T(4) + Td 3 ns apart between the slow ends")
    results = sweep([(70, 72), (66, 68), (62, 64), (60, 62), (56, 58)])
    results[("ss_hot", 4)] = run(60, 65, 10)
    found = statuses(results)
    assert found[("larger change of T(4) + Td from -40 C to 105 C", "ss_cold, ss_hot")] is False
    results[("ss_hot", 4)] = run(61.5, 63.5, 10)
    assert statuses(results)[("larger change of T(4) + Td from -40 C to 105 C", "ss_cold, ss_hot")] is True


def test_missing_run_is_not_measured():
    print("a sweep without ss_hot level 5")
    results = sweep([(70, 72), (66, 68), (62, 64), (60, 62), (56, 58)])
    del results[("ss_hot", 5)]
    found = statuses(results)
    assert found[("T(5) + Td", "ss_hot")] is None
    assert found[("T(1)/T(5)", "ss_hot")] is None
    text = timing.table(results, [("ss_hot", 5), ("tt", 1)])
    assert "| ss_hot | 5 | failed |" in text
    assert "not measured" in text


def test_tabulate_fails_on_a_missing_run(tmp_path):
    print("tabulating two runs of which one printed nothing")
    good, bad = tmp_path / "tt_level1", tmp_path / "ff_hot_level1"
    good.mkdir()
    bad.mkdir()
    (good / "command.log").write_text(open(os.path.join(CASES, "timing_run.log")).read())
    (bad / "command.log").write_text("timing: ngspice failed\n")
    out = tmp_path / "table.md"
    assert timing.tabulate(out, [good, bad]) == 1
    assert "| tt | 1 | 38.09 | 39.04 | 6.05 |" in out.read_text()
    assert "| ff_hot | 1 | failed |" in out.read_text()


def test_run_names():
    print("corner and level from run folder names")
    assert timing.run_name("build/timing/runs/ss_cold_level3") == ("ss_cold", 3)
    assert timing.run_name("ff_hot_level1") == ("ff_hot", 1)
    for name in ("ss_cold_level6", "ss_cold", "tt_level1.0"):
        with pytest.raises(WaveError, match="CORNER_levelN"):
            timing.run_name(name)


def test_scratch_configuration():
    print("writing a scratch configuration from a recorded sign-off configuration")
    text = timing.configuration("timing_lane", os.path.join(CASES, "timing_source.toml"))
    settings = tomllib.loads(text)
    assert settings["name"] == "timing_lane"
    assert settings["include"] == "signoff/bresar.limits.toml"
    assert settings["spice"]["options"] == "method=gear reltol=1e-4"
    assert [cell["name"] for cell in settings["cell"]] == ["delay_line", "booster", "sar_control"]
    assert settings["cell"][1]["layout"] == "build/layout/booster.gds"
    assert [bench["name"] for bench in settings["bench"]] == ["timing"]
    assert settings["bench"][0]["cell"] == ["delay_line", "booster", "sar_control"]
    assert "spec" not in settings and "fault" not in settings


def test_scratch_configuration_needs_the_adc_cells(tmp_path):
    print("a sign-off configuration without an adc bench")
    source = tmp_path / "source.toml"
    source.write_text(open(os.path.join(CASES, "timing_source.toml")).read().replace('name = "adc"', 'name = "dc"'))
    with pytest.raises(WaveError, match="no adc bench"):
        timing.configuration("timing_lane", source)


def test_two_conversions_needed():
    print("figures from one timed conversion")
    wave = {timing.RENAMED.get(name, name): values for name, values in synthetic().items()}
    found = timing.conversion_timing(wave, VDD, timing.ENABLE_TIME)
    assert len(found) == 2
    with pytest.raises(WaveError, match="not 2"):
        timing.figures(found[:1], [0])


def test_saved_vectors_reach_the_deck():
    print("adding register vectors to the deck's save and wrdata lines")
    body = open(timing.DECK).read()
    added = save_also(body, ["v(xcontrol.enabled)", "v(ck_sam)"], timing.WAVE)
    for line in added.splitlines():
        if line.startswith(("save ", "wrdata ")):
            assert line.endswith(" v(xcontrol.enabled)")
            assert line.count("v(ck_sam)") == 1
    with pytest.raises(WaveError, match="not one"):
        save_also(body + "\nsave v(en)\n", ["v(xcontrol.enabled)"], timing.WAVE)
