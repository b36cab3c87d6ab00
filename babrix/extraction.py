"""C-only extraction of a drawn block with its parallel fingers merged.

Magic writes one device per finger, which makes a whole-amplifier run about a hundred times slower.
Fingers that share model, length, finger width, gate, bulk and the pair of source and drain nets are
one device, written back as parts of at most 1 mm (the widest that the kit's model bins take). The
wiring capacitors are kept as Magic wrote them.
"""

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

WIDEST_PART_UM = 1000.0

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


@dataclasses.dataclass
class Netlist:
    name: str
    ports: list
    fingers: list
    capacitors: list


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


def parse(text, cell):
    name, ports, fingers, capacitors, ended = None, None, [], [], False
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
        elif head.startswith("x"):
            fingers.append(finger(fields, where))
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
    if not fingers:
        raise NetlistError(f"{cell} has no devices")
    return Netlist(name, ports, fingers, capacitors)


def finger(fields, where):
    if len(fields) < 6 or any("=" in field for field in fields[:6]):
        raise NetlistError(f"{where}: a device needs four nets and a model: {' '.join(fields)!r}")
    values = {}
    for field in fields[6:]:
        key, _, value = field.partition("=")
        if not value:
            raise NetlistError(f"{where}: {field!r} is no parameter")
        values[key.lower()] = number(value, where)
    missing = [key for key in ("w", "l", *JUNCTIONS) if key not in values]
    if missing:
        raise NetlistError(f"{where}: no {', '.join(missing)} on {fields[0]}")
    drain, gate, source, bulk, model = fields[1:6]
    return Finger(drain, gate, source, bulk, model, values["w"], values["l"],
                  values["ad"], values["as"], values["pd"], values["ps"])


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


def parts(device):
    """Finger counts of the parts that a device is written as, none wider than WIDEST_PART_UM."""
    count = math.ceil(device.fingers * device.finger_w / WIDEST_PART_UM)
    return [device.fingers // count + (1 if k < device.fingers % count else 0) for k in range(count)]


def net_capacitance(netlist, net):
    return sum(value for _, a, b, value in netlist.capacitors if net in (a, b) and a != b)


def write(netlist, devices, source):
    lines = [f"* {netlist.name}: Magic's C-only extraction with parallel fingers merged",
             f"* generated by babrix.extraction from {source}; a build product, not edited by hand",
             f".subckt {netlist.name} {' '.join(netlist.ports)}"]
    for index, device in enumerate(devices):
        for part, fingers in enumerate(parts(device)):
            share = fingers / device.fingers
            first, second = device.ends
            lines.append(
                f"xm{index}_{part} {first} {device.gate} {second} {device.bulk} {device.model}"
                f" w={fingers * device.finger_w:.6g} l={device.l:.6g} nf={fingers}"
                f" ad={device.area[0] * share:.6g} as={device.area[1] * share:.6g}"
                f" pd={device.perimeter[0] * share:.6g} ps={device.perimeter[1] * share:.6g}")
    for name, a, b, value in netlist.capacitors:
        lines.append(f"{name} {a} {b} {value:.6g}")
    lines.append(f".ends {netlist.name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of Magic's extracted netlist.")
    parser.add_argument("netlist", type=Path, help="Magic's netlist, one device per finger")
    parser.add_argument("output", type=Path)
    parser.add_argument("--cell", default="babrix_core")
    parser.add_argument("--nets", nargs="*", default=["out_a", "out_b"], help="nets whose wiring capacitance is printed")
    args = parser.parse_args(argv)
    try:
        text = args.netlist.read_text()
    except OSError as error:
        print(f"extraction: {args.netlist}: can't read ({error.strerror})", file=sys.stderr)
        return 1
    try:
        netlist = parse(text, args.cell)
        devices = merge(netlist.fingers)
        unknown = [net for net in args.nets if net not in netlist.ports and not any(net in (a, b) for _, a, b, _ in netlist.capacitors)]
        if unknown:
            raise NetlistError(f"no net {', '.join(unknown)} in {args.cell}")
    except NetlistError as error:
        print(f"extraction: {args.netlist}: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(write(netlist, devices, args.netlist))
    dummies = sum(1 for item in netlist.fingers if is_dummy(item))
    print(f"{len(netlist.fingers)} fingers ({dummies} dummies left out) merged into {len(devices)} devices, "
          f"{sum(len(parts(device)) for device in devices)} parts; {len(netlist.capacitors)} capacitors kept")
    for net in args.nets:
        print(f"{net}_wiring_fF = {net_capacitance(netlist, net) / 1e-15:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
