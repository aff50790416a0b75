import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from farsen.analysis.delay import pair_devices as latch_pairs
from farsen.analysis.energy import PORTS
from farsen.analysis.figures import one_value
from farsen.analysis.netlist import MODELS, NetlistError, junction, loads, read_cell
from farsen.analysis.operating import command_arguments, command_inputs, points, read_header, simulate, vector

CELL = "sa_latch"
INNER = ("q", "qb", "tail")
ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "offset.sp"

# the kit files that hold each model's threshold mismatch, under the kit's folder in PDK_ROOT
MISMATCH_FILES = {
    "sky130": ("sky130A", "libs.tech/combined/continuous/models_global.spice",
               "libs.tech/combined/continuous/models_fet.spice"),
}

# the planted fault draws side B of the nmos pair at this part of its width
FAULT_RATIO = 0.5
SIDES = {"a": "q", "b": "qb"}

# names that a threshold expression of the kit may hold besides its mismatch constants
EXPRESSION_NAMES = {"l", "w", "mult", "mismatch_factor", "MC_MM_SWITCH", "sqrt", "draw"}
DRAW = re.compile(r"AGAUSS\(\s*0\s*,\s*1(?:\.0*)?\s*,\s*1\s*\)", re.IGNORECASE)
VOS = re.compile(r"^vos_mv\s*=\s*(\S+)\s*$", re.MULTILINE)
TRIAL = re.compile(r"trial (\d+) input (\S+) decision (-1|0|1)")
# an undecided trial read at its input is then off by at most half this, a sixteenth of the row's sigma
BRACKET = 2e-3
BISECTION_TIMEOUT = 300


class OffsetError(NetlistError):
    pass


@dataclass
class Share:
    device: str
    model: str
    gate: str
    drain: str
    source: str
    width: float
    length: float
    sigma_vt: float
    vos: float = math.nan
    share: float = math.nan


def _subckt_expressions(text, model, source):
    """The {expressions} that the kit's .subckt of a model sets, by name, up to its first .model."""
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(model)}\s", line)), None)
    if start is None:
        raise OffsetError(f"{source}: no .subckt {model}")
    found = {}
    for line in lines[start + 1:]:
        if re.match(r"\.(model|ends)\b", line, re.IGNORECASE):
            break
        if line.lstrip().startswith("*"):
            continue
        for name, expression in re.findall(r"(\w+)\s*=\s*\{([^}]*)\}", line):
            found[name] = expression
    if "delvto" not in found:
        raise OffsetError(f"{source}: .subckt {model} sets no delvto")
    return found


def _evaluate(expression, names, source):
    text = DRAW.sub("draw", expression)
    for word in re.findall(r"[A-Za-z_]\w*", text):
        if word not in names and word not in EXPRESSION_NAMES:
            raise OffsetError(f"{source}: cannot read '{word}' in '{expression}'")
    try:
        return eval(text, {"__builtins__": {}, "sqrt": math.sqrt}, names)
    except (SyntaxError, ZeroDivisionError, TypeError, ValueError, NameError) as error:
        raise OffsetError(f"{source}: cannot evaluate '{expression}' ({error})") from None


class Mismatch:
    """The kit's threshold mismatch of each model, read from its model files."""

    def __init__(self, global_text, fet_text, source="the kit's model files"):
        self.constants = {name: float(value) for name, value in
                          re.findall(r"^\+\s*(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)", global_text, re.MULTILINE)}
        if not self.constants:
            raise OffsetError(f"{source}: no sw_mm_ mismatch constants")
        self.fet_text = fet_text
        self.source = source
        self.expressions = {}

    @classmethod
    def of_kit(cls, kit, pdk_root=None):
        if kit not in MISMATCH_FILES:
            raise OffsetError(f"no mismatch files are known for kit {kit}; known kits: {', '.join(MISMATCH_FILES)}")
        pdk_root = pdk_root or os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise OffsetError("PDK_ROOT is not set")
        folder, global_file, fet_file = MISMATCH_FILES[kit]
        texts = []
        for name in (global_file, fet_file):
            path = Path(pdk_root) / folder / name
            try:
                texts.append(path.read_text())
            except OSError as error:
                raise OffsetError(f"{path}: cannot be read ({error})") from None
        return cls(*texts, source=f"$PDK_ROOT/{folder}")

    def sigma(self, model, width_um, length_um):
        """Threshold sigma in volts of one instance, as delvto with a draw of one less delvto with none."""
        if model not in self.expressions:
            self.expressions[model] = _subckt_expressions(self.fet_text, model, self.source)
        expressions = self.expressions[model]

        def delvto(draw):
            names = {key: 0.0 for key in re.findall(r"\bsw_\w+", " ".join(expressions.values()))}
            names.update(self.constants)
            names.update(l=length_um, w=width_um, mult=1.0, mismatch_factor=1.0, MC_MM_SWITCH=1.0, draw=draw)
            for name, expression in expressions.items():
                if name.startswith("swx_") and re.search(rf"\b{name}\b", expressions["delvto"]):
                    names[name] = _evaluate(expression, names, self.source)
            return _evaluate(expressions["delvto"], names, self.source)

        sigma = delvto(1.0) - delvto(0.0)
        if not sigma > 0:
            raise OffsetError(f"{self.source}: {model} at {width_um}/{length_um} um has no threshold mismatch")
        return sigma


