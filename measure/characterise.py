"""Block characterisation for the model"""

import fcntl
import hashlib
import json
import math
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from measure import adc, liberty
from measure.waves import WaveError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "design" / "spice"
LEVELS = (1, 2, 3, 4, 5)
BITS = range(1, 10)
SOURCE_OHM = 50.0

# Comparator runs
CLOCK_EDGE = 0.3e-9
COMPARE_STEP = 50e-12
COMPARE_STOP = 4e-9
COMPARE_LONGER = 7.3e-9
OFFSET_WINDOW = 0.05
OFFSET_STEPS = 13
RANGE_WINDOW = 0.125
RANGE_STEPS = 10
LEVEL_WINDOW = 2e-3
LEVEL_STEPS = 8
OVERDRIVES = {"1mv": 1e-3, "100uv": 1e-4}
RANGE_CODES = (0, 31)
NOISE_LEVELS = (1, 5)

# Latch release in the comparator waves
RELEASE_V = 0.05

# Noise integration
NOISE_LOW_HZ = 1e3
NOISE_HIGH_HZ = 1e11
NOISE_POINTS = 20000

# Switch runs
TRACKS = 14
CONVERGED = 0.02

ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|failed!|simulation\(s\) aborted|timestep too small|"
                    r"transient op started|no such command|is not a valid|undefined parameter|unable to open")
FIGURE = re.compile(r"(?m)^char (\w+) = (.*)$")


class CharacteriseError(Exception):
    pass


def stdcells():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" \
        / "sg13g2_stdcell.spice"


def includes(header, netlist, *design):
    lines = [f'.include "{header}"', f'.include "{netlist}"', f'.include "{stdcells()}"']
    lines += [f'.include "{SPICE / name}"' for name in design]
    return "\n".join(lines) + "\n"


# Reading ngspice output

def check_log(text, name):
    """Raise on any ngspice error, failed measure or fallen-back operating point in a log."""
    found = ERRORS.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
        raise CharacteriseError(f"{name}: ngspice reported '{line.strip()}'")


def figures(text, names, name):
    """The values that a deck echoed as 'char NAME = VALUE', exactly the given names, each once and finite."""
    found = {}
    for key, value in FIGURE.findall(text):
        if key in found:
            raise CharacteriseError(f"{name}: {key} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise CharacteriseError(f"{name}: {key} is '{value.strip()}', not a number") from None
        if not math.isfinite(number):
            raise CharacteriseError(f"{name}: {key} is {value.strip()}")
        found[key] = number
    missing = [key for key in names if key not in found]
    if missing:
        raise CharacteriseError(f"{name}: ngspice printed no " + ", ".join(missing))
    unknown = [key for key in found if key not in names]
    if unknown:
        raise CharacteriseError(f"{name}: unexpected figures " + ", ".join(unknown))
    return found


def run(folder, name, deck):
    """Write and run one deck in the folder with one thread, and return its checked log."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(text)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"characterise: {name} took {cpu:.1f} CPU seconds", flush=True)
    if done.returncode != 0:
        raise CharacteriseError(f"{name}: ngspice stopped with code {done.returncode}, see {path.with_suffix('.log')}")
    check_log(text, name)
    return text


# Comparator: trip points, decision times and the waves for the noise

def comparator_names():
    names = ["trip_l1"] + [f"trip_code{code}" for code in RANGE_CODES] + [f"trip_l{level}" for level in LEVELS[1:]]
    for level in LEVELS:
        for sign in ("pos", "neg"):
            names += [f"t_l{level}_{sign}_{tag}" for tag in OVERDRIVES]
    return names


# Sources are changed with alter, not alterparam, because a reset parses the whole deck again.

def _level(level, vdd):
    return "".join(f"alter vl{k} dc = {vdd if level > k + 1 else 0:g}\n" for k in range(4))


def _code(code, vdd):
    return "".join(f"alter vt{k} dc = {vdd if (code >> k) & 1 else 0:g}\n" for k in range(5))


def _input():
    return ("let source = 0.5 + $midv / 2\nalter vinp dc = $&source\n"
            "let source = 0.5 - $midv / 2\nalter vinn dc = $&source\n")


def _decide(half):
    """Control lines that run one comparison, again for longer when it is still undecided, and leave the
    outputs' difference at the end in d."""
    lines = []
    for stop in (COMPARE_STOP, COMPARE_LONGER):
        lines.append(f"tran {COMPARE_STEP:.4g} {stop:.4g}\n"
                     "let last = length(v(outp)) - 1\nlet d = v(outp)[last] - v(outn)[last]\n")
    return lines[0] + f"if abs(d) lt {half:.6g}\ndestroy all\n" + lines[1] + "end\n"


def _compare(half, where):
    return _decide(half) + f"if abs(d) lt {half:.6g}\necho UNRESOLVED {where} at vid $midv\nquit\nend\n"


def _bisect(tag, low, high, steps, half):
    """Control lines that leave the trip point in $tag, searched between two ngspice expressions.

    A comparison still undecided when the run ends lies within a few microvolts of the trip point, so the
    search closes on it."""
    return (f"* find trip point {tag}\n"
            f"let bound = {low}\nset lo = \"$&bound\"\nlet bound = {high}\nset hi = \"$&bound\"\n"
            f"repeat {steps}\nlet mid = ($lo + $hi) / 2\nset midv = \"$&mid\"\n" + _input() + _decide(half)
            + f"if abs(d) lt {half:.6g}\nset lo = \"$midv\"\nset hi = \"$midv\"\n"
            "else\nif d gt 0\nset hi = \"$midv\"\nelse\nset lo = \"$midv\"\nend\nend\ndestroy all\nend\n"
            f"let trip = ($lo + $hi) / 2\nset {tag} = \"$&trip\"\necho \"char {tag} = ${tag}\"\n")


def _timed(level, sign, tag, overdrive, half, wave):
    output = "outp" if sign == "pos" else "outn"
    value = overdrive if sign == "pos" else -overdrive
    lines = (f"let vid_now = $trip_l{level} + {value:.6g}\nset midv = \"$&vid_now\"\n" + _input()
             + _compare(half, f"level {level} {sign} {tag}")
             + f"meas tran decision trig v(clk) val={half:.6g} rise=1 targ v({output}) val={half:.6g} rise=1\n"
             f"echo \"char t_l{level}_{sign}_{tag} = $&decision\"\n")
    if wave:
        lines += (f"wrdata {wave} v(clk) v(xdut.xcomp.intp) v(xdut.xcomp.intn) v(xdut.xcomp.latp) "
                  "v(xdut.xcomp.latn) v(xdut.vddc) v(xdut.vssc)\n")
    return lines + "destroy all\n"


def comparator_deck(header, netlist, vdd):
    half = vdd / 2
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "save clk outp outn xdut.xcomp.intp xdut.xcomp.intn xdut.xcomp.latp xdut.xcomp.latn xdut.vddc xdut.vssc"]

    # Offset and trim step at level 1
    control.append(_level(1, vdd) + _code(16, vdd)
                   + _bisect("trip_l1", -OFFSET_WINDOW, OFFSET_WINDOW, OFFSET_STEPS, half))
    for code in RANGE_CODES:
        control.append(_code(code, vdd)
                       + _bisect(f"trip_code{code}", -RANGE_WINDOW, RANGE_WINDOW, RANGE_STEPS, half))
    control.append(_code(16, vdd))

    # Decision times at each level about its own trip point
    for level in LEVELS:
        lines = _level(level, vdd)
        if level != 1:
            lines += _bisect(f"trip_l{level}", f"$trip_l1 - {LEVEL_WINDOW}", f"$trip_l1 + {LEVEL_WINDOW}", LEVEL_STEPS,
                             half)
        for sign in ("pos", "neg"):
            for tag, overdrive in OVERDRIVES.items():
                wave = f"wave_l{level}_{sign}.txt" if level in NOISE_LEVELS and tag == "1mv" else None
                lines += _timed(level, sign, tag, overdrive, half, wave)
        control.append(lines)

    # The trim capacitors behind open switches float at DC, and at the slow corners the operating point
    # then falls back to a transient start that leaves the latch undecided: shunt every node with 10 Gohm.
    return ("comparator trip points and decision times\n" + includes(header, netlist, "comparator_core.spice")
            + ".options rshunt=1e10\n" + f"""
* supply, level code and trim code
vdd vdd 0 {{vdd}}
vl3 lvl3 0 0
vl2 lvl2 0 0
vl1 lvl1 0 0
vl0 lvl0 0 0
vt4 trim4 0 {{vdd}}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* inputs held on the C-DAC top plates
vinp srcp 0 0.5
vinn srcn 0 0.5
rinp srcp inp 100k
rinn srcn inn 100k
cdacp inp 0 7.8p
cdacn inn 0 7.8p

* clock with 100 ps edges through a standard-cell buffer, high until the run ends
vck ck 0 pulse(0 {{vdd}} {CLOCK_EDGE:.4g} 100p 100p 10n 20n)
xbuf clk ck vdd 0 sg13g2_buf_4
xdut inp inn clk outp outn trim4 trim3 trim2 trim1 trim0 lvl3 lvl2 lvl1 lvl0 vdd 0 comparator_core

* logic loads
xloadp loadp outp vdd 0 sg13g2_inv_1
xloadn loadn outn vdd 0 sg13g2_inv_1

.control
""" + "\n".join(control) + "\n.endc\n.end\n")


