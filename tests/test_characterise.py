"""Tests of the block characterisation on recorded and synthetic ngspice output."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import characterise as ch  # noqa: E402
from measure.waves import read_wrdata  # noqa: E402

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
    settle = ch.figures(recorded("settle.log"), [f"settle_l{level}" for level in ch.LEVELS], "settle")
    assert settle["settle_l1"] == pytest.approx(2.01793e-9)
    assert settle["settle_l5"] == pytest.approx(1.60912e-9)
    assert ch.figures(recorded("delay.log"), ["td"], "delay")["td"] == pytest.approx(10.0942e-9)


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
