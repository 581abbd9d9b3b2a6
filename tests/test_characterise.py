"""Tests of the block characterisation on recorded and synthetic ngspice output."""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import adc  # noqa: E402
from measure import characterise as ch  # noqa: E402
from measure.waves import WaveError, crossings, read_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases"
RECORDED = "characterise_ss_cold_{}"
VDD = 1.08


def recorded(name):
    return (CASES / RECORDED.format(name)).read_text()


def comparator_values(**changes):
    """Comparator deck values with known answers: trip points in volts, decision times in seconds."""
    values = {"trip_l1": -0.5e-3, "trip_code0": -40.5e-3, "trip_code31": 37.0e-3}
    for level in ch.LEVELS:
        values[f"trip_l{level}"] = values.get(f"trip_l{level}", -0.5e-3 - 0.1e-3 * (level - 1))
        values[f"t_l{level}_pos_1mv"] = 1.0e-9
        values[f"t_l{level}_neg_1mv"] = 1.0e-9
        values[f"t_l{level}_pos_100uv"] = 1.0e-9 + 30e-12 * math.log(10)
        values[f"t_l{level}_neg_100uv"] = 1.0e-9 + 30e-12 * math.log(10)
    values.update(changes)
    return values


def sequencer_values(vdd=VDD, **changes):
    """Sequencer deck values with known answers in seconds and volts: every delay of a kind alike except
    where changed, the DAC commands of a p decision 0.30 and 0.20 ns, of an n decision 0.25 and 0.35 ns."""
    kinds = {"decide": 0.40e-9, "release": 0.60e-9, "stop": 0.20e-9, "reset": 0.35e-9, "arm": 0.45e-9}
    commands = {"p_hi": 0.30e-9, "n_lo": 0.20e-9, "p_lo": 0.25e-9, "n_hi": 0.35e-9}
    values = {"start": 0.55e-9, "eoc": 0.42e-9}
    for name in ch.sequencer_names():
        if name.startswith("dout"):
            values[name] = vdd if ch.SEQUENCE_SIDES[9 - int(name[4:])] == "p" else 0.0
        elif name.startswith("cmd_"):
            values[name] = commands[name[4:-1]]
        elif name not in values:
            values[name] = kinds[name.split("_b")[0]]
    values.update(changes)
    return values


def echoed(values):
    return "".join(f"char {name} = {value:g}\n" for name, value in values.items())


# Recorded ss_cold run

def test_recorded_capacitances():
    print("reading the recorded ss_cold capacitance run")
    found = ch.capacitance_figures(ch.figures(recorded("capacitance.log"), ch.capacitance_names(), "capacitance"))
    assert found["c_bit1_ff"] == pytest.approx(16.6721)
    assert found["c_bit9_ff"] == pytest.approx(4268.06)
    assert found["c_par_ff"] == pytest.approx(8553.04 - 8519.4539, abs=1e-3)


def test_recorded_switch():
    print("reading the recorded ss_cold switch run against a 1 pF side")
    found = ch.switch_figures(ch.figures(recorded("switch.log"), ch.switch_names(), "switch"), 1e-12)
    assert found["tau_track_lo_ns"] == pytest.approx((50 + 161.721) * 1e-3)
    assert found["tau_track_mid_ns"] == pytest.approx((50 + 190.127) * 1e-3)
    assert found["tau_track_hi_ns"] == pytest.approx((50 + 226.94) * 1e-3)
    assert found["hold_ns"] == pytest.approx(1.97173)


def test_recorded_comparator():
    print("reading the recorded ss_cold comparator run")
    found = ch.comparator_figures(ch.figures(recorded("comparator.log"), ch.comparator_names(), "comparator"))
    assert found["offset16_mv"] == pytest.approx(-0.311279)
    assert found["trim_step_mv"] == pytest.approx((16 * 38.385021 + 15 * 37.542579) / 481, rel=1e-6)
    assert found["tdec_L1_ns"] == pytest.approx(1.24725)
    assert found["tregen_L1_ns"] == pytest.approx((0.06595 + 0.06726) / (2 * math.log(10)), rel=1e-4)
    assert found["tdec_L5_ns"] == pytest.approx(0.958287)


