#!/usr/bin/env python3
"""Series resistance of the core's straps, from Magic's RC extraction.

For each output switch, 1 A is drawn evenly from the terminals of its fingers on one net and returned
at the net's port, and the mean voltage of those terminals is the resistance that the switch sees in
series. The port is the label's point, where Magic puts the net's port node. With the node positions
of Magic's .res.ext and the layout's regions, each figure is also broken down by where its loss lies.
"""

import argparse
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from babrix.straps import NetlistError, base, label_nets, node_places, read, spread  # noqa: E402

SWITCHES = {
    # name: (gate net, model suffix, output net, supply net)
    "pull_up_a": ("pg_a", "pfet_01v8", "out_a", "vddpa_a"),
    "pull_down_a": ("ng_a", "nfet_01v8", "out_a", "vss"),
    "pull_up_b": ("pg_b", "pfet_01v8", "out_b", "vddpa_b"),
    "pull_down_b": ("ng_b", "nfet_01v8", "out_b", "vss"),
}
SIDES = ("output", "supply")


def terminals(devices, gate, model, net):
    """Nodes of the given net that the switch's fingers touch with source or drain, one per finger end."""
    found = []
    for drain, finger_gate, source, _, finger_model in devices:
        if base(finger_gate) == gate and finger_model.endswith(model):
            found += [node for node in (drain, source) if base(node) == net]
    return found


def strap_resistance(resistors, port, nodes, pin=()):
    return spread(resistors, port, nodes, pin)[0]


def is_terminal(node):
    return re.search(r"__label\d+xt\d+$", node) is not None


def inside(place, boxes):
    x, y = place
    return any(x0 <= x <= x1 and y0 <= y <= y1 for x0, y0, x1, y1 in boxes)


def breakdown(resistors, places, regions, net, nodes):
    """Nested resistances of one switch's side, from its label point in to its fingers.

    Each level grounds more of the net: everything outside the slices' columns, then the via stacks
    and strips over the buses, then everything but the finger terminals. The differences are the way
    from the columns' edge to the label (steps, bridges and the spine), the plates within the columns,
    the fingers' met1 and buses up to the stacks, and the access through each finger's diffusion,
    contacts and li. They add up to the label-point figure. Magic gives a large rectangle no inner
    nodes, so a pin drawn along a spine can't be told from the label's point in its network.
    """
    pieces = {node for a, b, _ in resistors for node in (a, b) if base(node) == net}
    missing = [node for node in pieces if node not in places]
    if missing:
        raise NetlistError(f"{len(missing)} nodes of {net} have no position, such as {missing[0]}")
    outside = [node for node in pieces if not inside(places[node], [regions["columns"]])]
    stacks = [node for node in pieces if inside(places[node], regions["stacks"][net])] + outside
    rest = [node for node in pieces if not is_terminal(node)]
    levels = [strap_resistance(resistors, net, nodes, pin) for pin in ((), outside, stacks, rest)]
    return {
        "ohm": levels[0],
        "edge_ohm": levels[0] - levels[1],
        "plates_ohm": levels[1] - levels[2],
        "fingers_ohm": levels[2] - levels[3],
        "access_ohm": levels[3],
    }


def lumped(merged, results, switches=SWITCHES):
    """The merged C-only netlist with each switch's strap resistances in series with its ends."""
    lines, straps = [], []
    for line in merged.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("xm"):
            for switch, (gate, model, *nets) in switches.items():
                if fields[2] == gate and fields[5].endswith(model):
                    inner = {net: f"{switch}_{side}" for net, side in zip(nets, SIDES)}
                    fields[1], fields[3] = inner.get(fields[1], fields[1]), inner.get(fields[3], fields[3])
                    if switch not in (name for name, _ in straps):
                        straps.append((switch, [f"rstrap_{switch}_{side} {net} {switch}_{side} {value:.4g}"
                                                for net, side, value in zip(nets, SIDES, results[switch])]))
            line = " ".join(fields)
        if fields and fields[0].lower() == ".ends":
            if len(straps) != len(switches):
                raise NetlistError("the merged netlist lacks some output switch")
            lines += [strap for _, pair in straps for strap in pair]
        lines.append(line)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Strap resistance of each output switch, from an RC extraction.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--places", type=Path, help="Magic's .res.ext of the same extraction, for node positions")
    parser.add_argument("--regions", type=Path, help="the layout's column and via-stack boxes, in um")
    parser.add_argument("--lump", nargs=2, type=Path, metavar=("MERGED", "OUTPUT"),
                        help="also write the merged C-only netlist with these resistances in series")
    parser.add_argument("--rails", nargs=2, default=("vddpa_a", "vddpa_b"), metavar=("A", "B"),
                        help="the supply nets of the two branches' pull-ups")
    args = parser.parse_args(argv)
    if (args.places is None) != (args.regions is None):
        parser.error("--places and --regions go together")
    switches = dict(SWITCHES)
    for switch, rail in (("pull_up_a", args.rails[0]), ("pull_up_b", args.rails[1])):
        if switch in switches:
            gate, model, output, _ = switches[switch]
            switches[switch] = (gate, model, output, rail)
    try:
        resistors, devices = read(args.netlist.read_text())
        places = regions = None
        if args.places:
            places = node_places(args.places.read_text(), label_nets(resistors))
            regions = json.loads(args.regions.read_text())
        results, details = {}, {}
        for switch, (gate, model, *nets) in switches.items():
            parts = []
            for net, side in zip(nets, SIDES):
                nodes = terminals(devices, gate, model, net)
                if regions is None:
                    parts.append(strap_resistance(resistors, net, nodes))
                else:
                    details[(switch, side)] = breakdown(resistors, places, regions, net, nodes)
                    parts.append(details[(switch, side)]["ohm"])
            results[switch] = parts
        if args.lump:
            text = lumped(args.lump[0].read_text(), results, switches)
    except OSError as error:
        print(f"strap_resistance: {error.filename}: can't read ({error.strerror})", file=sys.stderr)
        return 1
    except (NetlistError, KeyError, ValueError) as error:
        print(f"strap_resistance: {args.netlist}: {error}", file=sys.stderr)
        return 1
    if args.lump:
        args.lump[1].write_text(text)
    for switch, (output, supply) in results.items():
        print(f"{switch}_output_ohm = {output:.4g}")
        print(f"{switch}_supply_ohm = {supply:.4g}")
        print(f"{switch}_ohm = {output + supply:.4g}")
    for (switch, side), figures in details.items():
        for name, value in figures.items():
            if name != "ohm":
                print(f"{switch}_{side}_{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
