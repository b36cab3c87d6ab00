import math

import numpy as np
import pytest

from babrix import amo, modulation, spectrum
from conftest import write_wrdata

PHI_DEG = np.linspace(0.0, 90.0, 181)
RATIO = 2 / 3
VDD = 1.8
STEP_S = 10e-12


def ideal_combinations(ratio=RATIO, supplies=None):
    """Ideal sources at 1 and ratio; each combination draws its own constant supply power unless given."""
    supplies = supplies or {"hihi": 4.0, "lolo": 2.0, "hilo": 3.0, "lohi": 3.5}
    return {name: amo.combination(name, PHI_DEG, amo.ideal_gain(PHI_DEG, levels, ratio), np.full(PHI_DEG.size, supplies[name]))
            for name, levels in amo.COMBINATIONS.items()}


def ideal_luts(combinations):
    reference = combinations["hihi"].table.gain[-1]
    return {name: amo.lut(item.table, reference) for name, item in combinations.items()}


def sharp_step(gate_charge_c=20e-12):
    """A rail that moves at once, just before the phases change."""
    return amo.RailStep(np.array([-2e-12, -1e-12]), np.array([0.0, 1.0]), gate_charge_c, 1e-9)


def ramp_step(width_s):
    return amo.RailStep(np.array([-width_s / 2, width_s / 2]), np.array([0.0, 1.0]), 20e-12, 1e-9)


# rail moves

def write_rail(path, dip=0.3, charge_c=40e-12, drop=True):
    """A select edge at 20 ns; the rail leaves 1.8 V at 21 ns, floats down to 1.2 - dip by 22 ns and
    recovers to 1.2 V by 23 ns; vdd delivers charge_c at a constant 10 mA from 21 ns."""
    time = np.arange(0, 60e-9 + STEP_S / 2, STEP_S)
    select = np.where(time >= 20e-9, VDD, 0.0)
    low = 1.2 - dip
    rail = np.interp(time, [0, 21e-9, 22e-9, 23e-9, 60e-9], [1.8, 1.8, low, 1.2, 1.2] if drop else [1.8] * 5)
    supply = np.full(time.size, -1e-6)
    supply[(time >= 21e-9) & (time < 21e-9 + charge_c / 10e-3)] -= 10e-3
    return write_wrdata(path, time, {"v(sel)": select, "v(rail)": rail, "i(vsup)": supply})


def test_rail_step_shape_delay_and_charge(tmp_path):
    waveforms = spectrum.load(write_rail(tmp_path / "rail_step.txt"))
    step = amo.rail_step(waveforms, 20e-9, 60e-9, VDD)

    # from 1.8 V to 1.2 V the weight reaches 0.5 at 1.5 V, a third of the way down to 0.9 V
    middle = 21e-9 + 1e-9 / 3
    assert step.delay_s == pytest.approx(middle - 20e-9, abs=2 * STEP_S)
    assert step.weight(22e-9 - middle) == pytest.approx(1.5, abs=0.01)
    assert step.weight(-5e-9) == 0.0 and step.weight(5e-9) == 1.0
    assert step.gate_charge_c == pytest.approx(40e-12, rel=0.01)
    # the weight comes within 5 % of 1 about 0.1 ns before the rail's recovery ends at 23 ns
    assert step.reach_s == pytest.approx(23e-9 - 0.1e-9 - middle, abs=3 * STEP_S)


def test_rail_step_back_to_vddpa_has_the_other_sign(tmp_path):
    path = write_rail(tmp_path / "rail_step.txt")
    waveforms = spectrum.load(path)
    reversed_rail = {"v(sel)": VDD - waveforms.column("v(sel)"), "v(rail)": 3.0 - waveforms.column("v(rail)"),
                     "i(vsup)": waveforms.column("i(vsup)")}
    step = amo.rail_step(spectrum.load(write_wrdata(tmp_path / "up.txt", waveforms.time, reversed_rail)), 20e-9, 60e-9, VDD)
    assert step.weight(22e-9 - 21e-9 - 1e-9 / 3) == pytest.approx(1.5, abs=0.01)


def test_rail_that_does_not_move_fails(tmp_path):
    waveforms = spectrum.load(write_rail(tmp_path / "rail_step.txt", drop=False))
    with pytest.raises(amo.AmoError, match="moves by only"):
        amo.rail_step(waveforms, 20e-9, 60e-9, VDD)


