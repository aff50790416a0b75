import argparse
import math
import sys
from dataclasses import dataclass

import numpy

from farsen.analysis.figures import one_value
from farsen.analysis.netlist import MODELS, NetlistError, read_cell
from farsen.analysis.operating import command_arguments, command_inputs, read_header, simulate, vector

CELL = "sa_mirror"
PORTS = ("bl", "blb", "sae", "data", "datab", "vdd", "vss")
# one bitline at VDD and the other 100 mV below it, as in the decision bench, put the inputs' common mode
# half the split below VDD
SPLIT = 0.1
FREQUENCY = 100.0
# at FREQUENCY a gain is real; a phase above this part of its magnitude means a pole was reached
IMAGINARY = 0.01
# the gains from the AC run and from the nodal equations of the operating point must agree within this part
NODAL = 0.1
VALUES = ("gm", "gds", "gmbs", "vds", "vdsat", "id")

# each group: device type, gate, and the two nets of its channel, which extraction may give either way round
GROUPS = {
    "driver": ("n", "bl", {"datab", "tail"}),
    "other": ("n", "blb", {"data", "tail"}),
    "tail": ("n", "sae", {"tail", "vss"}),
    "diode": ("p", "datab", {"datab", "vdd"}),
    "output": ("p", "datab", {"data", "vdd"}),
}


class Eq27Error(NetlistError):
    pass


def eq27(g_md, g_ds):
    """The article's Eq. 27, CMRR = (1 + 2 g_md r_dss) / 2, with r_dss = 1 / g_ds of the tail."""
    for name, value in (("g_md", g_md), ("g_ds", g_ds)):
        if not (math.isfinite(value) and value > 0):
            raise Eq27Error(f"{name} = {value} S is not a conductance above zero")
    return (1 + 2 * g_md / g_ds) / 2


def devices_of(netlist):
    """The devices of each group of the extracted sa_mirror, by name; dummies belong to none."""
    found = {group: [] for group in GROUPS}
    for device in netlist.devices:
        for group, (kind, gate, channel) in GROUPS.items():
            if MODELS[device.model]["type"] == kind and device.gate == gate and {device.drain, device.source} == channel:
                if device.count != 1:
                    raise Eq27Error(f"{device.name} carries m={device.count}, and the bench reads one instance a finger")
                found[group].append(device)
    missing = [group for group, devices in found.items() if not devices]
    if missing:
        raise Eq27Error(f"{netlist.name} has no {', '.join(missing)} device; each group is "
                        + "; ".join(f"{group}: {kind}mos, gate {gate}, channel {' to '.join(sorted(channel))}"
                                    for group, (kind, gate, channel) in GROUPS.items() if group in missing))
    for a, b in (("driver", "other"), ("diode", "output")):
        widths = [sum(device.width for device in found[group]) for group in (a, b)]
        if not math.isclose(*widths, rel_tol=1e-6):
            raise Eq27Error(f"the {a} is drawn {widths[0] * 1e6:.4g} um wide and the {b} {widths[1] * 1e6:.4g} um")
    return found


def name_of(group, device, value):
    return f"{group}_{device.name.lower()}_{value}"


def deck(header, text, netlist, groups, vdd):
    """The operating point and the gains at FREQUENCY of two copies of sa_mirror with SAE at VDD, one
    with a differential input of 1 V split about the common mode and one with 1 V on both inputs."""
    common = vdd - SPLIT / 2
    ports = list(netlist.ports)

    def instance(name, nets):
        return f"X{name} {' '.join(nets[port] for port in ports)} {CELL}"

    supplies = {"sae": "sae", "vdd": "vdd", "vss": "vss"}
    lines = ["sa_mirror gains and operating point", header.rstrip(), text.rstrip(), ""]
    lines += ["* supplies", f"Vsupply vdd 0 {vdd:g}", "Vground vss 0 0", f"Venable sae 0 {vdd:g}", ""]
    lines += ["* differential input", f"Vbl_differential bl_differential 0 dc {common:g} ac 0.5",
              f"Vblb_differential blb_differential 0 dc {common:g} ac 0.5 180",
              instance("differential", supplies | {"bl": "bl_differential", "blb": "blb_differential",
                                                   "data": "data_differential", "datab": "datab_differential"}), ""]
    lines += ["* common-mode input", f"Vcommon common 0 dc {common:g} ac 1",
              instance("common", supplies | {"bl": "common", "blb": "common", "data": "data_common",
                                             "datab": "datab_common"}), ""]
    lets = [f"let {name_of(group, device, value)} = {vector('differential', device, value)}"
            for group, devices in groups.items() for device in devices for value in VALUES]
    gains = []
    for mode in ("differential", "common"):
        for node in ("datab", "data"):
            gains += [f"let {mode}_{node} = real(v({node}_{mode}))", f"let {mode}_{node}_imaginary = imag(v({node}_{mode}))"]
    lines += [".control", "op"] + lets + [f"print {line.split()[1]}" for line in lets]
    lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"] + gains + [f"print {line.split()[1]}" for line in gains]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass
