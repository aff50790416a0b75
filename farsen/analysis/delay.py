import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from farsen.analysis.energy import HELPERS, PORTS, SIGNS, bench_figure, read_bench
from farsen.analysis.netlist import MODELS, NetlistError, loads, number, read_cell

CELL = "sa_latch"
PROBE = "sa_latch_probe"
INNER = ("q", "qb", "tail")
NODES = ("q", "qb")
DECK = Path(__file__).resolve().parents[2] / "benches" / "delay.sp"
INCLUDE = ".include cells.spice"
BAND = (0.67, 1.5)
TIMEOUT = 120
# the bench reads its outputs at half VDD, and regeneration is taken to end when the difference
# between q and qb reaches the same part of VDD
SWING = 0.5
# one thread, in the compatibility mode that the benches run in
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"


class DelayError(NetlistError):
    pass


@dataclass
class Capacitance:
    common: dict
    differential: dict
    output: dict


@dataclass
class OperatingPoint:
    metastable: float
    start: dict
    rise: dict
    gm: dict
    gds: dict


@dataclass
class Phase:
    name: str
    net: str
    capacitance: float
    swing: float
    current: float

    @property
    def time(self):
        return self.capacitance * self.swing / self.current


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
    fall: Phase
    regeneration: Regeneration
    output: Phase
    other_output: Phase

    @property
    def total(self):
        return self.regeneration.time


def read_netlist(path):
    """The extracted sa_latch, as `signoff extract` writes it."""
    return read_cell(path, CELL, PORTS, INNER)


def read_header(path, whole=False):
    """The models, .temp and .param lines of a deck that signoff ran, which stand before its
    .include cells.spice. With whole, a file without that line, such as a header that signoff
    writes for a command, is taken as it stands."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DelayError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DelayError(f"{path}: cannot be read ({error})") from None
    found = [index for index, line in enumerate(lines) if line.strip().lower() == INCLUDE]
    if whole and not found:
        return "\n".join(lines) + "\n"
    if len(found) != 1:
        raise DelayError(f"{path}: {len(found)} lines of '{INCLUDE}', not one, so the models before it cannot be told")
    return "\n".join(lines[:found[0]]) + "\n"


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


def capacitances(netlist, bench):
    """Capacitance of each latch node in the common mode, where q and qb move together, and in the
    differential mode, where the capacitance between them carries twice the charge, and of each
    output with the bench's load."""
    found = loads(netlist)
    between = coupling(netlist)
    for _, _, output in SIGNS:
        if output.lower() not in found:
            raise DelayError(f"{netlist.name} has no net {output}")
    return Capacitance(
        common={node: found[node].total - between for node in NODES},
        differential={node: found[node].total + between for node in NODES},
        output={output: found[output.lower()].total + bench.output_load.total for _, _, output in SIGNS},
    )