def test_rail_run_without_the_supply_current_fails(tmp_path):
    path = write_rail(tmp_path / "rail_step.txt")
    waveforms = spectrum.load(path)
    columns = {"v(sel)": waveforms.column("v(sel)"), "v(rail)": waveforms.column("v(rail)")}
    with pytest.raises(spectrum.SpectrumError, match="i\\(vsup\\)"):
        amo.rail_step(spectrum.load(write_wrdata(tmp_path / "short.txt", waveforms.time, columns)), 20e-9, 60e-9, VDD)


def test_rail_run_that_ends_early_fails(tmp_path):
    waveforms = spectrum.load(write_rail(tmp_path / "rail_step.txt"))
    with pytest.raises(amo.AmoError):
        amo.rail_step(waveforms, 20e-9, 80e-9, VDD)


def test_transition_energy_is_charge_times_supply():
    energy = amo.transition_energy(sharp_step(40e-12), 30e-12, 1.8, 1.2, 1.8)
    assert energy == pytest.approx(30e-12 * 0.6 * 1.8 + 40e-12 * 1.8, rel=1e-12)


# combinations and their tables

def test_ideal_gain_of_equal_and_unequal_rails():
    assert amo.ideal_gain(PHI_DEG, (0, 0), RATIO) == pytest.approx(np.sin(np.radians(PHI_DEG)), abs=1e-15)
    assert amo.ideal_gain(PHI_DEG, (1, 1), RATIO) == pytest.approx(RATIO * np.sin(np.radians(PHI_DEG)), abs=1e-15)
    # unequal rails can't cancel at phi = 0 and add to their mean at 90 degrees
    mixed = amo.ideal_gain(np.array([0.0, 90.0]), (0, 1), RATIO)
    assert abs(mixed[0]) == pytest.approx((1 - RATIO) / 2)
    assert abs(mixed[1]) == pytest.approx((1 + RATIO) / 2)
    assert amo.ideal_gain(np.array([0.0]), (1, 0), RATIO)[0] == pytest.approx(-mixed[0])


def test_lut_of_the_low_rails_commands_the_drive_of_the_ideal_law():
    combinations = ideal_combinations()
    luts = ideal_luts(combinations)
    assert amo.top(luts["lolo"]) == pytest.approx(RATIO)
    wanted = np.array([0.1, 0.3, 0.6])
    assert np.interp(wanted, luts["lolo"].amplitude, luts["lolo"].drive) == pytest.approx(wanted / RATIO, abs=1e-4)
    assert np.max(np.abs(luts["lolo"].phase_correction)) < 1e-12


def test_lut_of_mixed_rails_undoes_their_phase():
    combinations = ideal_combinations()
    luts = ideal_luts(combinations)
    table = luts["hilo"]
    assert amo.top(table) == pytest.approx((1 + RATIO) / 2)
    gain = combinations["hilo"].gain(table.drive) * np.exp(1j * table.phase_correction)
    # the least output of unequal rails is half their difference, and smaller amplitudes get that
    least = amo.floor(combinations["hilo"], table, combinations["hihi"].table.gain[-1])
    assert least == pytest.approx((1 - RATIO) / 2, abs=1e-9)
    reached = table.amplitude >= least
    assert np.abs(gain[reached]) == pytest.approx(table.amplitude[reached], abs=1e-3)
    assert np.abs(gain[~reached]) == pytest.approx(least, abs=1e-9)
    assert np.max(np.abs(np.angle(gain[np.abs(gain) > 0.3]))) < 1e-3


def test_combination_needs_positive_supply():
    with pytest.raises(amo.AmoError, match="positive"):
        amo.combination("lolo", PHI_DEG, np.sin(np.radians(PHI_DEG)), np.zeros(PHI_DEG.size))
    with pytest.raises(amo.AmoError, match="no level combination"):
        amo.combination("hihihi", PHI_DEG, np.sin(np.radians(PHI_DEG)), np.ones(PHI_DEG.size))


# thresholds