def test_recorded_settle_and_delay():
    print("reading the recorded ss_cold settle and delay runs")
    settle = ch.settle_figures(ch.figures(recorded("settle.log"), ch.settle_names(), "settle"))
    assert settle["settle_L1_ns"] == pytest.approx(2.01874)
    assert settle["settle_L5_ns"] == pytest.approx(1.60916)
    assert settle["settle_fall_L1_ns"] == pytest.approx(1.02541)
    assert settle["settle_fall_L5_ns"] == pytest.approx(0.872342)
    assert ch.figures(recorded("delay.log"), ["td"], "delay")["td"] == pytest.approx(10.0942e-9)


def test_recorded_sequencer():
    print("reading the recorded ss_cold sequencer run")
    found = ch.sequencer_figures(ch.figures(recorded("sequencer.log"), ch.sequencer_names(), "sequencer"), VDD)
    assert found["seq_start_ns"] == pytest.approx(0.602606)
    assert found["seq_decide_ns"] == pytest.approx(0.4672074)
    assert found["seq_command_ns"] == pytest.approx(0.3725127)
    assert found["seq_stop_ns"] == pytest.approx(0.2378374)
    assert found["seq_release_ns"] == pytest.approx(0.677584)
    assert found["seq_arm_ns"] == pytest.approx(0.4723567)
    assert found["seq_eoc_ns"] == pytest.approx(0.450404)
    assert found["cmp_reset_ns"] == pytest.approx(0.4200944)


def test_recorded_noise():
    print("estimating the noise of the recorded ss_cold level 1 decisions")
    point = ch.integration_window(read_wrdata(CASES / RECORDED.format("wave_l1_pos.txt")),
                                  read_wrdata(CASES / RECORDED.format("wave_l1_neg.txt")), VDD)
    assert point["times"][0] == pytest.approx(0.489e-9, abs=0.001e-9)
    assert point["times"][-1] == pytest.approx(1.315e-9, abs=0.001e-9)
    assert point["gain"][-1] * 1e3 == pytest.approx(6.33, abs=0.01)
    assert point["v_int"] == pytest.approx(0.987, abs=0.002)
    frequency, density = ch.read_spectrum(CASES / RECORDED.format("noise_l1.txt"))
    noise = ch.integrated_noise(frequency, density, point["times"], point["gain"])
    assert noise * 1e3 == pytest.approx(0.1968, rel=0.01)


# Reading the logs

def test_figures_fail_on_missing_repeated_garbled_or_unknown():
    print("checking that a missing, repeated, garbled or unknown figure fails")
    names = ["a", "b"]
    assert ch.figures("char a = 1\nchar b = 2e-3\n", names, "deck") == {"a": 1.0, "b": 2e-3}
    for text in ("char a = 1\n", "char a = 1\nchar b = 2\nchar b = 3\n", "char a = 1\nchar b = \n",
                 "char a = 1\nchar b = nan\n", "char a = 1\nchar b = 2\nchar c = 3\n", "char a = 1\nchar b = 1.2.3\n"):
        with pytest.raises(ch.CharacteriseError):
            ch.figures(text, names, "deck")


def test_log_errors_fail():
    print("checking that ngspice errors, failed measures and a transient operating point fail")
    ch.check_log("Note: Simulation executed from .control section\nchar a = 1\n", "deck")
    for line in (" meas tran settle trig v(a) val=0.6 rise=1 targ v(b) val=0.6 rise=1 failed!",
                 "Error: no such vector v(x)", "Note: Transient op started", "doAnalyses: TRAN:  Timestep too small"):
        with pytest.raises(ch.CharacteriseError):
            ch.check_log(f"char a = 1\n{line}\n", "deck")


def test_spectrum_header_must_match(tmp_path):
    print("checking that a noise table of another vector fails")
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum\n 1e3 1e-8\n 1e4 1e-8\n")
    with pytest.raises(ch.CharacteriseError):
        ch.read_spectrum(path)
    with pytest.raises(ch.CharacteriseError):
        ch.read_spectrum(tmp_path / "absent.txt")


