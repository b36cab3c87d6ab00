#!/usr/bin/env python3
"""Draws babrix_decap: MOS capacitance under MIM units, tiled, with the supply on met4 and met5 over
vss on met3."""

import sys
from pathlib import Path

import klayout.db as db

# ports labelled as the core's, so that both blocks draw their pins alike
sys.path.insert(0, str(Path(__file__).resolve().parent))
import babrix_core  # noqa: E402

# array size in unit cells, each 28.85 um wide and 21.4 um tall
COLUMNS = 7
ROWS = 10

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "capm": (89, 44),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
}

# cut size and spacing, nm
CUTS = {"licon": (170, 170), "mcon": (170, 190), "via1": (150, 170), "via2": (200, 200),
        "via3": (200, 200), "via4": (800, 800)}

# unit cell, nm: one row of gate fingers under one MIM unit, with a channel on its left
GATE_LENGTH = 2000
GATE_WIDTH = 20000
FINGERS = 12
STRIP = 280
FINGER_PITCH = GATE_LENGTH + STRIP
BAR = 1400
CHANNEL = 3800
TAP = 410
TAP_GAP = 400
TAP_LEFT = (CHANNEL - TAP) // 2
DIFF_LEFT = TAP_LEFT + TAP + TAP_GAP
DIFF_RIGHT = DIFF_LEFT + FINGERS * FINGER_PITCH + STRIP
PITCH_X = DIFF_RIGHT + TAP_GAP - TAP_LEFT
PITCH_Y = BAR + GATE_WIDTH

# gate bar, about its centre line
BAR_CENTRE = BAR // 2
POLY_BAR = 250
SUPPLY_STRIPE = 400
GROUND_STRIPE = 680

# channel: a met3 island carries the supply from the bar's met2 stripe up to met4, kept 1.4 um from
# the MIM units because Magic wants 1.34 um between capm and unrelated met3
ISLAND = (1400, 2400)
ISLAND_HALF_HEIGHT = 600
SHEET_GAP = 400
HOLE_HALF_HEIGHT = ISLAND_HALF_HEIGHT + SHEET_GAP
VIA4_CLEARANCE = 800
CAPM_GAP = 840

