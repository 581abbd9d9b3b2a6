"""Tests of the real-number model and its parameter file."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import model, spectrum  # noqa: E402

CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "model_ideal.txt"
UNIT_FF = 15.2
LSB = 2.0 / 1024
CODES = [0, 1, 37, 93, 127, 255, 256, 341, 427, 510, 511, 512, 513, 596, 682, 768, 853, 930, 986, 1022, 1023]


@pytest.fixture
def ideal():
    return model.read_params(IDEAL)


def centres(codes, lsb=LSB):
    return [(code + 0.5 - 512) * lsb for code in codes]


def gained_code(differential, c_par_ff, offset_v=0.0):
    """Code of a binary DAC whose top plate carries c_par_ff, with thresholds at multiples of vref u / C_tot."""
    total = 511 * UNIT_FF + c_par_ff
    return min(max(math.floor((differential - offset_v) * total / UNIT_FF) + 512, 0), 1023)


# Parameter file

def test_read_ideal(ideal):
    print("reading the ideal parameter file")
    assert list(ideal) == model.PARAM_NAMES
    assert len(model.PARAM_NAMES) == 51
    assert ideal["corner"] == "ideal"
    assert ideal["trim_code"] == 16
    assert ideal["c_bit9_ff"] == pytest.approx(256 * UNIT_FF)
    assert ideal["settle_fall_L3_ns"] == 0.48
    assert ideal["seq_release_ns"] == 0.35
    assert ideal["td_ns"] == 6.0


def test_round_trip(ideal, tmp_path):
    print("writing and reading back a parameter file")
    changed = dict(ideal, noise_mv=0.123456789012, corner="ss_cold", trim_code=7)
    model.write_params(tmp_path / "written.txt", changed)
    assert model.read_params(tmp_path / "written.txt") == changed


def edited(text, name, line):
    """The parameter file text with the line of name replaced (None drops it)."""
    lines = []
    for original in text.splitlines():
        if original.split()[:1] == [name]:
            if line is not None:
                lines.append(line)
        else:
            lines.append(original)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name, line, message", [
    ("noise_mv", None, "missing"),
    ("td_ns", "td_ns 6.0\ntd_ns 6.0", "twice"),
    ("td_ns", "td_ns 6.0\ntd_extra_ns 1.0", "unknown"),
    ("tdec_L3_ns", "tdec_L3_ns 0.9ns", "not a number"),
    ("tdec_L3_ns", "tdec_L3_ns nan", "not finite"),
    ("tdec_L3_ns", "tdec_L3_ns", "a name and a value"),
    ("tdec_L3_ns", "tdec_L3_ns 0.9 1.0", "a name and a value"),
    ("trim_code", "trim_code 32", "trim_code"),
    ("trim_code", "trim_code 16.5", "trim_code"),
    ("c_bit4_ff", "c_bit4_ff -121.6", "out of range"),
    ("tau_track_mid_ns", "tau_track_mid_ns 0", "out of range"),
    ("seq_arm_ns", None, "missing"),
    ("seq_stop_ns", "seq_stop_ns -0.1", "out of range"),
    ("settle_fall_L2_ns", "settle_fall_L2_ns 0", "out of range"),
    ("cmp_reset_ns", "cmp_reset_ns fast", "not a number"),
])
def test_bad_file(tmp_path, name, line, message):
    print(f"reading a file with {name} changed to {line!r}")
    path = tmp_path / "bad.txt"
    path.write_text(edited(IDEAL.read_text(), name, line))
    with pytest.raises(model.ModelError, match=message):
        model.read_params(path)


def test_absent_or_empty_file(tmp_path):
    print("reading an absent and an empty file")
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_params(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("# nothing\n\n")
    with pytest.raises(model.ModelError, match="missing"):
        model.read_params(tmp_path / "empty.txt")


def test_bad_dict(ideal, tmp_path):
    print("running and writing with a bad parameter dict")
    missing = dict(ideal)
    del missing["hold_ns"]
    with pytest.raises(model.ModelError, match="missing"):
        model.run_model(missing, [0.0], tmp_path, 1)
    with pytest.raises(model.ModelError, match="unknown"):
        model.write_params(tmp_path / "out.txt", dict(ideal, extra_ns=1.0))
    with pytest.raises(model.ModelError, match="not a number"):
        model.run_model(dict(ideal, noise_mv="loud"), [0.0], tmp_path, 1)
    with pytest.raises(model.ModelError, match="seed"):
        model.run_model(ideal, [0.0], tmp_path, -1)
    assert not (tmp_path / "model_run.vvp").exists()


def test_simulator_needs_every_parameter(ideal, tmp_path):
    print("running the compiled model with a plusarg left out and with one garbled")
    model.run_model(ideal, [0.0], tmp_path, 1)
    arguments = model.plusargs(ideal, 1)
    for changed, message in (([a for a in arguments if not a.startswith("+settle_L4_ns=")], "settle_L4_ns is missing"),
                             ([a if not a.startswith("+c_par_ff=") else "+c_par_ff=wide" for a in arguments],
                              "c_par_ff does not parse"),
                             ([a for a in arguments if not a.startswith("+corner=")], "corner is missing"),
                             ([a for a in arguments if not a.startswith("+seq_eoc_ns=")], "seq_eoc_ns is missing"),
                             ([a if not a.startswith("+settle_fall_L2_ns=") else "+settle_fall_L2_ns=slow"
                               for a in arguments], "settle_fall_L2_ns does not parse")):
        result = subprocess.run(["vvp", "-n", "model_run.vvp", *changed], cwd=tmp_path, capture_output=True, text=True)
        assert result.returncode != 0
        assert message in result.stdout + result.stderr


def test_garbled_run_output():
    print("parsing a run with a missing and a garbled conversion")
    line = "conversion {} code 12 level 3 late 0 eoc_ns 35.5"
    assert model.parse_run(line.format(1) + "\n", 1)[0] == model.Conversion(1, 12, 3, False, 35.5)
    with pytest.raises(model.ModelError, match="not 1 to 2"):
        model.parse_run(line.format(1) + "\n", 2)
    with pytest.raises(model.ModelError, match="garbled"):
        model.parse_run("conversion 1 code x level 3 late 0 eoc_ns none\n", 1)


# Codes on DC inputs

def test_ideal_codes(ideal, tmp_path):
    print("converting code centres with an ideal DAC and comparator")
    found = model.run_model(ideal, centres(CODES), tmp_path, 1)
    assert [conversion.code for conversion in found] == CODES
    assert [conversion.number for conversion in found] == list(range(1, len(CODES) + 1))
    assert not any(conversion.late for conversion in found)
    assert all(20 < conversion.eoc_ns < 70 for conversion in found)
    assert found[0].level == 3


@pytest.mark.parametrize("c_par_ff", [UNIT_FF + 8 * UNIT_FF, 0.0])
def test_gain_error(ideal, tmp_path, c_par_ff):
    print(f"converting with C_par = {c_par_ff} fF against a unit of {UNIT_FF} fF")
    inputs = [value * LSB for value in (-497.3, -300.6, -128.4, -40.7, 40.3, 128.6, 301.4, 497.7)]
    found = model.run_model(dict(ideal, c_par_ff=c_par_ff), inputs, tmp_path, 1)
    codes = [conversion.code for conversion in found]
    assert codes == [gained_code(value, c_par_ff) for value in inputs]

    # A larger C_par widens the codes about the middle, a smaller one narrows them
    gain = (codes[-1] - codes[0]) / ((inputs[-1] - inputs[0]) / LSB)
    expected = 1 + (c_par_ff - UNIT_FF) / (511 * UNIT_FF + c_par_ff)
    assert gain == pytest.approx(expected, abs=0.003)
    assert (codes[-1] - codes[0] > 995) == (c_par_ff > UNIT_FF)


@pytest.mark.parametrize("offset16_mv, trim_code", [(5.0, None), (-5.0, None), (0.0, 20), (0.0, 12)])
def test_offset(ideal, tmp_path, offset16_mv, trim_code):
    offset_v = 1e-3 * (offset16_mv + ((trim_code or 16) - 16) * ideal["trim_step_mv"])
    print(f"converting with an offset of {offset_v * 1e3} mV")
    codes = [60, 341, 511, 512, 700, 960]
    found = model.run_model(dict(ideal, offset16_mv=offset16_mv), centres(codes), tmp_path, 1, trim_code=trim_code)
    shifted = [conversion.code for conversion in found]
    assert shifted == [gained_code(value, UNIT_FF, offset_v) for value in centres(codes)]

    # The decision is vin_p - vin_n > offset, so a positive offset lowers every code
    shift = round(offset_v / LSB)
    assert all(code - before in (-shift - 1, -shift, -shift + 1) for code, before in zip(shifted, codes))
    assert abs(shift) >= 2


def test_trim_code_of_the_file(ideal, tmp_path):
    print("converting with the trim code of the file and with an override")
    codes = [341, 682]
    from_file = model.run_model(dict(ideal, trim_code=18), centres(codes), tmp_path, 1)
    overridden = model.run_model(dict(ideal, trim_code=18), centres(codes), tmp_path, 1, trim_code=16)
    assert [conversion.code for conversion in from_file] == [code - 3 for code in codes]
    assert [conversion.code for conversion in overridden] == codes


def tracked_codes(params, codes):
    """Codes of alternating inputs with the tracking of each side followed step by step.

    Tracking starts at the rising edge with the top plates near 0.5 V and the DAC still set, the DAC
    resets one delay cell (0.5 ns) and the sequencer's command delay later, and the new input arrives 1 ns
    after the edge.
    """
    reset = 0.5 + params["seq_command_ns"]

    def tau(v):
        x = 2 * v - 1
        lo, mid, hi = (params[f"tau_track_{name}_ns"] for name in ("lo", "mid", "hi"))
        return max(mid + 0.5 * (hi - lo) * x + (0.5 * (hi + lo) - mid) * x * x, min(lo, mid, hi))

    def side(before, after, charge):
        dac = 0.5 - charge
        top = before + (0.5 - before) * math.exp(-reset / tau(before))
        charge = before + (top - dac - before) * math.exp(-(1.0 - reset) / tau(before))
        return after + (charge - after) * math.exp(-29.0 / tau(after))

    inputs = [(code + 0.5 - 512) * LSB for code in codes]
    positive, negative = 0.5 + inputs[0] / 2, 0.5 - inputs[0] / 2
    found = [codes[0]]
    for before, after in zip(inputs, inputs[1:]):
        positive = side(0.5 + before / 2, 0.5 + after / 2, positive)
        negative = side(0.5 - before / 2, 0.5 - after / 2, negative)
        found.append(math.floor((positive - negative) / LSB) + 512)
    return found


@pytest.mark.parametrize("changes, codes", [
    ({"tau_track_lo_ns": 10.0, "tau_track_mid_ns": 10.0, "tau_track_hi_ns": 10.0}, [200, 800] * 4),
    ({"tau_track_lo_ns": 10.0}, [20, 512] * 4),
    ({"tau_track_mid_ns": 10.0}, [20, 512] * 4),
])
def test_tracking(ideal, tmp_path, changes, codes):
    print(f"converting alternate inputs with {changes}")
    slow = dict(ideal, **changes)
    found = model.run_model(slow, centres(codes), tmp_path, 1)
    expected = tracked_codes(slow, codes)
    assert [conversion.code for conversion in found] == expected
    assert expected != codes


def test_sampling_noise(ideal, tmp_path):
    print("converting on a code transition with kT/C noise from a thousandth of the capacitance")
    small = dict(ideal, **{f"c_bit{k}_ff": ideal[f"c_bit{k}_ff"] / 1000 for k in range(1, 10)},
                 c_par_ff=ideal["c_par_ff"] / 1000)
    side = sum(small[f"c_bit{k}_ff"] for k in range(1, 10)) + small["c_par_ff"]
    sigma = math.sqrt(2 * 1.380649e-23 * 300.15 / (side * 1e-15))
    found = model.run_model(small, [sigma] * 400, tmp_path, 2)
    above = sum(conversion.code >= 512 for conversion in found) / len(found)
    assert all(conversion.code in (510, 511, 512, 513, 514) for conversion in found)
    assert above == pytest.approx(0.841, abs=0.055)


# Timing

def test_slow_level_is_late(ideal, tmp_path):
    print("converting with a 7 ns decision at level 3")
    found = model.run_model(dict(ideal, tdec_L3_ns=7.0), centres([341] * 12), tmp_path, 1)
    at_three = [conversion for conversion in found if conversion.level == 3]
    others = [conversion for conversion in found if conversion.level != 3]
    assert at_three and others
    assert all(conversion.late and conversion.eoc_ns is None for conversion in at_three)
    assert not any(conversion.late for conversion in others)
    assert found[4].level == 4


def test_slow_level_unused(ideal, tmp_path):
    print("converting with a 7 ns decision at level 5, which the loop never reaches")
    found = model.run_model(dict(ideal, tdec_L5_ns=7.0), centres([341] * 8), tmp_path, 1)
    assert not any(conversion.late for conversion in found)
    assert max(conversion.level for conversion in found) == 3


def cycle(params, level):
    """The model's decision cycle at a level without the decision: the sequencer's delays around both edges
    of the replica and the comparator reset."""
    return (params["seq_decide_ns"] + params[f"settle_L{level}_ns"] + params["seq_stop_ns"] + params["cmp_reset_ns"]
            + params["seq_release_ns"] + params[f"settle_fall_L{level}_ns"] + params["seq_arm_ns"])


def test_conversion_time(ideal, tmp_path):
    print("timing a conversion against the model's equations")
    found = model.run_model(ideal, centres([512]), tmp_path, 1)
    fixed = ideal["hold_ns"] + ideal["seq_start_ns"] + 9 * cycle(ideal, 3) + ideal["seq_eoc_ns"]
    fastest = fixed + 10 * (ideal["tdec_L3_ns"] - ideal["tregen_L3_ns"] * math.log(1000))
    slowest = fixed + 10 * ideal["tdec_L3_ns"]
    assert fastest < found[0].eoc_ns < slowest


@pytest.mark.parametrize("name", [None, "seq_start_ns", "seq_decide_ns", "seq_stop_ns", "seq_release_ns", "seq_arm_ns",
                                  "seq_eoc_ns", "cmp_reset_ns", "settle_fall_L3_ns", "seq_command_ns"])
def test_conversion_time_exact(ideal, tmp_path, name):
    print(f"timing a conversion with decisions of exactly tdec, {name or 'no delay'} doubled")
    params = dict(ideal, **{f"tregen_L{level}_ns": 0.0 for level in range(1, 6)})
    if name:
        params[name] *= 2
    found = model.run_model(params, centres([341]), tmp_path, 1)
    expected = (params["hold_ns"] + params["seq_start_ns"] + 10 * params["tdec_L3_ns"] + 9 * cycle(params, 3)
                + params["seq_eoc_ns"])
    assert found[0].eoc_ns == pytest.approx(expected, abs=2e-3)


def test_decision_cycle(ideal, tmp_path):
    print("timing each comparator clock edge of one conversion against the sequencer's delays")
    params = dict(ideal, **{f"tregen_L{level}_ns": 0.0 for level in range(1, 6)})
    sources = [*model.SOURCES, CASES / "model_cycle_tb.sv", *model.kit_sources()]
    model.run(["iverilog", "-g2012", "-gspecify", "-s", "model_cycle_tb", "-o", "cycle.vvp", *map(str, sources)],
              tmp_path, "iverilog.log")
    output = model.run(["vvp", "-n", "cycle.vvp", *model.plusargs(params, 1)], tmp_path, "cycle.log")
    events = [(line.split()[0], float(line.split()[1])) for line in output.splitlines()
              if line.split()[:1] in (["rise"], ["fall"], ["eoc"])]

    # Rising clock, decision and settle wait, then the reset and the replica's return, ten times
    clock = params["hold_ns"] + params["seq_start_ns"]
    high = params["tdec_L3_ns"] + params["seq_decide_ns"] + params["settle_L3_ns"] + params["seq_stop_ns"]
    low = params["cmp_reset_ns"] + params["seq_release_ns"] + params["settle_fall_L3_ns"] + params["seq_arm_ns"]
    expected = []
    for bit in range(10):
        expected.append(("rise", clock))
        if bit < 9:
            expected.append(("fall", clock + high))
            clock += high + low
    expected.append(("eoc", clock + params["tdec_L3_ns"] + params["seq_eoc_ns"]))
    assert [kind for kind, _ in events] == [kind for kind, _ in expected]
    assert [when for _, when in events] == pytest.approx([when for _, when in expected], abs=2e-3)


# Noise and the sine

def test_seeds(ideal, tmp_path):
    print("converting with noise at two seeds")
    noisy = dict(ideal, noise_mv=1.5)
    inputs = centres(list(range(500, 524)))
    first = [c.code for c in model.run_model(noisy, inputs, tmp_path / "a", 5)]
    again = [c.code for c in model.run_model(noisy, inputs, tmp_path / "b", 5)]
    other = [c.code for c in model.run_model(noisy, inputs, tmp_path / "c", 6)]
    assert first == again
    assert first != other


SINE_CONVERSIONS = 1024
SINE_CYCLES = 509
SETTLING = 12
AMPLITUDE = 10 ** (-0.5 / 20)


def sine_sndr(params, folder):
    frequency = SINE_CYCLES / SINE_CONVERSIONS * 10e6
    found = model.run_model(params, model.Sine(AMPLITUDE, frequency, 0.4, SINE_CONVERSIONS + SETTLING), folder, 3)
    return spectrum.sndr([conversion.code for conversion in found[SETTLING:]], SINE_CYCLES)[0]


def test_sine(ideal, tmp_path):
    quantisation = 6.02 * 10 + 1.76 + 20 * math.log10(AMPLITUDE)
    print(f"converting a near-Nyquist sine, noiseless, against {quantisation:.2f} dB")
    quiet = sine_sndr(ideal, tmp_path / "quiet")
    assert abs(quiet - quantisation) < 0.5

    print("converting it again with 1 mV of comparator noise")
    noisy = sine_sndr(dict(ideal, noise_mv=1.0), tmp_path / "noisy")
    drop = 10 * math.log10((LSB**2 / 12 + 1e-6) / (LSB**2 / 12))
    assert abs(quiet - noisy - drop) < 0.7


def test_sine_input_checked(ideal, tmp_path):
    print("running with bad inputs")
    with pytest.raises(model.ModelError, match="positive"):
        model.run_model(ideal, model.Sine(0.9, 1e6, 0.0, 0), tmp_path, 1)
    with pytest.raises(model.ModelError, match="finite"):
        model.run_model(ideal, model.Sine(float("nan"), 1e6, 0.0, 8), tmp_path, 1)
    with pytest.raises(model.ModelError, match="positive"):
        model.run_model(ideal, [], tmp_path, 1)
    with pytest.raises(model.ModelError, match="neither"):
        model.run_model(ideal, 0.5, tmp_path, 1)
