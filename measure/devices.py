import argparse
import re
import sys
from dataclasses import dataclass

from measure import MeasureError, cli

# The kit's transistor subcircuits, whose inner PSP device carries the operating point.
KIT_TRANSISTORS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
LISTING_LINE = re.compile(r"^\s*\d+\s*:\s?(.*)$")
SHOW_VALUE = re.compile(r"^\s*(\w+)\s+(\S+)\s*$")
MARGIN_VALUES = ("vds", "vdss", "ids")


@dataclass
class Transistor:
    name: str          # as ngspice names it, n.xota.x12.nsg13_lv_nmos
    kind: str          # nmos or pmos
    drain: str
    gate: str
    source: str
    vds: float = None
    vdss: float = None
    ids: float = None

    def margin(self):
        """VDS - VDSsat in V, taking the drain as whichever end the device sees as drain."""
        return abs(self.vds) - self.vdss

    def label(self):
        return self.name.split(".", 1)[1].rsplit(".", 1)[0]


# NETLIST
# ngspice's logical listing: every subcircuit as written and every instance at the top level.

def read_listing(path):
    try:
        text = open(path, errors="replace").read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the listing ({error.strerror})") from None
    subcircuits, top, current = {}, [], None
    for raw in text.splitlines():
        match = LISTING_LINE.match(raw)
        if not match:
            continue
        words = match.group(1).split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = []
            for word in words[2:]:
                if word.lower() == "params:" or "=" in word:
                    break
                ports.append(word.lower())
            current = subcircuits[words[1].lower()] = {"ports": ports, "lines": []}
        elif keyword == ".ends":
            current = None
        elif not keyword.startswith((".", "*")):
            (current["lines"] if current else top).append([word.lower() for word in words])
    if not top:
        raise MeasureError(f"{path}: no instance at the top level, not an ngspice listing")
    return subcircuits, top


def inner_device(subcircuits, cell):
    for words in subcircuits[cell]["lines"]:
        if words[0].startswith("n"):
            return words[0]
    raise MeasureError(f"the kit's {cell} holds no device")


def transistors(subcircuits, top):
    """Every kit transistor of the netlist, with its terminals named as ngspice names the nets."""
    found = []

    def walk(lines, path, nets):
        def net(name):
            if name in nets:
                return nets[name]
            return ".".join(path + [name]) if path and name != "0" else name

        for words in lines:
            if not words[0].startswith("x"):
                continue
            # A net may share a subcircuit's name, so the cell is the first that fits its port count.
            cells = [(place, word) for place, word in enumerate(words[1:], 1) if word in subcircuits]
            fitting = [word for place, word in cells if len(subcircuits[word]["ports"]) == place - 1]
            if not fitting:
                if cells:
                    raise MeasureError(f"{'.'.join(path + [words[0]])}: no subcircuit fits its nodes")
                continue
            cell = fitting[0]
            ports = subcircuits[cell]["ports"]
            connected = [net(word) for word in words[1:1 + len(ports)]]
            if cell in KIT_TRANSISTORS:
                drain, gate, source = connected[:3]
                name = "n." + ".".join(path + [words[0], inner_device(subcircuits, cell)])
                found.append(Transistor(name, KIT_TRANSISTORS[cell], drain, gate, source))
            else:
                walk(subcircuits[cell]["lines"], path + [words[0]], dict(zip(ports, connected)))

    walk(top, [], {})
    return found


# OPERATING POINT
# 'set altshow' then 'show all : vds vdss ids' writes one block a device, under its full name.

def read_show(path, names=MARGIN_VALUES):
    try:
        text = open(path, errors="replace").read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the device values ({error.strerror})") from None
    values, name = {}, None
    for line in text.splitlines():
        if line and not line[0].isspace() and line.rstrip().endswith(":"):
            name = line.strip()[:-1].lower()
            values[name] = {}
            continue
        match = SHOW_VALUE.match(line)
        if match and name and match.group(1) in names:
            try:
                values[name][match.group(1)] = float(match.group(2))
            except ValueError:
                continue  # other devices print question marks for a parameter they lack
    if not values:
        raise MeasureError(f"{path}: no device values, not the output of 'show'")
    return values


def operating_point(listing, show):
    devices = transistors(*read_listing(listing))
    values = read_show(show)
    for device in devices:
        found = values.get(device.name)
        if not found or set(found) != {"vds", "vdss", "ids"}:
            raise MeasureError(f"{show}: no vds, vdss and ids for {device.name}")
        device.vds, device.vdss, device.ids = found["vds"], found["vdss"], found["ids"]
    return devices


# CHECKS

def pair(devices, common, others):
    """Devices with one diffusion end on the common net and the other on one of the others."""
    return [device for device in devices
            if {device.drain, device.source} & {common}
            and ({device.drain, device.source} - {common}) & set(others)]


def worst(devices):
    """Least margin over the devices, leaving out shorted dummies."""
    counted = [device for device in devices if device.drain != device.source]
    if not counted:
        raise MeasureError("no transistor to check")
    return min(counted, key=Transistor.margin), len(counted)


