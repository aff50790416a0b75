import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from farsen.analysis.figures import FigureError, compare, logged_value
from farsen.analysis.netlist import NetlistError
from farsen.analysis.operating import read_header, simulate, spice_init

COLUMN = "column16"
LATCH = "sa_latch"
PROBE = "bitline_latch"
WRITE_DRIVER = "write_driver"
WORD_DRIVER = "column_word_line_driver"
COLUMN_PORTS = ["bl", "blb", *[f"wl{index}" for index in range(16)], "pre_n", "vdd", "vss"]
LATCH_PORTS = ["bl", "blb", "sae", "pre_n", "dout", "doutb", "vdd", "vss"]

# the point compared, the far cell read with data 0, where BL falls
CELL = 15
DATA = 0

# a point of the test signal and of the isolation gate's sweep
FREQUENCY = 1e6
OFFSET = 0.01
STEP = 0.01

# the driver's input is stepped at START over EDGE. The driver shapes SAE itself, and input edges
# of 1 ps to 100 ps moved the lost time by under 1 ps on the extracted latch at tt.
START = 100e-12
EDGE = 50e-12
STOP = 1e-9

# the read cell's word line, through the bench's driver, falls at FALL after the write, BL rises at
# BITLINE, and the word line rises again at RISE with the bench's input edge. The cell's current is
# tabled from FROM, with the line low, to HOLD, and it must then lie within STEADY of its value a
# STEADY_TIME earlier. Steps of 2 ps moved the word line's lost time by under 0.01 ps from steps of
# 1 ps on the extracted column at tt.
FALL = 0.1e-9
BITLINE = 0.2e-9
RISE = 0.6e-9
FROM = 0.45e-9
HOLD = 1.1e-9
WORD_STEP = 2e-12
STEADY = 0.01
STEADY_TIME = 0.2e-9

# the lost time is solved with the levels of the gate's sides, to within SETTLED
ROUNDS = 20
SETTLED = 0.01e-12

READ = re.compile(r"read cell (\d+) data (\d+) develop_ps (\S+) split_bl_mv (\S+) split_q_mv (\S+)")


class BitlineError(NetlistError):
    pass


@dataclass
class Read:
    develop_ps: float
    split_bl_mv: float
    split_q_mv: float


@dataclass
class Gate:
    levels: list
    resistances: list

    def resistance(self, level):
        """The on-resistance of an isolation gate with both its sides at level."""
        if not self.levels[0] <= level <= self.levels[-1]:
            raise BitlineError(f"the level {level:.3f} V lies outside the gate's sweep from {self.levels[0]:.3f} V "
                               f"to {self.levels[-1]:.3f} V, so the splits are beyond the estimate's range")
        return interpolate(self.levels, self.resistances, level)


@dataclass
class Line:
    current: float
    capacitance: float
    node: float
    gate: Gate
    coupling: float
    node_b: float
    gate_b: Gate


@dataclass
class Estimate:
    split_bl: float
    fall_q: float
    fall_qb: float
    tau: float
    tau_b: float
    resistance: float
    resistance_b: float
    level: float
    level_b: float
    window: float
    window_bl: float

    @property
    def split_q(self):
        return self.fall_q - self.fall_qb


@dataclass
class Enable:
    times: list
    volts: list

    @property
    def half(self):
        return self.times[-1]

    def level_at(self, time):
        """SAE at a time of its waveform, which before the waveform is its level at rest."""
        return interpolate(self.times, self.volts, max(time, self.times[0]))


@dataclass
class Conduction:
    levels: list
    currents: list

    def current(self, level):
        """The isolation gate's current with SAE at level."""
        if not self.levels[0] <= level <= self.levels[-1]:
            raise BitlineError(f"SAE at {level:.3f} V lies outside the gate's sweep from {self.levels[0]:.3f} V "
                               f"to {self.levels[-1]:.3f} V")
        return interpolate(self.levels, self.currents, level)


def interpolate(points, values, point):
    for index in range(1, len(points)):
        if point <= points[index]:
            low, high = points[index - 1], points[index]
            part = (point - low) / (high - low) if high > low else 0.0
            return values[index - 1] + part * (values[index] - values[index - 1])
    return values[-1]


