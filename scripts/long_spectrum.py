#!/usr/bin/env python3
"""Long near-Nyquist spectrum of the model"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.model import ModelError, Sine, read_params, run_model  # noqa: E402
from measure.spectrum import SpectrumError, sndr  # noqa: E402

SAMPLE_HZ = 10e6
RECORD = 16384
SIGNAL_BIN = 8191
LEAD_IN = 32
LEVEL_DBFS = -0.5
PHASE_RAD = 0.3
SEED = 1


def measure(path, runs):
    """SNDR and ENOB of a long coherent record of the model with the parameters in path."""
    params = read_params(path)
    corner = params["corner"]
    amplitude = params["vref_v"] * 10 ** (LEVEL_DBFS / 20)
    frequency = SIGNAL_BIN / RECORD * SAMPLE_HZ
    print(f"long_spectrum: {corner}, {RECORD} conversions at {frequency / 1e6:.6f} MHz, seed {SEED}", flush=True)
    conversions = run_model(params, Sine(amplitude, frequency, PHASE_RAD, LEAD_IN + RECORD), Path(runs) / corner,
                            SEED)[LEAD_IN:]
    late = sum(conversion.late for conversion in conversions)
    ratio_db, bits = sndr([conversion.code for conversion in conversions], SIGNAL_BIN)
    return f"{corner}: sndr_db {ratio_db:.2f}, enob {bits:.3f}, {late} late conversions, from {path}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="+", type=Path, help="model_params.txt of each corner")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "spectrum")
    options = parser.parse_args()
    options.out.mkdir(parents=True, exist_ok=True)
    lines = []
    try:
        for path in options.params:
            lines.append(measure(path, options.out / "runs"))
            print(lines[-1], flush=True)
    except (OSError, ModelError, SpectrumError) as error:
        sys.exit(f"long_spectrum: {error}")
    (options.out / "summary.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