def comparator_figures(found):
    """Offset, trim step, decision and regeneration times from the comparator deck's values (volts, seconds)."""
    offset16 = found["trip_l1"]
    for code in RANGE_CODES:
        if abs(found[f"trip_code{code}"]) > RANGE_WINDOW * (1 - 2.0 / 2**RANGE_STEPS):
            raise CharacteriseError(f"the trip point at code {code} lies at the edge of the search window")
    if abs(offset16) > OFFSET_WINDOW * (1 - 2.0 / 2**OFFSET_STEPS):
        raise CharacteriseError("the trip point at code 16 lies at the edge of the search window")

    # Fit a line through code 16 to both end codes
    rise = sum((code - 16) * (found[f"trip_code{code}"] - offset16) for code in RANGE_CODES)
    step = rise / sum((code - 16) ** 2 for code in RANGE_CODES)
    result = {"offset16_mv": offset16 * 1e3, "trim_step_mv": step * 1e3}

    # Take the slower side at 1 mV, and the regeneration time from both sides, where a trip point error cancels
    for level in LEVELS:
        trip = found[f"trip_l{level}"]
        if abs(trip - offset16) > LEVEL_WINDOW * (1 - 2.0 / 2**LEVEL_STEPS):
            raise CharacteriseError(f"the trip point at level {level} lies at the edge of its search window")
        times = {(sign, tag): found[f"t_l{level}_{sign}_{tag}"] for sign in ("pos", "neg") for tag in OVERDRIVES}
        if min(times.values()) <= 0:
            raise CharacteriseError(f"a decision time at level {level} is not positive")
        decades = math.log(OVERDRIVES["1mv"] / OVERDRIVES["100uv"])
        regeneration = sum(times[sign, "100uv"] - times[sign, "1mv"] for sign in ("pos", "neg")) / (2 * decades)
        if regeneration <= 0:
            raise CharacteriseError(f"the decision at level {level} is not slower at 0.1 mV than at 1 mV")
        result[f"tdec_L{level}_ns"] = max(times["pos", "1mv"], times["neg", "1mv"]) * 1e9
        result[f"tregen_L{level}_ns"] = regeneration * 1e9
    return result


# Comparator noise
# ngspice has no periodic noise analysis, so the noise of one decision is an estimate: .noise at a single
# operating point halfway through the integration (clock high, rails and both integration nodes held at
# their values in the transient), weighted by the gain profile that the integrator builds in the decisions
# at +1 mV and -1 mV and integrated from 1 kHz to 100 GHz. The latch's own noise is left out.

def _signals(wave, name):
    try:
        return {key: wave[f"v({node})"] if key != "time" else wave["time"] for key, node in
                (("time", None), ("clock", "clk"), ("intp", "xdut.xcomp.intp"), ("intn", "xdut.xcomp.intn"),
                 ("latp", "xdut.xcomp.latp"), ("latn", "xdut.xcomp.latn"), ("vddc", "xdut.vddc"),
                 ("vssc", "xdut.vssc"))}
    except KeyError as missing:
        raise CharacteriseError(f"the comparator wave {name} lacks {missing}") from None


def _release(signals, after, name):
    released = np.nonzero((signals["time"] > after) & (np.abs(signals["latp"] - signals["latn"]) > RELEASE_V))[0]
    if not len(released):
        raise CharacteriseError(f"the latch never releases after the clock edge in the comparator wave {name}")
    return released[0]


