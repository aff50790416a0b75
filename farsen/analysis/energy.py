import argparse
import os
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

CELL = "sa_latch"
PORTS = ("BL", "BLB", "SAE", "DOUT", "DOUTB", "VDD", "VSS")
INNER = ("tail", "di", "dib", "lat", "latb")
HELPERS = Path(__file__).resolve().parents[2] / "benches" / "sky130" / "helpers.sp"
BAND = (0.67, 1.5)
# the energy bench's cycle and the next one may differ by this part of the next one
STEADY = 0.02
EPSILON_0 = 8.8541878128e-12

# tt values in SI units from libs.tech/combined/continuous/models_fet.spice, the same in every
# bin of each model, with sw_nsd_pw_cj and sw_psd_nw_cj of parameters_fet_tt.spice and the
# normalisation of models_global.spice
MODELS = {
    "sky130_fd_pr__nfet_01v8": {
        "type": "n",
        "toxe": 4.148e-9,
        "epsrox": 3.9,
        "cgso": 2.449068e-10,
        "cf": 1.4067e-12,
        "cj": 1.35e-3,
        "cjsw": 3.67354204e-11,
        "cjswg": 2.38232788e-10,
    },
    "sky130_fd_pr__pfet_01v8": {
        "type": "p",
        "toxe": 4.23e-9,
        "epsrox": 3.9,
        "cgso": 5.248925e-11,
        "cf": 1.2e-11,
        "cj": 7.408e-4,
        "cjsw": 9.888892e-11 * 7.408e-4 / 7.3802e-4,
        "cjswg": 2.39155046e-10 * 7.408e-4 / 7.3802e-4,
    },
}

# BSIM vth from an ngspice op at tt and 1.8 V of the input device (w 0.5, l 0.5) with its source at VSS
# and at the tail's 1.0 V, and of the latch pmos (w 0.42, l 0.15)
THRESHOLD = {
    "input": 0.62,
    "input above the tail": 0.80,
    "latch pmos": 0.69,
}

# swing of each switched net over one reset and one sense, in volts. Reset lifts the tail to a
# threshold below VDD and every other inner net to VDD. The sense pulls the tail, di, dib and one
# latch side to VSS, and the held side dips by about a pmos threshold before the pair restores it.
SWING = {
    "tail": lambda vdd: vdd - THRESHOLD["input above the tail"],
    "di": lambda vdd: vdd,
    "dib": lambda vdd: vdd,
    "input channel": lambda vdd: vdd - THRESHOLD["input"],
    "falling latch": lambda vdd: vdd,
    "held latch": lambda vdd: THRESHOLD["latch pmos"],
    "rising output": lambda vdd: vdd,
    "SAE": lambda vdd: vdd,
    "SAE driver": lambda vdd: vdd,
}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.IGNORECASE)
DEVICE_KEYS = {"w", "l", "ad", "as", "pd", "ps", "m"}


class EnergyError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    drain_area: float
    source_area: float
    drain_perimeter: float
    source_perimeter: float
    count: int = 1


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found |= {device.drain, device.gate, device.source, device.body}
        for a, b, _ in self.capacitors:
            found |= {a, b}
        return found


@dataclass
class Load:
    wiring: float = 0.0
    gate: float = 0.0
    junction: float = 0.0

    @property
    def total(self):
        return self.wiring + self.gate + self.junction

    def __add__(self, other):
        return Load(self.wiring + other.wiring, self.gate + other.gate, self.junction + other.junction)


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


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


# read a value under 1e-3 (1e-6 for an area) as metres and any other as a count of the scale, since
# Magic's bare sky130 numbers are um under the kit's scale of 1u while a suffixed value is metres
def metres(value, scale):
    return value if value < 1e-3 else value * scale


def square_metres(value, scale):
    return value if value < 1e-6 else value * scale * scale


def net_of(node):
    # with rc extraction a net's pieces are NET__PIECE
    return node.split("__")[0].lower()


