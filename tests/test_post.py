import math
import re

import numpy as np
import pytest

from babrix import post, probes
from conftest import write_wrdata

PHI_C = 26.565051


def run_post(monkeypatch, capsys, folder, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main([bench])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"stray output {line!r}"
        figures[match[1]] = float(match[2])
    return status, figures, captured.err


def sin_squared_db(phi):
    return 10 * math.log10(math.sin(math.radians(phi)) ** 2)


# timing plan

def test_plan_is_read_from_the_deck_file(plan):
    assert plan["f0"] == 900e6
    assert plan["settle_cycles"] == 30
    assert plan["measure_cycles"] == 10
    assert plan["points_per_cycle"] == 256
    assert plan["phi_c"] == PHI_C


def test_plan_without_f0_fails(tmp_path):
    path = tmp_path / "plan.spice"
    path.write_text(".param settle_cycles=30 measure_cycles=10\n.param phi_c=26.565051\n")

    with pytest.raises(post.RunError, match="f0"):
        post.read_plan(path)


@pytest.mark.parametrize(("text", "value"), [("900e6", 900e6), ("900meg", 900e6), ("0.9g", 900e6), ("1.5n", 1.5e-9), ("2m", 2e-3), ("26.565051", 26.565051)])
def test_spice_number(text, value):
    assert post.spice_number(text) == pytest.approx(value, rel=1e-12)


def test_spice_expression_is_refused():
    with pytest.raises(post.RunError, match="not a number"):
        post.spice_number("{1/f0}")


def test_waveform_names():
    assert post.waveform_file(PHI_C) == "phi_026.565.txt"
    assert post.waveform_file(0.0) == "phi_000.000.txt"
    assert post.waveform_file(90.0) == "phi_090.000.txt"
    assert post.waveform_file(PHI_C - 20) == "phi_006.565.txt"


def test_plan_takes_the_run_parameters(plan):
    changed = post.run_plan(plan, {"SIGNOFF_SETTLE_CYCLES": "100.0", "SIGNOFF_VDD": "1.8", "SIGNOFF_DECOUPLING": "300p"})

    assert changed["settle_cycles"] == 100
    assert {name: value for name, value in changed.items() if name != "settle_cycles"} == {name: value for name, value in plan.items() if name != "settle_cycles"}


def test_bench_phis():
    assert post.bench_phis("null", PHI_C) == [0.0, 90.0]
    assert post.bench_phis("sweep", PHI_C) == pytest.approx([PHI_C + offset for offset in range(-20, 21, 5)])
    with pytest.raises(post.RunError, match="no bench"):
        post.bench_phis("noise", PHI_C)


# checks that take numbers

@pytest.mark.parametrize("change_db", [0.04, -0.04, 0.0])
def test_settled_run_passes(change_db):
    assert post.is_settled(1e-2, 1e-2 * 10 ** (change_db / 10))


@pytest.mark.parametrize("change_db", [0.06, -0.06, 3.0])
def test_unsettled_run_fails(change_db):
    assert not post.is_settled(1e-2, 1e-2 * 10 ** (change_db / 10))


def test_branch_order():
    assert post.is_in_order(2 * 30.0 + 0.5, 30.0)
    assert not post.is_in_order(-2 * 30.0, 30.0)
    assert not post.is_in_order(2 * 30.0 + 1.5, 30.0)
    assert post.is_in_order(-179.6, 90.0)
    assert post.order_error_deg(-2 * 30.0, 30.0) == pytest.approx(-120.0)


def test_null_ratio():
    assert post.null_ratio_db(0.1, 1e-4) == pytest.approx(30.0)
    assert post.null_ratio_db(1e-4, 0.1) == pytest.approx(-30.0)
    with pytest.raises(post.RunError):
        post.null_ratio_db(0.1, 0.0)


def test_skew_sign():
    f0 = 900e6
    lag_deg = 360 * f0 * 20e-12

    assert post.skew_s(-lag_deg, 0.0, f0) == pytest.approx(20e-12)
    assert post.skew_s(0.0, -lag_deg, f0) == pytest.approx(-20e-12)
    assert post.skew_s(179.0, -179.0, f0) == pytest.approx(2 / (360 * f0))


def law_powers(errors_db):
    return {phi: math.sin(math.radians(phi)) ** 2 * 0.06 * 10 ** (error / 10) for phi, error in errors_db.items()}


@pytest.mark.parametrize(
    "errors_db",
    [
        {60.0: 0.3, 70.0: 0.1, 80.0: -0.7, 90.0: 0.0},
        {60.0: -0.7, 70.0: 0.1, 80.0: 0.3, 90.0: 0.0},
        {90.0: 0.0, 80.0: 0.3, 70.0: 0.1, 60.0: -0.7},
        {90.0: 0.0, 80.0: -0.7, 70.0: 0.1, 60.0: 0.3},
    ],
)
def test_law_error_finds_the_worst(errors_db):
    assert post.law_error_db(law_powers(errors_db)) == pytest.approx(0.7, abs=1e-9)


def test_law_error_is_relative_to_the_peak():
    assert post.law_error_db(law_powers({60.0: 0.0, 70.0: 0.0, 80.0: 0.0, 90.0: 0.0})) == pytest.approx(0.0, abs=1e-9)
    assert post.law_error_db(law_powers({60.0: 0.0, 70.0: 0.0, 80.0: 0.0, 90.0: 0.5})) == pytest.approx(0.5, abs=1e-9)


def sweep(best_offset):
    return {PHI_C + offset: 0.5 - 1e-3 * (offset - best_offset) ** 2 for offset in range(-20, 21, 5)}


@pytest.mark.parametrize(("best_offset", "distance"), [(-15, 15), (5, 5), (0, 0), (-20, 20), (20, 20), (-100, 20), (100, 20)])
def test_peak_offset_finds_the_maximum(best_offset, distance):
    efficiencies = sweep(best_offset)

    assert post.peak_offset_deg(efficiencies, PHI_C) == pytest.approx(distance, abs=1e-9)
    assert post.peak_offset_deg(dict(reversed(efficiencies.items())), PHI_C) == pytest.approx(distance, abs=1e-9)


def test_peak_offset_tie_counts_farthest():
    efficiencies = {PHI_C - 5: 0.4, PHI_C: 0.3, PHI_C + 15: 0.4}

    assert post.peak_offset_deg(efficiencies, PHI_C) == pytest.approx(15)
    assert post.peak_offset_deg(dict(reversed(efficiencies.items())), PHI_C) == pytest.approx(15)


def test_operating_point_fallback_text():
    assert post.used_fallback("Note: Transient op started\nNote: Transient op finished successfully\n")
    assert post.used_fallback("Note: Transient op started\nError: Transient op failed, timestep too small\n")
    assert not post.used_fallback("Initial Transient Solution\n--------------------------\n")


# whole runs through the command

def test_peak_figures(tmp_path, monkeypatch, capsys, write_run):
    spikes = {"v(xdut.out_a)": 1.95, "v(xdut.out_b)": -0.2, "v(xdut.xcore.ng_a)": 1.9, "v(xdut.xcore.pg_b)": -0.15}
    write_run(tmp_path, 90.0, load_volts=2.5, supply_amps=0.05, core_amps=0.03, spikes=spikes)

    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "peak")

    output = 2.5**2 / 100
    drive = 2 * 0.5 * 0.6 * 0.003 * math.cos(math.radians(20))
    assert status == 0
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(output / 1e-3), abs=0.01)
    assert figures["de_pct"] == pytest.approx(100 * output / 0.09, rel=1e-3)
    assert figures["ptot_mw"] == pytest.approx(144.0, rel=1e-3)
    assert figures["pae_pct"] == pytest.approx(100 * (output - drive) / 0.144, rel=1e-3)
    assert figures["vds_max_v"] == pytest.approx(2.0, abs=1e-6)
    assert figures["vgs_max_v"] == pytest.approx(1.95, abs=1e-6)
    assert figures["excursion_v"] == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize(("above", "below", "excursion"), [(1.95, -0.05, 0.15), (1.85, -0.15, 0.15), (1.9, 0.0, 0.1)])
