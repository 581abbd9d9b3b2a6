#!/usr/bin/env python3
"""Device stress: prints max_v over every pair of terminals of every sg13_lv device under the named instances."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import stress  # noqa: E402
from measure.waves import WaveError  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        deck = (folder / "run.sp").read_text().split("\n", 1)[1]
        cells = (folder / "cells.spice").read_text()
    except FileNotFoundError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    try:
        found = stress.under(stress.devices(cells + "\n" + deck), sys.argv[1:])
        print(f"stress: {len(found)} sg13_lv devices", flush=True)
        volts, device, first, second = stress.worst(found, stress.read_raw(folder / "stress.raw"))
    except WaveError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(f"stress: worst device {device}, between {first} and {second}")
    print(f"max_v = {volts:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