def test_mean_supply_sums_each_region():
    probability = np.array([0.1, 0.2, 0.3, 0.4])
    supplies = (np.array([1.0, 1.0, np.inf, np.inf]), np.array([2.0, 2.0, 2.0, np.inf]), np.full(4, 3.0))
    assert amo.mean_supply(probability, supplies, 1, 3) == pytest.approx(0.1 + 2 * 0.5 + 3 * 0.4)
    assert amo.mean_supply(probability, supplies, 3, 3) == math.inf


def test_thresholds_sit_at_each_combination_top_when_lower_rails_cost_less():
    combinations = ideal_combinations()
    luts = ideal_luts(combinations)
    amplitude = np.random.default_rng(3).uniform(0, 1, 20000)
    chosen = amo.choose_thresholds(amplitude, luts, combinations)
    assert chosen.low == pytest.approx(RATIO, abs=1 / amo.THRESHOLD_STEPS)
    assert chosen.high == pytest.approx((1 + RATIO) / 2, abs=1 / amo.THRESHOLD_STEPS)
    assert chosen.mixed == "hilo"


@pytest.mark.parametrize("cheaper", ["hilo", "lohi"])
def test_mixed_order_is_the_cheaper_one(cheaper):
    supplies = {"hihi": 4.0, "lolo": 2.0, "hilo": 3.0, "lohi": 3.0}
    supplies[cheaper] = 2.5
    combinations = ideal_combinations(supplies=supplies)
    chosen = amo.choose_thresholds(np.linspace(0, 1, 5000), ideal_luts(combinations), combinations)
    assert chosen.mixed == cheaper


def test_mixed_rails_dearer_than_high_ones_are_left_out():
    combinations = ideal_combinations(supplies={"hihi": 4.0, "lolo": 2.0, "hilo": 5.0, "lohi": 5.0})
    chosen = amo.choose_thresholds(np.linspace(0, 1, 5000), ideal_luts(combinations), combinations)
    assert chosen.high == pytest.approx(chosen.low)


# level plan

def test_clock_extremes_take_the_margin_on_either_side():
    amplitude = np.zeros(3 * amo.CLOCK_SAMPLES)
    amplitude[amo.CLOCK_SAMPLES + 1] = 0.9
    low, high = amo.clock_extremes(amplitude + 0.1, 2)
    assert high == pytest.approx([1.0, 1.0, 0.1])
    assert low == pytest.approx([0.1, 0.1, 0.1])


def test_level_plan_follows_the_thresholds_and_the_mixed_floor():
    thresholds = amo.Thresholds(0.6, 0.8, "hilo", 1.0)
    maxima = np.array([0.5, 0.7, 0.7, 0.9])
    minima = np.array([0.0, 0.3, 0.1, 0.5])
    assert amo.level_plan(minima, maxima, thresholds, 0.2).tolist() == ["lolo", "hilo", "hihi", "hihi"]


def test_transitions_count_each_branch_and_direction():
    levels = amo.branch_levels(np.array(["hihi", "lolo", "lolo", "hilo", "hihi", "lohi"]))
    assert levels["a"].tolist() == [0, 1, 1, 0, 0, 1]
    assert levels["b"].tolist() == [0, 1, 1, 1, 0, 0]
    down, up = amo.transitions(levels["a"])
    assert down.tolist() == [1, 5] and up.tolist() == [3]


def test_rail_lowness_ramps_about_the_clock_edge_plus_the_misalignment():
    levels = np.array([0, 1, 1, 0])
    size = 4 * amo.CLOCK_SAMPLES
    width = 4 / amo.FINE_RATE
    steps = {"lo": ramp_step(width), "hi": ramp_step(width)}
    aligned = amo.rail_lowness(levels, size, steps, 0.0)
    edge = amo.CLOCK_SAMPLES
    assert aligned[edge] == pytest.approx(0.5)
    assert aligned[edge - 1] == pytest.approx(0.25) and aligned[edge + 1] == pytest.approx(0.75)
    assert aligned[edge - 3] == 0.0 and aligned[edge + 3] == 1.0
    assert aligned[3 * amo.CLOCK_SAMPLES] == pytest.approx(0.5)
    late = amo.rail_lowness(levels, size, steps, 2 / amo.FINE_RATE)
    assert late[edge + 2] == pytest.approx(0.5)
    assert late[edge] == pytest.approx(0.0)


