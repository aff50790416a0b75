import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from farsen.analysis.energy import PORTS
from farsen.analysis.figures import FigureError, compare, logged_value
from farsen.analysis.netlist import MODELS, NetlistError, loads, number, read_cell
from farsen.analysis.operating import points, read_header, vector

CELL = "sa_latch"
INNER = ("q", "qb", "tail")
NODES = ("q", "qb")
DECK = Path(__file__).resolve().parents[2] / "benches" / "delay.sp"
# the bench reads its outputs at half VDD, and regeneration is taken to end when the difference
# between q and qb reaches the same part of VDD
SWING = 0.5


class DelayError(NetlistError):
    pass


@dataclass
class Regeneration:
    net: str
    capacitance: float
    gm: float
    gds: float
    start: float
    swing: float

    @property
    def tau(self):
        return self.capacitance / (self.gm - self.gds)

    @property
    def time(self):
        return self.tau * math.log(self.swing / self.start)


@dataclass
class Estimate:
    metastable: float
    regeneration: Regeneration
    other: Regeneration

    @property
    def total(self):
        return self.regeneration.time


def read_netlist(path):
    """The extracted sa_latch, as `signoff extract` writes it."""
    return read_cell(path, CELL, PORTS, INNER)


def read_input(path):
    """The bench's input in volts, as the step of its lowered bitline from {vdd} to {vdd - INPUT}."""
    path = Path(path)
    if not path.is_file():
        raise DelayError(f"{path}: no such file")
    found = re.findall(r"pulse\(\s*\{\s*vdd\s*\}\s+\{\s*vdd\s*-\s*([^}\s]+)\s*\}", path.read_text(), re.I)
    if len(found) != 1:
        raise DelayError(f"{path}: {len(found)} bitlines stepped from {{vdd}} to {{vdd - INPUT}}, not one")
    try:
        value = number(found[0])
    except ValueError:
        raise DelayError(f"{path}: the input {found[0]} is not a number") from None
    if not value > 0:
        raise DelayError(f"{path}: the input {found[0]} V is not above zero")
    return value


def pair_devices(netlist):
    """The cross-coupled devices that drive each latch node, gated by the other node with their
    other side on the tail (nmos) or on VDD (pmos)."""
    found = {}
    for node, other in zip(NODES, reversed(NODES)):
        devices = []
        for device in netlist.devices:
            kind = MODELS[device.model]["type"]
            rail = "tail" if kind == "n" else "vdd"
            if device.gate == other and {device.drain, device.source} == {node, rail}:
                devices.append(device)
        for kind, name in (("n", "nmos"), ("p", "pmos")):
            if not any(MODELS[device.model]["type"] == kind for device in devices):
                raise DelayError(f"{netlist.name} has no {name} pair device that {other} gates on {node}")
        found[node] = devices
    return found


def coupling(netlist):
    """Capacitance between q and qb, as their wiring to each other and the overlap of each device
    that one gates with a side on the other."""
    farads = sum(value for a, b, value in netlist.capacitors if {a, b} == set(NODES))
    for device in netlist.devices:
        if device.gate in NODES and ({device.drain, device.source} & set(NODES)) - {device.gate}:
            model = MODELS[device.model]
            farads += (model["cgso"] + model["cf"]) * device.width * device.count
    return farads


def capacitances(netlist):
    """Capacitance of each latch node in the differential mode, where the capacitance between q and
    qb carries twice the charge."""
    found = loads(netlist)
    between = coupling(netlist)
    return {node: found[node].total + between for node in NODES}


def requests(netlist):
    """The g_m and g_ds of each pair device at the metastable point, by the name that the deck prints."""
    return {f"{kind}_{device.name.lower()}": vector("metastable", device, kind)
            for devices in pair_devices(netlist).values() for device in devices for kind in ("gm", "gds")}


