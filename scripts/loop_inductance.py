#!/usr/bin/env python3
"""Loop inductance between the output stage and its decoupling arrays, estimated from the drawn layout.

The path from the devices to the edge that an array abuts, and on across the array, is cut into
slices across its direction, and each slice is a line of the supply's and the return's conductors.
Where they are stacked the line has mu_0 h / w. Where they lie side by side it is the loop of
rectangular bars, from their geometric mean distances (Grover, Inductance Calculations: Working
Formulas and Tables, parallel bars of rectangular section; Maxwell, A Treatise on Electricity and
Magnetism, the geometric mean distance of a rectangle). Each slice counts with the square of the
share of the current that still crosses it.

The return's metal counts in a slice only where the return's own metal and cuts on the devices' side of
the slice join it to a place where the loop current enters the return. That current enters at the
return's device terminals, where its li1 meets diffusion: the output drains and the nmos sources for
the vddpa loop, and the nmos sources of the slices' rows for the drivers' vdd loop. The drivers' current
that charges the output pmos gates enters vddpa instead and reaches vss through vddpa's array on the
north edge, whose vss spine is joined to every slice's nmos plates, so the nmos sources stand for it
as well. A plane tied to the return only at the array's end therefore carries no current here. A
return that meets no diffusion, as in a drawing without its devices, is taken to enter over the
supply's source strips. Both loops close at their arrays, since the core holds no decoupling of its
own, and the current that runs across the path inside a column is left out.
"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

MU_0 = 4e-7 * math.pi

CONDUCTORS = ("li1", "met1", "met2", "met3", "met4", "met5")
CUTS = ("mcon", "via", "via2", "via3", "via4")
MAGIC_TYPES = {"li1": "allli", "met1": "allm1", "met2": "allm2", "met3": "allm3", "met4": "allm4", "met5": "allm5"}

# li1 to met2 are the devices' own wiring: finger strips and buses that end within their row, at 12.8
# and 0.125 ohm/sq, so the fast current stays in the straps and planes above. Counted as conductors
# they would spread each slice's current over every finger and lower the estimate.
PATH_METALS = ("met3", "met4", "met5")

# the stack is read from the height statements in the extract section of libs.tech/magic/sky130A.tech,
# which give bottom and thickness in um: li1 0.9361 0.10, met1 1.3761 0.36, met2 2.0061 0.36,
# met3 2.7861 0.845, met4 4.0211 0.845, met5 5.3711 1.26
LAYER_FILE = "libs.tech/klayout/tech/sky130A.lyp"
STACK_FILE = "libs.tech/magic/sky130A.tech"

# floorplan: the core edge that each array's south edge lies on, centred along it, and the array's
# counter-clockwise turn that brings its south edge there
FLOORPLAN = {
    "vddpa": ("north", 0),
    "vdd": ("west", 90),
}
SUPPLIES = {"vddpa": ("vddpa_a", "vddpa_b", "vddpa"), "vdd": ("vdd",)}
# the output stage's loop current runs from the pull-up through the output to the pull-down, so between
# their rows the outputs carry the return, and vss beyond them
RETURNS = {"vddpa": ("vss", "out_a", "out_b"), "vdd": ("vss",)}
RETURN = "vss"
ARRAY_SUPPLY, ARRAY_RETURN = "supply", "vss"

TURNS = {0: db.Trans.R0, 90: db.Trans.R90, 180: db.Trans.R180, 270: db.Trans.R270}
TO_NORTH = {"north": db.Trans.R0, "west": db.Trans.R270, "south": db.Trans.R180, "east": db.Trans.R90}

# pairs further apart than this many times their largest side count as filaments, because the exact
# geometric mean distance cancels badly there
FAR = 20.0


class LoopError(Exception):
    pass


@dataclass
class Kit:
    layers: dict
    stack: dict


def read_kit(root):
    layer_file, stack_file = root / LAYER_FILE, root / STACK_FILE
    for path in (layer_file, stack_file):
        if not path.is_file():
            raise LoopError(f"{path}: no such kit file")

    layers = {}
    for name, purpose, layer, datatype in re.findall(r"<name>(\w+)\.(\w+) - (\d+)/(\d+)</name>", layer_file.read_text()):
        layers[f"{name}.{purpose}"] = (int(layer), int(datatype))
    needed = [f"{name}.{purpose}" for name in CONDUCTORS for purpose in ("drawing", "label", "pin")]
    needed += [f"{name}.drawing" for name in (*CUTS, "capm", "capm2", "diff", "psdm")]
    missing = [key for key in needed if key not in layers]
    if missing:
        raise LoopError(f"{layer_file}: no layer {', '.join(missing)}")

    heights = {}
    statements = re.findall(r"^\s*height\s+(\S+)\s+(-?[\d.]+)\s+([\d.]+)\s*$", stack_file.read_text(), re.M)
    for types, bottom, thickness in statements:
        for name in types.split(","):
            heights[name] = (float(bottom) * 1e-6, float(thickness) * 1e-6)
    missing = [name for name in CONDUCTORS if MAGIC_TYPES[name] not in heights]
    if missing:
        raise LoopError(f"{stack_file}: no height for {', '.join(missing)}")
    return Kit(layers, {name: heights[MAGIC_TYPES[name]] for name in CONDUCTORS})


def kit_root(argument):
    if argument:
        return Path(argument)
    if "PDK_ROOT" not in os.environ:
        raise LoopError("PDK_ROOT is not set and no --kit is given")
    return Path(os.environ["PDK_ROOT"]) / "sky130A"


@dataclass
class Net:
    names: tuple
    ids: set
    conductors: dict
    cuts: dict


class Drawn:
    """A cell's metals traced into nets from the labels in its top cell."""

    def __init__(self, path, name, kit):
        if not path.is_file():
            raise LoopError(f"{path}: no such file")
        self.path = path
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise LoopError(f"{path}: can't read ({error})") from None
        if not self.layout.has_cell(name):
            raise LoopError(f"{path}: no cell {name}")
        self.cell = self.layout.cell(name)
        self.dbu = self.layout.dbu * 1e-6
        self.kit = kit

        index = lambda key: self.layout.layer(*kit.layers[key])
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.cell, []))
        self.metal = {name: l2n.make_layer(index(f"{name}.drawing"), name) for name in CONDUCTORS}
        cut = {name: l2n.make_layer(index(f"{name}.drawing"), name) for name in CUTS}
        self.cut = cut

        # via3 and via4 on a mim plate land on the plate, not on the metal under it, as in the kit's lvs deck
        landing = dict(self.metal)
        for metal, plate in (("met3", "capm"), ("met4", "capm2")):
            landing[metal] = self.metal[metal] - l2n.make_layer(index(f"{plate}.drawing"), plate)
            l2n.register(landing[metal], f"{metal}_landing")
            l2n.connect(landing[metal])
            l2n.connect(self.metal[metal], landing[metal])
        for name in CONDUCTORS:
            l2n.connect(self.metal[name])
            for purpose in ("label", "pin"):
                l2n.connect(self.metal[name], l2n.make_text_layer(index(f"{name}.{purpose}"), f"{name}_{purpose}"))
        for lower, via, upper in zip(CONDUCTORS, CUTS, CONDUCTORS[1:]):
            l2n.connect(cut[via])
            l2n.connect(landing[lower], cut[via])
            l2n.connect(cut[via], landing[upper])
        l2n.extract_netlist()
        self.l2n = l2n
        self.circuit = l2n.netlist().circuit_by_name(self.cell.name)
        if self.circuit is None:
            raise LoopError(f"{path}: no metal in {name}")
        self.traced = {}
        self.diffusion = db.Region(self.cell.begin_shapes_rec(index("diff.drawing")))
        self.pdiffusion = self.diffusion & db.Region(self.cell.begin_shapes_rec(index("psdm.drawing")))

    def net(self, names):
        names = tuple(names)
        if names not in self.traced:
            self.traced[names] = self.trace(names)
        return self.traced[names]

    def trace(self, names):
        wanted = set(names)
        found = [net for net in self.circuit.each_net() if net.name and wanted & set(net.name.split(","))]
        if not found:
            raise LoopError(f"{self.path}: no net labelled {' or '.join(names)} in {self.cell.name}")
        conductors = {name: db.Region() for name in CONDUCTORS}
        cuts = {name: db.Region() for name in CUTS}
        for net in found:
            for name in CONDUCTORS:
                conductors[name] += self.l2n.shapes_of_net(net, self.metal[name], True)
            for name in CUTS:
                cuts[name] += self.l2n.shapes_of_net(net, self.cut[name], True)
        merged = {name: region.merged() for name, region in conductors.items()}
        return Net(tuple(names), {net.cluster_id for net in found}, merged, cuts)

    def labelled(self):
        return {net.name: self.net(net.name.split(",")) for net in self.circuit.each_net() if net.name}

    def pair(self, supply_names, return_names):
        supply, ret = self.net(supply_names), self.net(return_names)
        if supply.ids & ret.ids:
            raise LoopError(f"{self.path}: {supply_names[-1]} and {return_names[0]} are one net in {self.cell.name}")
        return supply, ret

    def sources(self, net):
        """Where the supply meets its pmos diffusion, or its lowest metal in a cell without devices."""
        if self.diffusion.is_empty():
            return next(net.conductors[name] for name in CONDUCTORS if not net.conductors[name].is_empty())
        meets = net.conductors["li1"] & self.pdiffusion
        if meets.is_empty():
            raise LoopError(f"{self.path}: {net.names[-1]} reaches no pmos diffusion in {self.cell.name}")
        return meets

    def entries(self, net):
        """Where the return meets diffusion: the terminals of its devices, where the loop's current enters it."""
        return net.conductors["li1"] & self.diffusion