def test_corner_environment_must_be_complete():
    print("checking the corner environment")
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_VREF": "1.0"}
    assert ch.corner_values(environment) == {"corner": "tt", "vdd_v": 1.2, "vref_v": 1.0, "temp_c": 27.0}
    with pytest.raises(ch.CharacteriseError):
        ch.corner_values({key: value for key, value in environment.items() if key != "SIGNOFF_VREF"})
    with pytest.raises(ch.CharacteriseError):
        ch.corner_values(dict(environment, SIGNOFF_VDD="high"))


# Comparator figures

def test_comparator_known_answers():
    print("checking offset, trim step and regeneration time on written values")
    found = ch.comparator_figures(comparator_values())
    assert found["offset16_mv"] == pytest.approx(-0.5)
    assert found["trim_step_mv"] == pytest.approx(2.5)
    assert found["tregen_L3_ns"] == pytest.approx(0.030)
    assert found["tdec_L3_ns"] == pytest.approx(1.0)


def test_trim_step_sign_follows_the_trip_points():
    print("checking that a trim acting the other way gives a negative step")
    found = ch.comparator_figures(comparator_values(trip_code0=39.5e-3, trip_code31=-38.0e-3))
    assert found["trim_step_mv"] == pytest.approx(-2.5)


def test_decision_takes_the_slower_side_in_both_orders():
    print("checking that the slower of the two decisions at 1 mV is taken, whichever side it is")
    for slow, fast in (("pos", "neg"), ("neg", "pos")):
        found = ch.comparator_figures(comparator_values(**{f"t_l2_{slow}_1mv": 1.3e-9, f"t_l2_{fast}_1mv": 1.1e-9,
                                                           "t_l2_pos_100uv": 1.4e-9, "t_l2_neg_100uv": 1.4e-9}))
        assert found["tdec_L2_ns"] == pytest.approx(1.3)


def test_regeneration_must_slow_small_inputs():
    print("checking that a decision faster at 0.1 mV than at 1 mV fails")
    swapped = {"t_l4_pos_1mv": 1.07e-9, "t_l4_pos_100uv": 1.0e-9, "t_l4_neg_1mv": 1.07e-9, "t_l4_neg_100uv": 1.0e-9}
    with pytest.raises(ch.CharacteriseError):
        ch.comparator_figures(comparator_values(**swapped))


def test_trip_point_at_a_window_edge_fails():
    print("checking that a trip point at the edge of its search window fails")
    for changes in ({"trip_code0": -ch.RANGE_WINDOW}, {"trip_l1": ch.OFFSET_WINDOW, "trip_l2": ch.OFFSET_WINDOW},
                    {"trip_l4": -0.5e-3 + ch.LEVEL_WINDOW}):
        with pytest.raises(ch.CharacteriseError):
            ch.comparator_figures(comparator_values(**changes))


# Capacitances and switch

def test_capacitances_must_be_positive_and_hold_the_bits():
    print("checking that a negative bit or a top plate smaller than its bits fails")
    bits = {f"c_p_bit{k}": 15e-15 * 2 ** (k - 1) for k in ch.BITS}
    found = ch.capacitance_figures(dict(bits, c_p_all=sum(bits.values()) + 30e-15))
    assert found["c_bit2_ff"] == pytest.approx(30.0)
    assert found["c_par_ff"] == pytest.approx(30.0)
    with pytest.raises(ch.CharacteriseError):
        ch.capacitance_figures(dict(bits, c_p_all=sum(bits.values()) - 30e-15))
    with pytest.raises(ch.CharacteriseError):
        ch.capacitance_figures(dict(bits, c_p_bit3=-60e-15, c_p_all=sum(bits.values())))


def test_switch_must_have_settled():
    print("checking that an on-resistance still falling by 5% a period fails")
    values = {name: 200.0 for name in ch.switch_names()}
    values.update(held_last=1.5e-9, held_before=1.5e-9)
    assert ch.switch_figures(values, 8e-12)["tau_track_mid_ns"] == pytest.approx(250 * 8e-3)
    with pytest.raises(ch.CharacteriseError):
        ch.switch_figures(dict(values, ron_high_before=210.0), 8e-12)
    with pytest.raises(ch.CharacteriseError):
        ch.switch_figures(dict(values, held_last=-1.5e-9, held_before=-1.5e-9), 8e-12)


# Noise

def white(density):
    frequency = np.logspace(3, 11, 161)
    return frequency, np.full_like(frequency, density)


