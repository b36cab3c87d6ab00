#!/usr/bin/env python3
"""Draws babrix_core: both branches' split final drivers and output inverters as one common-centroid
array of unit slices, ABBA over BAAB, with dummy columns, guard rings and top-metal straps."""

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
}
LABELS = {"met2": (69, 5), "met4": (71, 5), "met5": (72, 5)}
PINS = {"met2": (69, 16), "met4": (71, 16), "met5": (72, 16)}

# cut size and spacing, nm
CUTS = {"licon": (170, 170), "mcon": (170, 190), "via1": (150, 170), "via2": (200, 200),
        "via3": (200, 200), "via4": (800, 800)}

# one unit slice in fingers of 5 um, as in babrix_core_unit of the schematic
FINGER = 5000
PITCH = 430
MP_ROWS = (30, 30, 30, 30)
MN_ROWS = (22, 22)
PGP, PGN, NGN, NGP = 20, 10, 6, 6
DUMMY_FINGERS = 6
GAP = 1250

# common-centroid placement, top row first
ARRAY = ("ABBA", "BAAB")

# row frame, nm from the bottom of a row's diffusion
SOURCE_BUS = (300, 2350)
DRAIN_BUS = (2650, 4700)
SUPPLY_BAR = (100, 2800)
OUT_BAR = (3600, 5500)
OUT_FINGER = (3300, 5800)
ROW_PITCH = 6000
STRAP = 500
STRAP_PITCH = 1290

# unit frame: rows and rings from the unit's bottom edge, which faces the centre channel
ROWS = {"driver": 1320, "mn0": 9270, "mn1": 15270, "mp0": 22840, "mp1": 28840, "mp2": 34840, "mp3": 40840}
OUT_ROWS = ("mn0", "mn1", "mp0", "mp1", "mp2", "mp3")
RINGS = {"driver": ("n", 380, 7540), "nmos": ("p", 7950, 21590), "mp": ("n", 21900, 47160)}
WELLS = {"driver": (200, 7720), "mp": (21720, 47340)}
RING = 410
RING_CLEARANCE = 650
WIRE = 500

# centre channel between the rows: a copy of each signal bus for either row, vdd in the middle
SIGNALS = ("in_a", "in_b", "ng_a", "ng_b", "pg_a", "pg_b")
BUS = 400
BUS_PITCH = 700
VDD_BUS = (4800, 6000)
CHANNEL = 10800

