#!/usr/bin/env python3
"""Series resistance of the core's straps, from Magic's RC extraction.

For each output switch, 1 A is drawn evenly from the terminals of its fingers on one net and returned
at the net's port, and the mean voltage of those terminals is the resistance that the switch sees in
series. The port is the label's point, where Magic puts the net's port node. With the node positions
of Magic's .res.ext and the layout's regions, each figure is also broken down by where its loss lies.

The lumped netlists put each strap in series with the merged C-only netlist's devices as two parts,
the access through the fingers' diffusion, contacts and first li, and the metal beyond. The gate nets
are lumped for delay from the final drivers' drains (babrix.straps.drive), the final drivers get
their own drain access and source straps, and the input nets are lumped for delay from their ports
to the drivers' gates. One netlist keeps Magic's values. The other scales each part by the kit's
resistor parameters of the corner and gives it their temperature coefficients.
"""

import argparse
import dataclasses
import json
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from babrix.straps import NetlistError, base, capacitance, drive, label_nets, node_places, read, spread  # noqa: E402

SWITCHES = {
    # name: (gate net, model suffix, output net, supply net)
    "pull_up_a": ("pg_a", "pfet_01v8", "out_a", "vddpa_a"),
    "pull_down_a": ("ng_a", "nfet_01v8", "out_a", "vss"),
    "pull_up_b": ("pg_b", "pfet_01v8", "out_b", "vddpa_b"),
    "pull_down_b": ("ng_b", "nfet_01v8", "out_b", "vss"),
}
SIDES = ("output", "supply")
KINDS = {"pfet_01v8": "pull_up", "nfet_01v8": "pull_down"}

# gate capacitance a um of width, kit models at tt, L = 0.15 um, gate and drain at 0.9 V (.ac, one finger)
GATE_FARAD_PER_UM = {"pfet_01v8": 1.07e-15, "nfet_01v8": 1.26e-15}

# Each material's parameter in the kit's resistor corners and its temperature coefficients, tnom 30 C.
# Magic's netlist doesn't tell the layers apart, so a metal part, which also holds vias, follows the
# mean of the five metal sheets, the rest of a diffusion access beside its contacts follows li, and
# the rest of a gate access follows poly.
METALS = [(f"rm{k}", f"tc1sky130_fd_pr__res_generic_m{k}", f"tc2sky130_fd_pr__res_generic_m{k}") for k in range(1, 6)]
MATERIALS = {
    "p_contact": [("rcp", "tc1rcp", "tc2rcp")],
    "n_contact": [("rcn", "tc1rcn", "tc2rcn")],
    "poly_contact": [("rcp1", "tc1rcgp", "tc2rcgp")],
    "li": [("rl1", "tc1rl1", "tc2rl1")],
    "poly": [("rp1", "tc1rsgpu", "tc2rsgpu")],
    "metal": METALS,
}
TNOM = 30

# Magic's contact types in its tech file, for the licon cuts of each kind
CONTACT_TYPES = {"p_contact": "pdc", "n_contact": "ndc", "poly_contact": "pc"}
LICON = (66, 44)

# A finger's own cuts lie 0.055 to 0.225 um beyond its gate edge on the strip, and its poly bar's cut
# within 0.41 um of the diffusion's end; the probes reach no neighbour's.
STRIP_PROBE = (0.01, 0.2)
GATE_PROBE = (0.02, 0.45)


@dataclasses.dataclass
class Part:
    """One lumped resistor, Magic's ohms by material."""
    name: str
    materials: dict

    @property
    def ohm(self):
        return sum(self.materials.values())


@dataclasses.dataclass
class Chain:
    """Parts in series from a net of the merged netlist to a device node, named prefix_label_part."""
    prefix: str
    label: str
    net: str
    node: str
    parts: list


@dataclasses.dataclass
class Driver:
    """One device type of a final driver: its drain on the gate net, its source on a supply."""
    name: str
    gate_net: str
    input: str
    supply: str
    model: str
    fingers: list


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