def integration_window(positive, negative, vdd):
    """The integrator's gain profile and operating point in the decisions at +1 mV and -1 mV.

    The window runs from the clock edge (VDD/2 at the comparator's clock pin) towards the earlier latch
    release, where the latch nodes first lie 50 mV apart. Half the difference of the two decisions'
    differential integration voltage (intn - intp) is the part that the input builds, and its rise up to
    its peak weights the input noise. The operating point is taken in the positive decision at the last
    instant before its release at which the integration nodes' common mode still lies above the midpoint
    between the supply and its value at the release."""
    plus, minus = _signals(positive, "at +1 mV"), _signals(negative, "at -1 mV")
    edges = crossings(plus["time"], plus["clock"], vdd / 2)
    if not len(edges):
        raise CharacteriseError("the comparator clock never rises in the wave")
    edge = edges[0]
    release = _release(plus, edge, "at +1 mV")
    end = min(plus["time"][release], minus["time"][_release(minus, edge, "at -1 mV")])

    # Take the input's share of the integration on both runs' time points
    times = np.union1d(plus["time"], minus["time"])
    times = np.concatenate(([edge], times[(times > edge) & (times < end)], [end]))
    times = times[np.concatenate(([True], np.diff(times) > 1e-15))]
    built = [np.interp(times, run["time"], run["intn"] - run["intp"]) for run in (plus, minus)]
    gain = (built[0] - built[1]) / 2
    gain = gain - gain[0]
    if gain.max() <= 0:
        raise CharacteriseError("a positive input does not pull intp below intn before the latch release")

    # End the profile at its peak, where the latch starts to kick back on the integration nodes
    peak = int(np.argmax(gain)) + 1
    times, gain = times[:peak], gain[:peak]

    # Hold the operating point halfway down to the release
    common = (plus["intp"] + plus["intn"]) / 2
    halfway = (vdd + common[release]) / 2
    above = np.nonzero((plus["time"][:release] > edge) & (common[:release] >= halfway))[0]
    if not len(above):
        raise CharacteriseError("the integration nodes never lie above halfway to the release after the clock edge")
    middle = above[-1]
    return {"times": times, "gain": gain, "v_int": common[middle], "vddc": plus["vddc"][middle],
            "vssc": plus["vssc"][middle]}


def effective_window(times, gain):
    """The length of a uniform integration that averages white noise as the gain profile does."""
    slope = np.diff(gain) / np.diff(times)
    return gain[-1] ** 2 / np.sum(slope**2 * np.diff(times))


def noise_deck(header, netlist, vdd, points):
    """The comparator alone at each integration operating point, for .noise."""
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for level, point in points.items():
        control.append(f"* noise at the integration point of level {level}\n"
                       f"alter vhold dc = {point['v_int']:.6g}\nalter vddc dc = {point['vddc']:.6g}\n"
                       f"alter vssc dc = {point['vssc']:.6g}\nop\n"
                       f"noise v(xcomp.intp, xcomp.intn) vinp dec 20 {NOISE_LOW_HZ:.4g} {NOISE_HIGH_HZ:.4g}\n"
                       "setplot previous\n"
                       f"wrdata noise_l{level}.txt inoise_spectrum\ndestroy all")

    # The clock is held high, the rails at their values in the wave, and both integration nodes at their
    # common mode through 1 MH inductors, which short them at DC and leave them free at every frequency
    # of the sweep.
    return ("comparator noise at the integration operating point\n" + includes(header, netlist)
            + ".options sparse rshunt=1e12\n" + f"""
vdd vdd 0 {{vdd}}
vddc vddc 0 {{vdd}}
vssc vssc 0 0
vck clk 0 {{vdd}}
vinp inp 0 dc 0.5 ac 1
vinn inn 0 0.5
vt4 trim4 0 {{vdd}}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vhold hold 0 {{vdd}}
lholdp hold xcomp.intp 1e6
lholdn hold xcomp.intn 1e6
xcomp inp inn clk outp outn trim4 trim3 trim2 trim1 trim0 vddc vssc vdd 0 comparator
cloadp outp 0 2f
cloadn outn 0 2f

.control
""" + "\n\n".join(control) + "\n.endc\n.end\n")


def read_spectrum(path):
    """Frequency and input-referred noise density (V/sqrt(Hz)) from a wrdata table."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except FileNotFoundError:
        raise CharacteriseError(f"no noise spectrum at {path}") from None
    except ValueError as error:
        raise CharacteriseError(f"{path} holds a line that is not numbers: {error}") from None
    if names != ["frequency", "inoise_spectrum"] or rows.shape[1] != 2:
        raise CharacteriseError(f"{path} holds {names}, not frequency and inoise_spectrum")
    return rows[:, 0], rows[:, 1]


def integrated_noise(frequency, density, times, gain):
    """Input-referred rms noise (V) of one decision.

    The decision sees the input noise weighted by the rise of the integrator's gain profile, normalised to
    the whole gain at the release. The one-sided density, interpolated on a log scale between the .noise
    points, is integrated against the square of that weighting's Fourier transform from NOISE_LOW_HZ to
    NOISE_HIGH_HZ. A uniform rise over a window T gives the familiar sinc^2(pi f T) weighting."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    times, gain = np.asarray(times, float), np.asarray(gain, float)
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0):
        raise CharacteriseError("the noise spectrum has too few points or unordered frequencies")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise CharacteriseError("the noise spectrum holds a density that is not a positive number")
    if frequency[0] > NOISE_LOW_HZ * 1.001 or frequency[-1] < NOISE_HIGH_HZ * 0.999:
        raise CharacteriseError(f"the noise spectrum spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not "
                                f"{NOISE_LOW_HZ:.3g} to {NOISE_HIGH_HZ:.3g} Hz")
    if len(times) < 2 or len(times) != len(gain) or np.any(np.diff(times) <= 0) or gain[-1] - gain[0] <= 0:
        raise CharacteriseError("the integrator's gain profile is empty, unordered or does not rise")

    # Transform the piecewise linear profile exactly, one interval at a time
    fine = np.logspace(math.log10(NOISE_LOW_HZ), math.log10(NOISE_HIGH_HZ), NOISE_POINTS)
    power = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(density**2)))
    middle, width, rise = (times[1:] + times[:-1]) / 2, np.diff(times), np.diff(gain)
    weight = np.zeros(len(fine), complex)
    for start in range(0, len(fine), 1000):
        part = fine[start:start + 1000, None]
        weight[start:start + 1000] = np.sum(rise * np.sinc(part * width) * np.exp(-2j * np.pi * part * middle), axis=1)
    weight /= gain[-1] - gain[0]
    return math.sqrt(np.trapezoid(power * np.abs(weight) ** 2, fine))


# C-DAC capacitances

def capacitance_names():
    return [f"c_p_bit{k}" for k in BITS] + ["c_p_all"]


