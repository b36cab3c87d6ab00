import math

import numpy as np
import pytest

from babrix import post


def write_wrdata(path, time, columns):
    """Write columns as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = ["time", *columns]
    table = np.column_stack([time, *columns.values()])
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def sample_times(f0, points_per_cycle, first_cycle, last_cycle):
    steps = np.arange(round(first_cycle * points_per_cycle), round(last_cycle * points_per_cycle) + 1)
    return steps / (f0 * points_per_cycle)


def tone(time, f0, amplitude, phase_deg):
    return amplitude * np.cos(2 * np.pi * f0 * time + math.radians(phase_deg))


def square(time, f0, phase_deg, low, high):
    """Smooth square wave between low and high whose fundamental has exactly phase_deg."""
    shape = np.tanh(8 * np.cos(2 * np.pi * f0 * time + math.radians(phase_deg))) / math.tanh(8)
    return low + (high - low) * (1 + shape) / 2


@pytest.fixture
def plan():
    return post.read_plan()


@pytest.fixture
def write_run(plan):
    """Write one synthesized whole-amplifier run at phi into a folder, with every vector the benches save."""
    f0 = plan["f0"]
    points = round(plan["points_per_cycle"])
    settle, measure = plan["settle_cycles"], plan["measure_cycles"]

    def write(folder, phi, load_volts=2.5, supply_amps=0.05, core_amps=0.03, lag_ps=21.0,
              order=1, growth_per_cycle=0.0, spikes=None, last_cycle=None, load_harmonics=None):
        time = sample_times(f0, points, settle - 0.5, settle + measure if last_cycle is None else last_cycle)
        stop = (settle + measure) / f0
        envelope = 1 + growth_per_cycle * (time - stop) * f0
        lag_deg = 360 * f0 * lag_ps * 1e-12
        phase_a, phase_b = order * phi, -order * phi
        columns = {
            "v(out)": envelope * tone(time, f0, load_volts, 10.0),
            "v(in_a)": tone(time, f0, 0.6, phase_a),
            "v(in_b)": tone(time, f0, 0.6, phase_b),
            "v(vddpa)": np.full_like(time, 1.8),
            "i(vpa)": np.full_like(time, -supply_amps),
            "v(vddpa_lo)": np.full_like(time, 1.2),
            "i(vlo)": np.zeros_like(time),
            "v(vdd)": np.full_like(time, 1.8),
            "i(vsup)": np.full_like(time, -core_amps),
            "i(vina)": -tone(time, f0, 0.003, phase_a + 20.0),
            "i(vinb)": -tone(time, f0, 0.003, phase_b + 20.0),
            "v(xdut.rail_a)": np.full_like(time, 1.8),
            "v(xdut.rail_b)": np.full_like(time, 1.8),
            "v(xdut.out_a)": square(time, f0, phase_a - lag_deg, 0.0, 1.8),
            "v(xdut.out_b)": square(time, f0, phase_b, 0.0, 1.8),
            "v(xdut.xcore.ng_a)": square(time, f0, phase_a - lag_deg + 180, 0.0, 1.8),
            "v(xdut.xcore.ng_b)": square(time, f0, phase_b + 180, 0.0, 1.8),
            "v(xdut.xcore.pg_a)": square(time, f0, phase_a - lag_deg + 180, 0.0, 1.8),
            "v(xdut.xcore.pg_b)": square(time, f0, phase_b + 180, 0.0, 1.8),
        }
        for order, ratio in (load_harmonics or {}).items():
            columns["v(out)"] += tone(time, order * f0, ratio * load_volts, 40.0 * order)
        middle = len(time) - points * round(measure) // 2
        for name, value in (spikes or {}).items():
            columns[name][middle] = value
        (folder / "op.txt").write_text(" v(out)\n 0.00000000e+00\n")
        (folder / "run.sp").write_text("* deck\n" + "".join(f".param {name}={value}\n" for name, value in plan.items()))
        (folder / "run.log").write_text("Initial Transient Solution\n")
        return write_wrdata(folder / post.waveform_file(phi), time, columns)

    return write
