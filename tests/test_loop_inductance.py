import importlib.util
import math
import re
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "loop_inductance.py"
spec = importlib.util.spec_from_file_location("loop_inductance", SCRIPT)
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

MU_0 = 4e-7 * math.pi

# mid-planes from the kit's stack: met3 2.7861 um up and 0.845 um thick, met4 4.0211 and 0.845, met5
# 5.3711 and 1.26
H_MET3_MET4 = 1.235e-6
H_MET4_MET5 = 1.5575e-6
MET4_THICKNESS = 0.845e-6

LAYERS = {
    "diff": (65, 20), "psdm": (94, 20), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20),
}
LABELS = {"met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
RISER = ("li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5")


@pytest.fixture(scope="module")
def kit():
    return loop.read_kit(loop.kit_root(None))


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(text, x, y))

    def pmos(self, x0, y0, x1, y1, top="met4"):
        """p diffusion with its source riser from li1 up to the top metal."""
        self.box("psdm", x0, y0, x1, y1)
        self.nmos(x0, y0, x1, y1, top)

    def nmos(self, x0, y0, x1, y1, top="met4"):
        """n diffusion with its source riser from li1 up to the top metal."""
        self.box("diff", x0, y0, x1, y1)
        for layer in RISER[: RISER.index(top) + 1]:
            self.box(layer, x0, y0, x1, y1)

    def write(self, path):
        self.layout.write(str(path))
        return path



def add_shapes(path, shapes):
    """Adds (layer, shape) pairs to the core cell of a drawn file."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("babrix_core")
    for layer, shape in shapes:
        cell.shapes(layout.layer(*layer)).insert(shape)
    layout.write(str(path))

def plates(path, segments, source=0.5, supply="vddpa", ret="vss", supply_layer="met4", return_layer="met3"):
    """Supply over return, segments of (width, length) from the far end to the north edge at x = 0 to width,
    fed by pmos sources on a tab east of the first segment over its first `source` um."""
    drawing = Drawing("babrix_core")
    y = 0.0
    for width, length in segments:
        drawing.box(supply_layer, 0, y, width, y + length)
        drawing.box(return_layer, 0, y, width, y + length)
        y += length
    width = segments[0][0]
    drawing.box(supply_layer, width, 0, width + 4, source)
    drawing.pmos(width + 1, 0, width + 3, source, supply_layer)
    drawing.label(supply_layer, supply, width / 2, y / 2)
    drawing.label(return_layer, ret, width / 2, y / 2)
    return drawing.write(path)


def array(path, width=100.0, length=20.0, supply="supply", ret="vss"):
    drawing = Drawing("babrix_decap")
    drawing.box("met3", 0, 0, width, length)
    drawing.box("met4", 0, 0, width, length)
    drawing.label("met4", supply, width / 2, length / 2)
    drawing.label("met3", ret, width / 2, length / 2)
    return drawing.write(path)


def parts(core_path, array_path, kit, supply="vddpa"):
    core = loop.Drawn(core_path, "babrix_core", kit)
    decap = loop.Drawn(array_path, "babrix_decap", kit)
    return loop.estimate_loop(core, decap, supply)


@pytest.mark.parametrize(("supply_layer", "return_layer", "separation"),
                         [("met4", "met3", H_MET3_MET4), ("met5", "met4", H_MET4_MET5), ("met3", "met4", H_MET3_MET4)])
def test_stacked_plates_with_the_sink_at_the_far_end(tmp_path, kit, supply_layer, return_layer, separation):
    core = plates(tmp_path / "core.gds", [(50, 200)], supply_layer=supply_layer, return_layer=return_layer)

    core_part, _ = parts(core, array(tmp_path / "array.gds"), kit)

    assert core_part == pytest.approx(MU_0 * separation * 200 / 50, rel=0.01)


def test_even_injection_along_the_plates_gives_a_third(tmp_path, kit):
    core_part, _ = parts(plates(tmp_path / "core.gds", [(50, 200)], source=200), array(tmp_path / "array.gds"), kit)

    assert core_part == pytest.approx(MU_0 * H_MET3_MET4 * 200 / 50 / 3, rel=0.01)


def test_array_planes_collect_evenly(tmp_path, kit):
    _, array_part = parts(plates(tmp_path / "core.gds", [(50, 20)]), array(tmp_path / "array.gds", 80, 300), kit)

    assert array_part == pytest.approx(MU_0 * H_MET3_MET4 * 300 / 80 / 3, rel=1e-6)


def test_plane_that_narrows_halfway_is_the_sum_of_its_parts(tmp_path, kit):
    core_part, _ = parts(plates(tmp_path / "core.gds", [(80, 100), (20, 100)]), array(tmp_path / "array.gds"), kit)

    assert core_part == pytest.approx(MU_0 * H_MET3_MET4 * (100 / 80 + 100 / 20), rel=0.01)


def test_twice_the_width_halves_the_loop(tmp_path, kit):
    decap = array(tmp_path / "array.gds")
    narrow, _ = parts(plates(tmp_path / "narrow.gds", [(40, 150)]), decap, kit)
    wide, _ = parts(plates(tmp_path / "wide.gds", [(80, 150)]), decap, kit)

    assert narrow / wide == pytest.approx(2.0, rel=1e-6)


def test_supply_on_met4_and_met5_counts_only_the_gap_to_met3(tmp_path, kit):
    path = plates(tmp_path / "core.gds", [(50, 200)])
    add_shapes(path, [(LAYERS["met5"], db.DBox(0, 0, 50, 200)), (LAYERS["via4"], db.DBox(20, 100, 30, 110))])

    core_part, _ = parts(path, array(tmp_path / "array.gds"), kit)

    assert core_part == pytest.approx(MU_0 * H_MET3_MET4 * 200 / 50, rel=0.01)


def bar_loop(length, width, thickness, distance):
    """Two parallel bars as one loop: Rosa's straight bar of rectangular section, less twice the mutual
    inductance of two filaments at the bars' distance (Grover, Inductance Calculations)."""
    scale = MU_0 * length / (2 * math.pi)
    self_inductance = scale * (math.log(2 * length / (width + thickness)) + 0.5 + 0.2235 * (width + thickness) / length)
    ratio = length / distance
    mutual = scale * (math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)
    return 2 * (self_inductance - mutual)


