import contextlib
import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "strap_resistance.py"
spec = importlib.util.spec_from_file_location("strap_resistance", SCRIPT)
strap = importlib.util.module_from_spec(spec)
spec.loader.exec_module(strap)

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"



@contextlib.contextmanager
def branch_a_only():
    """The script's switch table cut to branch A's two switches while a test runs it."""
    saved = dict(strap.SWITCHES)
    strap.SWITCHES.clear()
    strap.SWITCHES.update({key: saved[key] for key in ("pull_up_a", "pull_down_a")})
    try:
        yield
    finally:
        strap.SWITCHES.clear()
        strap.SWITCHES.update(saved)

def ladder():
    """out_a port, then 0.2 ohm to a node with one finger, then 0.3 ohm more to a node with another."""
    resistors = [("out_a", "out_a__1", 0.2), ("out_a__1", "out_a__2", 0.3),
                 ("vddpa_a", "vddpa_a__1", 0.1), ("vss", "vss__1", 0.4)]
    devices = [
        ["out_a__1", "pg_a", "vddpa_a__1", "vddpa_a", PFET],
        ["vddpa_a__1", "pg_a", "out_a__2", "vddpa_a", PFET],
        ["out_a__2", "ng_a", "vss__1", "vss", NFET],
    ]
    return resistors, devices


def test_one_finger_at_the_end_of_a_ladder_sees_the_sum():
    resistors, devices = ladder()
    nodes = strap.terminals(devices, "ng_a", "nfet_01v8", "out_a")

    assert nodes == ["out_a__2"]
    assert strap.strap_resistance(resistors, "out_a", nodes) == pytest.approx(0.5)


def test_fingers_share_the_current_evenly():
    resistors, devices = ladder()
    nodes = strap.terminals(devices, "pg_a", "pfet_01v8", "out_a")

    # 1 A drawn half from each node: the first node sits at 0.2 V, the second at 0.2 + 0.5 * 0.3 V
    assert sorted(nodes) == ["out_a__1", "out_a__2"]
    assert strap.strap_resistance(resistors, "out_a", nodes) == pytest.approx((0.2 + 0.35) / 2)


def test_finger_on_the_port_node_adds_nothing():
    resistors = [("out_a", "out_a__1", 0.2)]

    assert strap.strap_resistance(resistors, "out_a", ["out_a", "out_a"]) == pytest.approx(0.0)


def test_parallel_straps_halve():
    resistors = [("vss", "vss__1", 0.4), ("vss", "vss__1", 0.4)]

    assert strap.strap_resistance(resistors, "vss", ["vss__1"]) == pytest.approx(0.2)


def test_command_prints_each_switch(tmp_path, capsys):
    resistors, devices = ladder()
    netlist = tmp_path / "rc.spice"
    lines = [".subckt babrix_core out_a vddpa_a vss"]
    lines += [f"R{k} {a} {b} {value}" for k, (a, b, value) in enumerate(resistors)]
    lines += [f"X{k} {' '.join(device)} w=5 l=0.15" for k, device in enumerate(devices)]
    lines += ["C0 out_a vss 1f", ".ends babrix_core"]
    netlist.write_text("\n".join(lines) + "\n")
    with branch_a_only():
        status = strap.main([str(netlist)])

    printed = capsys.readouterr().out
    assert status == 0
    assert "pull_up_a_output_ohm = 0.275" in printed
    assert "pull_up_a_supply_ohm = 0.1" in printed
    assert "pull_down_a_ohm = 0.9" in printed


@pytest.mark.parametrize(
    ("text", "message"),
    [
        ("C0 out_a vss 1f\nX0 out_a pg_a vddpa_a vddpa_a sky130_fd_pr__pfet_01v8\n", "no resistors"),
        ("R0 out_a out_a__1\n", "can't read"),
        ("R0 out_a out_a__1 ten\n", "not a resistance"),
        ("L0 out_a out_a__1 1n\n", "can't read"),
    ],
)
def test_garbled_netlist_fails(tmp_path, capsys, text, message):
    netlist = tmp_path / "rc.spice"
    netlist.write_text(text)

    assert strap.main([str(netlist)]) == 1
    assert message in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert strap.main([str(tmp_path / "none.spice")]) == 1
    assert "can't read" in capsys.readouterr().err


