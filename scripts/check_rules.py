#!/usr/bin/env python3
"""Latch-up tie reach and wide-metal spacing on a GDS"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# Layers are those of the kit's layer map, derived as the kit's DRC deck derives them. N+ area is Activ
# that neither pSD nor nSD:block covers, wherever it lies outside NWell. A substrate tie is P+ Activ
# (Activ and pSD) outside NWell and PWell:block, and it counts only where it holds a Cont.
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
CONT = (6, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0
CIRCLE_POINTS = 256

# Wide-metal spacing: rule, layer, least space (um), width above which a line is wide (um), parallel run above which the rule holds (um)
SPACING_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *[rule for n in range(2, 6) for rule in ((f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0), (f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0))],
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]


class Unreadable(Exception):
    pass


def read_top(path, cell_name=None):
    """The layout and its top cell."""
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    if cell_name:
        if not layout.has_cell(cell_name):
            raise Unreadable(f"{path}: no cell {cell_name}")
        return layout, layout.cell(cell_name)
    tops = [layout.cell(index) for index in layout.each_top_cell()]
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise Unreadable(f"{path}: give the cell to check, the top cells are {names}")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def place(layout, box):
    dbox = box.to_dtype(layout.dbu)
    return f"({dbox.left:.3f}, {dbox.bottom:.3f}) to ({dbox.right:.3f}, {dbox.top:.3f})"


def circle(radius):
    """A regular polygon inside a circle of the given radius in dbu, so that it never reaches too far."""
    inner = radius - 1
    points = [db.Point(int(inner * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       int(inner * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def latchup(layout, cell):
    """LU.b: the parts of N+ area outside NWell that lie farther than the reach from every substrate tie."""
    layers = {name: flat_region(layout, cell, layer) for name, layer in
              {"activ": ACTIV, "psd": PSD, "nsd_block": NSD_BLOCK, "nwell": NWELL, "pwell_block": PWELL_BLOCK, "cont": CONT}.items()}
    nplus = layers["activ"] - layers["psd"] - layers["nsd_block"] - layers["nwell"]
    ties = (layers["activ"] & layers["psd"]) - layers["nwell"] - layers["pwell_block"]
    ties = ties.interacting(layers["cont"])

    # Measure every part of each N+ area. The kit's deck passes a whole N+ polygon once any part of it is in reach.
    reach = ties.minkowski_sum(circle(to_dbu(layout, TIE_REACH))).merged() + ties
    found = []
    for piece in (nplus - reach).each_merged():
        found.append(f"N+ area farther than {TIE_REACH:g} um from a substrate tie at {place(layout, piece.bbox())}")
    return found


def wide_spacing(layout, cell, layer_name, space, width, run):
    """Places where a line wider than width lies closer than space to other metal over a run longer than run."""
    metal = flat_region(layout, cell, METALS[layer_name])
    half = to_dbu(layout, width / 2)
    wide = metal.sized(-half).sized(half) & metal

    # Check without shielding. The kit's deck shields, and so misses a gap between two lines that are both wide.
    pairs = metal.separation_check(wide, to_dbu(layout, space), min_projection=to_dbu(layout, run) + 1, shielded=False)
    markers = db.Region([pair.polygon(1) for pair in pairs.each()]).merged()
    found = []
    for marker in markers.each():
        near = [pair.distance() for pair in pairs.each() if pair.bbox().enlarged(1, 1).overlaps(marker.bbox())]
        gap = min(near) * layout.dbu
        found.append(f"space {gap:.3f} um, below {space:g} um beside a line wider than {width:g} um, at {place(layout, marker.bbox())}")
    return found


def check(path, cell_name=None):
    """{rule: [violations]} of one GDS file."""
    layout, cell = read_top(path, cell_name)
    if cell.bbox().empty():
        raise Unreadable(f"{path}: the cell {cell.name} holds no shapes")
    print(f"checking {cell.name} in {path}")
    results = {"LU.b": latchup(layout, cell)}
    for rule, layer_name, space, width, run in SPACING_RULES:
        results[rule] = wide_spacing(layout, cell, layer_name, space, width, run)
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--cell", help="cell to check, when a file holds more than one top cell")
    arguments = parser.parse_args()

    status = 0
    for path in arguments.gds:
        try:
            results = check(path, arguments.cell)
        except Unreadable as error:
            print(f"error: {error}")
            status = 2
            continue

        total = 0
        for rule, found in results.items():
            print(f"  {rule}: {len(found)} violation{'s' * (len(found) != 1)}")
            for line in found:
                print(f"    {rule} {line}")
            total += len(found)
        print(f"{path}: {total} violation{'s' * (total != 1)}")
        if total and not status:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
