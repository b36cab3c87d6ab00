import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

from babrix import post, spectrum

WAVEFORMS = "step.txt"
LOAD_OHM = 50.0
SETTLED_DB = 0.1
STEADY_DB = 0.05
STEADY_CYCLES = 5

# one 25 ns clock of the logic, in whole cycles at 900 MHz
TRANSITION_CYCLES = 22

# vectors
OUT = "v(out)"
CLOCK = "v(clk)"
SELECTS = {"a": "v(sel_a)", "b": "v(sel_b)"}
OUTPUTS = {"a": "v(xdut.out_a)", "b": "v(xdut.out_b)"}
SUPPLIES = {"vddpa": ("v(vddpa)", "i(vpa)"), "vddpa_lo": ("v(vddpa_lo)", "i(vlo)"), "vdd": ("v(vdd)", "i(vsup)")}

# the package bench reads each supply on the die, behind its bond wire
DIE_SUPPLIES = {"vddpa": "v(die_vddpa)", "vddpa_lo": "v(die_vddpa_lo)", "vdd": "v(die_vdd)"}
DIE_VSS = "v(die_vss)"


def rail(branch):
    return f"v(xdut.rail_{branch})"


def switch(branch, name, quantity):
    """A rail switch's gate node, or its device's drain current or threshold."""
    if quantity == "gate":
        return f"v(xdut.xrail_{branch}.g_{name})"
    return f"@m.xdut.xrail_{branch}.xs_{name}.msky130_fd_pr__pfet_01v8[{quantity}]"


@dataclasses.dataclass(frozen=True)
class Edge:
    """One select edge: the clock edge that launched it and where the select crossed mid-supply."""
    branch: str
    to_low: bool
    clock_s: float
    select_s: float


class StepError(Exception):
    pass


# edges

def crossings(time, signal, level, rising):
    """Times where signal crosses level in the given direction, interpolated between samples."""
    above = signal > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def select_edges(waveforms, branch):
    """Every edge of a branch's select, each with the rising clock edge that launched it."""
    time = waveforms.time
    select = waveforms.column(SELECTS[branch])
    clock = waveforms.column(CLOCK)
    middle = 0.5 * float(np.max(clock))
    clock_edges = crossings(time, clock, middle, rising=True)
    edges = []
    for to_low in (True, False):
        for crossing in crossings(time, select, 0.5 * float(np.max(select)), rising=to_low):
            launched = clock_edges[clock_edges < crossing]
            if launched.size == 0:
                raise StepError(f"{waveforms.path}: select {branch} moves at {crossing:.4e} s before any clock edge")
            edges.append(Edge(branch, to_low, float(launched[-1]), float(crossing)))
    return sorted(edges, key=lambda edge: edge.select_s)


def one_step(edges, path):
    """The run's two edges of one select: to vddpa_lo, then back to vddpa."""
    if len(edges) != 2 or not edges[0].to_low or edges[1].to_low:
        raise StepError(f"{path}: expected one select edge to vddpa_lo and one back, found {len(edges)} edges")
    return edges


# envelope

def on_grid(waveforms, time_s):
    """The last sample time at or before time_s."""
    step = waveforms.step
    return waveforms.time[0] + math.floor((time_s - waveforms.time[0]) / step + spectrum.GRID_TOLERANCE) * step


def window_before(waveforms, f0, time_s, cycles):
    return spectrum.whole_cycles(waveforms, f0, on_grid(waveforms, time_s), cycles)


def steady_window(waveforms, f0, time_s, cycles):
    """cycles whole cycles ending at time_s, whose two last STEADY_CYCLES windows agree within STEADY_DB."""
    late = window_before(waveforms, f0, time_s, STEADY_CYCLES)
    early = window_before(waveforms, f0, late.time[0], STEADY_CYCLES)
    change = 10 * math.log10(power(late) / power(early))
    if abs(change) > STEADY_DB:
        raise StepError(f"{waveforms.path}: the output moves by {change:+.3f} dB over the {2 * STEADY_CYCLES} cycles before {time_s:.4e} s")
    return window_before(waveforms, f0, time_s, cycles)


def power(window, name=OUT):
    return spectrum.fundamental(window, name, LOAD_OHM).power


def cycle_average(waveforms, f0, samples):
    """Mean of samples over the one cycle about each sample, with the times of the cycles' middles."""
    per_cycle = round(1 / (f0 * waveforms.step))
    total = np.concatenate([[0], np.cumsum(samples)])
    middles = waveforms.time[per_cycle - 1:] - 0.5 * (per_cycle - 1) * waveforms.step
    return middles, (total[per_cycle:] - total[:-per_cycle]) / per_cycle