def test_switch_with_no_fingers_fails():
    resistors, devices = ladder()

    with pytest.raises(strap.NetlistError, match="no terminal"):
        strap.strap_resistance(resistors, "out_b", strap.terminals(devices, "pg_b", "pfet_01v8", "out_b"))


def test_resistor_across_two_nets_fails():
    resistors = [("out_a", "out_a__1", 0.2), ("out_a__1", "vss__1", 0.1)]

    with pytest.raises(strap.NetlistError, match="joins two nets"):
        strap.strap_resistance(resistors, "out_a", ["out_a__1"])


def test_lumped_netlist_puts_each_switch_behind_its_straps():
    merged = "\n".join([
        ".subckt babrix_core in_a in_b out_a out_b vdd vddpa_a vddpa_b vss",
        f"xm0_0 out_a pg_a vddpa_a vddpa_a {PFET} w=800 l=0.15 nf=160 ad=1 as=1 pd=1 ps=1",
        f"xm1_0 out_a ng_a vss vss {NFET} w=880 l=0.15 nf=176 ad=1 as=1 pd=1 ps=1",
        f"xm2_0 out_b pg_b vddpa_b vddpa_b {PFET} w=800 l=0.15 nf=160 ad=1 as=1 pd=1 ps=1",
        f"xm3_0 vss ng_b out_b vss {NFET} w=880 l=0.15 nf=176 ad=1 as=1 pd=1 ps=1",
        f"xm4_0 pg_a in_a vdd vdd {PFET} w=400 l=0.15 nf=80 ad=1 as=1 pd=1 ps=1",
        "Cw0 out_a vss 1e-13",
        ".ends babrix_core",
    ])
    results = {"pull_up_a": (0.5, 0.4), "pull_down_a": (0.6, 0.7), "pull_up_b": (0.55, 0.4), "pull_down_b": (0.65, 0.7)}

    text = strap.lumped(merged, results)

    assert "xm0_0 pull_up_a_output pg_a pull_up_a_supply vddpa_a" in text
    assert "xm2_0 pull_up_b_output pg_b pull_up_b_supply vddpa_b" in text
    assert "rstrap_pull_up_b_supply vddpa_b pull_up_b_supply 0.4" in text
    assert "xm3_0 pull_down_b_supply ng_b pull_down_b_output vss" in text
    assert "xm4_0 pg_a in_a vdd vdd" in text
    assert "rstrap_pull_down_b_supply vss pull_down_b_supply 0.7" in text
    assert "rstrap_pull_up_a_output out_a pull_up_a_output 0.5" in text
    assert "Cw0 out_a vss 1e-13" in text
    assert text.index("rstrap_") < text.index(".ends")


def test_lumped_netlist_without_a_switch_fails():
    merged = f".subckt babrix_core out_a vddpa_a\nxm0_0 out_a pg_a vddpa_a vddpa_a {PFET} w=800 l=0.15\n.ends babrix_core\n"

    with pytest.raises(strap.NetlistError, match="lacks some output switch"):
        strap.lumped(merged, {name: (0.1, 0.1) for name in strap.SWITCHES})