def capacitance_deck(header, netlist):
    sources = []
    for side in ("p", "n"):
        for half in ("hi", "lo"):
            level = "{vref}" if half == "hi" else "0"
            sources += [f"vb{side}_{half}{k} b{side}_{half}{k} 0 {level}" for k in BITS]
    bottoms = {side: " ".join(f"b{side}_hi{k}" for k in reversed(BITS)) + " "
               + " ".join(f"b{side}_lo{k}" for k in reversed(BITS)) for side in ("p", "n")}
    control = ["set num_threads=1", "op", "ac lin 1 1meg 1meg", "let omega = 2 * pi * 1meg"]
    for k in BITS:
        control.append(f"let c = imag(i(vbp_hi{k}) + i(vbp_lo{k})) / omega\necho \"char c_p_bit{k} = $&c\"")
    control.append("let c = -imag(i(vtopp)) / omega\necho \"char c_p_all = $&c\"")
    return ("C-DAC bit and top-plate capacitances\n" + includes(header, netlist, "comparator_core.spice")
            + ".options rshunt=1e12\n" + """
* supplies, level 1, trim code 16, comparator in reset as when a decision starts
vdd vdd 0 {vdd}
vtrim trim4 0 {vdd}
vinput input 0 0.5

* both top plates driven in opposite phase, as the conversion moves them
vtopp topp 0 dc 0.5 ac 1
vtopn topn 0 dc 0.5 ac 1 180

* bottom plates held at the levels of tracking
""" + "\n".join(sources) + f"""
xarray_p topp {bottoms['p']} cdac
xarray_n topn {bottoms['n']} cdac

* switches held open, their sense outputs on the hold detector
xswitch_p input topp 0 sense vdd 0 bootstrap_switch
xswitch_n input topn 0 sense vdd 0 bootstrap_switch
xhold sense 0 held vdd 0 hold_detector

* comparator with its banks
xcomparator topp topn 0 cmp_p cmp_n trim4 0 0 0 0 0 0 0 0 vdd 0 comparator_core

* wire estimates as in the macro and the C-DAC side
cwire_side_p topp 0 5f
cwire_side_n topn 0 5f
cwire_topp topp 0 6f
cwire_topn topn 0 6f
cwire_sense sense 0 6f
cwire_cmp_p cmp_p 0 3f
cwire_cmp_n cmp_n 0 3f

.control
""" + "\n".join(control) + "\n.endc\n.end\n")


def capacitance_figures(found):
    bits = [found[f"c_p_bit{k}"] for k in BITS]
    if min(bits) <= 0:
        raise CharacteriseError("a bit capacitance is not positive")
    parasitic = found["c_p_all"] - sum(bits)
    if parasitic <= 0:
        raise CharacteriseError("the top-plate capacitance is less than the sum of the bits")
    result = {f"c_bit{k}_ff": bits[k - 1] * 1e15 for k in BITS}
    result["c_par_ff"] = parasitic * 1e15
    return result


# Sampling switches and the hold detector

def switch_names():
    return [f"ron_{name}_{track}" for name in ("low", "mid", "high") for track in ("last", "before")] \
        + ["held_last", "held_before"]


def switch_deck(header, netlist):
    period, high = 100e-9, 30e-9
    start = 50e-9
    tests = (TRACKS - 3, TRACKS - 2)
    pulses = " ".join(f"{(start + k * period + 10e-9) * 1e9:g}n 0 {(start + k * period + 10.5e-9) * 1e9:g}n -50u "
                      f"{(start + k * period + 28.5e-9) * 1e9:g}n -50u {(start + k * period + 29e-9) * 1e9:g}n 0"
                      for k in tests)
    stop = start + (TRACKS - 1) * period + high + 10e-9
    control = ["set num_threads=1", f"tran 0.5n {stop * 1e9:g}n uic", "let vhalf = v(vdd)[0] / 2"]
    for name in ("low", "mid", "high"):
        control.append(f"let drop_{name} = (v(x{name}.top) - v(x{name}.input)) / 50u")
    for track, k in (("before", tests[0]), ("last", tests[1])):
        at = (start + k * period + 28e-9) * 1e9
        for name in ("low", "mid", "high"):
            control.append(f"meas tran ron_{name}_{track} find drop_{name} at={at:g}n\n"
                           f"echo \"char ron_{name}_{track} = $&ron_{name}_{track}\"")
    for track, k in (("before", TRACKS - 2), ("last", TRACKS - 1)):
        after = (start + k * period + high - 5e-9) * 1e9
        control.append(f"meas tran held_{track} trig v(clock_source) val=$&vhalf td={after:g}n fall=1 "
                       f"targ v(held) val=$&vhalf td={after:g}n rise=1\necho \"char held_{track} = $&held_{track}\"")

    # Start from rest, because the pump nodes leave no clean operating point. The pumps take about a
    # dozen periods to reach their level at ss_cold, so the last two tracks are compared. held is timed
    # from the falling ck_sam edge at the input of the track buffer.
    return ("sampling switch on-resistance and hold detector\n" + includes(header, netlist) + f"""
* supply and sampling clock through the sequencer's track buffer, 30 ns track in 100 ns
vdd vdd 0 {{vdd}}
vclock clock_source 0 pulse(0 {{vdd}} {start * 1e9:g}n 100p 100p 29.9n 100n)
xtrack track clock_source vdd 0 sg13g2_buf_4

* switch with 50 ohm source and the 7.8 pF top plate, 50 uA pulled through it late in the last tracks
.subckt switch_load source track sense vdd
rsource source input 50
xswitch input top track sense vdd 0 bootstrap_switch
ctop top 0 7.8p
itest top 0 pwl(0 0 {pulses})
.ends

* switches at both ends of the input range on the detector, and one at mid-scale with its own
vlow low 0 0
vhigh high 0 1.0
vmid mid 0 0.5
xlow low track sense vdd switch_load
xhigh high track sense vdd switch_load
cwire_sense sense 0 6f
xdetector sense track held vdd 0 hold_detector
cwire_held held 0 3f
xload load held vdd 0 sg13g2_inv_1
xmid mid track sense_mid vdd switch_load
xdetector_mid sense_mid track held_mid vdd 0 hold_detector

* shunt the pump nodes, which have no operating point of their own
.options rshunt=1e12

.control
""" + "\n".join(control) + "\n.endc\n.end\n")


def switch_figures(found, c_side):
    """Tracking time constants (ns) at 0, 0.5 and 1.0 V and the hold delay (ns), from the last track."""
    for name in switch_names():
        if found[name] <= 0:
            raise CharacteriseError(f"{name} is not positive")
    for name in ("ron_low", "ron_mid", "ron_high", "held"):
        last, before = found[f"{name}_last"], found[f"{name}_before"]
        if abs(last - before) > CONVERGED * last:
            raise CharacteriseError(f"{name} still moves by {abs(last - before) / last:.1%} a period at the last "
                                    f"track, so the switch pumps have not reached their level")

    # The tracking time constant is the source and on-resistance against the side's whole top plate
    result = {f"tau_track_{name}_ns": (SOURCE_OHM + found[f"ron_{key}_last"]) * c_side * 1e9
              for name, key in (("lo", "low"), ("mid", "mid"), ("hi", "high"))}
    result["hold_ns"] = found["held_last"] * 1e9
    return result


# Replica settle stage