# straps at the array's sides: the output spines outermost on met5, the supply spines inside them on
# met4, side by side so that no output metal lies over supply metal
SPINE = 10000
SPINE_GAP = 400
FINGER_GAP = 1600


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, cell, layer, x0, y0, x1, y1):
        cell.shapes(self.index[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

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

    def label(self, cell, layer, text, x0, y0, x1, y1):
        self.box(cell, layer, x0, y0, x1, y1)
        pin = self.layout.layer(*PINS[layer])
        cell.shapes(pin).insert(db.Box(x0, y0, x1, y1))
        for spec in (LABELS[layer], PINS[layer]):
            cell.shapes(self.layout.layer(*spec)).insert(db.Text(text, db.Trans((x0 + x1) // 2, (y0 + y1) // 2)))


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


def stack(drawing, cell, x, y, top):
    """Via stack from met1 up to the given metal, centred on a point."""
    pads = [("via1", 75), ("met2", 160), ("via2", 100), ("met3", 200), ("via3", 100), ("met4", 300)]
    for layer, half in pads[: {"met2": 2, "met3": 4, "met4": 6}[top]]:
        drawing.box(cell, layer, x - half, y - half, x + half, y + half)


class Unit:
    """One slice of one branch (or a dummy column), drawn for the top row and mirrored for the bottom."""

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
                "mn0": [("n", NGN, 0, "bottom"), ("n", MN_ROWS[0], NGN * PITCH + GAP, "top")],
                "mn1": [("n", MN_ROWS[1], 0, "top"), ("n", PGN, MN_ROWS[1] * PITCH + GAP, "top")],
                **{f"mp{k}": [("p", fingers, 0, "top")] for k, fingers in enumerate(MP_ROWS)},
            }
            self.origin = 3240
        self.content = max(x + fingers * PITCH for devices in self.devices.values() for _, fingers, x, _ in devices)
        self.ring_x = (self.origin - self.clearance - RING, self.origin + self.content + self.clearance + RING)
        well_right = self.ring_x[1] + 180
        self.width = well_right + (300 if dummy else 300 + 2 * WIRE + 900 + 300)
        self.wires = {("left", "in"): 450, ("left", "ng"): 1350,
                      ("right", "pg"): well_right + 300, ("right", "in"): well_right + 1200}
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
        self.supply_bars()
        self.straps()
        if not self.dummy:
            self.gates_and_drivers()

    def supply_bars(self):
        drawing, cell = self.drawing, self.cell
        ring_centres = (self.ring_x[0] + RING // 2, self.ring_x[1] - RING // 2)
        for row in OUT_ROWS:
            y0, y1 = ROWS[row] + SUPPLY_BAR[0], ROWS[row] + SUPPLY_BAR[1]
            drawing.box(cell, "met4", 0, y0, self.width, y1)
            # clear of the driver drain buses that leave across the ring above
            for x in ring_centres:
                drawing.box(cell, "met2", x - 160, y0 + 400, x + 160, y0 + 2200)
                drawing.cuts(cell, "via1", x - 75, y0 + 485, x + 75, y0 + 2115)
                drawing.box(cell, "met3", x - 200, y0 + 400, x + 200, y0 + 2200)
                drawing.cuts(cell, "via2", x - 100, y0 + 485, x + 100, y0 + 2115)
                drawing.cuts(cell, "via3", x - 100, y0 + 490, x + 100, y0 + 2110)

    def straps(self):
        """met3 risers join every out drain bus to the out bars; source straps sit between them."""
        drawing, cell = self.drawing, self.cell
        risers = list(range(self.x(430), self.x(self.content), 2 * STRAP_PITCH))
        self.out_bars = {}
        if not self.dummy:
            bottom = ROWS["mn0"] + DRAIN_BUS[0]
            top = ROWS[OUT_ROWS[-1]] + OUT_BAR[1]
            for x in risers:
                drawing.box(cell, "met3", x - STRAP // 2, bottom, x + STRAP // 2, top)
            outs = {"mn0": [1], "mn1": [0], "mp0": [0], "mp1": [0], "mp2": [0], "mp3": [0]}
            for row, indices in outs.items():
                y = ROWS[row]
                spans = [self.span(row, index) for index in indices]
                for x in risers:
                    if any(x0 + 40 <= x - STRAP // 2 and x + STRAP // 2 <= x1 - 40 for x0, x1 in spans):
                        drawing.cuts(cell, "via2", x - STRAP // 2 + 65, y + DRAIN_BUS[0] + 85, x + STRAP // 2 - 65, y + DRAIN_BUS[1] - 85)
                    drawing.cuts(cell, "via3", x - STRAP // 2 + 90, y + OUT_BAR[0] + 65, x + STRAP // 2 - 90, y + OUT_BAR[1] - 90)
                left, right = risers[0] - STRAP // 2 - 100, risers[-1] + STRAP // 2 + 100
                drawing.box(cell, "met4", left, y + OUT_BAR[0], right, y + OUT_BAR[1])
                self.out_bars[row] = (left, y + OUT_BAR[0], right, y + OUT_BAR[1])

        for row, devices in self.devices.items():
            y = ROWS[row]
            for index in range(len(devices)):
                x0, x1 = self.span(row, index)
                for x in risers:
                    x += STRAP_PITCH
                    if not (x0 <= x - STRAP // 2 and x + STRAP // 2 <= x1):
                        continue
                    drawing.cuts(cell, "via2", x - STRAP // 2 + 65, y + SOURCE_BUS[0] + 85, x + STRAP // 2 - 65, y + SOURCE_BUS[1] - 85)
                    if row == "driver":
                        # down to the centre channel's vdd bus, picking up the driver well's ring on the way
                        drawing.box(cell, "met3", x - STRAP // 2, -VDD_BUS[1] + 100, x + STRAP // 2, y + SOURCE_BUS[1])
                        drawing.cuts(cell, "via2", x - STRAP // 2 + 65, -VDD_BUS[1] + 100, x + STRAP // 2 - 65, -VDD_BUS[0] - 100)
                        ring_y = RINGS["driver"][1] + RING // 2
                        drawing.box(cell, "met2", x - STRAP // 2, ring_y - 160, x + STRAP // 2, ring_y + 160)
                        drawing.cuts(cell, "via1", x - STRAP // 2 + 85, ring_y - 75, x + STRAP // 2 - 85, ring_y + 75)
                        drawing.cuts(cell, "via2", x - STRAP // 2 + 65, ring_y - 100, x + STRAP // 2 - 65, ring_y + 100)
                    else:
                        drawing.box(cell, "met3", x - STRAP // 2, y + SOURCE_BUS[0], x + STRAP // 2, y + SUPPLY_BAR[1] - 100)
                        drawing.cuts(cell, "via3", x - STRAP // 2 + 90, y + SOURCE_BUS[0] + 90, x + STRAP // 2 - 90, y + SUPPLY_BAR[1] - 165)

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


def build():
    drawing = Drawing()
    unit = Unit(drawing, "babrix_core_unit")
    dummy = Unit(drawing, "babrix_core_dummy", dummy=True)
    top = drawing.layout.create_cell("babrix_core")
    box = lambda layer, *corners: drawing.box(top, layer, *corners)

    # columns: spines, dummy, four units, dummy, spines; the bottom row is mirrored below the channel
    left_edge = 0
    x = 2 * (SPINE + SPINE_GAP)
    columns = [("dummy", x)]
    x += dummy.width
    for _ in range(len(ARRAY[0])):
        columns.append(("unit", x))
        x += unit.width
    columns.append(("dummy", x))
    x += dummy.width
    right_edge = x + 2 * (SPINE_GAP + SPINE)
    height = ROWS["mp3"] + FINGER + 2000
    bottom, top_y = -CHANNEL - height, height

    placed = []
    for row, pattern in enumerate(ARRAY):
        branches = iter(pattern)
        for kind, x in columns:
            cell = unit if kind == "unit" else dummy
            trans = db.Trans(x, 0) if row == 0 else db.Trans(db.Trans.M0, x, -CHANNEL)
            top.insert(db.CellInstArray(cell.cell.cell_index(), trans))
            if kind == "unit":
                placed.append((row, next(branches), x, trans))

    # centre channel: signal buses for each row, vdd between them
    def bus_y(name, row):
        k = SIGNALS.index(name)
        y0 = -300 - k * BUS_PITCH - BUS
        return (y0, y0 + BUS) if row == 0 else (-CHANNEL - y0 - BUS, -CHANNEL - y0)

    joins = {name: 300 + k * 900 for k, name in enumerate(SIGNALS)}
    for name in SIGNALS:
        for row in (0, 1):
            y0, y1 = bus_y(name, row)
            box("met2", joins[name] - 100, y0, columns[-1][1], y1)
            drawing.cuts(top, "via2", joins[name], y0 + 100, joins[name] + WIRE, y1 - 100)
        box("met3", joins[name], bus_y(name, 1)[0], joins[name] + WIRE, bus_y(name, 0)[1])
    box("met2", 0, -VDD_BUS[1], columns[-1][1] + dummy.width, -VDD_BUS[0])

    # each unit's side-channel wires down (or up) to its own branch's bus
    for row, branch, x, trans in placed:
        suffix = branch.lower()
        for (side, wire), wx in unit.wires.items():
            net = f"{wire}_{suffix}"
            y0, y1 = bus_y(net, row)
            end = 0 if row == 0 else -CHANNEL
            box("met3", x + wx, min(y0, end), x + wx + WIRE, max(y1, end))
            drawing.cuts(top, "via2", x + wx, y0 + 100, x + wx + WIRE, y1 - 100)

    # supplies on met4: vddpa from the left spine over the pmos rows, vss from the right over the nmos rows
    first_x, last_x = columns[0][1], columns[-1][1] + dummy.width
    vddpa_spine = (left_edge + SPINE + SPINE_GAP, left_edge + 2 * SPINE + SPINE_GAP)
    vss_spine = (right_edge - 2 * SPINE - SPINE_GAP, right_edge - SPINE - SPINE_GAP)
    box("met4", vddpa_spine[0], bottom, vddpa_spine[1], top_y)
    box("met4", vss_spine[0], bottom, vss_spine[1], top_y)
    for row in OUT_ROWS:
        for sign, offset in ((1, 0), (-1, -CHANNEL)):
            y0, y1 = sorted((offset + sign * (ROWS[row] + SUPPLY_BAR[0]), offset + sign * (ROWS[row] + SUPPLY_BAR[1])))
            if row.startswith("mp"):
                box("met4", vddpa_spine[1], y0, first_x, y1)
            else:
                box("met4", last_x, y0, vss_spine[0], y1)

    # outputs on met5: out_a from the left, out_b from the right, one finger over each out row
    box("met5", left_edge, bottom, left_edge + SPINE, top_y)
    box("met5", right_edge - SPINE, bottom, right_edge, top_y)
    finger_net = {row: "ab"[k % 2] for k, row in enumerate(OUT_ROWS[2:])}
    for row in OUT_ROWS[2:]:
        for sign, offset in ((1, 0), (-1, -CHANNEL)):
            y0, y1 = sorted((offset + sign * (ROWS[row] + OUT_FINGER[0]), offset + sign * (ROWS[row] + OUT_FINGER[1])))
            if finger_net[row] == "a":
                box("met5", left_edge + SPINE, y0, right_edge - SPINE - FINGER_GAP, y1)
            else:
                box("met5", left_edge + SPINE + FINGER_GAP, y0, right_edge - SPINE, y1)
    for row, branch, x, trans in placed:
        for out_row, (bx0, by0, bx1, by1) in unit.out_bars.items():
            if finger_net.get(out_row) != branch.lower():
                continue
            corner0 = trans * db.Point(bx0, by0)
            corner1 = trans * db.Point(bx1, by1)
            gx0, gx1 = sorted((corner0.x, corner1.x))
            gy0, gy1 = sorted((corner0.y, corner1.y))
            drawing.cuts(top, "via4", gx0 + 190, gy0 + 190, gx1 - 190, gy1 - 190)

    # ports, and the gate nets that the benches probe
    drawing.label(top, "met5", "out_a", left_edge, -CHANNEL // 2 - 1000, left_edge + SPINE, -CHANNEL // 2 + 1000)
    drawing.label(top, "met5", "out_b", right_edge - SPINE, -CHANNEL // 2 - 1000, right_edge, -CHANNEL // 2 + 1000)
    drawing.label(top, "met4", "vddpa", vddpa_spine[0], -CHANNEL // 2 - 1000, vddpa_spine[1], -CHANNEL // 2 + 1000)
    drawing.label(top, "met4", "vss", vss_spine[0], -CHANNEL // 2 - 1000, vss_spine[1], -CHANNEL // 2 + 1000)
    drawing.label(top, "met2", "vdd", 0, -VDD_BUS[1], 1000, -VDD_BUS[0])
    for name in SIGNALS:
        y0, y1 = bus_y(name, 0)
        x0 = joins[SIGNALS[-1]] + WIRE + 300
        drawing.label(top, "met2", name, x0, y0, x0 + 600, y1)
    return drawing, top


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else "build/gds/babrix_core.gds")
    drawing, top = build()
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