BORDER = 1000


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.cut = {}
        for layer, (size, _) in CUTS.items():
            cell = self.layout.create_cell(f"babrix_decap_{layer}")
            cell.shapes(self.index[layer]).insert(db.Box(0, 0, size, size))
            self.cut[layer] = cell

    def box(self, cell, layer, x0, y0, x1, y1):
        cell.shapes(self.index[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def cuts(self, cell, layer, x0, y0, x1, y1):
        """As many cuts as fit in a box, as one array centred on the 5 nm grid."""
        size, space = CUTS[layer]
        pitch = size + space
        columns = (x1 - x0 - size) // pitch + 1
        rows = (y1 - y0 - size) // pitch + 1
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {layer} in ({x0}, {y0}; {x1}, {y1})")
        left = x0 + (x1 - x0 - columns * pitch + space) // 10 * 5
        bottom = y0 + (y1 - y0 - rows * pitch + space) // 10 * 5
        cell.insert(db.CellInstArray(self.cut[layer].cell_index(), db.Trans(left, bottom),
                                     db.Vector(pitch, 0), db.Vector(0, pitch), columns, rows))

    def label(self, cell, layer, text, x0, y0, x1, y1, along=None):
        babrix_core.label(self, cell, layer, text, x0, y0, x1, y1, along)


def unit(drawing):
    """Fingers of one row between two gate bars, their vss stripe, and the MIM unit above them."""
    cell = drawing.layout.create_cell("babrix_decap_unit")
    box = lambda layer, *corners: drawing.box(cell, layer, *corners)
    bottom, top = BAR, PITCH_Y
    box("diff", DIFF_LEFT, bottom, DIFF_RIGHT, top)
    box("nsdm", DIFF_LEFT - 125, bottom - 125, DIFF_RIGHT + 125, top + 125)

    # gates run on into the bars below and above
    for k in range(FINGERS):
        x = DIFF_LEFT + STRIP + k * FINGER_PITCH
        box("poly", x, BAR_CENTRE - POLY_BAR, x + GATE_LENGTH, PITCH_Y + BAR_CENTRE + POLY_BAR)

    # source and drain strips, all to vss
    for k in range(FINGERS + 1):
        x = DIFF_LEFT + STRIP // 2 + k * FINGER_PITCH
        drawing.cuts(cell, "licon", x - 85, bottom + 60, x + 85, top - 60)
        box("li", x - 85, bottom + 125, x + 85, top - 125)
        drawing.cuts(cell, "mcon", x - 85, bottom + 185, x + 85, top - 185)
        box("met1", x - 130, bottom + 125, x + 130, top - 125)
        drawing.cuts(cell, "via1", x - 75, bottom + 210, x + 75, top - 210)
    box("met2", 0, BAR_CENTRE + GROUND_STRIPE, PITCH_X + CHANNEL, PITCH_Y + BAR_CENTRE - GROUND_STRIPE)

    # MIM unit, its top plate tied to met4 over its whole area
    box("capm", CHANNEL, BAR_CENTRE + CAPM_GAP // 2, PITCH_X, PITCH_Y + BAR_CENTRE - CAPM_GAP // 2)
    drawing.cuts(cell, "via3", CHANNEL + 140, BAR_CENTRE + CAPM_GAP // 2 + 140,
                 PITCH_X - 140, PITCH_Y + BAR_CENTRE - CAPM_GAP // 2 - 140)
    return cell


def bar(drawing):
    """Poly bar joining the gate ends of one unit, contacted up to its met2 supply stripe."""
    cell = drawing.layout.create_cell("babrix_decap_bar")
    box = lambda layer, *corners: drawing.box(cell, layer, *corners)
    left = DIFF_LEFT + STRIP
    right = DIFF_RIGHT - STRIP
    y = BAR_CENTRE
    box("poly", left, y - POLY_BAR, right, y + POLY_BAR)
    drawing.cuts(cell, "licon", left + 80, y - 85, right - 80, y + 85)
    box("npc", left - 20, y - 185, right + 20, y + 185)
    box("li", left, y - 85, right, y + 85)
    drawing.cuts(cell, "mcon", left + 80, y - 85, right - 80, y + 85)
    box("met1", left, y - 160, right, y + 160)
    drawing.cuts(cell, "via1", left + 85, y - 75, right - 85, y + 75)
    box("met2", 0, y - SUPPLY_STRIPE, PITCH_X + CHANNEL, y + SUPPLY_STRIPE)
    return cell


def riser(drawing):
    """The supply's met3 island in a channel, from the met2 stripe of a bar up to met4."""
    cell = drawing.layout.create_cell("babrix_decap_riser")
    x0, x1 = ISLAND
    y = BAR_CENTRE
    drawing.box(cell, "met3", x0, y - ISLAND_HALF_HEIGHT, x1, y + ISLAND_HALF_HEIGHT)
    drawing.cuts(cell, "via2", x0 + 85, y - SUPPLY_STRIPE + 85, x1 - 85, y + SUPPLY_STRIPE - 85)
    drawing.cuts(cell, "via3", x0 + 90, y - ISLAND_HALF_HEIGHT + 90, x1 - 90, y + ISLAND_HALF_HEIGHT - 90)
    return cell


def ground_vias(drawing):
    """Vias in a channel beside a row: the tap column and the row's met2 stripe up to met3, and met4 to met5."""
    cell = drawing.layout.create_cell("babrix_decap_ground")
    bottom = BAR_CENTRE + GROUND_STRIPE
    top = PITCH_Y + BAR_CENTRE - GROUND_STRIPE
    centre = CHANNEL // 2
    drawing.cuts(cell, "via1", centre - 75, bottom + 85, centre + 75, top - 85)
    drawing.cuts(cell, "via2", 100, BAR_CENTRE + HOLE_HALF_HEIGHT + 85,
                 CHANNEL - 100, PITCH_Y + BAR_CENTRE - HOLE_HALF_HEIGHT - 85)

    # met4 to met5 only here, because Magic lets a via4 array over the MIM's via3 displace its contact
    drawing.cuts(cell, "via4", 110, BAR_CENTRE + VIA4_CLEARANCE, CHANNEL - 110, PITCH_Y + BAR_CENTRE - VIA4_CLEARANCE)
    return cell


def tap_column(drawing, cell, x, height):
    """p-tap up a channel, tying the substrate to vss on met1."""
    centre = x + CHANNEL // 2
    drawing.box(cell, "tap", x + TAP_LEFT, 0, x + TAP_LEFT + TAP, height)
    drawing.box(cell, "psdm", x + TAP_LEFT - 125, -125, x + TAP_LEFT + TAP + 125, height + 125)
    drawing.cuts(cell, "licon", centre - 85, 120, centre + 85, height - 120)
    drawing.box(cell, "li", centre - 85, 40, centre + 85, height - 40)
    drawing.cuts(cell, "mcon", centre - 85, 100, centre + 85, height - 100)
    drawing.box(cell, "met1", centre - 130, 40, centre + 130, height - 40)


def build():
    drawing = Drawing()
    top = drawing.layout.create_cell("babrix_decap")
    step_x, step_y = db.Vector(PITCH_X, 0), db.Vector(0, PITCH_Y)

    def array(cell, columns, rows):
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, 0), step_x, step_y, columns, rows))

    array(unit(drawing), COLUMNS, ROWS)
    array(bar(drawing), COLUMNS, ROWS + 1)
    array(riser(drawing), COLUMNS + 1, ROWS + 1)
    array(ground_vias(drawing), COLUMNS + 1, ROWS)
    height = ROWS * PITCH_Y + BAR
    for column in range(COLUMNS + 1):
        tap_column(drawing, top, column * PITCH_X, height)

    # planes: vss on met3 around the islands, the supply on met4 and met5
    outline = db.Box(-BORDER, -BORDER, COLUMNS * PITCH_X + CHANNEL + BORDER, height + BORDER)
    holes = db.Region()
    for column in range(COLUMNS + 1):
        for row in range(ROWS + 1):
            x, y = column * PITCH_X, row * PITCH_Y + BAR_CENTRE
            holes.insert(db.Box(x + ISLAND[0] - SHEET_GAP, y - HOLE_HALF_HEIGHT,
                                x + ISLAND[1] + SHEET_GAP, y + HOLE_HALF_HEIGHT))
    top.shapes(drawing.index["met3"]).insert(db.Region(outline) - holes)
    drawing.box(top, "met4", outline.left, outline.bottom, outline.right, outline.top)
    drawing.box(top, "met5", outline.left, outline.bottom, outline.right, outline.top)

    # ports at the middle of the south edge, which abuts the core
    middle = outline.center().x
    drawing.label(top, "met5", "supply", middle - 1000, outline.bottom, middle + 1000, outline.bottom + 800,
                  along=(outline.left, outline.bottom, outline.right, outline.bottom + 800))
    drawing.label(top, "met3", "vss", middle - 1000, outline.bottom, middle + 1000, outline.bottom + 600,
                  along=(outline.left, outline.bottom, outline.right, outline.bottom + 600))
    return drawing, top


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else "build/gds/babrix_decap.gds")
    drawing, top = build()
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