def test_side_by_side_strips_against_the_closed_form(tmp_path, kit):
    length, width, distance = 2000.0, 5.0, 30.0
    drawing = Drawing("babrix_core")
    drawing.box("met4", 0, 0, width, length)
    drawing.box("met4", distance, 0, distance + width, length)
    drawing.box("met4", -4, 0, 0, 0.5)
    drawing.pmos(-3, 0, -1, 0.5)
    drawing.label("met4", "vddpa", width / 2, length / 2)
    drawing.label("met4", "vss", distance + width / 2, length / 2)
    core = drawing.write(tmp_path / "core.gds")

    core_part, _ = parts(core, array(tmp_path / "array.gds"), kit)

    expected = bar_loop(length * 1e-6, width * 1e-6, MET4_THICKNESS, distance * 1e-6)
    assert core_part == pytest.approx(expected, rel=0.02)


def test_strips_twice_as_far_apart_add_mu_0_over_pi_ln_2_a_length(tmp_path, kit):
    figures = []
    for distance in (20.0, 40.0):
        drawing = Drawing("babrix_core")
        drawing.box("met4", 0, 0, 4, 500)
        drawing.box("met4", distance, 0, distance + 4, 500)
        drawing.box("met4", -4, 0, 0, 0.5)
        drawing.pmos(-3, 0, -1, 0.5)
        drawing.label("met4", "vddpa", 2, 250)
        drawing.label("met4", "vss", distance + 2, 250)
        figures.append(parts(drawing.write(tmp_path / f"core{distance:.0f}.gds"), array(tmp_path / "array.gds"), kit)[0])

    assert figures[1] - figures[0] == pytest.approx(MU_0 / math.pi * math.log(2) * 500e-6, rel=0.01)


def test_rectangle_mean_distances():
    square = loop.log_gmd([(0, 1e-6, 0, 1e-6)], [(0, 1e-6, 0, 1e-6)])[0, 0]
    strip = loop.log_gmd([(0, 10e-6, 0, 1e-9)], [(0, 10e-6, 0, 1e-9)])[0, 0]

    # Maxwell's square, 0.447 of its side, and a thin strip, exp(-3/2) of its width
    assert math.exp(square) == pytest.approx(0.4470, abs=2e-4)
    assert math.exp(strip) == pytest.approx(10 * math.exp(-1.5), rel=5e-4)


