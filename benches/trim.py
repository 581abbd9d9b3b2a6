#!/usr/bin/env python3
"""Comparator trim"""
import os
import re
import subprocess
import sys

LSB = 1.953125e-3
WINDOW = 0.125
STEPS = 12
TRIM_TEMP = 27
TRIM_VDD = 1.2
KEYS = ("sar", "trip_low", "trip_high", "code", "level1", "level5", "code16", "code0", "code31")

# Comparison phase
# Each comparison is read 1.9 ns after the clock edge. One in which neither output has risen by then
# would count as a negative decision, so it is run again with the phase doubled, at most RETRIES times,
# and the run stops if it is still unresolved.
CLOCK_EDGE = 0.3e-9
DECISION_TIME = 1.9e-9
CLOCK_TAIL = 0.8e-9
RETRIES = 2
STOPS = tuple(CLOCK_EDGE + DECISION_TIME * 2**retry for retry in range(RETRIES + 1))

DUT = """
.param vsup={trim_vdd}
.param vid=0
.param t4=0
.param t3=0
.param t2=0
.param t1=0
.param t0=0
.param l3=0
.param l2=0
.param l1=0
.param l0=0
.param thigh=3n

vsup vdd 0 {{vsup}}
vl3 lvl3 0 {{l3*vsup}}
vl2 lvl2 0 {{l2*vsup}}
vl1 lvl1 0 {{l1*vsup}}
vl0 lvl0 0 {{l0*vsup}}
vt4 trim4 0 {{t4*vsup}}
vt3 trim3 0 {{t3*vsup}}
vt2 trim2 0 {{t2*vsup}}
vt1 trim1 0 {{t1*vsup}}
vt0 trim0 0 {{t0*vsup}}

vinp srcp 0 {{0.5+vid/2}}
vinn srcn 0 {{0.5-vid/2}}
rinp srcp inp 100k
rinn srcn inn 100k
cdacp inp 0 7.8p
cdacn inn 0 7.8p

vck ck 0 pulse(0 {{vsup}} 0.3n 100p 100p {{thigh}} {{2*thigh}})
xbuf clk ck vdd 0 sg13g2_buf_4
xdut inp inn clk outp outn trim4 trim3 trim2 trim1 trim0 lvl3 lvl2 lvl1 lvl0 vdd 0 comparator_core
xloadp loadp outp vdd 0 sg13g2_inv_1
xloadn loadn outn vdd 0 sg13g2_inv_1
"""

COMPARE = """set positive = 0
set resolved = 0
foreach stop {stops}
if $resolved eq 0
let high = $stop + {tail}
set highv = "$&high"
alterparam thigh = $highv
reset
option temp = {temp}
tran 10p $stop
let last = length(v(outp)) - 1
let d = v(outp)[last] - v(outn)[last]
if abs(d) gt {half}
set resolved = 1
if d gt 0
set positive = 1
end
else
echo SLOW {where} phase $stop
end
destroy all
end
end
if $resolved eq 0
echo UNRESOLVED {where}
quit
end
"""


def compare(temp, supply, where):
    """Control lines of one comparison, which leave its decision in $positive; where names it in the log."""
    stops = " ".join(f"{stop:.4g}" for stop in STOPS)
    return COMPARE.format(stops=stops, tail=f"{CLOCK_TAIL:.4g}", temp=temp, half=f"{supply / 2:g}", where=where)


def bisection(tag, temp, supply):
    """Control lines that find the trip point and echo it under tag."""
    return (f"* trip point {tag}\n"
            f"set lo = {-WINDOW}\nset hi = {WINDOW}\n"
            f"repeat {STEPS}\n"
            "let mid = ($lo + $hi) / 2\nset midv = \"$&mid\"\nalterparam vid = $midv\n"
            + compare(temp, supply, f"{tag} at vid $midv") +
            "if $positive eq 1\nset hi = \"$midv\"\nelse\nset lo = \"$midv\"\nend\nend\n"
            f"let trip = ($lo + $hi) / 2\necho TRIM {tag} $&trip\n")


def set_code(bits):
    return "".join(f"alterparam t{k} = {bits[k]}\n" for k in range(5))


def set_level(level):
    return "".join(f"alterparam l{k} = {1 if level > k + 1 else 0}\n" for k in range(4))


