import math

import numpy as np
import pytest

from babrix import model, model_bench, probes, simulate, spectrum
from conftest import sample_times, write_wrdata

F0 = 900e6
VDDPA = 1.8
LOAD = 50.0
X = 40.0
HARMONICS = np.arange(1, 10, dtype=float)
PHI_C = math.degrees(math.asin(math.sqrt(2 * 16.0 / LOAD)) / 2)


def square_branch(switch_ohm=0.0, currents=(-0.1, 0.1), rise_shifts=(0.0, 0.0), fall_shifts=(0.0, 0.0)):
    """An ideal switch: steps of vddpa, rising at 0 and falling half a period later."""
    omega = 2 * np.pi * F0 * HARMONICS
    rise_s, fall_s = 0.0, 0.5 / F0
    rising = 2 * VDDPA * F0 * np.exp(-1j * omega * rise_s)
    falling = -2 * VDDPA * F0 * np.exp(-1j * omega * fall_s)
    return model.Branch(F0, rising, falling, rise_s, fall_s, np.array(currents), np.array(rise_shifts), np.array(fall_shifts), switch_ohm)


def lossless_network():
    return model.Network(F0, HARMONICS, 1j * X * HARMONICS, -1j * X / HARMONICS, LOAD)


def amplifier(network=None, branch_a=None, branch_b=None):
    return model.Amplifier(network or lossless_network(), branch_a or square_branch(), branch_b or square_branch(), 1e-3)


def law_w(phi_deg):
    amplitude = 2 * VDDPA / math.pi
    return 2 * amplitude ** 2 * LOAD * math.sin(math.radians(phi_deg)) ** 2 / X ** 2


# network solver

@pytest.mark.parametrize("phi", [5.0, PHI_C, 45.0, 70.0, 90.0])
def test_lossless_network_follows_the_output_power_law(phi):
    assert amplifier().operate(phi).load_w == pytest.approx(law_w(phi), rel=1e-9)


def test_lossless_network_has_no_am_pm():
    table = amplifier().table([10.0, 30.0, 60.0, 90.0])
    assert np.max(np.abs(np.angle(table / table[-1]))) < 1e-9


def test_square_branch_has_the_fundamental_of_a_square_wave():
    source = square_branch().source(HARMONICS, 0.0)
    assert abs(source[0]) == pytest.approx(2 * VDDPA / math.pi, rel=1e-12)
    assert abs(source[1]) == pytest.approx(0.0, abs=1e-12)
    assert abs(source[2]) == pytest.approx(2 * VDDPA / (3 * math.pi), rel=1e-12)


def test_source_delay_is_a_phase_of_each_harmonic():
    branch = square_branch()
    delay = 30e-12
    ratio = branch.source(HARMONICS, delay) / branch.source(HARMONICS, 0.0)
    odd = HARMONICS % 2 == 1
    assert np.allclose(ratio[odd], np.exp(-2j * np.pi * F0 * HARMONICS[odd] * delay), rtol=0, atol=1e-12)


def test_branch_a_leads():
    point = amplifier().operate(30.0)
    network = lossless_network()
    a = square_branch().source(HARMONICS, -30.0 / (360 * F0))
    b = square_branch().source(HARMONICS, 30.0 / (360 * F0))
    expected, _, _ = network.solve(a, b, 0.0, 0.0)
    assert point.fundamental == pytest.approx(expected[0], rel=1e-12)
    assert np.angle(a[0] / b[0]) == pytest.approx(math.radians(60.0), abs=1e-12)


def test_switch_resistance_costs_output_power():
    lossy = amplifier(branch_a=square_branch(2.0), branch_b=square_branch(2.0))
    assert lossy.operate(90.0).load_w < amplifier().operate(90.0).load_w


# capacitance corners: nominal, high (+11.5 %) and low (-11 %) MIMs

def component_network(cap_scale):
    omega = 2 * np.pi * F0 * HARMONICS
    q = 14.0

    def inductor(henry):
        return 1j * omega * henry + 2 * np.pi * F0 * henry / q

    def capacitor(farad):
        return 1 / (1j * omega * farad * cap_scale)

    l_r, l_m = 0.5e-9, X / (2 * np.pi * F0)
    c_ra = 1 / ((2 * np.pi * F0) ** 2 * l_r)
    c_b = 1 / (2 * np.pi * F0 * (X + 2 * np.pi * F0 * l_r))
    return inductor(l_r), capacitor(c_ra), inductor(l_m), inductor(l_r), capacitor(c_b)


