import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

from babrix import amo, model, model_bench, modulation, post, simulate, spectrum, step

BENCHES = simulate.ROOT / "benches"
WAVEFORMS = "burst.txt"
LOAD_OHM = 50.0
SEED = 7

# each of the 16 points once, the corner points at this fraction of hi/hi's output at 90 degrees, so
# that the inner points take lo/lo, the edge points the mixed combination and the corners hi/hi
CORNER_AMPLITUDE = 0.9

# logic clock edges at (n + 1/2) periods; its selects follow the levels from the fourth edge
CLOCK_S = 25e-9
FIRST_EDGE = 3

# the phase ramps between symbols over about one carrier cycle, as a phase modulator of finite bandwidth
PHASE_STEP_S = 1e-9
MEASURED_CYCLES = 10


class BurstError(Exception):
    pass


def symbols():
    """The 16 points of 16-QAM, each once in a seeded order, of unit mean power."""
    levels = np.array([-3.0, -1.0, 1.0, 3.0])
    points = (levels[:, None] + 1j * levels[None, :]).ravel() / np.sqrt(10)
    return points[np.random.default_rng(SEED).permutation(points.size)]


@dataclasses.dataclass(frozen=True)
class Symbol:
    wanted: complex
    name: str
    drive: float
    correction: float

    @property
    def phi(self):
        return math.asin(self.drive)

    @property
    def phases(self):
        """Branch A's and branch B's phase in radians, A leading."""
        centre = np.angle(self.wanted) + self.correction
        return centre + self.phi, centre - self.phi


def plan(points, luts, thresholds, with_mode):
    """Each point's combination, drive and phase correction, from the tables of the model's run."""
    peak = np.max(np.abs(points)) / CORNER_AMPLITUDE
    planned = []
    for point in points:
        amplitude = abs(point) / peak
        if not with_mode or amplitude > thresholds.high:
            name = "hihi"
        else:
            name = "lolo" if amplitude <= thresholds.low else thresholds.mixed
        table = luts[name]
        planned.append(Symbol(point / peak, name, float(np.interp(amplitude, table.amplitude, table.drive)),
                              float(np.interp(amplitude, table.amplitude, table.phase_correction))))
    return planned


@dataclasses.dataclass(frozen=True)
class Timing:
    """Symbol k starts at boundary[k], align after the clock edge whose select it needs."""
    f0: float
    align_s: float
    count: int

    def edge(self, n):
        return (n + 0.5) * CLOCK_S

    def boundary(self, k):
        return self.edge(FIRST_EDGE + k) + self.align_s

    @property
    def stop(self):
        return self.boundary(self.count)

    def window(self, k):
        """MEASURED_CYCLES whole cycles in the middle of symbol k."""
        span = MEASURED_CYCLES / self.f0
        start = self.boundary(k) + (CLOCK_S - span) / 2
        return start, start + span


def clock_to_select(path=BENCHES / "amo_logic.spice"):
    """The logic's clock to output and half its select bridge's rise, as the logic's deck sets them."""
    try:
        params = post.params_of(Path(path).read_text(), ("amo_clk_q", "amo_sel_rise"))
    except OSError as error:
        raise BurstError(f"{path}: can't read ({error.strerror})") from None
    missing = [name for name in ("amo_clk_q", "amo_sel_rise") if name not in params]
    if missing:
        raise BurstError(f"{path}: no .param {', '.join(missing)}")
    return params["amo_clk_q"] + params["amo_sel_rise"] / 2


def pwl(points):
    return " ".join(f"{time:.6e} {value:.9g}" for time, value in points)


def phase_points(timing, phases):
    """Each symbol's phase from its boundary on, ramped over PHASE_STEP_S by the shortest way round."""
    points = [(0.0, phases[0])]
    value = phases[0]
    for k in range(1, len(phases)):
        target = value + (phases[k] - value + math.pi) % (2 * math.pi) - math.pi
        middle = timing.boundary(k)
        points += [(middle - PHASE_STEP_S / 2, value), (middle + PHASE_STEP_S / 2, target)]
        value = target
    return points


def gate_points(f0, phase):
    """0 until the carrier sin(2 pi f0 t + phase) next rises through zero, then 1."""
    start = ((-phase) % (2 * math.pi)) / (2 * math.pi * f0)
    return [(0.0, 0.0), (start, 0.0), (start + 1e-13, 1.0)]


def level_points(timing, levels, vdd):
    """Each symbol's level set halfway between the two clock edges before the one that selects it, so
    the logic samples it one edge ahead."""
    points = [(0.0, 0.0)]
    for k, level in enumerate(levels):
        time = timing.edge(FIRST_EDGE + k - 1) - CLOCK_S / 2
        points += [(time, points[-1][1]), (time + 100e-12, level * vdd)]
    return points


def control(timing, planned, vdd):
    """The run's burst.ngs: the phases, the carriers' gates and the levels."""
    phases = [symbol.phases for symbol in planned]
    levels = [amo.COMBINATIONS[symbol.name] for symbol in planned]
    lines = ["*ng_script"]
    for index, branch in enumerate("ab"):
        own = [pair[index] for pair in phases]
        # before the burst the first symbol's phases settle the amplifier
        lines.append(f"alter @vphase_{branch}[pwl] = [ {pwl(phase_points(timing, own))} ]")
        lines.append(f"alter @vgate_{branch}[pwl] = [ {pwl(gate_points(timing.f0, own[0]))} ]")
        lines.append(f"alter @vamo_level_{branch}[pwl] = [ {pwl(level_points(timing, [pair[index] for pair in levels], vdd))} ]")
    return "\n".join(lines) + "\n"