def control(vdd, temp):
    """The whole procedure as one ngspice session, so every step sees the same mismatch."""
    lines = ["set num_threads=1", "save outp outn"]

    # search the code at 1.2 V and 27 C, level 1
    # Results live in shell variables, because destroy all drops the vectors of each run.
    lines.append(set_level(1) + "alterparam vid = 0")
    for k in range(4, -1, -1):
        lines.append(f"alterparam t{k} = 1\n" + compare(TRIM_TEMP, TRIM_VDD, f"sar bit {k} at vid 0")
                     + f"if $positive eq 1\nset c{k} = 1\nelse\nset c{k} = 0\nalterparam t{k} = 0\nend")
    lines.append("let sar = 16 * $c4 + 8 * $c3 + 4 * $c2 + 2 * $c1 + $c0\necho TRIM sar $&sar")

    # take the next code up by ripple carry, keep the code at 31
    carry = ["let carry = 1"]
    for k in range(5):
        carry.append(f"let n{k} = $c{k} + carry - 2 * $c{k} * carry\nlet carry = $c{k} * carry")
    for k in range(5):
        carry.append(f"let n{k} = n{k} * (1 - carry) + $c{k} * carry\nset n{k} = \"$&n{k}\"")
    lines.append("\n".join(carry))

    # keep whichever of the two codes lies closer to zero offset
    lines.append("".join(f"alterparam t{k} = $c{k}\n" for k in range(5)) + bisection("trip_low", TRIM_TEMP, TRIM_VDD)
                 + "set low = \"$&trip\"")
    lines.append("".join(f"alterparam t{k} = $n{k}\n" for k in range(5)) + bisection("trip_high", TRIM_TEMP, TRIM_VDD)
                 + "set high = \"$&trip\"")
    lines.append("let pick = abs($high) lt abs($low)\n"
                 + "".join(f"let f{k} = pick * $n{k} + (1 - pick) * $c{k}\nset f{k} = \"$&f{k}\"\n" for k in range(5))
                 + "let code = 16 * $f4 + 8 * $f3 + 4 * $f2 + 2 * $f1 + $f0\necho TRIM code $&code")

    # measure at the corner
    lines.append(f"alterparam vsup = {vdd}")
    lines.append("".join(f"alterparam t{k} = $f{k}\n" for k in range(5)) + set_level(1) + bisection("level1", temp, vdd))
    lines.append(set_level(5) + bisection("level5", temp, vdd))
    for code in (16, 0, 31):
        bits = [(code >> k) & 1 for k in range(5)]
        lines.append(set_code(bits) + set_level(1) + bisection(f"code{code}", temp, vdd))
    return ".control\n" + "\n\n".join(lines) + "\n.endc\n"


def deck(header, netlist, core, stdcells, vdd, temp):
    # Shunt every node with 10 Gohm: the trim capacitors behind open switches float at DC, and at the
    # slow corners the operating point otherwise falls back to a transient start that can diverge.
    return ("comparator trim search\n"
            f'.include "{header}"\n.include "{netlist}"\n.include "{stdcells}"\n.include "{core}"\n'
            ".options method=gear reltol=1e-4 rshunt=1e10\n"
            + DUT.format(trim_vdd=TRIM_VDD) + control(vdd, temp) + ".end\n")


def parse(text):
    """Read the TRIM lines of an ngspice log into a dict; fail on an unresolved comparison or on anything
    missing or garbled."""
    found = {}
    for line in text.splitlines():
        if line.startswith("UNRESOLVED "):
            raise ValueError(f"comparison {line.split(None, 1)[1]} unresolved: neither comparator output rose "
                             f"within {(STOPS[-1] - CLOCK_EDGE) * 1e9:.3g} ns of the clock edge")
        if not line.startswith("TRIM "):
            continue
        parts = line.split()
        if len(parts) != 3 or parts[1] not in KEYS:
            raise ValueError(f"garbled trim line: {line!r}")
        try:
            found[parts[1]] = float(parts[2])
        except ValueError:
            raise ValueError(f"garbled trim value: {line!r}") from None
    missing = [k for k in KEYS if k not in found]
    if missing:
        raise ValueError("ngspice output lacks " + ", ".join(missing))
    for key in KEYS[1:]:
        if key != "code" and abs(found[key]) > WINDOW - 2 * WINDOW / 2**STEPS:
            raise ValueError(f"{key} lies at the edge of the +-{WINDOW * 1e3:.0f} mV search window")
    return found


def retried(text):
    """The number of comparisons that were run again with a longer phase."""
    return sum(1 for line in text.splitlines() if line.startswith("SLOW "))


def figures(found):
    """Bench figures from the trip points (volts) of one run."""
    worse = max(abs(found["level1"]), abs(found["level5"]))
    return {
        "offset_lsb": worse / LSB,
        "offset_raw_mv": found["code16"] * 1e3,
        "code": int(round(found["code"])),
        "range_mv": min(abs(found["code0"] - found["code16"]), abs(found["code31"] - found["code16"])) * 1e3,
        "offset_level1_mv": found["level1"] * 1e3,
        "offset_level5_mv": found["level5"] * 1e3,
    }


def main():
    env = os.environ
    try:
        folder, header, netlist = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    except KeyError as missing:
        sys.exit(f"trim: environment variable {missing} is not set")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    core = os.path.join(root, "design", "spice", "comparator_core.spice")
    stdcells = os.path.join(env.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                            "spice", "sg13g2_stdcell.spice")

    # write and run the deck
    path = os.path.join(folder, "trim.sp")
    with open(path, "w") as f:
        f.write(deck(header, netlist, core, stdcells, vdd, temp))
    print(f"trim: corner {env.get('SIGNOFF_CORNER', '?')}, seed {env.get('SIGNOFF_SEED', '?')}, running ngspice",
          flush=True)
    run = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                         env=dict(env, PDK="ihp-sg13g2"))
    with open(os.path.join(folder, "trim.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"trim: ngspice failed with code {run.returncode}, see {folder}/trim.log")

    # report
    try:
        found = parse(run.stdout)
    except ValueError as error:
        sys.exit(f"trim: {error}")
    print(f"trim: {retried(run.stdout)} comparison phases ended unresolved and were run again longer")
    for name, value in figures(found).items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