def settle_deck(header, netlist, vdd):
    control = ["set num_threads=1"]
    for level in LEVELS:
        control.append(_level(level, vdd) + "tran 0.1n 13n\nlet vhalf = v(vdd)[0] / 2\n"
                       "meas tran settle trig v(settle_go) val=$&vhalf rise=1 targ v(settle_done) val=$&vhalf rise=1\n"
                       f"echo \"char settle_l{level} = $&settle\"\n"
                       "meas tran fall trig v(settle_go) val=$&vhalf fall=1 targ v(settle_done) val=$&vhalf fall=1\n"
                       f"echo \"char settle_fall_l{level} = $&fall\"\ndestroy all")
    return ("replica settle stage at each level\n" + includes(header, netlist, "dac_banks.spice", "cdac_side.spice")
            + """
* supplies and level code
vdd vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 1
vl0 lvl0 0 0
vl1 lvl1 0 0
vl2 lvl2 0 0
vl3 lvl3 0 0
vhigh high 0 {vdd}

* end the track at 2 ns and fire the DAC banks as the sequencer does
vtrack track_source 0 pulse({vdd} 0 2n 100p 100p 50n 100n)
xtrack track track_source vdd 0 sg13g2_buf_4
xfire fire track vdd 0 sg13g2_inv_4
xbanks vddb vssb fire lvl3 lvl2 lvl1 lvl0 vdd 0 dac_banks

* both C-DAC sides with their drivers on the bank rails, commands as in tracking
xdac_p top_p high high high high high high high high high 0 0 0 0 0 0 0 0 0 vddb vssb vref 0 cdac_side
xdac_n top_n high high high high high high high high high 0 0 0 0 0 0 0 0 0 vddb vssb vref 0 cdac_side
vmid mid 0 0.5
rtop_p top_p mid 100meg
rtop_n top_n mid 100meg
ctop_p top_p 0 20f
ctop_n top_n 0 20f

* start the replica 3 ns after the fire through the sequencer's buffer and stop it 4 ns later, stop gate
* as its load
vgo go_source 0 pulse(0 {vdd} 5n 100p 100p 4n 40n)
xgo settle_go go_source vdd 0 sg13g2_buf_2
xreplica settle_go settle_done vddb vssb vref vdd 0 settle_replica
xstop stop track 0 0 settle_done vdd 0 sg13g2_or4_1

* wire estimates as in the macro
cwire_go settle_go 0 5f
cwire_done settle_done 0 5f
cwire_vddb vddb 0 20f
cwire_vssb vssb 0 20f

* shunt the floating rails so that the operating point converges
.options rshunt=1e12

.control
""" + "\n\n".join(control) + "\n.endc\n.end\n")


def settle_names():
    return [f"settle{edge}_l{level}" for level in LEVELS for edge in ("", "_fall")]


def settle_figures(found):
    """Settle times of the replica (ns) at each level, for the rising and the falling edge of settle_go."""
    for name, value in found.items():
        if value <= 0:
            raise CharacteriseError(f"the replica time {name} is not positive")
    return {f"settle{edge}_L{level}_ns": found[f"settle{edge}_l{level}"] * 1e9 for level in LEVELS
            for edge in ("", "_fall")}


# Sequencer

# One conversion of the sequencer on fixed input edges. enabled rises while ck_sam is high, ck_sam falls
# and held rises. Each bit then runs the cycle that the comparator and the replica make in the macro, in two
# steps: one comparator output rises, together with settle_done falling for the bit before, and
# DECIDE_GAP later settle_done rises together with the output falling. The next bit follows SETTLE_GAP
# later. Edges that come together drive separate paths of the sequencer, so each delay is still timed
# from its own cause. DECIDE_GAP gives the comparator on the clock time to decide, so that its reset can
# be timed.
SEQUENCE_ENABLE = 0.5e-9
SEQUENCE_SAMPLE = 1.5e-9
SEQUENCE_HELD = 3.5e-9
HELD_GAP = 1e-9
DECIDE_GAP = 1.5e-9
SETTLE_GAP = 1e-9
SEQUENCE_TAIL = 3e-9
SEQUENCE_EDGE = 100e-12
SEQUENCE_STEP = 0.1e-9
SEQUENCE_WAVE = "sequencer_wave.txt"
SEQUENCE_PATH = ("xcontrol",)

# The level that the loop's reset sets (level 3), as the comparator's banks see it
SEQUENCE_LEVEL = {"level3": 0, "level2": 0, "level1": 1, "level0": 1}

# Deciding output of bits 9 to 0, whose code the high outputs must hold before the rising ck_sam edge,
# and the two DAC commands that each decision moves
SEQUENCE_SIDES = "pnpnpnpnpn"
SEQUENCE_CODE = int(SEQUENCE_SIDES.replace("p", "1").replace("n", "0"), 2)
COMMANDS = {"p": (("p_hi", "fall"), ("n_lo", "rise")), "n": (("p_lo", "rise"), ("n_hi", "fall"))}

# Differential input of the comparator on the clock, which decides for load_p
LOAD_INPUT = 0.1

# Trigger and target of each delay, cmp standing for the output that decides the bit
EDGES = {
    "start": ("held", "rise", "cmp_clk", "rise"),
    "decide": ("cmp", "rise", "settle_go", "rise"),
    "release": ("cmp", "fall", "settle_go", "fall"),
    "stop": ("settle_done", "rise", "cmp_clk", "fall"),
    "reset": ("cmp_clk", "fall", "load_p", "fall"),
    "arm": ("settle_done", "fall", "cmp_clk", "rise"),
    "eoc": ("cmp", "rise", "eoc", "rise"),
}

# Rising edges in the whole run: cmp_clk and settle_go once a bit, eoc once
SEQUENCE_RISES = {"v(cmp_clk)": 10, "v(settle_go)": 10, "v(eoc)": 1}


def decided_at(bit):
    """Time at which the comparator output of a bit rises (bit -1 stands for the rising ck_sam edge)."""
    return SEQUENCE_HELD + HELD_GAP + (9 - bit) * (DECIDE_GAP + SETTLE_GAP)


def _pwl(toggles, start, vdd):
    """A source that starts at 0 or vdd and toggles at each given time with SEQUENCE_EDGE edges."""
    points, level = [(0.0, start)], start
    for when in sorted(toggles):
        points += [(when, level), (when + SEQUENCE_EDGE, vdd - level)]
        level = vdd - level
    return "pwl(" + " ".join(f"{when * 1e9:.4g}n {value:g}" for when, value in points) + ")"