# the signal through the mode

@pytest.fixture(scope="module")
def ideal_mode():
    combinations = ideal_combinations()
    steps = {"lo": sharp_step(), "hi": sharp_step()}
    energies = {"lo": 100e-12, "hi": 50e-12}
    return combinations, amo.run(combinations, steps, energies, RATIO, misalignments=(0.0,))


def test_fine_grid_keeps_the_signal():
    reference = modulation.qam_signal()
    back = amo.to_base(amo.to_fine(reference), reference.size)
    assert modulation.evm_pct(back, reference) < 0.05


def test_ideal_rails_with_their_own_tables_make_the_signal(ideal_mode):
    _, mode = ideal_mode
    values = amo.figures(mode)
    assert values["evm_amo_pct"] < 0.1
    assert values["evm_amo_pct"] == pytest.approx(values["evm_amo_plain_pct"], abs=0.02)
    # the ideal decomposition is exact for ideal rails
    assert values["evm_amo_before_pct"] == pytest.approx(values["evm_amo_pct"], abs=1e-6)


def test_average_efficiency_counts_supply_and_transitions(ideal_mode):
    combinations, mode = ideal_mode
    result = mode.predistorted[0.0]
    plan_levels = amo.branch_levels(amo.level_plan(*amo.clock_extremes(np.abs(amo.to_fine(mode.reference)) / np.max(np.abs(amo.to_fine(mode.reference))), mode.margin),
                                                   mode.thresholds, amo.floor(combinations[mode.thresholds.mixed], mode.luts[mode.thresholds.mixed], 1.0)))
    moves = [amo.transitions(plan_levels[branch]) for branch in "ab"]
    duration = result.output.size / amo.FINE_RATE
    energy = sum(down.size * 100e-12 + up.size * 50e-12 for down, up in moves)
    assert result.transition_w == pytest.approx(energy / duration, rel=1e-12)
    assert result.transitions == sum(down.size + up.size for down, up in moves)
    assert result.load_w == pytest.approx(np.mean(np.abs(result.output) ** 2) / 100)
    # constant supplies of 2, 3 and 4 W bound the mean between the lowest and the highest
    assert 2.0 < result.supply_w < 4.0
    assert mode.plain.supply_w == pytest.approx(4.0)
    assert result.drain_efficiency == pytest.approx(result.load_w / (result.supply_w + result.transition_w))


def test_misalignment_raises_the_error():
    combinations = ideal_combinations()
    steps = {"lo": ramp_step(3e-9), "hi": ramp_step(3e-9)}
    mode = amo.run(combinations, steps, {"lo": 0.0, "hi": 0.0}, RATIO, misalignments=(0.0, 1.6e-9, -1.6e-9))
    reference = mode.reference
    evm = {value: modulation.evm_pct(amo.to_base(result.output, reference.size), reference) for value, result in mode.predistorted.items()}
    assert evm[1.6e-9] > 2 * evm[0.0]
    assert evm[-1.6e-9] > 2 * evm[0.0]
    assert amo.figures(mode)["evm_amo_pct"] == pytest.approx(max(evm.values()))


def test_run_needs_all_four_tables():
    combinations = ideal_combinations()
    del combinations["lohi"]
    with pytest.raises(amo.AmoError, match="lohi"):
        amo.run(combinations, {"lo": sharp_step(), "hi": sharp_step()}, {"lo": 0.0, "hi": 0.0}, RATIO)


def test_plot_data_holds_both_modes(ideal_mode):
    combinations, mode = ideal_mode
    data = amo.plot_data(mode, combinations)
    assert set(data["spectrum"]) == {"plain_before", "plain_after", "amo_before", "amo_after"}
    curves = data["efficiency"]
    # constant supplies of 4 W in hi/hi and 2 W in lo/lo: the mode halves the supply up to the low threshold
    low = np.array(curves["combination"]) == "lolo"
    assert np.array(curves["de_amo_pct"])[low] == pytest.approx(2 * np.array(curves["de_plain_pct"])[low])
    assert sum(data["amplitude_pdf"]["probability"]) == pytest.approx(1.0)
    assert data["combinations"]["lolo"]["am_am_db"][-1] == pytest.approx(20 * math.log10(RATIO))