def test_rails_name_the_pull_ups_supplies(tmp_path, capsys):
    resistors = [("out_a", "out_a__1", 0.2), ("vddpa", "vddpa__1", 0.1), ("out_b", "out_b__1", 0.3),
                 ("vss", "vss__1", 0.4)]
    devices = [["out_a__1", "pg_a", "vddpa__1", "vddpa", PFET], ["out_a__1", "ng_a", "vss__1", "vss", NFET],
               ["out_b__1", "pg_b", "vddpa__1", "vddpa", PFET], ["out_b__1", "ng_b", "vss__1", "vss", NFET]]
    netlist = tmp_path / "rc.spice"
    lines = [f"R{k} {a} {b} {value}" for k, (a, b, value) in enumerate(resistors)]
    lines += [f"X{k} {' '.join(device)} w=5 l=0.15" for k, device in enumerate(devices)]
    netlist.write_text("\n".join(lines) + "\n")

    assert strap.main([str(netlist)]) == 1
    assert "vddpa_a" in capsys.readouterr().err
    assert strap.main([str(netlist), "--rails", "vddpa", "vddpa"]) == 0
    printed = capsys.readouterr().out
    assert "pull_up_b_ohm = 0.4" in printed
    assert "pull_down_b_ohm = 0.7" in printed


def write_positions(path, places, nets):
    """A .res.ext with one rnode line per node, in Magic's units of 5 nm."""
    labels = {net: label for label, net in nets.items()}
    lines = ["scale 1000 1 500000"]
    for node, (x, y) in places.items():
        net, _, piece = node.partition("__")
        name = labels[net] + (f".{piece[len(labels[net]):]}" if piece else "")
        lines.append(f'rnode "{name}" 0 0 {round(x / 0.005)} {round(y / 0.005)} 0')
    path.write_text("\n".join(lines) + "\n")


def test_breakdown_adds_up_along_a_ladder():
    # terminal t1, 0.3 ohm to li node n1, 0.1 ohm to a stack node n2 in the column, 0.05 ohm to node n3
    # outside the column, 0.02 ohm to the port
    resistors = [("out_a__label0xt1", "out_a__label0xn1", 0.3), ("out_a__label0xn1", "out_a__label0xn2", 0.1),
                 ("out_a__label0xn2", "out_a__label0xn3", 0.05), ("out_a__label0xn3", "out_a", 0.02)]
    places = {"out_a__label0xt1": (1.0, 1.0), "out_a__label0xn1": (1.0, 2.0), "out_a__label0xn2": (1.0, 5.0),
              "out_a__label0xn3": (1.0, -1.0), "out_a": (1.0, -3.0)}
    regions = {"columns": [0, 0, 10, 10], "stacks": {"out_a": [[0, 4, 10, 6]]}}

    figures = strap.breakdown(resistors, places, regions, "out_a", ["out_a__label0xt1"])

    assert figures["ohm"] == pytest.approx(0.47)
    assert figures["edge_ohm"] == pytest.approx(0.02)
    assert figures["plates_ohm"] == pytest.approx(0.05)
    assert figures["fingers_ohm"] == pytest.approx(0.1)
    assert figures["access_ohm"] == pytest.approx(0.3)


def test_breakdown_without_a_node_position_fails():
    resistors = [("out_a__label0xt1", "out_a", 0.3)]

    with pytest.raises(strap.NetlistError, match="no position"):
        strap.breakdown(resistors, {"out_a": (0, 0)}, {"columns": [0, 0, 1, 1], "stacks": {"out_a": []}},
                        "out_a", ["out_a__label0xt1"])


def test_command_with_positions_prints_the_breakdown(tmp_path, capsys):
    resistors = [("out_a__label0xt1", "out_a__label0xn1", 0.3), ("out_a__label0xn1", "out_a", 0.1),
                 ("vddpa_a__label1xt1", "vddpa_a", 0.2), ("vss__label2xt1", "vss", 0.4)]
    devices = [["out_a__label0xt1", "pg_a", "vddpa_a__label1xt1", "vddpa_a", PFET],
               ["out_a__label0xt1", "ng_a", "vss__label2xt1", "vss", NFET]]
    places = {"out_a__label0xt1": (1, 1), "out_a__label0xn1": (1, 2), "out_a": (1, -3),
              "vddpa_a__label1xt1": (1, 1), "vddpa_a": (1, 12), "vss__label2xt1": (1, 1), "vss": (1, 12)}
    netlist = tmp_path / "rc.spice"
    netlist.write_text("\n".join([f"R{k} {a} {b} {v}" for k, (a, b, v) in enumerate(resistors)]
                                 + [f"X{k} {' '.join(d)} w=5 l=0.15" for k, d in enumerate(devices)]) + "\n")
    positions = tmp_path / "rc.res.ext"
    write_positions(positions, places, {"label0x": "out_a", "label1x": "vddpa_a", "label2x": "vss"})
    regions = tmp_path / "regions.json"
    regions.write_text('{"columns": [0, 0, 10, 10], "stacks": {"out_a": [], "vddpa_a": [], "vss": []}}')
    with branch_a_only():
        status = strap.main([str(netlist), "--places", str(positions), "--regions", str(regions)])

    printed = capsys.readouterr().out
    assert status == 0
    assert "pull_up_a_output_access_ohm = 0.3" in printed
    assert "pull_up_a_output_fingers_ohm = 0.1" in printed
    assert "pull_down_a_ohm = 0.8" in printed


