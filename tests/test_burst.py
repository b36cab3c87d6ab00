import math

import numpy as np
import pytest

from babrix import amo, burst, modulation, spectrum
from conftest import write_wrdata

F0 = 900e6
RATIO = 2 / 3
PHI_DEG = np.linspace(0.0, 90.0, 181)
THRESHOLDS = amo.Thresholds(RATIO, (1 + RATIO) / 2, "hilo", 1.0)


def ideal_luts():
    combinations = {name: amo.combination(name, PHI_DEG, amo.ideal_gain(PHI_DEG, levels, RATIO), np.ones(PHI_DEG.size))
                    for name, levels in amo.COMBINATIONS.items()}
    reference = combinations["hihi"].table.gain[-1]
    return combinations, {name: amo.lut(item.table, reference) for name, item in combinations.items()}


def test_symbols_are_each_point_once():
    points = burst.symbols()
    assert points.size == 16 and np.unique(np.round(points, 9)).size == 16
    assert np.mean(np.abs(points) ** 2) == pytest.approx(1.0)
    assert np.array_equal(points, burst.symbols())


def test_plan_puts_each_ring_on_its_combination():
    _, luts = ideal_luts()
    planned = burst.plan(burst.symbols(), luts, THRESHOLDS, with_mode=True)
    rings = {round(abs(symbol.wanted), 6): symbol.name for symbol in planned}
    assert rings == {round(0.9 / 3, 6): "lolo", round(0.9 * math.sqrt(10) / math.sqrt(18), 6): "hilo", 0.9: "hihi"}
    inner = next(symbol for symbol in planned if symbol.name == "lolo")
    assert inner.drive == pytest.approx(0.3 / RATIO, abs=1e-4)
    assert all(symbol.name == "hihi" for symbol in burst.plan(burst.symbols(), luts, THRESHOLDS, with_mode=False))


def test_ideal_tables_rebuild_every_point():
    combinations, luts = ideal_luts()
    planned = burst.plan(burst.symbols(), luts, THRESHOLDS, with_mode=True)
    outputs = burst.model_outputs(planned, combinations)
    assert np.abs(outputs - np.array([symbol.wanted for symbol in planned])) == pytest.approx(np.zeros(16), abs=2e-3)
    # each branch's phases, A leading, recombine to the same point
    for symbol, output in zip(planned, outputs):
        theta_a, theta_b = symbol.phases
        assert theta_a - theta_b == pytest.approx(2 * symbol.phi)


def timing(count=4):
    return burst.Timing(F0, 2.4e-9, count)


def test_symbol_boundaries_follow_the_clock():
    plan = timing()
    assert plan.boundary(0) == pytest.approx((burst.FIRST_EDGE + 0.5) * 25e-9 + 2.4e-9)
    assert plan.boundary(2) - plan.boundary(1) == pytest.approx(25e-9)
    start, stop = plan.window(1)
    assert (stop - start) * F0 == pytest.approx(burst.MEASURED_CYCLES)
    assert (start + stop) / 2 == pytest.approx(plan.boundary(1) + 12.5e-9)


def test_phase_ramps_the_short_way_round():
    plan = timing(3)
    points = burst.phase_points(plan, [3.0, -3.0, 0.5])
    times, values = zip(*points)
    assert values[2] == pytest.approx(3.0 - 6.0 + 2 * math.pi)
    assert times[2] - times[1] == pytest.approx(burst.PHASE_STEP_S)
    assert (times[1] + times[2]) / 2 == pytest.approx(plan.boundary(1))
    assert math.cos(values[-1]) == pytest.approx(math.cos(0.5)) and math.sin(values[-1]) == pytest.approx(math.sin(0.5))


@pytest.mark.parametrize("phase", [0.3, 2.0, -2.5])
def test_carrier_starts_at_a_rising_zero_crossing(phase):
    start = burst.gate_points(F0, phase)[1][0]
    argument = 2 * math.pi * F0 * start + phase
    assert math.sin(argument) == pytest.approx(0.0, abs=1e-9)
    assert math.cos(argument) > 0
    assert 0 <= start < 1 / F0


