import pytest

from measure import MeasureError, records_collect, records_csv, records_switch
from record_inputs import (COMMANDS, ROOT, make_runs, rewrite_report, rewritten, run_folder, switch_time,
                           write_report, write_switch)


# RUN FOLDER NAMES

@pytest.mark.parametrize("name, place, copy", [
    ("tt_vrail_0.9", ("tt", "A", "0.9", None), "tt_vrail_0.9"),
    ("ss_cold_gsel_1.0_vrail_0.75", ("ss_cold", "B", "0.75", None), "ss_cold_gsel_1_vrail_0.75"),
    ("ff_hot_gsel_1_vrail_0.9", ("ff_hot", "B", "0.9", None), "ff_hot_gsel_1_vrail_0.9"),
    ("ff_hot_gsel_0.0_vrail_0.75", ("ff_hot", "A", "0.75", None), "ff_hot_vrail_0.75"),
    ("tt_vrail_0.75_sample_3", ("tt", "A", "0.75", 3), "tt_vrail_0.75"),
])
def test_run_folder_names(name, place, copy):
    assert records_collect.parse_place(name) == place
    assert records_collect.copy_name(place) == copy


@pytest.mark.parametrize("name", ["tt", "tt_gsel_1.0", "vrail_0.9", "tt_vrail_", "tt_vrail_0.9_sample_x"])
def test_other_folder_names(name):
    assert records_collect.parse_place(name) is None


def test_folder_of_an_unknown_range():
    with pytest.raises(MeasureError, match="needs gsel 0"):
        records_collect.parse_place("tt_gsel_0.5_vrail_0.9")


def test_planned_places():
    command = ("signoff sim records/vitsa_records.toml staircase_b --corner ss_cold,tt --at vrail=0.9,0.75 "
               "--at gsel=1 -j 3")
    assert records_collect.planned_places(command) == [("ss_cold", "B", "0.9", None), ("ss_cold", "B", "0.75", None),
                                               ("tt", "B", "0.9", None), ("tt", "B", "0.75", None)]
    samples = records_collect.planned_places("calibration --corner tt --at vrail=0.75 --samples 2")
    assert samples == [("tt", "A", "0.75", 1), ("tt", "A", "0.75", 2)]


@pytest.mark.parametrize("command, error", [
    ("staircase --at vrail=0.9", "no --corner"),
    ("staircase --corner tt", "no --at vrail"),
    ("staircase --corner tt --at vrail=0.9 --at temp=27", "by gsel and vrail alone"),
    ("staircase --corner tt --at vrail=high", "not a list of numbers"),
    ("staircase --corner tt --at vrail=0.9 --samples", "without a value"),
    ("staircase --corner tt --at vrail=0.9 --at gsel=2", "needs gsel 0"),
])
def test_garbled_commands(command, error):
    with pytest.raises(MeasureError, match=error):
        records_collect.planned_places(command)


# FAILED, MISSING AND GARBLED RUNS

def test_report_with_failed_runs(tmp_path):
    commands = [command.replace("vrail=0.9", "vrail=0.75,0.9") if " switch " in command or "staircase_b" in command
                else command for command in COMMANDS]
    runs, copies = make_runs(tmp_path, commands)

    # A switch run that stopped, and an earlier copy of it that must not stand in for it
    failed = run_folder(runs, "switch", "tt_vrail_0.75")
    (failed / "command.log").write_text(
        f"measure.records: error: records_switch: ngspice exited with 1; see {ROOT}/build/records_switch.log\n")
    (copies / "tt_vrail_0.75").mkdir()
    records_csv.write_csv(copies / "tt_vrail_0.75" / "switch.csv", records_switch.SWITCH_COLUMNS,
                          [(10.0, 220.0, 1, 1, 1, 220, -220)])

    # A switch that takes too long, and a range B run that never started
    slow = runs / "vitsa_records.sim.switch" / "spec" / "switch" / "tt_vrail_0.9"
    write_switch(slow, 600e-9, 60e-9)
    records_switch.analyse_switch(slow)

    output = tmp_path / "records.rst"
    result = write_report(runs, copies, output)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    switch = text[text.index("Range switch"):]
    later = float(switch.split("     - missed, over 2 us")[0].split()[-1])
    assert later == pytest.approx(1e6 * switch_time(600e-9), rel=0.01)
    assert ("- tt, 0.75 V: ``records_switch: ngspice exited with 1; see build/records_switch.log``"
            in switch)
    staircase_b = text[text.index("Staircase in range B"):text.index("Noise spectrum in range B")]
    assert "- tt, 0.75 V: ``no run folder, so the run never started``" in staircase_b
    assert not (copies / "tt_vrail_0.75" / "switch.csv").exists()

    failures = (copies / "failures.csv").read_text().splitlines()
    assert failures[0] == ",".join(records_collect.FAILURE_COLUMNS) and len(failures) == 3

    assert rewritten(copies, tmp_path) == text


