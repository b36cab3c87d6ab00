#!/usr/bin/env python3
"""Draws the datasheet's curves from a signoff run of signoff/babrix.toml: the model's records and the transistor benches' waveforms."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from babrix import modulation, post, spectrum  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
SIZE = (6.4, 3.6)
DPI = 100
STAMP = "drawn by scripts/datasheet_plots.py"


def finish(figure, axis, title, path):
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title(title, fontsize=8)
    figure.text(0.99, 0.01, STAMP, fontsize=5, color="grey", ha="right")
    figure.tight_layout()
    figure.savefig(path)


def model_record(spec, corner):
    path = spec / "model" / corner / "model.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"datasheet_plots: {path}: {error}")


def transistor_points(spec, corner, plan):
    """Output power, drain efficiency and output phase at every phi that a bench ran at this corner."""
    points = {}
    for bench in ("sweep", "law", "am", "peak", "phic", "null"):
        folder = spec / bench / corner
        if not folder.is_dir():
            continue
        timing = post.read_run_plan(folder)
        for phi in post.bench_phis(bench, plan["phi_c"]):
            window = post.measure_window(folder, phi, timing)
            output = spectrum.phasor(window, post.OUT)
            # in_a leads by 2 phi, so the sources' common phase is source a's less phi
            source_a = spectrum.phasor(window, "v(src_a)")
            middle = source_a / abs(source_a) * np.exp(-1j * np.radians(phi))
            points[round(phi, 3)] = (spectrum.dbm(post.load_power(window)), 100 * post.output_efficiency(window), output / middle)
    return points


def output_and_phase(record):
    output = np.array(record["output_v"]["real"]) + 1j * np.array(record["output_v"]["imag"])
    return output, np.degrees(np.angle(output / output[-1]))


def power_and_efficiency(spec, plan, path):
    figure, (power_axis, efficiency_axis) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        record = model_record(spec, corner)
        phi = np.array(record["phi_deg"])
        output, _ = output_and_phase(record)
        power = 10 * np.log10(np.abs(output) ** 2 / (2 * post.LOAD_OHM) / 1e-3)
        power_axis.plot(phi[1:], power[1:], color=COLOURS[corner], label=f"{corner} model")
        efficiency_axis.plot(phi, 100 * np.array(record["drain_efficiency"]), color=COLOURS[corner])
        points = transistor_points(spec, corner, plan)
        measured = sorted(phi for phi in points if phi > 0)
        power_axis.plot(measured, [points[phi][0] for phi in measured], "o", color=COLOURS[corner], markersize=3)
        efficiency_axis.plot(measured, [points[phi][1] for phi in measured], "o", color=COLOURS[corner], markersize=3)
    for axis in (power_axis, efficiency_axis):
        axis.axvline(plan["phi_c"], color="grey", linewidth=0.5)
        axis.set_xlabel("phi (deg)")
        axis.set_xlim(0, 90)
        axis.grid(alpha=0.3)
    power_axis.set_ylim(-10, 20)
    power_axis.set_ylabel("output power (dBm)")
    efficiency_axis.set_ylabel("drain efficiency (%)")
    power_axis.legend(fontsize=7)
    figure.suptitle("lines: model; dots: transistors with the extracted core", fontsize=8)
    figure.text(0.99, 0.01, STAMP, fontsize=5, color="grey", ha="right")
    figure.tight_layout()
    figure.savefig(path)


def am_pm(spec, plan, path):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        record = model_record(spec, corner)
        phi = np.array(record["phi_deg"])
        _, phase = output_and_phase(record)
        axis.plot(phi[phi >= 2], phase[phi >= 2], color=COLOURS[corner], label=f"{corner} model")
        points = transistor_points(spec, corner, plan)
        if 90.0 in points:
            measured = sorted(phi for phi in points if phi >= 2)
            phases = [np.degrees(np.angle(points[phi][2] / points[90.0][2])) for phi in measured]
            axis.plot(measured, phases, "o", color=COLOURS[corner], markersize=3)
    axis.axvline(plan["phi_c"], color="grey", linewidth=0.5)
    axis.set_xlabel("phi (deg)")
    axis.set_ylabel("output phase against phi = 90 deg (deg)")
    axis.set_xlim(0, 90)
    finish(figure, axis, "AM-PM; lines: model, dots: transistors with the extracted core", path)


def finish_spectrum(figure, axis, path):
    for side in (-1, 1):
        centre = side * modulation.CHANNEL_SPACING
        axis.axvspan((centre - modulation.CHANNEL_BANDWIDTH / 2) / 1e6, (centre + modulation.CHANNEL_BANDWIDTH / 2) / 1e6, color="grey", alpha=0.1)
    axis.set_xlim(-20, 20)
    axis.set_ylim(-90, 5)
    axis.set_xlabel("offset from the carrier (MHz)")
    axis.set_ylabel("power density (dB, peak 0)")
    finish(figure, axis, "16-QAM, 5 Msym/s, model at tt; shaded: adjacent channels", path)


def qam_spectrum(spec, path):
    record = model_record(spec, "tt")
    output, _ = output_and_phase(record)
    imbalanced = np.array(record["output_imbalance_v"]["real"]) + 1j * np.array(record["output_imbalance_v"]["imag"])
    chain = modulation.chain(np.array(record["phi_deg"]), output)
    mismatch = modulation.chain(np.array(record["phi_deg"]), imbalanced, lut_gain=output)
    traces = ((chain.plain, "without predistortion"), (chain.predistorted, "with predistortion"),
              (mismatch.predistorted, "with predistortion, worst mismatch sample"))
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for signal, label in traces:
        frequency, density = modulation.power_spectrum(signal)
        level = density / np.max(density)
        axis.plot(frequency / 1e6, 10 * np.log10(np.maximum(level, 1e-12)), linewidth=0.8, label=label)
    finish_spectrum(figure, axis, path)


def mode_record(spec):
    try:
        return model_record(spec, "tt")["amo"]
    except KeyError:
        raise SystemExit(f"datasheet_plots: {spec / 'model' / 'tt' / 'model.json'} has no supply switching record")


def mode_efficiency(spec, path):
    mode = mode_record(spec)
    curve = mode["efficiency"]
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.plot(curve["pout_dbm"], curve["de_plain_pct"], color="black", label="plain outphasing")
    axis.plot(curve["pout_dbm"], curve["de_amo_pct"], color="tab:red", label="supply switching")
    axis.set_xlabel("output power (dBm)")
    axis.set_ylabel("drain efficiency (%)")
    axis.set_xlim(-5, 20)
    axis.set_ylim(0, 80)

    # the signal's amplitude, as a fraction of the hi/hi peak, put on the same power axis
    peak_dbm = max(curve["pout_dbm"])
    amplitude = np.array(mode["amplitude_pdf"]["amplitude"])
    probability = np.array(mode["amplitude_pdf"]["probability"])
    shown = amplitude > 0
    density = axis.twinx()
    density.fill_between(peak_dbm + 20 * np.log10(amplitude[shown]), probability[shown], color="tab:blue", alpha=0.2, step="mid")
    density.set_ylabel("16-QAM amplitude probability per bin", fontsize=7)
    density.set_ylim(0, 2.5 * float(np.max(probability)))
    for name in ("low", "high"):
        axis.axvline(peak_dbm + 20 * np.log10(mode["thresholds"][name]), color="grey", linewidth=0.5)
    finish(figure, axis, "model at tt; grey lines: level thresholds; shaded: the signal's amplitude", path)


def mode_combinations(spec, path):
    mode = mode_record(spec)
    figure, (gain_axis, phase_axis) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for name, colour in (("hihi", "black"), ("lolo", "tab:blue"), ("hilo", "tab:red"), ("lohi", "tab:green")):
        curve = mode["combinations"][name]
        phi = np.array(curve["phi_deg"])
        shown = phi >= 2
        label = f"A {name[:2]}, B {name[2:]}"
        gain_axis.plot(phi[shown], np.array(curve["am_am_db"])[shown], color=colour, label=label)
        phase_axis.plot(phi[shown], np.array(curve["am_pm_deg"])[shown], color=colour)
    gain_axis.set_ylabel("output against hi/hi at 90 deg (dB)")
    gain_axis.set_ylim(-30, 2)
    phase_axis.set_ylabel("output phase (deg)")
    for axis in (gain_axis, phase_axis):
        axis.set_xlabel("phi (deg)")
        axis.set_xlim(0, 90)
    finish(figure, gain_axis, "level combinations, model at tt", path)


def mode_spectrum(spec, path):
    traces = mode_record(spec)["spectrum"]
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for name, label, colour, style in (("plain_before", "plain, without predistortion", "black", ":"),
                                       ("plain_after", "plain, with predistortion", "black", "-"),
                                       ("amo_before", "supply switching, without predistortion", "tab:red", ":"),
                                       ("amo_after", "supply switching, with predistortion", "tab:red", "-")):
        frequency = np.array(traces[name]["frequency_hz"])
        density = np.array(traces[name]["density_db"])
        axis.plot(frequency / 1e6, density - np.max(density), color=colour, linestyle=style, linewidth=0.8, label=label)
    finish_spectrum(figure, axis, path)


def comparison(spec, plan):
    """Model against transistors at every phi that a bench ran, as a markdown table."""
    lines = ["| corner | phi (deg) | output power, transistors (dBm) | model (dBm) | drain efficiency, transistors (%) | model (%) | AM-PM, transistors (deg) | model (deg) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        record = model_record(spec, corner)
        phi = np.array(record["phi_deg"])
        output, phase = output_and_phase(record)
        power = 10 * np.log10(np.abs(output) ** 2 / (2 * post.LOAD_OHM) / 1e-3)
        efficiency = 100 * np.array(record["drain_efficiency"])
        points = transistor_points(spec, corner, plan)
        for angle in sorted(points):
            measured_power, measured_efficiency, measured_output = points[angle]
            am_pm = "" if 90.0 not in points or angle == 0 else f"{np.degrees(np.angle(measured_output / points[90.0][2])):.2f}"
            model_am_pm = "" if angle == 0 else f"{np.interp(angle, phi, phase):.2f}"
            lines.append(f"| {corner} | {angle:g} | {measured_power:.2f} | {np.interp(angle, phi, power):.2f} | "
                         f"{measured_efficiency:.1f} | {np.interp(angle, phi, efficiency):.1f} | {am_pm} | {model_am_pm} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=Path, default=Path("build/signoff/babrix/spec"))
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--table", action="store_true", help="print the model against the transistors, and draw nothing")
    arguments = parser.parse_args(argv)
    plan = post.read_plan()
    if arguments.table:
        try:
            print(comparison(arguments.spec, plan))
        except (post.RunError, spectrum.SpectrumError) as error:
            print(f"datasheet_plots: {error}", file=sys.stderr)
            return 1
        return 0
    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        power_and_efficiency(arguments.spec, plan, arguments.out / "power_efficiency.png")
        am_pm(arguments.spec, plan, arguments.out / "am_pm.png")
        qam_spectrum(arguments.spec, arguments.out / "qam_spectrum.png")
        mode_efficiency(arguments.spec, arguments.out / "mode_efficiency.png")
        mode_combinations(arguments.spec, arguments.out / "mode_combinations.png")
        mode_spectrum(arguments.spec, arguments.out / "mode_spectrum.png")
    except (post.RunError, spectrum.SpectrumError, modulation.ModulationError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
