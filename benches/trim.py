#!/usr/bin/env python3
"""Comparator trim: characterised on transistors, searched on the model, confirmed on transistors"""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import trim_search  # noqa: E402

LSB = 1.953125e-3
WINDOW = 0.125
TRIM_TEMP = 27
TRIM_VDD = 1.2
CODES = 32

# Bisection steps: fine where the trimmed offset is read, coarse where only the trim range is
FINE, COARSE = 12, 10
FINE_TAGS = {"char16", "level1", "level5"} | {f"confirm{code}" for code in range(CODES)}

# Comparison phase
# Each comparison is read 1.9 ns after the clock edge. One in which neither output has risen by then
# would count as a negative decision, so it is run again with the phase doubled, at most RETRIES times,
# and the run stops if it is still unresolved.
CLOCK_EDGE = 0.3e-9
DECISION_TIME = 1.9e-9
CLOCK_TAIL = 0.8e-9
RETRIES = 2
STOPS = tuple(CLOCK_EDGE + DECISION_TIME * 2**retry for retry in range(RETRIES + 1))

# Each comparison's transient steps at most 40 ps. Without a limit the 10 ps print step sets it; at ss_hot
# the 40 ps limit gave every trip point of the nominal die identical (to the 61 uV of a fine bisection) at
# 60% of the CPU time, and 100 ps moved two of them by one bisection step.
STEP_LIMIT = "40p"

# Every source is set with alter between comparisons, never with alterparam, because alterparam needs a
# reset, which parses the whole deck again and cost about a quarter of the bench's time. The values here
# are the ones at the start of a session; each bisection sets its own.
DUT = """
vsup vdd 0 {trim_vdd}
vl3 lvl3 0 0
vl2 lvl2 0 0
vl1 lvl1 0 0
vl0 lvl0 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

vinp srcp 0 0.5
vinn srcn 0 0.5
rinp srcp inp 100k
rinn srcn inn 100k
cdacp inp 0 7.8p
cdacn inn 0 7.8p

vck ck 0 pulse(0 {trim_vdd} {edge:.4g} 100p 100p {high:.4g} {period:.4g})
xbuf clk ck vdd 0 sg13g2_buf_4
xdut inp inn clk outp outn trim4 trim3 trim2 trim1 trim0 lvl3 lvl2 lvl1 lvl0 vdd 0 comparator_core
xloadp loadp outp vdd 0 sg13g2_inv_1
xloadn loadn outn vdd 0 sg13g2_inv_1
"""

PHASE = """alter @vck[pulse] = [ 0 {supply:g} {edge:.4g} 100p 100p {high:.4g} {period:.4g} ]
tran 10p {stop:.4g} 0 {step_limit}
let last = length(v(outp)) - 1
let d = v(outp)[last] - v(outn)[last]
if abs(d) gt {half}
set resolved = 1
if d gt 0
set positive = 1
end
else
echo SLOW {where} phase {stop:.4g}
end
destroy all
"""


def compare(temp, supply, where):
    """Control lines of one comparison, which leave its decision in $positive; where names it in the log.

    Each phase runs only while the ones before it left the comparison unresolved; the clock stays high
    CLOCK_TAIL past the phase's end."""
    del temp  # the session's temperature is set once for each bisection
    half = f"{supply / 2:g}"
    phases = [PHASE.format(supply=supply, edge=CLOCK_EDGE, high=stop + CLOCK_TAIL, period=2 * (stop + CLOCK_TAIL),
                           stop=stop, step_limit=STEP_LIMIT, half=half, where=where) for stop in STOPS]
    return ("set positive = 0\nset resolved = 0\n" + phases[0]
            + "".join(f"if $resolved eq 0\n{phase}end\n" for phase in phases[1:])
            + f"if $resolved eq 0\necho UNRESOLVED {where}\nquit\nend\n")


def bisection(tag, temp, supply, steps):
    """Control lines that find the trip point and echo it under tag."""
    return (f"* trip point {tag}\n"
            f"option temp = {temp}\n"
            f"set lo = {-WINDOW}\nset hi = {WINDOW}\n"
            f"repeat {steps}\n"
            "let mid = ($lo + $hi) / 2\nset midv = \"$&mid\"\n"
            "let source = 0.5 + $midv / 2\nalter vinp dc = $&source\n"
            "let source = 0.5 - $midv / 2\nalter vinn dc = $&source\n"
            + compare(temp, supply, f"{tag} at vid $midv") +
            "if $positive eq 1\nset hi = \"$midv\"\nelse\nset lo = \"$midv\"\nend\nend\n"
            f"let trip = ($lo + $hi) / 2\necho TRIM {tag} $&trip\n")


