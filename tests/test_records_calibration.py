import pytest

from measure import MeasureError, records_calibration, records_csv
from record_inputs import CURRENTS, SHUNT, write_staircase


# STORED OUTPUT AND ERRORS

@pytest.mark.parametrize("reverse", [False, True])
def test_calibration_removes_a_known_offset(reverse):
    current = CURRENTS[::-1] if reverse else CURRENTS
    vshunt = SHUNT * current
    stored, before, after = records_calibration.calibration(current, 10 * vshunt + 3e-3, vshunt)
    assert stored == pytest.approx(3e-3, rel=1e-9)
    assert before == pytest.approx(0.6, rel=1e-9)
    assert after == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_calibration_leaves_the_gain_error(reverse):
    # At 500 A the 1 % gain error is -5 mV, against +0.5 mV at -50 A.
    current = CURRENTS[::-1] if reverse else CURRENTS
    vshunt = SHUNT * current
    stored, before, after = records_calibration.calibration(current, 9.9 * vshunt - 3e-3, vshunt)
    assert stored == pytest.approx(-3e-3, rel=1e-9)
    assert before == pytest.approx(1.6, rel=1e-9)
    assert after == pytest.approx(1.0, rel=1e-9)


def test_calibration_needs_a_zero_current_step():
    current = CURRENTS[CURRENTS != 0]
    with pytest.raises(MeasureError, match="no step at zero rail current"):
        records_calibration.calibration(current, 1e-3 * current, SHUNT * current)


# RUN FOLDER FILES

def test_calibration_files(tmp_path):
    write_staircase(tmp_path, lambda current: 10 * SHUNT * current - 2e-3)
    figures = dict((name, value) for name, value, _ in records_calibration.analyse_calibration(tmp_path, 4, 4, -0.2e-3))
    assert figures["stored_mv"] == pytest.approx(-2.0, abs=1e-4)
    assert figures["error_before_pct"] == pytest.approx(0.4, abs=1e-4)
    assert figures["error_after_pct"] == pytest.approx(0, abs=1e-4)
    row = records_csv.read_csv(tmp_path / "calibration.csv", records_calibration.CALIBRATION_COLUMNS)
    assert row["sample"][0] == 4 and row["vos_uv"][0] == pytest.approx(-200)
