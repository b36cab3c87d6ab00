"""Resistance of a drawn block's wiring, from Magic's RC extraction.

Magic names the pieces of an extracted net NET__something and keeps the bare name for the node at
the net's label. A current drawn evenly from a set of device terminals and returned at the port sees
the mean voltage of those terminals as its series resistance. Even sharing is right where each
terminal's own resistance (a finger, a capacitor unit) is far above the wiring's.

A net that carries a signal to gates is judged by delay instead (drive): its lump is the gates' mean
Elmore delay from the driving ends over their capacitance.
"""

import collections
import re

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as linalg

SCALE = {"k": 1e3, "m": 1e-3, "meg": 1e6, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def base(node):
    """The net a node piece belongs to."""
    return node.split("__", 1)[0]


def value(text, kind="resistance"):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|k|m|u|n|p|f)?", text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a {kind}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def read(text):
    """Resistors as (node, node, ohm) and devices as their first five fields."""
    resistors, devices = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith(".") or fields[0][0] in "Cc":
            continue
        if fields[0][0] in "Rr":
            if len(fields) != 4:
                raise NetlistError(f"line {number}: can't read {line!r}")
            resistors.append((fields[1], fields[2], value(fields[3])))
        elif fields[0][0] in "Xx":
            if len(fields) < 6:
                raise NetlistError(f"line {number}: can't read {line!r}")
            devices.append(fields[1:6])
        else:
            raise NetlistError(f"line {number}: can't read {line!r}")
    if not resistors:
        raise NetlistError("no resistors, so this is no RC extraction")
    return resistors, devices


def capacitance(text):
    """Each node's capacitance, summed over the capacitors that touch it; a coupling counts whole."""
    total = collections.Counter()
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if fields and fields[0][0] in "Cc":
            if len(fields) != 4:
                raise NetlistError(f"line {number}: can't read {line!r}")
            farads = value(fields[3], "capacitance")
            total[fields[1]] += farads
            total[fields[2]] += farads
    return total


def network(resistors, net, grounded):
    """Index of the net's nodes that are not grounded, their conductance matrix and the net's resistors."""
    nodes = {node for a, b, _ in resistors for node in (a, b) if base(node) == net}
    index = {node: k for k, node in enumerate(sorted(nodes - set(grounded)))}
    inside = []
    rows, columns, values = [], [], []
    for a, b, resistance in resistors:
        if net not in (base(a), base(b)):
            continue
        if base(a) != base(b):
            raise NetlistError(f"resistor between {a} and {b} joins two nets")
        if resistance <= 0:
            raise NetlistError(f"resistor between {a} and {b} has {resistance} ohm")
        inside.append((a, b, resistance))
        conductance = 1.0 / resistance
        for here, there in ((a, b), (b, a)):
            if here in index:
                rows.append(index[here])
                columns.append(index[here])
                values.append(conductance)
                if there in index:
                    rows.append(index[here])
                    columns.append(index[there])
                    values.append(-conductance)
    size = len(index)
    return index, sparse.csc_matrix((values, (rows, columns)), shape=(size, size)), inside


def solve(index, matrix, current, net):
    if not index:
        return np.zeros(0)
    voltage = np.atleast_1d(linalg.spsolve(matrix, current))
    if not np.all(np.isfinite(voltage)):
        raise NetlistError(f"part of {net} has no path to its port")
    return voltage


def spread(resistors, port, nodes, pin=()):
    """Series resistance, and each resistor's share of it, for 1 A leaving the nodes evenly.

    The current returns at the port node and at every node of pin, which stand for a pin drawn along
    a bus that the level above joins along its whole length. The shares add up to the resistance.
    """
    if not nodes:
        raise NetlistError(f"no terminal reaches {port}")
    if not any(port in (a, b) for a, b, _ in resistors):
        raise NetlistError(f"the port node {port} is in no resistor")
    index, matrix, inside = network(resistors, port, {port, *pin})
    current = np.zeros(len(index))
    share = 1.0 / len(nodes)
    for node in nodes:
        if base(node) != port:
            raise NetlistError(f"terminal {node} is not on {port}")
        if node in index:
            current[index[node]] += share
    voltage = solve(index, matrix, current, port)
    at = lambda node: voltage[index[node]] if node in index else 0.0
    resistance = float(np.mean([at(node) for node in nodes]))
    losses = [(a, b, (at(a) - at(b)) ** 2 / ohm) for a, b, ohm in inside]
    return resistance, losses


def drive(resistors, net, ends, loads, wiring=None):
    """Resistance from a net's driving ends to its gate loads, lumped for delay.

    loads holds (terminal, farad) for each gate, and wiring maps nodes of the net to their own
    capacitance. With the ends grounded, every node draws its capacitance over the loads' total, so
    that each load's voltage is its Elmore delay over that total. The lump is the mean of those
    voltages weighted by the loads' capacitance: behind it the loads keep their mean delay, with the
    wiring left at the driving side. On a uniform line driven at one end with its gates spread evenly
    this is R/3, and loads in parallel rows, slices or fingers count in parallel.
    """
    if not ends:
        raise NetlistError(f"nothing drives {net}")
    if not loads:
        raise NetlistError(f"no gate load on {net}")
    for node in [*ends, *(node for node, _ in loads)]:
        if base(node) != net:
            raise NetlistError(f"terminal {node} is not on {net}")
    index, matrix, _ = network(resistors, net, {*ends})
    total = sum(farad for _, farad in loads)
    if total <= 0:
        raise NetlistError(f"the gate loads on {net} have no capacitance")
    current = np.zeros(len(index))
    for node, farad in [*loads, *(wiring or {}).items()]:
        if node in index:
            current[index[node]] += farad / total
    voltage = solve(index, matrix, current, net)
    return float(sum(farad * (voltage[index[node]] if node in index else 0.0) for node, farad in loads) / total)


def node_places(res_ext_text, nets):
    """Positions in um of the nodes of Magic's .res.ext, under the names of the spice netlist.

    The .res.ext calls a net's pieces labelKx.nI or labelKx.tI and its port node labelKx, where the
    spice netlist says NET__labelKxnI and NET. nets maps labelKx to NET.
    """
    places, unit = {}, None
    for number, line in enumerate(res_ext_text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "scale":
            if len(fields) != 4:
                raise NetlistError(f"line {number}: can't read {line!r}")
            unit = float(fields[3]) / 1e8
        elif fields[0] == "rnode":
            if unit is None or len(fields) < 6:
                raise NetlistError(f"line {number}: can't read {line!r}")
            name = fields[1].strip('"')
            label, _, piece = name.partition(".")
            if label not in nets:
                continue
            node = nets[label] + (f"__{label}{piece}" if piece else "")
            places[node] = (int(fields[4]) * unit, int(fields[5]) * unit)
    if unit is None:
        raise NetlistError("no scale line, so this is no .res.ext")
    return places


def label_nets(resistors):
    """labelKx of Magic's .res.ext for each net whose pieces the spice netlist names NET__labelKx..."""
    nets = {}
    for a, b, _ in resistors:
        for node in (a, b):
            match = re.fullmatch(r"(.+?)__(label\d+x)[nt]\d+", node)
            if match:
                if nets.setdefault(match[2], match[1]) != match[1]:
                    raise NetlistError(f"{match[2]} names both {nets[match[2]]} and {match[1]}")
    return nets