@pytest.mark.parametrize("high_drain", ["v(xdut.out_a)", "v(xdut.out_b)"])
def test_rail_excursion_finds_the_worst(tmp_path, monkeypatch, capsys, write_run, above, below, excursion, high_drain):
    low_drain = "v(xdut.out_b)" if high_drain == "v(xdut.out_a)" else "v(xdut.out_a)"
    write_run(tmp_path, 90.0, spikes={high_drain: above, low_drain: below})

    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "peak")

    assert status == 0
    assert figures["excursion_v"] == pytest.approx(excursion, abs=1e-6)


def test_rail_excursion_inside_the_rails_is_zero(tmp_path):
    time = np.linspace(0, 1e-9, 101)
    drain = 0.9 + 0.8 * np.sin(2 * np.pi * 1e9 * time)
    columns = {"v(xdut.rail_a)": np.full_like(time, 1.8), "v(xdut.rail_b)": np.full_like(time, 1.8),
               "v(xdut.out_a)": drain, "v(xdut.out_b)": drain}
    window = post.spectrum.Window(post.spectrum.Waveforms(tmp_path, time, columns), 1e9, 1, 0, len(time))

    assert post.rail_excursion(window) == 0.0


def die_window(tmp_path, drain_a, drain_b):
    """A package run: the die's rails, and the branch rails behind their switches, bounce by 0.3 V against the board's, in phase."""
    time = np.linspace(0, 1e-9, 101)
    bounce = 0.3 * np.sin(2 * np.pi * 1e9 * time)
    columns = {
        "v(vddpa)": np.full_like(time, 1.8),
        "v(die_vddpa)": 1.8 + bounce,
        "v(xdut.rail_a)": 1.8 + bounce,
        "v(xdut.rail_b)": 1.8 + bounce,
        "v(die_vss)": bounce,
        "v(xdut.out_a)": drain_a(bounce),
        "v(xdut.out_b)": drain_b(bounce),
        "v(xdut.xcore.ng_a)": bounce,
        "v(xdut.xcore.ng_b)": bounce,
        "v(xdut.xcore.pg_a)": 1.8 + bounce,
        "v(xdut.xcore.pg_b)": 1.8 + bounce,
    }
    return post.spectrum.Window(post.spectrum.Waveforms(tmp_path, time, columns), 1e9, 1, 0, len(time))


