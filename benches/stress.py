#!/usr/bin/env python3
"""Device stress over real conversions: runs benches/stress.sp at the corner that signoff sets."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import adc, run, stress  # noqa: E402
from measure.waves import WaveError  # noqa: E402

DECK = ROOT / "benches" / "stress.sp"
RAW = "stress.raw"
CIRCUIT = "xanalog"
SEQUENCER = ("xsequencer",)

# Rising ck_sam edges that end the deck's two conversions, and their differential inputs
CONVERSION_ENDS = ((300e-9, 0.9), (400e-9, -0.9))

# A real conversion of a full-scale input lands within this many LSB of the ideal code; a latch upset or a
# missed decision lands far from it
CODE_TOLERANCE = 4

# Vectors a save line holds, to keep the lines short
SAVE_WIDTH = 20


def save_lines(names):
    """save commands for the vectors, a few to a line."""
    names = list(dict.fromkeys(names))
    return "\n".join("save " + " ".join(names[start:start + SAVE_WIDTH])
                     for start in range(0, len(names), SAVE_WIDTH))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    deck_text = DECK.read_text()

    # Find every sg13_lv device of the analog part and the sequencer's latches
    try:
        library = run.stdcell_library().read_text()
        text = run.with_includes(DECK, deck_text, os.environ["SIGNOFF_NETLIST"])
        found = stress.under(stress.devices(text + "\n" + library), [CIRCUIT])
        latches = adc.latches(text, library, path=SEQUENCER)
    except (OSError, WaveError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(f"stress: {len(found)} sg13_lv devices under {CIRCUIT}, {len(latches)} latch outputs "
          f"checked against their set and reset", flush=True)

    # Save the terminals of those devices and the vectors that the checks read
    nodes = [f"v({node})" for _, _, terminals in found for node in terminals if node != "0"]
    outputs = [f"v(high{bit})" for bit in range(adc.BITS - 1, -1, -1)] + ["v(eoc)", adc.CLOCK]
    lines = list(re.finditer(r"(?m)^save\s.*$", deck_text))
    if len(lines) != 1:
        print(f"stress: {DECK} holds {len(lines)} save lines, not one", file=sys.stderr)
        return 1
    body = deck_text.split("\n", 1)[1]
    body = body.replace(lines[0][0], save_lines(nodes + outputs + adc.saved_vectors(latches)), 1)

    # Simulate
    print(f"stress: simulating two conversions at {corner}, {vdd:g} V", flush=True)
    try:
        cpu = run.run_deck(folder, "stress_run", f"bresar device stress over conversions at {corner}", body)
        iterations, points = run.transient_effort((folder / "stress_run.log").read_text(errors="replace"))
    except (OSError, WaveError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(f"stress: ngspice used {cpu:.0f} CPU seconds, {points} time points at "
          f"{iterations / points:.2f} Newton iterations a point", flush=True)

    # Check that the run held its latches and converted, then measure
    try:
        wave = stress.read_raw(folder / RAW)
        vectors = {("time" if name == "time" else f"v({name})"): values for name, values in wave.items()}
        adc.check_latches(vectors, latches, vdd)
        codes = stress.conversion_codes(wave, [end for end, _ in CONVERSION_ENDS], vdd)
        for (end, differential), (code, decided) in zip(CONVERSION_ENDS, codes):
            ideal = adc.ideal_code(differential, vref)
            print(f"conversion at {differential:+.1f} V: code {code:4d}, ideal {ideal:4d}, "
                  f"{'all bits decided' if decided else 'not finished'} before {end * 1e9:.0f} ns")
            if not decided or abs(code - ideal) > CODE_TOLERANCE:
                raise WaveError(f"the conversion of {differential:+.1f} V gave code {code} against {ideal}, "
                                f"{'' if decided else 'unfinished, '}so the run did not convert")
        volts, device, first, second = stress.worst(found, wave)
    except WaveError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(f"stress: worst device {device}, between {first} and {second}")
    print(f"max_v = {volts:.6g}")
    print(f"cpu_s = {cpu:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
