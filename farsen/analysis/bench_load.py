import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from farsen.analysis.netlist import MODELS, Device, Load, NetlistError, Subcircuit, loads, read_subcircuits
from farsen.kits import KitError, load_kit

ROOT = Path(__file__).resolve().parents[2]
# the plan's Benches section gives each output a fan-out-of-four load
FANOUT = 4
SIZES = ("wn", "wp", "l")
# slack in metres for sizes read back from a netlist
SLACK = 1e-12


class LoadError(NetlistError):
    pass


@dataclass
class Statement:
    path: Path
    kit: str
    nmos: str
    pmos: str
    wn: float
    wp: float
    l: float


def statement_path(kit):
    return ROOT / "benches" / kit / "load.toml"


def read_statement(path):
    """The stated size of each load inverter in um, with the device names of its kit."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise LoadError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise LoadError(f"{path}: cannot be read ({error})") from None
    unknown = sorted(set(data) - {"kit", *SIZES})
    if unknown:
        raise LoadError(f"{path}: unknown key {', '.join(unknown)}; a statement holds kit, {', '.join(SIZES)}")
    missing = [key for key in ("kit", *SIZES) if key not in data]
    if missing:
        raise LoadError(f"{path}: has no {', '.join(missing)}")
    for key in SIZES:
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise LoadError(f"{path}: {key} = {value!r} is not a size above zero in um")
    try:
        kit = load_kit(data["kit"])
    except KitError as error:
        raise LoadError(f"{path}: {error}") from None
    return Statement(path, kit.name, kit.nmos, kit.pmos, *(float(data[key]) for key in SIZES))


def inverters(statement):
    """The load as the statement gives it, FANOUT inverters with their inputs on IN."""
    subcircuit = Subcircuit("fo4_load", ["in", "vddl", "vss"])
    for index in range(1, FANOUT + 1):
        out = f"out{index}"
        for kind, model, width, rail in (("n", statement.nmos, statement.wn, "vss"), ("p", statement.pmos, statement.wp, "vddl")):
            subcircuit.devices.append(Device(f"xload{index}_{kind}", model, out, "in", rail, rail,
                                             width * 1e-6, statement.l * 1e-6, 0.0, 0.0, 0.0, 0.0))
    return subcircuit


def input_load(statement):
    """Capacitance of the stated load at its input, as the energy estimate takes it."""
    return loads(inverters(statement))["in"]


def check(helpers, statement):
    """The inverters of fo4_load in the bench helpers, when they are FANOUT of the stated size."""
    helpers = Path(helpers)
    found = read_subcircuits(helpers, wanted={"fo4_load"}, geometry=False)
    if "fo4_load" not in found:
        raise LoadError(f"{helpers}: has no .subckt fo4_load")
    load = found["fo4_load"]
    if "in" not in load.ports:
        raise LoadError(f"{helpers}: fo4_load has no port IN")
    wrong = []
    outputs = {}
    for device in load.devices:
        kind = MODELS[device.model]["type"]
        name = device.name
        want_model, want_w = (statement.nmos, statement.wn) if kind == "n" else (statement.pmos, statement.wp)
        if device.model != want_model:
            wrong.append(f"{name} is a {device.model}, not a {want_model}")
        if device.count != 1:
            wrong.append(f"{name} has m={device.count}, and the load is drawn one instance a device")
        if abs(device.width - want_w * 1e-6) > SLACK or abs(device.length - statement.l * 1e-6) > SLACK:
            wrong.append(f"{name} is {device.width * 1e6:.4g}/{device.length * 1e6:.4g} um, "
                         f"not {want_w:g}/{statement.l:g} um")
        if device.gate != "in":
            wrong.append(f"{name} has its gate on {device.gate}, not on IN")
        if device.source != device.body or device.source not in load.ports or device.source == "in":
            wrong.append(f"{name} has its source on {device.source} and its body on {device.body}, "
                         f"where a load inverter has both on one supply port")
        if device.drain in load.ports:
            wrong.append(f"{name} has its drain on the port {device.drain.upper()}, where each inverter has an output of its own")
        outputs.setdefault(device.drain, []).append(kind)
    for net, kinds in sorted(outputs.items()):
        if sorted(kinds) != ["n", "p"]:
            wrong.append(f"the output {net} has {len(kinds)} devices ({', '.join(sorted(kinds))}), not one nmos and one pmos")
    supplies = {(MODELS[d.model]["type"], d.source) for d in load.devices}
    if len({net for kind, net in supplies if kind == "n"}) > 1 or len({net for kind, net in supplies if kind == "p"}) > 1:
        wrong.append("the load inverters do not share one ground and one supply")
    if len(outputs) != FANOUT:
        wrong.append(f"fo4_load has {len(outputs)} inverters, where a fan-out of four has {FANOUT}")
    if wrong:
        raise LoadError(f"{helpers}: fo4_load differs from {statement.path.name}: " + "; ".join(wrong))
    return sorted(outputs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m farsen.analysis.bench_load",
                                     description="hold the benches' output load to four inverters of the stated size")
    parser.add_argument("kit")
    parser.add_argument("--helpers", type=Path, help="bench helpers (default benches/KIT/helpers.sp)")
    parser.add_argument("--statement", type=Path, help="the stated load (default benches/KIT/load.toml)")
    args = parser.parse_args(argv)
    helpers = args.helpers or ROOT / "benches" / args.kit / "helpers.sp"
    try:
        statement = read_statement(args.statement or statement_path(args.kit))
        if statement.kit != load_kit(args.kit).name:
            raise LoadError(f"{statement.path}: states the load of {statement.kit}, not of {args.kit}")
        outputs = check(helpers, statement)
    except (NetlistError, KitError) as error:
        print(f"bench_load: {error}", file=sys.stderr)
        return 1
    print(f"{helpers}: fo4_load holds {len(outputs)} inverters of n {statement.wn:g} and p {statement.wp:g} "
          f"at {statement.l:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
