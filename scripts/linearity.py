#!/usr/bin/env python3
"""Full-scale linearity of the model"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.linearity import BITS, LinearityError, dnl_inl, ramp_inputs  # noqa: E402
from measure.model import ModelError, read_params, run_model  # noqa: E402

PER_CODE = 16
LEAST_PER_CODE = 8
LEAD_IN = 32
SEED = 1
CSV_HEADER = "code,dnl_lsb,inl_lsb"
SUMMARY = "summary.txt"
SUMMARY_LINE = re.compile(r"^(\S+): largest \|DNL\| (\S+) LSB at code (\d+), largest \|INL\| (\S+) LSB at code (\d+), "
                          r"from (.+)$")


class ScriptError(Exception):
    pass


def write_csv(path, dnl, inl):
    """Write DNL and INL of codes 1 to 2**BITS - 2, one code a line."""
    if len(dnl) != 2**BITS - 2 or len(inl) != len(dnl):
        raise ScriptError(f"expected {2**BITS - 2} values of DNL and INL, got {len(dnl)} and {len(inl)}")
    lines = [CSV_HEADER] + [f"{code},{d:.6f},{i:.6f}" for code, d, i in zip(range(1, 2**BITS - 1), dnl, inl)]
    Path(path).write_text("\n".join(lines) + "\n")


def summary_line(corner, dnl, inl, source):
    """One line with the largest |DNL| and |INL| and the codes where they lie."""
    worst_dnl = int(np.argmax(np.abs(dnl)))
    worst_inl = int(np.argmax(np.abs(inl)))
    return (f"{corner}: largest |DNL| {abs(dnl[worst_dnl]):.3f} LSB at code {worst_dnl + 1}, "
            f"largest |INL| {abs(inl[worst_inl]):.3f} LSB at code {worst_inl + 1}, from {source}")


def measure(path, runs, per_code, seed):
    """The corner, DNL and INL of the model with the parameters in path, run in a folder under runs."""
    params = read_params(path)
    corner = params["corner"]
    folder = Path(runs) / corner

    # Lock the level loop at mid-scale, then run the ramp
    ramp = ramp_inputs(params["vref_v"], per_code)
    print(f"linearity: {corner}, {len(ramp)} conversions of a ramp after {LEAD_IN} at mid-scale, seed {seed}",
          flush=True)
    conversions = run_model(params, [0.0] * LEAD_IN + ramp, folder, seed)[LEAD_IN:]
    codes = np.array([conversion.code for conversion in conversions])
    levels = sorted({conversion.level for conversion in conversions})
    late = sum(conversion.late for conversion in conversions)
    cpu = (Path(folder) / "cpu.txt").read_text().strip()
    print(f"linearity: {corner}, levels {levels}, {late} late conversions, {cpu}", flush=True)
    dnl, inl = dnl_inl(codes)
    return corner, dnl, inl


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="*", type=Path, help="model_params.txt of each corner")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "linearity")
    parser.add_argument("--per-code", type=int, default=PER_CODE)
    parser.add_argument("--seed", type=int, default=SEED)
    options = parser.parse_args(arguments)

    try:
        if not options.params:
            raise ScriptError("no parameter file given")
        if options.per_code < LEAST_PER_CODE:
            raise ScriptError(f"--per-code {options.per_code} is below {LEAST_PER_CODE} conversions a code")
        for path in options.params:
            if not path.is_file():
                raise ScriptError(f"parameter file {path} is missing")
        options.out.mkdir(parents=True, exist_ok=True)

        # Measure each corner
        lines = []
        corners = set()
        for path in options.params:
            source = path.resolve()
            corner, dnl, inl = measure(source, options.out / "runs", options.per_code, options.seed)
            if corner in corners:
                raise ScriptError(f"corner {corner} of {source} is given twice")
            corners.add(corner)
            write_csv(options.out / f"{corner}.csv", dnl, inl)
            lines.append(summary_line(corner, dnl, inl, source))
            print(lines[-1], flush=True)
    except (ScriptError, ModelError, LinearityError, OSError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    # Write the summary after every corner has run
    (options.out / SUMMARY).write_text("\n".join(lines) + "\n")
    print(f"linearity: wrote the DNL and INL of {', '.join(sorted(corners))} to {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