def read_pairs(path, what):
    """The rows of two numbers that a deck wrote with wrdata."""
    path = Path(path)
    if not path.is_file():
        raise BitlineError(f"{path}: no such file")
    rows = []
    for row in path.read_text(errors="replace").splitlines():
        if not row.strip():
            continue
        words = row.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise BitlineError(f"{path}: the row '{row.strip()}' of {what} is not two numbers")
        rows.append(tuple(values))
    if len(rows) < 2:
        raise BitlineError(f"{path}: {what} holds {len(rows)} points")
    return rows


def word_lost(word_table, cell_table, vdd):
    """The part of the develop time that the rise of the word line takes, (t_end - t_wl) - Q / I for
    the charge Q that the cell draws from BL, less that drawn from BLB, between a time with its word line
    low and t_end, with I its current at t_end and t_wl the word line's first rise through half VDD. It
    is the time in which the cell, at its whole current, would draw the charge that it does not draw
    while its word line rises. BLB's charge is the word line's coupling, which lifts both bitlines."""
    words = read_pairs(word_table, "the word line")
    cells = read_pairs(cell_table, "the cell's current")
    half = vdd / 2
    if not words[0][1] < half:
        raise BitlineError(f"{word_table}: the word line starts at {words[0][1]:.3f} V, not below half VDD")
    if abs(words[0][0] - cells[0][0]) > 1e-15 or abs(words[-1][0] - cells[-1][0]) > 1e-15:
        raise BitlineError(f"{cell_table}: the cell's current runs from {cells[0][0]:g} s to {cells[-1][0]:g} s, and "
                           f"the word line from {words[0][0]:g} s to {words[-1][0]:g} s")
    for rows, table in ((words, word_table), (cells, cell_table)):
        for (time, _), (last_time, _) in zip(rows[1:], rows):
            if not time > last_time:
                raise BitlineError(f"{table}: the time {time:g} s does not follow {last_time:g} s")
    rising = next(((time, volt, last_time, last_volt) for (time, volt), (last_time, last_volt) in zip(words[1:], words)
                   if volt >= half), None)
    if rising is None:
        raise BitlineError(f"{word_table}: the word line does not reach half VDD within {words[-1][0] * 1e12:.4g} ps")
    time, volt, last_time, last_volt = rising
    crossing = last_time + (half - last_volt) / (volt - last_volt) * (time - last_time)

    stop, final = cells[-1]
    if not final > 0:
        raise BitlineError(f"{cell_table}: the cell draws {final:g} A from BL at the end, and a cell that holds 0 "
                           f"draws above zero")
    times = [row[0] for row in cells]
    earlier = interpolate(times, [row[1] for row in cells], stop - STEADY_TIME)
    if not abs(earlier - final) <= STEADY * final:
        raise BitlineError(f"{cell_table}: the cell's current moves from {earlier:g} A to {final:g} A over the last "
                           f"{STEADY_TIME * 1e12:.4g} ps, so it has not settled")
    charge = sum((cells[index][1] + cells[index - 1][1]) / 2 * (cells[index][0] - cells[index - 1][0])
                 for index in range(1, len(cells)))
    return stop - crossing - charge / final


def read_reads(path):
    """The bench's reads by cell and data. Every line that opens with 'read cell' must hold the whole
    form and finite numbers, since the bench prints a read that lacks a crossing in the same words."""
    path = Path(path)
    if not path.is_file():
        raise BitlineError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if not re.match(r"\s*read\s+cell\b", line):
            continue
        match = READ.fullmatch(line.strip())
        if not match:
            raise BitlineError(f"{path}: the read line '{line.strip()}' is not of the bench's form")
        values = []
        for text in match.groups()[2:]:
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise BitlineError(f"{path}: the read line '{line.strip()}' holds {text}, which is not a number")
            values.append(value)
        found.setdefault((int(match[1]), int(match[2])), []).append(Read(*values))
    return found


