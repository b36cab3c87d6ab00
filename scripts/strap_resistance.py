#!/usr/bin/env python3
"""Series resistance of the core's straps, from Magic's RC extraction.

For each output switch, 1 A is drawn evenly from its fingers' terminals on one net and returned at
the net's port, and the mean voltage of those terminals is the strap resistance that the switch sees.
Even sharing is right here because each finger's own resistance is a thousand times the strap's.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as linalg

SWITCHES = {
    # name: (gate net, model suffix, the two nets whose straps it crosses)
    "pull_up_a": ("pg_a", "pfet_01v8", ("out_a", "vddpa")),
    "pull_down_a": ("ng_a", "nfet_01v8", ("out_a", "vss")),
    "pull_up_b": ("pg_b", "pfet_01v8", ("out_b", "vddpa")),
    "pull_down_b": ("ng_b", "nfet_01v8", ("out_b", "vss")),
}
SCALE = {"k": 1e3, "m": 1e-3, "meg": 1e6}


class NetlistError(Exception):
    pass


def base(node):
    """The net a node piece belongs to: Magic names the pieces of an RC net NET__something."""
    return node.split("__", 1)[0]


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|k|m)?", text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a resistance")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def read(text):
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


def terminals(devices, gate, model, net):
    """Nodes of the given net that the switch's fingers touch with source or drain, one per finger end."""
    found = []
    for drain, finger_gate, source, _, finger_model in devices:
        if base(finger_gate) == gate and finger_model.endswith(model):
            found += [node for node in (drain, source) if base(node) == net]
    return found


def strap_resistance(resistors, port, nodes):
    """Mean voltage of the nodes when 1 A leaves them evenly and returns at the port node."""
    if not nodes:
        raise NetlistError(f"no finger reaches {port}")
    net = {node for a, b, _ in resistors for node in (a, b) if base(node) == port}
    if port not in net:
        raise NetlistError(f"the port node {port} is in no resistor")
    index = {node: k for k, node in enumerate(sorted(net - {port}))}
    size = len(index)
    rows, columns, values = [], [], []
    for a, b, resistance in resistors:
        if port not in (base(a), base(b)):
            continue
        if base(a) != base(b):
            raise NetlistError(f"resistor between {a} and {b} joins two nets")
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
    matrix = sparse.csc_matrix((values, (rows, columns)), shape=(size, size))
    current = np.zeros(size)
    share = 1.0 / len(nodes)
    for node in nodes:
        if node in index:
            current[index[node]] += share
    voltage = linalg.spsolve(matrix, current)
    return float(np.mean([voltage[index[node]] if node in index else 0.0 for node in nodes]))


def lumped(merged, results):
    """The merged C-only netlist with each switch's strap resistances in series with its ends."""
    lines, straps = [], []
    for line in merged.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("xm"):
            for switch, (gate, model, nets) in SWITCHES.items():
                if fields[2] == gate and fields[5].endswith(model):
                    inner = {net: f"{switch}_{end}" for net, end in zip(nets, ("output", "supply"))}
                    fields[1], fields[3] = inner.get(fields[1], fields[1]), inner.get(fields[3], fields[3])
                    if switch not in (name for name, _ in straps):
                        straps.append((switch, [f"rstrap_{switch}_{end} {net} {switch}_{end} {value:.4g}"
                                                for net, end, value in zip(nets, ("output", "supply"), results[switch])]))
            line = " ".join(fields)
        if fields and fields[0].lower() == ".ends":
            if len(straps) != len(SWITCHES):
                raise NetlistError("the merged netlist lacks some output switch")
            lines += [strap for _, pair in straps for strap in pair]
        lines.append(line)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Strap resistance of each output switch, from an RC extraction.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--lump", nargs=2, type=Path, metavar=("MERGED", "OUTPUT"),
                        help="also write the merged C-only netlist with these resistances in series")
    args = parser.parse_args(argv)
    try:
        resistors, devices = read(args.netlist.read_text())
        results = {}
        for switch, (gate, model, nets) in SWITCHES.items():
            parts = [strap_resistance(resistors, net, terminals(devices, gate, model, net)) for net in nets]
            results[switch] = parts
        if args.lump:
            text = lumped(args.lump[0].read_text(), results)
    except OSError as error:
        print(f"strap_resistance: {error.filename}: can't read ({error.strerror})", file=sys.stderr)
        return 1
    except NetlistError as error:
        print(f"strap_resistance: {args.netlist}: {error}", file=sys.stderr)
        return 1
    if args.lump:
        args.lump[1].write_text(text)
    for switch, (output, supply) in results.items():
        print(f"{switch}_output_ohm = {output:.4g}")
        print(f"{switch}_supply_ohm = {supply:.4g}")
        print(f"{switch}_ohm = {output + supply:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