def test_mean_distance_of_neighbouring_bars_against_quadrature():
    first, second = (0.0, 10e-6, 0.0, 0.845e-6), (10.4e-6, 20e-6, 1.5e-6, 2.3e-6)
    nodes, weights = np.polynomial.legendre.leggauss(40)

    def points(low, high):
        return (low + high) / 2 + (high - low) / 2 * nodes, (high - low) / 2 * weights

    x1, wx1 = points(first[0] * 1e6, first[1] * 1e6)
    z1, wz1 = points(first[2] * 1e6, first[3] * 1e6)
    x2, wx2 = points(second[0] * 1e6, second[1] * 1e6)
    z2, wz2 = points(second[2] * 1e6, second[3] * 1e6)
    dx = x1[:, None, None, None] - x2[None, None, :, None]
    dz = z1[None, :, None, None] - z2[None, None, None, :]
    weight = wx1[:, None, None, None] * wz1[None, :, None, None] * wx2[None, None, :, None] * wz2[None, None, None, :]
    area = 10 * 0.845 * 9.6 * 0.8
    expected = np.sum(weight * 0.5 * np.log(dx * dx + dz * dz)) / area

    assert loop.log_gmd([first], [second])[0, 0] == pytest.approx(expected, abs=1e-9)
    assert loop.log_gmd([second], [first])[0, 0] == pytest.approx(expected, abs=1e-9)


def test_swapped_nets_fail(tmp_path, kit):
    core = plates(tmp_path / "core.gds", [(50, 200)], supply="vss", ret="vddpa")

    with pytest.raises(loop.LoopError, match="vddpa reaches no pmos diffusion"):
        parts(core, array(tmp_path / "array.gds"), kit)


def test_supply_and_return_on_one_net_fail(tmp_path, kit):
    core = plates(tmp_path / "core.gds", [(50, 200)], return_layer="met4")

    with pytest.raises(loop.LoopError, match="vddpa and vss are one net"):
        parts(core, array(tmp_path / "array.gds"), kit)


@pytest.mark.parametrize("missing", ["vss", "supply"])
def test_missing_label_fails(tmp_path, kit, missing):
    core = plates(tmp_path / "core.gds", [(50, 200)], ret="vss" if missing != "vss" else "gnd")
    decap = array(tmp_path / "array.gds", supply="supply" if missing != "supply" else "vpwr")

    with pytest.raises(loop.LoopError, match=f"no net labelled {missing}"):
        parts(core, decap, kit)


def test_return_that_stops_short_of_the_edge_fails(tmp_path, kit):
    drawing = Drawing("babrix_core")
    drawing.box("met4", 0, 0, 50, 200)
    drawing.box("met3", 0, 0, 50, 150)
    drawing.box("met4", 50, 0, 54, 0.5)
    drawing.pmos(51, 0, 53, 0.5)
    drawing.label("met4", "vddpa", 25, 100)
    drawing.label("met3", "vss", 25, 100)
    core = drawing.write(tmp_path / "core.gds")

    with pytest.raises(loop.LoopError, match="no vss on met3 to met5 crosses"):
        parts(core, array(tmp_path / "array.gds"), kit)


def test_other_net_at_the_edge_is_noted(tmp_path, kit):
    path = plates(tmp_path / "core.gds", [(50, 200)])
    add_shapes(path, [(LAYERS["met5"], db.DBox(10, 150, 20, 200)), (LABELS["met5"], db.DText("out_a", 15, 175))])
    decap = Drawing("babrix_decap")
    for layer in ("met3", "met4", "met5"):
        decap.box(layer, 0, 0, 100, 20)
    decap.box("via4", 40, 5, 60, 15)
    decap.label("met4", "supply", 50, 10)
    decap.label("met3", "vss", 50, 10)
    core = loop.Drawn(path, "babrix_core", kit)
    notes = []

    loop.estimate_loop(core, loop.Drawn(decap.write(tmp_path / "array.gds"), "babrix_decap", kit), "vddpa", notes)

    assert notes == ["vddpa loop: the core's out_a meets the array's supply on met5 at the north edge"]


def band_with_a_plane(path, tie=None):
    """The drivers' loop: vdd on met4 from its pmos at the east end to the west edge, vss on met4 40 um to
    the north with its nmos at the east end, and a vss plane on met3 under the band, 200 um long, tied to
    vss by a 0.5 um bar at x = tie."""
    drawing = Drawing("babrix_core")
    drawing.box("met4", 0, 0, 204, 10)
    drawing.box("met4", 0, 50, 204, 60)
    drawing.pmos(201, 2, 203, 8)
    drawing.nmos(201, 52, 203, 58)
    drawing.label("met4", "vdd", 100, 5)
    drawing.label("met4", "vss", 100, 55)
    if tie is not None:
        drawing.box("met3", 0, 0, 200, 10)
        drawing.box("met3", tie, 0, tie + 0.5, 60)
        drawing.box("via3", tie + 0.1, 52, tie + 0.4, 58)
    return drawing.write(path)


