import math
import os
import re
import subprocess
import tomllib

import pytest

from conftest import CASES, ROOT, figures
from farsen.analysis import eq27
from farsen.analysis.eq27 import Eq27Error, Gains, Point
from farsen.analysis.figures import FigureError
from farsen.analysis.netlist import NetlistError, read_cell

NETLIST = CASES / "eq27_mirror.spice"
DEVICE = {"driver": "x1", "other": "x2", "tail": "x3", "diode": "x4", "output": "x5"}

# a hand-calculated point: no body effect and no drain conductance on the pair, so the tail is the only
# path of a common-mode current, and with g_m 100 uS and a tail of 10 uS Eq. 27 gives (1 + 20) / 2; the
# mirror copies 0.95 of the diode's current, so that DATA has a common-mode gain
HAND = dict(gm={"driver": 100e-6, "other": 100e-6, "diode": 200e-6, "output": 190e-6, "tail": 20e-6},
            gds={"driver": 0.0, "other": 0.0, "diode": 0.0, "output": 5e-6, "tail": 10e-6},
            gmbs={"driver": 0.0, "other": 0.0, "diode": 0.0, "output": 0.0, "tail": 0.0})
HAND_CMRR = 10.5


def hand_point(**change):
    values = {key: dict(HAND[key]) for key in HAND}
    for dotted, value in change.items():
        kind, group = dotted.split("_", 1)
        values[kind][group] = value
    return Point(values["gm"], values["gds"], values["gmbs"], margin=0.05, tail_current=25e-6)


def near_hand(value):
    return math.isclose(value, HAND_CMRR, rel_tol=0.01)


def test_eq27_on_the_hand_point():
    assert eq27.eq27(100e-6, 10e-6) == pytest.approx(HAND_CMRR, rel=1e-12)


def test_a_factor_of_two_or_a_swap_misses_the_hand_point():
    assert near_hand(eq27.eq27(100e-6, 10e-6))
    assert not near_hand(2 * eq27.eq27(100e-6, 10e-6))
    assert not near_hand(eq27.eq27(100e-6, 10e-6) / 2)
    assert not near_hand(eq27.eq27(10e-6, 100e-6))
    assert not near_hand(eq27.eq27(200e-6, 10e-6))


@pytest.mark.parametrize("g_md, g_ds", [(0.0, 10e-6), (100e-6, 0.0), (-1e-6, 10e-6), (math.nan, 10e-6), (100e-6, math.inf)])
def test_eq27_refuses_a_conductance_that_is_none(g_md, g_ds):
    with pytest.raises(Eq27Error, match="not a conductance above zero"):
        eq27.eq27(g_md, g_ds)


def test_node_equations_on_the_hand_point():
    point = hand_point()
    datab, data = eq27.nodal(point, differential=True)
    assert datab == pytest.approx(-0.25, rel=1e-9)
    # DATA takes the pair's 50 uA less the mirror's -47.5 uA on 5 uS
    assert data == pytest.approx(19.5, rel=1e-9)
    common_datab, common_data = eq27.nodal(point, differential=False)
    assert common_datab == pytest.approx(-0.5 / 21, rel=1e-9)
    # each side draws 100 uA / 21 per volt, of which the mirror returns 0.95
    assert common_data == pytest.approx(-0.05 * 100 / 21 / 5, rel=1e-9)
    assert datab / common_datab == pytest.approx(HAND_CMRR, rel=1e-9)


def test_the_mirror_share_sets_the_cmrr_at_datab():
    # with the pair's drain conductance equal to the mirror output's, about half of the output side's
    # current follows the mirror into the tail, and the CMRR at DATAB falls to about half of Eq. 27
    point = hand_point(gds_other=5e-6)
    datab, _ = eq27.nodal(point, differential=True)
    common, _ = eq27.nodal(point, differential=False)
    assert 0.35 < datab / common / HAND_CMRR < 0.65