def estimate(capacitance, values, netlist, vdd, initial):
    """Sense delay of sa_latch from SAE to the rising output at half VDD, as the regeneration of the
    bench's input to SWING times VDD at the metastable point.

    The difference between q and qb grows as exp(t / tau), where tau is the differential capacitance
    of a node over the g_m of the nmos and pmos pair devices that drive it less their g_ds, and the
    slower node sets it. The fall of q and qb from VDD to the metastable point and the rise of the
    output are left out, as both overlap the regeneration. The difference already grows while the
    nodes fall, and the output leaves VSS as soon as its node falls below the metastable point.
    Gates are taken at their full oxide capacitance and junctions at zero bias, with the tt constants
    of the netlist reader, while g_m and g_ds come from the corner's models."""
    metastable = values["metastable"]
    if not vdd > metastable:
        raise DelayError(f"the metastable point of {metastable:.4g} V is not below the supply of {vdd} V")
    swing = SWING * vdd
    if not swing > initial:
        raise DelayError(f"the input of {initial * 1e3:.4g} mV is not below the swing of {swing * 1e3:.4g} mV")
    regenerations = []
    for node, devices in pair_devices(netlist).items():
        gm = sum(values[f"gm_{device.name.lower()}"] for device in devices)
        gds = sum(values[f"gds_{device.name.lower()}"] for device in devices)
        if not gm > gds:
            raise DelayError(f"{node} does not regenerate, with g_m {gm * 1e6:.4g} uS against g_ds {gds * 1e6:.4g} uS")
        regenerations.append(Regeneration(node, capacitance[node], gm, gds, initial, swing))
    slower, faster = sorted(regenerations, key=lambda phase: phase.tau, reverse=True)
    return Estimate(metastable, slower, faster)


def table(result):
    regeneration = result.regeneration
    return "\n".join([
        f"metastable point: q and qb at {result.metastable:.4f} V",
        f"regeneration of {regeneration.net}: {regeneration.capacitance * 1e15:.2f} fF, g_m {regeneration.gm * 1e6:.1f} uS "
        f"less g_ds {regeneration.gds * 1e6:.2f} uS, tau {regeneration.tau * 1e12:.1f} ps, "
        f"from {regeneration.start * 1e3:.0f} mV to {regeneration.swing * 1e3:.0f} mV, {regeneration.time * 1e12:.1f} ps",
        f"slower node: {regeneration.net} (tau of {result.other.net} {result.other.tau * 1e12:.1f} ps)",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m farsen.analysis.delay",
                                     description="Estimate of the sense delay of sa_latch from regeneration.")
    parser.add_argument("netlist", type=Path, nargs="?", help="extracted sa_latch, as signoff extract writes it")
    parser.add_argument("--vdd", type=float, help="supply in volts (default SIGNOFF_VDD)")
    parser.add_argument("--header", type=Path, help="models, .temp and .params, or a bench's run.sp that holds them (default SIGNOFF_HEADER)")
    parser.add_argument("--bench", type=Path, default=DECK, help="the delay bench, whose lowered bitline gives the input")
    parser.add_argument("--work", type=Path, default=Path("build/delay_estimate"), help="folder for the operating point deck")
    parser.add_argument("--simulated", type=float, metavar="PS", help="the delay bench's t_sense_ps, to compare with")
    parser.add_argument("--run", type=Path, metavar="DIR",
                        help="a delay bench run: the header and input of its run.sp, its cells.spice and the t_sense_ps of its run.log")
    args = parser.parse_args(argv)

    vdd = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
    try:
        if vdd is None:
            raise DelayError("no supply: give --vdd or set SIGNOFF_VDD")
        vdd = float(vdd)
        netlist, simulated, work = args.netlist, args.simulated, args.work

        # a post's SIGNOFF_HEADER names a file that its folder does not hold, so the run's own deck is read
        if args.run is not None:
            netlist = netlist or args.run / "cells.spice"
            header = read_header(args.run / "run.sp")
            initial = read_input(args.run / "run.sp")
            simulated = logged_value(args.run / "run.log", "t_sense_ps")
            work = args.run / "estimate"
        else:
            source = args.header or os.environ.get("SIGNOFF_HEADER")
            if source is None:
                raise DelayError("no models: give --header or set SIGNOFF_HEADER")
            header = read_header(source, whole=True)
            initial = read_input(args.bench)
        if netlist is None:
            raise DelayError("no netlist: give one or --run")
        cell = read_netlist(netlist)
        values = points(header, Path(netlist).read_text(), cell, vdd, work, requests(cell))
        result = estimate(capacitances(cell), values, cell, vdd, initial)
    except (NetlistError, ValueError) as error:
        print(f"delay: {error}", file=sys.stderr)
        return 1
    print(table(result))
    print(f"delay_est_ps = {result.total * 1e12:.4g}")

    # the run's verdict is a figure, so that signoff judges it like any other
    if simulated is not None:
        try:
            ratio = compare("delay", result.total * 1e12, simulated)
            ok = 1
        except FigureError as error:
            print(f"delay: {error}")
            ratio, ok = result.total * 1e12 / simulated if simulated else float("nan"), 0
        print(f"delay_ratio = {ratio:.4g}")
        if args.run is not None:
            print(f"delay_estimate_ok = {ok}")
        elif not ok:
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
