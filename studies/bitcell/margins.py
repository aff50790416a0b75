"""Read margin and write time of the SKY130 bitcell at the CI corners and at the crossings of the ranges."""
import argparse
import json
import math
import shlex
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from farsen import design  # noqa: E402
from farsen.analysis.figures import BAND, FigureError, compare  # noqa: E402
from farsen.analysis.netlist import NetlistError, loads, read_cell  # noqa: E402
from farsen.analysis.operating import SPICEINIT, OperatingError, read_values, simulate  # noqa: E402
from farsen.analysis.operating import probe as operating_probe  # noqa: E402
from farsen.kits import KitError, load_kit  # noqa: E402
from farsen.render import RenderError, render  # noqa: E402

KIT = "sky130"
CELL = "bitcell"
PROBE = "bitcell_probe"
PORTS = ("bl", "blb", "wl", "vdd", "vss")
LIMITS = Path("signoff") / f"{KIT}.limits.toml"
EXTRACTED = Path("build") / "extracted" / f"{CELL}.spice"
SCRATCH = Path("build") / "study"
TABLE = Path("studies") / "bitcell" / "margins.md"
LIBRARY = Path("libs.tech") / "combined" / "sky130.lib.spice"
NETLISTS = ("extracted", "schematic")

# the crossings are chosen by the on-currents at the low end of the supply range and room temperature
REFERENCE = (1.62, 27)
LOW_SUPPLY = 1.62
HOT = 125
COLD = -40
ON_DEVICE = (0.42, 0.15)
DRIVER = (1.0, 0.15)

# the pull-down's on-resistance for the hand estimate is read at a drain voltage near the read bump
PULL_DOWN_VDS = 0.1

WORD_LINE_START = 100e-12
WORD_LINE_RISE = 20e-12
WINDOW = 2e-9
TRIP_STEP = 1e-3

# each variant draws the devices of one size at the pull-down's width, on the line named or on both
VARIANT_WIDTH = "pull_down"
VARIANTS = (("cell ratio 1", "access", "bl"), ("pull-up at the pull-down's width", "pull_up", None))
SIDES = {"bl": "q", "blb": "qb"}


class MarginError(NetlistError):
    pass


class NoFlip(MarginError):
    pass


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout


