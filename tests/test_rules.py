import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402

SCRIPT = ROOT / "layout" / "rules.py"
FIGURE_LINE = re.compile(r"^  (\S+) .*? (\d+\.\d+) um ", re.MULTILINE)

# LAYERS
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def draw(path, boxes):
    """Write one top cell with (layer, x1, y1, x2, y2) boxes in um, in the given order."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, *corners in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def figures(path):
    _, measured = rules.measure(str(path))
    return {figure.rule: figure for figure in measured}


def run_script(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True, timeout=120)


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


# LU.b

def test_far_corner_of_an_nplus_area(tmp_path):
    # The near corner lies within 6 um of the tie, so only a check per point sees the
    # far corner, 13.8 by 18.4 um from the tie's corner at (1, 1), which is 23 um.
    path = draw(tmp_path / "corner.gds", tie(0, 0) + [(ACTIV, 5, 5, 14.8, 19.4)])
    latchup = figures(path)["LU.b"]

    assert latchup.value == pytest.approx(23.0, abs=0.05)
    assert not latchup.met


@pytest.mark.parametrize("order", [1, -1])
def test_worse_of_two_nplus_areas(tmp_path, order):
    near = (ACTIV, 4, 0, 10, 1)  # far end 9 um from the tie
    far = (ACTIV, 0, 10, 1, 18)  # far end 17 um from the tie
    path = draw(tmp_path / "two.gds", tie(0, 0) + [near, far][::order])
    latchup = figures(path)["LU.b"]

    assert latchup.value == pytest.approx(17.0, abs=0.05)
    assert latchup.met


def test_nearest_of_two_ties(tmp_path):
    path = draw(tmp_path / "ties.gds", tie(0, 0) + tie(30, 0) + [(ACTIV, 2, 0, 28, 1)])

    assert figures(path)["LU.b"].value == pytest.approx(14.5, abs=0.05)


def test_well_areas_take_no_part(tmp_path):
    # An N+ tap in an NWell 40 um away is not measured, and a P+ area in the
    # same well is no substrate tie.
    well = [(NWELL, 30, -5, 50, 10), (ACTIV, 40, 0, 41, 1), (ACTIV, 32, 0, 33, 1), (PSD, 31.8, -0.2, 33.2, 1.2)]
    path = draw(tmp_path / "well.gds", tie(0, 0) + well + [(ACTIV, 5, 0, 26, 1)])

    assert figures(path)["LU.b"].value == pytest.approx(25.0, abs=0.05)


def test_nplus_without_a_tie_fails(tmp_path):
    path = draw(tmp_path / "untied.gds", [(ACTIV, 0, 0, 2, 2)])

    with pytest.raises(rules.RuleError, match="no substrate tie"):
        rules.measure(str(path))
    result = run_script(path)
    assert result.returncode != 0
    assert "no substrate tie" in result.stdout


# WIDE-LINE SPACING

def test_wide_metal1_beside_a_neighbour(tmp_path):
    path = draw(tmp_path / "m1.gds", [(METAL1, 0, 0, 0.5, 2), (METAL1, 0.68, 0, 0.84, 2)])
    space = figures(path)["M1.e"]

    assert space.value == pytest.approx(0.18, abs=0.005)
    assert not space.met


def test_narrow_metal1_pair_is_not_wide(tmp_path):
    path = draw(tmp_path / "narrow.gds", [(METAL1, 0, 0, 0.3, 2), (METAL1, 0.48, 0, 0.78, 2)])
    space = figures(path)["M1.e"]

    assert space.value is None
    assert space.note == "no such wide line"


def test_short_run_is_not_counted(tmp_path):
    path = draw(tmp_path / "short.gds", [(METAL1, 0, 0, 0.5, 2), (METAL1, 0.68, 0, 0.84, 0.9)])
    space = figures(path)["M1.e"]

    assert space.value is None
    assert space.met


def test_metal3_pair_of_very_wide_lines(tmp_path):
    path = draw(tmp_path / "m3.gds", [(METAL3, 0, 0, 12, 12), (METAL3, 0, 12.5, 12, 24.5)])
    measured = figures(path)

    assert measured["M3.f"].value == pytest.approx(0.5, abs=0.005)
    assert not measured["M3.f"].met
    assert measured["M3.e"].value == pytest.approx(0.5, abs=0.005)
    assert measured["M3.e"].met


def test_metal3_run_below_ten_um(tmp_path):
    path = draw(tmp_path / "m3short.gds", [(METAL3, 0, 0, 12, 12), (METAL3, 3, 12.5, 12, 24.5)])
    measured = figures(path)

    assert measured["M3.f"].value is None
    assert measured["M3.e"].value == pytest.approx(0.5, abs=0.005)


@pytest.mark.parametrize("width, run, expected", [
    (6, 60, 4.0),
    (6, 40, None),
    (4, 60, None),
])
def test_topmetal2_wide_lines(tmp_path, width, run, expected):
    path = draw(tmp_path / "tm2.gds", [(TOPMETAL2, 0, 0, run, width), (TOPMETAL2, 0, width + 4, run, 2 * width + 4)])
    space = figures(path)["TM2.bR"]

    if expected is None:
        assert space.value is None
        assert space.met
    else:
        assert space.value == pytest.approx(expected, abs=0.005)
        assert not space.met


def test_topmetal2_inside_an_inductor_is_not_wide(tmp_path):
    lines = [(TOPMETAL2, 0, 0, 60, 6), (TOPMETAL2, 0, 10, 60, 16)]
    path = draw(tmp_path / "ind.gds", lines + [(IND, -5, -5, 65, 21)])

    assert figures(path)["TM2.bR"].note == "no such wide line"


# COMMAND LINE AND BAD FILES

def test_script_prints_both_figures(tmp_path):
    path = draw(tmp_path / "good.gds", tie(0, 0) + [(ACTIV, 3, 0, 8, 1), (METAL1, 0, 0, 0.5, 2), (METAL1, 0.8, 0, 0.96, 2)])
    result = run_script(path)

    assert result.returncode == 0, result.stdout + result.stderr
    printed = dict(FIGURE_LINE.findall(result.stdout))
    assert float(printed["LU.b"]) == pytest.approx(7.0, abs=0.05)
    assert float(printed["M1.e"]) == pytest.approx(0.3, abs=0.005)


def test_script_fails_on_a_missed_figure(tmp_path):
    path = draw(tmp_path / "m1.gds", [(METAL1, 0, 0, 0.5, 2), (METAL1, 0.68, 0, 0.84, 2)])
    result = run_script(path)

    assert result.returncode == 1
    assert "MISSED" in result.stdout


def garbled(folder):
    good = draw(folder / "good.gds", tie(0, 0) + [(ACTIV, 3, 0, 8, 1)])
    truncated = folder / "truncated.gds"
    truncated.write_bytes(good.read_bytes()[:100])
    noise = folder / "noise.gds"
    noise.write_bytes(bytes(range(256)) * 8)
    empty = folder / "empty.gds"
    empty.write_bytes(b"")
    return [folder / "missing.gds", truncated, noise, empty]


def test_bad_files_fail(tmp_path):
    for path in garbled(tmp_path):
        with pytest.raises(rules.RuleError):
            rules.measure(str(path))

        result = run_script(path)
        assert result.returncode != 0, path.name
        assert "FAILED" in result.stdout


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))

    with pytest.raises(rules.RuleError, match="one top cell"):
        rules.measure(str(path))
    assert run_script(path).returncode != 0


def test_one_bad_file_among_good_ones_fails(tmp_path):
    good = draw(tmp_path / "good.gds", tie(0, 0) + [(ACTIV, 3, 0, 8, 1)])

    assert run_script(good).returncode == 0
    assert run_script(good, tmp_path / "missing.gds").returncode != 0
