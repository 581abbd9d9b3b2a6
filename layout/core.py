#!/usr/bin/env python3
"""Core cell layouts"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path += [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import pya  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}

# Rows and channel (um)
CONTACT_PITCH = 0.38
NARROW_PITCH = 0.44
SLOT_GAP = 0.45
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.24
TRACK_GAP = 0.3
RISER_WIDTH = 0.2
VIA_HALF = 0.095
VIA_END = VIA_HALF + 0.05
MIN_TRACK = 0.7
MIN_PAD = 0.45
FIRST_TRACK = 1.2
ROW_CLEARANCE = 1.2
TIE_HEIGHT = 0.6
TIE_SPACE = 0.6
TIE_OVERHANG = 2.2
WELL_MARGIN = 0.6
SUBSTRATE_RISER = -1.6
WELL_RISER = 1.0
WELL_SPACE = 1.8
RISER_ROOM = 0.3
LINK_SPACE = 0.6
ZONED_CLEARANCE = 0.8
STRAP_RISE = 0.35

# Capacitor array (um)
UNIT_PITCH = 5.8
RESERVOIR_GAP = 1.5
PLATE_MARGIN = 0.6
ARRAY_SPACE = 3.0
BANK_SPACE = 2.0
STRAP_WIDTH = 0.8
RAIL_PAD = 2.5
RESERVOIR_TAB = -3.0

# Plate array (um)
PAD_WIDTH = 1.64
PAD_SPACE = 1.76
PLATE_ROW_GAP = 1.5
ISLAND_GAP = 0.3
ISLAND_HALF = 0.35
LIFT_WIDTH = 0.3
LIFT_OFFSET = 0.85
BOTTOM_TAB = 1.1


@dataclass
class Mos:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    ng: int


@dataclass
class Cap:
    name: str
    top: str
    bottom: str
    w: float
    l: float


@dataclass
class Cell:
    """One cell of the core: its devices in row order, its bank units in array order and its reservoirs, or its
    plate array, whose rows of capacitors share the bottom plate and start above the row device plates_at.

    A device named n times in the row is split into n equal parts, and NAME.dummy is one finger of NAME with
    every terminal on the substrate or its well. The node between each strapped pair of PMOS is joined on Metal2
    beyond the row instead of through the channel. A second row, below, is drawn mirrored under the first so that
    they share the substrate tie. Each pair in below_at holds a device of the second row at least as far right as
    one of the first."""
    name: str
    substrate: str
    row: list
    units: list = ()
    reservoirs: list = ()
    plates: tuple = ()
    plates_at: str = ""
    zoned: bool = False
    apart: tuple = ()
    below: tuple = ()
    below_at: tuple = ()
    strapped: tuple = ()


def interdigitate(first, second, pattern):
    """The row slots of a pair, one equal part of a device a slot in the order of pattern (A for first, B for second),
    with a dummy finger at each end."""
    return [f"{first}.dummy", *[first if letter == "A" else second for letter in pattern], f"{first}.dummy"]


def trim_array():
    """Two rows of trim units, bit groups 3, 2, 1, 0 and 4 from the left, each group's P and N units in a
    checkerboard, and a dummy column at each end."""
    lower, upper = ["dummy"], ["dummy"]
    for bit, count in ((3, 8), (2, 4), (1, 2), (0, 1), (4, 1)):
        for n in range(count):
            p_unit, n_unit = f"CP{bit}_{n}", f"CN{bit}_{n}"
            first, second = (p_unit, n_unit) if len(lower) % 2 else (n_unit, p_unit)
            lower.append(first)
            upper.append(second)
    return lower + ["dummy"], upper + ["dummy"]


# Banks: groups of 1, 1, 4 and 6 units, each group with its select gate (and in the booster its driver)
BANK_ROW = [f"{device}{group}" for group in range(4) for device in ("MPB", "MPA", "MNA", "MNB", "MPD", "MND")]
BANK_UNITS = [f"CG{group}_{unit}" for group, count in enumerate((1, 1, 4, 6)) for unit in range(count)]
RESERVOIRS = [f"CB{n}" for n in range(4)]
# Comparator: the trim switches of each bit under its units and the input pair, with the trim inverters under
# their switches and the clock inverter, latch and buffers below
TRIM_INVERTERS = [f"{device}{bit}" for bit in (3, 2, 1, 0, 4) for device in ("MPTB", "MNTB")]
TRIM_SLICES = [f"{device}{bit}" for bit in (3, 2, 1, 0) for device in ("MTP", "MSP", "MTN", "MSN")]
COMPARATOR_ROW = [*TRIM_SLICES, "MSP4", "MSN4", "MPREP", *interdigitate("MINP", "MINN", "ABBA"), "MTAIL", "MPREN"]
LATCH_ROW = [*TRIM_INVERTERS, "MPCLKB", "MNCLKB", "MPBP2", "MNBP2", "MPBP1", "MNBP1", "MRP", "MLNP", "MLP", "MTAIL2", "MLN", "MLNN", "MRN",
             "MPBN1", "MNBN1", "MPBN2", "MNBN2"]
# Series trim switches, whose middle nodes load intp and intn through the switches that are on
TRIM_PAIRS = tuple((f"{first}{bit}", f"{second}{bit}") for bit in range(4) for first, second in (("MTP", "MSP"), ("MTN", "MSN")))

CELLS = {
    "booster": Cell("booster", "vss", ["MPFB", "MNFB", "MPFI", "MNFI", *BANK_ROW, "MNG", "MPG", "MSW"], BANK_UNITS, RESERVOIRS),
    "sinker": Cell("sinker", "vss", ["MPFB", "MNFB", "MPFI", "MNFI", "MPGD", "MNGD", "MSW",
                                     *[name for name in BANK_ROW if not name.startswith(("MPD", "MND"))]], BANK_UNITS, RESERVOIRS),
    "comparator": Cell("comparator", "vss", COMPARATOR_ROW, plates=trim_array(), plates_at="MTP3", zoned=True,
                       apart=("intp", "intn", "latp", "latn"), below=LATCH_ROW,
                       below_at=tuple((f"MPTB{bit}", f"MTP{bit}") for bit in (3, 2, 1)),
                       strapped=TRIM_PAIRS),
    "delay_line": Cell("delay_line", "vss", ["MP1", "MN1", "MP2", "MN2", "MP3", "MN3", "MP4", "MN4"],
                       plates=(["C1_0", "C2_0"],), plates_at="MP1", zoned=True),
}


def microns(value):
    """A SPICE size in um."""
    match = re.fullmatch(r"([-+\d.eE]+)(u|n|p|m)?", value)
    if not match:
        raise ValueError(f"cannot read the size {value}")
    number = float(match[1])
    return number * {"u": 1, "n": 1e-3, "m": 1e3, "p": 1e-6}[match[2]] if match[2] else number * 1e6


def read_netlist(path):
    """The ports, MOS devices and MIM capacitors of an xschem netlist."""
    ports, devices = [], {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if line.startswith("**.subckt"):
            ports = words[2:]
        if not words or not words[0].upper().startswith("X"):
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        name = words[0][1:]
        if "m" in values and values["m"] != "1":
            raise ValueError(f"{name} has m={values['m']}; draw every copy as its own instance")
        if words[5:6] and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            devices[name] = Mos(name, words[5][-4:], *words[1:5], microns(values["w"]), microns(values["l"]), int(values.get("ng", 1)))
        elif words[3:4] == ["cap_cmim"]:
            devices[name] = Cap(name, words[1], words[2], microns(values["w"]), microns(values["l"]))
        else:
            raise ValueError(f"{name} is a device that this script does not draw")
    return ports, devices


class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(pya.DText(name, x, y))

    def place(self, child, x, y):
        self.cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(x, y)))

    def vias(self, layer, x, y, half, columns, rows, pitch):
        for i in range(columns):
            for j in range(rows):
                self.square(layer, x + (i - (columns - 1) / 2) * pitch, y + (j - (rows - 1) / 2) * pitch, half)

    def contact_row(self, x1, x2, y):
        count = int((x2 - x1 - 0.3) // 0.36) + 1
        start = round(((x1 + x2) / 2 - (count - 1) * 0.18) / 0.01) * 0.01
        for n in range(count):
            self.square("Cont", round(start + n * 0.36, 3), y, 0.08)


def narrow(device):
    """A finger under 0.3 um, which the PCell draws on a 0.3 um contact pad with its gate 0.03 um further in."""
    return device.w / device.ng < 0.3 - 1e-9


def height(device):
    return max(device.w / device.ng, 0.3)


def columns(device, x):
    """The gate contact's x and the (net, x) of every source and drain column of a device placed at x."""
    pitch = (NARROW_PITCH if narrow(device) else CONTACT_PITCH) + device.l
    gate_x = x + 0.15 + pitch * (device.ng + 1)
    return gate_x, [(device.source if k % 2 == 0 else device.drain, x + 0.15 + pitch * k) for k in range(device.ng + 1)]