def inner_nodes(resistors, net):
    """Every node of the net but the device terminals, grounded to leave the access alone."""
    return sorted({node for a, b, _ in resistors for node in (a, b) if base(node) == net and not is_terminal(node)})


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


def finger_sizes(text):
    """Width and length in um of each finger of the RC netlist, by its gate terminal."""
    sizes = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) >= 6:
            params = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
            if "w" not in params or "l" not in params:
                raise NetlistError(f"finger {fields[0]} has no w or l")
            sizes[fields[2]] = (float(params["w"]), float(params["l"]))
    return sizes


def drivers_of(devices, gate_net):
    """The final driver's devices whose drains are on a switch's gate net, grouped by type."""
    groups = {}
    for finger in devices:
        drain, gate, source, _, model = finger
        ends = [base(drain), base(source)]
        if gate_net not in ends or base(gate) == gate_net:
            continue
        suffix = next((name for name in KINDS if model.endswith(name)), None)
        if suffix is None:
            raise NetlistError(f"{model} drives {gate_net}")
        supply = ends[1] if ends[0] == gate_net else ends[0]
        key = (base(gate), supply, suffix)
        groups.setdefault(key, []).append(finger)
    if not groups:
        raise NetlistError(f"nothing drives {gate_net}")
    drivers = []
    for (input_net, supply, suffix), fingers in sorted(groups.items(), key=lambda item: item[0][2], reverse=True):
        name = f"{gate_net}_{KINDS[suffix]}"
        if any(driver.name == name for driver in drivers):
            raise NetlistError(f"{gate_net} has two {KINDS[suffix]} drivers")
        drivers.append(Driver(name, gate_net, input_net, supply, suffix, fingers))
    return drivers


def gate_loads(fingers, sizes):
    loads = []
    for finger in fingers:
        model = next(name for name in GATE_FARAD_PER_UM if finger[4].endswith(name))
        width, _ = sizes[finger[1]]
        loads.append((finger[1], width * GATE_FARAD_PER_UM[model]))
    return loads


def end_terminals(fingers, net):
    return [node for finger in fingers for node in (finger[0], finger[2]) if base(node) == net]


class Cuts:
    """The licon cuts of the drawn block, counted around the fingers' terminals."""

    def __init__(self, gds, places, sizes):
        import klayout.db as db

        # the region reads its shapes from the layout, which must outlive it
        self.db, self.layout = db, db.Layout()
        try:
            self.layout.read(str(gds))
        except RuntimeError as error:
            raise NetlistError(f"{gds}: can't read ({error})") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise NetlistError(f"{gds} has {len(tops)} top cells")
        self.unit = self.layout.dbu
        self.licon = db.Region(tops[0].begin_shapes_rec(self.layout.layer(*LICON)))
        if self.licon.is_empty():
            raise NetlistError(f"{gds} has no licon")
        self.places, self.sizes = places, sizes

    def box(self, centre, along, across, axis):
        (x, y), unit = centre, self.unit
        (a0, a1), (c0, c1) = sorted(along), across
        x0, x1, y0, y1 = (a0, a1, c0, c1) if axis == "x" else (c0, c1, a0, a1)
        return self.db.Box(round((x + x0) / unit), round((y + y0) / unit), round((x + x1) / unit), round((y + y1) / unit))

    def frame(self, finger, node):
        """The finger's gate centre, the axis along its channel and the side of node on it."""
        try:
            gate, end = self.places[finger[1]], self.places[node]
        except KeyError as error:
            raise NetlistError(f"{error.args[0]} has no position") from None
        axis = "x" if abs(end[0] - gate[0]) >= abs(end[1] - gate[1]) else "y"
        offset = end[0] - gate[0] if axis == "x" else end[1] - gate[1]
        if offset == 0:
            raise NetlistError(f"{node} sits on its gate")
        return gate, end, axis, 1 if offset > 0 else -1

    def strips(self, fingers, net):
        """Cuts on the diffusion strips where the fingers meet the net."""
        probes = self.db.Region()
        for finger in fingers:
            for node in (finger[0], finger[2]):
                if base(node) != net:
                    continue
                _, end, axis, side = self.frame(finger, node)
                width, _ = self.sizes[finger[1]]
                along = [side * STRIP_PROBE[0], side * STRIP_PROBE[1]]
                probes.insert(self.box(end, along, (-width / 2, width / 2), axis))
        return self.count(probes)

    def gates(self, fingers):
        """Cuts on the poly bars, next to each finger's gate."""
        probes = self.db.Region()
        for finger in fingers:
            gate, _, axis, _ = self.frame(finger, finger[0])
            width, _ = self.sizes[finger[1]]
            reach = width / 2 + GATE_PROBE[1]
            probes.insert(self.box(gate, (-reach, reach), (-GATE_PROBE[0], GATE_PROBE[0]), "y" if axis == "x" else "x"))
        return self.count(probes)

    def count(self, probes):
        found = self.licon.interacting(probes).count()
        if not found:
            raise NetlistError("no licon cut at the fingers' terminals")
        return found