def read_netlist(path):
    return read_cell(path, CELL, PORTS, INNER)


def shares_of(netlist, mismatch):
    """One row per device of the netlist, with its threshold sigma from the kit."""
    rows = []
    for device in netlist.devices:
        if device.count != 1:
            raise OffsetError(f"{device.name} has m={device.count}; the estimate takes one instance a finger")
        sigma = mismatch.sigma(device.model, device.width * 1e6, device.length * 1e6)
        rows.append(Share(device.name, device.model, device.gate, device.drain, device.source,
                          device.width, device.length, sigma))
    return rows


def shifted(text, device, volts):
    """The netlist with one device's gate fed through a source that lowers it by volts, which moves its
    threshold by the same amount up for either type."""
    lines, done = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == device:
            if done:
                raise OffsetError(f"the netlist names {device} twice")
            gate = words[2]
            words[2] = "gate_shift"
            line = " ".join(words)
            done = True
            lines.append(line)
            lines.append(f"Vgate_shift {gate} gate_shift {volts:.6g}")
        else:
            lines.append(line)
    if not done:
        raise OffsetError(f"the netlist has no device {device}")
    return "\n".join(lines) + "\n"


def bench_deck(header, netlist, title):
    body = BENCH.read_text().splitlines()[1:]
    return "\n".join([title, f".include {header}", f".include {netlist}", *body]) + "\n"


def read_vos(log):
    """The one vos_mv that an offset bench run printed, in mV.

    A bisection that probes within a few millivolts of the offset at a slow corner can leave the latch undecided at the read
    and the bench prints nothing. The trials before it bracket that input from both sides, and the latch
    balances there, so the undecided input is taken as the offset when the bracket is at most BRACKET wide."""
    if not VOS.search(log):
        return _undecided_offset(log)
    return one_value(log, "vos_mv", "the run")


def _undecided_offset(log):
    last, below, above = undecided_bracket(log)
    if above - below > BRACKET:
        raise OffsetError(f"the run left the input {last:.6g} V undecided, and the trials before it do not bracket "
                          f"it within {BRACKET * 1e3:g} mV")
    return last * 1e3


def undecided_bracket(log):
    """The input of a run's undecided last trial, and the inputs of the trials before it that bracket it
    most closely from below and above, in volts."""
    trials = []
    for line in log.splitlines():
        if line.startswith("trial "):
            match = TRIAL.fullmatch(line.strip())
            if not match:
                raise OffsetError(f"cannot read the trial line '{line.strip()}'")
            trials.append((float(match[2]), int(match[3])))
    if not trials:
        raise OffsetError("the run printed no vos_mv and no trials")
    last, decision = trials[-1]
    if decision != 0:
        raise OffsetError("the run printed no vos_mv, and its last trial was decided")
    below = [value for value, sign in trials[:-1] if sign < 0 and value < last]
    above = [value for value, sign in trials[:-1] if sign > 0 and value > last]
    if not below or not above:
        raise OffsetError(f"the run left the input {last:.6g} V undecided, and the trials before it do not bracket it")
    return last, max(below), min(above)


def quadrature(shares):
    values = [row.share for row in shares]
    if not values or not all(math.isfinite(value) for value in values):
        raise OffsetError("a device has no share")
    return math.sqrt(sum(value * value for value in values))


def simulate_shares(rows, netlist_path, header, folder, workers):
    """Each device's share as the offset bench's shift when its threshold moves by one sigma."""
    text = Path(netlist_path).read_text()

    def one(job):
        name, netlist_text = job
        place = folder / name
        place.mkdir(parents=True, exist_ok=True)
        (place / "cells.spice").write_text(netlist_text)
        log = simulate(bench_deck(header, place / "cells.spice", f"sa_latch offset, {name}"), place, "run", BISECTION_TIMEOUT)
        return read_vos(log.read_text(errors="replace"))

    jobs = [("nominal", text)] + [(row.device, shifted(text, row.device, row.sigma_vt)) for row in rows]
    with ThreadPoolExecutor(max(1, workers)) as pool:
        found = list(pool.map(one, jobs))
    nominal = found[0]
    for row, vos in zip(rows, found[1:]):
        row.vos = vos
        row.share = vos - nominal
    return nominal


# fault offset

@dataclass
class Overdrive:
    start: float
    metastable: float

    def mean(self):
        """The logarithmic mean of the nmos pair's overdrive over the common fall of q and qb."""
        if not self.start > self.metastable > 0:
            raise OffsetError(f"the overdrive at the start of the sense, {self.start:.4g} V, is not above the one at "
                              f"the metastable point, {self.metastable:.4g} V, above zero")
        return (self.start - self.metastable) / math.log(self.start / self.metastable)


