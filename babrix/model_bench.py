import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from babrix import model, modulation, noise, post, simulate, spectrum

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


def build(header, netlist, folder, plan, vddpa):
    f0 = plan["f0"]
    measured = round(plan["measure_cycles"])

    log = simulate.run(BENCHES / "net.sp", folder / "net", header, netlist)
    simulate.figures(log, ["harmonics"], "net")
    network = model.read_network(folder / "net" / "net.txt", f0)

    log = simulate.run(BENCHES / "core.sp", folder / "core", header, netlist)
    switch = simulate.figures(log, SWITCH_FIGURES, "core")

    log = simulate.run(BENCHES / "drains.sp", folder / "drains", header, netlist)
    simulate.figures(log, ["samples"], "drains")
    branch_a, branch_b, open_window = model.read_branches(folder / "drains", f0, measured, switch, network.harmonics)
    amplifier = model.Amplifier(network, branch_a, branch_b, model.switching_power(open_window, vddpa))
    return amplifier, open_window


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


def figures(environment=os.environ):
    header, netlist, folder = simulate.corner_inputs(environment)
    plan = post.run_plan(post.read_plan(), environment)
    try:
        vddpa = float(environment["SIGNOFF_VDDPA"])
    except (KeyError, ValueError):
        raise model.ModelError("SIGNOFF_VDDPA is missing or not a number") from None
    phi_c = plan["phi_c"]

    amplifier, open_window = build(header, netlist, folder, plan, vddpa)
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
    (folder / "model.json").write_text(json.dumps(record))
    return values


def main():
    try:
        values = figures()
    except (model.ModelError, simulate.SimulationError, post.RunError, spectrum.SpectrumError,
            modulation.ModulationError, noise.NoiseError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    post.print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