def kit_parameters(text):
    """The plain numeric .param values of a kit file."""
    values = {}
    for name, number in re.findall(r"^\+?\s*(?:\.param\s+)?(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", text, re.M | re.I):
        values[name.lower()] = float(number)
    return values


def magic_contacts(text):
    """Ohms a cut of each contact type in the typical style of Magic's extraction section."""
    section = re.search(r"^extract\b(.*?)^end\b", text, re.M | re.S)
    if not section:
        raise NetlistError("no extract section in Magic's tech file")
    ohms, typical = {}, True
    for line in section[1].splitlines():
        fields = line.split()
        if fields[:1] == ["variants"]:
            typical = fields[1] == "*" or "()" in fields[1].split(",")
        elif fields[:1] == ["contact"] and typical:
            if len(fields) != 3:
                raise NetlistError(f"can't read {line.strip()!r} in Magic's tech file")
            for name in fields[1].split(","):
                if name in ohms:
                    raise NetlistError(f"Magic's typical style gives {name} twice")
                ohms[name] = int(fields[2]) / 1000
    return ohms


def access_part(name, ohm, material, cuts, per_cut, rest):
    """Contacts as many cuts in parallel at Magic's figure, the rest of the access as the other material."""
    contact = min(ohm, per_cut / cuts)
    return Part(name, {material: contact, rest: ohm - contact})


def scale(material, typical):
    """A material's corner factor, the mean of its layers' parameters over their typical values, and its
    coefficients weighted alike."""
    ratios, first, second = [], [], []
    for parameter, tc1, tc2 in MATERIALS[material]:
        if parameter not in typical:
            raise NetlistError(f"the kit's typical file has no {parameter}")
        ratio = f"{parameter}/{typical[parameter]:.6g}"
        ratios.append(ratio)
        first.append(f"{ratio}*{tc1}")
        second.append(f"{ratio}*{tc2}")
    if len(ratios) == 1:
        return ratios[0], MATERIALS[material][0][1], MATERIALS[material][0][2]
    total = "+".join(ratios)
    return f"({total})/{len(ratios)}", f"({'+'.join(first)})/({total})", f"({'+'.join(second)})/({total})"


def expression(part, typical):
    """The part's corner factor, each material's share of Magic's ohms times its own factor, and the
    coefficients weighted by those terms."""
    terms = []
    for material, ohm in part.materials.items():
        factor, tc1, tc2 = scale(material, typical)
        terms.append((f"{ohm / part.ohm:.6g}*{factor}", tc1, tc2))
    if len(terms) == 1:
        return tuple(f"{{{text}}}" for text in (scale(next(iter(part.materials)), typical)))
    total = "+".join(term for term, *_ in terms)
    blend = lambda k: "{(" + "+".join(f"{term[0]}*({term[k]})" for term in terms) + f")/({total})}}"
    return f"{{{total}}}", blend(1), blend(2)