# measurement

def symbol_outputs(waveforms, timing):
    outputs = []
    for k in range(timing.count):
        start, _ = timing.window(k)
        first = step.on_grid(waveforms, start) + waveforms.step
        window = spectrum.between(waveforms, timing.f0, first, first + MEASURED_CYCLES / timing.f0)
        outputs.append(spectrum.phasor(window, "v(out)"))
    return np.array(outputs)


def burst_efficiency(waveforms, timing):
    """Fundamental load power over vddpa and vddpa_lo power, over the whole cycles from the first
    symbol's boundary to the last one's end."""
    first = step.on_grid(waveforms, timing.boundary(0)) + waveforms.step
    cycles = math.floor((timing.stop - first) * timing.f0)
    window = spectrum.between(waveforms, timing.f0, first, first + cycles / timing.f0)
    times, phasors = step.sliding_phasor(waveforms, timing.f0)
    inside = (times >= window.time[0]) & (times <= window.time[-1])
    load = float(np.mean(np.abs(phasors[inside]) ** 2) / (2 * LOAD_OHM))
    supply = post.output_supply_power(window)
    return spectrum.drain_efficiency(load, supply)


def model_outputs(planned, combinations):
    return np.array([combinations[symbol.name].gain(symbol.drive) * np.exp(1j * (np.angle(symbol.wanted) + symbol.correction))
                     for symbol in planned])


def model_efficiency(planned, combinations, energies, first_levels=(0, 0)):
    """The model's drain efficiency over the same symbols, each held for one clock, rail moves counted."""
    load = np.mean([abs(combinations[symbol.name].gain(symbol.drive)) ** 2 / (2 * LOAD_OHM) for symbol in planned])
    supply = np.mean([combinations[symbol.name].supply(symbol.drive) for symbol in planned])
    levels = np.array([first_levels] + [amo.COMBINATIONS[symbol.name] for symbol in planned])
    energy = sum(down.size * energies["lo"] + up.size * energies["hi"]
                 for down, up in (amo.transitions(levels[:, index]) for index in range(2)))
    return float(load / (supply + energy / (len(planned) * CLOCK_S)))


def figures_of(outputs, model_y, planned, de, de_model):
    wanted = np.array([symbol.wanted for symbol in planned])
    return {
        "evm_pct": modulation.evm_of_symbols(outputs, wanted),
        "evm_model_pct": modulation.evm_of_symbols(model_y, wanted),
        "model_error_pct": modulation.evm_of_symbols(outputs, model_y),
        "de_pct": 100 * de,
        "de_model_pct": 100 * de_model,
    }


def run_mode(header, netlist, folder, timing, planned, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice lowers the case of the logic's image path, $ROOT/build/amo/babrix_amo.vvp
    link = folder / "$root"
    if not link.exists():
        link.symlink_to(simulate.ROOT, target_is_directory=True)
    (folder / "burst.ngs").write_text(control(timing, planned, vdd))
    simulate.run(BENCHES / "amo_burst.sp", folder, header, netlist, with_top=True,
                 params={"burst_stop": f"{timing.stop + 1e-9:.6e}"})
    post.check_no_fallback(folder)
    waveforms = spectrum.load(folder / WAVEFORMS)
    return symbol_outputs(waveforms, timing), burst_efficiency(waveforms, timing)


def figures(environment=os.environ):
    header, netlist, folder = simulate.corner_inputs(environment)
    run_plan = post.run_plan(post.read_plan(), environment)
    supplies = model_bench.supplies_of(environment)

    _, _, blocks = model_bench.build(header, netlist, folder, run_plan, supplies, model_bench.LEVEL_NAMES)
    hihi = [blocks.amplifier("hihi").operate(phi) for phi in model_bench.PHIS_DEG]
    parts = model_bench.mode_parts(header, netlist, folder, blocks, supplies, hihi)
    mode = amo.run(parts.combinations, parts.steps, parts.energies, supplies["lo"] / supplies["hi"])

    # the phases change at the rails' mean midpoint after the select's clock edge
    align = clock_to_select() + (parts.steps["lo"].delay_s + parts.steps["hi"].delay_s) / 2
    points = symbols()
    timing = Timing(run_plan["f0"], align, points.size)
    values = {"align_ns": align / 1e-9}
    for label, with_mode in (("plain", False), ("amo", True)):
        planned = plan(points, mode.luts, mode.thresholds, with_mode)
        outputs, de = run_mode(header, netlist, folder / label, timing, planned, supplies["vdd"])
        model_y = model_outputs(planned, parts.combinations)
        de_model = model_efficiency(planned, parts.combinations, parts.energies)
        values.update({f"{label}_{name}": value for name, value in figures_of(outputs, model_y, planned, de, de_model).items()})
    return post.finite(values)


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m babrix.burst", description="The 16-QAM burst on transistors at the corner of $SIGNOFF_DIR.").parse_args(sys.argv[1:] if argv is None else argv)
    try:
        values = figures()
    except (BurstError, model.ModelError, simulate.SimulationError, post.RunError, spectrum.SpectrumError,
            modulation.ModulationError, amo.AmoError) as error:
        print(f"burst: {error}", file=sys.stderr)
        return 1
    post.print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