def nodal_output(cap_scale, phi, switch_ohm):
    """The same circuit solved as a nodal matrix, node by node, as a check on the path formula."""
    l_ra, c_ra, l_m, l_rb, c_b = component_network(cap_scale)
    # a square wave rising at t = 0 has its fundamental along -j
    source_a = -2j * VDDPA / math.pi * np.exp(1j * math.radians(phi))
    source_b = -2j * VDDPA / math.pi * np.exp(-1j * math.radians(phi))
    # nodes: a, a1, a2, b, b1, out; the sources sit behind the switch resistance
    y = np.zeros((6, 6), complex)
    current = np.zeros(6, complex)

    def element(first, second, impedance):
        admittance = 1 / impedance
        for node in (first, second):
            if node is not None:
                y[node, node] += admittance
        if first is not None and second is not None:
            y[first, second] -= admittance
            y[second, first] -= admittance

    element(0, None, switch_ohm)
    element(3, None, switch_ohm)
    current[0] = source_a / switch_ohm
    current[3] = source_b / switch_ohm
    element(0, 1, l_ra[0])
    element(1, 2, c_ra[0])
    element(2, 5, l_m[0])
    element(3, 4, l_rb[0])
    element(4, 5, c_b[0])
    element(5, None, LOAD)
    return np.linalg.solve(y, current)[5]


@pytest.mark.parametrize("cap_scale", [1.0, 1.115, 0.89])
def test_capacitance_corner_matches_a_nodal_solution(cap_scale):
    l_ra, c_ra, l_m, l_rb, c_b = component_network(cap_scale)
    network = model.Network(F0, HARMONICS, l_ra + c_ra + l_m, l_rb + c_b, LOAD)
    switch = 1.1
    point = amplifier(network, square_branch(switch), square_branch(switch)).operate(PHI_C)
    assert point.fundamental == pytest.approx(nodal_output(cap_scale, PHI_C, switch), rel=1e-9)


def test_capacitance_corners_move_the_output_at_phi_c():
    def pout_dbm(cap_scale):
        l_ra, c_ra, l_m, l_rb, c_b = component_network(cap_scale)
        network = model.Network(F0, HARMONICS, l_ra + c_ra + l_m, l_rb + c_b, LOAD)
        return spectrum.dbm(amplifier(network, square_branch(1.1), square_branch(1.1)).operate(PHI_C).load_w)

    nominal = pout_dbm(1.0)
    assert abs(pout_dbm(1.115) - nominal) > 0.05
    assert abs(pout_dbm(0.89) - nominal) > 0.05
    assert np.sign(pout_dbm(1.115) - nominal) != np.sign(pout_dbm(0.89) - nominal)


# branch imbalance, both signs

@pytest.mark.parametrize("phase_deg", [2.0, -2.0])
def test_phase_imbalance_sets_the_null(phase_deg):
    half = math.radians(phase_deg) / 2
    expected = 10 * math.log10((math.cos(half) / math.sin(half)) ** 2)
    assert model.null_db(amplifier(), model.Imbalance(0.0, phase_deg)) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("gain_db", [0.2, -0.2])
def test_gain_imbalance_sets_the_null(gain_db):
    gain = 10 ** (gain_db / 20)
    expected = 20 * math.log10((1 + gain) / abs(1 - gain))
    assert model.null_db(amplifier(), model.Imbalance(gain_db, 0.0)) == pytest.approx(expected, abs=1e-6)


def test_phase_imbalance_delays_branch_a():
    # at phi = 0 the output goes as exp(-j theta) - 1 for a delay of theta, and exp(j theta) - 1 for an advance
    theta = math.radians(10.0)
    delayed = amplifier().operate(0.0, model.Imbalance(0.0, 10.0)).fundamental
    advanced = amplifier().operate(0.0, model.Imbalance(0.0, -10.0)).fundamental
    assert delayed == pytest.approx(-np.exp(-1j * theta) * advanced, rel=1e-9)


# edge shifts

def test_edge_shift_follows_its_table():
    branch = square_branch(currents=(-0.1, 0.0, 0.1), rise_shifts=(-5e-12, 0.0, 5e-12), fall_shifts=(10e-12, 0.0, -10e-12))
    assert branch.shifts(0.05, 0.05) == pytest.approx((2.5e-12, -5e-12), rel=1e-12)
    assert branch.shifts(-0.05, -0.05) == pytest.approx((-2.5e-12, 5e-12), rel=1e-12)