@dataclass
class FaultEstimate:
    overdrive: Overdrive
    beta_term: float
    capacitance_term: float
    drain_cut: float
    node: float

    @property
    def vos(self):
        return 0.5 * self.overdrive.mean() * (self.beta_term - self.capacitance_term)


def pair_devices(netlist, side):
    """The nmos pair devices of side A (drain q) or of side B (drain qb)."""
    return [device for device in latch_pairs(netlist)[SIDES[side]] if MODELS[device.model]["type"] == "n"]


def fault_estimate(netlist, overdrive, ratio=FAULT_RATIO):
    """Offset of the latch with side B of the nmos pair (drain qb, gate q) at ratio of its width.

    While q and qb fall together from VDD to the latch's metastable point, each node is discharged by
    its pair device and the input is integrated as the difference of the two currents. Side B then
    carries ratio of the current of side A at the same gate voltage, and its drain junction on qb
    shrinks by the same part, so qb falls faster for its current. In square law the input that balances
    both is half the logarithmic mean of the overdrive over the fall, times the relative difference of
    the current factors less that of the capacitance of qb. A positive offset needs BL above BLB."""
    if not 0 < ratio < 1:
        raise OffsetError(f"a width ratio of {ratio} is not between 0 and 1")
    side_a, side_b = pair_devices(netlist, "a"), pair_devices(netlist, "b")
    width_a = sum(device.width for device in side_a)
    width_b = sum(device.width for device in side_b)
    if not math.isclose(width_a, width_b, rel_tol=1e-6):
        raise OffsetError(f"the pair is drawn with {width_a * 1e6:.4g} um on side A and {width_b * 1e6:.4g} um on side B")
    beta_term = (1 - ratio) / ((1 + ratio) / 2)
    drain = sum(junction(device, "drain" if device.drain == "qb" else "source") for device in side_b)
    drain_cut = drain * (1 - ratio)
    node = loads(netlist)["qb"].total
    if not node > drain_cut:
        raise OffsetError(f"qb holds {node * 1e15:.4g} fF, no more than the {drain_cut * 1e15:.4g} fF cut from it")
    capacitance_term = drain_cut / (node - drain_cut / 2)
    return FaultEstimate(overdrive, beta_term, capacitance_term, drain_cut, node)


def overdrive_of(values, device):
    """The overdrive, vgs less vth, of one side A device at the start of the sense and at the metastable point."""
    return Overdrive(*(values[f"{tie}_vgs"] - values[f"{tie}_vth"] for tie in ("start", "metastable")))


def overdrive_requests(device):
    return {f"{tie}_{key}": vector(tie, device, key) for tie in ("start", "metastable") for key in ("vgs", "vth")}


def table(rows, nominal):
    lines = [f"{'device':<8}{'model':<26}{'drain':<7}{'gate':<7}{'source':<7}{'w um':>6}{'l um':>6}"
             f"{'sigma Vt mV':>12}{'share mV':>10}"]
    for row in sorted(rows, key=lambda row: -abs(row.share)):
        lines.append(f"{row.device:<8}{row.model:<26}{row.drain:<7}{row.gate:<7}{row.source:<7}"
                     f"{row.width * 1e6:>6.3g}{row.length * 1e6:>6.3g}{row.sigma_vt * 1e3:>12.3f}{row.share:>10.3f}")
    lines.append(f"offset with no mismatch: {nominal:.3f} mV")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m farsen.analysis.offset",
                                     description="Offset estimate of sa_latch from each device's threshold share, "
                                                 "and the estimate of the half-width fault's offset.")
    command_arguments(parser, CELL)
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        netlist_path, header, folder, vdd = command_inputs(args)
        netlist = read_netlist(netlist_path)
        rows = shares_of(netlist, Mismatch.of_kit(args.kit))
        nominal = simulate_shares(rows, netlist_path, header, folder / "shares", args.workers)
        sigma = quadrature(rows)
        device = next((device for device in pair_devices(netlist, "a") if device.source == "tail"), None)
        if device is None:
            raise OffsetError(f"{netlist.name} has no side A device of the nmos pair with its source on the tail")
        values = points(read_header(header, whole=True), netlist_path.read_text(), netlist, vdd, folder / "op",
                        overdrive_requests(device))
        overdrive = overdrive_of(values, device)
        fault = fault_estimate(netlist, overdrive)
        fault_vos = fault.vos * 1e3
    except (NetlistError, ValueError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    print(table(rows, nominal))
    print(f"nmos pair overdrive: {overdrive.start:.4f} V at the start of the sense, {overdrive.metastable:.4f} V at the "
          f"metastable point, logarithmic mean {overdrive.mean():.4f} V")
    print(f"half-width fault: current factor term {fault.beta_term:.4f}, drain junction cut {fault.drain_cut * 1e15:.3f} fF "
          f"of {fault.node * 1e15:.3f} fF on qb, capacitance term {fault.capacitance_term:.4f}")
    print(f"sigma_est_mv = {sigma:.4g}")
    print(f"fault_est_mv = {fault_vos:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
