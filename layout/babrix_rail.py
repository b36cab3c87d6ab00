#!/usr/bin/env python3
"""Draws babrix_rail: one branch's rail switches S_hi and S_lo, their gate drivers and the drivers'
reservoir, with the rail, vddpa and vddpa_lo on wide top-metal straps."""

import sys
from pathlib import Path

import klayout.db as db

# the switch rows are the core's fingered devices and the reservoir is the decoupling array's unit cell
sys.path.insert(0, str(Path(__file__).resolve().parent))
import babrix_core as core  # noqa: E402
import babrix_decap as decap  # noqa: E402

LAYERS = {**core.LAYERS, **decap.LAYERS, "rpm": (86, 20), "polyres": (66, 13)}
PITCH = core.PITCH
RING = core.RING
ENCLOSURE = {**core.ENCLOSURE, "via1": (55, 85)}

# switches: rows of 5 um fingers, each row over its own n-tap strip; 20 rows give 4000 and 2800 fingers
SWITCH_ROWS = 20
HI_FINGERS = 200
LO_FINGERS = 140
ROW_PITCH = 6600
TAP_STRIP = (-910, -500)
CLEARANCE = 650
GATE_Y = (5210, 5440)
STUB = (5170, 5570)

# via stacks from the drain buses up to the rail on met5, as in the core
ISLAND = core.ISLAND
ISLAND_PITCH = core.ISLAND_PITCH
STACK = core.STACK
SOURCE_BUS = core.SOURCE_BUS
DRAIN_BUS = core.DRAIN_BUS
PLATE_SPACE = core.PLATE_SPACE

# floorplan, nm: gate trunks at the west and east edges, the rail band along the south edge
TRUNK = 6000
TRUNK_EDGE = 1000
TRUNK_GAP = 600
SOUTH_BAND = 2600
SWITCH_Y = 3910
WELL_GAP = 1700

# gate drivers: a pmos row, a channel of met3 tracks, then a mirrored nmos row
SLOT = 320
SLOT_PITCH = 600
SOURCE_DROP = (-800, -200)
TRACK = 400
TRACK_PITCH = 800
BAND = 1600
TRACKS = ("sel", "seln", "selp", "hoff_n", "hoff", "loff_n", "loff", "nand_h", "nand_hm", "nand_l",
          "nand_lm", "on_hi", "on_lo", "g_hi", "g_lo")

# (name, finger width, length, fingers, drain, gate, source) as in the schematic, paired by column
DRIVERS = [
    (("gate_hp", 5000, 150, 80, "g_hi", "on_hi", "drv"), ("gate_hn", 8000, 150, 2, "g_hi", "on_hi", "vss")),
    (("pre_hp", 5000, 150, 10, "on_hi", "nand_h", "drv"), ("pre_hn", 5000, 150, 4, "on_hi", "nand_h", "vss")),
    (("nand_hp1", 3000, 150, 2, "nand_h", "seln", "drv"), ("nand_hn1", 3000, 150, 2, "nand_h", "seln", "nand_hm")),
    (("nand_hp2", 3000, 150, 2, "nand_h", "loff", "drv"), ("nand_hn2", 3000, 150, 2, "nand_hm", "loff", "vss")),
    (("sense_hp1", 4000, 150, 1, "hoff_n", "g_hi", "drv"), ("sense_hn1", 500, 1000, 1, "hoff_n", "g_hi", "vss")),
    (("sense_hp2", 2000, 150, 1, "hoff", "hoff_n", "drv"), ("sense_hn2", 1000, 150, 1, "hoff", "hoff_n", "vss")),
    (("sel_p1", 2000, 150, 1, "seln", "sel", "drv"), ("sel_n1", 1000, 150, 1, "seln", "sel", "vss")),
    (("sel_p2", 2000, 150, 1, "selp", "seln", "drv"), ("sel_n2", 1000, 150, 1, "selp", "seln", "vss")),
    (("sense_lp2", 2000, 150, 1, "loff", "loff_n", "drv"), ("sense_ln2", 1000, 150, 1, "loff", "loff_n", "vss")),
    (("sense_lp1", 4000, 150, 1, "loff_n", "g_lo", "drv"), ("sense_ln1", 500, 1000, 1, "loff_n", "g_lo", "vss")),
    (("nand_lp2", 3000, 150, 2, "nand_l", "hoff", "drv"), ("nand_ln2", 3000, 150, 2, "nand_lm", "hoff", "vss")),
    (("nand_lp1", 3000, 150, 2, "nand_l", "selp", "drv"), ("nand_ln1", 3000, 150, 2, "nand_l", "selp", "nand_lm")),
    (("pre_lp", 5000, 150, 10, "on_lo", "nand_l", "drv"), ("pre_ln", 5000, 150, 4, "on_lo", "nand_l", "vss")),
    (("gate_lp", 5000, 150, 80, "g_lo", "on_lo", "drv"), ("gate_ln", 6000, 150, 2, "g_lo", "on_lo", "vss")),
]
SPINES = ("g_hi", "g_lo")

