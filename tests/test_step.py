import math
from pathlib import Path

import numpy as np
import pytest

from babrix import spectrum, step

F0 = 900e6
POINTS = 256
CLOCK_S = 25e-9


def grid(stop_s, start_s=0.0):
    steps = np.arange(round(start_s * F0 * POINTS), round(stop_s * F0 * POINTS) + 1)
    return steps / (F0 * POINTS)


def waveforms(time, columns):
    return spectrum.Waveforms(Path("step.txt"), time, columns)


def clock(time, vdd=1.8):
    """40 MHz clock rising at 12.5 ns and every 25 ns after, with 100 ps edges."""
    phase = np.mod(time - 12.5e-9, CLOCK_S)
    return vdd * np.clip(np.minimum(phase, CLOCK_S / 2 - phase + 100e-12) / 100e-12, 0, 1) * (time >= 12.5e-9)


def ramp(time, start_s, stop_s, before, after):
    return before + (after - before) * np.clip((time - start_s) / (stop_s - start_s), 0, 1)


def test_crossings_interpolate_both_directions():
    time = grid(10e-9)
    signal = np.sin(2 * np.pi * F0 * time)
    rising = step.crossings(time, signal, 0.5, rising=True)
    falling = step.crossings(time, signal, 0.5, rising=False)
    assert rising[0] == pytest.approx((1 / 12) / F0, abs=1e-13)
    assert falling[0] == pytest.approx((5 / 12) / F0, abs=1e-13)


def test_select_edges_name_the_launching_clock_edge():
    time = grid(200e-9)
    select = ramp(time, 63.0e-9, 63.1e-9, 0, 1.8) - ramp(time, 138.0e-9, 138.1e-9, 0, 1.8)
    edges = step.select_edges(waveforms(time, {"v(clk)": clock(time), "v(sel_a)": select}), "a")
    assert [edge.to_low for edge in edges] == [True, False]
    assert edges[0].clock_s == pytest.approx(62.55e-9, abs=2e-12)
    assert edges[1].clock_s == pytest.approx(137.55e-9, abs=2e-12)
    assert edges[0].select_s == pytest.approx(63.05e-9, abs=2e-12)


def test_one_step_refuses_a_run_without_both_edges():
    time = grid(100e-9)
    select = ramp(time, 63.0e-9, 63.1e-9, 0, 1.8)
    edges = step.select_edges(waveforms(time, {"v(clk)": clock(time), "v(sel_a)": select}), "a")
    with pytest.raises(step.StepError, match="one select edge"):
        step.one_step(edges, "step.txt")


def test_sliding_phasor_follows_a_step_over_one_cycle():
    time = grid(20e-9)
    amplitude = np.where(time < 10e-9, 1.0, 0.5)
    runs = waveforms(time, {"v(out)": amplitude * np.cos(2 * np.pi * F0 * time + 0.3)})
    times, phasors = step.sliding_phasor(runs, F0)
    assert np.abs(phasors[times < 10e-9 - 0.55 / F0]) == pytest.approx(1.0, abs=1e-3)
    assert np.abs(phasors[times > 10e-9 + 0.55 / F0]) == pytest.approx(0.5, abs=1e-3)
    assert np.angle(phasors[-1]) == pytest.approx(0.3, abs=1e-3)


def test_settling_of_an_exponential_approach():
    tau = 2e-9
    times = grid(60e-9)
    amplitude = 1 + 0.5 * np.exp(-np.maximum(times - 10e-9, 0) / tau)
    expected = -tau * math.log((10 ** (step.SETTLED_DB / 20) - 1) / 0.5)
    assert step.settling_s(times, amplitude, 10e-9, 60e-9, 1.0) == pytest.approx(expected, abs=2e-12)


def test_settling_that_never_ends_fails():
    times = grid(20e-9)
    amplitude = 1 + 0.5 * np.exp(-times / 50e-9)
    with pytest.raises(step.StepError, match="still"):
        step.settling_s(times, amplitude, 0.0, 20e-9, 1.0)


def test_rail_delay_takes_the_later_branch_in_either_order():
    time = grid(100e-9)
    columns = {"v(xdut.rail_a)": ramp(time, 64e-9, 66e-9, 1.8, 1.2), "v(xdut.rail_b)": ramp(time, 66e-9, 70e-9, 1.8, 1.2)}
    runs = waveforms(time, columns)
    edges = [step.Edge(branch, True, 62.5e-9, 63e-9) for branch in ("a", "b")]
    delays = [step.rail_delay_s(runs, F0, edge, 90e-9, 1.8, 1.2) for edge in edges]
    assert delays == pytest.approx([2.5e-9, 5.5e-9], abs=2e-12)
    assert max(delays) == max(reversed(delays))


def test_rail_delay_ignores_ripple_and_an_early_float():
    """A rail that floats up through the midpoint before it falls, with 0.4 V of ripple on it."""
    time = grid(100e-9)
    float_up = 0.5 * np.exp(-((time - 63.5e-9) / 0.3e-9) ** 2)
    ripple = 0.4 * np.sin(2 * np.pi * F0 * time)
    rail_v = ramp(time, 64e-9, 66e-9, 1.2, 1.8) + float_up + ripple
    runs = waveforms(time, {"v(xdut.rail_a)": rail_v})
    delay = step.rail_delay_s(runs, F0, step.Edge("a", False, 62.5e-9, 63e-9), 90e-9, 1.8, 1.2)
    assert delay == pytest.approx(2.5e-9, abs=0.05e-9)