class Point:
    """The small-signal values of each group, summed over its fingers, in siemens."""
    gm: dict
    gds: dict
    gmbs: dict
    margin: float
    tail_current: float


def point_of(text, groups, source):
    sums = {value: {} for value in ("gm", "gds", "gmbs")}
    for group, devices in groups.items():
        for value in sums:
            total = sum(one_value(text, name_of(group, device, value), source) for device in devices)
            if not (math.isfinite(total) and total >= 0):
                raise Eq27Error(f"{source}: {group} {value} = {total} is below zero")
            sums[value][group] = total

    # ngspice gives vds with the sign of the netlist's drain, which extraction may swap
    margin = min(abs(one_value(text, name_of(group, device, "vds"), source))
                 - one_value(text, name_of(group, device, "vdsat"), source)
                 for group in ("driver", "other") for device in groups[group])
    current = sum(abs(one_value(text, name_of("tail", device, "id"), source)) for device in groups["tail"])
    return Point(sums["gm"], sums["gds"], sums["gmbs"], margin, current)


@dataclass
class Gains:
    differential_datab: float
    common_datab: float
    differential_data: float
    common_data: float

    @property
    def cmrr_datab(self):
        return self.differential_datab / self.common_datab

    @property
    def cmrr_data(self):
        return abs(self.differential_data / self.common_data)


def gains_of(text, source):
    """The four gains, real at FREQUENCY, each in the sense that a working sa_mirror gives it."""
    values = {}
    for mode in ("differential", "common"):
        for node in ("datab", "data"):
            real = one_value(text, f"{mode}_{node}", source)
            imaginary = one_value(text, f"{mode}_{node}_imaginary", source)
            if abs(imaginary) > IMAGINARY * abs(real):
                raise Eq27Error(f"{source}: the {mode} gain at {node} has a phase of {imaginary:.3g} against {real:.3g} "
                                f"at {FREQUENCY:g} Hz, so a pole lies below that frequency")
            values[f"{mode}_{node}"] = real
    gains = Gains(**values)

    # BL rising takes current through the diode, so DATAB falls, and the mirror drives DATA up
    if not gains.differential_datab < 0:
        raise Eq27Error(f"{source}: DATAB rises with BL (gain {gains.differential_datab:.4g}); the diode lies on the wrong side")
    if not gains.differential_data > 0:
        raise Eq27Error(f"{source}: DATA falls as BL rises above BLB (gain {gains.differential_data:.4g}); the sense is swapped")
    if not gains.common_datab < 0:
        raise Eq27Error(f"{source}: DATAB rises with both inputs (gain {gains.common_datab:.4g}), which a tail current cannot give")
    if gains.common_data == 0:
        raise Eq27Error(f"{source}: the common-mode gain at DATA is zero, which gives no CMRR")
    return gains


def nodal(point, differential):
    """Gains at DATAB and DATA from the operating point's conductances, by the three node equations
    of DATAB, DATA and the tail, with 1 V split between the inputs or on both."""
    gm, gds, gmbs = point.gm, point.gds, point.gmbs
    bl, blb = (0.5, -0.5) if differential else (1.0, 1.0)
    diode = gm["diode"] + gds["diode"]
    matrix = numpy.array([
        [diode + gds["driver"], 0.0, -(gm["driver"] + gmbs["driver"] + gds["driver"])],
        [gm["output"], gds["output"] + gds["other"], -(gm["other"] + gmbs["other"] + gds["other"])],
        [gds["driver"], gds["other"], -(gm["driver"] + gmbs["driver"] + gds["driver"] + gm["other"] + gmbs["other"]
                                        + gds["other"] + gds["tail"])],
    ])
    inputs = numpy.array([-gm["driver"] * bl, -gm["other"] * blb, -(gm["driver"] * bl + gm["other"] * blb)])
    try:
        datab, data, _ = numpy.linalg.solve(matrix, inputs)
    except numpy.linalg.LinAlgError:
        raise Eq27Error("the node equations of the operating point have no single solution") from None
    return datab, data


