import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from farsen.analysis.bench_load import input_load, read_statement
from farsen.analysis.figures import FigureError, compare, logged_value
from farsen.analysis.netlist import MODELS, Load, NetlistError, channel, loads, read_cell, read_subcircuits

CELL = "sa_latch"
PORTS = ("BL", "BLB", "SAE", "PRE_N", "DOUT", "DOUTB", "VDD", "VSS")
INNER = ("q", "qb", "tail")
HELPERS = Path(__file__).resolve().parents[2] / "benches" / "sky130" / "helpers.sp"
# the energy bench's cycle and the next one may differ by this part of the next one
STEADY = 0.02

# BSIM vth from an ngspice op at tt and 1.8 V, of the latch nmos (w 1.3, l 0.5) with its gate and
# drain at VDD and its source at 1.0 V, and of the latch pmos (w 0.42, l 0.15) with its drain at half VDD
THRESHOLD = {
    "latch nmos above the tail": 0.83,
    "latch pmos": 0.70,
}

# swing of each switched net over one reset and one sense, in volts. While SAE is low the tail is
# pulled up through the nmos pair to a threshold below VDD. The sense pulls the tail and one latch
# node to VSS, and the held node dips by about a pmos threshold before the pmos pair restores it.
SWING = {
    "falling latch": lambda vdd: vdd,
    "held latch": lambda vdd: THRESHOLD["latch pmos"],
    "tail": lambda vdd: vdd - THRESHOLD["latch nmos above the tail"],
    "SAE": lambda vdd: vdd,
    "SAE driver": lambda vdd: vdd,
    "PRE_N": lambda vdd: vdd,
    "rising output": lambda vdd: vdd,
}

# the latch node that falls and the output that then rises
SIGNS = (("q", "qb", "DOUTB"), ("qb", "q", "DOUT"))


class EnergyError(NetlistError):
    pass


@dataclass
class Row:
    net: str
    load: Load
    swing: float

    def energy_fj(self, vdd):
        return self.load.total * self.swing * vdd * 1e15


@dataclass
class Estimate:
    vdd: float
    falling: str
    rows: list
    other_fj: float
    left_out: float = 0.0

    @property
    def total_fj(self):
        return sum(row.energy_fj(self.vdd) for row in self.rows)

    def row(self, net):
        return next(row for row in self.rows if row.net == net)


@dataclass
class Bench:
    driver_inner: Load
    driver_output: Load
    output_load: Load


def read_netlist(path):
    """The extracted sa_latch, as `signoff extract` writes it."""
    return read_cell(path, CELL, PORTS, INNER)


def read_bench(path=HELPERS, load=None):
    """The SAE driver of the benches, which adds to SAE, and their output load, which adds to the
    rising output. The load is taken as the statement beside the helpers gives it (or load), not from
    the helpers, so that a load drawn otherwise in the benches moves the estimate's ratio. The PRE_N
    driver is left out, as the bench takes off its draw with nothing attached."""
    path = Path(path)
    found = read_subcircuits(path, wanted={"sae_driver"}, geometry=False)
    if "sae_driver" not in found:
        raise EnergyError(f"{path}: has no .subckt sae_driver")
    missing = [port.upper() for port in ("in", "out") if port not in found["sae_driver"].ports]
    if missing:
        raise EnergyError(f"{path}: sae_driver has no port {', '.join(missing)}")
    driver = found["sae_driver"]
    driver_loads = loads(driver)
    inner = [net for net in sorted(driver.nets()) if net not in driver.ports]
    if not inner:
        raise EnergyError(f"{path}: sae_driver has no net between its stages")
    driver_inner = Load()
    for net in inner:
        driver_inner = driver_inner + driver_loads[net]
    statement = read_statement(load if load is not None else path.parent / "load.toml")
    models = sorted({device.model for device in driver.devices})
    if statement.nmos not in models or statement.pmos not in models:
        raise EnergyError(f"{statement.path} states a load of {statement.kit}, and {path} drives SAE with {', '.join(models)}")
    return Bench(driver_inner, driver_loads["out"], input_load(statement))


def pair_channel(netlist, node):
    """Channel of the nmos pair devices that the node gates, between the other node and the tail."""
    devices = [device for device in netlist.devices if device.gate == node and MODELS[device.model]["type"] == "n"
               and "tail" in (device.drain, device.source) and node not in (device.drain, device.source)]
    if not devices:
        raise EnergyError(f"{netlist.name} has no nmos pair device gated by {node} on the tail")
    return sum(channel(device) for device in devices)