def sliding_phasor(waveforms, f0, name=OUT):
    """Fundamental phasor over one cycle about each sample, with the times of the cycles' middles."""
    middles, average = cycle_average(waveforms, f0, waveforms.column(name) * np.exp(-2j * np.pi * f0 * waveforms.time))
    return middles, 2 * average


def settling_s(times, amplitude, start_s, stop_s, final):
    """Time from start_s until the envelope stays within SETTLED_DB of final, up to stop_s."""
    span = (times >= start_s) & (times <= stop_s)
    error_db = np.abs(20 * np.log10(amplitude[span] / final))
    outside = np.flatnonzero(error_db > SETTLED_DB)
    if outside.size and outside[-1] == error_db.size - 1:
        raise StepError(f"the output is still {error_db[-1]:.3f} dB from its settled level at {stop_s:.4e} s")
    return float(times[span][outside[-1]] - start_s) if outside.size else 0.0


def largest_moves(times, phasors, start_s, stop_s, reference):
    """Largest amplitude (dB) and phase (degrees) departure of a sliding phasor from reference over a span."""
    ratio = phasors[(times >= start_s) & (times <= stop_s)] / reference
    return float(np.max(np.abs(20 * np.log10(np.abs(ratio))))), float(np.max(np.abs(np.degrees(np.angle(ratio)))))


# rails and supplies

def rail_delay_s(waveforms, f0, edge, stop_s, vddpa, vddpa_lo):
    """From the launching clock edge to the last crossing, before stop_s, of the midpoint of the two
    levels by the branch rail's one-cycle average, which the rail's ripple and its float while both
    switches are open can cross early."""
    middle = 0.5 * (vddpa + vddpa_lo)
    times, average = cycle_mean(waveforms, f0, rail(edge.branch))
    span = (times > edge.clock_s) & (times <= stop_s)
    found = crossings(times[span], average[span], middle, rising=not edge.to_low)
    if found.size == 0:
        raise StepError(f"{waveforms.path}: rail {edge.branch} never crosses {middle:.3f} V after its select edge at {edge.select_s:.4e} s")
    return float(found[-1] - edge.clock_s)


def conducting(source, gate, threshold):
    return source - gate > np.abs(threshold)


def shoot_through_c(waveforms, branch, start_s, stop_s, supplies):
    """Charge through both switches of a branch while both have their gates beyond threshold."""
    time = waveforms.time
    span = (time >= start_s) & (time <= stop_s)
    column = lambda name: waveforms.column(name)[span]
    rail_v = column(rail(branch))
    hi_on = conducting(np.maximum(column(supplies["vddpa"]), rail_v), column(switch(branch, "hi", "gate")),
                       column(switch(branch, "hi", "vth")))
    lo_on = conducting(np.maximum(column(supplies["vddpa_lo"]), rail_v), column(switch(branch, "lo", "gate")),
                       column(switch(branch, "lo", "vth")))
    both = np.minimum(np.abs(column(switch(branch, "hi", "id"))), np.abs(column(switch(branch, "lo", "id"))))
    return float(np.sum(both * (hi_on & lo_on)) * waveforms.step)


def returned_charge_c(waveforms, branch, start_s, stop_s):
    """Charge that the rail returns into vddpa_lo through s_lo's channel, against its normal direction."""
    time = waveforms.time
    span = (time >= start_s) & (time <= stop_s)
    current = waveforms.column(switch(branch, "lo", "id"))[span]
    return float(np.sum(np.maximum(-current, 0.0)) * waveforms.step)


def cycle_mean(waveforms, f0, name, reference=None):
    """One-cycle moving average of a node, less a reference node if given, at the cycles' middles."""
    return cycle_average(waveforms, f0, waveforms.column(name) - (waveforms.column(reference) if reference else 0.0))


def supply_moves(waveforms, f0, name, start_s, stop_s, ground=None):
    """Largest fall and rise of a supply's cycle average over a span, against its value at start_s."""
    times, average = cycle_mean(waveforms, f0, name, ground)
    before = average[times <= start_s]
    if before.size == 0:
        raise StepError(f"{waveforms.path}: no whole cycle of {name} before {start_s:.4e} s")
    span = average[(times >= start_s) & (times <= stop_s)]
    return float(before[-1] - np.min(span)) / before[-1], float(np.max(span) - before[-1]) / before[-1]


def span_efficiency(waveforms, f0, start_s, cycles):
    """Output power and drain efficiency over whole cycles from start_s, from vddpa and vddpa_lo together."""
    first = on_grid(waveforms, start_s) + waveforms.step
    window = spectrum.between(waveforms, f0, first, first + cycles / f0)
    output = power(window)
    supply = sum(spectrum.supply_power(window, *SUPPLIES[name]) for name in ("vddpa", "vddpa_lo"))
    return output, spectrum.drain_efficiency(output, supply)


# figures