def gains_log(gains, imaginary=0.0):
    lines = []
    for (mode, node), value in gains.items():
        lines += [f"{mode}_{node} = {value}", f"{mode}_{node}_imaginary = {imaginary * value}"]
    return "\n".join(lines) + "\n"


def hand_gains(point):
    differential, common = eq27.nodal(point, True), eq27.nodal(point, False)
    return {("differential", "datab"): differential[0], ("differential", "data"): differential[1],
            ("common", "datab"): common[0], ("common", "data"): common[1]}


def test_gains_read_in_their_sense():
    gains = eq27.gains_of(gains_log(hand_gains(hand_point())), "log")
    assert gains.cmrr_datab == pytest.approx(HAND_CMRR, rel=1e-6)
    assert gains.differential_data == pytest.approx(19.5, rel=1e-6)


@pytest.mark.parametrize("key, text", [
    (("differential", "datab"), "DATAB rises with BL"),
    (("differential", "data"), "DATA falls as BL rises above BLB"),
    (("common", "datab"), "DATAB rises with both inputs"),
])
def test_a_gain_of_the_wrong_sense_fails(key, text):
    gains = hand_gains(hand_point())
    gains[key] = -gains[key]
    with pytest.raises(Eq27Error, match=text):
        eq27.gains_of(gains_log(gains), "log")


def test_a_common_mode_gain_of_zero_at_data_fails():
    gains = hand_gains(hand_point())
    gains[("common", "data")] = 0.0
    with pytest.raises(Eq27Error, match="common-mode gain at DATA is zero"):
        eq27.gains_of(gains_log(gains), "log")


def test_a_gain_with_a_phase_fails():
    with pytest.raises(Eq27Error, match="a pole lies below"):
        eq27.gains_of(gains_log(hand_gains(hand_point()), imaginary=0.011), "log")
    assert eq27.gains_of(gains_log(hand_gains(hand_point()), imaginary=0.009), "log")


@pytest.mark.parametrize("edit, text", [
    (lambda log: log.replace("common_datab = ", "common_datab_lost = ", 1), "0 lines of common_datab"),
    (lambda log: re.sub(r"differential_data = \S+", "differential_data = nan", log), "is not a number"),
    (lambda log: re.sub(r"differential_datab = \S+", "differential_datab = -0.2.5", log), "is not a number"),
    (lambda log: log + "common_data = 1\n", "2 lines of common_data"),
    (lambda log: "", "0 lines of"),
])
def test_a_missing_or_garbled_gain_fails(edit, text):
    with pytest.raises(FigureError, match=text):
        eq27.gains_of(edit(gains_log(hand_gains(hand_point()))), "log")


@pytest.mark.parametrize("part", [0.899, 1.101])
def test_a_gain_just_past_the_node_equations_fails(part):
    point = hand_point()
    gains = hand_gains(point)
    gains[("common", "datab")] *= part
    with pytest.raises(Eq27Error, match="common-mode gain at DATAB"):
        eq27.study(point, eq27.gains_of(gains_log(gains), "log"))


@pytest.mark.parametrize("part", [0.901, 1.099])
def test_a_gain_just_inside_the_node_equations_passes(part):
    point = hand_point()
    gains = hand_gains(point)
    gains[("differential", "data")] *= part
    assert eq27.study(point, eq27.gains_of(gains_log(gains), "log")).ratio_eq27 == pytest.approx(1.0, rel=1e-6)


def test_a_doubled_differential_gain_is_caught_by_the_node_equations():
    point = hand_point()
    gains = hand_gains(point)
    gains[("differential", "datab")] *= 2
    with pytest.raises(Eq27Error, match="differential gain at DATAB"):
        eq27.study(point, eq27.gains_of(gains_log(gains), "log"))


def stretch_bounds():
    limits = tomllib.loads((ROOT / "signoff" / "sky130.limits.toml").read_text())
    row, = [row for row in limits["spec"] if row["name"] == "cmrr_eq27"]
    return row["min"], row["max"]


