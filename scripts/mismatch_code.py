#!/usr/bin/env python3
"""Trim code of a mismatch sample from its whole-converter offset"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import trim_search  # noqa: E402

LSB_MV = 2000 / 1024


def converter_offset(text):
    """offset_lsb that the adc bench printed, in LSB."""
    found = re.findall(r"(?m)^offset_lsb = (\S+)$", text)
    if len(found) != 1:
        raise ValueError(f"the adc output holds {len(found)} offset_lsb lines, not one")
    try:
        return float(found[0])
    except ValueError:
        raise ValueError(f"offset_lsb is not a number: {found[0]!r}") from None


def comparator(offset_lsb, step_mv):
    """The model's comparator at code 16: a converter reading high by offset_lsb has its trip point that
    far below zero."""
    return {"offset16_mv": -offset_lsb * LSB_MV, "trim_step_mv": step_mv}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=Path, help="command.log of the adc run at trim code 16")
    parser.add_argument("step_mv", type=float, help="offset shift a trim code")
    parser.add_argument("folder", type=Path, help="scratch folder of the model search")
    options = parser.parse_args()
    try:
        offset = converter_offset(options.log.read_text())
        code = trim_search.search(comparator(offset, options.step_mv), options.folder)
    except (OSError, ValueError, trim_search.SearchError) as error:
        sys.exit(f"mismatch_code: {error}")
    print(f"mismatch_code: offset {offset:.3f} LSB at code 16, code {code}", file=sys.stderr)
    print(code)


if __name__ == "__main__":
    main()