def figures(waveforms, f0, measure_cycles, vddpa, vddpa_lo, switched=("a", "b"), die=False):
    """Figures of one run whose switched branches go to vddpa_lo and back, with the settled levels
    measured over measure_cycles before each launching clock edge and at the run's end."""
    edges = {branch: one_step(select_edges(waveforms, branch), waveforms.path) for branch in switched}
    down = [edges[branch][0] for branch in switched]
    up = [edges[branch][1] for branch in switched]
    down_clock, up_clock = min(edge.clock_s for edge in down), min(edge.clock_s for edge in up)

    high = steady_window(waveforms, f0, down_clock, measure_cycles)
    low = steady_window(waveforms, f0, up_clock, measure_cycles)
    final = steady_window(waveforms, f0, waveforms.time[-1], measure_cycles)
    spans = {"lo": (down_clock, low.time[0]), "hi": (up_clock, final.time[0])}
    settled = {"lo": low, "hi": final}
    times, phasors = sliding_phasor(waveforms, f0)
    supplies = DIE_SUPPLIES if die else {name: node for name, (node, _) in SUPPLIES.items()}

    values = {
        "lo_rel_db": 10 * math.log10(power(low) / power(high)),
        "back_rel_db": 10 * math.log10(power(final) / power(high)),
        "phase_step_deg": spectrum.wrap_deg(spectrum.phase_deg(spectrum.phasor(low, OUT)) - spectrum.phase_deg(spectrum.phasor(high, OUT))),
    }
    for direction, group in (("lo", down), ("hi", up)):
        start, stop = spans[direction]
        level = math.sqrt(2 * LOAD_OHM * power(settled[direction]))
        select_s = min(edge.select_s for edge in group)
        values[f"settle_{direction}_ns"] = settling_s(times, np.abs(phasors), select_s, stop, level) / 1e-9
        values[f"rail_delay_{direction}_ns"] = max(rail_delay_s(waveforms, f0, edge, stop, vddpa, vddpa_lo) for edge in group) / 1e-9
        output, efficiency = span_efficiency(waveforms, f0, min(edge.clock_s for edge in group), TRANSITION_CYCLES)
        values[f"pout_step_{direction}_dbm"] = spectrum.dbm(output)
        values[f"first_clock_{direction}_db"] = 10 * math.log10(output / power(settled[direction]))
        values[f"de_step_{direction}_pct"] = 100 * efficiency
    values["returned_charge_pc"] = max(returned_charge_c(waveforms, branch, *spans["lo"]) for branch in switched) / 1e-12
    values["shoot_through_pc"] = max(shoot_through_c(waveforms, branch, *spans[direction], supplies)
                                     for branch in switched for direction in spans) / 1e-12
    # on the die each supply is taken against the die's own vss
    ground = DIE_VSS if die else None
    for name, node in supplies.items():
        moves = [supply_moves(waveforms, f0, node, *spans[direction], ground) for direction in spans]
        values[f"{name}_dip_pct"] = 100 * max(fall for fall, _ in moves)
        values[f"{name}_bump_pct"] = 100 * max(rise for _, rise in moves)

    # a branch left on its rail is pulled only through the combiner and the shared supplies
    for branch in sorted(set(OUTPUTS) - set(switched)):
        other_times, other = sliding_phasor(waveforms, f0, OUTPUTS[branch])
        reference = spectrum.phasor(high, OUTPUTS[branch])
        moves = [largest_moves(other_times, other, *spans[direction], reference) for direction in spans]
        values["other_move_db"] = max(amplitude for amplitude, _ in moves)
        values["other_move_deg"] = max(phase for _, phase in moves)
    return values


def run_figures(folder, switched, die):
    folder = Path(folder)
    post.check_no_fallback(folder)
    plan = post.read_run_plan(folder)
    supplies = post.params_of((folder / "run.sp").read_text(), ("vddpa", "vddpa_lo"))
    missing = [name for name in ("vddpa", "vddpa_lo") if name not in supplies]
    if missing:
        raise StepError(f"{folder / 'run.sp'}: no .param {', '.join(missing)}")
    waveforms = spectrum.load(folder / WAVEFORMS)
    return post.finite(figures(waveforms, plan["f0"], round(plan["measure_cycles"]), supplies["vddpa"],
                               supplies["vddpa_lo"], switched, die))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m babrix.step", description="Figures of a rail step run in $SIGNOFF_DIR.")
    parser.add_argument("--switched", default="ab", choices=("ab", "a", "b"), help="the branches whose selects the run moves")
    parser.add_argument("--die", action="store_true", help="read the supplies on the die, behind the package")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("step: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        values = run_figures(folder, tuple(args.switched), args.die)
    except (StepError, post.RunError, spectrum.SpectrumError) as error:
        print(f"step: {error}", file=sys.stderr)
        return 1
    post.print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