def chain_lines(chain, typical=None):
    """The chain's resistors at Magic's values, scaled by the corner with typical, the kit's typical
    values; the value stays a number, because signoff reads it."""
    nodes = [chain.net] + [f"{chain.node}_{part.name}" for part in chain.parts[:-1]] + [chain.node]
    lines = []
    for part, a, b in zip(chain.parts, nodes, nodes[1:]):
        name = "_".join(piece for piece in (chain.prefix, chain.label, part.name) if piece)
        if part.ohm < 0 or min(part.materials.values()) < 0:
            raise NetlistError(f"{name} comes to {part.ohm:.4g} ohm")
        if typical is None:
            lines.append(f"{name} {a} {b} {part.ohm:.5g}")
        else:
            factor, tc1, tc2 = expression(part, typical)
            lines.append(f".model {name}_tc r tc1={tc1} tc2={tc2} tnom={TNOM}")
            lines.append(f"{name} {a} {b} {part.ohm:.5g} {name}_tc scale={factor}")
    return lines


def lumped(merged, results, switches=SWITCHES, gates=None, drivers=(), inputs=None, typical=None):
    """The merged C-only netlist with each switch behind its straps, and its drive nets if given.

    Each side of results is one figure or a list of parts. gates maps a switch to the parts from its
    gate net to its gate, drivers holds (driver, drain parts, source parts) and inputs maps an input
    net to the parts from its port to the drivers' gates. With typical, the kit's typical values,
    each part follows the corner's parameters.
    """
    gates, inputs = gates or {}, inputs or {}
    chains, found = [], set()
    for switch, (gate, _, *nets) in switches.items():
        for net, side, parts in zip(nets, SIDES, results[switch]):
            if not isinstance(parts, list):
                if typical is not None:
                    raise NetlistError(f"{switch}'s {side} strap is one figure, which can't follow the corner")
                parts = [Part("", {"metal": parts})]
            chains.append(Chain("rstrap", f"{switch}_{side}", net, f"{switch}_{side}", parts))
        if switch in gates:
            chains.append(Chain("rdrive", switch, gate, f"{switch}_gate", gates[switch]))
    for driver, drain, source in drivers:
        chains.append(Chain("rstrap", f"{driver.name}_drain", driver.gate_net, f"{driver.name}_drain", drain))
        chains.append(Chain("rstrap", f"{driver.name}_source", driver.supply, f"{driver.name}_source", source))
    for net, parts in inputs.items():
        chains.append(Chain("rdrive", net, net, f"{net}_gate", parts))

    lines, written = [], False
    for line in merged.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("xm"):
            for switch, (gate, model, *nets) in switches.items():
                if fields[2] == gate and fields[5].endswith(model):
                    inner = {net: f"{switch}_{side}" for net, side in zip(nets, SIDES)}
                    fields[1], fields[3] = inner.get(fields[1], fields[1]), inner.get(fields[3], fields[3])
                    if switch in gates:
                        fields[2] = f"{switch}_gate"
                    found.add(switch)
            driven = {driver.gate_net for driver, *_ in drivers}
            for driver, *_ in drivers:
                if fields[2] == driver.input and fields[5].endswith(driver.model) and driver.gate_net in (fields[1], fields[3]):
                    inner = {driver.gate_net: f"{driver.name}_drain", driver.supply: f"{driver.name}_source"}
                    fields[1], fields[3] = inner.get(fields[1], fields[1]), inner.get(fields[3], fields[3])
                    if driver.input in inputs:
                        fields[2] = f"{driver.input}_gate"
                    found.add(driver.name)
            if driven & {fields[1], fields[3]}:
                raise NetlistError(f"{fields[0]} drives {fields[1]} in the merged netlist and no driver of the RC netlist")
            line = " ".join(fields)
        if fields and fields[0].lower() == ".ends":
            if not set(switches) <= found:
                raise NetlistError("the merged netlist lacks some output switch")
            missing = [driver.name for driver, *_ in drivers if driver.name not in found]
            if missing:
                raise NetlistError(f"the merged netlist lacks the driver {missing[0]}")
            if typical is not None:
                lines.append("* lumped from Magic's RC extraction, each part scaled by the corner's resistor parameters")
            elif drivers or gates or inputs:
                lines.append("* lumped from Magic's RC extraction at Magic's values")
            for chain in chains:
                lines += chain_lines(chain, typical)
            written = True
        lines.append(line)
    if not written:
        raise NetlistError("the merged netlist has no .ends")
    return "\n".join(lines) + "\n"