def test_report_of_a_run_without_its_file(tmp_path):
    runs, copies = make_runs(tmp_path)
    (runs / "vitsa_records.sim.spectrum_b" / "spec" / "spectrum_b" / "tt_gsel_1.0_vrail_0.9" / "spectrum.csv").unlink()
    output = tmp_path / "records.rst"
    result = write_report(runs, copies, output)
    assert result.returncode == 0, result.stderr
    spectrum_b = output.read_text().split("Noise spectrum in range B")[1].split("Range switch")[0]
    assert "No run of this record gave a result." in spectrum_b
    assert "- tt, 0.9 V: ``the run wrote no spectrum.csv``" in spectrum_b


def test_report_with_a_command_in_the_wrong_range(tmp_path):
    commands = [command.replace("--at gsel=1 ", "") for command in COMMANDS]
    runs, copies = make_runs(tmp_path, commands)
    result = write_report(runs, copies, tmp_path / "records.rst")
    assert result.returncode == 1 and "but staircase_b is a range B record" in result.stderr


def test_report_with_garbled_csv(tmp_path):
    runs, copies = make_runs(tmp_path)
    path = runs / "vitsa_records.sim.spectrum" / "spec" / "spectrum" / "tt_vrail_0.9" / "spectrum.csv"
    path.write_text(path.read_text().replace("12", "twelve", 1))
    output = tmp_path / "records.rst"
    result = write_report(runs, copies, output)
    assert result.returncode == 1 and "not a row of numbers" in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("missing", ["calibration", "switch", "commands", "command"])
def test_report_with_missing_runs(tmp_path, missing):
    runs, copies = make_runs(tmp_path)
    if missing == "commands":
        (copies / "commands.txt").unlink()
    elif missing == "command":
        (copies / "commands.txt").write_text("\n".join(COMMANDS[:-1]) + "\n")
    else:
        for path in sorted((runs / f"vitsa_records.sim.{missing}").rglob("*"), reverse=True):
            path.unlink() if path.is_file() else path.rmdir()
    output = tmp_path / "records.rst"
    result = write_report(runs, copies, output)
    assert result.returncode == 1 and ("make records" in result.stderr or "no command for switch" in result.stderr)
    assert not output.exists()


@pytest.mark.parametrize("failures, error", [
    (None, "cannot read"),
    ("record,corner\n", "the header is not"),
    (",".join(records_collect.FAILURE_COLUMNS) + "\nswitch,tt,A,0.9,,\n", "not a failure of a record"),
    (",".join(records_collect.FAILURE_COLUMNS) + "\nstaircase_c,tt,B,0.9,,stopped\n", "not a failure of a record"),
])
def test_report_from_copies_with_garbled_failures(tmp_path, failures, error):
    runs, copies = make_runs(tmp_path)
    assert write_report(runs, copies, tmp_path / "records.rst").returncode == 0
    if failures is None:
        (copies / "failures.csv").unlink()
    else:
        (copies / "failures.csv").write_text(failures)
    output = tmp_path / "again.rst"
    result = rewrite_report(copies, output)
    assert result.returncode == 1 and error in result.stderr
    assert not output.exists()


def test_report_from_copies_without_a_copy(tmp_path):
    runs, copies = make_runs(tmp_path)
    assert write_report(runs, copies, tmp_path / "records.rst").returncode == 0
    (copies / "tt_gsel_1_vrail_0.9" / "spectrum.csv").unlink()
    result = rewrite_report(copies, tmp_path / "again.rst")
    assert result.returncode == 1 and "tt_gsel_1_vrail_0.9/spectrum.csv: cannot read" in result.stderr