def test_white_noise_over_a_uniform_window():
    print("checking white noise over a uniform 0.5 ns integration against sqrt(S / 2T)")
    frequency, density = white(7e-9)
    times = np.linspace(0, 0.5e-9, 51)
    noise = ch.integrated_noise(frequency, density, times, 3.0 * times / times[-1])
    assert noise == pytest.approx(math.sqrt(7e-9**2 / (2 * 0.5e-9)), rel=0.01)
    assert ch.effective_window(times, 3.0 * times / times[-1]) == pytest.approx(0.5e-9)


def test_longer_window_averages_more():
    print("checking that twice the window gives 1/sqrt(2) of the noise")
    frequency, density = white(7e-9)
    short, long = np.linspace(0, 0.4e-9, 41), np.linspace(0, 0.8e-9, 41)
    ratio = ch.integrated_noise(frequency, density, short, short) / ch.integrated_noise(frequency, density, long, long)
    assert ratio == pytest.approx(math.sqrt(2), rel=0.01)


def test_gain_built_in_half_the_window():
    print("checking that a gain built in the first half of the window averages over that half only")
    frequency, density = white(7e-9)
    times = np.linspace(0, 0.8e-9, 81)
    gain = np.minimum(times, 0.4e-9)
    noise = ch.integrated_noise(frequency, density, times, gain)
    assert noise == pytest.approx(math.sqrt(7e-9**2 / (2 * 0.4e-9)), rel=0.01)
    assert ch.effective_window(times, gain) == pytest.approx(0.4e-9)


def test_noise_input_must_be_sound():
    print("checking that a short, negative or falling noise input fails")
    frequency, density = white(7e-9)
    times = np.linspace(0, 0.5e-9, 11)
    cases = [(frequency[:5], density[:5], times, times), (frequency, -density, times, times),
             (frequency[10:], density[10:], times, times), (frequency, density, times, -times),
             (frequency, density, times[::-1], times)]
    for case in cases:
        with pytest.raises(ch.CharacteriseError):
            ch.integrated_noise(*case)


def decision(sign, edge=0.5e-9, release=1.2e-9, rate=4e6, vdd=VDD):
    """A comparator wave whose integration nodes fall from the supply after the clock edge, apart by
    sign * rate per second, with the latch released 50 mV apart at the given time."""
    time = np.linspace(0, 2e-9, 401)
    clock = np.clip((time - edge) / 0.1e-9 + 0.5, 0, 1) * vdd
    running = np.clip(time - edge, 0, None)
    common = vdd - 0.4 * running / (release - edge)
    intp = common - sign * rate * running / 2
    intn = common + sign * rate * running / 2
    latch = np.where(time >= release, 0.2, 0.0)
    return {"time": time, "v(clk)": clock, "v(xdut.xcomp.intp)": intp, "v(xdut.xcomp.intn)": intn,
            "v(xdut.xcomp.latp)": latch * (sign > 0), "v(xdut.xcomp.latn)": latch * (sign < 0),
            "v(xdut.vddc)": np.full_like(time, vdd + 0.05), "v(xdut.vssc)": np.full_like(time, -0.02)}


def test_integration_window_on_a_written_decision():
    print("checking the window, gain and operating point of a written decision")
    point = ch.integration_window(decision(1), decision(-1), VDD)
    assert point["times"][0] == pytest.approx(0.5e-9, abs=1e-12)
    assert point["times"][-1] == pytest.approx(1.2e-9, abs=6e-12)
    assert point["gain"][-1] == pytest.approx(4e6 * 0.7e-9, rel=0.02)
    assert point["v_int"] == pytest.approx(VDD - 0.2, abs=0.005)
    assert point["vddc"] == pytest.approx(VDD + 0.05)
    assert point["vssc"] == pytest.approx(-0.02)


def test_swapped_decisions_fail():
    print("checking that decisions passed in the wrong order fail")
    with pytest.raises(ch.CharacteriseError):
        ch.integration_window(decision(-1), decision(1), VDD)


def test_wave_without_release_fails():
    print("checking that a wave whose latch never releases fails")
    quiet = decision(1)
    quiet["v(xdut.xcomp.latp)"] = np.zeros_like(quiet["time"])
    with pytest.raises(ch.CharacteriseError):
        ch.integration_window(quiet, decision(-1), VDD)
    missing = decision(1)
    del missing["v(xdut.vssc)"]
    with pytest.raises(ch.CharacteriseError):
        ch.integration_window(missing, decision(-1), VDD)


