#!/usr/bin/env python3
"""Whole converter on a moving input: the adc bench's deck and step setting, with its input steps replaced
by a near-Nyquist sine at -0.5 dBFS, for twelve conversions (outside CI)"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import adc, run  # noqa: E402
from measure.waves import WaveError, crossings, read_wrdata  # noqa: E402

DECK = ROOT / "benches" / "adc.sp"
CONFIGURATION = ROOT / "signoff" / "bresar.toml"
WAVE = "moving_wave.txt"
ENABLE_TIME = 450e-9
CONVERSIONS = 12

# The differential input is a sine of 0.944 V amplitude (-0.5 dBFS of the 1 V full scale) at 31/64 of
# the 10 MHz sampling rate, so it moves by up to 29 mV/ns (15 LSB/ns) through every sampling, conversion
# and clock edge, the pump start-up included
AMPLITUDE = 0.944
FREQUENCY = 10e6 * 31 / 64
# Conversion 12 ends at the rising ck_sam edge at 1700 ns, and its code is out 5 ns later
STOP = "1710n"

# The held sample is the input at an instant near the falling ck_sam edge: later by the switch's
# turn-off, earlier by the plates' lag behind the input while they track (about 2 ns at the slow
# corners). The instant is found by fitting, over this range about the edge
APERTURE_STEP = 0.05e-9
APERTURE_RANGE = 4e-9


def sine_at(time):
    """The differential input at a time."""
    return AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * np.asarray(time))


def moving_deck(deck_text):
    """The adc bench's deck with its input steps replaced by the sine, run through twelve conversions; every
    other line, the step setting among them, stays as it is."""
    for side, sign in (("p", 1), ("n", -1)):
        pattern = rf"(?m)^vinput_{side} input_{side} 0 pwl\n(?:\+.*\n)+"
        source = f"vinput_{side} input_{side} 0 sin(0.5 {sign * AMPLITUDE / 2:g} {FREQUENCY:.8g})\n"
        deck_text, count = re.subn(pattern, source, deck_text)
        if count != 1:
            raise WaveError(f"{DECK} holds {count} stepped sources of input_{side}, not one")
    deck_text, count = re.subn(r"(?m)^(tran\s+\S+\s+)\S+(\s+0\s+\S+\s*)$", rf"\g<1>{STOP}\g<2>", deck_text)
    if count != 1:
        raise WaveError(f"{DECK} holds {count} tran lines with a maximum step, not one")
    # The supply average is the adc bench's, over conversions that this run does not reach
    deck_text, count = re.subn(r"(?m)^meas tran supply_avg .*\n", "", deck_text)
    if count != 1:
        raise WaveError(f"{DECK} holds {count} supply_avg lines, not one")
    deck_text, count = re.subn(r"(?m)^wrdata adc_wave\.txt ", f"wrdata {WAVE} ", deck_text)
    if count != 1:
        raise WaveError(f"{DECK} holds {count} wrdata lines of adc_wave.txt, not one")
    return deck_text


def sampling_edges(wave, vdd):
    """The falling ck_sam edges after en rises, one a conversion."""
    falls = crossings(wave["time"], wave["v(ck_sam)"], vdd / 2, rising=False)
    falls = falls[falls > ENABLE_TIME][:CONVERSIONS]
    if len(falls) < CONVERSIONS:
        raise WaveError(f"the run holds {len(falls)} sampling edges after en rises, not {CONVERSIONS}")
    return falls


def code_errors(codes, edges, vref, delay):
    """Each code less the ideal code of the input at its sampling edge plus the delay."""
    return [code - adc.ideal_code(float(sine_at(edge + delay)), vref) for code, edge in zip(codes, edges)]


def aperture_fit(codes, edges, vref):
    """(delay, largest code error): the delay from the sampling edge (negative when before it), on a grid,
    at which the codes lie closest to the sine in their largest error; the earlier delay on a tie."""
    if len(codes) != len(edges) or len(codes) < 2:
        raise WaveError(f"{len(codes)} codes and {len(edges)} sampling edges to fit, at least two of each needed")
    best = None
    for delay in np.arange(-APERTURE_RANGE, APERTURE_RANGE + APERTURE_STEP / 2, APERTURE_STEP):
        worst = max(abs(error) for error in code_errors(codes, edges, vref, delay))
        if best is None or worst < best[1]:
            best = (float(delay), worst)
    return best


def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        deck_text = moving_deck(DECK.read_text())
        registers, latches, body = run.converter_run(DECK, deck_text, corner, WAVE)
        print(f"moving_input: simulating {CONVERSIONS} conversions of a sine at {corner}", flush=True)
        cpu = run.run_deck(folder, "moving_run", f"bresar whole converter on a sine at {corner}", body)
        iterations, points = run.transient_effort((folder / "moving_run.log").read_text(errors="replace"))
        wave = read_wrdata(folder / WAVE)
        adc.check_registers(wave, registers, vdd)
        adc.check_latches(wave, latches, vdd)
        edges = sampling_edges(wave, vdd)
        found = adc.conversions(wave, vdd, vref, [float(value) for value in sine_at(edges)], ENABLE_TIME)
        delay, worst = aperture_fit([one.code for one in found], edges, vref)
    except (OSError, WaveError) as error:
        print(f"moving_input: {error}", file=sys.stderr)
        return 1
    for one, error in zip(found, code_errors([one.code for one in found], edges, vref, delay)):
        print(f"conversion {one.number:2d}  level {one.level}  decisions {one.decisions:2d}  code {one.code:4d}  "
              f"error at the fitted instant {error:+d}")
    values = {"sampling_delay_ns": delay * 1e9, "code_error_lsb": worst, "cpu_s": cpu, "time_points": points,
              "iterations_per_point": iterations / points}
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
            text = run.scratch_configuration(options.name, "moving_input", "python3 benches/moving_input.py",
                                             CONFIGURATION, minutes=60)
        except (OSError, WaveError) as error:
            print(f"moving_input: {error}", file=sys.stderr)
            return 1
        Path(options.out).write_text(text)
        return 0
    return bench()


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
