"""Extraction of a drawn block with its parallel devices merged.

Magic writes one device per finger, which makes a whole-amplifier run about a hundred times slower.
Fingers that share model, length, finger width, gate, bulk and the pair of source and drain nets are
one device, written back as parts of at most 1 mm (the widest that the kit's model bins take). MIM
units of one size between the same plates are one instance with m. The wiring capacitors are kept as
Magic wrote them.

From an RC extraction (--lump), the devices are merged on their nets and each port's series
resistance is lumped between the port and the fingers, as the mean voltage of the fingers' terminals
when 1 A leaves them evenly and returns at the port (babrix.straps). The MIM units stay on the ports,
because their plates lie on the planes while each gate is reached through its poly, and one resistance
shared by both would overstate the array's series resistance. The wiring capacitors are then summed
between each pair of nets.

Poly resistors are kept as Magic wrote them. With --schematic, each merged device that has exactly one
instance of the schematic on its model, length, gate, bulk and channel nets takes that instance's name
and terminal order and is written whole, as the schematic writes it, so that benches can probe it by
the schematic's name.
"""

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

from babrix import straps

WIDEST_PART_UM = 1000.0
MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
RESISTOR_MODELS = ("sky130_fd_pr__res_high_po", "sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__res_generic_po")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
JUNCTIONS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Finger:
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    ad: float
    as_: float
    pd: float
    ps: float


@dataclasses.dataclass
class Device:
    """Merged fingers; ends are the two channel nets in sorted order, each with its junction."""
    model: str
    gate: str
    bulk: str
    ends: tuple
    l: float
    finger_w: float
    fingers: int = 0
    area: list = dataclasses.field(default_factory=lambda: [0.0, 0.0])
    perimeter: list = dataclasses.field(default_factory=lambda: [0.0, 0.0])


@dataclasses.dataclass(frozen=True)
class MimUnit:
    top: str
    bottom: str
    model: str
    w: float
    l: float


@dataclasses.dataclass
class Netlist:
    name: str
    ports: list
    fingers: list
    capacitors: list
    units: list = dataclasses.field(default_factory=list)
    resistors: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass(frozen=True)
class Instance:
    """A MOS instance of the schematic: its name and its drain and source nets."""
    name: str
    drain: str
    source: str


def number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: {text!r} is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def logical_lines(text):
    """Lines with SPICE continuations joined, as (line number, text)."""
    lines = []
    for number_, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number_}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number_, stripped))
    return lines


def parse(text, cell, rc=False):
    """The netlist's devices and capacitors; with rc, its resistors are allowed and left to babrix.straps."""
    name, ports, fingers, capacitors, units, resistors, ended = None, None, [], [], [], [], False
    for line_number, line in logical_lines(text):
        where = f"line {line_number}"
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            if name is not None:
                raise NetlistError(f"{where}: a second .subckt")
            name, ports = fields[1], fields[2:]
        elif head == ".ends":
            ended = True
        elif name is None or ended:
            raise NetlistError(f"{where}: {line!r} lies outside the .subckt")
        elif head.startswith("x") and len(fields) > 3 and fields[3] in MIM_MODELS:
            units.append(mim_unit(fields, where))
        elif head.startswith("x") and len(fields) > 4 and fields[4] in RESISTOR_MODELS:
            parameters(fields, 5, ("w", "l"), where)
            resistors.append(fields)
        elif head.startswith("x"):
            fingers.append(finger(fields, where))
        elif head.startswith("r") and rc:
            continue
        elif head.startswith("c"):
            if len(fields) != 4:
                raise NetlistError(f"{where}: a capacitor needs two nets and a value: {line!r}")
            capacitors.append((fields[0], fields[1], fields[2], number(fields[3], where)))
        else:
            raise NetlistError(f"{where}: can't read {line!r}")
    if name is None or not ended:
        raise NetlistError("no complete .subckt in the netlist")
    if name != cell:
        raise NetlistError(f"the netlist holds {name}, not {cell}")
    if not fingers and not units:
        raise NetlistError(f"{cell} has no devices")
    return Netlist(name, ports, fingers, capacitors, units, resistors)


