import argparse
import sys

import numpy as np

from measure import MeasureError, cli, settle, wrdata


def switch_times(time, vod, vshunt, edges, gains, reach=0.03, band_volts=2.5e-3, hold=500e-9,
                 before=200e-9):
    """Settling time after a gsel edge to the high-gain range and after the edge back, in s.

    Each edge is judged on the record up to the next edge, or to the end, and its expected
    step is the gain difference times the shunt voltage held before the first edge.
    """
    edges = np.asarray(edges, float)
    low, high = gains
    if edges.size != 2 or not edges[0] < edges[1]:
        raise MeasureError("edges must be two rising times, to the high range and back")
    if not time[0] < edges[0] or not edges[1] < time[-1]:
        raise MeasureError(f"edges at {edges[0]:g} and {edges[1]:g} s are not inside the record "
                           f"({time[0]:g} to {time[-1]:g} s)")
    if not np.all(np.isfinite([low, high])) or not 0 < low < high:
        raise MeasureError("gains must be finite, positive and in rising order")

    # STEADY SHUNT VOLTAGE
    shunt = wrdata.mean(*wrdata.window(time, vshunt, edges[0] - before, edges[0]))
    _, points = wrdata.window(time, vshunt, edges[0] - before, time[-1])
    if np.ptp(points) > 0.01 * abs(shunt):
        raise MeasureError(f"shunt voltage moves by {np.ptp(points) * 1e6:.2f} uV, "
                           "more than 1% of its value, so the rail current is not steady")
    if shunt <= 0:
        raise MeasureError(f"shunt voltage is {shunt * 1e3:.4g} mV, expected a positive one")

    # EACH EDGE UP TO THE NEXT
    step = (high - low) * shunt
    results = []
    stops = [edges[1], time[-1]]
    for edge, stop, sign in zip(edges, stops, (1, -1)):
        inside = time <= stop
        try:
            figures = settle.analyse(time[inside], vod[inside], edge, sign * step, reach,
                                     hold=hold, before=before, band_volts=band_volts)
        except MeasureError as error:
            raise MeasureError(f"edge at {edge:g} s: {error}") from None
        results.append((figures["settle_ns"] * 1e-9, figures["step_mv"] * 1e-3))
    return results, step



def parser():
    result = argparse.ArgumentParser(
        prog="measure.rangeswitch",
        description="Settling of the differential output after gsel switches to the high-gain "
                    "range and back at a steady rail current. FILE holds two real vectors "
                    "(wrdata columns: time vod time vshunt). Times are in seconds.")
    result.add_argument("file", metavar="FILE", help="wrdata of vod and vshunt, "
                                                     "relative to SIGNOFF_DIR if set")
    result.add_argument("--edges", type=cli.number_list, required=True, metavar="UP,DOWN",
                        help="times of the gsel edges to the high range and back")
    result.add_argument("--gains", type=cli.number_list, required=True, metavar="LOW,HIGH",
                        help="gains of the two ranges")
    result.add_argument("--reach", type=float, default=0.03,
                        help="allowed error of each measured step, a fraction of the expected "
                             "step (default 0.03)")
    result.add_argument("--band-volts", type=float, default=2.5e-3,
                        help="settling band in V (default 2.5e-3)")
    result.add_argument("--hold", type=float, default=500e-9,
                        help="end of each edge's record that sets its final value (default 500e-9)")
    result.add_argument("--before", type=float, default=200e-9,
                        help="window before each edge that sets its initial value (default 200e-9)")
    cli.add_log_option(result)
    return result


def measure(args):
    if len(args.gains) != 2:
        raise MeasureError("--gains takes two gains")
    time, (vod, vshunt) = wrdata.read(cli.data_path(args.file), 2, "real")
    results, _ = switch_times(time, vod, vshunt, args.edges, args.gains, args.reach,
                              args.band_volts, args.hold, args.before)
    (up, step_up), (down, step_down) = results
    return [("up_us", up * 1e6, 3), ("down_us", down * 1e6, 3),
            ("switch_us", max(up, down) * 1e6, 3),
            ("step_up_mv", step_up * 1e3, 2), ("step_down_mv", step_down * 1e3, 2)]


def main(argv=None):
    return cli.run(parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