def _cards(path):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise EnergyError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise EnergyError(f"{path}: cannot be read ({error})") from None
    cards = []
    for line, raw in enumerate(text.splitlines(), 1):
        card = re.split(r"\s\$", raw, maxsplit=1)[0].strip()
        if not card or card.startswith("*"):
            continue
        if card.startswith("+"):
            if not cards:
                raise EnergyError(f"{path}:{line}: a continuation with no card before it")
            cards[-1] = (cards[-1][0], f"{cards[-1][1]} {card[1:].strip()}")
        else:
            cards.append((line, card))
    return cards


def _scale(cards, path, strict):
    scale = 1e-6
    for line, card in cards:
        words = card.split()
        if words[0].lower() not in (".option", ".options"):
            continue
        for word in words[1:]:
            key, _, value = word.partition("=")
            if key.lower() == "scale" and value:
                try:
                    scale = number(value)
                except ValueError:
                    raise EnergyError(f"{path}:{line}: cannot read the scale in '{card}'") from None
            elif strict:
                raise EnergyError(f"{path}:{line}: the option '{word}' is not one this estimate reads")
    return scale


def _value(text, place, card):
    try:
        return number(text)
    except ValueError:
        raise EnergyError(f"{place}: cannot read the number '{text}' in '{card}'") from None


def _device(words, place, card, scale, geometry):
    positional = [word for word in words if "=" not in word]
    if len(positional) != 6:
        raise EnergyError(f"{place}: a device needs a name, four nodes and a model: '{card}'")
    name, drain, gate, source, body, model = positional
    if model not in MODELS:
        raise EnergyError(f"{place}: {name} is a {model}, and the estimate holds constants only for {', '.join(MODELS)}")
    values = {}
    for word in words:
        if "=" in word:
            key, _, text = word.partition("=")
            key = key.lower()
            if key not in DEVICE_KEYS or not text:
                raise EnergyError(f"{place}: cannot read '{word}' of {name}; the estimate reads {', '.join(sorted(DEVICE_KEYS))}")
            if key in values:
                raise EnergyError(f"{place}: {name} gives {key} twice")
            values[key] = _value(text, place, card)
    needed = ("w", "l", "ad", "as", "pd", "ps") if geometry else ("w", "l")
    missing = [key for key in needed if key not in values]
    if missing:
        raise EnergyError(f"{place}: {name} has no {', '.join(missing)}")
    if values["w"] <= 0 or values["l"] <= 0 or any(values.get(key, 0) < 0 for key in ("ad", "as", "pd", "ps")):
        raise EnergyError(f"{place}: {name} has a size below zero or a zero width or length")
    count = values.get("m", 1)
    if count < 1 or count != int(count):
        raise EnergyError(f"{place}: {name} has m={count:g}, which is not a whole count")
    return Device(name, model, net_of(drain), net_of(gate), net_of(source), net_of(body),
                  metres(values["w"], scale), metres(values["l"], scale),
                  square_metres(values.get("ad", 0.0), scale), square_metres(values.get("as", 0.0), scale),
                  metres(values.get("pd", 0.0), scale), metres(values.get("ps", 0.0), scale), int(count))


def _two_terminal(words, place, card):
    if len(words) != 4:
        raise EnergyError(f"{place}: an element needs a name, two nodes and a value: '{card}'")
    value = _value(words[3], place, card)
    if value < 0:
        raise EnergyError(f"{place}: {words[0]} is below zero")
    return net_of(words[1]), net_of(words[2]), value