def read_point(path, cell=CELL, data=DATA):
    """The one read of the compared cell and data."""
    reads = read_reads(path).get((cell, data), [])
    if len(reads) != 1:
        raise BitlineError(f"{path}: {len(reads)} read lines of cell {cell} data {data}, not one")
    return reads[0]


def subcircuit(text, name, ports, source):
    """The body lines of one subcircuit of a netlist, whose ports must be those given."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{name}(\s|$)", line, re.I)]
    if len(heads) != 1:
        raise BitlineError(f"{source}: {len(heads)} .subckt {name}, not one")
    start = stop = heads[0]
    words = lines[start].split()[2:]
    while stop + 1 < len(lines) and lines[stop + 1].lstrip().startswith("+"):
        stop += 1
        words += lines[stop].lstrip()[1:].split()
    end = next((index for index in range(stop + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise BitlineError(f"{source}: .subckt {name} has no .ends")
    if [word.lower() for word in words] != ports:
        raise BitlineError(f"{source}: {name} has the ports {' '.join(words)}, and the bench takes {' '.join(ports).upper()}")
    return lines[stop + 1:end]


def probe(text, source):
    """A copy of sa_latch with q and qb as ports, so that the deck can hold q against its bitline."""
    subcircuit(text, COLUMN, COLUMN_PORTS, source)
    body = subcircuit(text, LATCH, LATCH_PORTS, source)
    for node in ("q", "qb"):
        if not any(re.search(rf"\s{node}(\s|$)", line, re.I) for line in body if not line.lstrip().startswith("*")):
            raise BitlineError(f"{source}: {LATCH} has no node named {node} itself, which the estimate holds")
    return "\n".join([f".subckt {PROBE} {' '.join(LATCH_PORTS).upper()} q qb", *body, f".ends {PROBE}", ""])


def word_deck(header, cells, vdd):
    """The far cell written to 0 through BL with its word line at VDD, and then read with BL at VDD after
    its word line is lowered and raised again through the bench's driver. The current that BL gives,
    less that of BLB, is tabled with the word line, and the current at the end is the read current."""
    read_lines = ["vss"] * 15 + ["read_word"]
    word = f"pwl(0 {vdd:g} {FALL:g} {vdd:g} {FALL + EDGE:g} 0 {RISE:g} 0 {RISE + EDGE:g} {vdd:g})"
    return "\n".join([
        "bitline estimate, the read current and the rise of the word line",
        header.rstrip(),
        f'.include "{cells}"',
        "",
        f"Vsupply vdd 0 {vdd:g}",
        "Vground vss 0 0",
        f"Vread_input read_input 0 {word}",
        f"Xread_driver read_input read_word vdd vss {WORD_DRIVER}",
        f"Vread_bl read_bl 0 pwl(0 0 {BITLINE:g} 0 {BITLINE + EDGE:g} {vdd:g})",
        f"Vread_blb read_blb 0 {vdd:g}",
        f"Xread read_bl read_blb {' '.join(read_lines)} vdd vdd vss {COLUMN}",
        "",
        ".control",
        f"tran 1p {HOLD:g} {FROM:g} {WORD_STEP:g}",
        f"meas tran read_amperes find i(vread_bl) at={HOLD:g}",
        "let cell_amperes = i(vread_blb) - i(vread_bl)",
        "wrdata word.txt v(read_word)",
        "wrdata cell.txt cell_amperes",
        ".endc",
        ".end",
        "",
    ])


def deck(header, cells, vdd):
    """The parts on the run's models and cells. A test signal on BL, with the column, sa_latch and the
    bench's write driver idle at VDD, gives C_BL. A test signal on q against its bitline, with qb held
    at its own, gives the capacitance at q and the coupling to qb, and the same on qb gives the
    capacitance at qb. q held 10 mV above its bitline, swept in level, gives the on-resistance of the
    isolation gate, and qb held above BLB that of the other gate. C_BL is measured rather than summed
    from the netlists, so that the junctions at their bias, the gates and the latch node behind its
    gate count as the bench sees them, in schematic and extracted runs alike."""
    low = ["vss"] * 16
    steps = round(vdd / 2 / STEP)
    return "\n".join([
        "bitline estimate, line capacitance, latch nodes and isolation gates",
        header.rstrip(),
        f'.include "{cells}"',
        ".include probe.spice",
        "",
        f"Vsupply vdd 0 {vdd:g}",
        "Vground vss 0 0",
        "",
        "* the line at VDD",
        f"Vline line 0 dc {vdd:g} ac 1",
        f"Vline_b line_b 0 {vdd:g}",
        f"Xline line line_b {' '.join(low)} vdd vdd vss {COLUMN}",
        f"Xline_latch line line_b vss vdd line_dout line_doutb vdd vss line_q line_qb {PROBE}",
        f"Xline_write vss line vdd vss {WRITE_DRIVER}",
        "",
        "* the latch node with its bitline held",
        f"Vnode_bl node_bl 0 {vdd:g}",
        "Vnode_q node_q node_bl dc 0 ac 1",
        f"Vnode_blb node_blb 0 {vdd:g}",
        "Vnode_qb node_qb node_blb 0",
        f"Xnode node_bl node_blb vss vdd node_dout node_doutb vdd vss node_q node_qb {PROBE}",
        "",
        "* the other latch node with its bitline held",
        f"Vother_bl other_bl 0 {vdd:g}",
        "Vother_q other_q other_bl 0",
        f"Vother_blb other_blb 0 {vdd:g}",
        "Vother_qb other_qb other_blb dc 0 ac 1",
        f"Xother other_bl other_blb vss vdd other_dout other_doutb vdd vss other_q other_qb {PROBE}",
        "",
        "* the isolation gates by level",
        f"Vgate_level gate_bl 0 {vdd:g}",
        f"Vgate_q gate_q gate_bl {OFFSET:g}",
        f"Vgate_blb gate_blb 0 {vdd:g}",
        f"Xgate gate_bl gate_blb vss vdd gate_dout gate_doutb vdd vss gate_q gate_qb {PROBE}",
        f"Vgate_b_bl gate_b_bl 0 {vdd:g}",
        f"Vgate_b_qb gate_b_qb gate_bl {OFFSET:g}",
        f"Xgate_b gate_b_bl gate_bl vss vdd gate_b_dout gate_b_doutb vdd vss gate_b_q gate_b_qb {PROBE}",
        "",
        ".control",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let line_farads = -imag(i(vline)) / (2 * pi * {FREQUENCY:g})",
        f"let node_farads = -imag(i(vnode_q)) / (2 * pi * {FREQUENCY:g})",
        f"let coupling_farads = imag(i(vnode_qb)) / (2 * pi * {FREQUENCY:g})",
        f"let other_farads = -imag(i(vother_qb)) / (2 * pi * {FREQUENCY:g})",
        "print line_farads node_farads coupling_farads other_farads",
        f"dc vgate_level {vdd:g} {vdd - steps * STEP:g} {-STEP:g}",
        "let gate_amperes = -i(vgate_q)",
        "let gate_b_amperes = -i(vgate_b_qb)",
        "wrdata gate.txt gate_amperes",
        "wrdata gate_b.txt gate_b_amperes",
        ".endc",
        ".end",
        "",
    ])


def read_gate(table):
    """An isolation gate's on-resistance by the level of its sides from its sweep."""
    levels, resistances = [], []
    for level, amperes in read_pairs(table, "the gate's sweep"):
        if not amperes > 0:
            raise BitlineError(f"{table}: the isolation gate passes {amperes:g} A at {level:.3f} V, and an open gate passes above zero")
        levels.append(level + OFFSET / 2)
        resistances.append(OFFSET / amperes)
    order = sorted(range(len(levels)), key=lambda index: levels[index])
    return Gate([levels[index] for index in order], [resistances[index] for index in order])


