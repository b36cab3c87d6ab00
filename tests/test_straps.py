import numpy as np
import pytest

from babrix import straps


def test_spread_on_two_parallel_paths():
    # 1 A from a node joined to the port by 0.3 and 0.6 ohm in parallel
    resistors = [("vss", "vss__1", 0.3), ("vss", "vss__1", 0.6)]

    resistance, losses = straps.spread(resistors, "vss", ["vss__1"])

    assert resistance == pytest.approx(0.2)
    assert sum(loss for *_, loss in losses) == pytest.approx(resistance)
    assert [loss for *_, loss in losses] == pytest.approx([2 / 3 * 0.2, 1 / 3 * 0.2])


def test_pin_nodes_return_the_current_with_the_port():
    # the port at one end of a 1 ohm bar of two 0.5 ohm halves, the terminal at the far end; a pin
    # along the bar grounds its middle
    resistors = [("out_b", "out_b__1", 0.5), ("out_b__1", "out_b__2", 0.5)]

    assert straps.spread(resistors, "out_b", ["out_b__2"])[0] == pytest.approx(1.0)
    assert straps.spread(resistors, "out_b", ["out_b__2"], pin=["out_b__1"])[0] == pytest.approx(0.5)


def test_uneven_ladder_in_both_orders():
    # half an ampere from each of two nodes down a ladder: the near step carries both halves
    def ladder(first, second):
        resistors = [("out_a", "out_a__1", first), ("out_a__1", "out_a__2", second)]
        return straps.spread(resistors, "out_a", ["out_a__1", "out_a__2"])[0]

    assert ladder(0.1, 0.4) == pytest.approx((0.1 + 0.1 + 0.5 * 0.4) / 2)
    assert ladder(0.4, 0.1) == pytest.approx((0.4 + 0.4 + 0.5 * 0.1) / 2)


@pytest.mark.filterwarnings("ignore::scipy.sparse.linalg.MatrixRankWarning")
def test_a_piece_with_no_path_to_the_port_fails():
    resistors = [("vss", "vss__1", 0.3), ("vss__2", "vss__3", 0.3)]

    with pytest.raises(straps.NetlistError, match="no path"):
        straps.spread(resistors, "vss", ["vss__3"])


@pytest.mark.parametrize(("resistors", "message"), [
    ([("vss__1", "vss__2", 0.3)], "port node vss"),
    ([("vss", "vss__1", 0.0)], "0.0 ohm"),
    ([("vss", "out_a__1", 0.3)], "joins two nets"),
])
def test_bad_networks_fail(resistors, message):
    with pytest.raises(straps.NetlistError, match=message):
        straps.spread(resistors, "vss", ["vss__1"])


def test_terminal_on_another_net_fails():
    with pytest.raises(straps.NetlistError, match="not on vss"):
        straps.spread([("vss", "vss__1", 0.3)], "vss", ["out_a__1"])


def test_node_places_take_magic_units_and_spice_names():
    text = "scale 1000 1 500000\nrnode \"label5x\" 0 0 2000 -400 0\nrnode \"label5x.n7\" 0 0 10 20 0\n" \
           "rnode \"label9x.t3\" 0 0 1 1 0\nresist \"label5x\" \"label5x.n7\" 0.5\n"

    places = straps.node_places(text, {"label5x": "vss"})

    assert places == {"vss": pytest.approx((10.0, -2.0)), "vss__label5xn7": pytest.approx((0.05, 0.1))}


@pytest.mark.parametrize("text", ["rnode \"label5x\" 0 0 1 1 0\n", "scale 1000 1 500000\nrnode \"label5x\" 0 0\n"])
def test_garbled_positions_fail(text):
    with pytest.raises(straps.NetlistError):
        straps.node_places(text, {"label5x": "vss"})


def test_label_nets_from_piece_names():
    resistors = [("vss", "vss__label5xn1", 0.1), ("out_a__label0xt2", "out_a__label0xn4", 0.2)]

    assert straps.label_nets(resistors) == {"label5x": "vss", "label0x": "out_a"}
    with pytest.raises(straps.NetlistError, match="names both"):
        straps.label_nets(resistors + [("vdd__label5xn2", "vdd", 0.1)])


def test_read_values_with_unit_letters():
    resistors, devices = straps.read("R1 a a__1 2.5m\nR2 a__1 a__2 1k\nX1 d g s b model w=1\n.ends\n")

    assert [value for *_, value in resistors] == pytest.approx([2.5e-3, 1e3])
    assert devices == [["d", "g", "s", "b", "model"]]
    assert np.isfinite(resistors[0][2])


def line(segments, ohm=1.0):
    """A uniform line of in_a pieces, node 0 at one end and node segments at the other."""
    node = lambda k: "in_a" if k == 0 else f"in_a__n{k}"
    return [(node(k), node(k + 1), ohm / segments) for k in range(segments)], node


