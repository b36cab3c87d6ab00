import argparse
import dataclasses
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from babrix import amo, model, modulation, noise, post, simulate, spectrum

BENCHES = simulate.ROOT / "benches"
PHIS_DEG = np.linspace(0.0, 90.0, 181)

# the seeds of signoff's mismatch samples of the null row
MISMATCH_SEEDS = range(1, 21)

SWITCH_FIGURES = ("r_up_a_ohm", "r_up_b_ohm", "r_down_a_ohm", "r_down_b_ohm", "c_drain_a_pf", "c_drain_b_pf")


def mismatch_header(header, seed, path):
    """The corner's header with the kit's mismatch switched on and the sample's seed."""
    text = Path(header).read_text()
    text, switched = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M)
    text, seeded = re.subn(r"^\.option seed=\d+\s*$", f".option seed={seed}", text, flags=re.M)
    if switched != 1 or seeded != 1:
        raise model.ModelError(f"{header}: no single MC_MM_SWITCH=0 and seed line to set for mismatch")
    Path(path).write_text(text)
    return Path(path)


# each branch's rail level as the core and drain decks take it, and the folders of their runs
RAILS = {"hi": "{vddpa}", "lo": "{vddpa_lo}"}
FOLDER_SUFFIX = {"hi": "", "lo": "_lo"}
LEVEL_NAMES = ("hi", "lo")

RAIL_FIGURES = ("rail_hi_ohm", "rail_lo_ohm")
CAPACITANCE_FIGURES = ("rail_hi_pf", "rail_lo_pf")


@dataclasses.dataclass(frozen=True)
class Blocks:
    network: model.Network
    rails: dict
    branches: dict
    switching: dict

    def amplifier(self, name):
        """The amplifier of one level combination, each branch on its own rail."""
        level_a, level_b = (LEVEL_NAMES[level] for level in amo.COMBINATIONS[name])
        return model.Amplifier(self.network, self.branches[level_a]["a"], self.branches[level_b]["b"],
                               self.switching[level_a]["a"] + self.switching[level_b]["b"])


def rail_switches(header, netlist, folder):
    log = simulate.run(BENCHES / "model_rail.sp", folder / "model_rail", header, netlist)
    simulate.figures(log, ["samples"], "model_rail")
    return simulate.figures(log, RAIL_FIGURES, "model_rail")


def level_branches(header, netlist, folder, plan, network, level, rail_ohm, rail_v):
    """Both branches with their rails at one level: the core's switch resistance and the open-circuit drains."""
    suffix = FOLDER_SUFFIX[level]
    log = simulate.run(BENCHES / "core.sp", folder / f"core{suffix}", header, netlist, params={"core_rail": RAILS[level]})
    switch = simulate.figures(log, SWITCH_FIGURES, f"core{suffix}")

    log = simulate.run(BENCHES / "drains.sp", folder / f"drains{suffix}", header, netlist, params={"drain_rail": RAILS[level]})
    simulate.figures(log, ["samples"], f"drains{suffix}")
    branch_a, branch_b, window = model.read_branches(folder / f"drains{suffix}", plan["f0"], round(plan["measure_cycles"]),
                                                     switch, network.harmonics, rail_ohm=rail_ohm)
    switching = {name: model.branch_switching_power(window, rail_v, name) for name in "ab"}
    return {"a": branch_a, "b": branch_b}, switching, window


def build(header, netlist, folder, plan, supplies, levels=("hi",)):
    """The network, the rail switches and the branches at each rail level; the plain amplifier has both rails on vddpa."""
    log = simulate.run(BENCHES / "net.sp", folder / "net", header, netlist)
    simulate.figures(log, ["harmonics"], "net")
    network = model.read_network(folder / "net" / "net.txt", plan["f0"])
    rails = rail_switches(header, netlist, folder)

    branches, switching, windows = {}, {}, {}
    for level in levels:
        branches[level], switching[level], windows[level] = level_branches(
            header, netlist, folder, plan, network, level, rails[f"rail_{level}_ohm"], supplies[level])
    amplifier = model.Amplifier(network, branches["hi"]["a"], branches["hi"]["b"], model.switching_power(windows["hi"], supplies["hi"]))
    return amplifier, windows["hi"], Blocks(network, rails, branches, switching)