def test_edge_shifts_settle_where_the_current_puts_them():
    branch = square_branch(1.0, (-0.1, 0.0, 0.1), (-5e-12, 0.0, 5e-12), (10e-12, 0.0, -10e-12))
    amp = amplifier(branch_a=branch, branch_b=branch)
    point = amp.operate(60.0)
    assert point.iterations > 1
    # solve once more at the final shifts and read the currents at the edges
    harmonics = HARMONICS
    advance = 60.0 / (360 * F0)
    delays = (-advance, advance)
    sources = [branch.source(harmonics, delay, *shift) for delay, shift in zip(delays, point.shifts_s)]
    _, current_a, current_b = amp.network.solve(*sources, 1.0, 1.0)
    for current, delay, shift in zip((current_a, current_b), delays, point.shifts_s):
        rise = model.current_at(current, harmonics, F0, branch.rise_s + delay + shift[0])
        fall = model.current_at(current, harmonics, F0, branch.fall_s + delay + shift[1])
        assert branch.shifts(rise, fall) == pytest.approx(shift, abs=1e-15)


def test_zero_shift_tables_need_one_solution():
    assert amplifier().operate(45.0).iterations == 1


# block simulation outputs

def write_network(path, rows):
    lines = [" frequency         z_a               z_a               z_b               z_b"]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def network_rows():
    return [[k * F0, 3.0, 40.0 * k, 0.2, -40.0 / k] for k in range(1, 10)]


def test_network_file_is_read(tmp_path):
    network = model.read_network(write_network(tmp_path / "net.txt", network_rows()), F0)
    assert network.path_a[2] == pytest.approx(3.0 + 120.0j)
    assert network.path_b[1] == pytest.approx(0.2 - 20.0j)


def test_missing_network_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="can't read"):
        model.read_network(tmp_path / "net.txt", F0)


def test_garbled_network_file_fails(tmp_path):
    rows = network_rows()
    path = write_network(tmp_path / "net.txt", rows)
    path.write_text(path.read_text().replace("4.0000000000e+01", "4.0e+01x", 1))
    with pytest.raises(model.ModelError, match="not numbers"):
        model.read_network(path, F0)


def test_network_at_wrong_frequencies_fails(tmp_path):
    rows = network_rows()
    rows[3][0] = 3.5 * F0
    with pytest.raises(model.ModelError, match="harmonics"):
        model.read_network(write_network(tmp_path / "net.txt", rows), F0)


def drain_wave(time, delay_s, rise_shift_s, fall_shift_s):
    """A drain with smooth edges, rising at delay + rise shift and falling half a period later plus the fall shift."""
    period = 1 / F0
    phase = (time - delay_s + period / 4) % period - period / 4
    rise = np.tanh((phase - rise_shift_s) / 10e-12)
    fall = np.tanh((phase - period / 2 - fall_shift_s) / 10e-12)
    return VDDPA * (rise - fall) / 2


def write_drains(folder, lag_s=30e-12, kappa_rise=0.1e-9, kappa_fall=-0.25e-9, skip=None, cycles=10):
    time = sample_times(F0, 256, 10, 10 + cycles)
    for label, current in model.LOAD_CURRENTS.items():
        if label == skip:
            continue
        columns = {
            "v(source)": np.sin(2 * np.pi * F0 * time),
            "v(out_a)": drain_wave(time, lag_s, kappa_rise * current, kappa_fall * current),
            "v(out_b)": drain_wave(time, 0.0, kappa_rise * current, kappa_fall * current),
            "i(vpa)": np.full_like(time, -4e-3),
            "i(vrail_a)": np.full_like(time, 1.5e-3),
            "i(vrail_b)": np.full_like(time, 2.5e-3),
        }
        write_wrdata(folder / f"drains_{label}.txt", time, columns)


SWITCH = {"r_up_a_ohm": 1.4, "r_down_a_ohm": 0.8, "r_up_b_ohm": 1.5, "r_down_b_ohm": 0.9}