def sequencer_sources(vdd):
    """The input sources of the sequencer deck, by input."""
    end = decided_at(-1)
    toggles = {"p": [], "n": []}
    for bit, side in zip(range(9, -1, -1), SEQUENCE_SIDES):
        toggles[side] += [decided_at(bit), decided_at(bit) + DECIDE_GAP]
    settle = [decided_at(bit) + DECIDE_GAP + offset for bit in range(9, -1, -1) for offset in (0, SETTLE_GAP)]
    return {"ck_sam": _pwl([SEQUENCE_SAMPLE, end], vdd, vdd), "enabled": _pwl([SEQUENCE_ENABLE], 0, vdd),
            "held": _pwl([SEQUENCE_HELD, end + SETTLE_GAP / 2], 0, vdd),
            "cmp_p": _pwl(toggles["p"], 0, vdd), "cmp_n": _pwl(toggles["n"], 0, vdd),
            "settle_done": _pwl(settle, 0, vdd)}


def high_output(bit):
    """The net of a high output in the sequencer deck: for bits 9 to 1 it is the negative side's lo
    command, as in the macro."""
    return f"cmd_n_lo{bit}" if bit else "high0"


def sequencer_names():
    names = ["start", "eoc"] + [f"dout{bit}" for bit in range(9, -1, -1)]
    for bit, side in zip(range(9, -1, -1), SEQUENCE_SIDES):
        names += [f"decide_b{bit}", f"release_b{bit}"]
        if bit:
            names += [f"cmd_{command}{bit}" for command, _ in COMMANDS[side]]
            names += [f"stop_b{bit}", f"reset_b{bit}", f"arm_b{bit}"]
    return names


def _edges(kind, output):
    """Trigger and target of one delay of EDGES, with the deciding output in place of cmp."""
    return tuple(output if part == "cmp" else part for part in EDGES[kind])


def _delay(name, edges, after, half):
    """A measure of one delay, looking from after on. Its result is named apart from the nets, because a
    vector named after a net would hide the net's voltage."""
    trigger, trigger_edge, target, target_edge = edges
    return (f"meas tran delay_{name} trig v({trigger}) val={half:.6g} td={after * 1e9:.4g}n {trigger_edge}=1 "
            f"targ v({target}) val={half:.6g} td={after * 1e9:.4g}n {target_edge}=1\n"
            f"echo \"char {name} = $&delay_{name}\"")


def sequencer_measures(vdd):
    """Control lines that time every edge of the sequencer from the input edge that causes it, each from
    half a gap before that edge, and read the code from the high outputs just before the rising ck_sam edge,
    where the output register takes it."""
    half, end = vdd / 2, decided_at(-1)
    lines = [_delay("start", EDGES["start"], 0.0, half)]
    for bit, side in zip(range(9, -1, -1), SEQUENCE_SIDES):
        output = f"cmp_{side}"
        decided = decided_at(bit) - SETTLE_GAP / 2
        settled = decided + DECIDE_GAP
        lines.append(_delay(f"decide_b{bit}", _edges("decide", output), decided, half))
        lines.append(_delay(f"release_b{bit}", _edges("release", output), settled, half))
        if not bit:
            lines.append(_delay("eoc", _edges("eoc", output), decided, half))
            continue
        for command, edge in COMMANDS[side]:
            lines.append(_delay(f"cmd_{command}{bit}", (output, "rise", f"cmd_{command}{bit}", edge), decided, half))
        lines.append(_delay(f"stop_b{bit}", EDGES["stop"], settled, half))
        lines.append(_delay(f"reset_b{bit}", EDGES["reset"], settled, half))
        lines.append(_delay(f"arm_b{bit}", EDGES["arm"], decided_at(bit - 1) - SETTLE_GAP / 2, half))
    for bit in range(9, -1, -1):
        lines.append(f"meas tran value_dout{bit} find v({high_output(bit)}) at={(end - SETTLE_GAP / 4) * 1e9:.4g}n\n"
                     f"echo \"char dout{bit} = $&value_dout{bit}\"")
    return lines


