import shutil
import subprocess

import pytest

from babrix import amo_logic

FAULT = amo_logic.ROOT / "tests" / "faults" / "amo_delay_short.patch"
GOOD = "checks = 4966\nfailures = 0\nunknown_outputs = 0\n"


def figures(captured):
    return dict(line.split(" = ") for line in captured.out.splitlines())


def test_counts_of_a_good_run():
    output = "mismatch at 325.0 ns: delay 0\n" + GOOD.replace("failures = 0", "failures = 3")
    assert amo_logic.counts(output) == {"checks": 4966, "failures": 3, "unknown_outputs": 0}


@pytest.mark.parametrize("output", [
    "checks = 4966\nfailures = 0\n",
    "checks = 4966\nunknown_outputs = 0\n",
    "failures = 0\nunknown_outputs = 0\n",
    "",
])
def test_missing_count_fails(output):
    with pytest.raises(amo_logic.LogicBenchError):
        amo_logic.counts(output)


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 2.5", "failures =", "failure = 0"])
def test_unreadable_line_fails(line):
    with pytest.raises(amo_logic.LogicBenchError):
        amo_logic.counts(GOOD + line + "\n")


def test_zero_checks_fail():
    with pytest.raises(amo_logic.LogicBenchError, match="no check"):
        amo_logic.counts(GOOD.replace("checks = 4966", "checks = 0"))


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert amo_logic.main([]) != 0
    assert capsys.readouterr().out == ""


def test_broken_logic_fails(tmp_path, monkeypatch, capsys):
    rtl = tmp_path / "babrix_amo.sv"
    rtl.write_text("module babrix_amo (input logic clk\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert amo_logic.main(["--rtl", str(rtl)]) != 0
    assert capsys.readouterr().out == ""


def test_logic_passes_its_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert amo_logic.main([]) == 0
    assert figures(capsys.readouterr()) == {"failures": "0", "unknown_outputs": "0"}


def test_planted_fault_fails_the_bench(tmp_path, monkeypatch, capsys):
    (tmp_path / "rtl").mkdir()
    shutil.copy(amo_logic.RTL, tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True, capture_output=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert amo_logic.main(["--rtl", str(tmp_path / "rtl" / "babrix_amo.sv")]) == 0
    assert int(figures(capsys.readouterr())["failures"]) > 0