def test_drain_runs_give_edges_and_shift_tables(tmp_path):
    write_drains(tmp_path)
    branch_a, branch_b, window = model.read_branches(tmp_path, F0, 10, SWITCH, HARMONICS)
    lag = (branch_a.rise_s - branch_b.rise_s + 0.5 / F0) % (1 / F0) - 0.5 / F0
    assert lag == pytest.approx(30e-12, abs=0.05e-12)
    assert branch_a.switch_ohm == pytest.approx(1.1)
    assert branch_b.switch_ohm == pytest.approx(1.2)
    currents = np.array(sorted(model.LOAD_CURRENTS.values()))
    assert branch_a.load_currents == pytest.approx(currents)
    assert branch_a.rise_shift_s == pytest.approx(0.1e-9 * currents, abs=0.05e-12)
    assert branch_b.fall_shift_s == pytest.approx(-0.25e-9 * currents, abs=0.05e-12)
    assert model.switching_power(window, VDDPA) == pytest.approx(7.2e-3)


def test_rail_switch_adds_half_its_resistance(tmp_path):
    write_drains(tmp_path)
    branch_a, branch_b, _ = model.read_branches(tmp_path, F0, 10, SWITCH, HARMONICS, rail_ohm=0.5)
    assert branch_a.switch_ohm == pytest.approx(1.35)
    assert branch_b.switch_ohm == pytest.approx(1.45)


def test_each_branch_draws_through_its_own_rail(tmp_path):
    write_drains(tmp_path)
    window = model.drain_window(tmp_path / "drains_0.txt", F0, 10)
    assert model.branch_switching_power(window, 1.2, "a") == pytest.approx(1.8e-3)
    assert model.branch_switching_power(window, 1.2, "b") == pytest.approx(3.0e-3)
    with pytest.raises(model.ModelError, match="branch a"):
        model.branch_switching_power(window, -1.2, "a")


def test_edge_pulses_rebuild_the_drain_harmonics(tmp_path):
    write_drains(tmp_path)
    branch_a, _, window = model.read_branches(tmp_path, F0, 10, SWITCH, HARMONICS)
    rebuilt = branch_a.source(HARMONICS, 0.0)
    measured = np.array([spectrum.phasor(window, "v(out_a)", int(k)) for k in HARMONICS])
    assert np.max(np.abs(rebuilt - measured)) < 1e-9


def test_missing_drain_run_fails(tmp_path):
    write_drains(tmp_path, skip="40m")
    with pytest.raises(model.ModelError, match="drains_40m"):
        model.read_branches(tmp_path, F0, 10, SWITCH, HARMONICS)


def test_truncated_drain_run_fails(tmp_path):
    write_drains(tmp_path, cycles=5)
    with pytest.raises(model.ModelError):
        model.read_branches(tmp_path, F0, 10, SWITCH, HARMONICS)


def test_drain_without_edges_fails(tmp_path):
    write_drains(tmp_path)
    path = tmp_path / "drains_0.txt"
    lines = path.read_text().splitlines()
    flat = [lines[0]] + [" ".join(fields[:2] + ["0.9", "0.9"] + fields[4:]) for fields in (line.split() for line in lines[1:])]
    path.write_text("\n".join(flat) + "\n")
    with pytest.raises(model.ModelError, match="crosses"):
        model.read_branches(tmp_path, F0, 10, SWITCH, HARMONICS)


def test_supply_that_delivers_nothing_fails(tmp_path):
    write_drains(tmp_path)
    window = model.drain_window(tmp_path / "drains_0.txt", F0, 10)
    with pytest.raises(model.ModelError, match="draw"):
        model.switching_power(window, -VDDPA)


def test_open_circuit_imbalance_has_the_sign_of_a_delay(tmp_path):
    nominal = tmp_path / "nominal"
    late = tmp_path / "late"
    nominal.mkdir()
    late.mkdir()
    write_drains(nominal, lag_s=30e-12)
    write_drains(late, lag_s=32e-12)
    imbalance = model.open_circuit_imbalance(model.drain_window(late / "drains_0.txt", F0, 10),
                                             model.drain_window(nominal / "drains_0.txt", F0, 10))
    assert imbalance.phase_deg == pytest.approx(360 * F0 * 2e-12, abs=1e-3)
    assert imbalance.gain_db == pytest.approx(0.0, abs=1e-6)


# the bench's simulation plumbing

def test_figures_must_be_printed_once():
    log = "r_up_a_ohm = 1.25\nother = 2\nother = 3\n"
    assert simulate.figures(log, ["r_up_a_ohm"]) == {"r_up_a_ohm": 1.25}
    with pytest.raises(simulate.SimulationError, match="2 times"):
        simulate.figures(log, ["other"])
    with pytest.raises(simulate.SimulationError, match="0 times"):
        simulate.figures(log, ["missing"])