def agree(name, simulated, calculated):
    if not (math.isfinite(calculated) and calculated != 0 and abs(simulated / calculated - 1) <= NODAL):
        raise Eq27Error(f"{name}: the AC run gives {simulated:.4g} and the node equations {calculated:.4g}, "
                        f"more than {NODAL:.0%} apart")


@dataclass
class Result:
    g_md: float
    r_dss: float
    cmrr_sim: float
    cmrr_eq27: float
    cmrr_nodal: float
    cmrr_data: float
    mirror_share: float
    gains: Gains
    point: Point

    @property
    def ratio_eq27(self):
        return self.cmrr_sim / self.cmrr_eq27


def study(point, gains):
    """Eq. 27 against the simulated CMRR at DATAB, each gain checked against the node equations."""
    differential = nodal(point, True)
    common = nodal(point, False)
    for name, simulated, calculated in (("differential gain at DATAB", gains.differential_datab, differential[0]),
                                        ("common-mode gain at DATAB", gains.common_datab, common[0]),
                                        ("differential gain at DATA", gains.differential_data, differential[1])):
        agree(name, simulated, calculated)
    g_md, g_ds = point.gm["driver"], point.gds["tail"]
    share = point.gds["output"] / (point.gds["output"] + point.gds["other"])
    return Result(g_md, 1 / g_ds, gains.cmrr_datab, eq27(g_md, g_ds), differential[0] / common[0], gains.cmrr_data,
                  share, gains, point)


def report(result):
    gains, point = result.gains, result.point
    lines = [
        f"{'gain':<14}{'DATAB':>10}{'DATA':>10}",
        f"{'differential':<14}{gains.differential_datab:>10.4g}{gains.differential_data:>10.4g}",
        f"{'common mode':<14}{gains.common_datab:>10.4g}{gains.common_data:>10.4g}",
        "",
        f"driver g_m {point.gm['driver'] * 1e6:.4g} uS, g_mb {point.gmbs['driver'] * 1e6:.4g} uS, "
        f"g_ds {point.gds['driver'] * 1e6:.4g} uS; tail g_ds {point.gds['tail'] * 1e6:.4g} uS",
        f"share of DATA's conductance in the mirror output: {result.mirror_share:.3f}",
        f"CMRR at DATAB from the node equations: {result.cmrr_nodal:.4g}",
        "",
        f"g_md_us = {result.g_md * 1e6:.6g}",
        f"r_dss_kohm = {result.r_dss / 1e3:.6g}",
        f"tail_ua = {point.tail_current * 1e6:.6g}",
        f"margin_mv = {point.margin * 1e3:.6g}",
        f"gain_data = {gains.differential_data:.6g}",
        f"mirror_share = {result.mirror_share:.6g}",
        f"cmrr_sim = {result.cmrr_sim:.6g}",
        f"cmrr_eq27 = {result.cmrr_eq27:.6g}",
        f"ratio_eq27 = {result.ratio_eq27:.6g}",
        f"cmrr_data = {result.cmrr_data:.6g}",
        "nodal_ok = 1",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m farsen.analysis.eq27",
                                     description="Simulated CMRR of the extracted sa_mirror at DATAB against the article's "
                                                 "Eq. 27, with the CMRR at DATA.")
    command_arguments(parser, CELL)
    args = parser.parse_args(argv)

    try:
        netlist_path, header, folder, vdd = command_inputs(args)
        netlist = read_cell(netlist_path, CELL, ports=PORTS, nets=("tail",), geometry=False)
        groups = devices_of(netlist)
        text = deck(read_header(header, whole=True), netlist_path.read_text(), netlist, groups, vdd)
        log = simulate(text, folder / "cmrr", name="cmrr")
        output = log.read_text(errors="replace")
        result = study(point_of(output, groups, log), gains_of(output, log))
    except (NetlistError, ValueError) as error:
        print(f"eq27: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
