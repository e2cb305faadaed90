import argparse
import sys

from measure import MeasureError, cli, wrdata

SIDES = ("p", "n")  # the Kelvin inputs inp and inn, in the record's order


def measure(args):
    time, currents = wrdata.read(cli.data_path(args.record), len(SIDES))
    figures = []
    for side, current in zip(SIDES, currents):
        _, ramp = wrdata.window(time, current, time[0], args.ramp)
        _, after = wrdata.window(time, current, args.ramp, args.stop)

        # A working channel always draws the string's current from its inputs, so a trace that
        # carries almost nothing at the end is an open input or a probe that reads nothing.
        if after[-1] < args.floor:
            raise MeasureError(f"the in{side} trace carries {1e6 * after[-1]:.4g} uA into the channel "
                               f"at {1e6 * args.stop:g} us, under {1e6 * args.floor:g} uA")
        print(f"in{side}: largest {1e6 * ramp.max():.3f} uA during the ramp, {1e6 * after.max():.3f} uA "
              f"after it, {1e6 * after[-1]:.3f} uA at the end")
        figures += [(f"ramp_{side}_ua", 1e6 * ramp.max(), 3), (f"after_{side}_ua", 1e6 * after.max(), 3)]
    figures.append(("kelvin_ua", max(value for _, value, _ in figures), 3))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.powerup",
                                     description="Largest current out of each Kelvin input during and after a supply ramp")
    cli.add_log_option(parser)
    parser.add_argument("record", help="wrdata file of the current into the channel at inp and at inn, A")
    parser.add_argument("--ramp", type=float, required=True, help="end of the supply ramp, s")
    parser.add_argument("--stop", type=float, required=True, help="end of the window after the ramp, s")
    parser.add_argument("--floor", type=float, required=True,
                        help="least current at the end of the run, A, under which the input counts as open")
    return cli.run(parser, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