def test_pull_ups_are_measured_from_their_own_branch_rails(tmp_path):
    """Branch A's rail at vddpa_lo and B's at vddpa: each pull-up against its own rail, in both orders."""
    time = np.linspace(0, 1e-9, 101)
    for rail_a, rail_b in ((1.2, 1.8), (1.8, 1.2)):
        columns = {"v(xdut.rail_a)": np.full_like(time, rail_a), "v(xdut.rail_b)": np.full_like(time, rail_b),
                   "v(xdut.out_a)": np.full_like(time, rail_a + 0.05), "v(xdut.out_b)": np.full_like(time, -0.02)}
        window = post.spectrum.Window(post.spectrum.Waveforms(tmp_path, time, columns), 1e9, 1, 0, len(time))
        assert post.rail_excursion(window) == pytest.approx(0.05, abs=1e-12)


def test_package_run_measures_from_the_die_rails(tmp_path):
    window = die_window(tmp_path, lambda bounce: 1.8 + bounce, lambda bounce: bounce)

    assert post.rail_excursion(window) == 0.0
    assert post.peak_device_voltages(window) == pytest.approx((1.8, 0.0), abs=1e-12)


def test_package_run_excursion_beyond_the_die_rails(tmp_path):
    window = die_window(tmp_path, lambda bounce: 1.85 + bounce, lambda bounce: bounce - 0.12)

    assert post.rail_excursion(window) == pytest.approx(0.12, abs=1e-12)
    assert post.peak_device_voltages(window)[0] == pytest.approx(1.92, abs=1e-12)


