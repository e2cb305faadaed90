import argparse
import sys

import numpy as np

from measure import MeasureError, cli, wrdata


def analyse(time, vod, t_step, step=0.2, reach=0.02, band=0.005, hold=100e-9, before=50e-9,
            band_volts=None):
    """Settling time after t_step, and the step that was actually measured.

    The band is band times the step, or band_volts where it is given.
    """
    if band_volts is None:
        band_volts = band * abs(step)
    settings = (t_step, step, reach, band, hold, before, band_volts)
    if not np.all(np.isfinite(settings)) or step == 0 or min(reach, band, hold, before,
                                                                band_volts) <= 0:
        raise MeasureError("settings must be finite, the step not zero, "
                           "and reach, band, hold and before positive")

    # LEVELS BEFORE AND AFTER
    initial = wrdata.mean(*wrdata.window(time, vod, t_step - before, t_step))
    if time[-1] - hold <= t_step:
        raise MeasureError("the hold window reaches back to the step")
    times, points = wrdata.window(time, vod, time[-1] - hold, time[-1])
    final = wrdata.mean(times, points)
    drift = np.ptp(points)
    if drift > band_volts / 4:
        raise MeasureError(f"output still moves by {drift * 1e3:.3f} mV in the last "
                           f"{hold * 1e9:g} ns, more than a quarter of the band")

    # A dead or railed channel never leaves its own band, so its size is checked first.
    measured = final - initial
    if abs(measured - step) > reach * abs(step):
        raise MeasureError(f"output step is {measured * 1e3:.2f} mV, expected "
                           f"{step * 1e3:.1f} mV within {reach * 100:g}%")

    # LAST EXCURSION
    error = vod - final
    outside = np.flatnonzero((np.abs(error) > band_volts) & (time >= t_step))
    if not outside.size:
        raise MeasureError(f"output is inside the band already at {t_step:g} s, "
                           "so the step came earlier")
    last = outside[-1]  # the hold check keeps the last sample inside the band
    edge = np.sign(error[last]) * band_volts
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    settled = time[last] + fraction * (time[last + 1] - time[last])

    return {"settle_ns": (settled - t_step) * 1e9, "step_mv": measured * 1e3}


def parser():
    result = argparse.ArgumentParser(
        prog="measure.settle",
        description="Settling time of a differential output step. FILE holds one real vector "
                    "(wrdata columns: time vod). Times are in seconds.")
    result.add_argument("file", metavar="FILE", help="wrdata file, relative to SIGNOFF_DIR if set")
    result.add_argument("--t-step", type=float, required=True, help="start of the input step")
    result.add_argument("--step", type=float, default=0.2,
                        help="expected output step in V, sign included (default 0.2)")
    result.add_argument("--reach", type=float, default=0.02,
                        help="allowed error of the measured step, a fraction of --step (default 0.02)")
    band = result.add_mutually_exclusive_group()
    band.add_argument("--band", type=float, default=0.005,
                      help="settling band, a fraction of --step (default 0.005)")
    band.add_argument("--band-volts", type=float,
                      help="settling band in V, in place of --band")
    result.add_argument("--hold", type=float, default=100e-9,
                        help="end of the record that sets the final value (default 100e-9)")
    result.add_argument("--before", type=float, default=50e-9,
                        help="window before --t-step that sets the initial value (default 50e-9)")
    cli.add_log_option(result)
    return result


def measure(args):
    time, vectors = wrdata.read(cli.data_path(args.file), 1, "real")
    figures = analyse(time, vectors[0], args.t_step, args.step, args.reach, args.band,
                      args.hold, args.before, args.band_volts)
    return [("settle_ns", figures["settle_ns"], 2), ("step_mv", figures["step_mv"], 3)]


def main(argv=None):
    return cli.run(parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
