#!/usr/bin/env python3
"""Model SNDR at one corner"""

import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.characterise import CharacteriseError, characterise_shared  # noqa: E402
from measure.model import ModelError, Sine, run_model, write_params  # noqa: E402
from measure.spectrum import SpectrumError, sndr  # noqa: E402

SAMPLE_HZ = 10e6
RECORD = 2048
SIGNAL_BIN = 1019
LEAD_IN = 32
LEVEL_DBFS = -0.5
PHASE_RAD = 0.3
SEED = 1
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
               "SIGNOFF_VREF")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        print(f"model: environment lacks {', '.join(missing)}", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]

    try:
        # Characterise the blocks at the corner
        params = characterise_shared(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ)
        characterised = cpu_seconds()
        path = folder / "model_params.txt"
        write_params(path, params)
        print(f"model: parameters at {corner}, written to {path}")
        print(path.read_text(), end="", flush=True)

        # Run a coherent near-Nyquist sine, after a lead-in that lets the level loop lock
        amplitude = params["vref_v"] * 10 ** (LEVEL_DBFS / 20)
        frequency = SIGNAL_BIN / RECORD * SAMPLE_HZ
        print(f"model: {LEAD_IN} + {RECORD} conversions of a {amplitude:.4f} V sine at {frequency / 1e6:.6f} MHz, "
              f"seed {SEED}", flush=True)
        conversions = run_model(params, Sine(amplitude, frequency, PHASE_RAD, LEAD_IN + RECORD), folder / "model",
                                SEED)
        record = conversions[LEAD_IN:]
        levels = sorted({conversion.level for conversion in record})
        late = sum(conversion.late for conversion in record)
        print(f"model: levels {levels} and {late} late conversions in the record", flush=True)
        ratio_db, bits = sndr([conversion.code for conversion in record], SIGNAL_BIN)
    except (CharacteriseError, ModelError, SpectrumError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {ratio_db:.4f}")
    print(f"enob = {bits:.4f}")
    print(f"late_conversions = {late}")
    print(f"characterise_cpu_s = {characterised:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