def read_subcircuits(path, wanted=None, geometry=True):
    """Subcircuits of a SPICE file by lower-case name. With wanted, only those are read and the
    rest of the file is skipped; without it every card must be one that the estimate reads."""
    path = Path(path)
    cards = _cards(path)
    scale = _scale(cards, path, strict=wanted is None)
    found, current, kept = {}, None, False
    for line, card in cards:
        words = card.split()
        head = words[0].lower()
        place = f"{path}:{line}"
        if head == ".subckt":
            if current is not None:
                raise EnergyError(f"{place}: a .subckt inside {current.name}")
            if len(words) < 2:
                raise EnergyError(f"{place}: a .subckt with no name")
            current = Subcircuit(words[1], [net_of(word) for word in words[2:]])
            kept = wanted is None or words[1].lower() in wanted
            if kept and words[1].lower() in found:
                raise EnergyError(f"{place}: a second .subckt {words[1]}")
            if kept:
                found[words[1].lower()] = current
        elif head == ".ends":
            if current is None:
                raise EnergyError(f"{place}: .ends with no .subckt")
            current = None
        elif wanted is not None and not (current is not None and kept):
            continue
        elif head in (".option", ".options", ".global", ".end"):
            continue
        elif current is None:
            raise EnergyError(f"{place}: '{card}' lies outside any .subckt")
        elif head[0] == "x":
            current.devices.append(_device(words, place, card, scale, geometry))
        elif head[0] == "c":
            a, b, farads = _two_terminal(words, place, card)
            if farads >= 1e-9:
                raise EnergyError(f"{place}: {words[0]} of {farads:g} F is no wiring capacitance; check its unit")
            current.capacitors.append((a, b, farads))
        elif head[0] == "r":
            _two_terminal(words, place, card)
        else:
            raise EnergyError(f"{place}: cannot read '{card}'")
    if current is not None:
        raise EnergyError(f"{path}: .subckt {current.name} has no .ends")
    return found


def read_netlist(path):
    """The extracted sa_latch, as `signoff extract` writes it."""
    found = read_subcircuits(path)
    if len(found) != 1:
        raise EnergyError(f"{path}: holds {len(found)} subcircuits, and an extracted netlist holds one")
    (netlist,) = found.values()
    if netlist.name.lower() != CELL:
        raise EnergyError(f"{path}: holds {netlist.name}, not {CELL}")
    missing = [port for port in PORTS if port.lower() not in netlist.ports]
    if missing:
        raise EnergyError(f"{path}: {CELL} has no port {', '.join(missing)}")
    nets = netlist.nets()
    missing = [net for net in INNER if net not in nets]
    if missing:
        raise EnergyError(f"{path}: {CELL} has no net {', '.join(missing)}, and the estimate needs {', '.join(INNER)}")
    return netlist


def read_bench(path=HELPERS):
    """The SAE driver and the output load of the benches, which add to SAE and to the rising output."""
    found = read_subcircuits(path, wanted={"sae_driver", "fo4_load"}, geometry=False)
    for name, ports in (("sae_driver", ("in", "out")), ("fo4_load", ("in",))):
        if name not in found:
            raise EnergyError(f"{path}: has no .subckt {name}")
        missing = [port.upper() for port in ports if port not in found[name].ports]
        if missing:
            raise EnergyError(f"{path}: {name} has no port {', '.join(missing)}")
    driver = found["sae_driver"]
    driver_loads = loads(driver)
    inner = [net for net in sorted(driver.nets()) if net not in driver.ports]
    if not inner:
        raise EnergyError(f"{path}: sae_driver has no net between its stages")
    driver_inner = Load()
    for net in inner:
        driver_inner = driver_inner + driver_loads[net]
    return Bench(driver_inner, driver_loads["out"], loads(found["fo4_load"])["in"])


def channel(device):
    model = MODELS[device.model]
    return EPSILON_0 * model["epsrox"] / model["toxe"] * device.width * device.length * device.count


def loads(subcircuit):
    """Capacitance on each net in farads, with junctions at zero bias and gates at the full oxide capacitance."""
    found = defaultdict(Load)
    for a, b, farads in subcircuit.capacitors:
        if a != b:
            found[a].wiring += farads
            found[b].wiring += farads
    for device in subcircuit.devices:
        model = MODELS[device.model]
        # leave out the channel of a device whose gate is tied to its source or drain, as a dummy's
        # is, since it never turns on
        if device.gate not in (device.drain, device.source):
            found[device.gate].gate += channel(device)
        overlap = (model["cgso"] + model["cf"]) * device.width * device.count
        for side in (device.drain, device.source):
            if side != device.gate:
                found[device.gate].gate += overlap
                found[side].gate += overlap

        # the model's perimeter holds the gate edge, which has a sidewall value of its own
        for side, area, perimeter in ((device.drain, device.drain_area, device.drain_perimeter),
                                      (device.source, device.source_area, device.source_perimeter)):
            found[side].junction += device.count * (model["cj"] * area
                                                    + model["cjsw"] * max(perimeter - device.width, 0.0)
                                                    + model["cjswg"] * device.width)
    return found


