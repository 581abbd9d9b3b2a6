#!/usr/bin/env python3
"""Small drawn cases for the latch-up and wide-metal checks"""

import sys
from pathlib import Path

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}
WIDE = {"Metal1": (0.22, 0.3), **{f"Metal{n}": (0.24, 0.39) for n in range(2, 6)}}


def tie(x, y):
    """A 1 um substrate tie with one contact, its lower left corner at (x, y)."""
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1), (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


def latchup_cases():
    """N+ areas at a known distance from a tie at the origin: (name, boxes, rule, violations)."""
    yield "lu_inside", tie(0, 0) + nplus(5, 0, 20.9, 1), "LU.b", 0
    yield "lu_outside", tie(0, 0) + nplus(5, 0, 21.1, 1), "LU.b", 1
    yield "lu_far", tie(0, 0) + nplus(5, 0, 41, 1), "LU.b", 1
    yield "lu_diagonal_inside", tie(0, 0) + nplus(14.8, 14.8, 15.1, 15.1), "LU.b", 0
    yield "lu_diagonal_outside", tie(0, 0) + nplus(15.2, 15.2, 15.6, 15.6), "LU.b", 1
    yield "lu_two_areas", tie(0, 0) + nplus(5, 0, 21.1, 1) + nplus(0, 5, 1, 21.1), "LU.b", 2
    yield "lu_in_well", tie(0, 0) + nplus(30, 0, 31, 1) + [(NWELL, 29.5, -0.5, 31.5, 1.5)], "LU.b", 0
    yield "lu_tie_in_well", tie(0, 0) + [(NWELL, -0.5, -0.5, 1.5, 1.5)] + nplus(3, 0, 4, 1), "LU.b", 1
    yield "lu_tie_without_contact", [box for box in tie(0, 0) if box[0] != CONT] + nplus(3, 0, 4, 1), "LU.b", 1
    yield "lu_no_tie", nplus(3, 0, 4, 1), "LU.b", 1


def pair(layer, width, space, run, other=0.5):
    """A wide line and a narrower line beside it over a run."""
    return [(layer, 0, 0, run + 4, width), (layer, 2, width + space, 2 + run, width + space + other)]


def spacing_cases():
    """(name, boxes, rule, violations) for every metal, on both sides of every threshold."""
    for name, (space, width) in WIDE.items():
        layer, tag = METALS[name], name.lower()
        rule_e, rule_f = f"M{name[-1]}.e", f"M{name[-1]}.f"
        yield f"{tag}_e_inside", pair(layer, width + 0.01, space, 5), rule_e, 0
        yield f"{tag}_e_outside", pair(layer, width + 0.01, space - 0.01, 5), rule_e, 1
        yield f"{tag}_e_both_wide", pair(layer, width + 0.01, space - 0.01, 5, other=width + 0.01), rule_e, 1
        yield f"{tag}_e_not_wide", pair(layer, width, space - 0.01, 5, other=width), rule_e, 0
        yield f"{tag}_e_short_run", pair(layer, width + 0.01, space - 0.01, 0.95), rule_e, 0
        yield f"{tag}_e_long_run", pair(layer, width + 0.01, space - 0.01, 1.05), rule_e, 1

        # A check with width and space swapped fails these two
        yield f"{tag}_e_swapped_wide", pair(layer, space + 0.02, width - 0.02, 5, other=space + 0.02), rule_e, 0
        yield f"{tag}_e_swapped_space", pair(layer, width + 0.05, space + 0.02, 5), rule_e, 0

        yield f"{tag}_f_inside", pair(layer, 10.1, 0.6, 12), rule_f, 0
        yield f"{tag}_f_outside", pair(layer, 10.1, 0.59, 12), rule_f, 1
        yield f"{tag}_f_not_wide", pair(layer, 9.9, 0.5, 12), rule_f, 0
        yield f"{tag}_f_short_run", pair(layer, 10.1, 0.5, 9.9), rule_f, 0
        yield f"{tag}_f_long_run", pair(layer, 10.1, 0.5, 10.1), rule_f, 1

    top = METALS["TopMetal2"]
    yield "topmetal2_inside", pair(top, 5.1, 5.0, 60, other=2), "TM2.bR", 0
    yield "topmetal2_outside", pair(top, 5.1, 4.9, 60, other=2), "TM2.bR", 1
    yield "topmetal2_not_wide", pair(top, 5.0, 4.0, 60, other=2), "TM2.bR", 0
    yield "topmetal2_short_run", pair(top, 5.1, 4.0, 49.9, other=2), "TM2.bR", 0
    yield "topmetal2_long_run", pair(top, 5.1, 4.0, 50.1, other=2), "TM2.bR", 1
    yield "topmetal2_notch", [(top, 0, 0, 70, 6), (top, 0, 6, 2, 14), (top, 2, 10, 62, 14)], "TM2.bR", 1


def cases():
    return [*latchup_cases(), *spacing_cases()]


def write(folder):
    import klayout.db as db

    folder.mkdir(parents=True, exist_ok=True)
    for name, boxes, _, _ in cases():
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("case")
        for layer, *corners in boxes:
            top.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
        layout.write(str(folder / f"{name}.gds"))

    # Write an empty top cell
    layout = db.Layout()
    layout.create_cell("case")
    layout.write(str(folder / "empty.gds"))
    print(f"wrote {len(cases()) + 1} cases to {folder}")


if __name__ == "__main__":
    write(Path(sys.argv[1]))