def parameters(fields, first, required, where):
    """The key=value fields of an instance line from the given field on, with the required keys present."""
    values = {}
    for field in fields[first:]:
        key, _, value = field.partition("=")
        if not value:
            raise NetlistError(f"{where}: {field!r} is no parameter")
        values[key.lower()] = number(value, where)
    missing = [key for key in required if key not in values]
    if missing:
        raise NetlistError(f"{where}: no {', '.join(missing)} on {fields[0]}")
    return values


def finger(fields, where):
    if len(fields) < 6 or any("=" in field for field in fields[:6]):
        raise NetlistError(f"{where}: a device needs four nets and a model: {' '.join(fields)!r}")
    values = parameters(fields, 6, ("w", "l", *JUNCTIONS), where)
    drain, gate, source, bulk, model = fields[1:6]
    return Finger(drain, gate, source, bulk, model, values["w"], values["l"],
                  values["ad"], values["as"], values["pd"], values["ps"])


def mim_unit(fields, where):
    values = parameters(fields, 4, ("w", "l"), where)
    return MimUnit(fields[1], fields[2], fields[3], values["w"], values["l"])


def is_dummy(finger_):
    return len({finger_.drain, finger_.gate, finger_.source, finger_.bulk}) == 1


def merge(fingers):
    """Parallel fingers as devices, in first-seen order; dummies with every terminal on one net are left out."""
    devices = {}
    for item in fingers:
        if is_dummy(item):
            continue
        ends = tuple(sorted((item.drain, item.source)))
        key = (item.model, item.gate, item.bulk, ends, item.l, item.w)
        device = devices.setdefault(key, Device(item.model, item.gate, item.bulk, ends, item.l, item.w))
        device.fingers += 1
        drain_first = item.drain == ends[0]
        device.area[0] += item.ad if drain_first else item.as_
        device.area[1] += item.as_ if drain_first else item.ad
        device.perimeter[0] += item.pd if drain_first else item.ps
        device.perimeter[1] += item.ps if drain_first else item.pd
    return list(devices.values())


def merge_units(units):
    """Counts of MIM units alike in model, plates and size, in first-seen order."""
    counts = {}
    for unit in units:
        counts[unit] = counts.get(unit, 0) + 1
    return list(counts.items())


def on_nets(netlist):
    """The netlist with every RC node piece (NET__piece) on its net."""
    base = straps.base
    fingers = [dataclasses.replace(item, drain=base(item.drain), gate=base(item.gate), source=base(item.source),
                                   bulk=base(item.bulk)) for item in netlist.fingers]
    units = [dataclasses.replace(unit, top=base(unit.top), bottom=base(unit.bottom)) for unit in netlist.units]
    capacitors = [(name, base(a), base(b), value) for name, a, b, value in netlist.capacitors]
    resistors = [[fields[0], *(base(node) for node in fields[1:4]), *fields[4:]] for fields in netlist.resistors]
    return Netlist(netlist.name, netlist.ports, fingers, capacitors, units, resistors)


def terminals(netlist, port):
    """Nodes of a port's net where current enters the fingers: gates and channel ends.

    A MOS capacitor's bulk is left out, because in inversion its charge comes through source and drain.
    """
    nodes = []
    for item in netlist.fingers:
        ends = (item.drain, item.gate, item.source)
        if len({straps.base(node) for node in (*ends, item.bulk)}) > 1:
            nodes += [node for node in ends if straps.base(node) == port]
    return nodes