def probe(text, ports):
    """A copy of the extracted sa_latch with q, qb and tail as ports, so that the operating points
    can join or hold them."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{CELL}\b", line, re.I)]
    ends = [index for index, line in enumerate(lines) if re.match(rf"\s*\.ends\b", line, re.I)]
    if len(heads) != 1 or len(ends) != 1:
        raise DelayError(f"the netlist holds {len(heads)} .subckt {CELL} and {len(ends)} .ends, not one each")
    for node in INNER:
        if not any(re.search(rf"\s{node}(\s|$)", line, re.I) for line in lines[heads[0] + 1:ends[0]]):
            raise DelayError(f"the netlist has no node named {node} itself, which the operating points reach")
    start, stop = heads[0], heads[0] + 1
    while stop < len(lines) and lines[stop].lstrip().startswith("+"):
        stop += 1
    lines[ends[0]] = f".ends {PROBE}"
    lines[start:stop] = [f".subckt {PROBE} {' '.join(ports)} {' '.join(INNER)}"]
    return "\n".join(lines) + "\n"


def instance(name, ports, nets):
    return f"X{name} {' '.join(nets[port] for port in ports + list(INNER))} {PROBE}"


def vector(name, device, value):
    # the kit's fet is a subcircuit around an m device of its own name, which holds the values
    return f"@m.x{name}.{device.name.lower()}.m{device.model}[{value}]"


def deck(header, text, netlist, vdd):
    """Operating points of the probe at the metastable point, at the start of the sense and at the
    end of regeneration for each output, with SAE, PRE_N, BL and BLB at VDD."""
    ports = list(netlist.ports)
    high = {port: "vdd" for port in ("bl", "blb", "sae", "pre_n", "vdd")} | {"vss": "vss"}
    lines = ["sa_latch delay estimate, operating points of the latch", header.rstrip(), probe(text, ports).rstrip(), ""]
    lines += ["* supplies", f"Vsupply vdd 0 {vdd:g}", "Vground vss 0 0", ""]

    lines.append("* metastable point, q joined to qb")
    nets = high | {"dout": "metastable_dout", "doutb": "metastable_doutb", "q": "metastable", "qb": "metastable",
                   "tail": "metastable_tail"}
    lines += [instance("metastable", ports, nets), ""]

    lines.append("* start of the sense, q and qb held at VDD")
    nets = high | {"dout": "start_dout", "doutb": "start_doutb", "q": "start_q", "qb": "start_qb", "tail": "start_tail"}
    lines += [instance("start", ports, nets), f"Vstart_q start_q 0 {vdd:g}", f"Vstart_qb start_qb 0 {vdd:g}", ""]

    # hold the falling node half the swing below the metastable point of the first instance, with a
    # behavioural source, so that one operating point gives all three
    lines.append("* end of regeneration, the rising output held at half VDD")
    for falling, held, output in SIGNS:
        name = f"rise_{output.lower()}"
        nets = high | {"dout": f"{name}_dout", "doutb": f"{name}_doutb", falling: f"{name}_falling",
                       held: f"{name}_held", "tail": f"{name}_tail"}
        nets[output.lower()] = f"{name}_output"
        lines += [instance(name, ports, nets), f"B{name} {name}_falling 0 v = v(metastable) - {SWING * vdd / 2:g}",
                  f"V{name} {name}_output 0 {vdd / 2:g}"]
    lines.append("")

    values = ["let metastable = v(metastable)"]
    values += [f"let start_{node} = -i(vstart_{node})" for node in NODES]
    values += [f"let rise_{output.lower()} = i(vrise_{output.lower()})" for _, _, output in SIGNS]
    for devices in pair_devices(netlist).values():
        for device in devices:
            values += [f"let {kind}_{device.name.lower()} = {vector('metastable', device, kind)}" for kind in ("gm", "gds")]
    lines += [".control", "op"] + values
    lines += [f"print {line.split()[1]}" for line in values]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(text, folder):
    """Runs the deck in its own folder, one thread, and gives the path of its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "op.sp").write_text(text)
    log = folder / "op.log"
    try:
        result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise DelayError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise DelayError(f"{folder / 'op.sp'}: ngspice took more than {TIMEOUT} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DelayError(f"{log}: ngspice exited with {result.returncode}")
    return log


def read_values(path, names):
    """The one value of each name that the deck printed."""
    path = Path(path)
    if not path.is_file():
        raise DelayError(f"{path}: no such file")
    text = path.read_text()
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise DelayError(f"{path}: {len(found)} values of {name}, not one")
        try:
            value = float(found[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DelayError(f"{path}: {name} = {found[0]} is not a number")
        values[name] = value
    return values


def read_point(path, netlist):
    devices = pair_devices(netlist)
    names = ["metastable"] + [f"start_{node}" for node in NODES] + [f"rise_{output.lower()}" for _, _, output in SIGNS]
    names += [f"{kind}_{device.name.lower()}" for node in NODES for device in devices[node] for kind in ("gm", "gds")]
    values = read_values(path, names)
    return OperatingPoint(
        metastable=values["metastable"],
        start={node: values[f"start_{node}"] for node in NODES},
        rise={output: values[f"rise_{output.lower()}"] for _, _, output in SIGNS},
        gm={node: sum(values[f"gm_{device.name.lower()}"] for device in devices[node]) for node in NODES},
        gds={node: sum(values[f"gds_{device.name.lower()}"] for device in devices[node]) for node in NODES},
    )


def estimate(capacitance, point, vdd, initial):
    """Sense delay of sa_latch from SAE to the rising output at half VDD, as the regeneration of the
    bench's input to SWING times VDD, with the fall before it and the output after it shown apart.

    The three phases overlap. The difference between q and qb already grows while they fall, and the
    output leaves VSS as soon as its node falls below the metastable point. Added in series they came
    to 1.76 times the delay bench at tt on the extracted netlist of commit e935c6a, so the estimate
    is the regeneration alone, as the plan's hand analysis states it.

    Fall. SAE fires the tail and the nmos pair pulls q and qb down together from VDD to their
    metastable point, at the current that the pair draws from each node at the start of the sense.
    The capacitance between q and qb carries no charge here, and the slower node sets the phase.

    Regeneration. From the bench's input, the difference between q and qb grows as exp(t / tau)
    until it reaches SWING times VDD. Tau is the differential capacitance of a node over the g_m of the
    nmos and pmos pair devices that drive it less their g_ds, at the metastable point, and the
    slower node sets it.

    Output. The rising output, with the bench's load, charges from VSS to half VDD at the current
    that its inverter gives while the falling node stands half the swing below the metastable point.
    The slower output sets the worse sign.

    The fall and the output phase leave out the edge of SAE and the tail's own fall, as the tail current
    is taken with SAE at VDD, and the kick of SAE through the isolation gates. Gates are taken at their full oxide capacitance and junctions at zero bias,
    with the tt constants of the netlist reader, while the currents and g_m come from the corner's models."""
    if not vdd > point.metastable:
        raise DelayError(f"the metastable point of {point.metastable:.4g} V is not below the supply of {vdd} V")
    swing = SWING * vdd
    if not swing > initial:
        raise DelayError(f"the input of {initial * 1e3:.4g} mV is not below the swing of {swing * 1e3:.4g} mV")
    for name, currents in (("start of the sense", point.start), ("end of regeneration", point.rise)):
        for net, current in currents.items():
            if not current > 0:
                raise DelayError(f"at the {name}, {net} is driven by {current * 1e6:.4g} uA, not above zero")
    for node in NODES:
        if not point.gm[node] > point.gds[node]:
            raise DelayError(f"{node} does not regenerate, with g_m {point.gm[node] * 1e6:.4g} uS "
                             f"against g_ds {point.gds[node] * 1e6:.4g} uS")

    falls = [Phase("fall", node, capacitance.common[node], vdd - point.metastable, point.start[node]) for node in NODES]
    regenerations = [Regeneration(node, capacitance.differential[node], point.gm[node], point.gds[node], initial, swing)
                     for node in NODES]
    outputs = sorted((Phase("output", output, capacitance.output[output], vdd / 2, point.rise[output]) for _, _, output in SIGNS),
                     key=lambda phase: phase.time, reverse=True)
    return Estimate(point.metastable, max(falls, key=lambda phase: phase.time),
                    max(regenerations, key=lambda phase: phase.tau), outputs[0], outputs[1])


def compare(estimate_ps, simulated_ps, band=BAND):
    """The ratio of the estimate to a simulated delay, which must lie in the band."""
    if not simulated_ps > 0:
        raise DelayError(f"the simulated delay {simulated_ps} ps is not above zero")
    ratio = estimate_ps / simulated_ps
    low, high = band
    if not low <= ratio <= high:
        raise DelayError(f"the estimate of {estimate_ps:.4g} ps is {ratio:.3g} times the simulated {simulated_ps:.4g} ps, "
                         f"outside {low} to {high}")
    return ratio


def table(result):
    fall, regeneration, output = result.fall, result.regeneration, result.output
    lines = [f"{'phase':<14}{'net':<7}{'C fF':>8}{'swing V':>9}{'current uA':>12}{'time ps':>9}"]
    lines.append(f"{fall.name:<14}{fall.net:<7}{fall.capacitance * 1e15:>8.2f}{fall.swing:>9.3f}"
                 f"{fall.current * 1e6:>12.1f}{fall.time * 1e12:>9.1f}")
    lines.append(f"{'regeneration':<14}{regeneration.net:<7}{regeneration.capacitance * 1e15:>8.2f}"
                 f"{regeneration.swing:>9.3f}{'':>12}{regeneration.time * 1e12:>9.1f}")
    lines.append(f"{output.name:<14}{output.net:<7}{output.capacitance * 1e15:>8.2f}{output.swing:>9.3f}"
                 f"{output.current * 1e6:>12.1f}{output.time * 1e12:>9.1f}")
    lines.append(f"estimate, the regeneration alone, as the fall and the output overlap it{result.total * 1e12:>9.1f}")
    lines.append(f"metastable point: q and qb at {result.metastable:.4f} V")
    lines.append(f"regeneration of {regeneration.net}: g_m {regeneration.gm * 1e6:.1f} uS less g_ds "
                 f"{regeneration.gds * 1e6:.2f} uS, tau {regeneration.tau * 1e12:.1f} ps, "
                 f"from {regeneration.start * 1e3:.0f} mV to {regeneration.swing * 1e3:.0f} mV")
    lines.append(f"worse sign: {output.net} rises (the other output takes {result.other_output.time * 1e12:.1f} ps)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m farsen.analysis.delay",
                                     description="Estimate of the sense delay of sa_latch from regeneration.")
    parser.add_argument("netlist", type=Path, nargs="?", help="extracted sa_latch, as signoff extract writes it")
    parser.add_argument("--vdd", type=float, help="supply in volts (default SIGNOFF_VDD)")
    parser.add_argument("--header", type=Path, help="models, .temp and .params, or a bench's run.sp that holds them (default SIGNOFF_HEADER)")
    parser.add_argument("--bench", type=Path, default=DECK, help="the delay bench, whose lowered bitline gives the input")
    parser.add_argument("--helpers", type=Path, default=HELPERS, help="bench helpers with fo4_load")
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
            simulated = bench_figure(args.run / "run.log", "t_sense_ps")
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
        capacitance = capacitances(cell, read_bench(args.helpers))
        log = simulate(deck(header, Path(netlist).read_text(), cell, vdd), work)
        result = estimate(capacitance, read_point(log, cell), vdd, initial)
    except (NetlistError, ValueError) as error:
        print(f"delay: {error}", file=sys.stderr)
        return 1
    print(table(result))
    print(f"delay_est_ps = {result.total * 1e12:.4g}")

    # the run's verdict is a figure, so that signoff judges it like any other
    if simulated is not None:
        try:
            ratio = compare(result.total * 1e12, simulated)
            ok = 1
        except DelayError as error:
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