def mismatch(header, netlist, folder, plan, nominal_window):
    """Branch imbalance of each mismatch sample, from its open-circuit drains."""
    f0 = plan["f0"]
    imbalances = {}
    for seed in MISMATCH_SEEDS:
        run = folder / f"mismatch_{seed}"
        run.mkdir(parents=True, exist_ok=True)
        sample_header = mismatch_header(header, seed, run / "header.spice")
        log = simulate.run(BENCHES / "drains.sp", run, sample_header, netlist, params={"loaded_runs": 0})
        simulate.figures(log, ["samples"], run.name)
        window = model.drain_window(run / "drains_0.txt", f0, round(plan["measure_cycles"]))
        imbalances[seed] = model.open_circuit_imbalance(window, nominal_window)
    return imbalances


def transistors_at_phic(header, netlist, folder, plan):
    """One whole-amplifier run at phi_c, measured as the phic bench measures it."""
    run = folder / "phic"
    simulate.run(BENCHES / "phic.sp", run, header, netlist, with_top=True)
    return post.figures("phic", run, plan, simulate.core_probes(netlist))


def supplies_of(environment):
    values = {}
    for level, name in (("hi", "SIGNOFF_VDDPA"), ("lo", "SIGNOFF_VDDPA_LO"), ("vdd", "SIGNOFF_VDD")):
        try:
            values[level] = float(environment[name])
        except (KeyError, ValueError):
            raise model.ModelError(f"{name} is missing or not a number") from None
    return values


def transistor_levels(header, netlist, folder, plan, nodes, phic):
    """Output power and drain efficiency of the four combinations on transistors at 90 degrees and phi_c:
    amo_levels for the three with a rail on vddpa_lo, the peak bench and the phi_c run for hi/hi."""
    run = folder / "amo_levels"
    simulate.run(BENCHES / "amo_levels.sp", run, header, netlist, with_top=True)
    levels = post.figures("levels", run, plan)
    run = folder / "peak"
    simulate.run(BENCHES / "peak.sp", run, header, netlist, with_top=True)
    peak = post.figures("peak", run, plan, nodes)
    measured = {("hihi", "90"): (peak["pout_dbm"], peak["de_pct"]), ("hihi", "phic"): (phic["pout_dbm"], phic["de_pct"])}
    for name in post.LEVELS:
        for label in ("90", "phic"):
            measured[(name, label)] = (levels[f"pout_{label}_{name}_dbm"], levels[f"de_{label}_{name}_pct"])
    return measured


def level_figures(blocks, measured, phi_c):
    """The model's output power and drain efficiency at each combination beside the transistors', and the
    worst difference in output power."""
    values = {}
    errors = []
    for name in amo.COMBINATIONS:
        amplifier = blocks.amplifier(name)
        for label, phi in (("90", 90.0), ("phic", phi_c)):
            point = amplifier.operate(phi)
            pout, de = measured[(name, label)]
            values[f"pout_{label}_{name}_model_dbm"] = spectrum.dbm(point.load_w)
            values[f"pout_{label}_{name}_transistor_dbm"] = pout
            values[f"de_{label}_{name}_model_pct"] = 100 * point.drain_efficiency
            values[f"de_{label}_{name}_transistor_pct"] = de
            errors.append(abs(spectrum.dbm(point.load_w) - pout))
    values["levels_error_db"] = max(errors)
    return values


@dataclasses.dataclass(frozen=True)
class ModeParts:
    combinations: dict
    steps: dict
    energies: dict
    capacitance: dict