def point_for_ratio(ratio):
    """A point whose CMRR at DATAB is ratio times Eq. 27, found by bisection. Below Eq. 27 the pair's
    drain conductance on DATA sets it, by taking the output side's current from the mirror into the
    tail, and above it the body effect of the pair, which Eq. 27 leaves out."""

    def point_of(value):
        return hand_point(gds_other=value) if ratio < 1 else hand_point(gmbs_driver=value, gmbs_other=value)

    def ratio_of(value):
        point = point_of(value)
        return eq27.nodal(point, True)[0] / eq27.nodal(point, False)[0] / HAND_CMRR

    low, high = 1e-12, 1e-2
    falling = ratio < 1
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (ratio_of(middle) > ratio) == falling:
            low = middle
        else:
            high = middle
    value = math.sqrt(low * high)
    assert ratio_of(value) == pytest.approx(ratio, rel=1e-6)
    return point_of(value)


@pytest.mark.parametrize("side, part", [("min", 0.99), ("min", 1.01), ("max", 0.99), ("max", 1.01)])
def test_the_ratio_lands_on_the_side_of_each_bound_that_it_lies(side, part):
    low, high = stretch_bounds()
    wanted = (low if side == "min" else high) * part
    point = point_for_ratio(wanted)
    result = eq27.study(point, eq27.gains_of(gains_log(hand_gains(point)), "log"))
    assert result.ratio_eq27 == pytest.approx(wanted, rel=1e-6)
    assert (low <= result.ratio_eq27 <= high) == (side == "min" and part > 1 or side == "max" and part < 1)


def device_log(values):
    lines = []
    for group, device in DEVICE.items():
        for key in eq27.VALUES:
            lines.append(f"{group}_{device}_{key} = {values.get((group, key), 1e-6)}")
    return "\n".join(lines) + "\n"


def groups():
    return eq27.devices_of(read_cell(NETLIST, "sa_mirror", nets=("tail",), geometry=False))


def test_groups_take_either_channel_order_and_leave_the_dummy():
    found = groups()
    assert {group: [device.name.lower() for device in devices] for group, devices in found.items()} == \
           {group: [name] for group, name in DEVICE.items()}


def test_the_point_sums_each_group_and_takes_the_least_margin():
    values = {("driver", "gm"): 100e-6, ("tail", "gds"): 10e-6, ("driver", "vds"): -0.30, ("driver", "vdsat"): 0.20,
              ("other", "vds"): 0.25, ("other", "vdsat"): 0.20, ("tail", "id"): -25e-6}
    point = eq27.point_of(device_log(values), groups(), "log")
    assert point.gm["driver"] == pytest.approx(100e-6)
    assert point.gds["tail"] == pytest.approx(10e-6)
    assert point.margin == pytest.approx(0.05)
    assert point.tail_current == pytest.approx(25e-6)
    swapped = values | {("driver", "vds"): 0.25, ("other", "vds"): -0.30}
    assert eq27.point_of(device_log(swapped), groups(), "log").margin == pytest.approx(0.05)


def test_a_negative_conductance_fails():
    with pytest.raises(Eq27Error, match="tail gds"):
        eq27.point_of(device_log({("tail", "gds"): -1e-6}), groups(), "log")


@pytest.mark.parametrize("garbled", ["nan", "1.2.3e-6", "inf"])
def test_a_garbled_device_value_fails(garbled):
    log = device_log({}).replace("driver_x1_gm = 1e-06", f"driver_x1_gm = {garbled}")
    with pytest.raises(FigureError, match="driver_x1_gm .* is not a number"):
        eq27.point_of(log, groups(), "log")


def test_a_missing_device_value_fails():
    with pytest.raises(FigureError, match="0 lines of tail_x3_gds"):
        eq27.point_of(device_log({}).replace("tail_x3_gds", "tail_x3_lost"), groups(), "log")


