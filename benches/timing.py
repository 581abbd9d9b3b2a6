#!/usr/bin/env python3
"""Conversion time with the level held"""

import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import adc, run  # noqa: E402
from measure.timing import conversion_timing  # noqa: E402
from measure.waves import WaveError, crossings, read_wrdata, value_at  # noqa: E402

DECK = ROOT / "benches" / "timing.sp"
CONFIGURATION = ROOT / "signoff" / "bresar.toml"
WAVE = "timing_wave.txt"
ENABLE_TIME = 450e-9
LEVELS = range(1, 6)

# The deck's nets between the analog part and the sequencer, under the names of the macro's inner nets
RENAMED = {"v(deoc)": "v(xadc.deoc)", "v(cmp_p)": "v(xadc.cmp_p)", "v(cmp_n)": "v(xadc.cmp_n)"}

# Window conditions, in ns
WINDOW = 70.0
MARGIN = 1.0
TYPICAL_MARGIN = 10.0
RATIO = 1.2
FLATNESS = 2.0
SLOW_CORNERS = ("ss_cold", "ss_hot")
OTHER_CORNERS = ("tt", "ff_cold", "ff_hot")
CODES = ("fast", "slow")


def figures(found, codes):
    """The bench's figures from the two timed conversions, fast code first, and the code each one gave."""
    if len(found) != 2 or len(codes) != 2:
        raise WaveError(f"the run holds {len(found)} timed conversions, not 2")
    fast, slow = found
    return {
        "t_fast_ns": fast.conversion * 1e9,
        "t_slow_ns": slow.conversion * 1e9,
        "td_ns": max(fast.delay, slow.delay) * 1e9,
        "cycle_ns": max(fast.cycle, slow.cycle) * 1e9,
        "sum_fast_ns": (fast.conversion + fast.delay) * 1e9,
        "sum_slow_ns": (slow.conversion + slow.delay) * 1e9,
        "code_fast": codes[0],
        "code_slow": codes[1],
    }


def codes_after(wave, found, vdd):
    """The output code registered at the rising ck_sam edge that ends each timed conversion."""
    time, half = wave["time"], vdd / 2
    rises = crossings(time, wave["v(ck_sam)"], half, rising=True)
    result = []
    for one in found:
        later = rises[rises > one.start]
        when = later[0] + adc.OUTPUT_DELAY
        if when > time[-1]:
            raise WaveError(f"the run ends before the code of the conversion from {one.start * 1e9:.1f} ns is out")
        result.append(sum(int(value_at(time, wave[f"v(dout{bit})"], when) > half) << bit for bit in range(adc.BITS)))
    return result


def measure(wave, vdd):
    """The bench's figures from the deck's waveform table."""
    wave = {RENAMED.get(name, name): values for name, values in wave.items()}
    found = conversion_timing(wave, vdd, ENABLE_TIME)
    return figures(found, codes_after(wave, found, vdd))


def held_level(text):
    """The level of a run, from SIGNOFF_LEVEL."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise WaveError(f"SIGNOFF_LEVEL is {text!r}; run the bench with --at level=N, N from 1 to 5") from None
    if value not in LEVELS:
        raise WaveError(f"SIGNOFF_LEVEL is {text!r}, not a level from 1 to 5")
    return int(value)


def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    deck_text = DECK.read_text()

    # Find the level and the registers to check
    try:
        level = held_level(os.environ.get("SIGNOFF_LEVEL"))
        if not re.search(r"(?im)^\.param\s+level\s*=", Path(header).read_text()):
            raise WaveError(f"{header} sets no level parameter")
        registers = run.logic_registers(DECK, deck_text, path=("xcontrol",))
    except (OSError, WaveError) as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    print(f"timing: checking {len(registers)} register outputs against their clock edges", flush=True)

    # Simulate
    print(f"timing: simulating the fast and the slow code at {corner}, level {level}", flush=True)
    try:
        body = run.save_also(deck_text.split("\n", 1)[1], adc.saved_vectors(registers), WAVE, DECK)
        cpu = run.run_deck(folder, "timing_run", f"bresar conversion time at {corner}, level {level}", body)
    except (OSError, WaveError) as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    print(f"timing: ngspice used {cpu:.0f} CPU seconds", flush=True)

    # Measure
    try:
        wave = read_wrdata(folder / WAVE)
        adc.check_registers(wave, registers, vdd)
        values = measure(wave, vdd)
    except WaveError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


def configuration(name, source=CONFIGURATION):
    """A scratch configuration that holds the cells of the sign-off configuration and the timing bench alone."""
    return run.scratch_configuration(name, "timing", "python3 benches/timing.py", source)


def read_run(path):
    """The figures that one run printed, or None when any of them is missing or garbled."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError:
        return None
    values = {}
    for name, number in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        try:
            values[name] = float(number)
        except ValueError:
            return None
    expected = ("t_fast_ns", "t_slow_ns", "td_ns", "cycle_ns", "sum_fast_ns", "sum_slow_ns", "code_fast", "code_slow")
    if not all(name in values and math.isfinite(values[name]) for name in expected):
        return None
    return values


