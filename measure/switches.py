import argparse
import math
import sys

from measure import MeasureError, cli, wrdata
from measure.devices import read_listing, read_show, tap_switches, transistors

VALUES = ("vds", "ids", "gds", "ide", "ise")
CLEAR = 1e3  # least ratio of the on switch's conductance to an off switch's
LEAST_VDS = 1e-3  # V across an off switch, under which its leakage is not measured


def switch_groups(devices, inputs, taps):
    """For each OTA input, its tap switches grouped by the tap at their other end."""
    switches = tap_switches(devices, list(inputs) + list(taps))
    groups = {net: {} for net in inputs}
    for device in switches:
        ends = {device.drain, device.source}
        held = [net for net in inputs if net in ends]
        if len(held) != 1:
            raise MeasureError(f"{device.label()} runs from {device.drain} to {device.source}, "
                               "not from one OTA input to a tap")
        (tap,) = ends - set(held)
        groups[held[0]].setdefault(tap, []).append(device)
    return groups


def judge_input(net, groups, values):
    """(on-resistance in Ohm, tap of the on switch, worst off-switch current in A) of one OTA input."""
    if len(groups) < 2:
        raise MeasureError(f"{net} has switches to {len(groups)} tap(s), so no switch is off")
    conductance = {tap: sum(values[device.name]["gds"] for device in group) for tap, group in groups.items()}
    on = max(conductance, key=conductance.get)
    for tap, value in conductance.items():
        if tap != on and not conductance[on] > CLEAR * abs(value):
            raise MeasureError(f"{net}: the switches to {on} and {tap} conduct {conductance[on]:.4g} and "
                               f"{value:.4g} S, so neither is clearly on")

    leakage = 0.0
    for tap, group in groups.items():
        if tap == on:
            continue
        across = max(abs(values[device.name]["vds"]) for device in group)
        if across < LEAST_VDS:
            raise MeasureError(f"{net}: the off switch to {tap} has {1e3 * across:.3g} mV across it, "
                               "too little to measure its leakage")
        # PSP swaps drain and source inside when it sees the device reversed, and gives the terminal
        # currents in that order, so the larger of the two diffusion currents is taken.
        current = sum(max(abs(values[device.name]["ide"]), abs(values[device.name]["ise"])) for device in group)
        channel = sum(abs(values[device.name]["ids"]) for device in group)
        print(f"{net}: off switch to {tap}, {1e12 * current:.4g} pA at its leakier end "
              f"({1e12 * channel:.4g} pA in the channel) with {1e3 * across:.2f} mV across it")
        leakage = max(leakage, current)
    print(f"{net}: on switch to {on}, {1 / conductance[on]:.2f} Ohm")
    return 1 / conductance[on], on, leakage


def capacitance(path):
    """Capacitance at an input from a wrdata file of its voltage and the current into the network."""
    frequency, (voltage, current) = wrdata.read(path, 2, "complex")
    if abs(voltage[0]) == 0:
        raise MeasureError(f"{path}: the input does not move, so the probe is not connected")
    farad = (current[0] / voltage[0]).imag / (2 * math.pi * frequency[0])
    if farad <= 0:
        raise MeasureError(f"{path}: {1e15 * farad:.4g} fF, the network's admittance is not capacitive")
    return farad


def measure(args):
    if len(args.ac) != len(args.inputs):
        raise MeasureError(f"{len(args.ac)} AC records for {len(args.inputs)} OTA inputs")
    devices = transistors(*read_listing(cli.data_path(args.listing)))
    values = read_show(cli.data_path(args.show), VALUES)
    groups = switch_groups(devices, args.inputs, args.taps)
    for device in (device for taps in groups.values() for group in taps.values() for device in group):
        if set(values.get(device.name, {})) != set(VALUES):
            raise MeasureError(f"{args.show}: no {', '.join(VALUES)} for {device.name}")

    resistance, leakage, load = 0.0, 0.0, 0.0
    for net, record in zip(args.inputs, args.ac):
        ohm, _, current = judge_input(net, groups[net], values)
        farad = capacitance(cli.data_path(record))
        print(f"{net}: {1e15 * farad:.2f} fF of switch and tap capacitance")
        resistance, leakage, load = max(resistance, ohm), max(leakage, current), max(load, farad)
    return [("on_ohm", resistance, 2), ("capacitance_pf", 1e12 * load, 4), ("leakage_na", 1e9 * leakage, 6)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.switches",
                                     description="On-resistance, capacitance and leakage of the tap switches")
    cli.add_log_option(parser)
    parser.add_argument("listing")
    parser.add_argument("show", help="'show all : vds ids gds ide ise' after the operating point")
    parser.add_argument("--inputs", nargs="+", required=True, help="the OTA input nets, such as xp xn")
    parser.add_argument("--taps", nargs="+", required=True, help="the tap nets the switches join them to")
    parser.add_argument("--ac", nargs="+", required=True,
                        help="for each input, wrdata of its voltage and the current into the network")
    return cli.run(parser, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