def series_resistance(text, netlist, ports):
    """Each port's series resistance in ohm, from the resistors of an RC extraction."""
    resistors, _ = straps.read(text)
    wired = {node for a, b, _ in resistors for node in (a, b)}
    series = {}
    for port in ports:
        nodes = terminals(netlist, port)
        stray = [node for node in nodes if node != port and node not in wired]
        if stray:
            raise NetlistError(f"terminal {stray[0]} of {port} is in no resistor")
        series[port] = straps.spread(resistors, port, nodes)[0]
    return series


def schematic_instances(text, cell):
    """The schematic's MOS instances of one subcircuit, by (model, length, gate, bulk, channel nets)."""
    instances, inside, found = {}, False, False
    for line_number, line in logical_lines(text):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            inside = fields[1] == cell
            found = found or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and len(fields) > 5 and "=" not in fields[5] and "fet" in fields[5]:
            values = parameters(fields, 6, ("l",), f"schematic line {line_number}")
            drain, gate, source, bulk, model = fields[1:6]
            key = (model, round(values["l"], 6), gate, bulk, tuple(sorted((drain, source))))
            instances.setdefault(key, []).append(Instance(fields[0], drain, source))
    if not found:
        raise NetlistError(f"the schematic holds no .subckt {cell}")
    return instances


def names(devices, instances):
    """Each device's schematic instance where exactly one instance and one device share its key."""
    keys = [(device.model, round(device.l, 6), device.gate, device.bulk, device.ends) for device in devices]
    named = {}
    for index, key in enumerate(keys):
        candidates = instances.get(key, [])
        if len(candidates) == 1 and keys.count(key) == 1:
            named[index] = candidates[0]
    return named