def ci_corners(path):
    """The CI corners of the limits file as (name, section, supply, temperature)."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise MarginError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise MarginError(f"{path} cannot be read: {error}") from None
    corners = []
    for corner in data.get("corner", []):
        try:
            corners.append((corner["name"], corner["process"], float(corner["vdd"]), float(corner["temp"])))
        except (KeyError, TypeError, ValueError):
            raise MarginError(f"{path}: a corner without a name, process, vdd and temp: {corner}") from None
    if not corners:
        raise MarginError(f"{path} holds no [[corner]]")
    return corners


def choose_crossings(currents, typical="tt"):
    """The section with weaker nmos and stronger pmos than the typical one, and the section with
    stronger nmos and weaker pmos, from the on-currents (nfet, pfet) in uA of each section."""
    if typical not in currents:
        raise MarginError(f"no on-currents of the typical section {typical}, against which the others are judged")
    for section, pair in currents.items():
        if len(pair) != 2 or not all(isinstance(value, float) and math.isfinite(value) and value > 0 for value in pair):
            raise MarginError(f"the on-currents of {section} are {pair}, not two currents above zero")
    nfet, pfet = currents[typical]
    weak_nmos = [name for name, (n, p) in currents.items() if n < nfet and p > pfet]
    strong_nmos = [name for name, (n, p) in currents.items() if n > nfet and p < pfet]
    if len(weak_nmos) != 1 or len(strong_nmos) != 1:
        raise MarginError(f"{len(weak_nmos)} sections give weak nmos and strong pmos and {len(strong_nmos)} give strong "
                          f"nmos and weak pmos against {typical}, not one each: {currents}")
    return weak_nmos[0], strong_nmos[0]


def storage_nodes(netlist, nmos):
    """The node that the access device on BL reaches, then the one on BLB, found by the devices'
    connections, so that an extracted netlist with its own node names serves."""
    found = []
    for line in ("bl", "blb"):
        nodes = set()
        for device in netlist.devices:
            if device.model != nmos or device.gate != "wl":
                continue
            if device.drain == line:
                nodes.add(device.source)
            elif device.source == line:
                nodes.add(device.drain)
        if len(nodes) != 1:
            raise MarginError(f"{netlist.name} has {len(nodes)} nodes behind its access devices on {line.upper()}, "
                              f"not one: {sorted(nodes)}")
        (node,) = nodes
        if node in PORTS:
            raise MarginError(f"the access device on {line.upper()} reaches the port {node.upper()}, not a storage node")
        found.append(node)
    if found[0] == found[1]:
        raise MarginError(f"both access devices reach {found[0]}")
    return tuple(found)


def probe(text, ports, nodes):
    """A copy of the cell with its two storage nodes added as ports, the node on BL first."""
    try:
        return operating_probe(text, ports, inner=nodes, cell=CELL, name=PROBE)
    except OperatingError as error:
        raise MarginError(str(error)) from None


def instance(name, ports, nets):
    return f"X{name} {' '.join(nets[port] for port in ports)} {nets['q']} {nets['qb']} {PROBE}"


def header(title, library, section, temperature):
    return [title, f".lib {library} {section}", f".temp {temperature:g}", ""]


def on_current_lines(vdd, nmos, pmos):
    width, length = ON_DEVICE
    return [
        "* on-currents of one device of each type",
        f"Xnfet vdd vdd nfet_source vss {nmos} w={width:g} l={length:g}",
        "Vnfet nfet_source 0 0",
        f"Xpfet vss vss pfet_source vdd {pmos} w={width:g} l={length:g}",
        "Vpfet vdd pfet_source 0",
        "",
    ]


def on_current_deck(library, section, vdd, temperature, nmos, pmos):
    lines = header(f"on-currents of the {section} section at {vdd:g} V and {temperature:g} C", library, section, temperature)
    lines += [f"Vsupply vdd 0 {vdd:g}", "Vground vss 0 0", ""]
    lines += on_current_lines(vdd, nmos, pmos)
    lines += [".control", "op", "let nfet_ua = i(vnfet) * 1e6", "let pfet_ua = i(vpfet) * 1e6", "print nfet_ua",
              "print pfet_ua", ".endc", ".end", ""]
    return "\n".join(lines)


def read_deck(library, section, vdd, temperature, ports, nmos, pmos, access, pull_down):
    """Operating points of two cells with BL, BLB and WL at VDD, one holding 0 on q and one on qb,
    with the on-currents, the access device's on-current and the pull-down's on-resistance beside them."""
    lines = header(f"bitcell read bump, {section} at {vdd:g} V and {temperature:g} C", library, section, temperature)
    lines += [".include cell.spice", "", f"Vsupply vdd 0 {vdd:g}", "Vground vss 0 0", ""]
    high = {"bl": "vdd", "blb": "vdd", "wl": "vdd", "vdd": "vdd", "vss": "vss"}
    lines += ["* read with 0 on q", instance("read_q", ports, high | {"q": "read_q_q", "qb": "read_q_qb"}), ""]
    lines += ["* read with 0 on qb", instance("read_qb", ports, high | {"q": "read_qb_q", "qb": "read_qb_qb"}), ""]
    lines += [f".nodeset v(read_q_q)=0 v(read_q_qb)={vdd:g} v(read_qb_q)={vdd:g} v(read_qb_qb)=0", ""]
    lines += on_current_lines(vdd, nmos, pmos)
    width, length = access
    lines += ["* access on-current", f"Xaccess vdd vdd access_source vss {nmos} w={width:g} l={length:g}",
              "Vaccess access_source 0 0", ""]
    width, length = pull_down
    lines += ["* pull-down on-resistance", f"Xpull_down pull_down_drain vdd vss vss {nmos} w={width:g} l={length:g}",
              f"Vpull_down pull_down_drain 0 {PULL_DOWN_VDS:g}", ""]
    names = {
        "bump_q": "v(read_q_q)", "high_q": "v(read_q_qb)", "bump_qb": "v(read_qb_qb)", "high_qb": "v(read_qb_q)",
        "nfet_ua": "i(vnfet) * 1e6", "pfet_ua": "i(vpfet) * 1e6", "access_ua": "i(vaccess) * 1e6",
        "pull_down_ohm": f"{PULL_DOWN_VDS:g} / -i(vpull_down)",
    }
    lines += [".control", "op"] + [f"let {name} = {value}" for name, value in names.items()]
    lines += [f"print {name}" for name in names] + [".endc", ".end", ""]
    return "\n".join(lines), list(names)


def trip_deck(library, section, vdd, temperature, ports):
    """Two cells with WL low, each with one storage node swept from a source, so that the other node
    is the output of the inverter whose input is swept."""
    lines = header(f"bitcell trip points, {section} at {vdd:g} V and {temperature:g} C", library, section, temperature)
    lines += [".include cell.spice", "", f"Vsupply vdd 0 {vdd:g}", "Vground vss 0 0", "Vsweep sweep 0 0", ""]
    held = {"bl": "vdd", "blb": "vdd", "wl": "vss", "vdd": "vdd", "vss": "vss"}
    lines += ["* inverter from q to qb", instance("trip_q", ports, held | {"q": "sweep", "qb": "trip_q_qb"}), ""]
    lines += ["* inverter from qb to q", instance("trip_qb", ports, held | {"q": "trip_qb_q", "qb": "sweep"}), ""]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"dc vsweep 0 {vdd:g} {TRIP_STEP:g}",
              "wrdata trip.txt v(trip_q_qb) v(trip_qb_q)", ".endc", ".end", ""]
    return "\n".join(lines)


def write_deck(library, section, vdd, temperature, ports, nmos):
    """Two cells written through an nmos driver on one line, with the other line held at VDD, from
    the word line rising: one from 1 to 0 on q, one from 1 to 0 on qb."""
    lines = header(f"bitcell write, {section} at {vdd:g} V and {temperature:g} C", library, section, temperature)
    lines += [".include cell.spice", "", f"Vsupply vdd 0 {vdd:g}", "Vground vss 0 0"]
    lines += [f"Vword_line wl 0 pwl(0 0 {WORD_LINE_START:g} 0 {WORD_LINE_START + WORD_LINE_RISE:g} {vdd:g})", ""]
    width, length = DRIVER
    common = {"wl": "wl", "vdd": "vdd", "vss": "vss"}
    lines += ["* write 0 on q through BL", instance("write_q", ports, common | {"bl": "write_q_bl", "blb": "vdd", "q": "write_q_q",
                                                                               "qb": "write_q_qb"}),
              f"Xdriver_q write_q_bl vdd vss vss {nmos} w={width:g} l={length:g}", ""]
    lines += ["* write 0 on qb through BLB", instance("write_qb", ports, common | {"bl": "vdd", "blb": "write_qb_blb",
                                                                                  "q": "write_qb_q", "qb": "write_qb_qb"}),
              f"Xdriver_qb write_qb_blb vdd vss vss {nmos} w={width:g} l={length:g}", ""]
    lines += [f".ic v(write_q_q)={vdd:g} v(write_q_qb)=0 v(write_qb_q)=0 v(write_qb_qb)={vdd:g}", ""]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {WINDOW:g} 0 1p",
              "wrdata write.txt v(wl) v(write_q_q) v(write_q_qb) v(write_qb_q) v(write_qb_qb)", ".endc", ".end", ""]
    return "\n".join(lines)


def read_columns(path, names):
    """The columns of a wrdata file with one scale and a line of names, by those names."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not rows:
        raise MarginError(f"{path} is empty")
    head, body = rows[0], rows[1:]
    if [name.lower() for name in head[1:]] != [name.lower() for name in names]:
        raise MarginError(f"{path} holds {' '.join(head[1:])}, not {' '.join(names)}")
    if len(body) < 2:
        raise MarginError(f"{path} holds {len(body)} rows of values, and a crossing needs two or more")
    columns = [[] for _ in head]
    for number, row in enumerate(body, start=2):
        if len(row) != len(head):
            raise MarginError(f"{path}:{number} holds {len(row)} values, not {len(head)}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise MarginError(f"{path}:{number} holds a value that is not a number: {' '.join(row)}") from None
        if not all(math.isfinite(value) for value in values):
            raise MarginError(f"{path}:{number} holds a value that is not finite: {' '.join(row)}")
        for column, value in zip(columns, values):
            column.append(value)
    return {name: column for name, column in zip([head[0].lower(), *names], columns)}


def falls_below(x, a, b, after=-math.inf):
    """The first x at or past after where a falls from above b to b, between the samples."""
    if not len(x) == len(a) == len(b):
        raise MarginError(f"the scale and the two curves hold {len(x)}, {len(a)} and {len(b)} points, not the same")
    for index in range(1, len(x)):
        if x[index] < after:
            continue
        before, now = a[index - 1] - b[index - 1], a[index] - b[index]
        if before > 0 >= now:
            return x[index - 1] + (x[index] - x[index - 1]) * before / (before - now)
    raise MarginError(f"the curve never falls below the other past {after:g}")


def trip_points(columns, vdd):
    """The input at which each inverter's output falls to its input, by the swept node."""
    trips = {}
    for swept, output in (("q", "v(trip_q_qb)"), ("qb", "v(trip_qb_q)")):
        sweep = columns["v-sweep"]
        trip = falls_below(sweep, columns[output], sweep)
        if not 0 < trip < vdd:
            raise MarginError(f"the inverter from {swept} trips at {trip:g} V, outside 0 to {vdd:g} V")
        trips[swept] = trip
    return trips


def read_margin(trips, bumps, vdd):
    """The smaller of the two sides' margins as (margin, trip, bump): the bump on a node against the
    trip point of the inverter whose input it is. A bump past the trip point gives a margin below zero."""
    sides = []
    for side in ("q", "qb"):
        if side not in trips or side not in bumps:
            raise MarginError(f"no trip point or read bump on {side}")
        trip, bump = trips[side], bumps[side]
        if not (math.isfinite(trip) and 0 < trip < vdd):
            raise MarginError(f"the trip point {trip} V on {side} lies outside 0 to {vdd:g} V")
        if not (math.isfinite(bump) and 0 <= bump <= vdd):
            raise MarginError(f"the read bump {bump} V on {side} lies outside 0 to {vdd:g} V")
        sides.append((trip - bump, trip, bump))
    return min(sides)


def read_bumps(values):
    """The rise of each 0 node in the read, from the operating points, where the cell kept its data."""
    bumps = {}
    for side in ("q", "qb"):
        bump, high = values[f"bump_{side}"], values[f"high_{side}"]
        if not bump < high:
            raise MarginError(f"the read with 0 on {side} ends with {side} at {bump:.4g} V above the other node at {high:.4g} V, "
                              "so the cell flipped")
        bumps[side] = bump
    return bumps


def write_time(columns, vdd):
    """The longer of the two writes, from the word line at half VDD to the written node falling
    below the other, where the written node ends below the other."""
    times = columns["time"]
    start = falls_below(times, [vdd / 2] * len(times), columns["v(wl)"])
    found = []
    for written, other in (("v(write_q_q)", "v(write_q_qb)"), ("v(write_qb_qb)", "v(write_qb_q)")):
        try:
            flip = falls_below(times, columns[written], columns[other], after=start)
        except MarginError:
            raise NoFlip(f"{written[2:-1]} never fell below {other[2:-1]} within {times[-1] * 1e9:g} ns") from None
        if not columns[written][-1] < columns[other][-1]:
            raise MarginError(f"{written[2:-1]} fell below {other[2:-1]} and ended above it")
        found.append(flip - start)
    return max(found)


def bump_estimate(on_current, pull_down_ohm, vdd):
    """The read bump as a divider of the access device, as a resistance of VDD over its on-current,
    in series with the pull-down's on-resistance."""
    if not (math.isfinite(on_current) and on_current > 0):
        raise MarginError(f"the access device's on-current {on_current} A is not above zero")
    if not (math.isfinite(pull_down_ohm) and pull_down_ohm > 0):
        raise MarginError(f"the pull-down's on-resistance {pull_down_ohm} ohm is not above zero")
    access_ohm = vdd / on_current
    return vdd * pull_down_ohm / (pull_down_ohm + access_ohm)


def prepare(choice, kit):
    """The cell's netlist, the probe copy with its storage nodes as ports, the probe's ports, and
    the capacitance on q and on qb."""
    if choice == "extracted":
        path = ROOT / EXTRACTED
        if not path.is_file():
            raise MarginError(f"{EXTRACTED}: no such file; run `signoff extract signoff/{KIT}.toml {CELL}` or give --netlist schematic")
    else:
        path = ROOT / SCRATCH / f"{CELL}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(render(KIT, CELL, junctions=True))
    netlist = read_cell(path, CELL, ports=[port.upper() for port in PORTS])
    nodes = storage_nodes(netlist, kit.nmos)
    found = loads(netlist)
    capacitance = {side: found[node] for side, node in zip(("q", "qb"), nodes)}
    return path, probe(path.read_text(), netlist.ports, nodes), netlist.ports, capacitance


def variant_sizes(values, size, source=VARIANT_WIDTH):
    """A copy of the design file's values with one size drawn at the width of another."""
    for name in (size, source):
        if not isinstance(values.get(name), dict) or "w" not in values[name]:
            raise MarginError(f"{design.path(KIT, CELL)} has no size {name}.w, which the variants need")
    changed = {key: dict(value) if isinstance(value, dict) else value for key, value in values.items()}
    changed[size]["w"] = values[source]["w"]
    return changed


def toml_text(values):
    """The text of a design file whose values are numbers and strings, at the top or in tables of one level."""
    def line(key, value):
        if isinstance(value, str):
            return f"{key} = {json.dumps(value)}"
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            return f"{key} = {value!r}"
        raise MarginError(f"the size {key} = {value!r} is neither a number nor a string")

    lines = [line(key, value) for key, value in values.items() if not isinstance(value, dict)]
    for table, entries in values.items():
        if isinstance(entries, dict):
            lines += ["", f"[{table}]"] + [line(key, value) for key, value in entries.items()]
    return "\n".join(lines) + "\n"


def part(netlist, nmos, pmos, size, line=None):
    """The names of the devices that play one part of the cell, found by their connections: the
    access devices have their gate on WL, the pull-downs are the other nmos, and the pull-ups the pmos."""
    parts = {
        "access": lambda device: device.model == nmos and device.gate == "wl",
        "pull_down": lambda device: device.model == nmos and device.gate != "wl",
        "pull_up": lambda device: device.model == pmos,
    }
    if size not in parts:
        raise MarginError(f"the cell has no part {size}, only {', '.join(parts)}")
    names = [device.name.lower() for device in netlist.devices
             if parts[size](device) and (line is None or line in (device.drain, device.source))]
    if not names:
        raise MarginError(f"{netlist.name} has no {size} device{f' on {line.upper()}' if line else ''}")
    return names


def splice(drawn, wide, names):
    """The drawn netlist with the cards of the named devices taken from the widened one."""
    cards = {}
    for source, text in enumerate((drawn, wide)):
        for number, line in enumerate(text.splitlines()):
            words = line.split()
            if words and words[0].lower() in names:
                cards.setdefault(words[0].lower(), []).append((source, number, line))
    for name in names:
        if [source for source, _, _ in cards.get(name, [])] != [0, 1]:
            raise MarginError(f"the device {name} is not given once in each rendering")
    lines = drawn.splitlines()
    for (_, number, _), (_, _, line) in cards.values():
        lines[number] = line
    return "\n".join(lines) + "\n"


def check_variant(drawn, variant, names, width):
    """Stop unless the variant differs from the drawn cell in exactly the named devices, each at the width given."""
    before = {device.name.lower(): device for device in drawn.devices}
    after = {device.name.lower(): device for device in variant.devices}
    if set(before) != set(after):
        raise MarginError(f"the variant holds the devices {', '.join(sorted(after))}, not those of the drawn cell")
    changed = sorted(name for name in after if after[name] != before[name])
    if changed != sorted(names):
        raise MarginError(f"the variant changes {', '.join(changed) or 'no device'}, not {', '.join(sorted(names))}")
    for name in names:
        if not math.isclose(after[name].width, width, rel_tol=1e-9):
            raise MarginError(f"the variant draws {name} at {after[name].width:g} m, not {width:g} m")


def prepare_variant(size, line, kit, values):
    """The schematic with the devices of one size, on one line or on both, at the pull-down's width,
    as a probe copy and its ports."""
    folder = ROOT / SCRATCH / "variants" / (f"{size}_{line}" if line else size)
    sizes_file = folder / design.path(KIT, CELL)
    sizes_file.parent.mkdir(parents=True, exist_ok=True)
    sizes_file.write_text(toml_text(variant_sizes(values, size)))
    texts = {"drawn": render(KIT, CELL, junctions=True), "wide": render(KIT, CELL, junctions=True, root=folder)}
    netlists = {}
    for name, text in texts.items():
        (folder / f"{name}.spice").write_text(text)
        netlists[name] = read_cell(folder / f"{name}.spice", CELL, ports=[port.upper() for port in PORTS])
    names = part(netlists["wide"], kit.nmos, kit.pmos, size, line)

    path = folder / f"{CELL}.spice"
    path.write_text(splice(texts["drawn"], texts["wide"], names))
    variant = read_cell(path, CELL, ports=[port.upper() for port in PORTS])
    widths = {device.width for device in variant.devices if device.name.lower() in part(variant, kit.nmos, kit.pmos, VARIANT_WIDTH)}
    if len(widths) != 1:
        raise MarginError(f"the pull-downs of {path} are drawn at {len(widths)} widths, not one")
    check_variant(netlists["drawn"], variant, names, widths.pop())
    nodes = storage_nodes(variant, kit.nmos)
    return path, probe(path.read_text(), variant.ports, nodes), variant.ports


def run(text, folder, name, cell_text=None):
    folder.mkdir(parents=True, exist_ok=True)
    if cell_text is not None:
        (folder / "cell.spice").write_text(cell_text)
    return simulate(text, folder, name, init=SPICEINIT)


def measure_currents(library, section, vdd, temperature, folder, kit):
    log = run(on_current_deck(library, section, vdd, temperature, kit.nmos, kit.pmos), folder, "on")
    values = read_values(log, ["nfet_ua", "pfet_ua"])
    return values["nfet_ua"], values["pfet_ua"]


def measure(corner, library, cell_text, ports, folder, kit, sizes):
    name, section, vdd, temperature = corner
    text, names = read_deck(library, section, vdd, temperature, ports, kit.nmos, kit.pmos, sizes["access"], sizes["pull_down"])
    values = read_values(run(text, folder / "read", "read", cell_text), names)
    run(trip_deck(library, section, vdd, temperature, ports), folder / "trip", "trip", cell_text)
    trips = trip_points(read_columns(folder / "trip" / "trip.txt", ["v(trip_q_qb)", "v(trip_qb_q)"]), vdd)
    run(write_deck(library, section, vdd, temperature, ports, kit.nmos), folder / "write", "write", cell_text)
    columns = read_columns(folder / "write" / "write.txt",
                           ["v(wl)", "v(write_q_q)", "v(write_q_qb)", "v(write_qb_q)", "v(write_qb_qb)"])
    result = {name: values[name] for name in ("nfet_ua", "pfet_ua", "access_ua", "pull_down_ohm")}
    result["trips"] = trips
    try:
        bumps = read_bumps(values)
        result["bumps"] = bumps
        result["margin"], result["trip"], result["bump"] = read_margin(trips, bumps, vdd)
        result["estimate"] = bump_estimate(values["access_ua"] * 1e-6, values["pull_down_ohm"], vdd)
    except MarginError as error:
        result["read_error"] = str(error)
    try:
        result["write_ps"] = write_time(columns, vdd) * 1e12
    except MarginError as error:
        result["write_error"] = str(error)
        result["no_flip"] = isinstance(error, NoFlip)
    return result


def corners_of(limits, weak_nmos, strong_nmos):
    corners = list(ci_corners(limits))
    corners += [("weak_nmos_hot", weak_nmos, LOW_SUPPLY, HOT), ("weak_nmos_cold", weak_nmos, LOW_SUPPLY, COLD),
                ("strong_nmos_cold", strong_nmos, LOW_SUPPLY, COLD)]
    return corners


def row(corner, result):
    name, section, vdd, temperature = corner
    if "error" in result:
        return f"| {name} | {section} | {vdd:.2f} | {temperature:g} | failed: {result['error']} | | | | | |"
    currents = f"{result['nfet_ua']:.1f} | {result['pfet_ua']:.1f}"
    if "read_error" in result:
        read = f"failed: {result['read_error']} | | "
    else:
        read = f"{result['trip']:.3f} | {result['bump']:.3f} | {result['margin']:.3f}"
    write = f"failed: {result['write_error']}" if "write_error" in result else f"{result['write_ps']:.1f}"
    return f"| {name} | {section} | {vdd:.2f} | {temperature:g} | {currents} | {read} | {write} |"


def estimate_row(corner, result):
    name = corner[0]
    if "error" in result or "read_error" in result:
        return f"| {name} | | | | | | no read bump |"
    try:
        ratio = compare("read bump", result["estimate"], result["bump"])
        verdict = "yes"
    except FigureError:
        ratio, verdict = result["estimate"] / result["bump"] if result["bump"] else math.nan, "no"
    return (f"| {name} | {result['access_ua']:.1f} | {result['pull_down_ohm']:.0f} | {result['estimate']:.3f} "
            f"| {result['bump']:.3f} | {ratio:.3f} | {verdict} |")


def variant_row(name, line, corner, result):
    """The read on the side of the line named, or on the side of the smaller margin, and the write."""
    if "error" in result:
        return f"| {name} | {corner[0]} | failed: {result['error']} | | | | |"
    if "read_error" in result:
        read = f"| failed: {result['read_error']} | |"
    else:
        margins = {side: result["trips"][side] - result["bumps"][side] for side in ("q", "qb")}
        side = SIDES[line] if line else min(margins, key=margins.get)
        read = f"{side} | {result['trips'][side]:.3f} | {result['bumps'][side]:.3f} | {margins[side]:.3f}"
    if "write_error" not in result:
        write = f"{result['write_ps']:.1f}"
    elif result["no_flip"]:
        write = f"fails within {WINDOW * 1e9:g} ns"
    else:
        write = f"failed: {result['write_error']}"
    return f"| {name} | {corner[0]} | {read} | {write} |"


def variant_lines(width, variants):
    lines = [
        "",
        "## Drawn variants",
        "",
        f"Each variant is the schematic rendered with junctions from a copy of designs/{KIT}/{CELL}.toml in which one size is "
        f"drawn at the pull-down's width of {width:.2f} um. The design file gives both access devices one size, so for the "
        "cell ratio of 1 the card of the access device on BL is taken from that rendering and every other card from the "
        "rendering of the drawn sizes. The devices are found by their connections, and the run stops unless exactly those "
        "devices differ from the drawn cell. The corners, figures and write are those of the tables above. The read is given "
        "on q, the side of the wide access device, for the cell ratio of 1, and on the side of the smaller margin for the "
        "pull-up at the pull-down's width.",
        "",
        "| variant | corner | side | trip point (V) | read bump (V) | read margin (V) | write time (ps) |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, line, results in variants:
        lines += [variant_row(name, line, corner, result) for corner, result in results]
    lines += [""] + [variant_outcome(name, results) for name, _, results in variants]
    return lines


def variant_outcome(name, results):
    """One sentence on the corners where the read flips the cell and where the write does not."""
    def where(test):
        corners = [corner[0] for corner, result in results if "error" not in result and test(result)]
        if not corners:
            return "at no corner"
        return "at " + (corners[0] if len(corners) == 1 else f"{', '.join(corners[:-1])} and {corners[-1]}")

    flipped = where(lambda result: "read_error" in result and "bumps" not in result)
    unwritten = where(lambda result: result.get("no_flip", False))
    return (f"The read flips the cell of the variant {name} {flipped}, and the write leaves it unflipped "
            f"within {WINDOW * 1e9:g} ns {unwritten}.")


def table(command, commit, changed, script_state, seconds, choices, currents, sizes, runs, variants):
    weak_nmos, strong_nmos = choices
    reference_vdd, reference_temperature = REFERENCE
    width, length = ON_DEVICE
    lines = [
        "Generated by studies/bitcell/margins.py.",
        "",
        f"Made by `{command}` at commit {commit} in {seconds:.0f} s.",
        f"Tracked files changed in the tree at run time: {', '.join(changed) if changed else 'none'}. "
        f"The script itself was {script_state}.",
        "",
        "# Read margin and write time of the SKY130 bitcell",
        "",
        f"The kit's models are taken from $PDK_ROOT/sky130A/{LIBRARY} by section. Every ngspice run has its own "
        f"folder under {SCRATCH}/margins with one thread. The schematic is rendered from designs/{KIT}/{CELL}.toml with "
        f"junctions, and the extracted netlist is {EXTRACTED}. The storage node that the access device on BL reaches is q, "
        "and the other is qb.",
        "",
        "| figure | how it is measured |",
        "|---|---|",
        "| read bump | the operating point of the 0 node with BL, BLB and WL at VDD, one cell holding 0 on q and one on qb |",
        "| trip point | the input at which the inverter's output equals its input, with WL at VSS and the inverter's input node swept "
        f"from a source in steps of {TRIP_STEP * 1e3:g} mV |",
        "| read margin | the trip point of the inverter whose input is the 0 node, less the read bump, on the side where it is smaller |",
        f"| write time | from WL at half VDD to the written node falling below the other node, the longer of a write of 0 on q and on qb |",
        f"| on-current | the drain current of one {width:g}/{length:g} nfet and pfet with the gate and drain at the full supply |",
        "",
        f"In the write, WL rises linearly from VSS to VDD in {WORD_LINE_RISE * 1e12:g} ps. The written line is pulled to VSS by "
        f"an nmos of {DRIVER[0]:.2f}/{DRIVER[1]:.2f} with its gate at VDD, which is on before WL rises, so the line starts at VSS. "
        "The other line is held at VDD by a source, which stands for a precharged line that floats. The written line carries no "
        "bitline capacitance, which would hold it nearer VSS and shorten the write. A cell that has not flipped within "
        f"{WINDOW * 1e9:g} ns is reported as failed.",
        "",
        "## Choice of the crossings",
        "",
        f"The section names of the kit do not say which device is slow, so each crossing is chosen by the on-currents of a "
        f"{width:g}/{length:g} device at {reference_vdd:.2f} V and {reference_temperature:g} C.",
        "",
        "| section | nfet on-current (uA) | pfet on-current (uA) | against tt |",
        "|---|---|---|---|",
    ]
    for section, (nfet, pfet) in currents.items():
        against = {weak_nmos: "weak nmos, strong pmos", strong_nmos: "strong nmos, weak pmos"}.get(section, "")
        lines.append(f"| {section} | {nfet:.1f} | {pfet:.1f} | {against} |")
    lines += [
        "",
        f"weak_nmos_hot and weak_nmos_cold run the section {weak_nmos} at {LOW_SUPPLY:.2f} V and at {HOT:g} C and {COLD:g} C, "
        f"where the write is hardest. strong_nmos_cold runs the section {strong_nmos} at {LOW_SUPPLY:.2f} V and {COLD:g} C, "
        "where the read margin is smallest. The kit's sections carry the nominal resistor and capacitor parameters, which no "
        "device of the cell uses.",
    ]
    for choice, (path, results, _) in runs.items():
        lines += [
            "",
            f"## On the {choice} netlist",
            "",
            f"The netlist is {path}. The on-currents are those of the row's own section, supply and temperature.",
            "",
            "| corner | process section | supply (V) | temperature (C) | nfet on-current (uA) | pfet on-current (uA) "
            "| trip point (V) | read bump (V) | read margin (V) | write time (ps) |",
            "|---|---|---|---|---|---|---|---|---|---|",
        ]
        lines += [row(corner, result) for corner, result in results]
    choice, (path, results, _) = next(iter(runs.items()))
    access, pull_down = sizes["access"], sizes["pull_down"]
    lines += [
        "",
        "## Hand estimate of the read bump",
        "",
        "The access device and the pull-down are taken as two resistors in series from BL at VDD to VSS, and the bump is "
        "the divider's share across the pull-down. The access device's resistance is VDD over the drain current of one "
        f"{access[0]:.2f}/{access[1]:.2f} nfet with its gate and drain at VDD. The pull-down's is the drain voltage over the "
        f"drain current of one {pull_down[0]:.2f}/{pull_down[1]:.2f} nfet with its gate at VDD and its drain at "
        f"{PULL_DOWN_VDS * 1e3:g} mV. Both are taken at the row's own section, supply and temperature. The "
        f"estimate is set beside the bump of the {choice} netlist. It must lie within {BAND[0]:g} to {BAND[1]:g} times the simulated bump, "
        "the band of farsen/analysis/figures.py, so that a factor of 2 either way leaves it.",
        "",
        "| corner | access on-current (uA) | pull-down on-resistance (ohm) | estimate (V) | simulated (V) | ratio | within the band |",
        "|---|---|---|---|---|---|---|",
    ]
    lines += [estimate_row(corner, result) for corner, result in results]
    lines += capacitance_lines(runs)
    lines += variant_lines(sizes[VARIANT_WIDTH][0], variants)
    return "\n".join(lines) + "\n"


def capacitance_lines(runs):
    """The capacitance on q and qb of each netlist, and where both netlists ran, the ratio of their
    write times beside the ratio of their larger storage-node capacitance."""
    lines = [
        "",
        "## Storage-node capacitance",
        "",
        "The write discharges the written node through the access device against the pull-up, so the write time grows with "
        "the node's capacitance. The capacitance is read from each netlist by farsen/analysis/netlist.py, with junctions at "
        "zero bias and gates at the full oxide capacitance.",
        "",
        "| netlist | q wiring (fF) | q total (fF) | qb wiring (fF) | qb total (fF) |",
        "|---|---|---|---|---|",
    ]
    for choice, (_, _, capacitance) in runs.items():
        q, qb = capacitance["q"], capacitance["qb"]
        lines.append(f"| {choice} | {q.wiring * 1e15:.2f} | {q.total * 1e15:.2f} | {qb.wiring * 1e15:.2f} | {qb.total * 1e15:.2f} |")
    if not {"extracted", "schematic"} <= set(runs):
        return lines
    largest = {choice: max(load.total for load in runs[choice][2].values()) for choice in ("extracted", "schematic")}
    schematic = {corner[0]: result for corner, result in runs["schematic"][1]}
    extracted = runs["extracted"][1]
    text = (f"The larger total on the extracted netlist is {largest['extracted'] / largest['schematic']:.2f} times that of "
            "the schematic, and the write times compare as below.")
    differences = [abs(result["margin"] - schematic[corner[0]]["margin"]) for corner, result in extracted
                   if "margin" in result and "margin" in schematic.get(corner[0], {})]
    if differences:
        text += (f" The read margins of the two netlists differ by at most {max(differences) * 1e3:.1f} mV over "
                 f"{len(differences)} corners.")
        if max(differences) < 1e-3:
            text += " The read margin is a static figure, and the capacitance that extraction adds does not reach it."
    lines += ["", text, "", "| corner | extracted write time over the schematic's |", "|---|---|"]
    for corner, result in extracted:
        other = schematic.get(corner[0], {})
        if "write_ps" in result and "write_ps" in other:
            lines.append(f"| {corner[0]} | {result['write_ps'] / other['write_ps']:.2f} |")
        else:
            lines.append(f"| {corner[0]} | no write time on both netlists |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", nargs="+", choices=NETLISTS, default=list(NETLISTS),
                        help="the netlists to measure, the first of which the hand estimate is set beside")
    parser.add_argument("--table", type=Path, default=TABLE)
    args = parser.parse_args(argv)

    began = time.monotonic()
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain").splitlines() if not line.startswith("??")]
    script = Path(__file__).resolve().relative_to(ROOT)
    state = git("status", "--porcelain", "--", str(script))
    script_state = "not yet committed" if state.startswith("??") else "changed from that commit" if state else "as committed"
    try:
        kit = load_kit(KIT)
        library = kit.pdk_dir / LIBRARY
        if not library.is_file():
            raise MarginError(f"{library}: no such file")
        cell_sizes = design.load(kit, CELL)
        sizes = {name: (cell_sizes[name].w, cell_sizes[name].l) for name in ("access", "pull_down")}
        prepared = {choice: prepare(choice, kit) for choice in args.netlist}
        values = tomllib.loads((ROOT / design.path(KIT, CELL)).read_text())
        drawn_variants = [(name, line, prepare_variant(size, line, kit, values)) for name, size, line in VARIANTS]
        reference_vdd, reference_temperature = REFERENCE
        currents = {section: measure_currents(library, section, reference_vdd, reference_temperature,
                                              ROOT / SCRATCH / "margins" / "choice" / section, kit)
                    for section in ("tt", "fs", "sf")}
        choices = choose_crossings(currents)
        corners = corners_of(ROOT / LIMITS, *choices)
    except (MarginError, NetlistError, KitError, RenderError, design.DesignError) as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1

    runs = {}
    for choice, (path, cell_text, ports, capacitance) in prepared.items():
        results = []
        for corner in corners:
            folder = ROOT / SCRATCH / "margins" / choice / corner[0]
            try:
                result = measure(corner, library, cell_text, ports, folder, kit, sizes)
            except NetlistError as error:
                result = {"error": str(error)}
            print(choice, corner[0], result, flush=True)
            results.append((corner, result))
        runs[choice] = (path.relative_to(ROOT), results, capacitance)

    variants = []
    for name, line, (path, cell_text, ports) in drawn_variants:
        results = []
        for corner in corners:
            try:
                result = measure(corner, library, cell_text, ports, path.parent / corner[0], kit, sizes)
            except NetlistError as error:
                result = {"error": str(error)}
            print(name, corner[0], result, flush=True)
            results.append((corner, result))
        variants.append((name, line, results))

    python = Path(sys.executable)
    command = f"{python.relative_to(ROOT) if python.is_relative_to(ROOT) else 'python3'} studies/bitcell/margins.py"
    if list(args.netlist) != list(NETLISTS):
        command += " --netlist " + " ".join(args.netlist)
    if args.table != TABLE:
        command += f" --table {shlex.quote(str(args.table))}"
    seconds = time.monotonic() - began
    (ROOT / args.table).write_text(table(command, commit, changed, script_state, seconds, choices, currents, sizes, runs,
                                                  variants))
    failed = any("error" in key for _, results, _ in runs.values() for _, result in results for key in result)
    failed = failed or any("error" in result for _, _, results in variants for _, result in results)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