@pytest.mark.parametrize("bench", ["peak", "phic"])
def test_harmonics_at_the_load(tmp_path, monkeypatch, capsys, write_run, plan, bench):
    phi = 90.0 if bench == "peak" else plan["phi_c"]
    write_run(tmp_path, phi, load_harmonics={2: 0.01, 3: 0.2, 5: 0.05})

    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, bench)

    assert status == 0
    assert figures["h2_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert figures["h3_dbc"] == pytest.approx(20 * math.log10(0.2), abs=0.01)
    assert figures["h5_dbc"] == pytest.approx(20 * math.log10(0.05), abs=0.01)


def test_phic_figures(tmp_path, monkeypatch, capsys, write_run, plan):
    volts = 2.5 * math.sin(math.radians(plan["phi_c"]))
    write_run(tmp_path, plan["phi_c"], load_volts=volts, supply_amps=0.02)

    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "phic")

    assert status == 0
    assert figures["de_pct"] == pytest.approx(100 * volts**2 / 100 / 0.036, rel=1e-3)
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(volts**2 / 100 / 1e-3), abs=0.01)


@pytest.mark.parametrize("lag_ps", [21.0, -12.0])
def test_null_figures(tmp_path, monkeypatch, capsys, write_run, lag_ps):
    write_run(tmp_path, 0.0, load_volts=0.05, lag_ps=lag_ps)
    write_run(tmp_path, 90.0, load_volts=2.5)

    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "null")

    assert status == 0
    assert figures["ratio_db"] == pytest.approx(20 * math.log10(2.5 / 0.05), abs=0.01)
    assert figures["skew_ps"] == pytest.approx(lag_ps, abs=0.05)


def test_am_figure(tmp_path, monkeypatch, capsys, write_run):
    write_run(tmp_path, 45.0, load_volts=2.5 * math.sin(math.radians(45)))
    write_run(tmp_path, 90.0, load_volts=2.5)

    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "am")

    assert status == 0
    assert figures["p45_rel_db"] == pytest.approx(-3.0103, abs=0.005)


def test_law_figure(tmp_path, monkeypatch, capsys, write_run):
    errors_db = {60.0: 0.2, 70.0: -0.4, 80.0: 0.1, 90.0: 0.0}
    for phi, error in errors_db.items():
        write_run(tmp_path, phi, load_volts=2.5 * math.sin(math.radians(phi)) * 10 ** (error / 20))

    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "law")

    assert status == 0
    assert figures["error_db"] == pytest.approx(0.4, abs=0.005)


@pytest.mark.parametrize(("best_offset", "distance"), [(5, 5), (40, 20)])
def test_sweep_figures(tmp_path, monkeypatch, capsys, write_run, plan, best_offset, distance):
    efficiencies = {}
    for offset in range(-20, 21, 5):
        phi = plan["phi_c"] + offset
        volts = 2.5 * math.sin(math.radians(phi))
        efficiencies[phi] = 0.6 - 1e-4 * (offset - best_offset) ** 2
        write_run(tmp_path, phi, load_volts=volts, supply_amps=volts**2 / 100 / efficiencies[phi] / 1.8)

    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "sweep")

    assert status == 0
    assert figures["de_peak_offset_deg"] == pytest.approx(distance, abs=1e-3)
    assert figures["de_min_pct"] == pytest.approx(100 * min(efficiencies.values()), rel=1e-3)
    assert figures["de_max_pct"] == pytest.approx(100 * max(efficiencies.values()), rel=1e-3)


# whole runs that must fail

