#!/usr/bin/env python3
"""Whole-converter bench: runs benches/adc.sp at the corner that signoff sets, then prints its figures."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import adc  # noqa: E402
from measure.waves import WaveError, read_wrdata  # noqa: E402

DECK = ROOT / "benches" / "adc.sp"
LOGIC = ROOT / "build" / "logic" / "sar_control.spice"
ENABLE_TIME = 450e-9


def stimulus(deck_text, vref):
    """The differential input of each conversion, from the deck's code parameters."""
    codes = {int(number): int(value) for number, value in re.findall(r"\bcode(\d+)=(\d+)", deck_text)}
    if sorted(codes) != list(range(1, adc.CONVERSIONS + 1)):
        raise WaveError(f"{DECK} does not set code1 to code{adc.CONVERSIONS}")
    lsb = 2 * vref / 2**adc.BITS
    return [(codes[number] - 511.63) * lsb for number in range(1, adc.CONVERSIONS + 1)]


def logic_registers(deck_text):
    """The registers of the logic, from the deck, the subcircuits that it includes and the logic netlist."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" \
        / "sg13g2_stdcell.spice"
    paths = [DECK.parent / name.strip("'\"") for name in re.findall(r"(?im)^\.include\s+(\S+)", deck_text)]
    if not LOGIC.exists():
        raise WaveError(f"no logic netlist at {LOGIC}; run make logic")
    texts = [deck_text] + [path.read_text() for path in paths + [LOGIC]]
    return adc.registers("\n".join(texts), library.read_text())


def save_also(body, names):
    """Add the vectors to the deck's save line and to its wrdata line of adc_wave.txt."""
    for pattern in (r"(?m)^save\s.*$", r"(?m)^wrdata\s+adc_wave\.txt\s.*$"):
        lines = list(re.finditer(pattern, body))
        if len(lines) != 1:
            raise WaveError(f"{DECK} holds {len(lines)} lines that match {pattern!r}, not one")
        line = lines[0]
        present = {word.lower() for word in line[0].split()}
        added = "".join(f" {name}" for name in names if name not in present)
        body = body[:line.end()] + added + body[line.end():]
    return body


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    deck_text = DECK.read_text()

    # Find the registers to check
    try:
        registers = logic_registers(deck_text)
    except (OSError, WaveError) as error:
        print(f"adc: {error}", file=sys.stderr)
        return 1
    print(f"adc: checking {len(registers)} register outputs against their clock edges", flush=True)

    # Write the run deck
    body = deck_text.split("\n", 1)[1]
    body = re.sub(r"(?m)^\.include \.\./", f".include {ROOT}/", body)
    try:
        body = save_also(body, adc.saved_vectors(registers))
    except WaveError as error:
        print(f"adc: {error}", file=sys.stderr)
        return 1
    run = folder / "adc_run.sp"
    run.write_text(f"bresar whole converter at {os.environ.get('SIGNOFF_CORNER', '?')}\n"
                   f".include {header}\n.include {netlist}\n{body}\n.end\n")

    # Simulate
    print(f"adc: simulating {adc.CONVERSIONS} conversions at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)
    log = folder / "adc_run.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", run.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"adc: ngspice used {cpu:.0f} CPU seconds", flush=True)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", text):
        print(f"adc: ngspice failed, see {log}", file=sys.stderr)
        return 1
    match = re.search(r"(?m)^supply_avg\s*=\s*(\S+)", text)
    if not match:
        print(f"adc: no supply_avg in {log}", file=sys.stderr)
        return 1

    # Measure
    try:
        wave = read_wrdata(folder / "adc_wave.txt")
        adc.check_registers(wave, registers, vdd)
        found = adc.conversions(wave, vdd, vref, stimulus(deck_text, vref), ENABLE_TIME)
    except WaveError as error:
        print(f"adc: {error}", file=sys.stderr)
        return 1
    for one in found:
        print(f"conversion {one.number:2d}  level {one.level}  decisions {one.decisions:2d}  code {one.code:4d}  ideal {one.ideal:4d}")
    values = adc.figures(found, -float(match[1]))
    values["cpu_s_per_conversion"] = cpu / adc.CONVERSIONS
    values["cpu_s"] = cpu
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