class Builder:
    """Draws one cell: a row of MOS devices with a channel of Metal3 tracks between the NMOS and PMOS rows,
    and the capacitor array above."""

    def __init__(self, layout, spec, ports, devices):
        self.layout, self.spec, self.ports, self.devices = layout, spec, ports, devices
        self.top = layout.create_cell(spec.name)
        self.draw = Drawing(layout, self.top)
        self.pcells = {}
        self.terminals = []
        self.lifts = []
        self.lower, self.links, self.straps, self.align = None, [], {}, {}
        self.strapped = set()
        for pair in spec.strapped:
            shared = set.intersection(*({devices[name].drain, devices[name].source} for name in pair))
            if len(shared) != 1 or any(devices[name].kind != "pmos" for name in pair):
                raise ValueError(f"{' and '.join(pair)} are no series pair of PMOS")
            self.strapped |= shared

    def pcell(self, name, parameters):
        """The kit's PCell variant, made once."""
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", parameters)
            if cell is None:
                raise RuntimeError(f"the kit's PCell {name} is not available")
            self.pcells[key] = cell
        return self.pcells[key]

    def slot(self, name):
        """The device that one row slot draws: a whole device, an equal part of a split one, or a dummy finger."""
        if name.endswith(".dummy"):
            model = self.devices[name.removesuffix(".dummy")]
            tie = self.spec.substrate if model.kind == "nmos" else model.body
            return Mos(name, model.kind, tie, tie, tie, model.body, model.w / model.ng, model.l, 1)
        device, parts = self.devices[name], self.spec.row.count(name)
        if device.ng % parts:
            raise ValueError(f"{name} has {device.ng} fingers, which do not split into {parts} slots")
        if narrow(device) and device.ng > 1:
            raise ValueError(f"{name} has fingers under 0.3 um; draw it with one finger")
        return replace(device, w=device.w / parts, ng=device.ng // parts)

    def plan(self):
        """Slot every device in the row, give each run of PMOS on one body its well, and pack the nets onto tracks."""
        slots = [self.slot(name) for name in self.spec.row]
        bodies = [device.body for device in slots if device.kind == "pmos"]
        runs = sum(n == 0 or bodies[n - 1] != body for n, body in enumerate(bodies))
        self.row, self.wells = [], []
        x = 0.0
        for device in slots:
            if device.kind == "nmos" and device.body != self.spec.substrate:
                raise ValueError(f"{device.name} has its body on {device.body}, which is not the substrate")
            x = max(x, self.align.get(device.name, x))

            # Keep a new well apart from the last, with room for its tie riser inside the row
            if device.kind == "pmos" and (not self.wells or self.wells[-1][0] != device.body):
                if self.wells:
                    x = max(x + RISER_ROOM * (len(self.wells) < runs - 1), self.wells[-1][2] + 2 * (WELL_MARGIN + 0.4) + WELL_SPACE)
                self.wells.append([device.body, x, x])
            self.row.append((device, x))
            x = columns(device, x)[0] + 0.155
            if device.kind == "pmos":
                self.wells[-1][2] = x
            x += SLOT_GAP
        self.right = x - SLOT_GAP

        # Tie the end wells beyond the row and the others just inside their left edge
        inner = [x1 - RISER_ROOM for _, x1, _ in self.wells[1:-1]]
        self.left = self.row[0][1]
        self.well_risers = [self.left - WELL_RISER, *inner, self.right + WELL_RISER][:len(self.wells)]

        # Collect each net's terminals, tie risers and lifts, and the sides its risers come from
        spans, sides, self.rise = {}, {}, {}
        for device, x in self.row:
            gate_x, columns_at = columns(device, x)
            if device.gate in self.strapped or (device.kind == "nmos" and {net for net, _ in columns_at} & set(self.strapped)):
                raise ValueError(f"{device.name} reaches a strapped net other than through a PMOS column")
            for net, place in [(device.gate, gate_x), *columns_at]:
                if net in self.strapped:
                    self.rise[net] = max(self.rise.get(net, 0), height(device) + STRAP_RISE)
                    continue
                spans.setdefault(net, []).append(place)
                sides.setdefault(net, set()).add(device.kind)
        spans.setdefault(self.spec.substrate, []).append(self.left + SUBSTRATE_RISER)
        sides.setdefault(self.spec.substrate, set()).add("nmos")
        for (body, _, _), place in zip(self.wells, self.well_risers):
            spans.setdefault(body, []).append(place)
            sides.setdefault(body, set()).add("pmos")
        self.plate_lifts = self.plate_places()
        for net, place in [*self.lift_places(), *[(net, x) for net, x, _ in self.plate_lifts]]:
            spans.setdefault(net, []).append(place)
        self.spans, self.sides = spans, sides

    def pack(self):
        """Put every net on a track."""
        self.track, spans = {}, self.spans
        if self.spec.zoned:
            self.zoned_tracks(self.sides)
            return

        # Run the top plates' net alone on the lowest track, one empty track from the rest. A bottom-plate
        # track beside it adds to its group's capacitance and moves the bank weights.
        alone = self.devices[self.spec.units[0]].top if self.spec.units else None
        if alone:
            self.track[alone] = FIRST_TRACK
        ends, first = [], FIRST_TRACK + 2 * TRACK_PITCH * bool(alone)
        for net in sorted(set(spans) - {alone}, key=lambda net: min(spans[net])):
            left, right = self.track_ends(net)
            slot = next((n for n, end in enumerate(ends) if end + TRACK_GAP <= left), len(ends))
            ends[slot:slot + 1] = [right]
            self.track[net] = first + slot * TRACK_PITCH
        self.channel_top = max(self.track.values()) + ROW_CLEARANCE

    def zoned_tracks(self, sides):
        """Pack the nets of NMOS alone on the lowest tracks and those of PMOS alone above them, so that their
        risers stay short. The nets kept apart run highest, nearest the PMOS that hold most of their columns, on
        every other track, so that each has empty tracks for neighbours."""
        apart = [net for net in self.spec.apart if net in self.spans and sides.get(net) != {"nmos"}]
        rest = [net for net in self.spans if net not in apart]
        zones = [([net for net in rest if sides.get(net) == {"nmos"}], 1),
                 ([net for net in rest if len(sides.get(net, ())) != 1], 1),
                 ([net for net in rest if sides.get(net) == {"pmos"}], 1), (apart, 2)]
        y = ZONED_CLEARANCE
        for nets, step in zones:
            y += (step - 1) * TRACK_PITCH
            ends = []
            for net in sorted(nets, key=lambda net: min(self.spans[net])):
                left, right = self.track_ends(net)
                slot = next((n for n, end in enumerate(ends) if end + TRACK_GAP <= left), len(ends))
                ends[slot:slot + 1] = [right]
                self.track[net] = y + slot * step * TRACK_PITCH
            y += (len(ends) * step - step + 1) * TRACK_PITCH if ends else 0
        self.channel_top = max(self.track.values()) + ZONED_CLEARANCE

    def tie_bottom(self):
        return -max(height(d) for d, _ in self.row if d.kind == "nmos") - TIE_SPACE - TIE_HEIGHT

    def plan_lower(self):
        """Slot the second row, mirrored under the first with its tie abutting the first's, and choose where each
        net of both rows crosses between their channels on Metal4, clear of the plate lifts."""
        spec = self.spec
        self.lower = Builder(self.layout, Cell(f"{spec.name}_lower", spec.substrate, list(spec.below), zoned=spec.zoned,
                                               apart=spec.apart), [], self.devices)
        self.lower.pcells = self.pcells
        upper = dict((device.name, x) for device, x in self.row)
        self.lower.align = {name: upper[partner] for name, partner in spec.below_at}
        self.lower.plan()
        self.shift = (0.0, self.tie_bottom() + self.lower.tie_bottom())

        # Cross where both tracks run, or else halfway between their ends
        taken = [x for _, x, _ in self.plate_lifts]
        for net in sorted(set(self.spans) & set(self.lower.spans)):
            ends = sorted([max(min(self.spans[net]), min(self.lower.spans[net])), min(max(self.spans[net]), max(self.lower.spans[net]))])
            start = round(sum(ends) / 2, 2)
            x = next(round(start + sign * step * 0.05, 2) for step in range(800) for sign in (1, -1)
                     if all(abs(start + sign * step * 0.05 - other) >= LINK_SPACE for other in taken))
            taken.append(x)
            self.links.append((net, x))
            self.spans[net].append(x)
            self.lower.spans[net].append(x)

    def draw_lower(self):
        """Draw the second row in its own cell, place it mirrored and join the nets of both rows."""
        self.lower.transistors()
        self.lower.channel()
        dx, dy = self.shift
        self.top.insert(pya.DCellInstArray(self.lower.top.cell_index(), pya.DTrans(pya.DTrans.M0, dx, dy)))
        for net, x in self.links:
            low, high = dy - self.lower.track[net], self.track[net]
            self.draw.square("Via3", x, low, VIA_HALF)
            self.draw.square("Via3", x, high, VIA_HALF)
            self.draw.box("Metal4", x - LIFT_WIDTH / 2, low - 0.25, x + LIFT_WIDTH / 2, high + 0.25)

    def track_ends(self, net):
        """The ends of a net's track, at least long enough for the Metal3 area rule."""
        left, right = min(self.spans[net]) - VIA_END, max(self.spans[net]) + VIA_END
        grow = math.ceil(max(0.0, MIN_TRACK - (right - left)) / 0.01) * 0.005
        return left - grow, right + grow

    def mos(self, device, x):
        """Place one device with its gate contact toward the channel; record its terminals."""
        parameters = {"w": f"{device.w:g}u", "l": f"{device.l:g}u", "ng": str(device.ng)}
        cell = self.pcell("pmos" if device.kind == "pmos" else "nmos", parameters)
        up = device.kind == "nmos"
        edge = 0.0 if up else self.channel_top
        self.draw.place(cell, x, -height(device) if up else edge)

        # Contact the gate beyond the last column
        gate_x, sides = columns(device, x)
        bar = (0.18, 0.48) if up else (-0.48, -0.18)
        self.draw.box("GatPoly", x + 0.34, edge + bar[0], gate_x + 0.15, edge + bar[1])
        if narrow(device):
            self.draw.box("GatPoly", x + 0.37, edge + min(0, bar[0]), x + 0.37 + device.l, edge + max(0, bar[1]))
        gate_y = edge + (0.33 if up else -0.33)
        self.draw.square("Cont", gate_x, gate_y, 0.08)
        self.draw.box("Metal1", gate_x - 0.13, gate_y - 0.18, gate_x + 0.13, gate_y + 0.18)
        self.draw.square("Via1", gate_x, gate_y, VIA_HALF)
        self.terminals.append((device.gate, gate_x, gate_y))

        # Lift each column to Metal2, on a longer pad where a short finger would miss the Metal1 area rule
        column_y = edge + (-0.155 if up else 0.155)
        length = 0.29 if height(device) >= 0.5 else MIN_PAD
        pad = (edge - 0.01 - length, edge - 0.01) if up else (edge + 0.01, edge + 0.01 + length)
        for net, column_x in sides:
            if net in self.strapped:
                strap_y = edge + self.rise[net]
                self.draw.box("Metal1", column_x - 0.105, pad[0], column_x + 0.105, strap_y + 0.145)
                self.draw.square("Via1", column_x, strap_y, VIA_HALF)
                self.straps.setdefault(net, []).append((column_x, strap_y))
                continue
            self.draw.box("Metal1", column_x - 0.105, pad[0], column_x + 0.105, pad[1])
            self.draw.square("Via1", column_x, column_y, VIA_HALF)
            self.terminals.append((net, column_x, column_y))

    def tie(self, x1, x2, y, well):
        """A tie strip with Metal1 over it: N+ in a well, or P+ in the substrate."""
        self.draw.box("Activ", x1, y, x2, y + TIE_HEIGHT)
        if not well:
            self.draw.box("pSD", x1 - 0.1, y - 0.1, x2 + 0.1, y + TIE_HEIGHT + 0.1)
        self.draw.contact_row(x1, x2, y + TIE_HEIGHT / 2)
        self.draw.box("Metal1", x1, y, x2, y + TIE_HEIGHT)

    def tie_riser(self, net, x, y):
        self.draw.square("Via1", x, y, VIA_HALF)
        self.terminals.append((net, x, y))

    def transistors(self):
        """Draw the row, the substrate tie below it and the wells with their ties; return the top of the row."""
        for device, x in self.row:
            self.mos(device, x)
        for net, points in self.straps.items():
            xs, y = [x for x, _ in points], points[0][1]
            self.draw.box("Metal2", min(xs) - VIA_END, y - TRACK_WIDTH / 2, max(xs) + VIA_END, y + TRACK_WIDTH / 2)
        tallest_n = max(height(d) for d, _ in self.row if d.kind == "nmos")
        tallest_p = max(height(d) for d, _ in self.row if d.kind == "pmos")

        # Tie the substrate below the NMOS row
        tie_y = -tallest_n - TIE_SPACE - TIE_HEIGHT
        self.tie(self.left - TIE_OVERHANG, self.right + TIE_OVERHANG, tie_y, well=False)
        self.tie_riser(self.spec.substrate, self.left + SUBSTRATE_RISER, tie_y + TIE_HEIGHT / 2)

        # Draw each well with its tie above the PMOS row
        well_tie_y = self.channel_top + tallest_p + TIE_SPACE
        last = len(self.wells) - 1
        for n, ((body, x1, x2), riser) in enumerate(zip(self.wells, self.well_risers)):
            x1 = self.left - TIE_OVERHANG if n == 0 else x1 - WELL_MARGIN
            x2 = self.right + TIE_OVERHANG if n == last and n > 0 else x2 + WELL_MARGIN
            self.draw.box("NWell", x1 - 0.4, self.channel_top - 0.8, x2 + 0.4, well_tie_y + TIE_HEIGHT + 0.4)
            self.tie(x1, x2, well_tie_y, well=True)
            self.tie_riser(body, riser, well_tie_y + TIE_HEIGHT / 2)
        return well_tie_y + TIE_HEIGHT + 0.4

    def unit_row(self):
        units = [self.devices[name] for name in self.spec.units]
        return units, (len(units) - 1) * UNIT_PITCH + units[0].w + PLATE_MARGIN

    def lift_places(self):
        """(net, x) of every lift from the channel to the capacitor array."""
        if not self.spec.units:
            return []
        units, row_right = self.unit_row()
        groups = {}
        for i, cap in enumerate(units):
            groups.setdefault(cap.bottom, []).append(i * UNIT_PITCH)
        places = [(net, xs[len(xs) // 2] + units[0].w / 2) for net, xs in groups.items()]
        reservoir = self.devices[self.spec.reservoirs[0]]
        return places + [(units[0].top, row_right + RAIL_PAD), (reservoir.bottom, RESERVOIR_TAB)]

    def capacitors(self, bottom):
        """Draw the bank units in one row with the reservoirs above them; record where nets rise to them."""
        units, row_right = self.unit_row()
        reservoirs = [self.devices[name] for name in self.spec.reservoirs]
        rail = units[0].top
        if {cap.top for cap in units + reservoirs} != {rail}:
            raise ValueError("every capacitor of the array shares its top plate")
        if len({(cap.w, cap.l) for cap in units}) != 1:
            raise ValueError("the bank units differ in size")
        unit = units[0]
        y_unit = bottom + ARRAY_SPACE + PLATE_MARGIN
        lift_y = {}

        # Place the units, joining each group's bottom plates below the strap
        cell = self.pcell("cmim", {"w": f"{unit.w:g}u", "l": f"{unit.l:g}u"})
        for i, cap in enumerate(units):
            x = i * UNIT_PITCH
            self.draw.place(cell, x, y_unit)
            if i and units[i - 1].bottom == cap.bottom:
                self.draw.box("Metal5", x - UNIT_PITCH + unit.w, y_unit - PLATE_MARGIN, x, y_unit - 0.1)
            lift_y[cap.bottom] = y_unit - 0.3

        # Strap the top plates to the rail pad
        rail_x = row_right + RAIL_PAD
        self.draw.box("TopMetal1", -PLATE_MARGIN - 0.8, y_unit + 0.16, rail_x + 1.5, y_unit + unit.l - 0.16)
        self.draw.box("Metal5", rail_x - 1.0, y_unit - 0.5, rail_x + 1.0, y_unit + 3.05)
        self.draw.vias("TopVia1", rail_x, y_unit + 2.05, 0.21, 2, 2, 0.84)
        lift_y[rail] = y_unit - 0.1

        # Place the reservoirs two by two
        size = reservoirs[0].w
        if len(reservoirs) != 4 or any((cap.w, cap.l, cap.bottom) != (size, size, reservoirs[0].bottom) for cap in reservoirs):
            raise ValueError("the reservoirs are four equal squares on one bottom net")
        y_bank = y_unit + unit.l + PLATE_MARGIN + BANK_SPACE + PLATE_MARGIN
        cell = self.pcell("cmim", {"w": f"{size:g}u", "l": f"{size:g}u"})
        span = 2 * size + RESERVOIR_GAP
        for i in range(4):
            self.draw.place(cell, (i % 2) * (size + RESERVOIR_GAP), y_bank + (i // 2) * (size + RESERVOIR_GAP))
        self.draw.box("Metal5", -PLATE_MARGIN, y_bank - PLATE_MARGIN, span + PLATE_MARGIN, y_bank + span + PLATE_MARGIN)
        self.draw.box("TopMetal1", -0.7, y_bank - 0.7, span + 0.7, y_bank + span + 0.7)
        self.draw.box("TopMetal1", span, y_bank - 0.7, rail_x + 1.5, y_bank + 2.0)
        self.draw.box("TopMetal1", rail_x - 1.5, y_unit + 0.16, rail_x + 1.5, y_bank + 2.0)

        # Extend their bottom plate to a tab
        self.draw.box("Metal5", RESERVOIR_TAB - 0.8, y_bank - PLATE_MARGIN, -PLATE_MARGIN, y_bank + 1.6)
        lift_y[reservoirs[0].bottom] = y_bank + 0.5

        for net, x in self.lift_places():
            self.lifts.append((net, x, lift_y[net], STRAP_WIDTH, 2))

    def plate_grid(self):
        """The unit size, the column pitch and the x of the first column of the plate array."""
        caps = [self.devices[name] for row in self.spec.plates for name in row if name != "dummy"]
        if len({(cap.w, cap.l, cap.bottom) for cap in caps}) != 1 or caps[0].w != caps[0].l:
            raise ValueError("the plate array holds equal squares on one bottom net")
        size = caps[0].w
        start = dict((device.name, x) for device, x in self.row)[self.spec.plates_at]
        leading = min(next(i for i, name in enumerate(row) if name != "dummy") for row in self.spec.plates)
        pitch = max(size, PAD_WIDTH) + PAD_SPACE
        return caps[0], pitch, start - leading * pitch

    def plate_places(self):
        """(net, x, row) of every lift from the channel to the plate array: one a unit, one from the bottom plate."""
        if not self.spec.plates:
            return []
        cap, pitch, first = self.plate_grid()
        places = [(cap.bottom, first - PLATE_MARGIN - BOTTOM_TAB / 2, None)]
        for r, row in enumerate(self.spec.plates):
            for c, name in enumerate(row):
                if name != "dummy":
                    centre = first + c * pitch + cap.w / 2
                    places.append((self.devices[name].top, centre + (LIFT_OFFSET if r else -LIFT_OFFSET), r))
        return places

    def plate_array(self, bottom):
        """Draw the plate array above the row: units on one Metal5 bottom plate, each top plate on a TopMetal1
        pad out to a Metal5 island, below the lower row and above the upper one; dummies tie their pads to the plate."""
        cap, pitch, first = self.plate_grid()
        size, rows = cap.w, len(self.spec.plates)
        cell = self.pcell("cmim", {"w": f"{size:g}u", "l": f"{size:g}u"})
        low = bottom + 2 * ISLAND_HALF + ISLAND_GAP + PLATE_MARGIN + 0.3
        bases = [low + r * (size + PLATE_ROW_GAP) for r in range(rows)]
        top = bases[-1] + size + PLATE_MARGIN
        right = first + (max(map(len, self.spec.plates)) - 1) * pitch + size + PLATE_MARGIN
        self.draw.box("Metal5", first - PLATE_MARGIN - BOTTOM_TAB, low - PLATE_MARGIN, right, top)

        # Take the bottom plate down from a tab at its left end
        bottom_net, tab_x, _ = self.plate_lifts[0]
        tab_y = low - PLATE_MARGIN + ISLAND_HALF
        self.lifts.append((bottom_net, tab_x, tab_y, LIFT_WIDTH, 1))

        # Place the units, each with its pad and island
        for r, (row, base) in enumerate(zip(self.spec.plates, bases)):
            down = r == 0
            island_y = base - PLATE_MARGIN - ISLAND_GAP - ISLAND_HALF if down else base + size + PLATE_MARGIN + ISLAND_GAP + ISLAND_HALF
            for c, name in enumerate(row):
                x = first + c * pitch
                centre = x + size / 2
                self.draw.place(cell, x, base)
                side = -1 if down else 1
                left, right = sorted((centre - side * ISLAND_HALF, centre + side * (LIFT_OFFSET + ISLAND_HALF - 0.05)))
                self.draw.box("Metal5", left, island_y - ISLAND_HALF, right, island_y + ISLAND_HALF)
                self.draw.square("TopVia1", centre, island_y, 0.21)
                low_end, high_end = sorted((island_y + side * 0.65, base + (size - 0.12 if down else 0.12)))
                self.draw.box("TopMetal1", centre - PAD_WIDTH / 2, low_end, centre + PAD_WIDTH / 2, high_end)
                if name == "dummy":
                    low_end, high_end = sorted((island_y, base - PLATE_MARGIN if down else base + size + PLATE_MARGIN))
                    self.draw.box("Metal5", centre - ISLAND_HALF, low_end, centre + ISLAND_HALF, high_end)
                else:
                    self.lifts.append((self.devices[name].top, centre + side * LIFT_OFFSET, island_y, LIFT_WIDTH, 1))

    def channel(self):
        """Metal3 tracks, a Metal2 riser from every terminal and a Metal4 lift to every plate net."""
        # Draw the tracks, risers and lifts
        for net, y in self.track.items():
            left, right = self.track_ends(net)
            self.draw.box("Metal3", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)

        for net, x, y in self.terminals:
            low, high = sorted((y, self.track[net]))
            self.draw.box("Metal2", x - RISER_WIDTH / 2, low - VIA_END, x + RISER_WIDTH / 2, high + VIA_END)
            self.draw.square("Via2", x, self.track[net], VIA_HALF)

        for net, x, y, width, count in self.lifts:
            self.draw.square("Via3", x, self.track[net], VIA_HALF)
            self.draw.box("Metal4", x - width / 2, self.track[net] - 0.4, x + width / 2, y + 0.4 * (count > 1) + 0.25 * (count == 1))
            self.draw.vias("Via4", x, y, VIA_HALF, count, 1, 0.41)

        # Label every port on its track, in either row
        for net in self.ports:
            if net in self.track:
                x, y = min(self.spans[net]), self.track[net]
            elif self.lower and net in self.lower.track:
                x, y = min(self.lower.spans[net]) + self.shift[0], self.shift[1] - self.lower.track[net]
            else:
                raise ValueError(f"the port {net} reaches no device")
            self.draw.box("Metal3.pin", x - VIA_END, y - TRACK_WIDTH / 2, x + VIA_END, y + TRACK_WIDTH / 2)
            self.draw.text("Metal3.text", net, x, y)

    def build(self):
        plates = {name for row in self.spec.plates for name in row} - {"dummy"}
        rows = [*self.spec.row, *self.spec.below]
        used = {name for name in rows if not name.endswith(".dummy")} | set(self.spec.units) | set(self.spec.reservoirs) | plates
        if used != set(self.devices):
            raise ValueError(f"{self.spec.name}: the layout and the netlist differ in {sorted(used ^ set(self.devices))}")
        self.plan()
        if self.spec.below:
            self.plan_lower()
            self.lower.pack()
        self.pack()
        row_top = self.transistors()
        if self.lower:
            self.draw_lower()
        if self.spec.units:
            self.capacitors(row_top)
        if self.spec.plates:
            self.plate_array(self.channel_top)
        self.channel()
        return self.top


def setup():
    technology = pya.Technology.technology_by_name("sg13g2") if pya.Technology.has_technology("sg13g2") else None
    if technology is None:
        technology = pya.Technology.create_technology("sg13g2")
        technology.load(str(KIT / "tech" / "sg13g2.lyt"))
    import sg13g2_pycell_lib  # noqa: F401


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+", choices=sorted(CELLS))
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "xschem")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "layout")
    arguments = parser.parse_args()
    setup()
    arguments.out.mkdir(parents=True, exist_ok=True)

    for name in arguments.cells:
        print(f"drawing {name} from {arguments.netlists / (name + '.spice')}")
        ports, devices = read_netlist(arguments.netlists / f"{name}.spice")
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        top = Builder(layout, CELLS[name], ports, devices).build()
        path = arguments.out / f"{name}.gds"
        top.write(str(path))
        box = top.dbbox()
        print(f"wrote {path}: {box.width():.1f} um by {box.height():.1f} um")


if __name__ == "__main__":
    main()