def kit_root(argument):
    if argument:
        return Path(argument)
    if "PDK_ROOT" not in os.environ:
        raise NetlistError("PDK_ROOT is not set and no --kit is given")
    return Path(os.environ["PDK_ROOT"]) / "sky130A"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Strap resistance of each output switch, from an RC extraction.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--places", type=Path, help="Magic's .res.ext of the same extraction, for node positions")
    parser.add_argument("--regions", type=Path, help="the layout's column and via-stack boxes, in um")
    parser.add_argument("--lump", nargs=2, type=Path, metavar=("MERGED", "OUTPUT"),
                        help="also write the merged C-only netlist with every lumped part, following the corner")
    parser.add_argument("--magic", type=Path, metavar="OUTPUT",
                        help="also write the same netlist at Magic's values, to compare with the RC netlist")
    parser.add_argument("--gds", type=Path, help="the drawn block, for the licon cuts of each access part")
    parser.add_argument("--kit", help="the kit's folder, $PDK_ROOT/sky130A unless given")
    parser.add_argument("--rails", nargs=2, default=("vddpa_a", "vddpa_b"), metavar=("A", "B"),
                        help="the supply nets of the two branches' pull-ups")
    args = parser.parse_args(argv)
    if (args.places is None) != (args.regions is None):
        parser.error("--places and --regions go together")
    if args.magic and not args.lump:
        parser.error("--magic takes the merged netlist of --lump")
    if args.lump and not (args.gds and args.places):
        parser.error("--lump needs --gds and --places for the cuts at each finger")
    switches = dict(SWITCHES)
    for switch, rail in (("pull_up_a", args.rails[0]), ("pull_up_b", args.rails[1])):
        if switch in switches:
            gate, model, output, _ = switches[switch]
            switches[switch] = (gate, model, output, rail)
    try:
        text = args.netlist.read_text()
        resistors, devices = read(text)
        places = regions = None
        if args.places:
            places = node_places(args.places.read_text(), label_nets(resistors))
            regions = json.loads(args.regions.read_text())
        results, figures = {}, {}
        for switch, (gate, model, *nets) in switches.items():
            parts = []
            for net, side in zip(nets, SIDES):
                nodes = terminals(devices, gate, model, net)
                if regions is None:
                    parts.append(strap_resistance(resistors, net, nodes))
                else:
                    details = breakdown(resistors, places, regions, net, nodes)
                    parts.append(details["ohm"])
                    figures.update({f"{switch}_{side}_{name}": value for name, value in details.items() if name != "ohm"})
            results[switch] = parts
        if args.lump:
            lumps = lump_parts(text, resistors, devices, places, switches, args)
            merged = args.lump[0].read_text()
            full = lumped(merged, lumps["straps"], switches, lumps["gates"], lumps["drivers"], lumps["inputs"],
                          lumps["typical"])
            magic = lumped(merged, lumps["straps"], switches, lumps["gates"], lumps["drivers"], lumps["inputs"])
            figures.update(lumps["figures"])
    except OSError as error:
        print(f"strap_resistance: {error.filename}: can't read ({error.strerror})", file=sys.stderr)
        return 1
    except (NetlistError, KeyError, ValueError) as error:
        print(f"strap_resistance: {args.netlist}: {error}", file=sys.stderr)
        return 1
    if args.lump:
        args.lump[1].write_text(full)
        if args.magic:
            args.magic.write_text(magic)
    for switch, (output, supply) in results.items():
        print(f"{switch}_output_ohm = {output:.4g}")
        print(f"{switch}_supply_ohm = {supply:.4g}")
        print(f"{switch}_ohm = {output + supply:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


def lump_parts(text, resistors, devices, places, switches, args):
    """Every lumped part at Magic's values, split by material with the cuts of the drawing."""
    kit = kit_root(args.kit)
    typical = kit_parameters((kit / "libs.tech/combined/rescap/res_typical__cap_typical.spice").read_text())
    per_cut = magic_contacts((kit / "libs.tech/magic/sky130A.tech").read_text())
    for name in CONTACT_TYPES.values():
        if name not in per_cut:
            raise NetlistError(f"Magic's tech file gives no {name} contact")
    sizes = finger_sizes(text)
    wiring = capacitance(text)
    cuts = Cuts(args.gds, places, sizes)
    figures, straps, gates, drivers, inputs = {}, {}, {}, [], {}
    diffusion = lambda model: "p_contact" if model.endswith("pfet_01v8") else "n_contact"

    def access(name, ohm, material, count, rest):
        figures[f"{name}_cuts"] = count
        part = access_part("access", ohm, material, count, per_cut[CONTACT_TYPES[material]], rest)
        figures[f"{name}_contact_ohm"] = part.materials[material]
        return part

    def strap(name, net, nodes, fingers, model):
        total = spread(resistors, net, nodes)[0]
        inner = spread(resistors, net, nodes, inner_nodes(resistors, net))[0]
        figures[f"{name}_access_ohm"], figures[f"{name}_metal_ohm"] = inner, total - inner
        part = access(name, inner, diffusion(model), cuts.strips(fingers, net), "li")
        return [Part("metal", {"metal": total - inner}), part]

    for switch, (gate, model, *nets) in switches.items():
        fingers = [finger for finger in devices if base(finger[1]) == gate and finger[4].endswith(model)]
        straps[switch] = [strap(f"{switch}_{side}", net, terminals(devices, gate, model, net), fingers, model)
                          for net, side in zip(nets, SIDES)]

        # the gate net from every driver drain, less their own drain access, which each driver keeps
        group = drivers_of(devices, gate)
        ends = [node for driver in group for node in end_terminals(driver.fingers, gate)]
        loads = gate_loads(fingers, sizes)
        net_wiring = {node: farad for node, farad in wiring.items() if base(node) == gate}
        total = drive(resistors, gate, ends, loads, net_wiring)
        inner = drive(resistors, gate, ends + inner_nodes(resistors, gate), loads, net_wiring)
        drains = spread(resistors, gate, ends, inner_nodes(resistors, gate))[0]
        figures[f"{switch}_gate_ohm"] = total
        figures[f"{switch}_gate_access_ohm"] = inner
        figures[f"{switch}_gate_metal_ohm"] = total - inner - drains
        figures[f"{switch}_gate_drains_ohm"] = drains
        gates[switch] = [Part("metal", {"metal": total - inner - drains}),
                         access(f"{switch}_gate", inner, "poly_contact", cuts.gates(fingers), "poly")]
        for driver in group:
            nodes = end_terminals(driver.fingers, gate)
            drain = spread(resistors, gate, nodes, inner_nodes(resistors, gate))[0]
            figures[f"{driver.name}_drain_ohm"] = drain
            drain_part = access(f"{driver.name}_drain", drain, diffusion(driver.model),
                                cuts.strips(driver.fingers, gate), "li")
            source = strap(f"{driver.name}_source", driver.supply, end_terminals(driver.fingers, driver.supply),
                           driver.fingers, driver.model)
            drivers.append((driver, [drain_part], source))

    # each input net from its port to every driver gate on it
    for net in sorted({driver.input for driver, *_ in drivers}):
        fingers = [finger for finger in devices if base(finger[1]) == net]
        loads = gate_loads(fingers, sizes)
        net_wiring = {node: farad for node, farad in wiring.items() if base(node) == net}
        total = drive(resistors, net, [net], loads, net_wiring)
        inner = drive(resistors, net, [net] + inner_nodes(resistors, net), loads, net_wiring)
        figures[f"{net}_gate_ohm"], figures[f"{net}_gate_metal_ohm"] = total, total - inner
        figures[f"{net}_gate_access_ohm"] = inner
        inputs[net] = [Part("metal", {"metal": total - inner}),
                       access(f"{net}_gate", inner, "poly_contact", cuts.gates(fingers), "poly")]
    return {"straps": straps, "gates": gates, "drivers": drivers, "inputs": inputs, "typical": typical,
            "figures": figures}


if __name__ == "__main__":
    sys.exit(main())