def measure_pair(args):
    devices = pair(operating_point(cli.data_path(args.listing), cli.data_path(args.show)),
                   args.common, args.others)
    if not devices:
        raise MeasureError(f"no transistor between {args.common} and {', '.join(args.others)}")
    least = min(devices, key=Transistor.margin)
    current = sum(abs(device.ids) for device in devices)
    print(f"input pair: {len(devices)} devices, least margin {least.margin():.4f} V "
          f"({least.label()}), current {current:.4g} A")
    if least.margin() < args.margin:
        raise MeasureError(f"{least.label()} has {1e3 * least.margin():.1f} mV of saturation "
                           f"margin, under {1e3 * args.margin:.0f} mV")
    if current < args.current:
        raise MeasureError(f"the pair carries {current:.4g} A, under {args.current:g} A")
    return []


def tap_switches(devices, signal_nets):
    """Devices with both diffusion ends on the signal nets, which are the OTA inputs and the taps."""
    return [device for device in devices
            if device.drain != device.source and {device.drain, device.source} <= set(signal_nets)]


def range_devices(devices, signal_nets, drive_nets):
    """Tap switches (both diffusion ends on signal nets) and the inverters that drive them.

    An inverter is gated by a drive net and drives a drive net or a switch's gate. The switches
    of one range are gated by a drive net too, so a switch moved off the taps is not taken for one.
    """
    switches = tap_switches(devices, signal_nets)
    outputs = set(drive_nets) | {device.gate for device in switches}
    drivers = [device for device in devices
               if device not in switches and device.gate in drive_nets
               and {device.drain, device.source} & outputs]
    return switches, drivers


def start_up_devices(devices, ngate, pgate, sense, ground):
    """The reference branch, the device that pulls pgate at start-up, and every device on the sense net.

    The reference is an NMOS with drain and gate on ngate and its source on ground, the start-up
    device is gated by sense between pgate and ground. Fingers drawn either way round count.
    """
    reference = [device for device in devices
                 if device.kind == "nmos" and device.gate == ngate and {device.drain, device.source} == {ngate, ground}]
    injectors = [device for device in devices if device.gate == sense and {device.drain, device.source} == {pgate, ground}]
    watching = [device for device in devices if sense in (device.drain, device.gate, device.source)]
    return reference, injectors, watching


def measure_margins(args):
    least, count, at = None, 0, None
    for show in args.runs:
        devices = operating_point(cli.data_path(args.listing), cli.data_path(show))
        if args.switch_nets or args.drive_nets:
            switches, drivers = range_devices(devices, args.switch_nets, args.drive_nets)
            if not switches or not drivers:
                raise MeasureError(f"{len(switches)} range switches on {', '.join(args.switch_nets)} and "
                                   f"{len(drivers)} drive devices on {', '.join(args.drive_nets)}, "
                                   "the range devices are not where the check looks")
            devices = [device for device in devices if device not in switches + drivers]
        if args.start_up:
            reference, injectors, watching = start_up_devices(devices, *args.start_up)
            if not reference or not injectors:
                raise MeasureError(f"{len(reference)} reference devices on {args.start_up[0]} and "
                                   f"{len(injectors)} start-up devices from {args.start_up[1]}, "
                                   "the start-up circuit is not where the check looks")
            devices = [device for device in devices if device not in watching]
        device, count = worst(devices)
        if least is None or device.margin() < least.margin():
            least, at = device, show
    if args.switch_nets or args.drive_nets:
        print(f"left out {len(switches)} range switches and {len(drivers)} switch-drive devices")
    if args.start_up:
        print(f"left out {len(watching)} start-up devices on {args.start_up[2]}, beside a reference "
              f"branch of {len(reference)} pieces")
    print(f"checked {count} transistors in each of {len(args.runs)} operating points")
    print(f"least margin: {least.label()} at {at}, VDS {least.vds:.4f} V, VDSsat {least.vdss:.4f} V, "
          f"drain {least.drain}, gate {least.gate}, source {least.source}")
    return [("worst_mv", 1e3 * least.margin(), 2)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.devices",
                                     description="Saturation margins of the kit transistors after an .op")
    cli.add_log_option(parser)
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("pair", help="fail unless a pair keeps its margin and current")
    check.add_argument("listing")
    check.add_argument("show")
    check.add_argument("common", help="the net both devices share, such as xota.tail")
    check.add_argument("others", nargs="+", help="the nets at their other ends")
    check.add_argument("--margin", type=float, default=0.05, help="least VDS - VDSsat, V")
    check.add_argument("--current", type=float, required=True, help="least total current, A")
    sweep = commands.add_parser("margins", help="least margin over every transistor")
    sweep.add_argument("listing")
    sweep.add_argument("runs", nargs="+", help="one show output for each operating point")
    sweep.add_argument("--start-up", nargs=4, metavar=("NGATE", "PGATE", "SENSE", "GROUND"),
                       help="the reference's nets; every device on SENSE is left out, and the check fails "
                            "without a reference branch on NGATE or a start-up device from PGATE")
    sweep.add_argument("--switch-nets", nargs="+", default=[],
                       help="OTA inputs and taps; a device with both ends on them is a tap switch, left out")
    sweep.add_argument("--drive-nets", nargs="+", default=[],
                       help="range select and its complement; a device gated by one that drives one "
                            "or a switch's gate is left out")
    return cli.run(parser, lambda args: (measure_pair if args.command == "pair" else measure_margins)(args), argv)

if __name__ == "__main__":
    sys.exit(main())