def set_supply(supply):
    return f"alter vsup dc = {supply:g}\n"


def set_code(bits, supply):
    return "".join(f"alter vt{k} dc = {bits[k] * supply:g}\n" for k in range(5))


def set_level(level, supply):
    return "".join(f"alter vl{k} dc = {supply if level > k + 1 else 0:g}\n" for k in range(4))


def session(steps):
    """One ngspice session: the control lines of its bisections, each a (tag, code, level, vdd, temp) tuple."""
    lines = ["set num_threads=1", "save outp outn"]
    for tag, code, level, supply, temp in steps:
        bits = [(code >> k) & 1 for k in range(5)]
        lines.append(set_supply(supply) + set_code(bits, supply) + set_level(level, supply)
                     + bisection(tag, temp, supply, FINE if tag in FINE_TAGS else COARSE))
    return ".control\n" + "\n\n".join(lines) + "\n.endc\n"


def characterisation():
    """Trip points at the middle and both end codes, at 1.2 V and 27 C, level 1."""
    return [(f"char{code}", code, 1, TRIM_VDD, TRIM_TEMP) for code in (16, 0, 31)]


def confirmation(candidates):
    """Trip points of the chosen code and its neighbours, at 1.2 V and 27 C, level 1."""
    return [(f"confirm{code}", code, 1, TRIM_VDD, TRIM_TEMP) for code in candidates]


def measurement(code, vdd, temp):
    """Trip points at the corner: the trimmed code at levels 1 and 5, and the range codes at level 1."""
    return [("level1", code, 1, vdd, temp), ("level5", code, 5, vdd, temp),
            ("code16", 16, 1, vdd, temp), ("code0", 0, 1, vdd, temp), ("code31", 31, 1, vdd, temp)]


def deck(header, netlist, core, stdcells, steps):
    # Shunt every node with 10 Gohm: the trim capacitors behind open switches float at DC, and at the
    # slow corners the operating point otherwise falls back to a transient start that can diverge.
    # Every session holds the same circuit, so each draws the same mismatch for the sample.
    return ("comparator trim search\n"
            f'.include "{header}"\n.include "{netlist}"\n.include "{stdcells}"\n.include "{core}"\n'
            ".options method=gear reltol=1e-4 rshunt=1e10\n"
            + DUT.format(trim_vdd=TRIM_VDD, edge=CLOCK_EDGE, high=STOPS[0] + CLOCK_TAIL,
                         period=2 * (STOPS[0] + CLOCK_TAIL)) + session(steps) + ".end\n")


def parse(text, steps):
    """Read the TRIM lines of one session's log into {tag: trip point}; fail on an unresolved comparison,
    on anything missing or garbled, and on a trip point at the edge of the search window."""
    tags = [step[0] for step in steps]
    found = {}
    for line in text.splitlines():
        if line.startswith("UNRESOLVED "):
            raise ValueError(f"comparison {line.split(None, 1)[1]} unresolved: neither comparator output rose "
                             f"within {(STOPS[-1] - CLOCK_EDGE) * 1e9:.3g} ns of the clock edge")
        if not line.startswith("TRIM "):
            continue
        parts = line.split()
        if len(parts) != 3 or parts[1] not in tags:
            raise ValueError(f"garbled trim line: {line!r}")
        try:
            found[parts[1]] = float(parts[2])
        except ValueError:
            raise ValueError(f"garbled trim value: {line!r}") from None
    missing = [tag for tag in tags if tag not in found]
    if missing:
        raise ValueError("ngspice output lacks " + ", ".join(missing))
    for tag in tags:
        count = FINE if tag in FINE_TAGS else COARSE
        if abs(found[tag]) > WINDOW - 2 * WINDOW / 2**count:
            raise ValueError(f"{tag} lies at the edge of the +-{WINDOW * 1e3:.0f} mV search window")
    return found


def retried(text):
    """The number of comparisons that were run again with a longer phase."""
    return sum(1 for line in text.splitlines() if line.startswith("SLOW "))


def comparator_parameters(found):
    """The model's comparator at 1.2 V and 27 C from the characterisation: offset at code 16 and the step."""
    return {"offset16_mv": found["char16"] * 1e3,
            "trim_step_mv": (found["char31"] - found["char0"]) * 1e3 / (CODES - 1)}