# reservoir: the decoupling array's unit, 5 columns by 8 rows, with drv on met4 only
RESERVOIR_COLUMNS = 5
RESERVOIR_ROWS = 8

# feed resistor, res_high_po 11.5 um wide; the model's length is the drawn body plus 0.16 um
RESISTOR_WIDTH = 11500
RESISTOR_BODY = 440
RESISTOR_HEAD = 2240
RESISTOR_MARKER = 80


class Drawing(decap.Drawing):
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.cut = {}
        for layer, (size, _) in decap.CUTS.items():
            cell = self.layout.create_cell(f"babrix_rail_{layer}")
            cell.shapes(self.index[layer]).insert(db.Box(0, 0, size, size))
            self.cut[layer] = cell

    def region(self, cell, layer, region):
        cell.shapes(self.index[layer]).insert(region)

    def via(self, cell, layer, x0, y0, x1, y1, margin=None):
        margin = max(ENCLOSURE[layer]) if margin is None else margin
        self.cuts(cell, layer, x0 + margin, y0 + margin, x1 - margin, y1 - margin)

    def one_cut(self, cell, layer, x, y):
        """A single cut centred on a point."""
        size = decap.CUTS[layer][0]
        self.cuts(cell, layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


# switches

def switch(drawing, name, fingers, gate_side, tie):
    """One switch as rows of fingers inside its n-tap ring, each row tied, gated from one side and stacked
    up to the rail; returns the cell, its ring box and the islands."""
    cell = drawing.layout.create_cell(name)
    row = core.mos(drawing, f"{name}_row", "p", fingers)
    frame = drawing.layout.create_cell(f"{name}_frame")
    box = lambda layer, *corners: drawing.box(frame, layer, *corners)
    right = fingers * PITCH
    x0, x1 = -CLEARANCE - RING, right + CLEARANCE + RING
    y0, y1 = TAP_STRIP[0], SWITCH_ROWS * ROW_PITCH + TAP_STRIP[1]

    # gate pad at the trunk's end of the row
    if gate_side == "west":
        box("met1", -150, GATE_Y[0], -10, GATE_Y[1])
        pad = (-470, -150)
        box("met2", x0 - TRUNK_GAP - 100, STUB[0], pad[1], STUB[1])
    else:
        bar_end = (fingers - 1) * PITCH + 440
        box("met1", bar_end, GATE_Y[0], bar_end + 150, GATE_Y[1])
        pad = (bar_end + 150, bar_end + 470)
        box("met2", pad[0], STUB[0], x1 + TRUNK_GAP + 100, STUB[1])
    box("met1", pad[0], GATE_Y[0], pad[1], GATE_Y[0] + 320)
    drawing.cuts(frame, "via1", pad[0] + 85, GATE_Y[0] + 85, pad[1] - 85, GATE_Y[0] + 235)

    # the ring's far side tied to the well's net: vddpa on the source bus, the rail on the drain bus
    bus = SOURCE_BUS if tie == "source" else DRAIN_BUS
    side = (x1 - 350, x1 - 60) if gate_side == "west" else (x0 + 60, x0 + 350)
    box("met2", min(side[0], -130), bus[0], max(side[1], right + 130), bus[1])
    drawing.cuts(frame, "via1", side[0] + 70, bus[0] + 85, side[1] - 70, bus[1] - 85)

    # source bus up to the plates, drain bus up to the rail
    drawing.via(frame, "via2", -130, SOURCE_BUS[0], right + 130, SOURCE_BUS[1])
    drawing.via(frame, "via3", -130, SOURCE_BUS[0], right + 130, SOURCE_BUS[1])
    count = (right + 260 - ISLAND) // ISLAND_PITCH + 1
    left = -130 + (right + 260 - ISLAND - (count - 1) * ISLAND_PITCH) // 10 * 5
    islands = []
    for k in range(count):
        ix0 = left + k * ISLAND_PITCH
        island = (ix0, STACK[0], ix0 + ISLAND, STACK[1])
        islands.append(island)
        for layer in ("met3", "met4"):
            box(layer, *island)
        drawing.via(frame, "via2", *island)
        drawing.via(frame, "via3", *island)
        drawing.via(frame, "via4", *island, margin=190)

    step = db.Vector(0, ROW_PITCH)
    cell.insert(db.CellInstArray(row.cell_index(), db.Trans(0, 0), step, db.Vector(0, 0), SWITCH_ROWS, 1))
    cell.insert(db.CellInstArray(frame.cell_index(), db.Trans(0, 0), step, db.Vector(0, 0), SWITCH_ROWS, 1))
    core.ring(drawing, cell, "n", x0, y0, x1, y1)

    # an n-tap strip under every row but the first, whose strip is the ring, joined to the ring on li
    for r in range(1, SWITCH_ROWS):
        sy0, sy1 = r * ROW_PITCH + TAP_STRIP[0], r * ROW_PITCH + TAP_STRIP[1]
        drawing.box(cell, "tap", x0, sy0, x1, sy1)
        drawing.box(cell, "nsdm", x0, sy0 - 125, x1, sy1 + 125)
        drawing.cuts(cell, "licon", x0 + RING + 300, sy0 + 120, x1 - RING - 300, sy1 - 120)
        drawing.box(cell, "li", x0 + 40, sy0 + 120, x1 - 40, sy1 - 120)
    drawing.box(cell, "nwell", x0 - 180, y0 - 180, x1 + 180, y1 + 180)
    holes = db.Region()
    for r in range(SWITCH_ROWS):
        for ix0, iy0, ix1, iy1 in islands:
            holes.insert(db.Box(ix0, iy0 + r * ROW_PITCH, ix1, iy1 + r * ROW_PITCH))
    return cell, (x0, y0, x1, y1), holes.sized(PLATE_SPACE)


# gate drivers

class Device:
    """A fingered device with its gate bar on top, its source bus below the diffusion and its drain bus
    over it; the n devices are placed mirrored, gate toward the channel."""

    def __init__(self, drawing, spec, kind):
        self.name, self.width, self.length, self.fingers, self.drain, self.gate, self.source = spec
        self.kind = kind
        self.pitch = self.length + 280
        self.right = self.fingers * self.pitch
        self.first = 130
        self.last = (self.fingers - 1) * self.pitch + 140 + self.length + 10
        w = self.width
        self.drain_bus = (100, w + 60) if w > 500 else (60, w + 60)
        self.cell = drawing.layout.create_cell(f"babrix_rail_{self.name}")
        self.draw(drawing)

    def draw(self, drawing):
        cell, w, right = self.cell, self.width, self.right
        box = lambda layer, *corners: drawing.box(cell, layer, *corners)
        box("diff", -125, 0, right + 125, w)
        box("nsdm" if self.kind == "n" else "psdm", -250, -125, right + 250, w + 125)
        if self.kind == "p":
            box("nwell", -425, -300, right + 425, w + 300)

        # gates and their contacted bar
        for k in range(self.fingers):
            x = k * self.pitch + 140
            box("poly", x, -130, x + self.length, w + 500)
            centre = x + self.length // 2
            box("licon", centre - 85, w + 240, centre + 85, w + 410)
        box("poly", self.first - 80, w + 130, self.last + 80, w + 500)
        box("npc", self.first - 100, w + 140, self.last + 100, w + 510)
        box("li", self.first - 80, w + 240, self.last + 80, w + 410)
        drawing.cuts(cell, "mcon", self.first - 80, w + 240, self.last + 80, w + 410)
        box("met1", self.first - 140, w + 210, self.last + 140, w + 440)

        # strips: sources down to the bus below, drains up to the bus over the diffusion
        size, space = decap.CUTS["licon"]
        rows = (w - 120 - size) // (size + space) + 1
        span = rows * size + (rows - 1) * space
        licon = (60 + (w - 120 - span) // 10 * 5, 60 + (w - 120 - span) // 10 * 5 + span)
        li = (min(125, licon[0] - 80), max(w - 125, licon[1] + 80))
        for k in range(self.fingers + 1):
            x = k * self.pitch
            drawing.cuts(cell, "licon", x - 85, licon[0], x + 85, licon[1])
            box("li", x - 85, li[0], x + 85, li[1])
            bottom = SOURCE_DROP[0] if k % 2 == 0 else 60
            box("met1", x - 130, bottom, x + 130, w + 70)
            drawing.cuts(cell, "mcon", x - 85, max(li[0], 120), x + 85, min(li[1], w + 10))
            if k % 2 == 0:
                drawing.cuts(cell, "via1", x - 75, SOURCE_DROP[0] + 85, x + 75, SOURCE_DROP[1] - 85)
            else:
                drawing.cuts(cell, "via1", x - 75, self.drain_bus[0] + 85, x + 75, min(self.drain_bus[1], w + 70) - 85)
        box("met2", -130, SOURCE_DROP[0], right + 130, SOURCE_DROP[1])
        box("met2", -130, self.drain_bus[0], right + 130, self.drain_bus[1])


def drivers(drawing, width):
    """Both gate drivers, their sensing and the select buffer as two rows about a channel of tracks, with
    drv on a band under the pmos row and vss on a band over the nmos row. Returns the cell and its frame."""
    cell = drawing.layout.create_cell("babrix_rail_drivers")
    box = lambda layer, *corners: drawing.box(cell, layer, *corners)
    columns = [(Device(drawing, p, "p"), Device(drawing, n, "n")) for p, n in DRIVERS]
    widest_p = max(p.width for p, _ in columns)
    widest_n = max(n.width for _, n in columns)

    # rows, south to north
    drv_band = (60, BAND)
    p_top = BAND + 800 + widest_p
    p_ring = (0, p_top + 530 + 400 + RING)
    channel = p_ring[1] + 180 + 600
    n_ring_bottom = channel + len(TRACKS) * TRACK_PITCH + 400
    n_bottom = n_ring_bottom + RING + 930
    vss_band = (n_bottom + widest_n + 800 + 300, None)
    n_ring = (n_ring_bottom, vss_band[0] + BAND - 60)
    vss_band = (vss_band[0], n_ring[1] - 60)
    track_y = {net: channel + k * TRACK_PITCH for k, net in enumerate(TRACKS)}

    # spines at the block's edges, rings between them
    spine_x = {"g_hi": (TRUNK_EDGE, TRUNK_EDGE + TRUNK), "g_lo": (width - TRUNK_EDGE - TRUNK, width - TRUNK_EDGE)}
    ring_x = (spine_x["g_hi"][1] + TRUNK_GAP, spine_x["g_lo"][0] - TRUNK_GAP)
    reach = {net: [] for net in TRACKS}

    x = ring_x[0] + RING + CLEARANCE + 425
    for index, (p, n) in enumerate(columns):
        origin = x + 425
        p_y = p_top - p.width
        n_y = n_bottom + n.width
        cell.insert(db.CellInstArray(p.cell.cell_index(), db.Trans(origin, p_y)))
        cell.insert(db.CellInstArray(n.cell.cell_index(), db.Trans(db.Trans.M0, origin, n_y)))
        device_right = origin + max(p.right, n.right) + 425

        # sources: drv and vss drop to their bands, an inner net goes to a slot
        box("met2", origin - 130, drv_band[1] - 200, origin + p.right + 130, p_y + SOURCE_DROP[1])
        if n.source == "vss":
            box("met2", origin - 130, n_y - SOURCE_DROP[1], origin + n.right + 130, vss_band[0] + 200)

        # slots east of the pair: the shared gate, the n drain, the p drain, then an n source
        slots = [("gate", p.gate)]
        if index in (0, len(columns) - 1):
            spine = spine_x[p.drain]
            for device, y in ((p, p_y), (n, n_y)):
                # kept 0.3 um short of the channel side, where the gate slot's wire begins
                bus = (y + device.drain_bus[0], y + device.drain_bus[1] - 300) if device is p else (n_y - n.drain_bus[1] + 300, n_y - n.drain_bus[0])
                west, east = (spine[0], origin + device.right + 130) if index == 0 else (origin - 130, spine[1])
                box("met2", west, bus[0], east, bus[1])
                box("met3", west, bus[0], east, bus[1])
                drawing.via(cell, "via2", west, bus[0], east, bus[1])
        else:
            slots.append(("n_drain", n.drain))
            if p.drain != n.drain:
                slots.append(("p_drain", p.drain))
        if n.source not in ("vss",):
            slots.append(("n_source", n.source))
        slot_x = device_right + 300
        for k, (role, net) in enumerate(slots):
            sx = slot_x + k * SLOT_PITCH
            reach[net].append(sx)
            ty = track_y[net]
            if role == "gate":
                for device, pad_y in ((p, p_top + 210), (n, n_bottom - 530)):
                    gate_bar = (pad_y, pad_y + 230) if device is p else (pad_y + 90, pad_y + 320)
                    box("met1", origin + device.last + 140 - 10, gate_bar[0], sx + SLOT, gate_bar[1])
                    box("met1", sx, pad_y, sx + SLOT, pad_y + 320)
                    drawing.cuts(cell, "via1", sx + 85, pad_y + 85, sx + SLOT - 85, pad_y + 235)
                box("met2", sx, p_top + 210, sx + SLOT, n_bottom - 210)
            else:
                device, y = (p, p_y) if role == "p_drain" else (n, n_y)
                if role == "p_drain":
                    bus = (y + p.drain_bus[0], y + p.drain_bus[1])
                elif role == "n_drain":
                    bus = (n_y - n.drain_bus[1], n_y - n.drain_bus[0])
                else:
                    bus = (n_y - SOURCE_DROP[0], n_y - SOURCE_DROP[1])
                    bus = (min(bus), max(bus))
                band = (max(bus[0], bus[1] - 1000), bus[1]) if role == "p_drain" else (bus[0], min(bus[1], bus[0] + 1000))
                box("met2", origin + device.right, band[0], sx + SLOT, band[1])
                low, high = (band[0], ty + TRACK) if role == "p_drain" else (ty, band[1])
                if role == "n_drain" and p.drain == n.drain:
                    pbus = (p_y + p.drain_bus[0], p_y + p.drain_bus[1])
                    pband = (max(pbus[0], pbus[1] - 1000), pbus[1])
                    box("met2", origin + p.right, pband[0], sx + SLOT, pband[1])
                    low = pband[0]
                box("met2", sx, low, sx + SLOT, high)
            drawing.cuts(cell, "via2", sx + 60, ty + 100, sx + SLOT - 60, ty + 300)
        x = slot_x + len(slots) * SLOT_PITCH + 300
    ring_x = (ring_x[0], max(ring_x[1], x + 425 + CLEARANCE + RING))

    # tracks, the gate nets running on to their spines, and sel out to the east edge
    for net in TRACKS:
        if not reach[net]:
            raise ValueError(f"no device on track {net}")
        ty = track_y[net]
        west, east = min(reach[net]) - 100, max(reach[net]) + SLOT + 100
        if net in spine_x:
            west, east = min(west, spine_x[net][0]), max(east, spine_x[net][1])
            drawing.via(cell, "via2", max(west, spine_x[net][0]), ty, min(east, spine_x[net][1]), ty + TRACK, margin=100)
        if net == "sel":
            east = width
        box("met3", west, ty, east, ty + TRACK)

    # spines, rings and wells
    for net, (sx0, sx1) in spine_x.items():
        box("met2", sx0, 0, sx1, vss_band[1])
    core.ring(drawing, cell, "n", ring_x[0], p_ring[0], ring_x[1], p_ring[1])
    box("nwell", ring_x[0] - 180, p_ring[0] - 180, ring_x[1] + 180, p_ring[1] + 180)
    core.ring(drawing, cell, "p", ring_x[0], n_ring[0], ring_x[1], n_ring[1])

    # supply bands over the rings' outer sides, tied to them
    for (y0, y1), ring_y in ((drv_band, p_ring[0]), (vss_band, n_ring[1] - RING)):
        box("met2", ring_x[0] + 60, y0, ring_x[1] - 60, y1)
        box("met3", ring_x[0] + 60, y0, ring_x[1] - 60, y1)
        drawing.cuts(cell, "via1", ring_x[0] + 500, ring_y + 130, ring_x[1] - 500, ring_y + 280)
        drawing.via(cell, "via2", ring_x[0] + 60, y0, ring_x[1] - 60, y1)
    drawing.via(cell, "via3", ring_x[0] + 60, drv_band[0], ring_x[1] - 60, drv_band[1])
    if ring_x[1] > spine_x["g_lo"][0] - TRUNK_GAP:
        raise ValueError(f"the driver columns reach {ring_x[1]} nm, past the g_lo spine")
    return cell, {"height": n_ring[1], "ring_x": ring_x, "spines": spine_x, "vss_band": vss_band,
                  "drv_band": drv_band, "tracks": track_y}


# reservoir

def reservoir(drawing):
    """The decoupling array's units between drv and vss, with drv on met4 alone."""
    cell = drawing.layout.create_cell("babrix_rail_reservoir")
    step_x, step_y = db.Vector(decap.PITCH_X, 0), db.Vector(0, decap.PITCH_Y)

    def array(part, columns, rows):
        cell.insert(db.CellInstArray(part.cell_index(), db.Trans(0, 0), step_x, step_y, columns, rows))

    parts = {"unit": decap.unit(drawing), "bar": decap.bar(drawing), "riser": decap.riser(drawing)}
    for name, part in parts.items():
        part.name = f"babrix_rail_reservoir_{name}"
    array(parts["unit"], RESERVOIR_COLUMNS, RESERVOIR_ROWS)
    array(parts["bar"], RESERVOIR_COLUMNS, RESERVOIR_ROWS + 1)
    array(parts["riser"], RESERVOIR_COLUMNS + 1, RESERVOIR_ROWS + 1)

    # the tap column and vss stripe vias of the decoupling array's channel, without its met5
    ground = drawing.layout.create_cell("babrix_rail_reservoir_ground")
    bottom = decap.BAR_CENTRE + decap.GROUND_STRIPE
    top = decap.PITCH_Y + decap.BAR_CENTRE - decap.GROUND_STRIPE
    centre = decap.CHANNEL // 2
    drawing.cuts(ground, "via1", centre - 75, bottom + 85, centre + 75, top - 85)
    drawing.cuts(ground, "via2", 100, decap.BAR_CENTRE + decap.HOLE_HALF_HEIGHT + 85,
                 decap.CHANNEL - 100, decap.PITCH_Y + decap.BAR_CENTRE - decap.HOLE_HALF_HEIGHT - 85)
    array(ground, RESERVOIR_COLUMNS + 1, RESERVOIR_ROWS)
    height = RESERVOIR_ROWS * decap.PITCH_Y + decap.BAR
    for column in range(RESERVOIR_COLUMNS + 1):
        decap.tap_column(drawing, cell, column * decap.PITCH_X, height)

    outline = db.Box(-decap.BORDER, -decap.BORDER, RESERVOIR_COLUMNS * decap.PITCH_X + decap.CHANNEL + decap.BORDER,
                     height + decap.BORDER)
    holes = db.Region()
    for column in range(RESERVOIR_COLUMNS + 1):
        for row in range(RESERVOIR_ROWS + 1):
            x, y = column * decap.PITCH_X, row * decap.PITCH_Y + decap.BAR_CENTRE
            holes.insert(db.Box(x + decap.ISLAND[0] - decap.SHEET_GAP, y - decap.HOLE_HALF_HEIGHT,
                                x + decap.ISLAND[1] + decap.SHEET_GAP, y + decap.HOLE_HALF_HEIGHT))
    drawing.region(cell, "met3", db.Region(outline) - holes)
    drawing.box(cell, "met4", outline.left, outline.bottom, outline.right, outline.top)
    return cell, outline


def resistor(drawing):
    """The reservoir's feed resistor, its body running east to west, vdd on the east head and drv on the
    west one; origin at the body's south-west corner."""
    cell = drawing.layout.create_cell("babrix_rail_resistor")
    box = lambda layer, *corners: drawing.box(cell, layer, *corners)
    w = RESISTOR_WIDTH
    west, east = -RESISTOR_HEAD, RESISTOR_BODY + RESISTOR_HEAD
    box("poly", west, 0, east, w)
    box("polyres", -RESISTOR_MARKER, 0, RESISTOR_BODY + RESISTOR_MARKER, w)
    box("psdm", west - 200, -200, east + 200, w + 200)
    box("npc", west - 95, -95, east + 95, w + 95)
    box("rpm", west - 200, -200, east + 200, w + 200)

    # heads: slotted contacts 2 um long, as Magic writes them
    heads = {"drv": (west, -RESISTOR_MARKER), "vdd": (RESISTOR_BODY + RESISTOR_MARKER, east)}
    for net, (x0, x1) in heads.items():
        mid = (x0 + x1) // 2
        for y in range(80, w - 80 - 190 + 1, 710):
            box("licon", mid - 1000, y, mid + 1000, y + 190)
        box("li", x0, 0, x1, w)
        drawing.cuts(cell, "mcon", x0 + 100, 100, x1 - 100, w - 100)
        box("met1", x0, 0, x1, w)
    return cell, heads


def build():
    drawing = Drawing()
    top = drawing.layout.create_cell("babrix_rail")
    box = lambda layer, *corners: drawing.box(top, layer, *corners)

    # switches side by side, S_hi gated from the west and S_lo from the east
    hi, hi_ring, hi_holes = switch(drawing, "babrix_rail_s_hi", HI_FINGERS, "west", "source")
    lo, lo_ring, lo_holes = switch(drawing, "babrix_rail_s_lo", LO_FINGERS, "east", "drain")
    hi_x = TRUNK_EDGE + TRUNK + TRUNK_GAP - hi_ring[0]
    lo_x = hi_x + hi_ring[2] + WELL_GAP - lo_ring[0]
    width = lo_x + lo_ring[2] + TRUNK_GAP + TRUNK + TRUNK_EDGE
    top.insert(db.CellInstArray(hi.cell_index(), db.Trans(hi_x, SWITCH_Y)))
    top.insert(db.CellInstArray(lo.cell_index(), db.Trans(lo_x, SWITCH_Y)))
    ring_bottom, ring_top = SWITCH_Y + hi_ring[1], SWITCH_Y + hi_ring[3]
    hi_box = (hi_x + hi_ring[0], ring_bottom, hi_x + hi_ring[2], ring_top)
    lo_box = (lo_x + lo_ring[0], ring_bottom, lo_x + lo_ring[2], ring_top)

    # trunks on met2 and met3 from the first row's stub to the drivers
    trunks = {"g_hi": (TRUNK_EDGE, TRUNK_EDGE + TRUNK), "g_lo": (width - TRUNK_EDGE - TRUNK, width - TRUNK_EDGE)}
    trunk_y = (SWITCH_Y + STUB[0], ring_top + 2000)
    for x0, x1 in trunks.values():
        box("met2", x0, trunk_y[0], x1, trunk_y[1])
        box("met3", x0, trunk_y[0], x1, ring_top)
        drawing.via(top, "via2", x0, trunk_y[0], x1, ring_top)

    # plates: each supply on met3 over its switch and on met4 out to its edge, the rail on met5 over both
    hi_holes = hi_holes.moved(hi_x, SWITCH_Y)
    lo_holes = lo_holes.moved(lo_x, SWITCH_Y)
    drawing.region(top, "met3", db.Region(db.Box(*hi_box)) - hi_holes)
    drawing.region(top, "met3", db.Region(db.Box(*lo_box)) - lo_holes)
    drawing.region(top, "met4", db.Region(db.Box(0, ring_bottom, hi_box[2], ring_top)) - hi_holes)
    drawing.region(top, "met4", db.Region(db.Box(lo_box[0], ring_bottom, width, ring_top)) - lo_holes)
    box("met5", 0, 0, width, ring_top)
    box("met4", 0, 0, width, SOUTH_BAND)
    drawing.via(top, "via4", 0, 0, width, SOUTH_BAND, margin=310)

    # drivers north of the switches, their spines continuing the trunks
    driver_y = ring_top + 2000
    driver, frame = drivers(drawing, width)
    top.insert(db.CellInstArray(driver.cell_index(), db.Trans(0, driver_y)))
    driver_top = driver_y + frame["height"]
    box("met4", 0, driver_y, width, driver_top)

    # reservoir north of the drivers, its vss plane on the drivers' vss band
    tank, outline = reservoir(drawing)
    tank_x = -outline.left
    tank_y = driver_y + frame["vss_band"][1] - outline.bottom
    box("met3", frame["ring_x"][0] + 60, driver_y + frame["vss_band"][1] - 100, frame["ring_x"][1] - 60, tank_y + outline.bottom + 400)
    top.insert(db.CellInstArray(tank.cell_index(), db.Trans(tank_x, tank_y)))
    tank_box = outline.moved(tank_x, tank_y)

    # feed resistor east of the reservoir
    feed, heads = resistor(drawing)
    feed_x = tank_box.right + 1500 + RESISTOR_HEAD
    feed_y = tank_box.bottom + 4000
    top.insert(db.CellInstArray(feed.cell_index(), db.Trans(feed_x, feed_y)))
    drv_head = (feed_x + heads["drv"][0], feed_y, feed_x + heads["drv"][1], feed_y + RESISTOR_WIDTH)
    vdd_head = (feed_x + heads["vdd"][0], feed_y, feed_x + heads["vdd"][1], feed_y + RESISTOR_WIDTH)
    for layer in ("met2", "met3", "met4"):
        box(layer, *drv_head)
    for layer in ("via1", "via2", "via3"):
        drawing.via(top, layer, *drv_head)
    box("met4", tank_box.right - 100, drv_head[1], drv_head[2], drv_head[3])
    for layer in ("met2", "met3"):
        box(layer, vdd_head[0], vdd_head[1], width, vdd_head[3])
    for layer in ("via1", "via2"):
        drawing.via(top, layer, *vdd_head)

    # ports
    middle = width // 2
    drawing.label(top, "met5", "rail", middle - 1000, 0, middle + 1000, SOUTH_BAND, along=(0, 0, width, SOUTH_BAND))
    mid_y = (ring_bottom + ring_top) // 2
    drawing.label(top, "met4", "vddpa", 0, mid_y - 1000, 2000, mid_y + 1000, along=(0, ring_bottom, 2000, ring_top))
    drawing.label(top, "met4", "vddpa_lo", width - 2000, mid_y - 1000, width, mid_y + 1000,
                  along=(width - 2000, ring_bottom, width, ring_top))
    drawing.label(top, "met3", "vss", tank_box.center().x - 1000, tank_box.top - 800, tank_box.center().x + 1000,
                  tank_box.top, along=(tank_box.left, tank_box.top - 800, tank_box.right, tank_box.top))
    drawing.label(top, "met3", "vdd", width - 1000, vdd_head[1], width, vdd_head[3])
    for net, (x0, x1) in trunks.items():
        drawing.label(top, "met2", net, x0, mid_y - 1000, x1, mid_y + 1000)
    sel_y = driver_y + frame["tracks"]["sel"]
    drawing.label(top, "met3", "sel", width - 1000, sel_y, width, sel_y + TRACK)
    return drawing, top


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else "build/gds/babrix_rail.gds")
    drawing, top = build()
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