def read_line(log, word_log, table, table_b):
    """The read current, the capacitances and the gates' on-resistance by level from the decks' output."""
    values = {}
    for path, names in ((word_log, ("read_amperes",)),
                        (log, ("line_farads", "node_farads", "coupling_farads", "other_farads"))):
        text = Path(path).read_text(errors="replace")
        for name in names:
            found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
            if len(found) != 1:
                raise BitlineError(f"{path}: {len(found)} lines of {name}, not one")
            try:
                values[name] = float(found[0])
            except ValueError:
                raise BitlineError(f"{path}: {name} = {found[0]} is not a number") from None
    return Line(-values["read_amperes"], values["line_farads"], values["node_farads"], read_gate(table),
                values["coupling_farads"], values["other_farads"], read_gate(table_b))


def splits(current, capacitance, node, resistance, time):
    """The splits at the bitline and at q after a read current for a time, with the latch node behind
    the isolation gate.

    The bitline side C_b = C_BL - C_q takes the current and feeds q through R. The total charge gives
    C_b dV_bl + C_q dV_q = I t, and the drop u = dV_bl - dV_q across the gate obeys
    du/dt = I / C_b - u / tau with tau = R C_b C_q / C_BL, so u = (I R C_q / C_BL)(1 - exp(-t / tau)).
    Hence dV_bl = (I / C_BL)(t + (C_q / C_b) tau (1 - exp(-t / tau))) and
    dV_q = (I / C_BL)(t - tau (1 - exp(-t / tau))), which for t >> tau is I (t - tau) / C_BL."""
    for name, value, unit in (("read current", current, "A"), ("capacitance C_BL", capacitance, "F"),
                              ("capacitance at q", node, "F"), ("gate resistance", resistance, "ohm"),
                              ("develop time", time, "s")):
        if not value > 0 or not math.isfinite(value):
            raise BitlineError(f"the {name} of {value:g} {unit} is not above zero")
    line = capacitance - node
    if not line > 0:
        raise BitlineError(f"C_BL of {capacitance * 1e15:.4g} fF is not above the capacitance at q of {node * 1e15:.4g} fF")
    tau = resistance * line * node / capacitance
    settled = 1 - math.exp(-time / tau)
    slope = current / capacitance
    return slope * (time + node / line * tau * settled), slope * (time - tau * settled), tau