def test_rail_that_never_moves_fails():
    time = grid(100e-9)
    runs = waveforms(time, {"v(xdut.rail_a)": np.full_like(time, 1.8)})
    with pytest.raises(step.StepError, match="never crosses"):
        step.rail_delay_s(runs, F0, step.Edge("a", True, 62.5e-9, 63e-9), 90e-9, 1.8, 1.2)


def switch_columns(time, both_from, both_to, current_hi, current_lo):
    """Both switches' gates low (on) only between both_from and both_to, with steady currents."""
    on = (time >= both_from) & (time < both_to)
    return {
        "v(vddpa)": np.full_like(time, 1.8),
        "v(vddpa_lo)": np.full_like(time, 1.2),
        "v(xdut.rail_a)": np.full_like(time, 1.5),
        "v(xdut.xrail_a.g_hi)": np.where(on, 0.0, 1.8),
        "v(xdut.xrail_a.g_lo)": np.where(on, 0.0, 1.8),
        step.switch("a", "hi", "vth"): np.full_like(time, -0.7),
        step.switch("a", "lo", "vth"): np.full_like(time, -0.7),
        step.switch("a", "hi", "id"): np.full_like(time, current_hi),
        step.switch("a", "lo", "id"): np.full_like(time, current_lo),
    }


def test_shoot_through_counts_the_smaller_current_while_both_conduct():
    time = grid(50e-9)
    supplies = {"vddpa": "v(vddpa)", "vddpa_lo": "v(vddpa_lo)"}
    runs = waveforms(time, switch_columns(time, 20e-9, 21e-9, -3e-3, 1e-3))
    assert step.shoot_through_c(runs, "a", 0, 50e-9, supplies) == pytest.approx(1e-12, rel=0.01)
    runs = waveforms(time, switch_columns(time, 20e-9, 21e-9, -1e-3, 3e-3))
    assert step.shoot_through_c(runs, "a", 0, 50e-9, supplies) == pytest.approx(1e-12, rel=0.01)


def test_no_shoot_through_while_one_gate_is_off():
    time = grid(50e-9)
    columns = switch_columns(time, 20e-9, 21e-9, -3e-3, 1e-3)
    columns["v(xdut.xrail_a.g_lo)"] = np.full_like(time, 1.8)
    runs = waveforms(time, columns)
    assert step.shoot_through_c(runs, "a", 0, 50e-9, {"vddpa": "v(vddpa)", "vddpa_lo": "v(vddpa_lo)"}) == 0.0


def test_supply_moves_read_the_cycle_average():
    time = grid(60e-9)
    dip = 0.036 * np.exp(-((time - 40e-9) / 3e-9) ** 2)
    supply = 1.8 - dip + 0.2 * np.sin(2 * np.pi * F0 * time)
    runs = waveforms(time, {"v(vddpa)": supply})
    fall, rise = step.supply_moves(runs, F0, "v(vddpa)", 20e-9, 60e-9)
    assert fall == pytest.approx(0.036 / 1.8, rel=0.05)
    assert rise == pytest.approx(0.0, abs=1e-4)


def test_die_supply_is_taken_against_the_die_ground():
    """A ground bounce that moves the die's supply and vss together is no dip."""
    time = grid(60e-9)
    bounce = 0.05 * np.exp(-((time - 40e-9) / 3e-9) ** 2)
    runs = waveforms(time, {"v(die_vddpa)": 1.8 + bounce - 0.018 * (time > 45e-9), "v(die_vss)": bounce})
    fall, rise = step.supply_moves(runs, F0, "v(die_vddpa)", 20e-9, 60e-9, "v(die_vss)")
    assert fall == pytest.approx(0.01, rel=0.02)
    assert rise == pytest.approx(0.0, abs=1e-6)


def test_steady_window_refuses_a_moving_output():
    time = grid(60e-9)
    runs = waveforms(time, {"v(out)": (1 + time / 60e-9) * np.cos(2 * np.pi * F0 * time)})
    with pytest.raises(step.StepError, match="moves by"):
        step.steady_window(runs, F0, 50e-9, 10)


def test_missing_column_fails():
    time = grid(60e-9)
    runs = waveforms(time, {"v(out)": np.cos(2 * np.pi * F0 * time)})
    with pytest.raises(spectrum.SpectrumError, match="no column"):
        step.select_edges(runs, "a")


