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