def sequencer_deck(header, netlist, vdd, pins, saved=()):
    """The synthesised asynchronous sequencer on fixed input edges, its outputs on the blocks that they drive
    in the macro, and the output registers' pins as the Liberty's capacitances (pins: clock_pf, data_pf).
    saved adds vectors to the waveform table, which holds the clock, cmp_clk, settle_go and eoc."""
    stop = decided_at(-1) + SEQUENCE_TAIL
    commands = {name: [f"cmd_{name}{bit}" for bit in range(9, 0, -1)] for name in ("p_hi", "p_lo", "n_hi", "n_lo")}
    highs = [high_output(bit) for bit in range(9, -1, -1)]
    vectors = [f"v({name})" for name in ("ck_sam", "enabled", "held", "cmp_p", "cmp_n", "settle_done", "cmp_clk",
                                         "settle_go", "eoc", "load_p", *sum(commands.values(), []), "high0")]
    wave = list(dict.fromkeys(["v(ck_sam)", *SEQUENCE_RISES, *saved]))
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "save " + " ".join(dict.fromkeys([*vectors, *saved])),
               f"tran 10p {stop * 1e9:.4g}n 0 {SEQUENCE_STEP * 1e9:.4g}n", f"wrdata {SEQUENCE_WAVE} " + " ".join(wave),
               *sequencer_measures(vdd)]
    drivers = "\n".join(f"v{name} {name}_source 0 {source}\nxdrive_{name} {name} {name}_source vdd 0 "
                        f"{'sg13g2_buf_4' if name == 'ck_sam' else 'sg13g2_buf_1'}"
                        for name, source in sequencer_sources(vdd).items())
    gates = "\n".join(f"xset{k} set{k} vss in vdd vss sg13g2_nand2_1" for k in range(10))
    levels = "\n".join(f"v{name} {name} 0 {vdd * high:g}" for name, high in SEQUENCE_LEVEL.items())
    # The 24 output registers: ck_sam clocks 13 of them, ck_update 11, and each high output and eoc
    # reaches one data pin. eoc is also an output of the macro, with the 5 fF of the whole-converter bench.
    registers = "\n".join([f"cclock_sam ck_sam 0 {13 * pins['clock_pf']:.5g}p",
                           f"cclock_update ck_update 0 {11 * pins['clock_pf']:.5g}p",
                           *(f"cdata_{name} {name} 0 {pins['data_pf']:.5g}p" for name in (*highs, "eoc")),
                           "cload_eoc eoc 0 5f"])
    return ("sequencer delays in the decision cycle\n"
            + includes(header, netlist, "comparator_core.spice", "dac_banks.spice", "cdac_side.spice") + f"""
* supplies and trim code 16
vdd vdd 0 {{vdd}}
vreference vref_source 0 {{vref}}
rreference vref_source vref 1
vt4 trim4 0 {{vdd}}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* inputs from sources with 100 ps edges through standard-cell buffers, ck_sam on a wider one for its
* fan-out
{drivers}

* asynchronous sequencer, its high outputs on the negative side's lo commands as in the macro, and the level
* that the loop's reset sets
xcontrol ck_sam enabled cmp_p cmp_n held settle_done cmp_clk settle_go track dac_fire
+ {' '.join(commands['p_hi'] + commands['p_lo'] + commands['n_hi'])}
+ {' '.join(highs)} eoc ck_update vdd 0 sar_sequencer
{levels}

* comparator with its banks on the clock, deciding for load_p
vtopp topp 0 {0.5 + LOAD_INPUT / 2:g}
vtopn topn 0 {0.5 - LOAD_INPUT / 2:g}
xcomparator topp topn cmp_clk load_p load_n trim4 trim3 trim2 trim1 trim0 level3 level2 level1 level0 vdd 0
+ comparator_core

* its outputs on the gates that cmp_p and cmp_n drive in the sequencer
.subckt comparator_load in vdd vss
xready ready in vss vdd vss sg13g2_nor2_1
{gates}
.ends
xload_p load_p vdd 0 comparator_load
xload_n load_n vdd 0 comparator_load

* both C-DAC sides with their drivers on the DAC bank rails
xbanks vddb vssb dac_fire level3 level2 level1 level0 vdd 0 dac_banks
xdac_p top_p {' '.join(commands['p_hi'])} {' '.join(commands['p_lo'])} vddb vssb vref 0 cdac_side
xdac_n top_n {' '.join(commands['n_hi'])} {' '.join(commands['n_lo'])} vddb vssb vref 0 cdac_side
vmid mid 0 0.5
rtop_p top_p mid 100meg
rtop_n top_n mid 100meg
ctop_p top_p 0 20f
ctop_n top_n 0 20f

* replica on settle_go, its output on a stop gate
xreplica settle_go replica_done vddb vssb vref vdd 0 settle_replica
xstop replica_stop 0 0 0 replica_done vdd 0 sg13g2_or4_1

* input inverter of each sampling switch on track, sized as in the switch, and the hold detector
xswitch_p_up track_b_p track vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xswitch_p_down track_b_p track 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xswitch_n_up track_b_n track vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xswitch_n_down track_b_n track 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xhold sense track held_detector vdd 0 hold_detector

* eoc on the delay line, whose output goes to a register input
xdelay eoc deoc_line vdd 0 delay_line
xdeoc_load deoc_q vdd deoc_line vdd vdd 0 sg13g2_dfrbpq_1

* wire estimates as in the macro, and the output registers' pins
cwire_cmp_p cmp_p 0 3f
cwire_cmp_n cmp_n 0 3f
cwire_cmp_clk cmp_clk 0 3f
cwire_held held 0 3f
cwire_settle_go settle_go 0 5f
cwire_settle_done settle_done 0 5f
cwire_replica replica_done 0 5f
cwire_vddb vddb 0 20f
cwire_vssb vssb 0 20f
cwire_sense sense 0 6f
{registers}

* Shunt the floating rails and top plates so that the operating point converges: at 1 Tohm it failed
* at ss_cold, gmin and source stepping included, and 1 Gohm (1 nA per volt) is far below any gate's
* current. Run at reltol 1e-3 with the step limited to 0.1 ns, as the whole-converter testbench does,
* which times the conversions that the model is compared with. The latch check fails a run in which a
* decision latch changes without its set or reset.
.options rshunt=1e9 reltol=1e-3

.control
""" + "\n".join(control) + "\n.endc\n.end\n")


def register_pins(corner):
    """Clock and data pin capacitances (pF) of the output registers' cell in the Liberty of the corner's
    process."""
    try:
        _, timing = liberty.process_register_timing(corner.split("_")[0])
    except WaveError as error:
        raise CharacteriseError(str(error)) from None
    return {"clock_pf": timing["clock_pf"], "data_pf": timing["data_pf"]}


def sequencer_figures(found, vdd):
    """The sequencer's delays and the comparator reset (ns) from the sequencer deck's values (seconds, volts).

    Each delay is the mean over the bits, which share one path for every delay but the DAC commands. The
    command delay of a bit is the later of its two commands."""
    code = 0
    for bit in range(9, -1, -1):
        value = found[f"dout{bit}"]
        if abs(value - vdd / 2) < vdd / 4:
            raise CharacteriseError(f"sequencer: dout{bit} ends at {value:.3g} V, neither low nor high")
        code |= (value > vdd / 2) << bit
    if code != SEQUENCE_CODE:
        raise CharacteriseError(f"sequencer: the output registers hold code {code}, not {SEQUENCE_CODE}")
    for name, value in found.items():
        if not name.startswith("dout") and not 0 < value < SETTLE_GAP:
            raise CharacteriseError(f"sequencer: {name} is {value * 1e9:.4g} ns, not within the "
                                    f"{SETTLE_GAP * 1e9:g} ns before the next input edge")

    def mean(prefix, bits):
        return float(np.mean([found[f"{prefix}_b{bit}"] for bit in bits])) * 1e9

    commands = [max(found[f"cmd_{command}{bit}"] for command, _ in COMMANDS[side])
                for bit, side in zip(range(9, 0, -1), SEQUENCE_SIDES)]
    return {"seq_start_ns": found["start"] * 1e9, "seq_decide_ns": mean("decide", range(10)),
            "seq_command_ns": float(np.mean(commands)) * 1e9, "seq_stop_ns": mean("stop", range(1, 10)),
            "seq_release_ns": mean("release", range(10)), "seq_arm_ns": mean("arm", range(1, 10)),
            "seq_eoc_ns": found["eoc"] * 1e9, "cmp_reset_ns": mean("reset", range(1, 10))}


def check_sequence(wave, vdd):
    """Fail a run in which cmp_clk or settle_go rose other than once a bit, or eoc other than once."""
    for name, count in SEQUENCE_RISES.items():
        if name not in wave:
            raise CharacteriseError(f"sequencer: the waveform table has no {name}")
        rises = len(crossings(wave["time"], wave[name], vdd / 2))
        if rises != count:
            raise CharacteriseError(f"sequencer: {name} rose {rises} times, not {count}")


# Delay line

def delay_deck(header, netlist):
    return ("end-of-conversion delay\n" + includes(header, netlist) + """
* eoc from a standard-cell gate with real edges, deoc into a register input
vdd vdd 0 {vdd}
veoc source 0 pulse(0 {vdd} 2n 100p 100p 40n 100n)
xdriver eoc source vdd 0 sg13g2_buf_1
xdut eoc deoc vdd 0 delay_line
xload loadq vdd deoc vdd vdd 0 sg13g2_dfrbpq_1

.control
set num_threads=1
tran 20p 40n
let vhalf = v(vdd)[0] / 2
meas tran td trig v(eoc) val=$&vhalf rise=1 targ v(deoc) val=$&vhalf rise=1
echo "char td = $&td"
.endc
.end
""")