@pytest.mark.parametrize("old, new, text", [
    ("X3 tail SAE VSS", "X3 tail SAE_LOST VSS", "no tail device"),
    ("X5 VDD DATAB DATA", "X5 VDD DATA DATA", "no output device"),
    ("X2 DATA BLB tail VSS sky130_fd_pr__nfet_01v8 w=0.84", "X2 DATA BLB tail VSS sky130_fd_pr__nfet_01v8 w=0.42",
     "the driver is drawn 0.84 um wide and the other 0.42 um"),
    ("X4 DATAB DATAB VDD VDD sky130_fd_pr__pfet_01v8 w=2", "X4 DATAB DATAB VDD VDD sky130_fd_pr__pfet_01v8 w=4",
     "the diode is drawn 4 um wide and the output 2 um"),
    ("l=2\n", "l=2 m=2\n", "m=2"),
])
def test_a_netlist_without_its_groups_fails(tmp_path, old, new, text):
    path = tmp_path / "sa_mirror.spice"
    path.write_text(NETLIST.read_text().replace(old, new))
    with pytest.raises(Eq27Error, match=text):
        eq27.devices_of(read_cell(path, "sa_mirror", nets=("tail",), geometry=False))


def test_the_command_fails_without_its_inputs(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert eq27.main([]) == 1
    assert "run under signoff" in capsys.readouterr().err
    assert eq27.main([str(tmp_path / "none.spice"), "--header", str(tmp_path / "none.sp"), "--dir", str(tmp_path),
                      "--vdd", "1.8"]) == 1
    assert "no such file" in capsys.readouterr().err


MODEL_FILES = ("continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
               "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
               "corners/tt.spice")


def header(tmp_path):
    """The kit's tt models of the fets, as signoff's own header includes them."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    folder = f"{pdk_root}/sky130A/libs.tech/combined"
    lines = [f".param {name}={value}" for name, value in (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
                                                          ("process_mc_factor", 1), ("mismatch_factor", 1))]
    lines += [f".include {folder}/{name}" for name in MODEL_FILES] + [".temp 27"]
    path = tmp_path / "header.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_committed_schematic_at_tt(tmp_path, capsys):
    netlist = ROOT / "cells" / "sky130" / "sa_mirror.spice"
    assert eq27.main([str(netlist), "--header", str(header(tmp_path)), "--dir", str(tmp_path), "--vdd", "1.8"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["nodal_ok"] == 1
    assert 0.5 < found["ratio_eq27"] < 2
    assert found["margin_mv"] > 0
    assert found["cmrr_data"] > found["cmrr_sim"]


def test_the_gains_agree_with_a_second_simulation_by_small_steps(tmp_path, capsys):
    # operating points at the common mode and 1 mV off it, in place of the AC run
    netlist = ROOT / "cells" / "sky130" / "sa_mirror.spice"
    assert eq27.main([str(netlist), "--header", str(header(tmp_path)), "--dir", str(tmp_path), "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    gains = dict(re.findall(r"^(differential|common mode)\s+(\S+)\s+\S+$", out, re.M))
    common = 1.8 - eq27.SPLIT / 2
    step = 1e-3
    lines = ["small steps", header(tmp_path).read_text(), netlist.read_text(), "Vsupply vdd 0 1.8", "Vground vss 0 0",
             "Venable sae 0 1.8"]
    for name, bl, blb in (("base", 0, 0), ("split", step / 2, -step / 2), ("both", step, step)):
        lines += [f"Vbl_{name} bl_{name} 0 {common + bl}", f"Vblb_{name} blb_{name} 0 {common + blb}",
                  f"X{name} bl_{name} blb_{name} sae data_{name} datab_{name} vdd vss sa_mirror"]
    lines += [".control", "op", "print v(datab_base) v(datab_split) v(datab_both)", ".endc", ".end"]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "steps.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "steps.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = {name: float(value) for name, value in re.findall(r"^v\(datab_(\w+)\) = (\S+)", result.stdout, re.M)}
    differential = (values["split"] - values["base"]) / step
    both = (values["both"] - values["base"]) / step
    assert differential == pytest.approx(float(gains["differential"]), rel=0.05)
    assert both == pytest.approx(float(gains["common mode"]), rel=0.05)
