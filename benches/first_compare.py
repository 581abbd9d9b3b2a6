#!/usr/bin/env python3
"""First comparison on a fast ramp: the decision is taken on the held sample"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import adc, run  # noqa: E402
from measure.waves import WaveError, crossings, read_wrdata, value_at  # noqa: E402

DECK = ROOT / "benches" / "first_compare.sp"
CONFIGURATION = ROOT / "signoff" / "bresar.toml"
WAVE = "first_wave.txt"
ENABLE_TIME = 450e-9
TOP_P, TOP_N = "v(xadc.xanalog.topp)", "v(xadc.xanalog.topn)"


def first_decision(wave, vdd, vref):
    """Figures of the first decision of conversion 1: when the comparator clock rises after the sampling
    edge, how far the top-plate difference moves until an output rises, and the code."""
    time, half, lsb = wave["time"], vdd / 2, 2 * vref / 2**adc.BITS
    for name in ("v(ck_sam)", "v(xadc.cmp_clk)", "v(xadc.cmp_p)", "v(xadc.cmp_n)", TOP_P, TOP_N):
        if name not in wave:
            raise WaveError(f"the run saved no {name}")
    falls = crossings(time, wave["v(ck_sam)"], half, rising=False)
    falls = falls[falls > ENABLE_TIME]
    if not len(falls):
        raise WaveError("ck_sam never falls after en rises")
    sample = falls[0]
    clocks = crossings(time, wave["v(xadc.cmp_clk)"], half, rising=True)
    clocks = clocks[clocks > sample]
    if not len(clocks):
        raise WaveError("the comparator clock never rises after the sampling edge")
    start = clocks[0]
    outputs = []
    for name, decision in (("v(xadc.cmp_p)", 1), ("v(xadc.cmp_n)", 0)):
        rises = crossings(time, wave[name], half, rising=True)
        rises = rises[rises > start]
        if len(rises):
            outputs.append((rises[0], decision))
    if not outputs:
        raise WaveError("neither comparator output rises after the first comparator clock")
    decided, decision = min(outputs)
    difference = wave[TOP_P] - wave[TOP_N]
    held_start, held_decided = value_at(time, difference, start), value_at(time, difference, decided)
    ends = crossings(time, wave["v(ck_sam)"], half, rising=True)
    ends = ends[ends > sample]
    if not len(ends) or ends[0] + adc.OUTPUT_DELAY > time[-1]:
        raise WaveError("the run ends before the code of conversion 1 is out")
    code = sum(int(value_at(time, wave[f"v(dout{bit})"], ends[0] + adc.OUTPUT_DELAY) > half) << bit
               for bit in range(adc.BITS))
    return {
        "start_ns": (start - sample) * 1e9,
        "decision_ns": (decided - start) * 1e9,
        "held_mv": held_start * 1e3,
        "drift_lsb": abs(held_decided - held_start) / lsb,
        "agrees": int(decision == int(held_decided > 0)),
        "code": code,
        "held_code": int(np.floor(held_start / lsb + 2**(adc.BITS - 1))),
    }


def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    deck_text = DECK.read_text()
    try:
        registers, latches, body = run.converter_run(DECK, deck_text, corner, WAVE)
        print(f"first_compare: simulating conversion 1 on a fast ramp at {corner}", flush=True)
        cpu = run.run_deck(folder, "first_run", f"bresar first comparison at {corner}", body)
        print(f"first_compare: ngspice used {cpu:.0f} CPU seconds", flush=True)
        wave = read_wrdata(folder / WAVE)
        adc.check_registers(wave, registers, vdd)
        adc.check_latches(wave, latches, vdd)
        values = first_decision(wave, vdd, vref)
    except (OSError, WaveError) as error:
        print(f"first_compare: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command")
    writer = commands.add_parser("config", help="write a scratch configuration that runs this bench")
    writer.add_argument("name")
    writer.add_argument("out")
    options = parser.parse_args(arguments)
    if options.command == "config":
        try:
            text = run.scratch_configuration(options.name, "first_compare", "python3 benches/first_compare.py",
                                             CONFIGURATION, minutes=30)
        except (OSError, WaveError) as error:
            print(f"first_compare: {error}", file=sys.stderr)
            return 1
        Path(options.out).write_text(text)
        return 0
    return bench()


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