def follow(current, capacitance, tau, coupling, node_b, resistance_b, time):
    """The fall of qb over a time in which q falls as splits gives, and the time constant of qb.

    qb lies behind its own gate R_b on BLB, which does not fall, and is tied to q through C_qqb within
    its whole capacitance C_qb. So C_qb dx/dt = C_qqb dy/dt - x / R_b for the falls x of qb and y of q,
    a high-pass of gain k = C_qqb / C_qb and time constant tau_b = R_b C_qb on q's fall. With
    dy/dt = (I / C_BL)(1 - exp(-t / tau)) this gives x = k (I / C_BL) tau_b (1 - exp(-t / tau_b) - tau
    (exp(-t / tau) - exp(-t / tau_b)) / (tau - tau_b)), which tends to k I tau_b / C_BL."""
    for name, value, unit in (("read current", current, "A"), ("capacitance C_BL", capacitance, "F"),
                              ("time constant of q", tau, "s"), ("capacitance at qb", node_b, "F"),
                              ("gate resistance at qb", resistance_b, "ohm"), ("develop time", time, "s")):
        if not value > 0 or not math.isfinite(value):
            raise BitlineError(f"the {name} of {value:g} {unit} is not above zero")
    if not 0 <= coupling < node_b:
        raise BitlineError(f"the coupling of {coupling * 1e15:.4g} fF between q and qb does not lie from zero to "
                           f"below the capacitance at qb of {node_b * 1e15:.4g} fF")
    tau_b = resistance_b * node_b
    late = math.exp(-time / tau_b)

    # expm1 keeps the difference of the two exponentials whole as tau nears tau_b
    apart = tau - tau_b
    spread = math.expm1(time * apart / (tau * tau_b)) / apart if apart else time / (tau * tau_b)
    fall = coupling / node_b * current / capacitance * tau_b * (1 - late - tau * late * spread)
    return fall, tau_b