# The whole characterisation

def corner_values(corner_env):
    try:
        return {"corner": corner_env["SIGNOFF_CORNER"], "vdd_v": float(corner_env["SIGNOFF_VDD"]),
                "vref_v": float(corner_env["SIGNOFF_VREF"]), "temp_c": float(corner_env["SIGNOFF_TEMP"])}
    except KeyError as missing:
        raise CharacteriseError(f"the corner environment lacks {missing}") from None
    except ValueError as error:
        raise CharacteriseError(f"the corner environment holds a value that is not a number: {error}") from None


def characterise(folder, header, netlist, corner_env, trim_code=16):
    """Run the block decks at the corner in folder, which is made when absent, and return the model's
    parameters."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = corner_values(corner_env)
    if not 0 <= int(trim_code) <= 31 or int(trim_code) != trim_code:
        raise CharacteriseError(f"trim code {trim_code} is not one of 0 to 31")
    params["trim_code"] = int(trim_code)
    vdd = params["vdd_v"]
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"characterise: corner {params['corner']}, {vdd:g} V, {params['temp_c']:g} C", flush=True)

    # C-DAC, then the switches against its top plate
    log = run(folder, "capacitance", capacitance_deck(header, netlist))
    params.update(capacitance_figures(figures(log, capacitance_names(), "capacitance")))
    c_side = (sum(params[f"c_bit{k}_ff"] for k in BITS) + params["c_par_ff"]) * 1e-15
    log = run(folder, "switch", switch_deck(header, netlist))
    params.update(switch_figures(figures(log, switch_names(), "switch"), c_side))

    # Comparator
    log = run(folder, "comparator", comparator_deck(header, netlist, vdd))
    if "UNRESOLVED" in log:
        line = log[log.index("UNRESOLVED"):].split("\n", 1)[0]
        raise CharacteriseError(f"comparator: {line.lower()}: neither output rose within "
                                f"{(COMPARE_LONGER - CLOCK_EDGE) * 1e9:.3g} ns")
    params.update(comparator_figures(figures(log, comparator_names(), "comparator")))

    # Comparator noise, the worse of levels 1 and 5
    try:
        points = {level: integration_window(read_wrdata(folder / f"wave_l{level}_pos.txt"),
                                            read_wrdata(folder / f"wave_l{level}_neg.txt"), vdd)
                  for level in NOISE_LEVELS}
    except WaveError as error:
        raise CharacteriseError(f"comparator wave: {error}") from None
    run(folder, "noise", noise_deck(header, netlist, vdd, points))
    noise = {}
    for level, point in points.items():
        frequency, density = read_spectrum(folder / f"noise_l{level}.txt")
        noise[level] = integrated_noise(frequency, density, point["times"], point["gain"])
        print(f"characterise: level {level} integrates for {(point['times'][-1] - point['times'][0]) * 1e9:.3f} ns "
              f"({effective_window(point['times'], point['gain']) * 1e9:.3f} ns effective) about "
              f"{point['v_int']:.3f} V, noise {noise[level] * 1e3:.4f} mV rms", flush=True)
    params["noise_mv"] = max(noise.values()) * 1e3

    # Replica settle stage and delay line
    log = run(folder, "settle", settle_deck(header, netlist, vdd))
    params.update(settle_figures(figures(log, settle_names(), "settle")))
    log = run(folder, "delay", delay_deck(header, netlist))
    found = figures(log, ["td"], "delay")
    if found["td"] <= 0:
        raise CharacteriseError("the delay-line delay is not positive")
    params["td_ns"] = found["td"] * 1e9

    # Sequencer, with its decision latches checked against their set and reset
    try:
        pins = register_pins(params["corner"])
        latches = adc.latches(sequencer_deck(header, netlist, vdd, pins) + Path(netlist).read_text(),
                              stdcells().read_text(), path=SEQUENCE_PATH)
    except (OSError, WaveError) as error:
        raise CharacteriseError(f"sequencer: {error}") from None
    log = run(folder, "sequencer", sequencer_deck(header, netlist, vdd, pins, adc.saved_vectors(latches)))
    params.update(sequencer_figures(figures(log, sequencer_names(), "sequencer"), vdd))
    try:
        wave = read_wrdata(Path(folder) / SEQUENCE_WAVE)
        check_sequence(wave, vdd)
        adc.check_latches(wave, latches, vdd)
    except WaveError as error:
        raise CharacteriseError(f"sequencer: {error}") from None

    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime
    print(f"characterise: {cpu:.1f} CPU seconds in ngspice at {params['corner']}", flush=True)
    return {name: float(f"{value:.6g}") if isinstance(value, float) else value for name, value in params.items()}


# The adc and model benches characterise the same netlist at each corner. The first run at a corner keeps
# its parameters under the digest of everything they depend on, and a run with the same digest takes them
# instead of simulating again; a lock makes a second run at the same time wait for the first.
SHARED = ROOT / "build" / "characterise"


def _uncommented(path):
    return "\n".join(line for line in Path(path).read_text().splitlines()
                     if not line.lstrip().startswith("*")).encode()


def shared_key(header, netlist, corner_env, trim_code, spice=SPICE):
    """Digest of the inputs of a characterisation: header and netlist without their comment lines (which
    name the bench), the subcircuits under spice that the decks include, corner, trim code and this code."""
    digest = hashlib.sha256()
    included = [path.name.encode() + b"\n" + path.read_bytes() for path in sorted(Path(spice).glob("*.spice"))]
    if not included:
        raise CharacteriseError(f"no subcircuits under {spice}")
    for part in (_uncommented(header), _uncommented(netlist), *included, Path(__file__).read_bytes(),
                 json.dumps([corner_values(corner_env), int(trim_code)], sort_keys=True).encode()):
        digest.update(len(part).to_bytes(8, "big") + part)
    return digest.hexdigest()


def characterise_shared(folder, header, netlist, corner_env, trim_code=16, shared=SHARED):
    """characterise, or the parameters of an earlier run with the same inputs."""
    shared = Path(shared)
    shared.mkdir(parents=True, exist_ok=True)
    key = shared_key(header, netlist, corner_env, trim_code)
    kept = shared / f"{key}.json"
    with open(shared / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if kept.exists():
            try:
                record = json.loads(kept.read_text())
                params, source = record["params"], record["folder"]
            except (ValueError, KeyError, TypeError) as error:
                raise CharacteriseError(f"the kept parameters {kept} are garbled: {error}") from None
            print(f"characterise: parameters of the identical run in {source} taken from {kept}", flush=True)
            return params
        params = characterise(folder, header, netlist, corner_env, trim_code)
        partial = kept.with_suffix(".part")
        partial.write_text(json.dumps({"folder": str(folder), "params": params}, sort_keys=True))
        partial.replace(kept)
        return params