def synthetic_run(time, low_ratio=2 / 3, tau=1e-9, other_dip=0.0, other_phase_deg=0.0):
    """Both selects launched at 137.5 ns and back at 212.5 ns, the output settling exponentially."""
    down_s, up_s = 137.5e-9 + 0.4e-9, 212.5e-9 + 0.4e-9
    level = np.where(time < down_s, 1.0, np.where(time < up_s, low_ratio, 1.0))
    settle = np.where(time < down_s, 0.0, np.where(time < up_s, (1 - low_ratio) * np.exp(-(time - down_s) / tau),
                                                    (low_ratio - 1) * np.exp(-(time - up_s) / tau)))
    amplitude = 5.0 * (level + settle)
    select = ramp(time, down_s - 50e-12, down_s + 50e-12, 0, 1.8) - ramp(time, up_s - 50e-12, up_s + 50e-12, 0, 1.8)
    moved = ramp(time, down_s, down_s + 5e-9, 0, 1) - ramp(time, up_s, up_s + 5e-9, 0, 1)
    rail_v = 1.8 - 0.6 * (ramp(time, down_s, down_s + 2e-9, 0, 1) - ramp(time, up_s, up_s + 4e-9, 0, 1))
    off = np.full_like(time, 1.8)
    columns = {
        "v(out)": amplitude * np.cos(2 * np.pi * F0 * time),
        "v(clk)": clock(time),
        "v(vdd)": np.full_like(time, 1.8), "i(vsup)": np.full_like(time, -0.01),
        "v(vddpa)": np.full_like(time, 1.8), "i(vpa)": np.where(select > 0.9, 0.0, -0.1),
        "v(vddpa_lo)": np.full_like(time, 1.2), "i(vlo)": np.where(select > 0.9, -0.1 * low_ratio, 0.0),
        "v(xdut.out_b)": (1 - other_dip * moved) * np.cos(2 * np.pi * F0 * time + math.radians(other_phase_deg) * moved),
    }
    for branch in ("a", "b"):
        columns[f"v(sel_{branch})"] = select
        columns[f"v(xdut.rail_{branch})"] = rail_v
        for name in ("hi", "lo"):
            columns[step.switch(branch, name, "gate")] = off
            columns[step.switch(branch, name, "vth")] = np.full_like(time, 0.7)
            columns[step.switch(branch, name, "id")] = np.full_like(time, 1e-3)
    return columns


def test_figures_of_a_synthetic_step():
    time = grid(262.5e-9, 100e-9)
    values = step.figures(waveforms(time, synthetic_run(time)), F0, 10, 1.8, 1.2)
    assert values["lo_rel_db"] == pytest.approx(20 * math.log10(2 / 3), abs=0.01)
    assert values["back_rel_db"] == pytest.approx(0.0, abs=0.01)
    expected_lo = -1e-9 * math.log((10 ** (step.SETTLED_DB / 20) - 1) / 0.5)
    assert values["settle_lo_ns"] == pytest.approx(expected_lo / 1e-9, abs=0.1)
    # the clock crosses mid-supply 50 ps after each launching edge at 137.5 and 212.5 ns
    assert values["rail_delay_lo_ns"] == pytest.approx(1.35, abs=0.01)
    assert values["rail_delay_hi_ns"] == pytest.approx(2.35, abs=0.01)
    assert values["shoot_through_pc"] == 0.0
    assert values["vddpa_dip_pct"] == pytest.approx(0.0, abs=1e-9)
    # the first clock's 22 cycles hold 0.4 ns at the old level, then a + b exp(-t / tau), and their
    # fundamental carries the mean amplitude
    span, old, low, tail, tau = 22 / F0, 0.4e-9, 2 / 3, 1 / 3, 1e-9
    mean = (old + low * (span - old) + tail * tau) / span
    assert values["first_clock_lo_db"] == pytest.approx(20 * math.log10(mean / low), abs=0.01)
    assert "other_move_db" not in values


def test_one_branch_run_reports_the_other_branch():
    time = grid(262.5e-9, 100e-9)
    columns = synthetic_run(time, other_dip=0.1, other_phase_deg=5.0)
    values = step.figures(waveforms(time, columns), F0, 10, 1.8, 1.2, switched=("a",))
    assert values["other_move_db"] == pytest.approx(-20 * math.log10(0.9), abs=0.02)
    # a one-cycle window over a moving amplitude reads about 0.1 degree of phase of its own
    assert values["other_move_deg"] == pytest.approx(5.0, abs=0.2)


def test_span_efficiency_counts_both_output_supplies():
    time = grid(100e-9)
    columns = {"v(out)": 5 * np.cos(2 * np.pi * F0 * time), "v(vddpa)": np.full_like(time, 1.8),
               "i(vpa)": np.full_like(time, -0.1), "v(vddpa_lo)": np.full_like(time, 1.2), "i(vlo)": np.full_like(time, -0.05)}
    output, efficiency = step.span_efficiency(waveforms(time, columns), F0, 20e-9, 22)
    assert output == pytest.approx(0.25, rel=1e-3)
    assert efficiency == pytest.approx(0.25 / 0.24, rel=1e-3)


def test_returned_charge_counts_only_current_into_vddpa_lo():
    time = grid(50e-9)
    current = np.where((time >= 20e-9) & (time < 22e-9), -5e-3, 2e-3)
    runs = waveforms(time, {step.switch("a", "lo", "id"): current})
    assert step.returned_charge_c(runs, "a", 0, 50e-9) == pytest.approx(10e-12, rel=0.01)
