from pathlib import Path

import pytest

from measure import MeasureError, runlog

CASES = Path(__file__).parent / "cases"


# LOGS OF REAL NGSPICE-45 RUNS

def test_converged_run_passes():
    runlog.check(CASES / "clean_op.log")


def test_op_rescued_by_source_stepping_passes():
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
           "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert runlog.problems(log) == []


def test_transient_op_fallback_fails():
    with pytest.raises(MeasureError, match="Transient op started"):
        runlog.check(CASES / "transient_op.log")


def test_failed_op_fails():
    with pytest.raises(MeasureError, match="source stepping failed"):
        runlog.check(CASES / "failed_op.log")


# SINGLE LINES

@pytest.mark.parametrize("line", [
    "Note: Transient op started",
    "Note: Transient op finished successfully",
    "Warning: source stepping failed",
    "DC solution failed -",
    "Transient solution failed -",
    "NOISE operating point failed -",
    "Error: The operating point could not be simulated successfully.",
    'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "x"',
    "Error: Transient op failed, timestep too small",
    "tran simulation(s) aborted",
    "Error: measure  t2  when(WHEN) : out of interval",
    "ERROR: (external)  bad model",
])
def test_marker_found(line):
    assert runlog.problems(f"Circuit: loop\n{line}\nNo. of Data Rows : 61\n") == [(2, line)]


@pytest.mark.parametrize("line", [
    "error_pct = 0.4",
    "Note: Starting dynamic gmin stepping",
    "Note: Dynamic gmin stepping completed",
    "Warning: Dynamic gmin stepping failed",
    "Warning: True gmin stepping failed",
    "Note: Simulation executed from .control section",
])
def test_ordinary_line_passes(line):
    assert runlog.problems(line) == []


def test_missing_log(tmp_path):
    with pytest.raises(MeasureError, match="cannot read the run log"):
        runlog.check(tmp_path / "run.log")


def test_empty_log(tmp_path):
    (tmp_path / "run.log").write_text("\n")
    with pytest.raises(MeasureError, match="empty run log"):
        runlog.check(tmp_path / "run.log")


# COMMAND LINE

def test_command_passes_a_clean_log(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert runlog.main([str(CASES / "clean_op.log")]) == 0


def test_command_fails_the_transient_fallback(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert runlog.main(["transient_op.log"]) == 1
    assert "Transient op started" in capsys.readouterr().err


def test_command_fails_a_missing_log(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert runlog.main(["run.log"]) == 1