def estimate(netlist, bench, vdd):
    """Energy of one reset and one sense in the sign that costs more, as the charge drawn from VDD times VDD."""
    if not vdd > max(THRESHOLD.values()):
        raise EnergyError(f"a supply of {vdd} V does not lift the nets above the thresholds of {max(THRESHOLD.values())} V")
    found = loads(netlist)
    swing = {name: rule(vdd) for name, rule in SWING.items()}

    # input channel charge comes from VDD, as reset pulls the channel up
    inputs = Load()
    for line in ("bl", "blb"):
        devices = [device for device in netlist.devices if device.gate == line and MODELS[device.model]["type"] == "n"
                   and line not in (device.drain, device.source)]
        if not devices:
            raise EnergyError(f"{netlist.name} has no NMOS input device on {line.upper()}")
        inputs = inputs + Load(gate=sum(channel(device) for device in devices))

    common = [
        Row("tail", found["tail"], swing["tail"]),
        Row("di", found["di"], swing["di"]),
        Row("dib", found["dib"], swing["dib"]),
        Row("input channel", inputs, swing["input channel"]),
        Row("SAE", found["sae"] + bench.driver_output, swing["SAE"]),
        Row("SAE driver", bench.driver_inner, swing["SAE driver"]),
    ]
    signs = []
    for falling, held, output in (("lat", "latb", "DOUT"), ("latb", "lat", "DOUTB")):
        latch = sorted([Row(falling, found[falling], swing["falling latch"]), Row(held, found[held], swing["held latch"])],
                       key=lambda row: row.net)
        rows = common[:3] + latch + common[3:] + [Row(output, found[output.lower()] + bench.output_load, swing["rising output"])]
        signs.append(Estimate(vdd, falling, rows, 0.0))
    worst, other = sorted(signs, key=lambda sign: sign.total_fj, reverse=True)
    worst.other_fj = other.total_fj
    return worst


def compare(estimate_fj, simulated_fj, band=BAND):
    """The ratio of the estimate to a simulated energy, which must lie in the band."""
    if not simulated_fj > 0:
        raise EnergyError(f"the simulated energy {simulated_fj} fJ is not above zero")
    ratio = estimate_fj / simulated_fj
    low, high = band
    if not low <= ratio <= high:
        raise EnergyError(f"the estimate of {estimate_fj:.4g} fJ is {ratio:.3g} times the simulated {simulated_fj:.4g} fJ, "
                          f"outside {low} to {high}")
    return ratio


def bench_figure(log, name):
    """The one value of a figure that an energy bench run printed."""
    log = Path(log)
    if not log.is_file():
        raise EnergyError(f"{log}: no such file")
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log.read_text(), re.M)
    if len(found) != 1:
        raise EnergyError(f"{log}: {len(found)} lines of {name}, not one")
    try:
        return float(found[0])
    except ValueError:
        raise EnergyError(f"{log}: {name} = {found[0]} is not a number") from None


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
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m farsen.analysis.energy",
                                     description="Hand estimate of the energy of sa_latch per sense.")
    parser.add_argument("netlist", type=Path, nargs="?", help="extracted sa_latch, as signoff extract writes it")
    parser.add_argument("--vdd", type=float, help="supply in volts (default SIGNOFF_VDD)")
    parser.add_argument("--helpers", type=Path, default=HELPERS, help="bench helpers with sae_driver and fo4_load")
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
            simulated = bench_figure(args.run / "run.log", "e_sense_fj")
            following = bench_figure(args.run / "run.log", "e_next_fj")
        if netlist is None:
            raise EnergyError("no netlist: give one or --run")
        result = estimate(read_netlist(netlist), read_bench(args.helpers), vdd)
    except (EnergyError, ValueError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    print(table(result))
    print(f"e_est_fj = {result.total_fj:.4g}")

    # the run's verdict is a figure, so that signoff judges it like any other
    if simulated is not None:
        try:
            ratio = compare(result.total_fj, simulated)
            ok = 1
        except EnergyError as error:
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