def _both(results, corner, level, kind):
    """The figure of kind "t" or "sum" of both codes in one run, or None when the run is missing."""
    run = results.get((corner, level))
    return None if run is None else [run[f"{kind}_{code}_ns"] for code in CODES]


def _row(name, corner, values, pick, limit, holds):
    value = None if values is None else pick(values)
    return name, corner, value, limit, None if value is None else holds(value)


def conditions(results):
    """(condition, corner, value, limit, met) of each window condition. value and met are None where a run
    is missing."""
    rows = []
    for corner in SLOW_CORNERS:
        low, high = _both(results, corner, 1, "t"), _both(results, corner, 5, "t")
        ratios = None if low is None or high is None else [one / five for one, five in zip(low, high)]
        rows += [
            _row("T(3) + Td, smaller of the two codes", corner, _both(results, corner, 3, "sum"), min,
                 f"more than {WINDOW + MARGIN:g} ns", lambda value: value > WINDOW + MARGIN),
            _row("T(5) + Td, larger of the two codes", corner, _both(results, corner, 5, "sum"), max,
                 f"less than {WINDOW - MARGIN:g} ns", lambda value: value < WINDOW - MARGIN),
            _row("T(1)/T(5), smaller of the two codes", corner, ratios, min,
                 f"at least {RATIO:g}", lambda value: value >= RATIO),
        ]
    cold, hot = (_both(results, corner, 4, "sum") for corner in SLOW_CORNERS)
    changes = None if cold is None or hot is None else [abs(a - b) for a, b in zip(cold, hot)]
    rows.append(_row("larger change of T(4) + Td from -40 C to 105 C", ", ".join(SLOW_CORNERS), changes, max,
                     f"at most {FLATNESS:g} ns", lambda value: value <= FLATNESS))
    for corner in OTHER_CORNERS:
        rows.append(_row("T(1) + Td, larger of the two codes", corner, _both(results, corner, 1, "sum"), max,
                         f"less than {WINDOW - TYPICAL_MARGIN:g} ns", lambda value: value < WINDOW - TYPICAL_MARGIN))
    return rows


def table(results, runs):
    """The sweep's table in Markdown. runs lists every planned (corner, level), in order."""
    lines = ["| Corner | Level | T fast (ns) | T slow (ns) | Td (ns) | Cycle (ns) | T + Td fast (ns) "
             "| T + Td slow (ns) | Code fast | Code slow |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, level in runs:
        run = results.get((corner, level))
        if run is None:
            lines.append(f"| {corner} | {level} | failed |  |  |  |  |  |  |  |")
            continue
        cells = [f"{run[name]:.2f}" for name in ("t_fast_ns", "t_slow_ns", "td_ns", "cycle_ns", "sum_fast_ns",
                                                 "sum_slow_ns")]
        cells += [f"{run[name]:.0f}" for name in ("code_fast", "code_slow")]
        lines.append(f"| {corner} | {level} | " + " | ".join(cells) + " |")
    lines += ["", "| Condition | Corner | Value | Limit | Status |", "|---|---|---|---|---|"]
    for name, corner, value, limit, met in conditions(results):
        shown = "" if value is None else f"{value:.3f}" if "/" in name else f"{value:.2f} ns"
        status = "not measured" if met is None else "met" if met else "missed"
        lines.append(f"| {name} | {corner} | {shown} | {limit} | {status} |")
    return "\n".join(lines) + "\n"


def run_name(folder):
    """(corner, level) from a run folder named CORNER_levelN."""
    match = re.fullmatch(r"(\w+?)_level([1-5])", Path(folder).name)
    if not match:
        raise WaveError(f"{folder} is not named CORNER_levelN")
    return match[1], int(match[2])


def tabulate(out, folders):
    runs = [run_name(folder) for folder in folders]
    results = {}
    for folder, run in zip(folders, runs):
        values = read_run(Path(folder) / "command.log")
        print(f"timing: {run[0]} level {run[1]}: {'read' if values else 'no figures'}", flush=True)
        if values:
            results[run] = values
    text = table(results, runs)
    Path(out).write_text(text)
    print(text, end="")
    missing = len(runs) - len(results)
    if missing:
        print(f"timing: {missing} of {len(runs)} runs printed no figures", file=sys.stderr)
        return 1
    return 0


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command")
    writer = commands.add_parser("config", help="write a scratch configuration that runs this bench")
    writer.add_argument("name")
    writer.add_argument("out")
    collector = commands.add_parser("table", help="tabulate the runs' figures")
    collector.add_argument("out")
    collector.add_argument("folders", nargs="+")
    options = parser.parse_args(arguments)
    try:
        if options.command == "config":
            Path(options.out).write_text(configuration(options.name))
            print(f"timing: wrote {options.out}", flush=True)
            return 0
        if options.command == "table":
            return tabulate(options.out, options.folders)
    except (OSError, WaveError, tomllib.TOMLDecodeError) as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    return bench()


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
