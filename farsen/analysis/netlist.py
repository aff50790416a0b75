import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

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
    # tt values in SI units from libs.tech/ngspice/models/sg13g2_moslv_parm.lib, whose mos_tt section
    # of cornerMOSlv.lib sets every toxo, toxovo and cjor factor to 1; the overlap is taken at
    # pre_layout=0, as Magic writes it, and the fringe as cfrw per 1 um of width; with swjuncap = 3 the
    # model takes the STI edge as pd less the gate edge, as junction() does
    # scale each cjor from trj = 21 C to 27 C by its built-in voltage, and then by the rise at zero bias
    # that juncap2 gives where it smooths the junction voltage about vfmin; without the second factor
    # the simulated junction is 2 % above these values
    "sg13_lv_nmos": {
        "type": "n",
        "toxe": 2.2404e-9,  # toxo
        "epsrox": 3.9,  # epsroxo
        "cgso": EPSILON_0 * 3.9 * (2.9423e-8 - 9e-9) / 2.2404e-9,  # lov at pre_layout=0 over toxovo
        "cf": 2e-16 / 1e-6,  # cfrw
        "cj": 9.7636e-4 * 1.00471 * 1.01885,  # cjorbot
        "cjsw": 2.5279e-11 * 1.00500 * 1.01885,  # cjorsti
        "cjswg": 3e-11 * 0.99599 * 1.01885,  # cjorgat
    },
    "sg13_lv_pmos": {
        "type": "p",
        "toxe": 1.9704e-9,  # toxo
        "epsrox": 3.9,  # epsroxo
        "cgso": EPSILON_0 * 3.9 * (2.5254e-8 - 8.85e-9) / 1.9704e-9,  # lov at pre_layout=0 over toxovo
        "cf": 1e-16 / 1e-6,  # cfrw
        "cj": 8.6306e-4 * 1.00530 * 1.02263,  # cjorbot
        "cjsw": 3.1915e-11 * 0.99765 * 1.02263,  # cjorsti
        "cjswg": 2.7474e-11 * 1.00344 * 1.02263,  # cjorgat
    },
}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.IGNORECASE)
DEVICE_KEYS = {"w", "l", "ad", "as", "pd", "ps", "m", "pre_layout"}


class NetlistError(Exception):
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
        raise NetlistError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot be read ({error})") from None
    cards = []
    for line, raw in enumerate(text.splitlines(), 1):
        card = re.split(r"\s\$", raw, maxsplit=1)[0].strip()
        if not card or card.startswith("*"):
            continue
        if card.startswith("+"):
            if not cards:
                raise NetlistError(f"{path}:{line}: a continuation with no card before it")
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
                    raise NetlistError(f"{path}:{line}: cannot read the scale in '{card}'") from None
            elif strict:
                raise NetlistError(f"{path}:{line}: the option '{word}' is not one this reader takes")
    return scale


def _value(text, place, card):
    try:
        return number(text)
    except ValueError:
        raise NetlistError(f"{place}: cannot read the number '{text}' in '{card}'") from None


def _device(words, place, card, scale, geometry):
    positional = [word for word in words if "=" not in word]
    if len(positional) != 6:
        raise NetlistError(f"{place}: a device needs a name, four nodes and a model: '{card}'")
    name, drain, gate, source, body, model = positional
    if model not in MODELS:
        raise NetlistError(f"{place}: {name} is a {model}, and the reader holds constants only for {', '.join(MODELS)}")
    values = {}
    for word in words:
        if "=" in word:
            key, _, text = word.partition("=")
            key = key.lower()
            if key not in DEVICE_KEYS or not text:
                raise NetlistError(f"{place}: cannot read '{word}' of {name}; the reader takes {', '.join(sorted(DEVICE_KEYS))}")
            if key in values:
                raise NetlistError(f"{place}: {name} gives {key} twice")
            values[key] = _value(text, place, card)
    needed = ("w", "l", "ad", "as", "pd", "ps") if geometry else ("w", "l")
    missing = [key for key in needed if key not in values]
    if missing:
        raise NetlistError(f"{place}: {name} has no {', '.join(missing)}")
    if values["w"] <= 0 or values["l"] <= 0 or any(values.get(key, 0) < 0 for key in ("ad", "as", "pd", "ps")):
        raise NetlistError(f"{place}: {name} has a size below zero or a zero width or length")
    count = values.get("m", 1)
    if count < 1 or count != int(count):
        raise NetlistError(f"{place}: {name} has m={count:g}, which is not a whole count")
    return Device(name, model, net_of(drain), net_of(gate), net_of(source), net_of(body),
                  metres(values["w"], scale), metres(values["l"], scale),
                  square_metres(values.get("ad", 0.0), scale), square_metres(values.get("as", 0.0), scale),
                  metres(values.get("pd", 0.0), scale), metres(values.get("ps", 0.0), scale), int(count))


