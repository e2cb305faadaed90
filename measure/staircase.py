import argparse
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, cli, wrdata

MINIMUM_SAMPLES = 5  # on every judged plateau


def plateaus(time, edges, settle):
    """Sample masks from each edge plus settle up to the next edge, the last one to the end."""
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges must be in rising order")
    for edge in edges:
        if not time[0] < edge < time[-1]:
            raise MeasureError(f"edge at {edge:g} s is outside the record "
                               f"({time[0]:g} to {time[-1]:g} s)")

    masks = []
    stops = list(edges[1:]) + [np.inf]
    for number, (edge, stop) in enumerate(zip(edges, stops), 1):
        mask = (time >= edge + settle) & (time < stop)
        if mask.sum() < MINIMUM_SAMPLES:
            raise MeasureError(f"plateau {number} (edge at {edge:g} s) has {mask.sum()} samples "
                               f"after settling, at least {MINIMUM_SAMPLES} needed")
        masks.append(mask)
    return masks


def error_pct(time, vod, vshunt, edges, settle, gain, full_scale=0.5):
    """Worst settled |vod - gain * vshunt| in % of full scale."""
    if settle < 0 or full_scale <= 0:
        raise MeasureError("settle must not be negative and full scale must be positive")
    error = np.abs(vod - gain * vshunt)
    worst = max(error[mask].max() for mask in plateaus(time, np.asarray(edges), settle))
    return 100 * worst / full_scale


def plateau_line(time, vod, vshunt, edges, settle, full_scale=0.5):
    """Settled shunt voltage and output of each plateau, and its deviation from their
    least-squares line in % of full scale.

    Each plateau is the time-weighted mean from its edge plus settle to the next edge, or to the
    end of the record, so a plateau of whole ripple periods averages the ripple out.
    """
    if settle < 0 or full_scale <= 0:
        raise MeasureError("settle must not be negative and full scale must be positive")
    edges = np.asarray(edges, float)
    plateaus(time, edges, settle)
    if edges.size < 3:
        raise MeasureError(f"{edges.size} plateaus, a line needs at least 3")
    stops = list(edges[1:]) + [time[-1]]
    output = np.array([wrdata.mean(*wrdata.window(time, vod, edge + settle, stop))
                       for edge, stop in zip(edges, stops)])
    shunt = np.array([wrdata.mean(*wrdata.window(time, vshunt, edge + settle, stop))
                      for edge, stop in zip(edges, stops)])
    if np.ptp(shunt) <= 0:
        raise MeasureError("every plateau has the same shunt voltage")
    slope, intercept = np.polyfit(shunt, output, 1)
    return shunt, output, 100 * (output - (slope * shunt + intercept)) / full_scale


def linearity_pct(time, vod, vshunt, edges, settle, full_scale=0.5):
    """Worst deviation of the settled plateaus from their least-squares line, in % of full scale."""
    return np.max(np.abs(plateau_line(time, vod, vshunt, edges, settle, full_scale)[2]))


def idd_ma(time, idd, start, stop):
    """Mean supply current in mA, drawn from the supply as a positive number."""
    current = wrdata.mean(*wrdata.window(time, idd, start, stop))
    if current <= 0:
        raise MeasureError(f"mean supply current is {current * 1e3:.4g} mA, "
                           "expected a positive current drawn from the supply")
    return current * 1e3


def range_gain(path):
    """The gain that the deck wrote for its range, as one line 'gain = NUMBER'."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) != 1:
        raise MeasureError(f"{path}: {len(lines)} lines, expected one line 'gain = NUMBER'")
    name, equals, value = lines[0].partition("=")
    try:
        gain = float(value)
    except ValueError:
        gain = None
    if name.strip() != "gain" or not equals or gain is None:
        raise MeasureError(f"{path}: not a line 'gain = NUMBER': {lines[0][:60]!r}")
    if not np.isfinite(gain) or gain <= 0:
        raise MeasureError(f"{path}: gain is {gain:g}, expected a positive number")
    return gain



def parser():
    result = argparse.ArgumentParser(
        prog="measure.staircase",
        description="Settled error and supply current of the channel under a stepping rail "
                    "current. FILE holds two real vectors (wrdata columns: time vod time vshunt), "
                    "IDD_FILE one (time idd). Times are in seconds.")
    result.add_argument("file", metavar="FILE", help="wrdata of vod and vshunt, "
                                                     "relative to SIGNOFF_DIR if set")
    result.add_argument("idd_file", metavar="IDD_FILE", help="wrdata of idd")
    result.add_argument("--edges", type=cli.number_list, required=True,
                        help="start of each rail-current step, comma separated")
    result.add_argument("--settle", type=float, required=True,
                        help="time after each edge before the error is judged")
    gain = result.add_mutually_exclusive_group(required=True)
    gain.add_argument("--gain", type=float, help="ideal gain")
    gain.add_argument("--range", metavar="RANGE_FILE",
                      help="file with the line 'gain = NUMBER' that the deck wrote for its range, "
                           "relative to SIGNOFF_DIR if set")
    result.add_argument("--full-scale", type=float, default=0.5,
                        help="output full scale in V (default 0.5)")
    result.add_argument("--idd-window", type=cli.number_list, required=True, metavar="T1,T2",
                        help="window after start-up and before the first edge for idd")
    cli.add_log_option(result)
    return result


def measure(args):
    if len(args.idd_window) != 2:
        raise MeasureError("--idd-window takes two times")
    start, stop = args.idd_window
    if stop > min(args.edges):
        raise MeasureError("the idd window must end before the first edge")

    gain = range_gain(cli.data_path(args.range)) if args.range else args.gain
    time, (vod, vshunt) = wrdata.read(cli.data_path(args.file), 2, "real")
    idd_time, (idd,) = wrdata.read(cli.data_path(args.idd_file), 1, "real")
    return [("error_pct", error_pct(time, vod, vshunt, args.edges, args.settle,
                                    gain, args.full_scale), 4),
            ("linearity_pct", linearity_pct(time, vod, vshunt, args.edges, args.settle,
                                            args.full_scale), 5),
            ("idd_ma", idd_ma(idd_time, idd, start, stop), 4)]


def main(argv=None):
    return cli.run(parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
