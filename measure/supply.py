import argparse
import re
import sys

from measure import MeasureError, cli
from measure.devices import read_listing, transistors

NODE_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


# NODE VOLTAGES
# 'print all > FILE' after an .op writes one 'name = value' line a vector.

def read_nodes(path):
    try:
        text = open(path, errors="replace").read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the node voltages ({error.strerror})") from None
    nodes = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = NODE_LINE.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a 'name = value' line")
        try:
            nodes[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
    if not nodes:
        raise MeasureError(f"{path}: no node voltages")
    return nodes


# NETS
# A resistive extraction splits a net into pieces named NET__SUFFIX, inside the instance's path.

def on_net(net, name):
    leaf = net.rsplit(".", 1)[-1]
    return net == name or leaf == name or leaf.startswith(name + "__")


def fold_sources(devices, fold, supply):
    """Supply-side nets of the PMOS devices between a piece of the fold net and a piece of the supply."""
    found = []
    for device in devices:
        if device.kind != "pmos":
            continue
        for inner, outer in ((device.drain, device.source), (device.source, device.drain)):
            if (inner == fold or inner.startswith(fold + "__")) and on_net(outer, supply):
                found.append(outer)
    return found


def level(nodes, nets):
    try:
        return sum(nodes[net] for net in nets) / len(nets)
    except KeyError as error:
        raise MeasureError(f"no voltage for net {error.args[0]}") from None


def measure(args):
    devices = transistors(*read_listing(cli.data_path(args.listing)))
    nodes = read_nodes(cli.data_path(args.nodes))
    if args.supply not in nodes:
        raise MeasureError(f"no voltage for the supply pin {args.supply}")

    levels = []
    for fold in args.folds:
        nets = fold_sources(devices, fold, args.supply)
        if not nets:
            raise MeasureError(f"no PMOS between {fold} and {args.supply}")
        levels.append(level(nodes, nets))
        print(f"{fold}: {len(nets)} fold-source fingers, mean source {levels[-1]:.6f} V")
    pin = nodes[args.supply]
    return [("drop_p_mv", 1e3 * (pin - levels[0]), 3),
            ("drop_n_mv", 1e3 * (pin - levels[1]), 3),
            ("half_difference_uv", 1e6 * (levels[0] - levels[1]), 2)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.supply",
                                     description="Supply level at the fold sources of each half after an .op")
    cli.add_log_option(parser)
    parser.add_argument("listing", help="ngspice listing of the run")
    parser.add_argument("nodes", help="node voltages written by 'print all'")
    parser.add_argument("folds", nargs=2, help="the fold nets of the two halves, such as xdut.xota.foldp")
    parser.add_argument("--supply", default="vdd", help="the supply net and pin")
    return cli.run(parser, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
