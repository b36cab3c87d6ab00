import importlib.util
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

PEAK = ("peak ss_cold_198: pout_dbm=19.118, de_pct=71.627, ptot_mw=182.09, pae_pct=44.809, vds_max_v=2.0461, "
        "vgs_max_v=2.0298, excursion_v=0.066119, h2_dbc=-34.761, h3_dbc=-16.429, h5_dbc=-22.177")
CONFIG_PATH = str(SCRIPT.parent.parent / "extra" / "crossings.toml")
ROW_LINE = "row pout_90, met on the schematic: 19.1179 dBm (at least 15) at ss_cold_198"


# parsing

def test_known_line_gives_every_figure():
    results, failures = crossings.parse_output(f"{PEAK}\n{ROW_LINE}\n", "peak", ["ss_cold_198"])

    assert failures == []
    assert results["ss_cold_198"]["pout_dbm"] == 19.118
    assert results["ss_cold_198"]["excursion_v"] == 0.066119
    assert results["ss_cold_198"]["h3_dbc"] == -16.429
    assert len(results["ss_cold_198"]) == 10


def test_missing_figure_fails():
    line = PEAK.replace(", excursion_v=0.066119", "")

    results, failures = crossings.parse_output(line, "peak", ["ss_cold_198"])

    assert failures == ["peak at ss_cold_198: excursion_v missing"]


@pytest.mark.parametrize("garbled", ["pout_dbm=19.1 18", "pout_dbm=19.1o8", "pout_dbm=nan", "pout_dbm="])
def test_garbled_line_fails(garbled):
    line = PEAK.replace("pout_dbm=19.118", garbled)

    results, failures = crossings.parse_output(line, "peak", ["ss_cold_198"])

    assert "ss_cold_198" not in results
    assert len(failures) == 1 and failures[0].startswith("peak at ss_cold_198:")


def test_failed_run_and_silent_corner_fail():
    text = "rx_loop tt: phase_margin_deg=93.294\nrx_loop ss_hot: ngspice: exit code 1; see run.log\n"

    results, failures = crossings.parse_output(text, "rx_loop", ["tt", "ss_hot", "ff_highrc"])

    assert results == {"tt": {"phase_margin_deg": 93.294}}
    assert len(failures) == 2
    assert failures[0].startswith("rx_loop at ss_hot: not a figure")
    assert failures[1] == "rx_loop at ff_highrc: no figures were printed"


def test_other_benches_and_corners_are_ignored():
    text = "null tt: ratio_db=55.583, skew_ps=14.653\nnull ss_hot: ratio_db=23.119, skew_ps=17.39\n"

    results, failures = crossings.parse_output(text, "null", ["ss_hot"])

    assert failures == []
    assert results == {"ss_hot": {"ratio_db": 23.119, "skew_ps": 17.39}}


# rows

CONFIG = {
    "corners": ["tt", "ss_hot"],
    "benches": ["null"],
    "rows": [
        {"name": "null", "figure": "null.ratio_db", "min": 25.0, "unit": "dB"},
        {"name": "null_typ", "figure": "null.ratio_db", "min": 25.0, "corners": ["tt"]},
        {"name": "null_mismatch", "figure": "null.ratio_db", "min": 25.0, "samples": 20},
        {"name": "skew_window", "figure": "null.skew_ps", "min": -5.0, "max": 5.0},
    ],
}


def test_row_applies_only_at_its_corners():
    table = crossings.table(CONFIG, {"null": {"tt": {"ratio_db": 24.0, "skew_ps": 6.0}, "ss_hot": {"ratio_db": 24.5, "skew_ps": -6.0}}}, ["tt", "ss_hot"])

    assert "| null.ratio_db | null (at least 25) | 24.00 (missed null, null_typ) | 24.50 (missed null) |" in table
    assert "missed null_mismatch" not in table
    assert "| null.skew_ps | skew_window (at least -5 and at most 5) | 6.00 (missed skew_window) | -6.00 (missed skew_window) |" in table


def test_values_on_both_sides_of_a_bound():
    minimum = {"min": 25.0}
    maximum = {"max": 200.0}

    assert crossings.holds(minimum, 25.0) and not crossings.holds(minimum, 24.99)
    assert crossings.holds(maximum, 200.0) and not crossings.holds(maximum, 200.01)


def test_included_rows_and_corners_come_first():
    config = crossings.read_config(CONFIG_PATH)

    assert config["corners"][:4] == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert "ss_cold_198" in config["corners"]
    assert {"pout_90", "rx_startup", "null_typ"} <= {row["name"] for row in config["rows"]}


# exit status

def fake_signoff(stdout, status):
    def run(command, **options):
        return subprocess.CompletedProcess(command, status, stdout=stdout, stderr="")
    return run


def test_run_with_a_missing_corner_exits_non_zero(monkeypatch, capsys):
    monkeypatch.setattr(crossings.subprocess, "run", fake_signoff("rx_loop tt: phase_margin_deg=93.294\n", 0))

    assert crossings.main([CONFIG_PATH, "--bench", "rx_loop", "--corner", "tt,ff_highrc"]) == 1
    assert "rx_loop at ff_highrc: no figures were printed" in capsys.readouterr().err


def test_missed_row_alone_exits_zero(monkeypatch, capsys):
    monkeypatch.setattr(crossings.subprocess, "run", fake_signoff("rx_loop tt: phase_margin_deg=45.0\n", 1))

    assert crossings.main([CONFIG_PATH, "--bench", "rx_loop", "--corner", "tt"]) == 0
    assert "missed rx_stability at tt: 45.00 deg (at least 60)" in capsys.readouterr().out


def test_signoff_error_exits_non_zero(monkeypatch, capsys):
    monkeypatch.setattr(crossings.subprocess, "run", fake_signoff("rx_loop tt: phase_margin_deg=93.294\n", 2))

    assert crossings.main([CONFIG_PATH, "--bench", "rx_loop", "--corner", "tt"]) == 1