def test_growing_run_fails(tmp_path, monkeypatch, capsys, write_run):
    write_run(tmp_path, 90.0, growth_per_cycle=0.005)

    status, figures, error = run_post(monkeypatch, capsys, tmp_path, "peak")

    assert status == 1
    assert figures == {}
    assert "dB between the last two" in error


def test_slowly_drifting_run_passes(tmp_path, monkeypatch, capsys, write_run):
    write_run(tmp_path, 90.0, growth_per_cycle=0.0005)

    status, _, _ = run_post(monkeypatch, capsys, tmp_path, "peak")

    assert status == 0


def test_reversed_branch_order_fails(tmp_path, monkeypatch, capsys, write_run):
    write_run(tmp_path, 45.0, load_volts=1.77, order=-1)
    write_run(tmp_path, 90.0, load_volts=2.5, order=-1)

    status, figures, error = run_post(monkeypatch, capsys, tmp_path, "am")

    assert status == 1
    assert figures == {}
    assert "in_a leads in_b by -90" in error


def test_missing_phi_fails(tmp_path, monkeypatch, capsys, write_run):
    write_run(tmp_path, 90.0)

    status, _, error = run_post(monkeypatch, capsys, tmp_path, "am")

    assert status == 1
    assert "phi_045.000.txt is missing" in error


def test_truncated_run_fails(tmp_path, monkeypatch, capsys, write_run, plan):
    write_run(tmp_path, 90.0, last_cycle=plan["settle_cycles"] + plan["measure_cycles"] - 2)

    status, _, error = run_post(monkeypatch, capsys, tmp_path, "peak")

    assert status == 1
    assert "before its stop time" in error


def test_missing_operating_point_fails(tmp_path, monkeypatch, capsys, write_run):
    write_run(tmp_path, 90.0)
    (tmp_path / "op.txt").unlink()

    status, _, error = run_post(monkeypatch, capsys, tmp_path, "peak")

    assert status == 1
    assert "op.txt is missing" in error


def test_transient_fallback_fails(tmp_path, monkeypatch, capsys, write_run):
    write_run(tmp_path, 90.0)
    (tmp_path / "run.log").write_text("Note: Transient op started\nNote: Transient op finished successfully\n")

    status, _, error = run_post(monkeypatch, capsys, tmp_path, "peak")

    assert status == 1
    assert "transient fallback" in error


def test_missing_vector_fails(tmp_path, monkeypatch, capsys, write_run):
    path = write_run(tmp_path, 90.0)
    path.write_text(path.read_text().replace("i(vsup)", "i(vdd)", 1))

    status, _, error = run_post(monkeypatch, capsys, tmp_path, "peak")

    assert status == 1
    assert "no column i(vsup)" in error


