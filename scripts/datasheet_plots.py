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
        for phi in post.bench_phis(bench, plan["phi_c"]):
            window = post.measure_window(folder, phi, plan)
            output = spectrum.phasor(window, post.OUT)
            sources = spectrum.phasor(window, "v(src_a)") * spectrum.phasor(window, "v(src_b)")
            middle = np.sqrt(sources / abs(sources))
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
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("AM-PM; lines: model, dots: transistors with the extracted core", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def qam_spectrum(spec, path):
    record = model_record(spec, "tt")
    output, _ = output_and_phase(record)
    chain = modulation.chain(np.array(record["phi_deg"]), output)
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for signal, label in ((chain.reference, "ideal"), (chain.plain, "without predistortion"), (chain.predistorted, "with predistortion")):
        frequency, density = modulation.power_spectrum(signal)
        level = density / np.max(density)
        axis.plot(frequency / 1e6, 10 * np.log10(np.maximum(level, 1e-12)), linewidth=0.8, label=label)
    for side in (-1, 1):
        centre = side * modulation.CHANNEL_SPACING
        axis.axvspan((centre - modulation.CHANNEL_BANDWIDTH / 2) / 1e6, (centre + modulation.CHANNEL_BANDWIDTH / 2) / 1e6, color="grey", alpha=0.1)
    axis.set_xlim(-20, 20)
    axis.set_ylim(-90, 5)
    axis.set_xlabel("offset from the carrier (MHz)")
    axis.set_ylabel("power density (dB, peak 0)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("16-QAM, 5 Msym/s, model at tt; shaded: adjacent channels", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=Path, default=Path("build/signoff/babrix/spec"))
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    arguments = parser.parse_args(argv)
    plan = post.read_plan()
    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        power_and_efficiency(arguments.spec, plan, arguments.out / "power_efficiency.png")
        am_pm(arguments.spec, plan, arguments.out / "am_pm.png")
        qam_spectrum(arguments.spec, arguments.out / "qam_spectrum.png")
    except (post.RunError, spectrum.SpectrumError, modulation.ModulationError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
