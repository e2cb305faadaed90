import csv
from pathlib import Path

import numpy as np

from measure import MeasureError

WAVE_ROWS = 5000


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(columns)
        writer.writerows([f"{value:.9g}" if isinstance(value, float) else value for value in row]
                         for row in rows)


def read_csv(path, columns):
    """Rows of a CSV file with exactly these columns, as a dict of float arrays."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or tuple(field.strip() for field in lines[0]) != tuple(columns):
        raise MeasureError(f"{path}: the header is not {','.join(columns)}")
    rows = [number_row(path, number, fields, len(columns))
            for number, fields in enumerate(lines[1:], 2) if fields]
    if not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    return {name: data[:, i] for i, name in enumerate(columns)}


def number_row(path, number, fields, count):
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise MeasureError(f"{path}:{number}: not a row of numbers") from None
    if len(values) != count:
        raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {count}")
    if not all(np.isfinite(values)):
        raise MeasureError(f"{path}:{number}: NaN or infinite value")
    return values


def resample(time, *values):
    """An even grid over the record and the values on it, at most WAVE_ROWS points.

    Waveforms are resampled before they are written, because ngspice steps are uneven.
    """
    grid = np.linspace(time[0], time[-1], min(time.size, WAVE_ROWS))
    return grid, *(np.interp(grid, time, points) for points in values)