def _two_terminal(words, place, card):
    if len(words) != 4:
        raise NetlistError(f"{place}: an element needs a name, two nodes and a value: '{card}'")
    value = _value(words[3], place, card)
    if value < 0:
        raise NetlistError(f"{place}: {words[0]} is below zero")
    return net_of(words[1]), net_of(words[2]), value


def read_subcircuits(path, wanted=None, geometry=True):
    """Subcircuits of a SPICE file by lower-case name. With wanted, only those are read and the
    rest of the file is skipped; without it every card must be one that the reader takes."""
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
                raise NetlistError(f"{place}: a .subckt inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"{place}: a .subckt with no name")
            current = Subcircuit(words[1], [net_of(word) for word in words[2:]])
            kept = wanted is None or words[1].lower() in wanted
            if kept and words[1].lower() in found:
                raise NetlistError(f"{place}: a second .subckt {words[1]}")
            if kept:
                found[words[1].lower()] = current
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{place}: .ends with no .subckt")
            current = None
        elif wanted is not None and not (current is not None and kept):
            continue
        elif head in (".option", ".options", ".global", ".end"):
            continue
        elif current is None:
            raise NetlistError(f"{place}: '{card}' lies outside any .subckt")
        elif head[0] == "x":
            current.devices.append(_device(words, place, card, scale, geometry))
        elif head[0] == "c":
            a, b, farads = _two_terminal(words, place, card)
            if farads >= 1e-9:
                raise NetlistError(f"{place}: {words[0]} of {farads:g} F is no wiring capacitance; check its unit")
            current.capacitors.append((a, b, farads))
        elif head[0] == "r":
            _two_terminal(words, place, card)
        else:
            raise NetlistError(f"{place}: cannot read '{card}'")
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    return found


def read_cell(path, cell, ports=(), nets=(), geometry=True):
    """The one subcircuit of an extracted netlist, as `signoff extract` writes it, with the ports
    and inner nets that its user needs; without geometry a device may lack its junctions."""
    found = read_subcircuits(path, geometry=geometry)
    if len(found) != 1:
        raise NetlistError(f"{path}: holds {len(found)} subcircuits, and an extracted netlist holds one")
    (netlist,) = found.values()
    if netlist.name.lower() != cell:
        raise NetlistError(f"{path}: holds {netlist.name}, not {cell}")
    missing = [port for port in ports if port.lower() not in netlist.ports]
    if missing:
        raise NetlistError(f"{path}: {cell} has no port {', '.join(missing)}")
    present = netlist.nets()
    missing = [net for net in nets if net not in present]
    if missing:
        raise NetlistError(f"{path}: {cell} has no net {', '.join(missing)}, and the check needs {', '.join(nets)}")
    return netlist


def channel(device):
    model = MODELS[device.model]
    return EPSILON_0 * model["epsrox"] / model["toxe"] * device.width * device.length * device.count


def junction(device, side):
    """Zero-bias junction capacitance of the drain or the source of a device."""
    model = MODELS[device.model]
    area, perimeter = ((device.drain_area, device.drain_perimeter) if side == "drain"
                       else (device.source_area, device.source_perimeter))

    # the model's perimeter holds the gate edge, which has a sidewall value of its own
    return device.count * (model["cj"] * area
                           + model["cjsw"] * max(perimeter - device.width, 0.0)
                           + model["cjswg"] * device.width)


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

        found[device.drain].junction += junction(device, "drain")
        found[device.source].junction += junction(device, "source")
    return found
