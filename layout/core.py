#!/usr/bin/env python3
"""Core cell layouts"""

import argparse
import os
import re
import sys
from dataclasses import dataclass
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
FINGER_PITCH = 0.51
SLOT_GAP = 0.45
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.24
TRACK_GAP = 0.3
RISER_WIDTH = 0.2
VIA_HALF = 0.095
VIA_END = VIA_HALF + 0.05
FIRST_TRACK = 1.2
ROW_CLEARANCE = 1.2
TIE_HEIGHT = 0.6
TIE_SPACE = 0.6
TIE_OVERHANG = 2.2
WELL_MARGIN = 0.6
SUBSTRATE_RISER = -1.6
WELL_RISER = 1.0

# Capacitor array (um)
UNIT_PITCH = 5.8
RESERVOIR_GAP = 1.5
PLATE_MARGIN = 0.6
ARRAY_SPACE = 3.0
BANK_SPACE = 2.0
STRAP_WIDTH = 0.8
RAIL_PAD = 2.5
RESERVOIR_TAB = -3.0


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
    """One cell of the core: its devices in row order, its bank units in array order and its reservoirs."""
    name: str
    substrate: str
    row: list
    units: list
    reservoirs: list


# Banks: groups of 1, 1, 4 and 6 units, each group with its select gate (and in the booster its driver)
BANK_ROW = [f"{device}{group}" for group in range(4) for device in ("MPB", "MPA", "MNA", "MNB", "MPD", "MND")]
BANK_UNITS = [f"CG{group}_{unit}" for group, count in enumerate((1, 1, 4, 6)) for unit in range(count)]
RESERVOIRS = [f"CB{n}" for n in range(4)]
CELLS = {
    "booster": Cell("booster", "vss", ["MPFB", "MNFB", "MPFI", "MNFI", *BANK_ROW, "MNG", "MPG", "MSW"], BANK_UNITS, RESERVOIRS),
    "sinker": Cell("sinker", "vss", ["MPFB", "MNFB", "MPFI", "MNFI", "MPGD", "MNGD", "MSW",
                                     *[name for name in BANK_ROW if not name.startswith(("MPD", "MND"))]], BANK_UNITS, RESERVOIRS),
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


def columns(device, x):
    """The gate contact's x and the (net, x) of every source and drain column of a device placed at x."""
    gate_x = x + 0.15 + FINGER_PITCH * (device.ng + 1)
    return gate_x, [(device.source if k % 2 == 0 else device.drain, x + 0.15 + FINGER_PITCH * k) for k in range(device.ng + 1)]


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

    def pcell(self, name, parameters):
        """The kit's PCell variant, made once."""
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", parameters)
            if cell is None:
                raise RuntimeError(f"the kit's PCell {name} is not available")
            self.pcells[key] = cell
        return self.pcells[key]

    def plan(self):
        """Slot every device in the row, group the PMOS by well, and pack the nets onto tracks."""
        self.row = []
        x = 0.0
        for name in self.spec.row:
            device = self.devices[name]
            if device.kind == "nmos" and device.body != self.spec.substrate:
                raise ValueError(f"{name} has its body on {device.body}, which is not the substrate")
            self.row.append((device, x))
            x = columns(device, x)[0] + 0.155 + SLOT_GAP
        self.right = x - SLOT_GAP

        # Group the PMOS by body net
        self.wells = []
        for device, x in self.row:
            if device.kind != "pmos":
                continue
            end = columns(device, x)[0] + 0.155
            if self.wells and self.wells[-1][0] == device.body:
                self.wells[-1][2] = end
            elif any(body == device.body for body, _, _ in self.wells):
                raise ValueError(f"the PMOS with body {device.body} are not next to each other in the row")
            else:
                self.wells.append([device.body, x, end])
        if len(self.wells) > 2:
            raise ValueError("a row holds at most two wells, tied at its two ends")
        self.well_risers = [-WELL_RISER, self.right + WELL_RISER][:len(self.wells)]

        # Collect each net's terminals, tie risers and lifts
        spans = {}
        for device, x in self.row:
            gate_x, sides = columns(device, x)
            for net, place in [(device.gate, gate_x), *sides]:
                spans.setdefault(net, []).append(place)
        spans.setdefault(self.spec.substrate, []).append(SUBSTRATE_RISER)
        for (body, _, _), place in zip(self.wells, self.well_risers):
            spans.setdefault(body, []).append(place)
        for net, place in self.lift_places():
            spans.setdefault(net, []).append(place)

        # Run the top plates' net alone on the lowest track, one empty track from the rest. A bottom-plate
        # track beside it adds to its group's capacitance and moves the bank weights.
        self.track, self.spans = {}, spans
        alone = self.devices[self.spec.units[0]].top if self.spec.units else None
        if alone:
            self.track[alone] = FIRST_TRACK
        ends, first = [], FIRST_TRACK + 2 * TRACK_PITCH * bool(alone)
        for net in sorted(set(spans) - {alone}, key=lambda net: min(spans[net])):
            left = min(spans[net]) - VIA_END
            slot = next((n for n, end in enumerate(ends) if end + TRACK_GAP <= left), len(ends))
            ends[slot:slot + 1] = [max(spans[net]) + VIA_END]
            self.track[net] = first + slot * TRACK_PITCH
        self.channel_top = max(self.track.values()) + ROW_CLEARANCE

    def mos(self, device, x):
        """Place one device with its gate contact toward the channel; record its terminals."""
        finger = device.w / device.ng
        parameters = {"w": f"{device.w:g}u", "l": f"{device.l:g}u", "ng": str(device.ng)}
        cell = self.pcell("pmos" if device.kind == "pmos" else "nmos", parameters)
        up = device.kind == "nmos"
        edge = 0.0 if up else self.channel_top
        self.draw.place(cell, x, -finger if up else edge)

        # Contact the gate beyond the last column
        gate_x, sides = columns(device, x)
        bar = (0.18, 0.48) if up else (-0.48, -0.18)
        self.draw.box("GatPoly", x + 0.34, edge + bar[0], gate_x + 0.15, edge + bar[1])
        gate_y = edge + (0.33 if up else -0.33)
        self.draw.square("Cont", gate_x, gate_y, 0.08)
        self.draw.box("Metal1", gate_x - 0.13, gate_y - 0.18, gate_x + 0.13, gate_y + 0.18)
        self.draw.square("Via1", gate_x, gate_y, VIA_HALF)
        self.terminals.append((device.gate, gate_x, gate_y))

        # Lift each column to Metal2
        column_y = edge + (-0.155 if up else 0.155)
        for net, column_x in sides:
            self.draw.box("Metal1", column_x - 0.105, column_y - 0.145, column_x + 0.105, column_y + 0.145)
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
        tallest_n = max(d.w / d.ng for d, _ in self.row if d.kind == "nmos")
        tallest_p = max(d.w / d.ng for d, _ in self.row if d.kind == "pmos")

        # Tie the substrate below the NMOS row
        tie_y = -tallest_n - TIE_SPACE - TIE_HEIGHT
        self.tie(-TIE_OVERHANG, self.right + TIE_OVERHANG, tie_y, well=False)
        self.tie_riser(self.spec.substrate, SUBSTRATE_RISER, tie_y + TIE_HEIGHT / 2)

        # Draw each well with its tie above the PMOS row
        well_tie_y = self.channel_top + tallest_p + TIE_SPACE
        last = len(self.wells) - 1
        for n, ((body, x1, x2), riser) in enumerate(zip(self.wells, self.well_risers)):
            x1 = -TIE_OVERHANG if n == 0 else x1 - WELL_MARGIN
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
            self.lifts.append((net, x, lift_y[net]))

    def channel(self):
        """Metal3 tracks, a Metal2 riser from every terminal and a Metal4 lift to every plate net."""
        # Draw the tracks, risers and lifts
        for net, y in self.track.items():
            self.draw.box("Metal3", min(self.spans[net]) - VIA_END, y - TRACK_WIDTH / 2, max(self.spans[net]) + VIA_END, y + TRACK_WIDTH / 2)

        for net, x, y in self.terminals:
            low, high = sorted((y, self.track[net]))
            self.draw.box("Metal2", x - RISER_WIDTH / 2, low - VIA_END, x + RISER_WIDTH / 2, high + VIA_END)
            self.draw.square("Via2", x, self.track[net], VIA_HALF)

        for net, x, y in self.lifts:
            self.draw.square("Via3", x, self.track[net], VIA_HALF)
            self.draw.box("Metal4", x - STRAP_WIDTH / 2, self.track[net] - 0.4, x + STRAP_WIDTH / 2, y + 0.4)
            self.draw.vias("Via4", x, y, VIA_HALF, 2, 1, 0.41)

        # Label every port on its track
        for net in self.ports:
            if net not in self.track:
                raise ValueError(f"the port {net} reaches no device")
            x, y = min(self.spans[net]), self.track[net]
            self.draw.box("Metal3.pin", x - VIA_END, y - TRACK_WIDTH / 2, x + VIA_END, y + TRACK_WIDTH / 2)
            self.draw.text("Metal3.text", net, x, y)

    def build(self):
        used = set(self.spec.row) | set(self.spec.units) | set(self.spec.reservoirs)
        if used != set(self.devices):
            raise ValueError(f"{self.spec.name}: the layout and the netlist differ in {sorted(used ^ set(self.devices))}")
        self.plan()
        row_top = self.transistors()
        if self.spec.units:
            self.capacitors(row_top)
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