def enable_deck(header, cells, vdd):
    """SAE from the bench's driver with the latch as its load, both bitlines at VDD and the driver's
    input stepped from VSS to VDD."""
    return "\n".join([
        "bitline estimate, the rise of SAE",
        header.rstrip(),
        f'.include "{cells}"',
        ".include probe.spice",
        "",
        f"Vsupply vdd 0 {vdd:g}",
        "Vground vss 0 0",
        f"Venable enable 0 pwl(0 0 {START:g} 0 {START + EDGE:g} {vdd:g})",
        "Xdriver enable sae vdd vss sae_driver",
        f"Xlatch vdd vdd sae vdd dout doutb vdd vss q qb {PROBE}",
        "",
        ".control",
        f"tran 1p {STOP:g} 0 1p",
        "wrdata enable.txt v(sae)",
        ".endc",
        ".end",
        "",
    ])


def read_enable(table, vdd):
    """SAE from its level at rest to its first rise through half VDD, which ends the waveform."""
    rows = read_pairs(table, "the rise of SAE")
    half = vdd / 2
    if not rows[0][1] < half:
        raise BitlineError(f"{table}: SAE rests at {rows[0][1]:.3f} V, not below half VDD, "
                           f"so the isolation gates are shut")
    times, volts = [rows[0][0]], [rows[0][1]]
    for (time, volt), (last_time, last_volt) in zip(rows[1:], rows):
        if not time > last_time:
            raise BitlineError(f"{table}: the time {time:g} s does not follow {last_time:g} s")
        if volt >= half:
            times.append(last_time + (half - last_volt) / (volt - last_volt) * (time - last_time))
            volts.append(half)
            return Enable(times, volts)
        times.append(time)
        volts.append(volt)
    raise BitlineError(f"{table}: SAE does not reach half VDD within {rows[-1][0] * 1e12:.4g} ps")


def cut_deck(header, cells, vdd, level_q, level_bl, low):
    """The isolation gate's current with q and its bitline held at their levels at the end of q's
    window, swept over SAE from low to above half VDD. Only the gate reaches BL, so its current is
    the current of BL's source."""
    return "\n".join([
        "bitline estimate, the isolation gate against SAE",
        header.rstrip(),
        f'.include "{cells}"',
        ".include probe.spice",
        "",
        f"Vsupply vdd 0 {vdd:g}",
        "Vground vss 0 0",
        f"Vcut_q cut_q 0 {level_q:.6g}",
        f"Vcut_bl cut_bl 0 {level_bl:.6g}",
        "Vcut_sae cut_sae 0 0",
        f"Xcut cut_bl vdd cut_sae vdd cut_dout cut_doutb vdd vss cut_q cut_qb {PROBE}",
        "",
        ".control",
        f"dc vcut_sae {low:.6g} {vdd / 2 + STEP:.6g} {STEP:g}",
        "let cut_amperes = i(vcut_bl)",
        "wrdata cut.txt cut_amperes",
        ".endc",
        ".end",
        "",
    ])


def read_conduction(table):
    """The isolation gate's current by the level of SAE."""
    rows = sorted(read_pairs(table, "the gate's sweep over SAE"))
    return Conduction([level for level, _ in rows], [amperes for _, amperes in rows])


def lost_time(enable, conduction):
    """The part of q's window that the rise of SAE takes, the integral over SAE's waveform of
    1 - I(SAE) / I(SAE at rest). It is the time in which the gate, at its current with SAE at rest,
    would pass the charge that it does not pass while SAE rises. A gate that SAE shuts at once loses
    the whole time to the half crossing, and one that SAE does not touch loses none.

    The gate's source is q, its higher side, so it conducts until SAE reaches V_q - |V_tp|. Once SAE
    passes V_bl - |V_tp| the gate is in saturation, and its current falls off between the two levels.
    So neither level ends the window, and the share is taken from the gate's own current against SAE,
    with its sides at their levels at the end of the window and its body at VDD."""
    rest = conduction.current(enable.volts[0])
    if not rest > 0:
        raise BitlineError(f"the isolation gate passes {rest:g} A with SAE at rest, "
                           f"and an open gate passes above zero")
    shares = [1 - conduction.current(volt) / rest for volt in enable.volts]
    return sum((shares[index] + shares[index - 1]) / 2 * (enable.times[index] - enable.times[index - 1])
               for index in range(1, len(shares)))


