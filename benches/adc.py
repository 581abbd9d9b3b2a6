#!/usr/bin/env python3
"""Whole-converter bench: runs benches/adc.sp at the corner that signoff sets, then prints its figures."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import adc, run  # noqa: E402
from measure.characterise import CharacteriseError, characterise_shared  # noqa: E402
from measure.model import ModelError, run_model, write_params  # noqa: E402
from measure.waves import WaveError, read_wrdata  # noqa: E402

DECK = ROOT / "benches" / "adc.sp"
WAVE = "adc_wave.txt"
ENABLE_TIME = 450e-9
MODEL_SEED = 1


def stimulus(deck_text, vref):
    """The differential input of each conversion, from the deck's code parameters."""
    codes = {int(number): int(value) for number, value in re.findall(r"\bcode(\d+)=(\d+)", deck_text)}
    if sorted(codes) != list(range(1, adc.CONVERSIONS + 1)):
        raise WaveError(f"{DECK} does not set code1 to code{adc.CONVERSIONS}")
    lsb = 2 * vref / 2**adc.BITS
    return [(codes[number] - 511.63) * lsb for number in range(1, adc.CONVERSIONS + 1)]


def trim_code(deck_text):
    """The trim code that the deck's trim sources set."""
    bits = dict(re.findall(r"(?im)^vtrim(\d)\s+trim\d\s+0\s+(\{vdd\}|0)\s*$", deck_text))
    if sorted(bits) != ["0", "1", "2", "3", "4"]:
        raise WaveError(f"{DECK} does not set trim0 to trim4 each to 0 or {{vdd}}")
    return sum(1 << int(bit) for bit, value in bits.items() if value != "0")


def set_trim(deck_text, code):
    """The deck with its trim sources set to code."""
    if not 0 <= code < 32:
        raise WaveError(f"trim code {code} lies outside 0 to 31")
    for bit in range(5):
        deck_text, count = re.subn(rf"(?im)^(vtrim{bit}\s+trim{bit}\s+0\s+)(\{{vdd\}}|0)\s*$",
                                   lambda match: match[1] + ("{vdd}" if code >> bit & 1 else "0"), deck_text)
        if count != 1:
            raise WaveError(f"{DECK} holds {count} sources of trim{bit}, not one")
    return deck_text


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    deck_text = DECK.read_text()

    # Take the trim code from a sweep parameter, where a run sets one
    if "SIGNOFF_TRIM" in os.environ:
        try:
            deck_text = set_trim(deck_text, int(float(os.environ["SIGNOFF_TRIM"])))
        except (ValueError, WaveError) as error:
            print(f"adc: {error}", file=sys.stderr)
            return 1

    # Find the flip-flops and latches left in transistors, and load the registers into d_cosim with the
    # Liberty's delays at the corner
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        registers, latches, body = run.converter_run(DECK, deck_text, corner, WAVE)
    except (OSError, WaveError) as error:
        print(f"adc: {error}", file=sys.stderr)
        return 1
    print(f"adc: checking {len(registers)} register outputs against their clock edges and {len(latches)} latch "
          f"outputs against their set and reset", flush=True)

    # Simulate
    print(f"adc: simulating {adc.CONVERSIONS} conversions at {corner}", flush=True)
    try:
        cpu = run.run_deck(folder, "adc_run", f"bresar whole converter at {corner}", body)
    except (OSError, WaveError) as error:
        print(f"adc: {error}", file=sys.stderr)
        return 1
    print(f"adc: ngspice used {cpu:.0f} CPU seconds", flush=True)
    text = (folder / "adc_run.log").read_text(errors="replace")
    match = re.search(r"(?m)^supply_avg\s*=\s*(\S+)", text)
    if not match:
        print(f"adc: no supply_avg in {folder / 'adc_run.log'}", file=sys.stderr)
        return 1
    try:
        iterations, points = run.transient_effort(text)
    except WaveError as error:
        print(f"adc: {error}", file=sys.stderr)
        return 1
    print(f"adc: {points} time points at {iterations / points:.2f} Newton iterations a point", flush=True)

    # Measure
    try:
        wave = read_wrdata(folder / WAVE)
        adc.check_registers(wave, registers, vdd)
        adc.check_latches(wave, latches, vdd)
        found = adc.conversions(wave, vdd, vref, stimulus(deck_text, vref), ENABLE_TIME)
    except WaveError as error:
        print(f"adc: {error}", file=sys.stderr)
        return 1
    for one in found:
        print(f"conversion {one.number:2d}  level {one.level}  decisions {one.decisions:2d}  code {one.code:4d}  "
              f"ideal {one.ideal:4d}")
    values = adc.figures(found, -float(match[1]))
    values["cpu_s_per_conversion"] = cpu / adc.CONVERSIONS
    values["cpu_s"] = cpu
    values["iterations_per_point"] = iterations / points
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)

    # Characterise the blocks at the corner and run the model on the same stimulus
    try:
        (folder / "characterise").mkdir(exist_ok=True)
        params = characterise_shared(folder / "characterise", os.environ["SIGNOFF_HEADER"],
                                     os.environ["SIGNOFF_NETLIST"], os.environ, trim_code=trim_code(deck_text))
        write_params(folder / "model_params.txt", params)
        modelled = run_model(params, stimulus(deck_text, vref), folder / "model", MODEL_SEED)
        model_error = adc.model_error(found, modelled)
    except (CharacteriseError, ModelError, WaveError, OSError) as error:
        print(f"adc: model step: {error}", file=sys.stderr)
        return 1
    for one in modelled:
        print(f"model conversion {one.number:2d}  level {one.level}  code {one.code:4d}")
    print(f"model_error_lsb = {model_error:.6g}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