def test_line_driven_at_one_end_gives_a_third():
    # equal gates on every node but the driven one: the mean Elmore delay over the gates' capacitance
    # is sum over k, j of min(k, j) / N^3, which tends to R/3
    segments = 100
    resistors, node = line(segments)
    loads = [(node(k), 1e-15) for k in range(1, segments + 1)]
    exact = sum(min(k, j) for k in range(1, segments + 1) for j in range(1, segments + 1)) / segments**3

    assert straps.drive(resistors, "in_a", [node(0)], loads) == pytest.approx(exact)
    assert exact == pytest.approx(1 / 3, abs=0.01)


def test_line_driven_at_both_ends():
    # both ends grounded, so the transfer resistance of nodes i <= j is i (N - j) / N^2
    segments = 40
    resistors, node = line(segments)
    inner = range(1, segments)
    loads = [(node(k), 2e-15) for k in inner]
    exact = sum(min(i, j) * (segments - max(i, j)) for i in inner for j in inner) / segments**2 / len(inner)**2

    assert straps.drive(resistors, "in_a", [node(0), node(segments)], loads) == pytest.approx(exact)
    assert exact == pytest.approx(1 / 12, abs=0.01)


def test_fingers_in_parallel_count_in_parallel():
    # four gates, each 800 ohm from a 2 ohm bar: the bar carries all four, each finger its own
    resistors = [("pg_a__d", "pg_a__bar", 2.0)] + [("pg_a__bar", f"pg_a__t{k}", 800.0) for k in range(4)]
    loads = [(f"pg_a__t{k}", 5e-15) for k in range(4)]

    assert straps.drive(resistors, "pg_a", ["pg_a__d"], loads) == pytest.approx(2.0 + 800.0 / 4)


def test_wiring_adds_its_delay_to_the_gates_behind_it():
    # 1 ohm, then 100 fF of wiring, then 1 ohm more to 100 fF of gate: the gate's Elmore delay is
    # 1 * 200 fF + 1 * 100 fF, over the gate's 100 fF
    resistors = [("in_b", "in_b__1", 1.0), ("in_b__1", "in_b__2", 1.0)]
    wiring = {"in_b__1": 100e-15}

    assert straps.drive(resistors, "in_b", ["in_b"], [("in_b__2", 100e-15)], wiring) == pytest.approx(3.0)
    assert straps.drive(resistors, "in_b", ["in_b"], [("in_b__2", 100e-15)]) == pytest.approx(2.0)


def test_far_end_of_a_distributed_line_sees_half_its_resistance_times_its_capacitance():
    # a uniform RC line with one gate at its far end: the gate's Elmore delay is R C_gate plus
    # R C_line (N + 1) / 2N of the line's own capacitance, which tends to the textbook R C / 2
    segments, gate, line_capacitance = 200, 50e-15, 100e-15
    resistors, node = line(segments)
    wiring = {node(k): line_capacitance / segments for k in range(1, segments + 1)}
    delay = gate + line_capacitance * (segments + 1) / (2 * segments)

    assert straps.drive(resistors, "in_a", [node(0)], [(node(segments), gate)], wiring) == pytest.approx(delay / gate)
    assert delay / gate == pytest.approx(1 + 0.5 * line_capacitance / gate, rel=0.01)


def test_loads_weigh_by_their_capacitance():
    # two gates on separate 1 and 4 ohm legs, the second three times the first: a quarter and three
    # quarters of the current, and the same weights on their voltages
    resistors = [("ng_a", "ng_a__1", 1.0), ("ng_a", "ng_a__2", 4.0)]
    loads = [("ng_a__1", 1e-15), ("ng_a__2", 3e-15)]

    assert straps.drive(resistors, "ng_a", ["ng_a"], loads) == pytest.approx(0.25 * (1 * 0.25) + 0.75 * (4 * 0.75))


@pytest.mark.parametrize(("ends", "loads", "message"), [
    ([], [("in_a__1", 1e-15)], "nothing drives"),
    (["in_a"], [], "no gate load"),
    (["in_a"], [("vss__1", 1e-15)], "not on in_a"),
    (["in_a"], [("in_a__1", 0.0)], "no capacitance"),
])
def test_drive_without_ends_or_loads_fails(ends, loads, message):
    with pytest.raises(straps.NetlistError, match=message):
        straps.drive([("in_a", "in_a__1", 1.0)], "in_a", ends, loads)


@pytest.mark.filterwarnings("ignore::scipy.sparse.linalg.MatrixRankWarning")
def test_gate_with_no_path_to_a_driver_fails():
    resistors = [("pg_b__d", "pg_b__1", 1.0), ("pg_b__2", "pg_b__3", 1.0)]

    with pytest.raises(straps.NetlistError, match="no path"):
        straps.drive(resistors, "pg_b", ["pg_b__d"], [("pg_b__3", 1e-15)])


def test_capacitance_sums_each_node():
    text = "* core\nCw0 in_a__n1 vss 1.5e-15\nCw1 in_a__n1 pg_a__n2 2f\nR0 in_a in_a__n1 3\n"

    assert straps.capacitance(text) == pytest.approx({"in_a__n1": 3.5e-15, "vss": 1.5e-15, "pg_a__n2": 2e-15})
    with pytest.raises(straps.NetlistError, match="not a capacitance"):
        straps.capacitance("C0 a b lots\n")
    with pytest.raises(straps.NetlistError, match="can't read"):
        straps.capacitance("C0 a b\n")
