import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import datasheet_tables  # noqa: E402


# SPAN

@pytest.mark.parametrize("entries", [
    [("ss_cold vrail=0.75", 9.98), ("tt vrail=0.9", 9.99), ("ff_hot vrail=0.9", 10.02)],
    [("ff_hot vrail=0.9", 10.02), ("tt vrail=0.9", 9.99), ("ss_cold vrail=0.75", 9.98)],
])
def test_span_in_either_order(entries):
    assert datasheet_tables.span(entries, 2) == ["9.98", "9.99", "10.02"]


def test_span_without_a_typical_run():
    assert datasheet_tables.span([("tt vrail=0.9 sample 3", -3.6), ("tt vrail=0.9 sample 7", 3.9)], 1) == \
        ["-3.6", "", "3.9"]


def test_span_of_a_row_without_rail():
    assert datasheet_tables.span([("ss_cold", 9.3), ("tt", 9.2)], 1) == ["9.2", "9.2", "9.3"]


# RUN FOLDER

def write_run(folder, values="row,where,value,unit,netlist\n"):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values)
    for bench, log in (("model", "command.log"), ("channel", "post.log")):
        run = folder / "spec" / bench / "tt_vrail_0.9"
        run.mkdir(parents=True)
        (run / log).write_text("bw_error_pct = -1.96\n")


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "datasheet_tables.py"), str(folder)],
                          capture_output=True, text=True)


def test_missing_folder_fails(tmp_path):
    result = run_script(tmp_path / "none")
    assert result.returncode == 1 and "cannot read" in result.stderr and not result.stdout


def test_garbled_values_fail(tmp_path):
    write_run(tmp_path, "row,where,value,unit,netlist\ngain,tt vrail=0.9,fast,V/V,schematic\n")
    result = run_script(tmp_path)
    assert result.returncode == 1 and "values.csv:2" in result.stderr and not result.stdout


def test_missing_figure_fails(tmp_path):
    write_run(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 1 and "no figure gain" in result.stderr and not result.stdout