@dataclass
class Strips:
    """Trapezoids of one region in the path frame (m), each as its mid-height x extent, and for a return
    the least cut at which each is joined to the devices (m, inf if never)."""
    y0: np.ndarray
    y1: np.ndarray
    x0: np.ndarray
    x1: np.ndarray
    joined: np.ndarray = None

    def moved(self, dx, dy):
        joined = None if self.joined is None else self.joined + dy
        return Strips(self.y0 + dy, self.y1 + dy, self.x0 + dx, self.x1 + dx, joined)


def pieces(region, turn):
    """Trapezoids of a region in the path frame (dbu): bounding box x0, y0, x1, y1 and mid-height x0, x1."""
    rows = []
    for trapezoid in region.transformed(turn).merged().decompose_trapezoids_to_region(db.Polygon.TD_simple).each():
        points = [(point.x, point.y) for point in trapezoid.each_point_hull()]
        y0, y1 = min(y for _, y in points), max(y for _, y in points)
        bottom = [x for x, y in points if y == y0]
        top = [x for x, y in points if y == y1]
        box = trapezoid.bbox()
        rows.append((box.left, y0, box.right, y1, (min(bottom) + min(top)) / 2, (max(bottom) + max(top)) / 2))
    return np.array(rows, dtype=float).reshape(-1, 6)