def mode_parts(header, netlist, folder, blocks, supplies, hihi_points):
    """The four combinations' tables, and the rails' moves and charge from their blocks."""
    log = simulate.run(BENCHES / "rail.sp", folder / "rail", header, netlist)
    capacitance = simulate.figures(log, CAPACITANCE_FIGURES, "rail")
    run = folder / "model_rail"
    timing = post.params_of((run / "run.sp").read_text(), ("rail_t_lo", "rail_t_hi", "rail_stop"))
    if len(timing) != 3:
        raise model.ModelError(f"{run / 'run.sp'}: no rail_t_lo, rail_t_hi and rail_stop")
    waveforms = spectrum.load(run / "rail_step.txt")
    steps = {"lo": amo.rail_step(waveforms, timing["rail_t_lo"], timing["rail_t_hi"], supplies["vdd"]),
             "hi": amo.rail_step(waveforms, timing["rail_t_hi"], timing["rail_stop"], supplies["vdd"])}
    energies = {level: amo.transition_energy(steps[level], capacitance[f"rail_{level}_pf"] * 1e-12, supplies["hi"], supplies["lo"], supplies["vdd"])
                for level in steps}

    combinations = {}
    for name in amo.COMBINATIONS:
        points = hihi_points if name == "hihi" else [blocks.amplifier(name).operate(phi) for phi in PHIS_DEG]
        combinations[name] = amo.combination(name, PHIS_DEG, [point.fundamental for point in points], [point.supply_w for point in points])
    return ModeParts(combinations, steps, energies, capacitance)


def mode(header, netlist, folder, blocks, supplies, hihi_points):
    """The 16-QAM signal through the supply switching mode."""
    parts = mode_parts(header, netlist, folder, blocks, supplies, hihi_points)
    steps, energies, capacitance = parts.steps, parts.energies, parts.capacitance
    result = amo.run(parts.combinations, steps, energies, supplies["lo"] / supplies["hi"])
    values = {
        **amo.figures(result),
        "rail_hi_ohm": blocks.rails["rail_hi_ohm"],
        "rail_lo_ohm": blocks.rails["rail_lo_ohm"],
        "rail_hi_pf": capacitance["rail_hi_pf"],
        "rail_lo_pf": capacitance["rail_lo_pf"],
        "gate_charge_lo_pc": steps["lo"].gate_charge_c / 1e-12,
        "gate_charge_hi_pc": steps["hi"].gate_charge_c / 1e-12,
        "transition_lo_pj": energies["lo"] / 1e-12,
        "transition_hi_pj": energies["hi"] / 1e-12,
        "rail_step_delay_lo_ns": steps["lo"].delay_s / 1e-9,
        "rail_step_delay_hi_ns": steps["hi"].delay_s / 1e-9,
    }
    return values, amo.plot_data(result, parts.combinations)


