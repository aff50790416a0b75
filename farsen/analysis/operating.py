import os
import re
import subprocess
from pathlib import Path

from farsen.analysis.figures import one_value
from farsen.analysis.netlist import NetlistError

CELL = "sa_latch"
PROBE = "sa_latch_probe"
INNER = ("q", "qb", "tail")
INCLUDE = ".include cells.spice"
TIMEOUT = 120
# one thread, in the compatibility mode that the benches run in
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"


class OperatingError(NetlistError):
    pass


def read_header(path, whole=False):
    """The models, .temp and .param lines of a deck that signoff ran, which stand before its
    .include cells.spice. With whole, a file without that line, such as a header that signoff
    writes for a command, is taken as it stands."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise OperatingError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise OperatingError(f"{path}: cannot be read ({error})") from None
    found = [index for index, line in enumerate(lines) if line.strip().lower() == INCLUDE]
    if whole and not found:
        return "\n".join(lines) + "\n"
    if len(found) != 1:
        raise OperatingError(f"{path}: {len(found)} lines of '{INCLUDE}', not one, so the models before it cannot be told")
    return "\n".join(lines[:found[0]]) + "\n"


def probe(text, ports, inner=INNER, cell=CELL, name=PROBE):
    """A copy of a netlist's one subcircuit, the extracted sa_latch unless cell names another, with its
    inner nodes added as ports, so that the operating points can join or hold them."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{cell}\b", line, re.I)]
    ends = [index for index, line in enumerate(lines) if re.match(r"\s*\.ends\b", line, re.I)]
    if len(heads) != 1 or len(ends) != 1:
        raise OperatingError(f"the netlist holds {len(heads)} .subckt {cell} and {len(ends)} .ends, not one each")
    for node in inner:
        if not any(re.search(rf"\s{node}(\s|$)", line, re.I) for line in lines[heads[0] + 1:ends[0]]):
            raise OperatingError(f"the netlist has no node named {node} itself, which the probe reaches")
    start, stop = heads[0], heads[0] + 1
    while stop < len(lines) and lines[stop].lstrip().startswith("+"):
        stop += 1
    lines[ends[0]] = f".ends {name}"
    lines[start:stop] = [f".subckt {name} {' '.join(ports)} {' '.join(inner)}"]
    return "\n".join(lines) + "\n"


def instance(name, ports, nets):
    return f"X{name} {' '.join(nets[port] for port in ports + list(INNER))} {PROBE}"


def vector(name, device, value):
    # the kit's fet is a subcircuit around an m device of its own name, which holds the values
    return f"@m.x{name}.{device.name.lower()}.m{device.model}[{value}]"


def deck(header, text, netlist, vdd, values):
    """Operating points of two probes with SAE, PRE_N, BL and BLB at VDD: one with q joined to qb,
    the latch's metastable point, and one with q and qb held at VDD, the start of the sense.

    values maps each name to print to the expression that gives it, and metastable gives the voltage
    of the joined q and qb."""
    ports = list(netlist.ports)
    high = {port: "vdd" for port in ("bl", "blb", "sae", "pre_n", "vdd")} | {"vss": "vss"}
    lines = ["sa_latch operating points", header.rstrip(), probe(text, ports).rstrip(), ""]
    lines += ["* supplies", f"Vsupply vdd 0 {vdd:g}", "Vground vss 0 0", ""]

    lines.append("* metastable point, q joined to qb")
    nets = high | {"dout": "metastable_dout", "doutb": "metastable_doutb", "q": "metastable", "qb": "metastable",
                   "tail": "metastable_tail"}
    lines += [instance("metastable", ports, nets), ""]

    lines.append("* start of the sense, q and qb held at VDD")
    nets = high | {"dout": "start_dout", "doutb": "start_doutb", "q": "start_q", "qb": "start_qb", "tail": "start_tail"}
    lines += [instance("start", ports, nets), f"Vstart_q start_q 0 {vdd:g}", f"Vstart_qb start_qb 0 {vdd:g}", ""]

    lets = [f"let {name} = {expression}" for name, expression in ({"metastable": "v(metastable)"} | values).items()]
    lines += [".control", "op"] + lets + [f"print {line.split()[1]}" for line in lets] + [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(text, folder, name="op", timeout=TIMEOUT, init=SPICEINIT):
    """Runs a deck as NAME.sp in its own folder, one thread, and gives the path of its output NAME.log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise OperatingError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise OperatingError(f"{folder / f'{name}.sp'}: ngspice took more than {timeout} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise OperatingError(f"{log}: ngspice exited with {result.returncode}")
    return log


def read_values(path, names):
    """The one value of each name that the deck printed."""
    path = Path(path)
    if not path.is_file():
        raise OperatingError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    return {name: one_value(text, name, path) for name in names}


def points(header, text, netlist, vdd, folder, values):
    """The values that the operating points give, with metastable among them."""
    return read_values(simulate(deck(header, text, netlist, vdd, values), folder), ["metastable", *values])


def command_arguments(parser, cell):
    """The inputs of a command bench, each of which signoff sets in the environment."""
    parser.add_argument("netlist", type=Path, nargs="?", help=f"extracted {cell} (default SIGNOFF_NETLIST)")
    parser.add_argument("--header", type=Path, help="models, temperature and supply (default SIGNOFF_HEADER)")
    parser.add_argument("--dir", type=Path, help="run folder (default SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default SIGNOFF_VDD)")


def command_inputs(args):
    """The netlist, header and run folder of a command bench as whole paths, and its supply in volts."""
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    header = args.header or os.environ.get("SIGNOFF_HEADER")
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    vdd = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if not (netlist and header and folder and vdd):
        raise OperatingError("give the netlist, --header, --dir and --vdd, or run under signoff")
    try:
        vdd = float(vdd)
    except ValueError:
        raise OperatingError(f"the supply {vdd!r} is not a number") from None
    header = Path(header).resolve()
    if not header.is_file():
        raise OperatingError(f"{header}: no such file")
    return Path(netlist).resolve(), header, Path(folder).resolve(), vdd


def spice_init():
    """The start-up lines of an estimate's own run, in one thread: under signoff its own lines, which
    load the compiled models that SG13G2 needs, and else those of the sky130 operating points."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder:
        return SPICEINIT
    path = Path(folder) / ".spiceinit"
    if not path.is_file():
        raise OperatingError(f"{path}: no such file, and the kit's models may need its lines")
    lines = [line for line in path.read_text().splitlines() if "num_threads" not in line]
    return "\n".join(["set num_threads=1", *lines]) + "\n"