def settle(following, rounds=ROUNDS):
    """The lost time at which following, the lost time that the gate's levels at the end of q's window
    give, returns what it was given, starting from none."""
    lost = 0.0
    for _ in range(rounds):
        after = following(lost)
        if abs(after - lost) < SETTLED:
            return after
        lost = after
    raise BitlineError(f"the time that SAE takes from q's window did not settle within {rounds} rounds")


def estimate(line, time, vdd, lost=0.0, rounds=50):
    """The splits after time, the develop time less the time that the rise of the word line takes, with
    each gate's resistance taken at the mean level of its two sides at the end of q's window, which is
    time less the time that the rise of SAE takes.

    In its linear region a gate passes I = beta (V_q - |V_t| - u / 2) u, so its chord resistance is its
    on-resistance at the mean of its sides, (V_q + V_bl) / 2. Both sides fall from VDD, so that mean is
    taken as VDD - (dV_bl + dV_q) / 4 at the end of q's window, and the splits and the level are solved
    together. The chord over the whole drop at the window's end was not taken, because it puts the
    largest resistance of the window on all of it and understates q's fall. qb's gate is taken at
    VDD - dV_qb / 2 in the same way, with BLB at VDD. The bitline's split is taken over the whole of time.

    The split at q is q's fall less qb's, as the latch sees it. The pull of qb on q through C_qqb is
    left out, since C_q is taken with qb held, and so is the fall of BLB as qb draws on it. In a linear
    network of the tt elements they move the split by about 3 % up and 1 % down."""
    window = time - lost
    if not window > 0:
        raise BitlineError(f"the rise of SAE takes {lost * 1e12:.4g} ps of q's window, and the bitline's window is "
                           f"{time * 1e12:.4g} ps")
    level = level_b = vdd
    for _ in range(rounds):
        resistance = line.gate.resistance(level)
        resistance_b = line.gate_b.resistance(level_b)
        split_bl, _, tau = splits(line.current, line.capacitance, line.node, resistance, time)
        if split_bl >= vdd:
            raise BitlineError(f"the bitline split of {split_bl * 1e3:.4g} mV reaches the supply, where the read current "
                               f"is no longer that of a cell in saturation")
        window_bl, fall_q, _ = splits(line.current, line.capacitance, line.node, resistance, window)
        fall_qb, tau_b = follow(line.current, line.capacitance, tau, line.coupling, line.node_b, resistance_b, window)
        following = vdd - (window_bl + fall_q) / 4
        following_b = vdd - fall_qb / 2
        if abs(following - level) < 1e-6 and abs(following_b - level_b) < 1e-6:
            return Estimate(split_bl, fall_q, fall_qb, tau, tau_b, resistance, resistance_b, level, level_b,
                            window, window_bl)
        level, level_b = following, following_b
    raise BitlineError(f"the levels of the isolation gates did not settle within {rounds} rounds")