def test_positions_without_regions_are_refused(tmp_path):
    with pytest.raises(SystemExit):
        strap.main([str(tmp_path / "rc.spice"), "--places", str(tmp_path / "rc.res.ext")])


def kit_file(relative):
    return strap.kit_root(None) / "libs.tech/combined" / relative


def ngspice_ohm(tmp_path, lines, rescap, temp):
    """The resistance between a and b of the given lines at a resistor corner of the kit and a temperature."""
    deck = tmp_path / f"chain_{Path(rescap).stem}_{temp}.sp"
    includes = [kit_file("continuous/parameters_res_nom.spice"), kit_file("continuous/models_resistors.spice"),
                kit_file(rescap)]
    deck.write_text("\n".join([
        "lumped chain",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        *[f".include {path}" for path in includes],
        ".subckt chain a b", *lines, ".ends chain",
        "x1 n 0 chain", "v1 n 0 1",
        f".temp {temp}", ".control", "op", "print -1/i(v1)", ".endc", ".end",
    ]) + "\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    found = re.search(r"-1/i\(v1\) = (\S+)", run.stdout)
    assert run.returncode == 0 and found, run.stdout + run.stderr
    return float(found[1])


def test_scaled_parts_follow_the_kit_corner_and_temperature(tmp_path):
    typical = strap.kit_parameters(kit_file("rescap/res_typical__cap_typical.spice").read_text())
    high = strap.kit_parameters(kit_file("rescap/res_high__cap_high.spice").read_text())
    coefficients = strap.kit_parameters(kit_file("continuous/models_resistors.spice").read_text())
    parts = [strap.Part("metal", {"metal": 0.1}), strap.Part("access", {"p_contact": 0.17, "li": 0.08})]
    lines = strap.chain_lines(strap.Chain("rstrap", "pull_up_a_output", "a", "b", parts), typical)

    # each material and metal layer on its own, with its own coefficients
    def expected(values, temp):
        pieces = [(0.1 / 5, f"rm{k}", f"sky130_fd_pr__res_generic_m{k}") for k in range(1, 6)]
        pieces += [(0.17, "rcp", "rcp"), (0.08, "rl1", "rl1")]
        delta = temp - 30
        return sum(ohm * values[name] / typical[name]
                   * (1 + coefficients[f"tc1{tc}"] * delta + coefficients[f"tc2{tc}"] * delta**2)
                   for ohm, name, tc in pieces)

    assert ngspice_ohm(tmp_path, lines, "rescap/res_typical__cap_typical.spice", 30) == pytest.approx(0.35, rel=1e-5)
    assert ngspice_ohm(tmp_path, lines, "rescap/res_high__cap_high.spice", 30) == pytest.approx(expected(high, 30), rel=1e-5)
    assert expected(high, 30) == pytest.approx(0.1 * 1.138 + 0.17 * 789 / 600 + 0.08 * 14.02 / 12.2, rel=1e-3)
    for temp in (-40, 85):
        assert ngspice_ohm(tmp_path, lines, "rescap/res_high__cap_high.spice", temp) == pytest.approx(expected(high, temp), rel=1e-5)
    assert expected(high, 85) > 1.05 * expected(high, 30)


def test_unscaled_lines_keep_magic_values():
    parts = [strap.Part("metal", {"metal": 0.1}), strap.Part("access", {"n_contact": 0.2, "li": 0.05})]

    lines = strap.chain_lines(strap.Chain("rstrap", "pull_down_b_supply", "vss", "pull_down_b_supply", parts))

    assert lines == ["rstrap_pull_down_b_supply_metal vss pull_down_b_supply_metal 0.1",
                     "rstrap_pull_down_b_supply_access pull_down_b_supply_metal pull_down_b_supply 0.25"]


def test_kit_and_magic_values_are_read_from_the_kit():
    typical = strap.kit_parameters(kit_file("rescap/res_typical__cap_typical.spice").read_text())
    contacts = strap.magic_contacts((strap.kit_root(None) / "libs.tech/magic/sky130A.tech").read_text())

    assert (typical["rcp"], typical["rcn"], typical["rl1"], typical["rm5"]) == (600, 182, 12.2, 0.0285)
    assert (contacts["pdc"], contacts["ndc"], contacts["pc"]) == (585, 185, 152)


def test_magic_contacts_take_the_typical_variant_only():
    text = "extract\n style x variants (),(hrhc)\nvariants (),(si)\n contact pdc,psc 585000\n" \
           "variants (hrhc)\n contact pdc,psc 840000\nvariants *\n contact pc 152000\nend\n"

    assert strap.magic_contacts(text) == {"pdc": 585, "psc": 585, "pc": 152}
    with pytest.raises(strap.NetlistError, match="twice"):
        strap.magic_contacts(text.replace("variants (hrhc)", "variants (),(orig)"))


# A small branch A: every finger 5 um wide, gate centres 2 um apart on one row, drains on their right.
# Each terminal reaches its net's inner node through the access given, and the inner node its port.
FINGERS = [
    # gate centre x, drain, gate, source, body, model
    (1.0, "out_a__label0xt1", "pg_a__label3xt1", "vddpa_a__label1xt1", "vddpa_a", PFET),
    (3.0, "out_a__label0xt2", "ng_a__label4xt1", "vss__label2xt1", "vss", NFET),
    (5.0, "pg_a__label3xt2", "in_a__label5xt1", "vdd__label6xt1", "vdd", PFET),
    (7.0, "pg_a__label3xt3", "in_a__label5xt2", "vss__label2xt2", "vss", NFET),
    (9.0, "ng_a__label4xt2", "in_a__label5xt3", "vdd__label6xt2", "vdd", PFET),
    (11.0, "ng_a__label4xt3", "in_a__label5xt4", "vss__label2xt3", "vss", NFET),
]
CASE_RESISTORS = [
    ("out_a__label0xt1", "out_a__label0xn1", 50), ("out_a__label0xt2", "out_a__label0xn1", 30),
    ("out_a__label0xn1", "out_a", 0.2),
    ("vddpa_a__label1xt1", "vddpa_a__label1xn1", 60), ("vddpa_a__label1xn1", "vddpa_a", 0.3),
    ("vss__label2xt1", "vss__label2xn1", 40), ("vss__label2xt2", "vss__label2xn1", 70),
    ("vss__label2xt3", "vss__label2xn1", 90), ("vss__label2xn1", "vss", 0.1),
    ("vdd__label6xt1", "vdd__label6xn1", 80), ("vdd__label6xt2", "vdd__label6xn1", 100), ("vdd__label6xn1", "vdd", 0.5),
    # the gate nets from the drivers' drains, each 50 ohm from the inner node, to the switch's gate
    ("pg_a__label3xt2", "pg_a__label3xn1", 50), ("pg_a__label3xt3", "pg_a__label3xn1", 50),
    ("pg_a__label3xn1", "pg_a__label3xn2", 3), ("pg_a__label3xn2", "pg_a__label3xt1", 900), ("pg_a", "pg_a__label3xn1", 5),
    ("ng_a__label4xt2", "ng_a__label4xn1", 50), ("ng_a__label4xt3", "ng_a__label4xn1", 50),
    ("ng_a__label4xn1", "ng_a__label4xn2", 2), ("ng_a__label4xn2", "ng_a__label4xt1", 1000), ("ng_a", "ng_a__label4xn1", 5),
    # the input from its port along two steps, two driver gates off each
    ("in_a", "in_a__label5xn1", 10), ("in_a__label5xn1", "in_a__label5xn2", 10),
    ("in_a__label5xn1", "in_a__label5xt1", 1000), ("in_a__label5xn1", "in_a__label5xt2", 1000),
    ("in_a__label5xn2", "in_a__label5xt3", 1000), ("in_a__label5xn2", "in_a__label5xt4", 1000),
]
CASE_LABELS = {"label0x": "out_a", "label1x": "vddpa_a", "label2x": "vss", "label3x": "pg_a", "label4x": "ng_a",
               "label5x": "in_a", "label6x": "vdd"}
STRIP_CUTS = 14


def write_case(folder):
    """The RC netlist, node positions, regions, GDS and merged netlist of the small branch."""
    import klayout.db as db

    places = {}
    lines = [".subckt babrix_core in_a out_a vdd vddpa_a vss"]
    for k, (x, drain, gate, source, body, model) in enumerate(FINGERS):
        places.update({gate: (x, 2.5), drain: (x + 0.075, 2.5), source: (x - 0.075, 2.5)})
        lines.append(f"X{k} {drain} {gate} {source} {body} {model} ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15")
    lines += [f"R{k} {a} {b} {ohm}" for k, (a, b, ohm) in enumerate(CASE_RESISTORS)]
    # as much wiring next to the pmos gate as the gate itself
    lines += ["C0 pg_a__label3xn2 vss 5.35e-15", "C1 out_a vss 1e-13", ".ends babrix_core"]
    netlist = folder / "rc.spice"
    netlist.write_text("\n".join(lines) + "\n")
    for a, b, _ in CASE_RESISTORS:
        for node in (a, b):
            places.setdefault(node, (0.0, 10.0 if "__" in node else 12.0))
    positions = folder / "rc.res.ext"
    write_positions(positions, places, CASE_LABELS)
    regions = folder / "regions.json"
    regions.write_text('{"columns": [-1, -1, 20, 20], "stacks": {"out_a": [], "vddpa_a": [], "vss": []}}')

    # a column of cuts on each strip beside a gate, one on its poly bar, and one cut too far out to count
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("babrix_core")
    licon = layout.layer(66, 44)
    for x, *_ in FINGERS:
        centre = round(x * 1000)
        for left in (centre - 75 - 225, centre + 75 + 55):
            for k in range(STRIP_CUTS):
                top.shapes(licon).insert(db.Box(left, 60 + 340 * k, left + 170, 230 + 340 * k))
        top.shapes(licon).insert(db.Box(centre - 85, 5240, centre + 85, 5410))
        top.shapes(licon).insert(db.Box(centre + 75 + 500, 60, centre + 75 + 670, 230))
    gds = folder / "core.gds"
    layout.write(str(gds))

    merged = folder / "merged.spice"
    merged.write_text("\n".join([
        ".subckt babrix_core in_a out_a vdd vddpa_a vss",
        f"xm0_0 out_a pg_a vddpa_a vddpa_a {PFET} w=5 l=0.15 nf=1 ad=1 as=1 pd=1 ps=1",
        f"xm1_0 vss ng_a out_a vss {NFET} w=5 l=0.15 nf=1 ad=1 as=1 pd=1 ps=1",
        f"xm2_0 pg_a in_a vdd vdd {PFET} w=5 l=0.15 nf=1 ad=1 as=1 pd=1 ps=1",
        f"xm3_0 pg_a in_a vss vss {NFET} w=5 l=0.15 nf=1 ad=1 as=1 pd=1 ps=1",
        f"xm4_0 ng_a in_a vdd vdd {PFET} w=5 l=0.15 nf=1 ad=1 as=1 pd=1 ps=1",
        f"xm5_0 ng_a in_a vss vss {NFET} w=5 l=0.15 nf=1 ad=1 as=1 pd=1 ps=1",
        "Cw0 out_a vss 1e-13",
        ".ends babrix_core",
    ]) + "\n")
    return netlist, positions, regions, gds, merged


def case_arguments(folder, netlist, positions, regions, gds, merged):
    return [str(netlist), "--places", str(positions), "--regions", str(regions), "--gds", str(gds),
            "--lump", str(merged), str(folder / "lumped.spice"), "--magic", str(folder / "magic.spice")]


def resistor_values(text):
    return {fields[0]: (fields[1], fields[2], float(fields[3]), fields[4:])
            for fields in (line.split() for line in text.splitlines()) if fields and fields[0].startswith("r")}


def test_command_writes_both_lumped_netlists(tmp_path, capsys):
    files = write_case(tmp_path)
    with branch_a_only():
        status = strap.main(case_arguments(tmp_path, *files))

    printed = capsys.readouterr().out
    assert status == 0
    magic = (tmp_path / "magic.spice").read_text()
    full = (tmp_path / "lumped.spice").read_text()
    values = resistor_values(magic)

    # straps: access next to the terminals, metal on to the port
    assert values["rstrap_pull_up_a_output_access"][:3] == ("pull_up_a_output_metal", "pull_up_a_output", 50)
    assert values["rstrap_pull_up_a_output_metal"][:3] == ("out_a", "pull_up_a_output_metal", 0.2)
    assert values["rstrap_pull_down_a_supply_access"][2] == pytest.approx(40)
    assert values["rstrap_pull_up_a_supply_metal"][:3] == ("vddpa_a", "pull_up_a_supply_metal", 0.3)

    # pg_a: the gate's own 900 ohm, the drivers' 50 ohm drains in parallel (25), and 3 ohm of metal
    # carrying the gate and as much wiring (twice over); the drivers keep their own drain access
    assert values["rdrive_pull_up_a_access"][:3] == ("pull_up_a_gate_metal", "pull_up_a_gate", 900)
    assert values["rdrive_pull_up_a_metal"][:3] == ("pg_a", "pull_up_a_gate_metal", pytest.approx(2 * 25 + 2 * 3 - 25))
    assert values["rdrive_pull_down_a_metal"][2] == pytest.approx(2)
    assert values["rstrap_pg_a_pull_up_drain_access"][:3] == ("pg_a", "pg_a_pull_up_drain", 50)
    assert values["rstrap_ng_a_pull_down_source_access"][:3] == ("ng_a_pull_down_source_metal", "ng_a_pull_down_source", 90)
    assert values["rstrap_ng_a_pull_down_source_metal"][:3] == ("vss", "ng_a_pull_down_source_metal", 0.1)

    # in_a: the first step carries every gate, the second the far pair, which weighs its share again,
    # and each gate's own 1000 ohm counts its share squared
    pmos, nmos = 5 * 1.07, 5 * 1.26
    shares = [pmos, nmos, pmos, nmos]
    shares = [share / sum(shares) for share in shares]
    access = 1000 * sum(share**2 for share in shares)
    assert values["rdrive_in_a_access"][2] == pytest.approx(access, rel=1e-4)
    assert values["rdrive_in_a_metal"][2] == pytest.approx(10 + 10 * (shares[2] + shares[3]) ** 2, rel=1e-4)

    # every device on its own nodes, the bodies on the ports
    assert f"xm0_0 pull_up_a_output pull_up_a_gate pull_up_a_supply vddpa_a {PFET}" in magic
    assert f"xm1_0 pull_down_a_supply pull_down_a_gate pull_down_a_output vss {NFET}" in magic
    assert f"xm3_0 pg_a_pull_down_drain in_a_gate pg_a_pull_down_source vss {NFET}" in magic
    assert f"xm4_0 ng_a_pull_up_drain in_a_gate ng_a_pull_up_source vdd {PFET}" in magic
    assert "Cw0 out_a vss 1e-13" in magic and full.index("rstrap_") < full.index(".ends")

    # the full netlist: the same values, each scaled by its contacts' share as counted in the drawing
    scaled = resistor_values(full)
    assert {name: value[:3] for name, value in scaled.items()} == {name: value[:3] for name, value in values.items()}
    contact = 585 / STRIP_CUTS / 50
    assert scaled["rstrap_pull_up_a_output_access"][3] == [
        "rstrap_pull_up_a_output_access_tc", f"scale={{{contact:.6g}*rcp/600+{1 - contact:.6g}*rl1/12.2}}"]
    assert f"scale={{{152 / 900:.6g}*rcp1/145.28+{1 - 152 / 900:.6g}*rp1/48.2}}" in scaled["rdrive_pull_up_a_access"][3]
    assert f"scale={{{152 / 4 / access:.6g}*rcp1/145.28+" in scaled["rdrive_in_a_access"][3][1]
    assert ".model rstrap_pull_up_a_output_access_tc r tc1=" in full and "tnom=30" in full
    assert "pull_up_a_output_cuts = 14" in printed
    assert "pull_up_a_gate_cuts = 1" in printed
    assert "in_a_gate_cuts = 4" in printed


@pytest.mark.parametrize("damage", ["garbled", "missing", "no_gds", "no_cuts", "no_driver"])
def test_command_fails_and_writes_nothing(tmp_path, capsys, damage):
    netlist, positions, regions, gds, merged = write_case(tmp_path)
    if damage == "garbled":
        netlist.write_text(netlist.read_text().replace("R3 ", "R3 out_a__label0xn1\nR99 "))
    elif damage == "missing":
        netlist.unlink()
    elif damage == "no_gds":
        gds.unlink()
    elif damage == "no_cuts":
        import klayout.db as db
        layout = db.Layout()
        layout.create_cell("babrix_core")
        layout.write(str(gds))
    else:
        netlist.write_text("\n".join(line for line in netlist.read_text().splitlines() if not line.startswith("X2 ")) + "\n")
    with branch_a_only():
        status = strap.main(case_arguments(tmp_path, netlist, positions, regions, gds, merged))

    assert status == 1
    assert capsys.readouterr().err.startswith("strap_resistance: ")
    assert not (tmp_path / "lumped.spice").exists()
    assert not (tmp_path / "magic.spice").exists()


def test_merged_netlist_without_a_driver_fails(tmp_path, capsys):
    netlist, positions, regions, gds, merged = write_case(tmp_path)
    merged.write_text("\n".join(line for line in merged.read_text().splitlines() if not line.startswith("xm4_0 ")) + "\n")
    with branch_a_only():
        status = strap.main(case_arguments(tmp_path, netlist, positions, regions, gds, merged))

    assert status == 1
    assert "lacks the driver ng_a_pull_up" in capsys.readouterr().err
    assert not (tmp_path / "lumped.spice").exists()


def test_magic_netlist_needs_the_merged_one(tmp_path):
    with pytest.raises(SystemExit):
        strap.main([str(tmp_path / "rc.spice"), "--magic", str(tmp_path / "magic.spice")])
    with pytest.raises(SystemExit):
        strap.main([str(tmp_path / "rc.spice"), "--lump", str(tmp_path / "merged.spice"), str(tmp_path / "out.spice")])


def test_scaled_strap_given_as_one_figure_fails():
    merged = f".subckt babrix_core out_a vddpa_a vss\nxm0_0 out_a pg_a vddpa_a vddpa_a {PFET} w=800 l=0.15\n.ends babrix_core\n"

    with pytest.raises(strap.NetlistError, match="one figure"):
        strap.lumped(merged, {name: (0.1, 0.1) for name in strap.SWITCHES}, typical={"rm1": 0.125})
