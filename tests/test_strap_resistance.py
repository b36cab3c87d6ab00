import contextlib
import importlib.util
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