def judge(estimate_mv, simulated_mv, name):
    """The ratio of an estimated split to the bench's and whether it lies in the band. A bench split of
    zero gives no ratio, so the check cannot run and is refused."""
    if simulated_mv == 0:
        raise BitlineError(f"the bench's {name} is zero, which gives no ratio")
    try:
        return compare(name, estimate_mv, simulated_mv), 1
    except FigureError as error:
        print(f"bitline: {error}")
        return estimate_mv / simulated_mv, 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m farsen.analysis.bitline",
                                     description="Hand estimate of the bitline split of the column_read bench.")
    parser.add_argument("--run", type=Path, metavar="DIR", required=True,
                        help="a column_read run: the header of its run.sp, its cells.spice and the read lines of its run.log")
    parser.add_argument("--vdd", type=float, help="supply in volts (default SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    # the estimate takes no mismatch, and each sample would load the kit's models once more for it
    if os.environ.get("SIGNOFF_SEED"):
        print("bitline: the estimate is compared at the corners only, and this run is a mismatch sample")
        return 0

    vdd = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
    try:
        if vdd is None:
            raise BitlineError("no supply: give --vdd or set SIGNOFF_VDD")
        vdd = float(vdd)
        if not vdd > 0:
            raise BitlineError(f"the supply {vdd} V is not above zero")
        read = read_point(args.run / "run.log")
        if not read.develop_ps > 0:
            raise BitlineError(f"the develop time of {read.develop_ps} ps is not above zero")
        header = read_header(args.run / "run.sp")
        cells = (args.run / "cells.spice").resolve()
        if not cells.is_file():
            raise BitlineError(f"{cells}: no such file")
        folder = args.run / "estimate"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "probe.spice").write_text(probe(cells.read_text(errors="replace"), cells))
        init = spice_init()

        # remove the tables of an earlier run or round, which would pass for new ones if ngspice wrote none
        for name in ("gate.txt", "gate_b.txt", "word.txt", "cell.txt", "enable.txt", "cut.txt"):
            (folder / name).unlink(missing_ok=True)

        log = simulate(deck(header, cells, vdd), folder, "bitline", init=init)
        word_log = simulate(word_deck(header, cells, vdd), folder, "word", init=init)
        line = read_line(log, word_log, folder / "gate.txt", folder / "gate_b.txt")
        word = word_lost(folder / "word.txt", folder / "cell.txt", vdd)
        develop = read.develop_ps * 1e-12 - word
        if not develop > 0:
            raise BitlineError(f"the rise of the word line takes {word * 1e12:.4g} ps of the develop time of "
                               f"{read.develop_ps:.4g} ps")
        simulate(enable_deck(header, cells, vdd), folder, "enable", init=init)
        enable = read_enable(folder / "enable.txt", vdd)
        low = min(enable.volts) - STEP

        def following(lost):
            result = estimate(line, develop, vdd, lost)
            (folder / "cut.txt").unlink(missing_ok=True)
            levels = (vdd - result.fall_q, vdd - result.window_bl)
            simulate(cut_deck(header, cells, vdd, *levels, low), folder, "cut", init=init)
            return lost_time(enable, read_conduction(folder / "cut.txt"))

        lost = settle(following)
        result = estimate(line, develop, vdd, lost)
        split_bl_mv, split_q_mv = result.split_bl * 1e3, result.split_q * 1e3
        ratio_bl, ok_bl = judge(split_bl_mv, read.split_bl_mv, "split_bl_mv")
        ratio_q, ok_q = judge(split_q_mv, read.split_q_mv, "split_q_mv")
    except (NetlistError, ValueError) as error:
        print(f"bitline: {error}", file=sys.stderr)
        return 1
    print(f"read_ua = {line.current * 1e6:.4g}")
    print(f"c_bl_ff = {line.capacitance * 1e15:.4g}")
    print(f"c_q_ff = {line.node * 1e15:.4g}")
    print(f"c_qb_ff = {line.node_b * 1e15:.4g}")
    print(f"c_qqb_ff = {line.coupling * 1e15:.4g}")
    print(f"r_gate_kohm = {result.resistance * 1e-3:.4g}")
    print(f"r_gate_b_kohm = {result.resistance_b * 1e-3:.4g}")
    print(f"gate_level_v = {result.level:.4g}")
    print(f"gate_b_level_v = {result.level_b:.4g}")
    print(f"tau_ps = {result.tau * 1e12:.4g}")
    print(f"tau_b_ps = {result.tau_b * 1e12:.4g}")
    print(f"word_lost_ps = {word * 1e12:.4g}")
    print(f"sae_lost_ps = {lost * 1e12:.4g}")
    print(f"sae_cut_v = {enable.level_at(enable.half - lost):.4g}")
    print(f"window_bl_ps = {develop * 1e12:.4g}")
    print(f"window_q_ps = {result.window * 1e12:.4g}")
    print(f"split_bl_est_mv = {split_bl_mv:.4g}")
    print(f"fall_q_est_mv = {result.fall_q * 1e3:.4g}")
    print(f"fall_qb_est_mv = {result.fall_qb * 1e3:.4g}")
    print(f"split_q_est_mv = {split_q_mv:.4g}")

    # each verdict is a figure, so that signoff judges the bitline and the lag to q as rows of their own
    print(f"ratio_bl = {ratio_bl:.4g}")
    print(f"ratio_q = {ratio_q:.4g}")
    print(f"bitline_estimate_ok = {ok_bl}")
    print(f"lag_estimate_ok = {ok_q}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
