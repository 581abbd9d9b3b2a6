#!/usr/bin/env python3
"""Icarus bench of sar_control around the bresar model"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import model  # noqa: E402

TESTBENCH = ROOT / "benches" / "logic_tb.sv"
PARAMETERS = ROOT / "tests" / "cases" / "logic_params.txt"
SEED = 1
FIGURES = ("failures", "unknown_outputs")
DONE_MARKER = "logic_tb done"


class BenchError(Exception):
    pass


def parse_log(text):
    """Return {figure: count} from the testbench output, or raise BenchError."""
    if DONE_MARKER not in text.splitlines():
        raise BenchError("the testbench did not finish (no completion line)")
    if "SDF ERROR" in text:
        raise BenchError("delay annotation failed")
    figures = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, flags=re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
        if not re.fullmatch(r"\d+", values[0]):
            raise BenchError(f"{name} is not a count: {values[0]!r}")
        figures[name] = int(values[0])
    return figures


def parse_log_file(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no simulator log at {path}")
    return parse_log(path.read_text(errors="replace"))


def run(command, workdir, log_path):
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return result.stdout


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        # Read the bench's own parameter set
        print(f"reading {PARAMETERS.relative_to(ROOT)}", flush=True)
        arguments = model.plusargs(model.read_params(PARAMETERS), SEED)

        # Compile the model, the testbench and the kit's cell models
        print(f"compiling in {workdir}", flush=True)
        sources = [*model.SOURCES, TESTBENCH, *model.kit_sources()]
        for source in sources:
            if not source.is_file():
                raise BenchError(f"missing source {source}")
        run(["iverilog", "-g2012", "-gspecify", "-s", "logic_tb", "-o", "logic_tb.vvp"]
            + [str(source) for source in sources], workdir, workdir / "iverilog.log")

        # Simulate and keep the output
        print("simulating", flush=True)
        output = run(["vvp", "-n", "logic_tb.vvp", *arguments], workdir, workdir / "logic_tb.log")
        figures = parse_log(output)
    except (BenchError, model.ModelError, OSError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1

    # Echo the testbench progress without its figure lines
    for line in output.splitlines():
        if line and "=" not in line and "$finish" not in line and line != DONE_MARKER:
            print(f"  {line}")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
