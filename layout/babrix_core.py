#!/usr/bin/env python3
"""Draws babrix_core: both branches' split final drivers and output inverters as one common-centroid
row of unit slices, ABBAABBA, with dummy columns, guard rings and stacked top-metal plates."""

import json
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
}
LABELS = {"met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PINS = {"met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

# cut size and spacing, and the least enclosure of the metal below and above, nm
CUTS = {"licon": (170, 170), "mcon": (170, 190), "via1": (150, 170), "via2": (200, 200),
        "via3": (200, 200), "via4": (800, 800)}
ENCLOSURE = {"via2": (85, 85), "via3": (90, 90), "via4": (190, 310)}

# one unit slice in fingers of 5 um, as in babrix_core_unit of the schematic
FINGER = 5000
PITCH = 430
MP_ROWS = (30, 30, 30, 30)
MN_ROWS = (22, 22)
PGP, PGN, NGN, NGP = 20, 10, 6, 6
DUMMY_FINGERS = 6
GAP = 1250

# common-centroid placement of the slices, west to east
ARRAY = "ABBAABBA"

# row frame, nm from the bottom of a row's diffusion
SOURCE_BUS = (300, 2350)
DRAIN_BUS = (2650, 4700)
ROW_PITCH = 6000

# unit frame, south to north: the driver row, the output pmos rows in the vddpa well, the nmos rows
MP_BASE = 10110
MP_RING = (MP_BASE - 940, MP_BASE + (len(MP_ROWS) - 1) * ROW_PITCH + 5500 + 820)
MN_RING = (MP_RING[1] + 310, MP_RING[1] + 310 + 1320 + ROW_PITCH + 6320)
MN_BASE = MN_RING[0] + 1320
ROWS = {"driver": 1320, **{f"mp{k}": MP_BASE + k * ROW_PITCH for k in range(len(MP_ROWS))},
        "mn0": MN_BASE, "mn1": MN_BASE + ROW_PITCH}
RINGS = {"driver": ("n", 380, 7540), "mp": ("n", *MP_RING), "nmos": ("p", *MN_RING)}
WELLS = {"driver": (200, 7720), "mp": (MP_RING[0] - 180, MP_RING[1] + 180)}
OUT_ROWS = tuple(f"mp{k}" for k in range(len(MP_ROWS))) + ("mn0", "mn1")
RING = 410
RING_CLEARANCE = 650
WIRE = 500
UNIT_TOP = MN_RING[1]

# via stacks from the drain buses up to the output plate: islands as long as two via4 cuts need,
# spaced so that the supply plates keep about half their width between the holes
ISLAND = 2800
ISLAND_PITCH = 6450
STACK = (DRAIN_BUS[0] + 550, DRAIN_BUS[1])
PLATE_SPACE = 400
MET5_SPACE = 1600

# north of the array: each column's supply plates turn into the spines, vss on met3 under vddpa_a on
# met4 under vddpa_b on met5; branch B's plates step up to met5 in the gap before the spines
GAP_NORTH = (UNIT_TOP + 400, UNIT_TOP + 3600)
SPINE_NORTH = 14000

# south of the array: the signal channel, then out_a's spine and out_b's below it on met5; each
# column's output reaches them on two met5 stripes, and branch B's cross under out_a's spine on met4
# bridges
SIGNALS = ("in_a", "in_b", "ng_a", "ng_b", "pg_a", "pg_b")
BUS = 400
BUS_PITCH = 700
CHANNEL = 5020
STEP_SOUTH = (-3420, -200)
SPINE_SOUTH = 9000
BRIDGE = 12000
STRIPE = 4000

# the vdd array abuts the west edge, where only vdd (met4) and vss (met3) may reach it
WEST = MET5_SPACE

# the drivers' return: a vss plate on met3 under the vdd band in every column, with feet down into the
# signal channel at the column's edges, where met4 bars join the feet across the side channels
RETURN_BAR = (-1900, -300)
RETURN = (RETURN_BAR[0], MP_RING[0] - PLATE_SPACE)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, cell, layer, x0, y0, x1, y1):
        cell.shapes(self.index[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def region(self, cell, layer, region):
        cell.shapes(self.index[layer]).insert(region)

    def cuts(self, cell, layer, x0, y0, x1, y1):
        """As many cuts as fit in a box, centred on the 5 nm grid."""
        size, space = CUTS[layer]
        columns = (x1 - x0 - size) // (size + space) + 1
        rows = (y1 - y0 - size) // (size + space) + 1
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {layer} in ({x0}, {y0}; {x1}, {y1})")
        left = x0 + (x1 - x0 - columns * size - (columns - 1) * space) // 10 * 5
        bottom = y0 + (y1 - y0 - rows * size - (rows - 1) * space) // 10 * 5
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.box(cell, layer, x, y, x + size, y + size)

    def via(self, cell, layer, x0, y0, x1, y1, margin=None):
        """Cuts of one via layer inside the overlap of the metals below and above, drawn on the box."""
        margin = max(ENCLOSURE[layer]) if margin is None else margin
        self.cuts(cell, layer, x0 + margin, y0 + margin, x1 - margin, y1 - margin)

    def label(self, cell, layer, text, x0, y0, x1, y1, along=None):
        label(self, cell, layer, text, x0, y0, x1, y1, along)



def label(drawing, cell, layer, text, x0, y0, x1, y1, along=None):
    """A port's text at the box's middle, where Magic puts its node, and its pin on the box or over
    all of the metal under the box along, for a pin that the level above joins along a bus."""
    drawing.box(cell, layer, x0, y0, x1, y1)
    pin = db.Region(db.Box(x0, y0, x1, y1))
    if along is not None:
        pin += db.Region(db.Box(*along)) & db.Region(cell.begin_shapes_rec(drawing.index[layer]))
    cell.shapes(drawing.layout.layer(*PINS[layer])).insert(pin.merged())
    for spec in (LABELS[layer], PINS[layer]):
        cell.shapes(drawing.layout.layer(*spec)).insert(db.Text(text, db.Trans((x0 + x1) // 2, (y0 + y1) // 2)))

def mos(drawing, name, kind, fingers, gate="top", tied=False):
    """A fingered device with sources on the even strips, its met2 source bus below the drain bus."""
    cell = drawing.layout.create_cell(name)
    box = lambda layer, *corners: drawing.box(cell, layer, *corners)
    right = fingers * PITCH
    box("diff", -125, 0, right + 125, FINGER)
    box("nsdm" if kind == "n" else "psdm", -250, -125, right + 250, FINGER + 125)
    if kind == "p":
        # magic derives pdiff cell by cell, so every pmos carries its own piece of well
        box("nwell", -425, -300, right + 425, FINGER + 300)

    # gates joined by a contacted poly bar; the contacts keep 0.235 um from pdiff
    sign, base = (1, FINGER) if gate == "top" else (-1, 0)
    edge = lambda offset: base + sign * offset
    first, last = 130, (fingers - 1) * PITCH + 300
    for i in range(fingers):
        x = i * PITCH + 140
        box("poly", x, edge(-FINGER - 130), x + 150, edge(500))
    box("poly", first - 80, edge(130), last + 80, edge(500))
    for i in range(fingers):
        box("licon", i * PITCH + 130, edge(240), i * PITCH + 300, edge(410))
    box("npc", first - 100, edge(140), last + 100, edge(510))
    box("li", first - 80, edge(240), last + 80, edge(410))
    drawing.cuts(cell, "mcon", first - 80, min(edge(240), edge(410)), last + 80, max(edge(240), edge(410)))
    box("met1", first - 140, edge(210), last + 140, edge(440))

    # sources and drains
    for i in range(fingers + 1):
        x = i * PITCH
        drawing.cuts(cell, "licon", x - 85, 60, x + 85, FINGER - 60)
        box("li", x - 85, 125, x + 85, FINGER - 125)
        # met1 only over its own bus, so that neighbouring source and drain strips face on li alone
        bus = SOURCE_BUS if i % 2 == 0 else DRAIN_BUS
        strip = (195, bus[1] + 100) if i % 2 == 0 else (bus[0] - 100, FINGER - 195)
        drawing.cuts(cell, "mcon", x - 85, strip[0] + 60, x + 85, strip[1] - 60)
        box("met1", x - 130, strip[0], x + 130, strip[1])
        drawing.cuts(cell, "via1", x - 75, bus[0] + 85, x + 75, bus[1] - 85)
    for bus in (SOURCE_BUS, DRAIN_BUS):
        box("met2", -130, bus[0], right + 130, bus[1])

    # a dummy has every terminal on its supply: gate and drain bus dropped onto the source bus
    if tied:
        box("met2", -570, SOURCE_BUS[0], -250, edge(570) if gate == "top" else DRAIN_BUS[1])
        box("met2", -570, SOURCE_BUS[0], 0, SOURCE_BUS[1])
        box("met2", -570, DRAIN_BUS[0], 0, DRAIN_BUS[1])
        box("met1", -570, edge(210), first - 140, edge(530))
        drawing.cuts(cell, "via1", -570, min(edge(210), edge(530)), -250, max(edge(210), edge(530)))
    return cell


def ring(drawing, cell, kind, x0, y0, x1, y1):
    """A tap ring with its outer edge on the box, contacted up to met1."""
    implant = "nsdm" if kind == "n" else "psdm"
    half = RING // 2
    sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1), (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        drawing.box(cell, "tap", sx0, sy0, sx1, sy1)
        drawing.box(cell, implant, sx0 - 125, sy0 - 125, sx1 + 125, sy1 + 125)
    horizontal = [(x0 + RING, y0 + 120, x1 - RING, y0 + RING - 120), (x0 + RING, y1 - RING + 120, x1 - RING, y1 - 120)]
    vertical = [(x0 + 120, y0 + RING, x0 + RING - 120, y1 - RING), (x1 - RING + 120, y0 + RING, x1 - 120, y1 - RING)]
    for box in horizontal + vertical:
        drawing.cuts(cell, "licon", *box)
    for cx0, cy0, cx1, cy1 in [(x0 + 40, y0 + half - 85, x1 - 40, y0 + half + 85), (x0 + 40, y1 - half - 85, x1 - 40, y1 - half + 85)]:
        drawing.box(cell, "li", cx0, cy0, cx1, cy1)
        drawing.cuts(cell, "mcon", cx0 + 400, cy0, cx1 - 400, cy1)
        drawing.box(cell, "met1", cx0 + 20, cy0 - 60, cx1 - 20, cy1 + 60)
    for cx0, cy0, cx1, cy1 in [(x0 + half - 85, y0 + 40, x0 + half + 85, y1 - 40), (x1 - half - 85, y0 + 40, x1 - half + 85, y1 - 40)]:
        drawing.box(cell, "li", cx0, cy0, cx1, cy1)
        drawing.cuts(cell, "mcon", cx0, cy0 + 400, cx1, cy1 - 400)
        drawing.box(cell, "met1", cx0 - 60, cy0 + 20, cx1 + 60, cy1 - 20)


class Unit:
    """One slice of one branch, or a dummy column with every device tied to its supply."""

    def __init__(self, drawing, name, dummy=False):
        self.drawing = drawing
        self.dummy = dummy
        self.cell = drawing.layout.create_cell(name)
        if dummy:
            self.devices = {row: [("p" if row == "driver" or row.startswith("mp") else "n", DUMMY_FINGERS, 0, "top")] for row in ROWS}
            self.clearance = RING_CLEARANCE + 250
            self.origin = RING + self.clearance + 180 + 300
        else:
            self.clearance = RING_CLEARANCE
            self.devices = {
                "driver": [("p", NGP, 0, "top"), ("p", PGP, NGP * PITCH + GAP, "top")],
                **{f"mp{k}": [("p", fingers, 0, "top")] for k, fingers in enumerate(MP_ROWS)},
                "mn0": [("n", NGN, 0, "bottom"), ("n", MN_ROWS[0], NGN * PITCH + GAP, "top")],
                "mn1": [("n", MN_ROWS[1], 0, "top"), ("n", PGN, MN_ROWS[1] * PITCH + GAP, "top")],
            }
            self.origin = 3240
        self.content = max(x + fingers * PITCH for devices in self.devices.values() for _, fingers, x, _ in devices)
        self.ring_x = (self.origin - self.clearance - RING, self.origin + self.content + self.clearance + RING)
        well_right = self.ring_x[1] + 180
        # a dummy keeps room beside its well for the return wire next to the first or last slice
        self.width = well_right + (300 + 300 if dummy else 300 + 2 * WIRE + 900 + 300)
        self.wires = {("left", "in"): 450, ("left", "ng"): 1250,
                      ("right", "pg"): well_right + 300, ("right", "in"): well_right + 1200}
        # the output device of each output row: the only one in a pmos row, the wider one in an nmos row
        self.outputs = {row: (1 if row == "mn0" else 0) for row in OUT_ROWS}
        self.stacks = {"out": [], "supply": [], "vss": [], "vdd": []}
        self.draw()

    def x(self, relative):
        return self.origin + relative

    def span(self, row, index):
        _, fingers, x, _ = self.devices[row][index]
        return self.x(x - 130), self.x(x + fingers * PITCH + 130)

    def draw(self):
        drawing, cell = self.drawing, self.cell
        for row, devices in self.devices.items():
            for index, (kind, fingers, x, gate) in enumerate(devices):
                name = f"{cell.name}_{row}_{index}"
                device = mos(drawing, name, kind, fingers, gate, tied=self.dummy)
                cell.insert(db.CellInstArray(device.cell_index(), db.Trans(self.x(x), ROWS[row])))

        # wells, and a guard ring around each device type
        for y0, y1 in WELLS.values():
            drawing.box(cell, "nwell", self.ring_x[0] - 180, y0, self.ring_x[1] + 180, y1)
        for kind, y0, y1 in RINGS.values():
            ring(drawing, cell, kind, self.ring_x[0], y0, self.ring_x[1], y1)
        self.plates()
        if not self.dummy:
            self.gates_and_drivers()
        self.returns()

    def islands(self, row, index):
        """x spans of the via stacks along one device's drain bus."""
        x0, x1 = self.span(row, index)
        count = max(1, (x1 - x0 - ISLAND) // ISLAND_PITCH + 1)
        left = x0 + (x1 - x0 - ISLAND - (count - 1) * ISLAND_PITCH) // 10 * 5
        return [(left + k * ISLAND_PITCH, left + k * ISLAND_PITCH + ISLAND) for k in range(count)]

    def plates(self):
        """Source buses to their supply plates, drain buses through islands up to the output plate.

        Over the pmos rows the branch's vddpa runs on met3, so that the output plate on met5 sees it
        across two dielectrics; north of them it steps up to met4, over vss on met3.
        """
        drawing, cell = self.drawing, self.cell
        left, right = self.ring_x
        top_row = ROWS[f"mp{len(MP_ROWS) - 1}"]
        rail3 = db.Region(db.Box(left, MP_RING[0], right, MP_RING[1]))
        rail4 = db.Region(db.Box(left, top_row + SOURCE_BUS[0], right, GAP_NORTH[1]))
        ground = db.Region(db.Box(left, MN_RING[0] + 100, right, GAP_NORTH[1]))
        holes3, holes4 = db.Region(), db.Region()

        for row, devices in self.devices.items():
            for index, (kind, *_) in enumerate(devices):
                x0, x1 = self.span(row, index)
                source = (x0, ROWS[row] + SOURCE_BUS[0], x1, ROWS[row] + SOURCE_BUS[1])
                if row == "driver":
                    # vdd on met3 pads up to the band over the driver row, so that the return plate
                    # keeps the whole height under the output stripes
                    for low, high in self.pad_windows():
                        pad = (max(source[0], low), source[1], min(source[2], high), source[3])
                        if pad[2] - pad[0] < 2 * ENCLOSURE["via3"][0] + CUTS["via3"][0]:
                            continue
                        self.stacks["vdd"].append(pad)
                        drawing.box(cell, "met3", *pad)
                        drawing.via(cell, "via2", *pad)
                        drawing.via(cell, "via3", *pad)
                else:
                    self.stacks["supply" if kind == "p" else "vss"].append(source)
                    drawing.via(cell, "via2", *source)
                if self.dummy or row not in OUT_ROWS or index != self.outputs[row]:
                    continue
                y0, y1 = ROWS[row] + STACK[0], ROWS[row] + STACK[1]
                for x0, x1 in self.islands(row, index):
                    self.stacks["out"].append((x0, y0, x1, y1))
                    drawing.box(cell, "met3", x0, y0, x1, y1)
                    drawing.via(cell, "via2", x0, y0, x1, y1)
                    drawing.via(cell, "via3", x0, y0, x1, y1)
                    drawing.box(cell, "met4", x0, y0, x1, y1)
                    drawing.via(cell, "via4", x0, y0, x1, y1, margin=190)
                    holes3.insert(db.Box(x0, y0, x1, y1))
                    holes4.insert(db.Box(x0, y0, x1, y1))

        # vddpa steps from met3 up to met4 over the top pmos row's source bus and the ring above it
        for y0, y1 in ((top_row + SOURCE_BUS[0], top_row + SOURCE_BUS[1]), (top_row + STACK[1] + PLATE_SPACE, MP_RING[1])):
            drawing.via(cell, "via3", left, y0, right, y1)

        # ring ties: side strips of each ring up to its met3 plate, the driver ring's on to the vdd band
        for name, (kind, y0, y1) in RINGS.items():
            for x in (left + RING // 2, right - RING // 2):
                for bottom in range(y0 + 1500, y1 - 3200 + 1, 6000):
                    tie = (x - 160, bottom, x + 160, bottom + 1700)
                    drawing.box(cell, "met2", *tie)
                    drawing.cuts(cell, "via1", tie[0] + 85, tie[1] + 85, tie[2] - 85, tie[3] - 85)
                    drawing.box(cell, "met3", tie[0] - 40, tie[1], tie[2] + 40, tie[3])
                    drawing.cuts(cell, "via2", tie[0] + 20, tie[1] + 85, tie[2] - 20, tie[3] - 85)
                    if name == "driver":
                        drawing.cuts(cell, "via3", tie[0] + 20, tie[1] + 90, tie[2] - 20, tie[3] - 90)

        holes3 = holes3.sized(PLATE_SPACE)
        drawing.region(cell, "met3", rail3 - holes3)
        drawing.region(cell, "met3", ground - holes3)
        drawing.region(cell, "met4", rail4 - holes4.sized(PLATE_SPACE))

    def gates_and_drivers(self):
        """Gate bars and driver drains out to the side channels, whose wires run to the unit's bottom."""
        drawing, cell = self.drawing, self.cell
        links = []

        def gate(row, index, wire):
            _, fingers, x, side = self.devices[row][index]
            y = ROWS[row] + (FINGER + 210 if side == "top" else -530)
            if wire[0] == "left":
                pad, bar_end = (self.x(-470), self.x(-150)), self.x(x - 10)
                drawing.box(cell, "met1", pad[1], y + (0 if side == "top" else 90), bar_end, y + (230 if side == "top" else 320))
            else:
                bar_end = self.x(x + (fingers - 1) * PITCH + 440)
                pad = (bar_end + 150, bar_end + 470)
                drawing.box(cell, "met1", bar_end, y + (0 if side == "top" else 90), pad[0], y + (230 if side == "top" else 320))
            drawing.box(cell, "met1", pad[0], y, pad[1], y + 320)
            drawing.cuts(cell, "via1", pad[0], y, pad[1], y + 320)
            links.append((wire, pad, y - 40, y + 360))

        def drain(row, index, wire):
            x0, x1 = self.span(row, index)
            links.append((wire, (x0, x0) if wire[0] == "left" else (x1, x1), ROWS[row] + DRAIN_BUS[0], ROWS[row] + DRAIN_BUS[1]))

        gate("driver", 0, ("left", "in"))
        gate("driver", 1, ("right", "in"))
        gate("mn0", 0, ("left", "in"))
        gate("mn0", 1, ("left", "ng"))
        gate("mn1", 0, ("left", "ng"))
        gate("mn1", 1, ("right", "in"))
        for k in range(len(MP_ROWS)):
            gate(f"mp{k}", 0, ("right", "pg"))
        drain("driver", 0, ("left", "ng"))
        drain("driver", 1, ("right", "pg"))
        drain("mn0", 0, ("left", "ng"))
        drain("mn1", 1, ("right", "pg"))

        tops = {}
        for wire, (x0, x1), y0, y1 in links:
            x = self.wires[wire]
            if wire[0] == "left":
                drawing.box(cell, "met2", x - 100, y0, x1, y1)
            else:
                drawing.box(cell, "met2", x0, y0, x + WIRE + 100, y1)
            drawing.cuts(cell, "via2", x, y0 + 85, x + WIRE, y1 - 85)
            tops[wire] = max(tops.get(wire, 0), y1)
        for wire, x in self.wires.items():
            drawing.box(cell, "met3", x, 0, x + WIRE, tops[wire])
        self.wire_top = max(tops.values())

    def feet(self):
        """x spans of the return plate's feet at the column's west and east edges."""
        if self.dummy:
            return (0, self.width), (0, self.width)
        west = self.wires[("left", "ng")] + WIRE + PLATE_SPACE
        east = self.wires[("right", "pg")] - PLATE_SPACE
        stripes = self.stripe_reach()
        return (west, stripes[0] - PLATE_SPACE), (stripes[1] + PLATE_SPACE, east)

    def stripe_reach(self):
        """The x span that the output's two met5 stripes may take in this column, wherever the column stands."""
        middle = self.width // 2
        return middle - BRIDGE // 2 - MET5_SPACE // 4, middle + BRIDGE // 2 + MET5_SPACE // 4

    def pad_windows(self):
        """x spans where the drivers' sources may rise to the vdd band, clear of the stripes' reach."""
        if self.dummy:
            _, fingers, x, _ = self.devices["driver"][0]
            return [(0, self.x(x + fingers * PITCH // 2))]
        middle = self.width // 2
        west, east = self.stripe_reach()
        gap = BRIDGE // 2 - STRIPE - MET5_SPACE // 4
        return [(0, west - PLATE_SPACE), (middle - gap + PLATE_SPACE, middle + gap - PLATE_SPACE),
                (east + PLATE_SPACE, self.width)]

    def returns(self):
        """The vss plate over the driver row, clear of every other met3 of the column."""
        drawing, cell = self.drawing, self.cell
        (west, west_end), (east_start, east) = self.feet()
        plate = db.Region(db.Box(west, 0, east, RETURN[1]))
        plate += db.Region(db.Box(west, RETURN[0], west_end, 0))
        plate += db.Region(db.Box(east_start, RETURN[0], east, 0))
        others = db.Region(cell.begin_shapes_rec(drawing.index["met3"])).sized(PLATE_SPACE)
        # slivers narrower than the least met3 width dropped
        plate = (plate - others).sized(-150).sized(150)
        drawing.region(cell, "met3", plate)


def build():
    drawing = Drawing()
    unit = Unit(drawing, "babrix_core_unit")
    dummy = Unit(drawing, "babrix_core_dummy", dummy=True)
    top = drawing.layout.create_cell("babrix_core")
    box = lambda layer, *corners: drawing.box(top, layer, *corners)

    # columns, west to east: dummy, the slices, dummy
    columns = [("dummy", 0, "A")]
    x = dummy.width
    for branch in ARRAY:
        columns.append(("unit", x, branch))
        x += unit.width
    columns.append(("dummy", x, "A"))
    width = x + dummy.width
    for kind, x, _ in columns:
        cell = unit if kind == "unit" else dummy
        top.insert(db.CellInstArray(cell.cell.cell_index(), db.Trans(x, 0)))

    # north: each column's plates step into the spines
    spine = (GAP_NORTH[1] + PLATE_SPACE, GAP_NORTH[1] + PLATE_SPACE + SPINE_NORTH)
    box("met3", 0, spine[0] - PLATE_SPACE, width, spine[1])
    box("met4", WEST, spine[0], width, spine[1])
    box("met5", WEST, spine[0], width, spine[1])
    for kind, x, branch in columns:
        cell = unit if kind == "unit" else dummy
        left, right = x + cell.ring_x[0], x + cell.ring_x[1]
        if branch == "A":
            box("met4", left, GAP_NORTH[1], right, spine[0])
        else:
            box("met5", left, GAP_NORTH[0], right, spine[0])
            drawing.via(top, "via4", left, GAP_NORTH[0], right, GAP_NORTH[1])

    # south: signal buses, then the output spines
    def bus_y(name):
        k = SIGNALS.index(name)
        y0 = -300 - k * BUS_PITCH - BUS
        return y0, y0 + BUS

    for name in SIGNALS:
        y0, y1 = bus_y(name)
        box("met2", 300, y0, columns[-1][1], y1)
    for kind, x, branch in columns:
        if kind != "unit":
            continue
        for (side, wire), wx in unit.wires.items():
            y0, y1 = bus_y(f"{wire}_{branch.lower()}")
            box("met3", x + wx, y0, x + wx + WIRE, 0)
            drawing.cuts(top, "via2", x + wx, y0 + 100, x + wx + WIRE, y1 - 100)

    # vdd band over the driver rows
    _, vdd0, vdd1 = RINGS["driver"]
    box("met4", 0, vdd0, width, vdd1)

    # output plates on met5 from the nmos rows down to the spines
    out_a = (-CHANNEL - SPINE_SOUTH, -CHANNEL)
    out_b = (out_a[0] - MET5_SPACE - SPINE_SOUTH, out_a[0] - MET5_SPACE)
    box("met5", WEST, out_a[0], width, out_a[1])
    box("met5", WEST, out_b[0], width, out_b[1])
    plate_top = ROWS["mn1"] + DRAIN_BUS[1] + 400
    for k, (kind, x, branch) in enumerate(columns):
        if kind != "unit":
            continue
        west = x + (0 if columns[k - 1][2] == branch and columns[k - 1][0] == "unit" else MET5_SPACE // 2)
        east = x + unit.width - (0 if k + 1 < len(columns) and columns[k + 1][2] == branch and columns[k + 1][0] == "unit" else MET5_SPACE // 2)
        box("met5", west, MP_RING[0], east, plate_top)

        # two stripes south over the driver row and the channel, which keep the output off the vdd band
        middle = (west + east) // 2
        bridge = (middle - BRIDGE // 2, middle + BRIDGE // 2)
        bottom = out_a[1] if branch == "A" else STEP_SOUTH[0]
        for x0 in (bridge[0], bridge[1] - STRIPE):
            box("met5", x0, bottom, x0 + STRIPE, MP_RING[0])
        if branch == "B":
            box("met5", bridge[0], STEP_SOUTH[0], bridge[1], STEP_SOUTH[1])
            box("met4", bridge[0], out_b[0], bridge[1], STEP_SOUTH[1])
            drawing.via(top, "via4", bridge[0], STEP_SOUTH[0], bridge[1], STEP_SOUTH[1])
            drawing.via(top, "via4", bridge[0], out_b[0], bridge[1], out_b[1])

    # the drivers' return: a wire from the nmos rows' plates down every side channel, met4 bars that join
    # the columns' plates across the side channels south of the band, and met5 bridges over the band
    # there, kept to the channels, where the outputs' stripes see least of them
    outputs = db.Region(top.begin_shapes_rec(drawing.index["met5"])).sized(MET5_SPACE)
    bars, bridges, joints = db.Region(), db.Region(), db.Region()
    for (kind, x, _), (next_kind, next_x, _) in zip(columns, columns[1:]):
        cell, next_cell = (unit if kind == "unit" else dummy), (unit if next_kind == "unit" else dummy)
        west_foot, east_foot = cell.feet()[1], next_cell.feet()[0]
        bar = db.Box(max(x + west_foot[0], WEST), RETURN_BAR[0], min(next_x + east_foot[1], width - PLATE_SPACE), RETURN_BAR[1])
        bars.insert(bar)
        for x0, x1 in ((x + west_foot[0], x + west_foot[1]), (next_x + east_foot[0], next_x + east_foot[1])):
            joints.insert(db.Box(max(x0, bar.left), bar.bottom, min(x1, bar.right), bar.top))
        reach = (WEST if kind == "dummy" else x + west_foot[1], width if next_kind == "dummy" else next_x + east_foot[0])
        bridges.insert(db.Box(reach[0], RETURN_BAR[0], reach[1], vdd1))

        # beside a dummy the wire runs into the dummy's plate, so it keeps the large-metal space there
        space = 300 if kind == next_kind == "unit" else PLATE_SPACE
        west = x + (unit.wires[("right", "in")] + WIRE + space if kind == "unit" else cell.ring_x[1] + PLATE_SPACE)
        east = next_x + (unit.wires[("left", "in")] - space if next_kind == "unit" else next_cell.ring_x[0] - PLATE_SPACE)
        box("met3", west, RETURN[0], east, unit.wire_top + PLATE_SPACE)
        box("met3", x + cell.ring_x[1], unit.wire_top + PLATE_SPACE, next_x + next_cell.ring_x[0], GAP_NORTH[1])
        joints.insert(db.Box(west, bar.bottom, east, bar.top))
    drawing.region(top, "met4", bars)
    for joint in joints.merged().each():
        joint = joint.bbox()
        drawing.via(top, "via3", joint.left, joint.bottom, joint.right, joint.top)
    bridges = (bridges - outputs).sized(-MET5_SPACE // 2).sized(MET5_SPACE // 2)
    drawing.region(top, "met5", bridges)
    for joint in (bars & bridges).each():
        joint = joint.bbox()
        drawing.via(top, "via4", joint.left, joint.bottom, joint.right, joint.top)

    # the band reaches up to the mp rows' well wherever no stripe lies above it
    drawing.region(top, "met4", db.Region(db.Box(0, vdd1, width, RETURN[1])) - outputs.sized(PLATE_SPACE - MET5_SPACE))

    # ports on the spines' middles, and the gate nets that the benches probe
    middle = width // 2
    drawing.label(top, "met5", "out_a", middle - 1000, out_a[0], middle + 1000, out_a[1], along=(WEST, out_a[0], width, out_a[1]))
    drawing.label(top, "met5", "out_b", middle - 1000, out_b[0], middle + 1000, out_b[1], along=(WEST, out_b[0], width, out_b[1]))
    drawing.label(top, "met3", "vss", middle - 1000, spine[0], middle + 1000, spine[1], along=(0, spine[0], width, spine[1]))
    drawing.label(top, "met4", "vddpa_a", middle - 1000, spine[0], middle + 1000, spine[1], along=(WEST, spine[0], width, spine[1]))
    drawing.label(top, "met5", "vddpa_b", middle - 1000, spine[0], middle + 1000, spine[1], along=(WEST, spine[0], width, spine[1]))
    drawing.label(top, "met4", "vdd", 0, vdd0, 1000, vdd1)
    for name in SIGNALS:
        y0, y1 = bus_y(name)
        drawing.label(top, "met2", name, 300, y0, 900, y1)

    stacks = {net: [] for net in ("out_a", "out_b", "vss", "vddpa_a", "vddpa_b", "vdd")}
    for kind, x, branch in columns:
        cell = unit if kind == "unit" else dummy
        nets = {"out": f"out_{branch.lower()}", "supply": f"vddpa_{branch.lower()}", "vss": "vss", "vdd": "vdd"}
        for role, boxes in cell.stacks.items():
            stacks[nets[role]] += [(x + x0, y0, x + x1, y1) for x0, y0, x1, y1 in boxes]
    return drawing, top, {"stacks": stacks, "columns": (0, 0, width, UNIT_TOP)}


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else "build/gds/babrix_core.gds")
    drawing, top, regions = build()
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(out))

    # column and via-stack boxes in um, for the strap resistance of the RC extraction
    um = lambda box: [value / 1000 for value in box]
    regions = {"stacks": {net: [um(box) for box in boxes] for net, boxes in regions["stacks"].items()},
               "columns": um(regions["columns"])}
    out.with_suffix(".regions.json").write_text(json.dumps(regions) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