def candidates(code):
    """The chosen code and one on each side, inside the range."""
    return [c for c in (code - 1, code, code + 1) if 0 <= c < CODES]


def best(found, codes):
    """The confirmed code whose trip point lies closest to zero; the lower code on a tie."""
    return min(codes, key=lambda code: (abs(found[f"confirm{code}"]), code))


def figures(characterised, confirmed, measured, code, predicted):
    """Bench figures from the trip points (volts) of the three sessions."""
    worse = max(abs(measured["level1"]), abs(measured["level5"]))
    return {
        "offset_lsb": worse / LSB,
        "offset_raw_mv": characterised["char16"] * 1e3,
        "code": code,
        "range_mv": min(abs(measured["code0"] - measured["code16"]),
                        abs(measured["code31"] - measured["code16"])) * 1e3,
        "offset_level1_mv": measured["level1"] * 1e3,
        "offset_level5_mv": measured["level5"] * 1e3,
        "model_miss_mv": max(abs(confirmed[f"confirm{c}"] * 1e3 - predicted[c]) for c in predicted),
    }


def run_session(name, steps, paths, folder, env):
    """Write and run one session's deck; return its trip points."""
    path = os.path.join(folder, f"trim_{name}.sp")
    with open(path, "w") as f:
        f.write(deck(*paths, steps))
    run = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                         env=dict(env, PDK="ihp-sg13g2"))
    log = os.path.join(folder, f"trim_{name}.log")
    with open(log, "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ValueError(f"ngspice failed with code {run.returncode} in the {name} session, see {log}")
    print(f"trim: {name}: {retried(run.stdout)} comparison phases ended unresolved and were run again longer",
          flush=True)
    return parse(run.stdout, steps)


def step_key(step):
    """What decides a bisection's result: code, level, supply, temperature and number of steps."""
    _, code, level, supply, temp = step
    return code, level, float(supply), float(temp), FINE if step[0] in FINE_TAGS else COARSE


def run_steps(name, steps, known, paths, folder, env):
    """Trip points of the steps by tag. A step with the key of one already run takes that trip point from
    known (key to trip point): every session holds the same circuit and mismatch, so running it again
    would repeat the same bisection."""
    todo = [step for step in steps if step_key(step) not in known]
    found = run_session(name, todo, paths, folder, env) if todo else {}
    for step in todo:
        known[step_key(step)] = found[step[0]]
    print(f"trim: {name}: {len(steps) - len(todo)} of {len(steps)} trip points taken from earlier sessions",
          flush=True)
    return {step[0]: known[step_key(step)] for step in steps}


def procedure(paths, folder, env, vdd, temp):
    """The trim procedure on one sample: characterise, search on the model, confirm, measure at the corner."""
    known = {}

    # Characterise on transistors at 1.2 V and 27 C
    characterised = run_steps("characterise", characterisation(), known, paths, folder, env)
    comparator = comparator_parameters(characterised)
    print(f"trim: offset at code 16 {comparator['offset16_mv']:.3f} mV, step {comparator['trim_step_mv']:.3f} mV",
          flush=True)

    # Search the code on the model
    code = trim_search.search(comparator, os.path.join(folder, "search"))
    predicted = {c: trim_search.offset_mv(comparator, c) for c in candidates(code)}
    print(f"trim: the model chose code {code}", flush=True)

    # Confirm it and its neighbours on transistors, keep the best
    confirmed = run_steps("confirm", confirmation(candidates(code)), known, paths, folder, env)
    chosen = best(confirmed, candidates(code))

    # Measure at the corner
    measured = run_steps("measure", measurement(chosen, vdd, temp), known, paths, folder, env)
    return figures(characterised, confirmed, measured, chosen, predicted)


def main():
    env = os.environ
    try:
        folder, header, netlist = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    except KeyError as missing:
        sys.exit(f"trim: environment variable {missing} is not set")
    core = os.path.join(ROOT, "design", "spice", "comparator_core.spice")
    stdcells = os.path.join(env.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                            "spice", "sg13g2_stdcell.spice")
    print(f"trim: corner {env.get('SIGNOFF_CORNER', '?')}, seed {env.get('SIGNOFF_SEED', '?')}", flush=True)
    try:
        found = procedure((header, netlist, core, stdcells), folder, env, vdd, temp)
    except (ValueError, trim_search.SearchError) as error:
        sys.exit(f"trim: {error}")
    for name, value in found.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