def estimate(netlist, bench, vdd):
    """Energy of one reset and one sense in the sign that costs more, as the charge drawn times VDD.

    The falling node is recharged from its bitline through the isolation gate after SAE falls, and the
    precharge devices finish it from VDD. The bench counts both sources, so the row takes the full swing."""
    if not vdd > max(THRESHOLD.values()):
        raise EnergyError(f"a supply of {vdd} V does not lift the nets above the thresholds of {max(THRESHOLD.values())} V")
    found = loads(netlist)
    swing = {name: rule(vdd) for name, rule in SWING.items()}

    common = [
        Row("tail", found["tail"], swing["tail"]),
        Row("SAE", found["sae"] + bench.driver_output, swing["SAE"]),
        Row("SAE driver", bench.driver_inner, swing["SAE driver"]),
        Row("PRE_N", found["pre_n"], swing["PRE_N"]),
    ]
    signs = []
    for falling, held, output in SIGNS:
        if not any(device.gate == falling and output.lower() in (device.drain, device.source) for device in netlist.devices):
            raise EnergyError(f"{netlist.name} has no output device from {falling} to {output}")

        # leave out the channel of the pair devices that the falling node gates, since their source on
        # the tail rests a threshold below the gate and then falls with it, so the channel never inverts
        left_out = pair_channel(netlist, falling)
        latch = sorted([Row(falling, found[falling] + Load(gate=-left_out), swing["falling latch"]),
                        Row(held, found[held], swing["held latch"])], key=lambda row: row.net)
        rows = latch + common + [Row(output, found[output.lower()] + bench.output_load, swing["rising output"])]
        signs.append(Estimate(vdd, falling, rows, 0.0, left_out))
    worst, other = sorted(signs, key=lambda sign: sign.total_fj, reverse=True)
    worst.other_fj = other.total_fj
    return worst


def steady(cycle_fj, next_fj, tolerance=STEADY):
    """The change from the measured cycle to the next, as a part of the next.

    A window that holds one whole reset and sense draws what the next cycle draws. A window
    that starts in a reset with every inner net already at VDD draws far less."""
    if not cycle_fj > 0 or not next_fj > 0:
        raise EnergyError(f"the cycle energies {cycle_fj} fJ and {next_fj} fJ are not both above zero")
    change = abs(cycle_fj - next_fj) / next_fj
    if change > tolerance:
        raise EnergyError(f"the measured cycle draws {cycle_fj:.4g} fJ and the next {next_fj:.4g} fJ, "
                          f"{change:.3g} apart, more than {tolerance}")
    return change


def table(result):
    lines = [f"{'net':<15}{'wiring fF':>10}{'gate fF':>9}{'junction fF':>12}{'total fF':>10}{'swing V':>9}{'energy fJ':>11}"]
    for row in result.rows:
        load = row.load
        lines.append(f"{row.net:<15}{load.wiring * 1e15:>10.2f}{load.gate * 1e15:>9.2f}{load.junction * 1e15:>12.2f}"
                     f"{load.total * 1e15:>10.2f}{row.swing:>9.2f}{row.energy_fj(result.vdd):>11.2f}")
    total = sum(row.load.total for row in result.rows)
    lines.append(f"{'total':<15}{'':>31}{total * 1e15:>10.2f}{'':>9}{result.total_fj:>11.2f}")
    lines.append(f"worse sign: {result.falling} falls (the other sign takes {result.other_fj:.2f} fJ)")
    lines.append(f"left out of {result.falling}: the channel of the nmos pair that it gates, {result.left_out * 1e15:.2f} fF")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m farsen.analysis.energy",
                                     description="Hand estimate of the energy of sa_latch per sense.")
    parser.add_argument("netlist", type=Path, nargs="?", help="extracted sa_latch, as signoff extract writes it")
    parser.add_argument("--vdd", type=float, help="supply in volts (default SIGNOFF_VDD)")
    parser.add_argument("--helpers", type=Path, default=HELPERS, help="bench helpers with sae_driver")
    parser.add_argument("--load", type=Path, help="the stated output load (default load.toml beside the helpers)")
    parser.add_argument("--simulated", type=float, metavar="FJ", help="the energy bench's e_sense_fj, to compare with")
    parser.add_argument("--run", type=Path, metavar="DIR",
                        help="an energy bench run: its cells.spice and the e_sense_fj and e_next_fj of its run.log")
    args = parser.parse_args(argv)

    vdd = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
    try:
        if vdd is None:
            raise EnergyError("no supply: give --vdd or set SIGNOFF_VDD")
        vdd = float(vdd)
        netlist, simulated, following = args.netlist, args.simulated, None
        if args.run is not None:
            netlist = netlist or args.run / "cells.spice"
            simulated = logged_value(args.run / "run.log", "e_sense_fj")
            following = logged_value(args.run / "run.log", "e_next_fj")
        if netlist is None:
            raise EnergyError("no netlist: give one or --run")
        result = estimate(read_netlist(netlist), read_bench(args.helpers, args.load), vdd)
    except (NetlistError, ValueError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    print(table(result))
    print(f"e_est_fj = {result.total_fj:.4g}")

    # the run's verdict is a figure, so that signoff judges it like any other
    if simulated is not None:
        try:
            ratio = compare("energy", result.total_fj, simulated)
            ok = 1
        except FigureError as error:
            print(f"energy: {error}")
            ratio, ok = result.total_fj / simulated if simulated else float("nan"), 0
        print(f"estimate_ratio = {ratio:.4g}")
        if args.run is not None:
            print(f"estimate_ok = {ok}")
        elif not ok:
            return 1

    # a window of one whole cycle draws what the next cycle draws
    if following is not None:
        try:
            change = steady(simulated, following)
            ok = 1
        except EnergyError as error:
            print(f"energy: {error}")
            change, ok = abs(simulated - following) / following if following > 0 else float("nan"), 0
        print(f"cycle_change = {change:.4g}")
        print(f"steady_ok = {ok}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