# Replica and sequencer figures

def test_settle_figures_keep_the_edges_apart():
    print("checking that the rising and falling replica times go to their own parameters")
    values = {f"settle_l{level}": (2.0 - 0.1 * level) * 1e-9 for level in ch.LEVELS}
    values.update({f"settle_fall_l{level}": (1.0 - 0.05 * level) * 1e-9 for level in ch.LEVELS})
    found = ch.settle_figures(values)
    assert found["settle_L2_ns"] == pytest.approx(1.8)
    assert found["settle_fall_L2_ns"] == pytest.approx(0.9)
    with pytest.raises(ch.CharacteriseError):
        ch.settle_figures(dict(values, settle_fall_l3=-0.9e-9))


def test_sequencer_known_answers():
    print("checking the sequencer delays on written values, one bit of each kind slower")
    slow = {"decide_b5": 0.50e-9, "release_b0": 0.70e-9, "stop_b1": 0.29e-9, "reset_b9": 0.44e-9, "arm_b4": 0.54e-9}
    found = ch.sequencer_figures(sequencer_values(**slow), VDD)
    assert found["seq_start_ns"] == pytest.approx(0.55)
    assert found["seq_decide_ns"] == pytest.approx(0.41)
    assert found["seq_release_ns"] == pytest.approx(0.61)
    assert found["seq_stop_ns"] == pytest.approx(0.21)
    assert found["cmp_reset_ns"] == pytest.approx(0.36)
    assert found["seq_arm_ns"] == pytest.approx(0.46)
    assert found["seq_eoc_ns"] == pytest.approx(0.42)
    assert found["seq_command_ns"] == pytest.approx((5 * 0.30 + 4 * 0.35) / 9)


def test_sequencer_command_takes_the_later_of_both_orders():
    print("checking that the later DAC command of each bit is taken, whichever it is")
    swapped = {name: value for name, value in sequencer_values().items() if name.startswith("cmd_")}
    for name in swapped:
        swapped[name] = {"p_hi": 0.20e-9, "n_lo": 0.30e-9, "p_lo": 0.35e-9, "n_hi": 0.25e-9}[name[4:-1]]
    found = ch.sequencer_figures(sequencer_values(**swapped), VDD)
    assert found["seq_command_ns"] == pytest.approx((5 * 0.30 + 4 * 0.35) / 9)


def test_sequencer_code_must_match():
    print("checking that a wrong or undecided output code fails")
    with pytest.raises(ch.CharacteriseError, match="code"):
        ch.sequencer_figures(sequencer_values(dout0=VDD), VDD)
    with pytest.raises(ch.CharacteriseError, match="neither"):
        ch.sequencer_figures(sequencer_values(dout6=VDD / 2), VDD)


@pytest.mark.parametrize("name, value", [("stop_b3", -0.1e-9), ("decide_b0", 0.0), ("arm_b7", 1.2e-9),
                                         ("cmd_n_hi8", 1.0e-9)])
def test_sequencer_delay_must_end_before_the_next_edge(name, value):
    print(f"checking that {name} = {value * 1e9:g} ns fails")
    with pytest.raises(ch.CharacteriseError, match=name):
        ch.sequencer_figures(sequencer_values(**{name: value}), VDD)


def test_sequencer_log_must_be_complete():
    print("checking that a recorded log with a delay missing or garbled fails")
    text = recorded("sequencer.log")
    with pytest.raises(ch.CharacteriseError, match="arm_b4"):
        ch.figures(text.replace("char arm_b4", "char arm_b"), ch.sequencer_names(), "sequencer")
    with pytest.raises(ch.CharacteriseError):
        ch.figures(text.replace("char release_b2 = ", "char release_b2 = x"), ch.sequencer_names(), "sequencer")


def pwl_times(source, vdd, rising):
    """Times at which a written pwl source crosses half supply in one direction."""
    if not source.startswith("pwl("):
        return np.array([])
    words = source[4:-1].split()
    times = np.array([float(word.rstrip("n")) * 1e-9 for word in words[0::2]])
    return crossings(times, np.array([float(word) for word in words[1::2]]), vdd / 2, rising)