def test_levels_are_set_one_edge_ahead():
    plan = timing(3)
    points = burst.level_points(plan, [1, 0, 1], 1.8)
    rises = [time for (time, value), (_, before) in zip(points[1:], points) if value != before]
    for k, time in zip((0, 1, 2), rises):
        # sampled by the edge before the one that selects symbol k
        assert plan.edge(burst.FIRST_EDGE + k - 2) < time < plan.edge(burst.FIRST_EDGE + k - 1)


def write_burst(path, plan, phasors, supply_amps=0.04, last=None):
    """A carrier whose phasor is phasors[k] through symbol k, vddpa supplying a constant current."""
    step = 1 / (F0 * 64)
    time = np.arange(round(plan.boundary(0) * F0 * 64) - 256, round((last or plan.stop) * F0 * 64) + 64) * step
    index = np.clip(np.searchsorted([plan.boundary(k) for k in range(plan.count)], time, side="right") - 1, 0, plan.count - 1)
    out = np.real(np.asarray(phasors)[index] * np.exp(2j * np.pi * F0 * time))
    columns = {"v(out)": out, "v(vddpa)": np.full(time.size, 1.8), "i(vpa)": np.full(time.size, -supply_amps),
               "v(vddpa_lo)": np.full(time.size, 1.2), "i(vlo)": np.zeros(time.size)}
    return write_wrdata(path, time, columns)


def test_symbol_outputs_and_efficiency_of_a_known_burst(tmp_path):
    plan = timing(4)
    phasors = [2.0, 1.0j, -0.5, 1.5 * np.exp(0.7j)]
    waveforms = spectrum.load(write_burst(tmp_path / "burst.txt", plan, phasors))
    assert burst.symbol_outputs(waveforms, plan) == pytest.approx(np.array(phasors), abs=1e-6)
    # the one-cycle phasor dips across each step, so a stepped burst delivers a little less than its symbols
    load = np.mean(np.abs(phasors) ** 2) / 100
    assert 0.95 * load / 0.072 < burst.burst_efficiency(waveforms, plan) < load / 0.072
    steady = spectrum.load(write_burst(tmp_path / "steady.txt", plan, [1.5 * np.exp(0.3j)] * 4))
    assert burst.burst_efficiency(steady, plan) == pytest.approx(1.5 ** 2 / 100 / 0.072, rel=1e-3)


def test_truncated_burst_fails(tmp_path):
    plan = timing(4)
    waveforms = spectrum.load(write_burst(tmp_path / "burst.txt", plan, [1.0] * 4, last=plan.boundary(3) + 5e-9))
    with pytest.raises(spectrum.SpectrumError):
        burst.symbol_outputs(waveforms, plan)


def test_model_efficiency_counts_each_rail_move():
    combinations, luts = ideal_luts()
    planned = burst.plan(burst.symbols(), luts, THRESHOLDS, with_mode=True)[:3]
    energies = {"lo": 100e-12, "hi": 50e-12}
    load = np.mean([abs(combinations[symbol.name].gain(symbol.drive)) ** 2 / 100 for symbol in planned])
    levels = np.array([(0, 0)] + [amo.COMBINATIONS[symbol.name] for symbol in planned])
    moves = [amo.transitions(levels[:, index]) for index in range(2)]
    energy = sum(down.size * 100e-12 + up.size * 50e-12 for down, up in moves)
    assert sum(down.size + up.size for down, up in moves) > 0
    expected = load / (1.0 + energy / (3 * 25e-9))
    assert burst.model_efficiency(planned, combinations, energies) == pytest.approx(expected)


def test_figures_compare_against_the_points_and_the_model():
    combinations, luts = ideal_luts()
    planned = burst.plan(burst.symbols(), luts, THRESHOLDS, with_mode=True)
    model_y = burst.model_outputs(planned, combinations)
    values = burst.figures_of(0.5j * model_y, model_y, planned, 0.6, 0.55)
    assert values["model_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert values["evm_pct"] == pytest.approx(values["evm_model_pct"])
    skewed = model_y * np.exp(1j * np.radians(np.where(np.arange(16) % 2, 2.0, -2.0)))
    assert burst.figures_of(skewed, model_y, planned, 0.6, 0.55)["model_error_pct"] == pytest.approx(100 * 2 * math.sin(math.radians(1.0)) * 2 / 2, rel=0.05)
