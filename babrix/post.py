import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from babrix import probes, spectrum

PLAN = Path(__file__).resolve().parent.parent / "benches" / "plan.spice"

LOAD_OHM = 50.0
SETTLING_CYCLES = 5
SETTLING_DB = 0.05
SETTLING_PS = 0.1
ORDER_DEG = 1.0
SWEEP_OFFSETS_DEG = (-20, -15, -10, -5, 0, 5, 10, 15, 20)
HARMONICS = (2, 3, 5)

# ngspice prints these when its operating point fails and it ramps the sources instead
FALLBACK_MARKS = ("Transient op started", "Transient op finished", "Transient op failed")

# vectors
OUT = "v(out)"
IN_A, IN_B = "v(in_a)", "v(in_b)"
SOURCE_A, SOURCE_B = "i(vina)", "i(vinb)"
VDDPA, VDDPA_SOURCE = "v(vddpa)", "i(vpa)"
VDDPA_LO, VDDPA_LO_SOURCE = "v(vddpa_lo)", "i(vlo)"
VDD, VDD_SOURCE = "v(vdd)", "i(vsup)"
CORE_A, CORE_B = "v(xdut.out_a)", "v(xdut.out_b)"
RAIL_A, RAIL_B = "v(xdut.rail_a)", "v(xdut.rail_b)"
GATES_N = ("v(xdut.xcore.ng_a)", "v(xdut.xcore.ng_b)")
GATES_P = ("v(xdut.xcore.pg_a)", "v(xdut.xcore.pg_b)")

# the package benches save the rails behind the bond wires, where the devices sit
DIE_VSS = "v(die_vss)"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class RunError(Exception):
    pass


