import numpy as np

from measure import MeasureError
from measure.records_csv import write_csv
from measure.records_ranges import GAINS
from measure.records_staircase import CURRENT_TOLERANCE, FULL_SCALE, staircase_steps, worst

IDEAL_GAIN = GAINS["A"]   # V/V, the calibration's range

CALIBRATION_COLUMNS = ("sample", "seed", "vos_uv", "stored_mv", "error_before_pct", "error_after_pct")


def calibration(current, vod, vshunt, gain=IDEAL_GAIN, full_scale=FULL_SCALE,
                tolerance=CURRENT_TOLERANCE):
    """Stored zero-current output, and the worst |vod - gain * vshunt| before and after removing it, in %."""
    current, vod, vshunt = (np.asarray(values, float) for values in (current, vod, vshunt))
    zero = np.argmin(np.abs(current))
    if not abs(current[zero]) <= tolerance:
        raise MeasureError(f"no step at zero rail current (nearest {current[zero]:g} A)")
    stored = vod[zero]
    error = vod - gain * vshunt
    return stored, 100 * abs(worst(error)) / full_scale, 100 * abs(worst(error - stored)) / full_scale


def analyse_calibration(folder, sample, seed, vos):
    (current, vod, vshunt), _ = staircase_steps(folder)
    stored, before, after = calibration(current, vod, vshunt)
    write_csv(folder / "calibration.csv", CALIBRATION_COLUMNS,
              [(sample, seed, 1e6 * vos, 1e3 * stored, before, after)])
    return [("vos_uv", 1e6 * vos, ".2f"),
            ("stored_mv", 1e3 * stored, ".4f"),
            ("error_before_pct", before, ".4f"),
            ("error_after_pct", after, ".4f")]