def test_plane_joined_only_at_the_array_end_does_not_count(tmp_path, kit):
    decap = array(tmp_path / "array.gds")
    bare, _ = parts(band_with_a_plane(tmp_path / "bare.gds"), decap, kit, "vdd")
    dangling, _ = parts(band_with_a_plane(tmp_path / "dangling.gds", tie=0), decap, kit, "vdd")

    # only the tie's own 0.5 um of the 200 um path may see the plane
    assert dangling == pytest.approx(bare, rel=5e-3)


def test_plane_joined_at_the_devices_end_counts(tmp_path, kit):
    decap = array(tmp_path / "array.gds")
    bare, _ = parts(band_with_a_plane(tmp_path / "bare.gds"), decap, kit, "vdd")
    joined, _ = parts(band_with_a_plane(tmp_path / "joined.gds", tie=199.5), decap, kit, "vdd")

    # stacked plates over the plane's 200 um, and the strips alone over the 3 um from the devices to it
    assert joined == pytest.approx(MU_0 * H_MET3_MET4 * 200e-6 / 10e-6, rel=0.1)
    assert joined < bare / 5


def both_loops(path):
    """vss on met3 under vddpa on met4 in the north half and vdd on met4 in the south-west corner."""
    drawing = Drawing("babrix_core")
    drawing.box("met3", 0, 0, 100, 100)
    drawing.box("met4", 0, 50, 100, 100)
    drawing.box("met4", 0, 0, 60, 40)
    drawing.label("met3", "vss", 50, 45)
    drawing.label("met4", "vddpa_a", 50, 75)
    drawing.label("met4", "vdd", 30, 20)
    return drawing.write(path)


def test_command_prints_both_loops_and_writes_the_include(tmp_path, capsys):
    core, decap = both_loops(tmp_path / "core.gds"), array(tmp_path / "array.gds", 120, 30)
    out = tmp_path / "loop" / "loop.spice"

    status = loop.main([str(core), str(decap), "--out", str(out)])

    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    unit = MU_0 * H_MET3_MET4 * 1e12
    # even injection along each plate, vddpa 50 um long and 100 um wide to the north, vdd 60 um long and
    # 40 um wide to the west, and even collection along the array, 30 um long and 120 um wide
    expected = {"loop_vddpa_core_ph": unit * 50 / 100 / 3, "loop_vdd_core_ph": unit * 60 / 40 / 3,
                "loop_vddpa_array_ph": unit * 30 / 120 / 3, "loop_vdd_array_ph": unit * 30 / 120 / 3}
    expected["loop_vddpa_ph"] = expected["loop_vddpa_core_ph"] + expected["loop_vddpa_array_ph"]
    expected["loop_vdd_ph"] = expected["loop_vdd_core_ph"] + expected["loop_vdd_array_ph"]
    assert status == 0
    assert set(printed) == set(expected)
    for name, value in expected.items():
        assert float(printed[name]) == pytest.approx(value, rel=1e-3)

    lines = out.read_text().splitlines()
    assert lines[0].startswith("* generated by scripts/loop_inductance.py")
    assert "estimate" in lines[0]
    params = dict(re.findall(r"^\.param (\w+)=(\S+)$", out.read_text(), re.M))
    assert float(params["loop_vddpa"]) == pytest.approx(expected["loop_vddpa_ph"] * 1e-12, rel=1e-3)
    assert float(params["loop_vdd"]) == pytest.approx(expected["loop_vdd_ph"] * 1e-12, rel=1e-3)


def test_command_with_one_open_loop_fails_and_writes_nothing(tmp_path, capsys):
    core = plates(tmp_path / "core.gds", [(50, 200)])
    out = tmp_path / "loop.spice"

    assert loop.main([str(core), str(array(tmp_path / "array.gds")), "--out", str(out)]) == 1
    assert "no net labelled vdd" in capsys.readouterr().err
    assert not out.exists()


def test_missing_inputs_fail(tmp_path, capsys):
    core = both_loops(tmp_path / "core.gds")
    decap = array(tmp_path / "array.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")

    cases = [
        ([str(tmp_path / "none.gds"), str(decap)], "no such file"),
        ([str(core), str(garbled)], "can't read"),
        ([str(decap), str(decap)], "no cell babrix_core"),
        ([str(core), str(decap), "--kit", str(tmp_path / "nokit")], "no such kit file"),
    ]
    for argv, message in cases:
        assert loop.main(argv) == 1
        assert message in capsys.readouterr().err