def test_sequencer_measures_time_each_edge_from_its_cause():
    print("checking the trigger, target and window of every measure of the sequencer deck")
    expected = {"start": ("held", "rise", "cmp_clk", "rise"), "decide": ("cmp", "rise", "settle_go", "rise"),
                "release": ("cmp", "fall", "settle_go", "fall"), "stop": ("settle_done", "rise", "cmp_clk", "fall"),
                "reset": ("cmp_clk", "fall", "load_p", "fall"), "arm": ("settle_done", "fall", "cmp_clk", "rise"),
                "eoc": ("cmp", "rise", "eoc", "rise"), "cmd_p_hi": ("cmp", "rise", "cmd_p_hi", "fall"),
                "cmd_n_lo": ("cmp", "rise", "cmd_n_lo", "rise"), "cmd_p_lo": ("cmp", "rise", "cmd_p_lo", "rise"),
                "cmd_n_hi": ("cmp", "rise", "cmd_n_hi", "fall")}
    sources = ch.sequencer_sources(VDD)
    pattern = re.compile(r"meas tran delay_(\w+) trig v\((\w+)\) val=\S+ td=(\S+)n (rise|fall)=1 "
                         r"targ v\((\w+)\) val=\S+ td=(\S+)n (rise|fall)=1")
    measured = set()
    for line in ch.sequencer_measures(VDD):
        match = pattern.match(line)
        if not match:
            continue
        name, trigger, after, trigger_edge, target, target_after, target_edge = match.groups()
        bit = int(name.rsplit("_b", 1)[1]) if "_b" in name else (int(name[-1]) if name.startswith("cmd_") else 0)
        side = ch.SEQUENCE_SIDES[9 - bit]
        kind = name.split("_b")[0] if "_b" in name else (name[:-1] if name.startswith("cmd_") else name)
        want = tuple(f"cmp_{side}" if part == "cmp" else f"{part}{bit}" if part.startswith("cmd_") else part
                     for part in expected[kind])
        assert (trigger, trigger_edge, target, target_edge) == want, name
        assert after == target_after, name
        measured.add(name)

        # The first trigger edge after the window opens is the input edge of this bit's step
        if trigger in sources:
            edges = pwl_times(sources[trigger], VDD, trigger_edge == "rise")
            first = edges[edges > float(after) * 1e-9][0]
            step = {"decide": ch.decided_at(bit), "eoc": ch.decided_at(bit), "release": ch.decided_at(bit) +
                    ch.DECIDE_GAP, "stop": ch.decided_at(bit) + ch.DECIDE_GAP, "arm": ch.decided_at(bit - 1),
                    "start": ch.SEQUENCE_HELD}.get(kind, ch.decided_at(bit))
            assert first == pytest.approx(step + ch.SEQUENCE_EDGE / 2), name
    assert measured == {name for name in ch.sequencer_names() if not name.startswith("dout")}


def test_sequencer_sources_give_the_code():
    print("checking that the written comparator outputs decide the deck's code, one output a bit")
    sources = ch.sequencer_sources(VDD)
    rises = {side: pwl_times(sources[f"cmp_{side}"], VDD, True) for side in "pn"}
    assert len(rises["p"]) + len(rises["n"]) == 10
    code = sum(1 << bit for bit in range(10) if ch.decided_at(bit) + ch.SEQUENCE_EDGE / 2 in
               [pytest.approx(when) for when in rises["p"]])
    assert code == ch.SEQUENCE_CODE == 682


def sequence_wave(pulses=None, vdd=VDD):
    """A run with cmp_clk and settle_go pulsing once a bit and eoc rising once, or the given pulse counts."""
    pulses = dict({"v(cmp_clk)": 10, "v(settle_go)": 10, "v(eoc)": 1}, **(pulses or {}))
    time = np.linspace(0, 40e-9, 4001)
    wave = {"time": time, "v(ck_sam)": np.where(time < 2e-9, vdd, 0.0)}
    for name, count in pulses.items():
        if count is None:
            continue
        signal = np.zeros_like(time)
        for k in range(count):
            signal[(time > (5 + 3 * k) * 1e-9) & (time < (6 + 3 * k) * 1e-9)] = vdd
        wave[name] = signal
    return wave