def strips(region, turn, dbu, joined=None):
    table = pieces(region, turn)
    return Strips(table[:, 1] * dbu, table[:, 3] * dbu, table[:, 4] * dbu, table[:, 5] * dbu, joined)


class Grid:
    """Boxes (dbu) bucketed on a square grid, to find the ones that overlap a box."""

    def __init__(self, boxes, size=4000):
        self.boxes, self.size, self.cells = boxes, size, {}
        for k, (x0, y0, x1, y1) in enumerate(boxes[:, :4]):
            for i in range(int(x0 // size), int(x1 // size) + 1):
                for j in range(int(y0 // size), int(y1 // size) + 1):
                    self.cells.setdefault((i, j), []).append(k)

    def overlapping(self, x0, y0, x1, y1):
        found = set()
        for i in range(int(x0 // self.size), int(x1 // self.size) + 1):
            for j in range(int(y0 // self.size), int(y1 // self.size) + 1):
                found.update(self.cells.get((i, j), ()))
        return [k for k in sorted(found) if min(x1, self.boxes[k, 2]) > max(x0, self.boxes[k, 0])
                and min(y1, self.boxes[k, 3]) > max(y0, self.boxes[k, 1])]


def joined_levels(net, entries, turn):
    """The least cut c (dbu in the path frame) at which each trapezoid of a net's conductors is joined to
    an entry through the net's metal and cuts below c, for each conductor; inf if never.

    entries is a region where the current enters the net, or a (y0, y1) span in the path frame over
    which it enters every piece of the net.
    """
    layers = {name: pieces(net.conductors[name], turn) for name in CONDUCTORS}
    offsets, count = {}, 0
    for name in CONDUCTORS:
        offsets[name] = count
        count += len(layers[name])
    grids = {name: Grid(table) for name, table in layers.items()}
    edges = []

    # pieces of one layer that touch across a trapezoid boundary
    for name, table in layers.items():
        by_bottom = {}
        for k, row in enumerate(table):
            by_bottom.setdefault(row[1], []).append(k)
        for k, row in enumerate(table):
            for j in by_bottom.get(row[3], ()):
                if min(row[2], table[j, 2]) > max(row[0], table[j, 0]):
                    edges.append((row[3], offsets[name] + k, offsets[name] + j))

    # cuts between neighbouring layers
    for lower, via, upper in zip(CONDUCTORS, CUTS, CONDUCTORS[1:]):
        for x0, y0, x1, y1, *_ in pieces(net.cuts[via], turn):
            below = grids[lower].overlapping(x0, y0, x1, y1)
            above = grids[upper].overlapping(x0, y0, x1, y1)
            for a in below:
                for b in above:
                    rows = (layers[lower][a], layers[upper][b])
                    left = max(x0, *(row[0] for row in rows))
                    right = min(x1, *(row[2] for row in rows))
                    bottom = max(y0, *(row[1] for row in rows))
                    top = min(y1, *(row[3] for row in rows))
                    if right > left and top > bottom:
                        edges.append((bottom, offsets[lower] + a, offsets[upper] + b))

    # where the current enters, as edges to one more node
    entry = count
    if isinstance(entries, tuple):
        low, high = entries
        for name, table in layers.items():
            for k, row in enumerate(table):
                if row[1] < high and row[3] > low:
                    edges.append((max(row[1], low), offsets[name] + k, entry))
    else:
        for x0, y0, x1, y1, *_ in pieces(entries, turn):
            for k in grids["li1"].overlapping(x0, y0, x1, y1):
                edges.append((max(y0, layers["li1"][k, 1]), offsets["li1"] + k, entry))

    # groups join in order of level, and each takes the level at which it first reaches the entry
    level = np.full(count + 1, np.inf)
    parent = list(range(count + 1))
    members = [[k] for k in range(count + 1)]

    def root(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    for height, a, b in sorted(edges):
        a, b = root(a), root(b)
        if a == b:
            continue
        entered = root(entry)
        if entered in (a, b):
            for k in members[b if a == entered else a]:
                level[k] = height
        if len(members[a]) < len(members[b]):
            a, b = b, a
        parent[b] = a
        members[a] += members[b]
        members[b] = []
    return {name: level[offsets[name]:offsets[name] + len(layers[name])] for name in CONDUCTORS}


def cross_section(net, y):
    """Each conductor's merged x intervals where it crosses the line at y."""
    section = {}
    for name, strip in net.items():
        active = (strip.y0 < y) & (strip.y1 > y)
        if strip.joined is not None:
            active &= strip.joined <= y
        if not active.any():
            continue
        order = np.argsort(strip.x0[active])
        intervals = []
        for x0, x1 in zip(strip.x0[active][order], strip.x1[active][order]):
            if intervals and x0 <= intervals[-1][1]:
                intervals[-1][1] = max(intervals[-1][1], x1)
            else:
                intervals.append([x0, x1])
        section[name] = tuple((x0, x1) for x0, x1 in intervals)
    return section


def covered(intervals, points):
    starts = np.array([x0 for x0, _ in intervals])
    stops = np.array([x1 for _, x1 in intervals])
    index = np.searchsorted(starts, points, side="right") - 1
    return (index >= 0) & (points < stops[np.maximum(index, 0)])


def runs(edges, mask):
    """Start and stop of each run of true segments."""
    padded = np.concatenate(([False], mask, [False])).astype(int)
    change = np.diff(padded)
    return [(edges[start], edges[stop]) for start, stop in zip(np.nonzero(change == 1)[0], np.nonzero(change == -1)[0])]


def gmd_antiderivative(x, y):
    """F with d4F / dx2 dy2 = ln sqrt(x^2 + y^2), which gives Maxwell's rectangle."""
    r2 = x * x + y * y
    with np.errstate(divide="ignore", invalid="ignore"):
        log = np.where(r2 > 0, 0.5 * np.log(np.where(r2 > 0, r2, 1.0)), 0.0)
        angle_y = np.where(x != 0, np.arctan(y / np.where(x != 0, x, 1.0)), 0.0)
        angle_x = np.where(y != 0, np.arctan(x / np.where(y != 0, y, 1.0)), 0.0)
    return ((6 * x * x * y * y - x ** 4 - y ** 4) * log / 24 + x ** 3 * y * angle_y / 6
            + x * y ** 3 * angle_x / 6 - 25 * x * x * y * y / 48)


def log_gmd(first, second):
    """ln of the geometric mean distance in um between rectangles (x0, x1, z0, z1 in m), every pair."""
    a = np.asarray(first, dtype=float).reshape(-1, 4)[:, :, None] * 1e6
    b = np.asarray(second, dtype=float).reshape(-1, 4).T[None, :, :] * 1e6
    ax0, ax1, az0, az1 = (a[:, k] for k in range(4))
    bx0, bx1, bz0, bz1 = (b[:, k] for k in range(4))
    horizontal = ((ax1 - bx0, 1), (ax1 - bx1, -1), (ax0 - bx0, -1), (ax0 - bx1, 1))
    vertical = ((az1 - bz0, 1), (az1 - bz1, -1), (az0 - bz0, -1), (az0 - bz1, 1))
    total = sum(sign_x * sign_z * gmd_antiderivative(u, v) for u, sign_x in horizontal for v, sign_z in vertical)
    areas = (ax1 - ax0) * (az1 - az0) * (bx1 - bx0) * (bz1 - bz0)
    exact = total / areas

    distance = np.hypot((ax0 + ax1 - bx0 - bx1) / 2, (az0 + az1 - bz0 - bz1) / 2)
    size = np.maximum(np.maximum(ax1 - ax0, az1 - az0), np.maximum(bx1 - bx0, bz1 - bz0))
    with np.errstate(divide="ignore"):
        return np.where(distance > FAR * size, np.log(np.maximum(distance, 1e-300)), exact)


def bars_inductance(bars, signs):
    """Loop inductance per length (H/m) of parallel bars, the current shared for least energy."""
    partial = -log_gmd(bars, bars)
    count = len(signs)
    constraints = np.array([signs > 0, signs < 0], dtype=float)
    system = np.block([[partial, constraints.T], [constraints, np.zeros((2, 2))]])
    solution = np.linalg.lstsq(system, np.concatenate((np.zeros(count), [1.0, -1.0])), rcond=None)[0]
    current = solution[:count]
    inductance = MU_0 / (2 * math.pi) * current @ partial @ current
    if not inductance > 0:
        raise LoopError(f"side-by-side bars give {inductance} H/m")
    return inductance


class OpenSlice(Exception):
    """A slice that one net does not cross, or, from path_inductance, each net's span (m) of such slices."""

    def __init__(self, role, spans=None):
        super().__init__(role)
        self.role, self.spans = role, spans


def line_inductance(supply, ret, stack):
    """Inductance per length (H/m) of one slice: stacked columns in parallel with the bars beside them."""
    if not supply:
        raise OpenSlice("supply")
    if not ret:
        raise OpenSlice("return")
    middle = {name: bottom + thickness / 2 for name, (bottom, thickness) in stack.items()}
    edges = np.unique([x for section in (supply, ret) for intervals in section.values() for interval in intervals
                       for x in interval])
    centres = (edges[:-1] + edges[1:]) / 2
    widths = np.diff(edges)
    on = [{name: covered(intervals, centres) for name, intervals in section.items()} for section in (supply, ret)]
    anywhere = [np.any(list(present.values()), axis=0) for present in on]

    # stacked columns: every gap between neighbouring layers of the two nets is a plate pair
    conductance = 0.0
    for k in np.nonzero(anywhere[0] & anywhere[1])[0]:
        layers = sorted((middle[name], side) for side, present in enumerate(on) for name in present if present[name][k])
        for (lower, lower_side), (upper, upper_side) in zip(layers, layers[1:]):
            if lower_side != upper_side:
                if upper <= lower:
                    raise LoopError(f"supply and return overlap on one layer at x = {centres[k] * 1e6:.3f} um")
                conductance += widths[k] / (MU_0 * (upper - lower))

    # the rest of each net, where the other has no metal above or below
    bars, signs = [], []
    for side, present in enumerate(on):
        for name in present:
            bottom, thickness = stack[name]
            for x0, x1 in runs(edges, present[name] & ~anywhere[1 - side]):
                bars.append((x0, x1, bottom, bottom + thickness))
                signs.append(1 if side == 0 else -1)
    signs = np.array(signs)
    if (signs > 0).any() and (signs < 0).any():
        conductance += 1 / bars_inductance(bars, signs)
    return 1 / conductance


def path_inductance(supply, ret, share, start, stop, stack, fingers=None):
    """Sum over the slices from start to stop of their inductance per length times the integral of share^2.

    A slice inside the supply's source strips (fingers) that no joined return crosses adds nothing,
    because the current there still runs in the devices' own wiring.
    """
    ys, fractions = share
    breaks = [ys, [start, stop]]
    for net in (supply, ret):
        for strip in net.values():
            breaks += [strip.y0, strip.y1]
            if strip.joined is not None:
                breaks.append(strip.joined[np.isfinite(strip.joined)])
    breaks = np.unique(np.concatenate(breaks))
    breaks = breaks[(breaks >= start) & (breaks <= stop)]

    lines, missing, spans = {}, {}, {}
    total = 0.0
    for y0, y1 in zip(breaks[:-1], breaks[1:]):
        f0, f1 = np.interp([y0, y1], ys, fractions)
        if max(f0, f1) <= 1e-12:
            continue
        middle = (y0 + y1) / 2
        sections = cross_section(supply, middle), cross_section(ret, middle)
        key = tuple(tuple(sorted(section.items())) for section in sections)
        if key not in lines:
            try:
                lines[key] = line_inductance(*sections, stack)
            except OpenSlice as open_slice:
                lines[key], missing[key] = None, open_slice.role
        if lines[key] is None:
            inside = fingers is not None and np.any((fingers.y0 <= y0) & (fingers.y1 >= y1))
            if missing[key] == "return" and inside:
                continue
            low, high = spans.get(missing[key], (y0, y1))
            spans[missing[key]] = (min(low, y0), max(high, y1))
            continue
        total += lines[key] * (y1 - y0) * (f0 * f0 + f0 * f1 + f1 * f1) / 3
    if spans:
        raise OpenSlice(next(iter(spans)), spans)
    return total


def injected_share(sources):
    """Share of the current that has joined by y, for current injected along the source strips."""
    ys = np.unique(np.concatenate((sources.y0, sources.y1)))
    middles = (ys[:-1] + ys[1:]) / 2
    density = np.array([np.sum((sources.x1 - sources.x0)[(sources.y0 < y) & (sources.y1 > y)]) for y in middles])
    cumulative = np.concatenate(([0.0], np.cumsum(density * np.diff(ys))))
    return ys, cumulative / cumulative[-1]


def extent(net):
    y0 = min((strip.y0.min() for strip in net.values() if strip.y0.size), default=None)
    y1 = max((strip.y1.max() for strip in net.values() if strip.y1.size), default=None)
    return y0, y1


def edge_notes(core, array, loop, edge_y, edge):
    """Which of the core's labelled nets meet the array's nets across the shared edge, and on which metal."""
    expected = {"supply": (loop, set(SUPPLIES[loop])), "return": (RETURN, {RETURN})}
    # only vss of the return may meet the array
    notes = []
    for role, array_net in array.items():
        array_name = ARRAY_SUPPLY if role == "supply" else ARRAY_RETURN
        joined = False
        for core_name, core_net in core.items():
            layers = []
            for name in PATH_METALS:
                ending = core_net[name].y1 >= edge_y - 1e-12
                starting = array_net[name].y0 <= edge_y + 1e-12
                left = np.maximum.outer(core_net[name].x0[ending], array_net[name].x0[starting])
                right = np.minimum.outer(core_net[name].x1[ending], array_net[name].x1[starting])
                if (right > left).any():
                    layers.append(name)
            if layers and set(core_name.split(",")) & expected[role][1]:
                joined = True
            elif layers:
                notes.append(f"the core's {core_name} meets the array's {array_name} on {', '.join(layers)} "
                             f"at the {edge} edge")
        if not joined:
            notes.append(f"the core's {expected[role][0]} meets no {array_name} of the array at the {edge} edge, "
                         "so the figure takes them as joined")
    return notes


def estimate_loop(core, array, loop, notes=None):
    """Core and array parts (H) of one supply's loop."""
    edge, turn = FLOORPLAN[loop]
    to_north = TO_NORTH[edge]
    placed = to_north * TURNS[turn]
    if placed.rot != 0 or placed.is_mirror():
        raise LoopError(f"the {loop} array turned by {turn} degrees does not face the {edge} edge with its south edge")

    supply, ret = core.pair(SUPPLIES[loop], RETURNS[loop])
    injected = core.sources(supply)
    sources = strips(injected, to_north, core.dbu)
    entries = core.entries(ret)
    if entries.is_empty():
        span = injected.transformed(to_north).bbox()
        entries = (span.bottom, span.top)
    levels = joined_levels(ret, entries, to_north)
    core_nets = {"supply": {name: strips(supply.conductors[name], to_north, core.dbu) for name in PATH_METALS},
                 "return": {name: strips(ret.conductors[name], to_north, core.dbu, levels[name] * core.dbu)
                            for name in PATH_METALS}}
    frame = core.cell.bbox().transformed(to_north)
    edge_y, centre_x = frame.top * core.dbu, frame.center().x * core.dbu

    array_supply, array_return = array.pair((ARRAY_SUPPLY,), (ARRAY_RETURN,))
    own = array.cell.bbox()
    dx, dy = centre_x - own.center().x * array.dbu, edge_y - own.bottom * array.dbu
    array_nets = {role: {name: strips(net.conductors[name], placed, array.dbu).moved(dx, dy) for name in PATH_METALS}
                  for role, net in (("supply", array_supply), ("return", array_return))}

    if notes is not None:
        labelled = {name: {metal: strips(net.conductors[metal], to_north, core.dbu) for metal in PATH_METALS}
                    for name, net in core.labelled().items()}
        notes += [f"{loop} loop: {note}" for note in edge_notes(labelled, array_nets, loop, edge_y, edge)]

    stack = core.kit.stack
    metals = f"{PATH_METALS[0]} to {PATH_METALS[-1]}"
    try:
        core_part = path_inductance(core_nets["supply"], core_nets["return"], injected_share(sources),
                                    sources.y0.min(), edge_y, stack, sources)
    except OpenSlice as open_slice:
        gaps = [f"no {loop if role == 'supply' else RETURN} on {metals} crosses the {loop} loop's path from "
                f"{(edge_y - y1) * 1e6:.3f} to {(edge_y - y0) * 1e6:.3f} um from the {edge} edge"
                + (" (only return metal joined to its devices counts)" if role == "return" else "")
                for role, (y0, y1) in open_slice.spans.items()]
        raise LoopError(f"{core.path}: {'; '.join(gaps)}") from None

    ends = [extent(net)[1] for net in array_nets.values()]
    if None in ends:
        raise LoopError(f"{array.path}: no {ARRAY_SUPPLY} or no {ARRAY_RETURN} on {metals}")
    far = min(ends)
    try:
        array_part = path_inductance(array_nets["supply"], array_nets["return"], ([edge_y, far], [1.0, 0.0]),
                                     edge_y, far, stack)
    except OpenSlice as open_slice:
        gaps = [f"no {ARRAY_SUPPLY if role == 'supply' else ARRAY_RETURN} on {metals} crosses the path from "
                f"{(y0 - edge_y) * 1e6:.3f} to {(y1 - edge_y) * 1e6:.3f} um from the array's south edge"
                for role, (y0, y1) in open_slice.spans.items()]
        raise LoopError(f"{array.path}: {'; '.join(gaps)}") from None
    return core_part, array_part


def include(core_path, array_path, results):
    lines = [f"* generated by scripts/loop_inductance.py from {core_path} and {array_path}; "
             "every loop inductance here is an estimate from the drawn geometry, not an extraction"]
    lines += [f".param loop_{loop}={sum(parts):.4e}" for loop, parts in results.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Estimated supply loop inductance of the core and its decoupling arrays.")
    parser.add_argument("core", type=Path, help="GDS with the cell babrix_core")
    parser.add_argument("array", type=Path, help="GDS with the cell babrix_decap")
    parser.add_argument("--out", type=Path, help="ngspice include to write with .param loop_<supply> in henries")
    parser.add_argument("--kit", help="the kit's folder, $PDK_ROOT/sky130A unless given")
    args = parser.parse_args(argv)

    results, notes, status = {}, [], 0
    try:
        kit = read_kit(kit_root(args.kit))
        core = Drawn(args.core, "babrix_core", kit)
        array = Drawn(args.array, "babrix_decap", kit)
    except LoopError as error:
        print(f"loop_inductance: {error}", file=sys.stderr)
        return 1
    for loop in FLOORPLAN:
        try:
            results[loop] = estimate_loop(core, array, loop, notes)
        except LoopError as error:
            print(f"loop_inductance: {error}", file=sys.stderr)
            status = 1
    for note in notes:
        print(f"loop_inductance: note: {note}", file=sys.stderr)

    for loop, (core_part, array_part) in results.items():
        print(f"loop_{loop}_core_ph = {core_part * 1e12:.4g}")
        print(f"loop_{loop}_array_ph = {array_part * 1e12:.4g}")
        print(f"loop_{loop}_ph = {(core_part + array_part) * 1e12:.4g}")
    if status == 0 and args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(include(args.core, args.array, results))
    return status


if __name__ == "__main__":
    sys.exit(main())
