import pytest

from babrix import amo_flow

ROUTE_REPORT = """  violation type: Short
    srcs: net:level_a net:_04_
    bbox = ( 20.1, 30.2 ) - ( 20.4, 30.34 ) on Layer met1
  violation type: Cut Short
    srcs: net:sel_a obstruction:
    bbox = ( 50.1, 12.2 ) - ( 50.25, 12.35 ) on Layer via
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 2 pin violations.
Total wire length = 883 um.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 3 pin violations.
"""

STA_LOG = """ time 1ns
 capacitance 1pF
Startpoint: sel_b$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
                              3.604   slack (MET)
worst slack max {setup}
worst slack min {hold}
"""

SLACKS = {"slow": (3.604, 0.2572), "fast": (4.401, -0.0125)}


def test_empty_route_report_has_no_violation():
    assert amo_flow.route_violations("") == 0


def test_route_report_counts_each_violation():
    assert amo_flow.route_violations(ROUTE_REPORT) == 2


@pytest.mark.parametrize("text", [
    "    srcs: net:level_a\n",
    ROUTE_REPORT + "Total violations 2\n",
    "  violation type:\n",
])
def test_unreadable_route_report_fails(text):
    with pytest.raises(amo_flow.FlowBenchError):
        amo_flow.route_violations(text)


def test_antenna_check_takes_the_last_pin_count():
    assert amo_flow.antenna_violations(ROUTE_LOG) == 3


@pytest.mark.parametrize("log", [
    "[INFO DRT-0199]   Number of violations = 0.\n",
    "[INFO ANT-0002] Found 0 net violations.\n",
    ROUTE_LOG + "[INFO ANT-0001] Found some pin violations.\n",
])
def test_missing_or_unreadable_antenna_check_fails(log):
    with pytest.raises(amo_flow.FlowBenchError):
        amo_flow.antenna_violations(log)


@pytest.mark.parametrize("text, count", [("0\n", 0), ("12", 12)])
def test_final_drc_count(text, count):
    assert amo_flow.drc_violations(text) == count


@pytest.mark.parametrize("text", ["", "x\n", "-1\n", "1\n2\n", "2.0\n"])
def test_unreadable_final_drc_count_fails(text):
    with pytest.raises(amo_flow.FlowBenchError):
        amo_flow.drc_violations(text)


def test_slacks_of_a_corner():
    assert amo_flow.worst_slacks(STA_LOG.format(setup="3.6040", hold="-0.0125")) == (3.604, -0.0125)


@pytest.mark.parametrize("log", [
    STA_LOG.format(setup="3.6040", hold="INF"),
    STA_LOG.format(setup="3.6040", hold="0.25 ns"),
    STA_LOG.replace("worst slack min {hold}\n", "").format(setup="3.6040"),
    STA_LOG.replace(" time 1ns\n", "").format(setup="3.6040", hold="0.2572"),
    STA_LOG.replace("1ns", "1ps").format(setup="3.6040", hold="0.2572"),
    STA_LOG.format(setup="3.6040", hold="0.2572") + "worst slack max 3.0\n",
])
def test_unreadable_or_missing_slack_fails(log):
    with pytest.raises(amo_flow.FlowBenchError):
        amo_flow.worst_slacks(log)


def settings_text(root):
    return "\n".join([
        "SLOW_LIB_FILES: /kit/slow.lib",
        "FAST_LIB_FILES: /kit/fast.lib",
        f"RESULTS_DIR: {root}/results",
        f"REPORTS_DIR: {root}/reports",
        f"LOG_DIR: {root}/logs",
    ])


def test_settings_need_one_liberty_a_corner(tmp_path):
    found = amo_flow.settings(settings_text(tmp_path))
    assert found["SLOW_LIB_FILES"] == "/kit/slow.lib"
    with pytest.raises(amo_flow.FlowBenchError):
        amo_flow.settings(settings_text(tmp_path).replace("/kit/fast.lib", "/kit/a.lib /kit/b.lib"))
    with pytest.raises(amo_flow.FlowBenchError):
        amo_flow.settings(settings_text(tmp_path).replace("LOG_DIR", "LOGS"))


@pytest.fixture
def fake_flow(tmp_path, monkeypatch):
    """A stand-in for the flow and openroad that writes the given reports and timing logs."""
    reports = {
        "reports/5_route_drc.rpt": "",
        "logs/5_2_route.log": ROUTE_LOG.replace("3 pin", "0 pin"),
        "reports/6_drc_count.rpt": "0\n",
        "results/6_final.odb": "odb",
        "results/6_final.spef": "spef",
    }
    logs = {corner: STA_LOG.format(setup=setup, hold=hold) for corner, (setup, hold) in SLACKS.items()}

    def step(command, log, env=None):
        if command[0] == "openroad":
            corner = "slow" if env["BABRIX_LIBERTY"] == "/kit/slow.lib" else "fast"
            return logs[corner]
        work = tmp_path / "work"
        if len(command) == 2:
            for name, text in reports.items():
                if text is not None:
                    (work / name).parent.mkdir(parents=True, exist_ok=True)
                    (work / name).write_text(text)
            return ""
        return settings_text(work)

    monkeypatch.setattr(amo_flow, "step", step)
    monkeypatch.setattr(amo_flow, "tool", lambda name: name)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow_home"))
    return reports, logs


def run(tmp_path, capsys):
    status = amo_flow.main(["--work", str(tmp_path / "work")])
    return status, capsys.readouterr()


def test_flow_figures(tmp_path, capsys, fake_flow):
    status, captured = run(tmp_path, capsys)
    assert status == 0
    assert captured.out.splitlines() == [
        "violations = 0",
        "setup_slack_slow_ns = 3.6040",
        "hold_slack_slow_ns = 0.2572",
        "setup_slack_fast_ns = 4.4010",
        "hold_slack_fast_ns = -0.0125",
    ]


def test_violations_add_up(tmp_path, capsys, fake_flow):
    reports, _ = fake_flow
    reports["reports/5_route_drc.rpt"] = ROUTE_REPORT
    reports["logs/5_2_route.log"] = ROUTE_LOG
    reports["reports/6_drc_count.rpt"] = "4\n"
    status, captured = run(tmp_path, capsys)
    assert status == 0
    assert captured.out.splitlines()[0] == "violations = 9"


@pytest.mark.parametrize("name", ["reports/5_route_drc.rpt", "logs/5_2_route.log", "reports/6_drc_count.rpt",
                                  "results/6_final.spef"])
def test_missing_report_fails(tmp_path, capsys, fake_flow, name):
    reports, _ = fake_flow
    reports[name] = None
    status, captured = run(tmp_path, capsys)
    assert status != 0
    assert captured.out == ""
    assert "no " in captured.err


def test_unparsed_timing_line_fails(tmp_path, capsys, fake_flow):
    _, logs = fake_flow
    logs["fast"] = logs["fast"].replace("worst slack min -0.0125", "worst slack min -")
    status, captured = run(tmp_path, capsys)
    assert status != 0
    assert captured.out == ""


def test_missing_flow_tools_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, captured = run(tmp_path, capsys)
    assert status != 0
    assert captured.out == ""
    assert "not on PATH" in captured.err