def test_garbled_run_fails(tmp_path, monkeypatch, capsys, write_run):
    path = write_run(tmp_path, 90.0)
    lines = path.read_text().splitlines()
    lines[100] = lines[100][: len(lines[100]) // 2]
    path.write_text("\n".join(lines) + "\n")

    status, _, error = run_post(monkeypatch, capsys, tmp_path, "peak")

    assert status == 1
    assert "line 101" in error


def test_unknown_bench_and_missing_folder(tmp_path, monkeypatch, capsys):
    status, _, error = run_post(monkeypatch, capsys, tmp_path, "noise")
    assert status == 1
    assert "no bench" in error

    monkeypatch.delenv("SIGNOFF_DIR")
    assert post.main(["peak"]) == 2


def test_a_later_param_in_the_deck_overrides_the_settling(tmp_path, monkeypatch, capsys, write_run):
    write_run(tmp_path, 90.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert post.main(["peak"]) == 0
    with (tmp_path / "run.sp").open("a") as deck:
        deck.write(".param settle_cycles=100\n")
    assert post.main(["peak"]) == 1
    assert "before its stop time" in capsys.readouterr().err


def test_the_run_plan_takes_the_last_param_of_each_name(tmp_path):
    (tmp_path / "run.sp").write_text(".param f0=900e6 settle_cycles=30\n.param measure_cycles=10 phi_c=26.565051\n"
                                     ".param vddpa=1.8\n.param settle_cycles=60\n.csparam tstop={(settle_cycles+measure_cycles)/f0}\n"
                                     ".param SETTLE_CYCLES=15.0\n")

    assert post.read_run_plan(tmp_path) == {"f0": 900e6, "settle_cycles": 15.0, "measure_cycles": 10.0, "phi_c": 26.565051}


def test_a_deck_without_the_plan_fails(tmp_path):
    (tmp_path / "run.sp").write_text(".param f0=900e6 settle_cycles=30\n")

    with pytest.raises(post.RunError, match="measure_cycles"):
        post.read_run_plan(tmp_path)


def test_package_plan_settles_longer(plan):
    package = post.read_params(post.PLAN.parent / "package_plan.spice")

    assert package == {"settle_cycles": 100.0}
    assert package["settle_cycles"] > plan["settle_cycles"]


def test_missing_deck_fails(tmp_path, monkeypatch, capsys, write_run):
    write_run(tmp_path, 90.0)
    (tmp_path / "run.sp").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert post.main(["peak"]) == 1
    assert "run.sp: can't read" in capsys.readouterr().err


def test_null_plan_settles_longer(plan):
    null = post.read_params(post.PLAN.parent / "null_plan.spice")

    assert null == {"settle_cycles": 60.0}
    assert null["settle_cycles"] > plan["settle_cycles"]


# the output devices' own nodes

def lumped_netlist(path, switches=probes.SWITCHES):
    """A core subcircuit that names every device's own nodes, each behind a strap."""
    lines = [".subckt babrix_core in_a in_b out_a out_b vdd vddpa_a vddpa_b vss"]
    for switch in switches:
        branch = switch[-1]
        port = "vddpa_" + branch if switch.startswith("pull_up") else "vss"
        model = "pfet_01v8" if switch.startswith("pull_up") else "nfet_01v8"
        lines.append(f"xm_{switch} {switch}_output {switch}_gate {switch}_supply {port} sky130_fd_pr__{model} w=1 l=0.15")
        lines.append(f"r_{switch}_output out_{branch} {switch}_output 0.3")
        lines.append(f"r_{switch}_supply {port} {switch}_supply 0.3")
    lines.append(".ends babrix_core")
    path.write_text("\n".join(lines) + "\n")
    return path


def with_devices(path, devices):
    """Adds device-node columns to a written run: {switch: (drain, source, gate)} as functions of the out_a samples."""
    waveforms = post.spectrum.load(path)
    columns = {name: values for name, values in waveforms.columns.items() if name != "time"}
    for switch, terminals in devices.items():
        for name, make in zip(("output", "supply", "gate"), terminals):
            columns[probes.vector(f"{switch}_{name}")] = make(waveforms.columns["v(xdut.out_a)"])
    return write_wrdata(path, waveforms.time, columns)


def port_like(drain_offset=0.0, source_offset=0.0):
    """Terminals that follow the ports, with the drain and the source moved by the given offsets."""
    return {
        "pull_up_a": (lambda out: out + drain_offset, lambda out: np.full_like(out, 1.8 + source_offset), lambda out: 1.8 - out),
        "pull_down_a": (lambda out: out - drain_offset, lambda out: np.full_like(out, -source_offset), lambda out: 1.8 - out),
        "pull_up_b": (lambda out: out, lambda out: np.full_like(out, 1.8), lambda out: 1.8 - out),
        "pull_down_b": (lambda out: out, lambda out: np.zeros_like(out), lambda out: 1.8 - out),
    }


# branch a's drains swing beyond the ports by drain_offset and its sources sit beyond the rails by
# source_offset; branch b stays on the ports, so its 1.8 V bounds the drain-source voltage from below
@pytest.mark.parametrize(("drain_offset", "source_offset", "excursion", "drain_source"),
                         [(0.07, -0.02, 0.09, 1.8), (0.0, 0.1, 0.0, 1.9), (0.05, 0.1, 0.0, 1.85)])
def test_device_nodes_are_read_where_the_netlist_has_them(tmp_path, monkeypatch, capsys, write_run,
                                                          drain_offset, source_offset, excursion, drain_source):
    netlist = lumped_netlist(tmp_path / "core.spice")
    folder = tmp_path / "run"
    folder.mkdir()
    path = write_run(folder, 90.0)
    with_devices(path, port_like(drain_offset, source_offset))

    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main(["peak", "--core", str(netlist)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())

    assert float(figures["excursion_v"]) == pytest.approx(excursion, abs=1e-6)
    assert float(figures["vds_max_v"]) == pytest.approx(drain_source, abs=1e-6)


def test_ports_are_read_without_a_core_netlist(tmp_path, monkeypatch, capsys, write_run):
    path = write_run(tmp_path, 90.0)
    with_devices(path, port_like(drain_offset=0.07))

    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "peak")

    assert status == 0
    assert figures["excursion_v"] == pytest.approx(0.0, abs=1e-6)


def test_device_nodes_missing_from_the_run_fail(tmp_path, monkeypatch, capsys, write_run):
    netlist = lumped_netlist(tmp_path / "core.spice")
    folder = tmp_path / "run"
    folder.mkdir()
    write_run(folder, 90.0)

    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main(["peak", "--core", str(netlist)]) == 1
    assert "did not save" in capsys.readouterr().err


def test_missing_core_netlist_fails(tmp_path, monkeypatch, capsys, write_run):
    write_run(tmp_path, 90.0)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["peak", "--core", str(tmp_path / "none.spice")]) == 1
    assert "can't read" in capsys.readouterr().err


def test_probe_script_lists_every_device_node(tmp_path):
    nodes = probes.read_nodes(lumped_netlist(tmp_path / "core.spice"))

    assert len(nodes) == 12
    assert "set core_probes = ( v(xdut.xcore.pull_up_a_output) " in probes.script(nodes, "core.spice")


def test_probe_script_of_a_netlist_on_its_ports_is_empty(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt babrix_core in_a in_b out_a out_b vdd vddpa_a vddpa_b vss\n"
                       "xm0 out_a pg_a vddpa_a vddpa_a sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends\n")

    assert probes.read_nodes(netlist) == []
    assert "set core_probes = (  )" in probes.script([], "core.spice")


def test_partly_named_device_nodes_fail(tmp_path):
    netlist = lumped_netlist(tmp_path / "core.spice", switches=probes.SWITCHES[:3])

    with pytest.raises(probes.ProbeError, match="pull_down_b_gate"):
        probes.read_nodes(netlist)


def test_probe_command_fails_on_a_garbled_netlist_and_writes_nothing(tmp_path, capsys):
    netlist = tmp_path / "core.spice"
    netlist.write_text("this is no netlist\n")

    assert probes.main([str(netlist), str(tmp_path / "core.ngs")]) == 1
    assert not (tmp_path / "core.ngs").exists()
    assert "no .subckt babrix_core" in capsys.readouterr().err


def test_output_supply_power_counts_vddpa_and_vddpa_lo(tmp_path):
    """Branch rails on both supplies: both powers count, whichever is the larger."""
    time = np.linspace(0, 1e-9, 101)
    for high_amps, low_amps in ((0.03, 0.01), (0.01, 0.03)):
        columns = {"v(vddpa)": np.full_like(time, 1.8), "i(vpa)": np.full_like(time, -high_amps),
                   "v(vddpa_lo)": np.full_like(time, 1.2), "i(vlo)": np.full_like(time, -low_amps)}
        window = post.spectrum.Window(post.spectrum.Waveforms(tmp_path, time, columns), 1e9, 1, 0, len(time))
        assert post.output_supply_power(window) == pytest.approx(1.8 * high_amps + 1.2 * low_amps, rel=1e-12)