# timing plan

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise RunError(f"{text!r} is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def params_of(text, names=None):
    """The .param values of a deck's text, of the given names only if names is given; the last wins."""
    params = {}
    for line in text.splitlines():
        if re.match(r"\s*\.param\s", line, re.I):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                if names is None or name.lower() in names:
                    params[name.lower()] = spice_number(value)
    return params


def read_params(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RunError(f"{path}: can't read ({error.strerror})") from None
    return params_of(text)


PLAN_NAMES = ("f0", "settle_cycles", "measure_cycles", "phi_c")


def read_plan(path=PLAN):
    plan = read_params(path)
    missing = [name for name in PLAN_NAMES if name not in plan]
    if missing:
        raise RunError(f"{path}: no .param {', '.join(missing)}")
    return plan


def read_run_plan(folder):
    """The timing plan as a run simulated it, from the deck that signoff wrote into its folder.

    The deck holds the shared plan, then any plan of the bench's own (the null and package benches
    settle longer) and the parameters set with --at, and the last .param of a name wins.
    """
    path = Path(folder) / "run.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise RunError(f"{path}: can't read ({error.strerror}), so the run's timing plan is unknown") from None
    plan = params_of(text, PLAN_NAMES)
    missing = [name for name in PLAN_NAMES if name not in plan]
    if missing:
        raise RunError(f"{path}: no .param {', '.join(missing)}")
    return plan


def run_plan(plan, environment):
    """The plan as the run used it: signoff passes a parameter set with --at to the deck and as SIGNOFF_NAME to this script."""
    changed = {name: spice_number(environment[f"SIGNOFF_{name.upper()}"]) for name in plan if f"SIGNOFF_{name.upper()}" in environment}
    return {**plan, **changed}


def bench_phis(bench, phi_c):
    phis = {
        "peak": [90.0],
        "phic": [phi_c],
        "null": [0.0, 90.0],
        "skew": [0.0],
        "am": [45.0, 90.0],
        "law": [60.0, 70.0, 80.0, 90.0],
        "sweep": [phi_c + offset for offset in SWEEP_OFFSETS_DEG],
    }
    if bench not in phis:
        raise RunError(f"no bench {bench!r} (one of {', '.join(phis)})")
    return phis[bench]


def waveform_file(phi, prefix=""):
    return f"{prefix}phi_{phi:07.3f}.txt"


# checks of one run

def settling_db(early_power, late_power):
    return 10 * math.log10(late_power / early_power)


def is_settled(early_power, late_power):
    return abs(settling_db(early_power, late_power)) <= SETTLING_DB


def order_error_deg(phase_a_deg, phi):
    """How far in_a's lead over in_b is from 2 phi."""
    return spectrum.wrap_deg(phase_a_deg - 2 * phi)


def is_in_order(phase_a_deg, phi):
    return abs(order_error_deg(phase_a_deg, phi)) <= ORDER_DEG


def used_fallback(log_text):
    return any(mark in log_text for mark in FALLBACK_MARKS)


def check_operating_point(folder):
    op = folder / "op.txt"
    if not op.is_file() or op.stat().st_size == 0:
        raise RunError(f"{op} is missing or empty, so the operating point did not converge")
    check_no_fallback(folder)


def check_no_fallback(folder):
    log = folder / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise RunError(f"{log}: can't read ({error.strerror}), so the operating point can't be checked") from None
    if used_fallback(text):
        raise RunError(f"{log}: the operating point converged only by ngspice's transient fallback")


def last_two_windows(waveforms, f0, stop):
    early = spectrum.between(waveforms, f0, stop - 2 * SETTLING_CYCLES / f0, stop - SETTLING_CYCLES / f0)
    late = spectrum.whole_cycles(waveforms, f0, stop, SETTLING_CYCLES)
    return early, late


def measure_window(folder, phi, plan, settled_load=True, prefix=""):
    """The last measure_cycles whole cycles; unless the load's settling is waived, its fundamental
    must agree within SETTLING_DB over the last two windows."""
    f0 = plan["f0"]
    stop = (plan["settle_cycles"] + plan["measure_cycles"]) / f0
    path = folder / waveform_file(phi, prefix)
    if not path.is_file():
        raise RunError(f"{path} is missing, so phi {phi:g} deg was not run")
    waveforms = spectrum.load(path)

    if settled_load:
        early, late = last_two_windows(waveforms, f0, stop)
        early_power = spectrum.fundamental(early, OUT, LOAD_OHM).power
        late_power = spectrum.fundamental(late, OUT, LOAD_OHM).power
        if not is_settled(early_power, late_power):
            change = settling_db(early_power, late_power)
            raise RunError(f"{path}: the load fundamental moves by {change:+.3f} dB between the last two {SETTLING_CYCLES}-cycle windows")

    window = spectrum.whole_cycles(waveforms, f0, stop, round(plan["measure_cycles"]))
    lead = spectrum.relative_phase_deg(window, IN_A, IN_B)
    if not is_in_order(lead, phi):
        raise RunError(f"{path}: in_a leads in_b by {lead:.2f} deg, not 2 phi ({2 * phi:.2f} deg)")
    return window


# figures

def load_power(window):
    return spectrum.fundamental(window, OUT, LOAD_OHM).power


def output_supply_power(window):
    """Power into the output stage from vddpa and vddpa_lo, whichever rail each branch is on."""
    return spectrum.supply_power(window, VDDPA, VDDPA_SOURCE) + spectrum.supply_power(window, VDDPA_LO, VDDPA_LO_SOURCE)


def output_efficiency(window):
    return spectrum.drain_efficiency(load_power(window), output_supply_power(window))


def total_supply_power(window):
    return spectrum.supply_power(window, VDD, VDD_SOURCE) + output_supply_power(window)


def input_power(window, pin, source):
    """Real power into a pin, from a source whose positive node feeds the pin's 50 ohm resistor."""
    return -float(np.mean(window.samples(pin) * window.samples(source)))


def power_added_efficiency(output, drive, supply):
    return (output - drive) / supply


def output_ground(window):
    """The output stage's vss: the die's own where the bench saved it, else the bench's ground."""
    if DIE_VSS in window.waveforms.columns:
        return window.samples(DIE_VSS)
    return 0.0


def output_devices(window, nodes=(), gates=True):
    """Each output switch as (pull-up, drain, source, gate) samples, the gate None unless asked for.

    Where the netlist names the devices' own nodes (nodes, from babrix.probes) they are read there, so
    that the straps between the devices and the ports don't hide their voltages. Otherwise the devices
    sit on the ports: both of a branch's drains on its output, the pmos sources on the branch's rail
    and the nmos sources on vss.
    """
    if nodes:
        missing = [probes.vector(node) for node in nodes if probes.vector(node) not in window.waveforms.columns]
        if missing:
            raise RunError(f"{window.waveforms.path}: the netlist has device nodes that the run did not save, such as {missing[0]}")
        terminal = lambda switch, name: window.samples(probes.vector(f"{switch}_{name}"))
        return [(switch.startswith("pull_up"), terminal(switch, "output"), terminal(switch, "supply"),
                 terminal(switch, "gate") if gates else None) for switch in probes.SWITCHES]
    vss = output_ground(window)
    gate = lambda name: window.samples(name) if gates else None
    devices = []
    for drain, rail, gate_p, gate_n in ((CORE_A, RAIL_A, GATES_P[0], GATES_N[0]), (CORE_B, RAIL_B, GATES_P[1], GATES_N[1])):
        devices.append((True, window.samples(drain), window.samples(rail), gate(gate_p)))
        devices.append((False, window.samples(drain), vss, gate(gate_n)))
    return devices


def peak_device_voltages(window, nodes=()):
    devices = output_devices(window, nodes)
    drain_source = max(np.max(np.abs(drain - source)) for _, drain, source, _ in devices)
    gate_source = max(np.max(np.abs(gate - source)) for _, _, source, gate in devices)
    return drain_source, gate_source


def rail_excursion(window, nodes=()):
    """Largest swing of an output drain above its pull-up's source or below its pull-down's, never below 0."""
    beyond = [np.max(drain - source) if pull_up else np.max(source - drain)
              for pull_up, drain, source, _ in output_devices(window, nodes, gates=False)]
    return max(0.0, *beyond)


def harmonics_dbc(window, orders=HARMONICS):
    """Harmonics of the load voltage relative to its fundamental, {order: dBc}."""
    load = spectrum.spectrum(window, OUT, LOAD_OHM, highest=max(orders))
    return {order: relative_db(load.harmonics[order], load.fundamental.power) for order in orders}


def relative_db(power, reference):
    if power <= 0 or reference <= 0:
        raise RunError(f"a power of {min(power, reference):.6g} W has no level in dB")
    return 10 * math.log10(power / reference)


def null_ratio_db(power_90, power_0):
    return relative_db(power_90, power_0)


def ideal_law_db(phi):
    return 10 * math.log10(math.sin(math.radians(phi)) ** 2)


def law_error_db(powers):
    """Largest distance of {phi: power} from sin^2 phi, both relative to phi = 90 deg."""
    peak = powers[90.0]
    return max(abs(relative_db(power, peak) - ideal_law_db(phi)) for phi, power in powers.items())


def peak_offset_deg(efficiencies, phi_c):
    """Distance of the largest of {phi: efficiency} from phi_c; a tie counts at its farthest point."""
    best = max(efficiencies.values())
    return max(abs(phi - phi_c) for phi, efficiency in efficiencies.items() if efficiency == best)


def skew_s(phase_a_deg, phase_b_deg, f0):
    """Time by which branch A lags branch B, from their fundamental phases."""
    return spectrum.wrap_deg(phase_b_deg - phase_a_deg) / (360 * f0)


def percent(ratio):
    return 100 * ratio


# benches

def stress_figures(window, nodes):
    """Drain excursion beyond the rails and harmonics at the antenna port, printed at peak and phi_c."""
    values = {"excursion_v": rail_excursion(window, nodes)}
    values.update({f"h{order}_dbc": level for order, level in harmonics_dbc(window).items()})
    return values


def peak_figures(windows, plan, nodes):
    window = windows[90.0]
    output = load_power(window)
    supply = total_supply_power(window)
    drive = input_power(window, IN_A, SOURCE_A) + input_power(window, IN_B, SOURCE_B)
    drain_source, gate_source = peak_device_voltages(window, nodes)
    return {
        "pout_dbm": spectrum.dbm(output),
        "de_pct": percent(output_efficiency(window)),
        "ptot_mw": supply / 1e-3,
        "pae_pct": percent(power_added_efficiency(output, drive, supply)),
        "vds_max_v": drain_source,
        "vgs_max_v": gate_source,
        **stress_figures(window, nodes),
    }


def phic_figures(windows, plan, nodes):
    window = windows[plan["phi_c"]]
    return {
        "de_pct": percent(output_efficiency(window)),
        "pout_dbm": spectrum.dbm(load_power(window)),
        **stress_figures(window, nodes),
    }


def null_figures(windows, plan, nodes):
    null = windows[0.0]
    return {
        "ratio_db": null_ratio_db(load_power(windows[90.0]), load_power(null)),
        "skew_ps": branch_skew_ps(null, plan["f0"]),
    }


def branch_skew_ps(window, f0):
    phase_a = spectrum.fundamental(window, CORE_A, LOAD_OHM).phase_deg
    phase_b = spectrum.fundamental(window, CORE_B, LOAD_OHM).phase_deg
    return skew_s(phase_a, phase_b, f0) / 1e-12


def skew_figures(windows, plan, nodes):
    """A to B skew at phi = 0, settled when the last two windows agree within SETTLING_PS."""
    window = windows[0.0]
    stop = (plan["settle_cycles"] + plan["measure_cycles"]) / plan["f0"]
    early, late = last_two_windows(window.waveforms, plan["f0"], stop)
    change = branch_skew_ps(late, plan["f0"]) - branch_skew_ps(early, plan["f0"])
    if abs(change) > SETTLING_PS:
        raise RunError(f"the A to B skew moves by {change:+.3f} ps between the last two {SETTLING_CYCLES}-cycle windows")
    return {"skew_ps": branch_skew_ps(window, plan["f0"]), "skew_change_ps": change}


def am_figures(windows, plan, nodes):
    return {"p45_rel_db": relative_db(load_power(windows[45.0]), load_power(windows[90.0]))}


def law_figures(windows, plan, nodes):
    return {"error_db": law_error_db({phi: load_power(window) for phi, window in windows.items()})}


def sweep_figures(windows, plan, nodes):
    efficiencies = {phi: output_efficiency(window) for phi, window in windows.items()}
    return {
        "de_peak_offset_deg": peak_offset_deg(efficiencies, plan["phi_c"]),
        "de_min_pct": percent(min(efficiencies.values())),
        "de_max_pct": percent(max(efficiencies.values())),
    }


# level combinations of the supply switching mode, (level_a, level_b) with 1 for vddpa_lo
LEVELS = {"lolo": (1, 1), "hilo": (0, 1), "lohi": (1, 0)}


def levels_prefix(level_a, level_b):
    return f"levels_{level_a}{level_b}_"


def levels_figures(folder, plan):
    """Output power and drain efficiency at phi = 90 degrees and phi_c for each level combination."""
    values = {}
    for name, (level_a, level_b) in LEVELS.items():
        for label, phi in (("90", 90.0), ("phic", plan["phi_c"])):
            window = measure_window(folder, phi, plan, prefix=levels_prefix(level_a, level_b))
            values[f"pout_{label}_{name}_dbm"] = spectrum.dbm(load_power(window))
            values[f"de_{label}_{name}_pct"] = percent(output_efficiency(window))
    return values


FIGURES = {
    "peak": peak_figures,
    "phic": phic_figures,
    "null": null_figures,
    "skew": skew_figures,
    "am": am_figures,
    "law": law_figures,
    "sweep": sweep_figures,
}


# the levels bench reads one run a combination and phi, not one a phi
BENCHES = (*FIGURES, "levels")


def figures(bench, folder, plan, nodes=()):
    check_operating_point(folder)
    if bench == "levels":
        return finite(levels_figures(folder, plan))
    phis = bench_phis(bench, plan["phi_c"])
    # the skew bench checks that the skew has settled, not the nulled load
    windows = {phi: measure_window(folder, phi, plan, settled_load=bench != "skew") for phi in phis}
    return finite(FIGURES[bench](windows, plan, nodes))


def finite(values):
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise RunError(f"{', '.join(bad)} came out non-finite")
    return values


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m babrix.post", description="Figures of a whole-amplifier run in $SIGNOFF_DIR.")
    parser.add_argument("bench", help=f"one of {', '.join(BENCHES)}")
    parser.add_argument("--core", type=Path, help="the core netlist that the run simulated, for the output devices' own nodes")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        if args.bench not in BENCHES:
            raise RunError(f"no bench {args.bench!r} (one of {', '.join(BENCHES)})")
        nodes = probes.read_nodes(args.core) if args.core else ()
        values = figures(args.bench, Path(folder), read_run_plan(folder), nodes)
    except (RunError, spectrum.SpectrumError, probes.ProbeError) as error:
        print(f"post {args.bench}: {error}", file=sys.stderr)
        return 1
    print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