def test_compose_replaces_cells_and_sets_params(tmp_path):
    deck = tmp_path / "benches" / "deck.sp"
    deck.parent.mkdir()
    deck.write_text("title\n.include ../cells/babrix_rx.spice\n.include plan.spice\n.param loaded_runs=1\nr1 a 0 1\n.end\n")
    text = simulate.compose(deck, "/h.spice", "/n.spice", params={"loaded_runs": 0})
    assert "babrix_rx.spice" not in text
    assert f'.include "{tmp_path / "benches" / "plan.spice"}"' in text
    assert ".param loaded_runs=0" in text
    assert text.splitlines()[:3] == ["title", '.include "/h.spice"', '.include "/n.spice"']
    with pytest.raises(simulate.SimulationError, match="missing_param"):
        simulate.compose(deck, "/h.spice", "/n.spice", params={"missing_param": 1})


CORE_WITH_NODES = """.subckt babrix_core in_a in_b out_a out_b vdd vddpa_a vddpa_b vss
{body}
.ends
"""


def test_run_names_the_core_probes_as_signoff_does(tmp_path):
    # the whole-amplifier decks save $core_probes, which signoff's start-up script sets from $core.ngs
    nodes = [f"{switch}_{terminal}" for switch in probes.SWITCHES for terminal in probes.TERMINALS]
    lumped = tmp_path / "lumped.spice"
    lumped.write_text(CORE_WITH_NODES.format(body="\n".join(f"r{i} {node} vss 1" for i, node in enumerate(nodes))))
    merged = tmp_path / "merged.spice"
    merged.write_text(CORE_WITH_NODES.format(body="r0 out_a vss 1"))
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nr1 a 0 1\nv1 a 0 1\n.control\nop\necho probes: $core_probes :end\n.endc\n.end\n")
    log = simulate.run(deck, tmp_path / "lumped", header, lumped)
    assert "v(xdut.xcore.pull_up_a_output)" in log and "v(xdut.xcore.pull_down_b_gate)" in log
    log = simulate.run(deck, tmp_path / "merged", header, merged)
    assert "probes: :end" in log
    with pytest.raises(simulate.SimulationError, match="no .subckt babrix_core"):
        simulate.run(deck, tmp_path / "none", header, header)


def test_mismatch_header_switches_mismatch_on(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 25\n")
    text = model_bench.mismatch_header(header, 7, tmp_path / "sample.spice").read_text()
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text and ".param MC_PR_SWITCH=0" in text
    header.write_text(".param MC_MM_SWITCH=1\n.option seed=1\n")
    with pytest.raises(model.ModelError):
        model_bench.mismatch_header(header, 7, tmp_path / "sample.spice")


# the level combinations against the transistors

class FixedAmplifier:
    def __init__(self, load_w):
        self.load_w = load_w

    def operate(self, phi):
        return model.OperatingPoint(phi, np.array([1.0]), self.load_w[phi], 2 * self.load_w[phi], ((0, 0), (0, 0)), 1)


class FixedBlocks:
    def __init__(self, load_w):
        self.load_w = load_w

    def amplifier(self, name):
        return FixedAmplifier(self.load_w[name])


@pytest.mark.parametrize("worst", [("lolo", "90"), ("hilo", "phic")])
def test_level_figures_take_the_worst_combination(worst):
    phi_c = 26.565
    load_w = {name: {90.0: 0.05, phi_c: 0.01} for name in ("hihi", "lolo", "hilo", "lohi")}
    measured = {(name, label): (spectrum.dbm(load_w[name][phi]), 50.0) for name in load_w for label, phi in (("90", 90.0), ("phic", phi_c))}
    measured[("lohi", "90")] = (measured[("lohi", "90")][0] - 0.2, 50.0)
    name, label = worst
    measured[worst] = (measured[worst][0] + 0.3, 48.0)
    values = model_bench.level_figures(FixedBlocks(load_w), measured, phi_c)
    assert values["levels_error_db"] == pytest.approx(0.3)
    assert values[f"de_{label}_{name}_model_pct"] == pytest.approx(50.0)
    assert values[f"de_{label}_{name}_transistor_pct"] == 48.0
    assert values[f"pout_{label}_{name}_transistor_dbm"] - values[f"pout_{label}_{name}_model_dbm"] == pytest.approx(0.3)