def figures(environment=os.environ, mode_corners=()):
    header, netlist, folder = simulate.corner_inputs(environment)
    plan = post.run_plan(post.read_plan(), environment)
    supplies = supplies_of(environment)
    with_mode = environment.get("SIGNOFF_CORNER", "") in mode_corners
    phi_c = plan["phi_c"]

    amplifier, open_window, blocks = build(header, netlist, folder, plan, supplies, LEVEL_NAMES if with_mode else ("hi",))
    imbalances = mismatch(header, netlist, folder, plan, open_window)
    noise_log = simulate.run(BENCHES / "noise.sp", folder / "noise", header, netlist)
    noise_figures = noise.estimate(simulate.figures(noise_log, noise.PRINTED, "noise"), plan["f0"], phi_c)
    transistors = transistors_at_phic(header, netlist, folder, plan)

    # model against transistors at phi_c
    phic = amplifier.operate(phi_c)
    peak = amplifier.operate(90.0)
    pout_phic = spectrum.dbm(phic.load_w)

    # AM-AM and AM-PM, nominal and with the worst mismatch sample's imbalance
    nulls = {seed: model.null_db(amplifier, imbalance) for seed, imbalance in imbalances.items()}
    worst_seed = min(nulls, key=nulls.get)
    worst = imbalances[worst_seed]
    points = [amplifier.operate(phi) for phi in PHIS_DEG]
    table = np.array([point.fundamental for point in points])
    table_imbalance = amplifier.table(PHIS_DEG, worst)
    am_pm = np.degrees(np.angle(table / table[-1]))

    linearity = modulation.linearity(PHIS_DEG, table)
    linearity_imbalance = modulation.linearity(PHIS_DEG, table_imbalance, lut_gain=table)

    values = {
        "pout_phic_dbm": pout_phic,
        "pout_phic_transistor_dbm": transistors["pout_dbm"],
        "pout_phic_error_db": abs(pout_phic - transistors["pout_dbm"]),
        "de_phic_pct": 100 * phic.drain_efficiency,
        "de_phic_transistor_pct": transistors["de_pct"],
        "pout_90_dbm": spectrum.dbm(peak.load_w),
        "de_90_pct": 100 * peak.drain_efficiency,
        "null_db": model.null_db(amplifier),
        "am_pm_phic_deg": float(np.interp(phi_c, PHIS_DEG, am_pm)),
        "am_pm_span_deg": float(np.ptp(am_pm[PHIS_DEG >= 10.0])),
        "switch_a_ohm": amplifier.branch_a.switch_ohm,
        "switch_b_ohm": amplifier.branch_b.switch_ohm,
        "switching_mw": amplifier.switching_w / 1e-3,
        "imbalance_gain_db": worst.gain_db,
        "imbalance_phase_deg": worst.phase_deg,
        "null_mismatch_db": nulls[worst_seed],
        "evm_before_pct": linearity["evm_pct_plain"],
        "evm_pct": linearity["evm_pct_predistorted"],
        "acpr_before_dbc": linearity["acpr_dbc_plain"],
        "acpr_dbc": linearity["acpr_dbc_predistorted"],
        "evm_imbalance_pct": linearity_imbalance["evm_pct_predistorted"],
        "acpr_imbalance_dbc": linearity_imbalance["acpr_dbc_predistorted"],
        "papr_db": linearity["papr_db"],
        **noise_figures,
    }
    plots = None
    if with_mode:
        measured = transistor_levels(header, netlist, folder, plan, simulate.core_probes(netlist), transistors)
        values.update(level_figures(blocks, measured, phi_c))
        mode_values, plots = mode(header, netlist, folder, blocks, supplies, points)
        values.update(mode_values)

    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise model.ModelError(f"{', '.join(bad)} came out non-finite")

    record = {
        "corner": environment.get("SIGNOFF_CORNER", ""),
        "phi_deg": PHIS_DEG.tolist(),
        "output_v": {"real": table.real.tolist(), "imag": table.imag.tolist()},
        "output_imbalance_v": {"real": table_imbalance.real.tolist(), "imag": table_imbalance.imag.tolist()},
        "drain_efficiency": [point.drain_efficiency for point in points],
        "imbalance": {"seed": worst_seed, "gain_db": worst.gain_db, "phase_deg": worst.phase_deg},
        "figures": values,
    }
    if plots is not None:
        record["amo"] = plots
    (folder / "model.json").write_text(json.dumps(record))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m babrix.model_bench", description="The model's figures at the corner of $SIGNOFF_DIR.")
    parser.add_argument("--mode-corners", default="", help="comma-separated corners at which the supply switching mode is modelled and compared")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        values = figures(mode_corners=tuple(name for name in args.mode_corners.split(",") if name))
    except (model.ModelError, simulate.SimulationError, post.RunError, spectrum.SpectrumError,
            modulation.ModulationError, noise.NoiseError, amo.AmoError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    post.print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
