import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "strap_resistance.py"
spec = importlib.util.spec_from_file_location("strap_resistance", SCRIPT)
strap = importlib.util.module_from_spec(spec)
spec.loader.exec_module(strap)

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"


def ladder():
    """out_a port, then 0.2 ohm to a node with one finger, then 0.3 ohm more to a node with another."""
    resistors = [("out_a", "out_a__1", 0.2), ("out_a__1", "out_a__2", 0.3),
                 ("vddpa", "vddpa__1", 0.1), ("vss", "vss__1", 0.4)]
    devices = [
        ["out_a__1", "pg_a", "vddpa__1", "vddpa", PFET],
        ["vddpa__1", "pg_a", "out_a__2", "vddpa", PFET],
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
    lines = [".subckt babrix_core out_a vddpa vss"]
    lines += [f"R{k} {a} {b} {value}" for k, (a, b, value) in enumerate(resistors)]
    lines += [f"X{k} {' '.join(device)} w=5 l=0.15" for k, device in enumerate(devices)]
    lines += ["C0 out_a vss 1f", ".ends babrix_core"]
    netlist.write_text("\n".join(lines) + "\n")
    reduced = dict(strap.SWITCHES)
    strap.SWITCHES.clear()
    strap.SWITCHES.update({key: reduced[key] for key in ("pull_up_a", "pull_down_a")})
    try:
        status = strap.main([str(netlist)])
    finally:
        strap.SWITCHES.clear()
        strap.SWITCHES.update(reduced)

    printed = capsys.readouterr().out
    assert status == 0
    assert "pull_up_a_output_ohm = 0.275" in printed
    assert "pull_up_a_supply_ohm = 0.1" in printed
    assert "pull_down_a_ohm = 0.9" in printed


@pytest.mark.parametrize(
    ("text", "message"),
    [
        ("C0 out_a vss 1f\nX0 out_a pg_a vddpa vddpa sky130_fd_pr__pfet_01v8\n", "no resistors"),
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

    with pytest.raises(strap.NetlistError, match="no finger"):
        strap.strap_resistance(resistors, "out_b", strap.terminals(devices, "pg_b", "pfet_01v8", "out_b"))


def test_resistor_across_two_nets_fails():
    resistors = [("out_a", "out_a__1", 0.2), ("out_a__1", "vss__1", 0.1)]

    with pytest.raises(strap.NetlistError, match="joins two nets"):
        strap.strap_resistance(resistors, "out_a", ["out_a__1"])


def test_lumped_netlist_puts_each_switch_behind_its_straps():
    merged = "\n".join([
        ".subckt babrix_core in_a in_b out_a out_b vdd vddpa vss",
        f"xm0_0 out_a pg_a vddpa vddpa {PFET} w=800 l=0.15 nf=160 ad=1 as=1 pd=1 ps=1",
        f"xm1_0 out_a ng_a vss vss {NFET} w=880 l=0.15 nf=176 ad=1 as=1 pd=1 ps=1",
        f"xm2_0 out_b pg_b vddpa vddpa {PFET} w=800 l=0.15 nf=160 ad=1 as=1 pd=1 ps=1",
        f"xm3_0 vss ng_b out_b vss {NFET} w=880 l=0.15 nf=176 ad=1 as=1 pd=1 ps=1",
        f"xm4_0 pg_a in_a vdd vdd {PFET} w=400 l=0.15 nf=80 ad=1 as=1 pd=1 ps=1",
        "Cw0 out_a vss 1e-13",
        ".ends babrix_core",
    ])
    results = {"pull_up_a": (0.5, 0.4), "pull_down_a": (0.6, 0.7), "pull_up_b": (0.55, 0.4), "pull_down_b": (0.65, 0.7)}

    text = strap.lumped(merged, results)

    assert "xm0_0 pull_up_a_output pg_a pull_up_a_supply vddpa" in text
    assert "xm3_0 pull_down_b_supply ng_b pull_down_b_output vss" in text
    assert "xm4_0 pg_a in_a vdd vdd" in text
    assert "rstrap_pull_down_b_supply vss pull_down_b_supply 0.7" in text
    assert "rstrap_pull_up_a_output out_a pull_up_a_output 0.5" in text
    assert "Cw0 out_a vss 1e-13" in text
    assert text.index("rstrap_") < text.index(".ends")


def test_lumped_netlist_without_a_switch_fails():
    merged = f".subckt babrix_core out_a vddpa\nxm0_0 out_a pg_a vddpa vddpa {PFET} w=800 l=0.15\n.ends babrix_core\n"

    with pytest.raises(strap.NetlistError, match="lacks some output switch"):
        strap.lumped(merged, {name: (0.1, 0.1) for name in strap.SWITCHES})