def parts(device):
    """Finger counts of the parts that a device is written as, none wider than WIDEST_PART_UM."""
    count = math.ceil(device.fingers * device.finger_w / WIDEST_PART_UM)
    return [device.fingers // count + (1 if k < device.fingers % count else 0) for k in range(count)]


def net_capacitance(netlist, net):
    return sum(value for _, a, b, value in netlist.capacitors if net in (a, b) and a != b)


def summed(capacitors):
    """Wiring capacitance summed between each pair of nets, leaving out that within one net."""
    totals = {}
    for _, a, b, value in capacitors:
        if a != b:
            pair = tuple(sorted((a, b)))
            totals[pair] = totals.get(pair, 0.0) + value
    return [(f"cw{index}", a, b, value) for index, ((a, b), value) in enumerate(totals.items())]


def write(netlist, devices, source, groups=(), series=None, named=None):
    """The merged netlist; with series, the fingers and wiring sit on PORT_array behind each port's resistance."""
    named = named or {}
    inner = {port: f"{port}_array" for port in series or {}}
    net = lambda name: inner.get(name, name)
    what = ("Magic's RC extraction with parallel devices merged and each port's series resistance lumped"
            if series else "Magic's C-only extraction with parallel fingers merged")
    lines = [f"* {netlist.name}: {what}",
             f"* generated by babrix.extraction from {source}; a build product, not edited by hand",
             f".subckt {netlist.name} {' '.join(netlist.ports)}"]
    for index, device in enumerate(devices):
        if index in named:
            instance = named[index]
            first, second = device.ends
            drain_first = instance.drain == first and (instance.source == second or first != second)
            area = device.area if drain_first else device.area[::-1]
            perimeter = device.perimeter if drain_first else device.perimeter[::-1]
            lines.append(
                f"{instance.name} {net(instance.drain)} {net(device.gate)} {net(instance.source)} {net(device.bulk)}"
                f" {device.model} w={device.fingers * device.finger_w:.6g} l={device.l:.6g} nf={device.fingers}"
                f" ad={area[0]:.6g} as={area[1]:.6g} pd={perimeter[0]:.6g} ps={perimeter[1]:.6g}")
            continue
        for part, fingers in enumerate(parts(device)):
            share = fingers / device.fingers
            first, second = device.ends
            lines.append(
                f"xm{index}_{part} {net(first)} {net(device.gate)} {net(second)} {net(device.bulk)} {device.model}"
                f" w={fingers * device.finger_w:.6g} l={device.l:.6g} nf={fingers}"
                f" ad={device.area[0] * share:.6g} as={device.area[1] * share:.6g}"
                f" pd={device.perimeter[0] * share:.6g} ps={device.perimeter[1] * share:.6g}")
    for fields in netlist.resistors:
        lines.append(" ".join([fields[0], *(net(node) for node in fields[1:4]), *fields[4:]]))
    for index, (unit, count) in enumerate(groups):
        lines.append(f"xc{index} {unit.top} {unit.bottom} {unit.model} w={unit.w:.6g} l={unit.l:.6g} m={count}")
    for name, a, b, value in summed(netlist.capacitors) if series else netlist.capacitors:
        lines.append(f"{name} {net(a)} {net(b)} {value:.6g}")
    for port, resistance in (series or {}).items():
        lines.append(f"rseries_{port} {port} {net(port)} {resistance:.6g}")
    lines.append(f".ends {netlist.name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel devices of Magic's extracted netlist.")
    parser.add_argument("netlist", type=Path, help="Magic's netlist, one device per finger")
    parser.add_argument("output", type=Path)
    parser.add_argument("--cell", default="babrix_core")
    parser.add_argument("--nets", nargs="*", default=["out_a", "out_b"], help="nets whose wiring capacitance is printed")
    parser.add_argument("--schematic", type=Path, help="name the merged devices after this schematic's instances")
    parser.add_argument("--lump", nargs="+", metavar="PORT",
                        help="the netlist is an RC extraction: merge on nets and lump these ports' series resistance")
    args = parser.parse_args(argv)
    try:
        text = args.netlist.read_text()
    except OSError as error:
        print(f"extraction: {args.netlist}: can't read ({error.strerror})", file=sys.stderr)
        return 1
    try:
        netlist = parse(text, args.cell, rc=bool(args.lump))
        series = None
        if args.lump:
            missing = [port for port in args.lump if port not in netlist.ports]
            if missing:
                raise NetlistError(f"no port {', '.join(missing)} on {args.cell}")
            series = series_resistance(text, netlist, args.lump)
            netlist = on_nets(netlist)
        devices = merge(netlist.fingers)
        groups = merge_units(netlist.units)
        named = {}
        if args.schematic:
            try:
                schematic = args.schematic.read_text()
            except OSError as error:
                raise NetlistError(f"{args.schematic}: can't read ({error.strerror})") from error
            named = names(devices, schematic_instances(schematic, args.cell))
        unknown = [net for net in args.nets if net not in netlist.ports and not any(net in (a, b) for _, a, b, _ in netlist.capacitors)]
        if unknown:
            raise NetlistError(f"no net {', '.join(unknown)} in {args.cell}")
    except (NetlistError, straps.NetlistError) as error:
        print(f"extraction: {args.netlist}: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(write(netlist, devices, args.netlist, groups, series, named))
    dummies = sum(1 for item in netlist.fingers if is_dummy(item))
    summary = (f"{len(netlist.fingers)} fingers ({dummies} dummies left out) merged into {len(devices)} devices, "
               f"{sum(1 if index in named else len(parts(device)) for index, device in enumerate(devices))} parts")
    if args.schematic:
        summary += f", {len(named)} named after the schematic"
    if netlist.resistors:
        summary += f"; {len(netlist.resistors)} resistors kept"
    if netlist.units:
        summary += f"; {len(netlist.units)} MIM units merged into {len(groups)} instances"
    if series:
        summary += f"; {len(netlist.capacitors)} capacitors summed between nets"
    else:
        summary += f"; {len(netlist.capacitors)} capacitors kept"
    print(summary)
    for port, resistance in (series or {}).items():
        print(f"{port}_series_ohm = {resistance:.4g}")
    for net in args.nets:
        print(f"{net}_wiring_fF = {net_capacitance(netlist, net) / 1e-15:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