def test_check_sequence():
    print("checking the edge counts of the sequencer run")
    ch.check_sequence(sequence_wave(), VDD)
    for pulses, message in (({"v(cmp_clk)": 11}, r"cmp_clk\) rose 11"), ({"v(settle_go)": 9}, r"settle_go\) rose 9"),
                            ({"v(eoc)": 0}, r"eoc\) rose 0"), ({"v(eoc)": None}, r"no v\(eoc\)")):
        with pytest.raises(ch.CharacteriseError, match=message):
            ch.check_sequence(sequence_wave(pulses), VDD)


PINS = {"clock_pf": 0.0025, "data_pf": 0.0013}


def test_sequencer_latches_found_in_the_deck():
    print("finding the decision latches of a stand-in sequencer in the deck")
    deck = ch.sequencer_deck("header.spice", "netlist.spice", VDD, PINS)
    ports = re.search(r"(?ms)^xcontrol (.*?) sar_sequencer$", deck)[1].replace("\n+", " ").split()
    standin = (f".subckt sar_sequencer {' '.join(ports[:-2])} vdd vss\n"
               "x1 q set_b q_b vdd vss sg13g2_nand2_1\nx2 q_b q reset_b vdd vss sg13g2_nand2_1\n.ends\n")
    found = adc.latches(deck + standin, (CASES / "register_cells.spice").read_text(), path=ch.SEQUENCE_PATH)
    assert sorted((one.net, one.enable) for one in found) == [("v(xcontrol.q)", "v(xcontrol.set_b)"),
                                                               ("v(xcontrol.q_b)", "v(xcontrol.reset_b)")]
    with pytest.raises(WaveError):
        adc.latches(deck, (CASES / "register_cells.spice").read_text(), path=ch.SEQUENCE_PATH)


def test_sequencer_deck_wiring():
    print("checking the sequencer deck's ports, level, register pins and high outputs")
    deck = ch.sequencer_deck("header.spice", "netlist.spice", VDD, PINS)
    ports = re.search(r"(?ms)^xcontrol (.*?) sar_sequencer$", deck)[1].replace("\n+", " ").split()
    assert ports[:10] == ["ck_sam", "enabled", "cmp_p", "cmp_n", "held", "settle_done", "cmp_clk", "settle_go",
                          "track", "dac_fire"]
    # the high outputs of bits 9 to 1 are the negative side's lo commands, then high0, eoc and ck_update
    assert ports[37:50] == [*(f"cmd_n_lo{bit}" for bit in range(9, 0, -1)), "high0", "eoc", "ck_update", "vdd"]
    assert "sar_control" not in deck and "deoc_source" not in deck
    # level 3, the loop's reset level
    for name, value in (("level3", 0), ("level2", 0), ("level1", VDD), ("level0", VDD)):
        assert f"v{name} {name} 0 {value:g}\n" in deck
    assert "cclock_sam ck_sam 0 0.0325p" in deck and "cclock_update ck_update 0 0.0275p" in deck
    assert deck.count(" 0 0.0013p") == 11
    # the code is read from the high outputs before the rising ck_sam edge, not after it
    end = ch.decided_at(-1)
    for line in ch.sequencer_measures(VDD):
        if line.startswith("meas tran value_dout"):
            bit = int(line.split()[2][len("value_dout"):])
            assert f"v({'cmd_n_lo' if bit else 'high'}{bit})" in line
            at = float(line.split("at=")[1].split("n")[0]) * 1e-9
            assert ch.decided_at(0) + ch.DECIDE_GAP < at < end


def test_register_pins_from_the_liberty(monkeypatch, tmp_path):
    print("reading the register pins of the slow Liberty, and failing on a process or a file that is missing")
    pins = ch.register_pins("ss_hot")
    assert 0.0005 < pins["data_pf"] < pins["clock_pf"] < 0.01
    with pytest.raises(ch.CharacteriseError, match="no standard-cell Liberty"):
        ch.register_pins("nokit_hot")
    monkeypatch.setattr(ch.liberty, "library_path", lambda process: tmp_path / "missing.lib")
    with pytest.raises(ch.CharacteriseError, match="no standard-cell Liberty at"):
        ch.register_pins("ss_hot")
