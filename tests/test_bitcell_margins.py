import importlib.util
import math
from pathlib import Path

import pytest

from farsen.analysis.figures import FigureError, compare
from farsen.analysis.netlist import read_cell

SCRIPT = Path(__file__).parents[1] / "studies" / "bitcell" / "margins.py"
spec = importlib.util.spec_from_file_location("margins", SCRIPT)
margins = importlib.util.module_from_spec(spec)
spec.loader.exec_module(margins)

MarginError = margins.MarginError
NMOS = "sky130_fd_pr__nfet_01v8"

CELL = """* bitcell, extracted by Magic
.subckt bitcell BL BLB WL VDD VSS
X0 VSS qb q VSS sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.2394 ps=2.25 w=0.84 l=0.15
X1 BLB WL qb VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X2 VDD qb q VDD sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.1197 ps=1.41 w=0.42 l=0.15
X3 qb q VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.0588 ps=0.7 w=0.42 l=0.15
X4 q WL BL VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X5 qb q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2394 pd=2.25 as=0.1176 ps=1.12 w=0.84 l=0.15
Cw20 q qb 8.4963e-16
.ends bitcell
"""


def cell(tmp_path, text=CELL):
    path = tmp_path / "bitcell.spice"
    path.write_text(text)
    return read_cell(path, "bitcell")


def wrdata(tmp_path, head, rows, name="out.txt"):
    path = tmp_path / name
    path.write_text("\n".join([" ".join(head)] + [" ".join(f"{value:.8e}" for value in row) for row in rows]) + "\n")
    return path


# storage nodes and the probe

def test_storage_nodes_follow_the_access_devices(tmp_path):
    assert margins.storage_nodes(cell(tmp_path), NMOS) == ("q", "qb")


def test_storage_nodes_by_connection_not_by_name(tmp_path):
    text = CELL.replace(" q ", " a_10_20# ").replace(" qb ", " a_30_20# ")
    assert margins.storage_nodes(cell(tmp_path, text), NMOS) == ("a_10_20#", "a_30_20#")


def test_storage_nodes_need_an_access_device_on_each_line(tmp_path):
    text = CELL.replace("X4 q WL BL VSS", "X4 q VDD BL VSS")
    with pytest.raises(MarginError, match="0 nodes behind its access devices on BL"):
        margins.storage_nodes(cell(tmp_path, text), NMOS)


def test_storage_nodes_of_split_access_devices_must_agree(tmp_path):
    text = CELL.replace(".ends", "X6 BL WL other VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15\n.ends")
    with pytest.raises(MarginError, match="2 nodes behind its access devices on BL"):
        margins.storage_nodes(cell(tmp_path, text), NMOS)


def test_probe_adds_the_storage_nodes_as_ports(tmp_path):
    netlist = cell(tmp_path)
    lines = margins.probe(CELL, netlist.ports, ("q", "qb")).splitlines()
    assert ".subckt bitcell_probe bl blb wl vdd vss q qb" in lines
    assert lines[-1] == ".ends bitcell_probe"


def test_probe_needs_the_node_itself(tmp_path):
    netlist = cell(tmp_path)
    with pytest.raises(MarginError, match="no node named q__1 itself"):
        margins.probe(CELL, netlist.ports, ("q__1", "qb"))


def test_probe_needs_one_subcircuit(tmp_path):
    netlist = cell(tmp_path)
    with pytest.raises(MarginError, match="2 .subckt and 2 .ends"):
        margins.probe(CELL + ".subckt other a\n.ends\n", netlist.ports, ("q", "qb"))


def test_a_missing_extracted_netlist_stops_the_study(monkeypatch, tmp_path):
    monkeypatch.setattr(margins, "ROOT", tmp_path)
    with pytest.raises(MarginError, match="build/extracted/bitcell.spice: no such file"):
        margins.prepare("extracted", None)


# wrdata columns

def test_columns_by_name(tmp_path):
    path = wrdata(tmp_path, ["time", "v(a)", "v(b)"], [(0, 1, 2), (1e-12, 3, 4)])
    assert margins.read_columns(path, ["v(a)", "v(b)"]) == {"time": [0, 1e-12], "v(a)": [1, 3], "v(b)": [2, 4]}


@pytest.mark.parametrize("text, message", [
    ("time v(a) v(c)\n0 1 2\n1 3 4\n", "holds v\\(a\\) v\\(c\\), not v\\(a\\) v\\(b\\)"),
    ("time v(a) v(b)\n0 1 2\n1 3 x4\n", "not a number"),
    ("time v(a) v(b)\n0 1 2\n1 3\n", "holds 2 values, not 3"),
    ("time v(a) v(b)\n0 1 2\n1 3 nan\n", "not finite"),
    ("time v(a) v(b)\n0 1 2\n", "1 rows of values"),
    ("", "is empty"),
])
def test_garbled_columns(tmp_path, text, message):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(MarginError, match=message):
        margins.read_columns(path, ["v(a)", "v(b)"])


def test_missing_columns(tmp_path):
    with pytest.raises(MarginError, match="no such file"):
        margins.read_columns(tmp_path / "out.txt", ["v(a)"])


# crossings

def test_fall_between_samples():
    # a - b goes from 0.3 to -0.1, so the crossing lies three quarters of the way
    assert margins.falls_below([0, 1, 2], [1.0, 1.0, 0.5], [0.5, 0.7, 0.6]) == pytest.approx(1.75)


def test_fall_onto_the_other_curve_counts():
    assert margins.falls_below([0, 1], [1.0, 0.5], [0.5, 0.5]) == pytest.approx(1.0)


def test_a_curve_just_above_never_falls():
    with pytest.raises(MarginError, match="never falls below"):
        margins.falls_below([0, 1], [1.0, 0.5001], [0.5, 0.5])


def test_a_fall_before_the_start_is_skipped():
    x, a, b = [0, 1, 2, 3], [1, 0, 1, 0], [0.5] * 4
    assert margins.falls_below(x, a, b) == pytest.approx(0.5)
    assert margins.falls_below(x, a, b, after=1.5) == pytest.approx(2.5)


def test_curves_of_unequal_length():
    with pytest.raises(MarginError, match="not the same"):
        margins.falls_below([0, 1], [1, 0], [0.5])


# trip points

def test_trip_points_of_two_inverters():
    # output less input goes from 0.3 to -1.0 V on q and from 1.3 to -0.8 V on qb between 0.5 and 1.0 V
    sweep = [0.0, 0.5, 1.0, 1.5]
    columns = {"v-sweep": sweep, "v(trip_q_qb)": [1.8, 0.8, 0.0, 0.0], "v(trip_qb_q)": [1.8, 1.8, 0.2, 0.0]}
    trips = margins.trip_points(columns, 1.8)
    assert trips["q"] == pytest.approx(0.5 + 0.5 * 0.3 / 1.3)
    assert trips["qb"] == pytest.approx(0.5 + 0.5 * 1.3 / 2.1)


def test_an_inverter_that_never_trips():
    columns = {"v-sweep": [0.0, 1.8], "v(trip_q_qb)": [0.0, 0.0], "v(trip_qb_q)": [1.8, 0.0]}
    with pytest.raises(MarginError, match="never falls below"):
        margins.trip_points(columns, 1.8)


# read margin

def test_read_margin_takes_the_smaller_side_in_either_order():
    assert margins.read_margin({"q": 0.8, "qb": 0.7}, {"q": 0.1, "qb": 0.1}, 1.8) == pytest.approx((0.6, 0.7, 0.1))
    assert margins.read_margin({"q": 0.7, "qb": 0.8}, {"q": 0.1, "qb": 0.1}, 1.8) == pytest.approx((0.6, 0.7, 0.1))
    assert margins.read_margin({"q": 0.8, "qb": 0.8}, {"q": 0.2, "qb": 0.1}, 1.8) == pytest.approx((0.6, 0.8, 0.2))
    assert margins.read_margin({"q": 0.8, "qb": 0.8}, {"q": 0.1, "qb": 0.2}, 1.8) == pytest.approx((0.6, 0.8, 0.2))


def test_a_bump_past_the_trip_point_gives_a_margin_below_zero():
    margin, _, _ = margins.read_margin({"q": 0.8, "qb": 0.8}, {"q": 0.801, "qb": 0.1}, 1.8)
    assert margin == pytest.approx(-0.001)


@pytest.mark.parametrize("trips, bumps, message", [
    ({"q": 0.8, "qb": 0.8}, {"q": -0.001, "qb": 0.1}, "read bump -0.001 V on q"),
    ({"q": 0.8, "qb": 1.801}, {"q": 0.1, "qb": 0.1}, "trip point 1.801 V on qb"),
    ({"q": 0.0, "qb": 0.8}, {"q": 0.1, "qb": 0.1}, "trip point 0.0 V on q"),
    ({"q": 0.8, "qb": 0.8}, {"q": 0.1, "qb": 1.801}, "read bump 1.801 V on qb"),
    ({"q": 0.8, "qb": 0.8}, {"q": 0.1, "qb": math.nan}, "read bump nan V on qb"),
    ({"q": 0.8}, {"q": 0.1, "qb": 0.1}, "no trip point or read bump on qb"),
])
def test_read_margin_outside_the_supply(trips, bumps, message):
    with pytest.raises(MarginError, match=message):
        margins.read_margin(trips, bumps, 1.8)


def test_at_the_edges_of_the_supply():
    assert margins.read_margin({"q": 1.799, "qb": 1.799}, {"q": 0.0, "qb": 1.8}, 1.8)[0] == pytest.approx(-0.001)


def test_a_read_that_flips_the_cell():
    values = {"bump_q": 0.16, "high_q": 1.8, "bump_qb": 1.7, "high_qb": 0.1}
    with pytest.raises(MarginError, match="0 on qb ends with qb at 1.7 V .* so the cell flipped"):
        margins.read_bumps(values)


# write time

def write_columns(q_flip, qb_flip, end_high=False):
    """WL at half VDD at 110 ps, and each written node falling linearly through the other node's
    rise to cross it at its flip time."""
    times = [index * 1e-12 for index in range(400)]
    columns = {"time": times, "v(wl)": [min(max((t - 100e-12) / 20e-12, 0), 1) * 1.8 for t in times]}
    for written, other, flip in (("v(write_q_q)", "v(write_q_qb)", q_flip), ("v(write_qb_qb)", "v(write_qb_q)", qb_flip)):
        columns[written] = [min(max(0.9 - (t - flip) * 1e10, 0), 1.8) for t in times]
        columns[other] = [min(max(0.9 + (t - flip) * 1e10, 0), 1.8) for t in times]
    if end_high:
        columns["v(write_q_q)"][-1], columns["v(write_q_qb)"][-1] = 1.8, 0.0
    return columns


def test_write_time_takes_the_longer_write_in_either_order():
    assert margins.write_time(write_columns(150e-12, 190e-12), 1.8) == pytest.approx(80e-12)
    assert margins.write_time(write_columns(190e-12, 150e-12), 1.8) == pytest.approx(80e-12)


def test_a_write_that_never_flips():
    columns = write_columns(150e-12, 190e-12)
    columns["v(write_qb_qb)"] = [1.8] * len(columns["time"])
    columns["v(write_qb_q)"] = [0.0] * len(columns["time"])
    with pytest.raises(MarginError, match="write_qb_qb never fell below write_qb_q"):
        margins.write_time(columns, 1.8)


def test_a_write_that_falls_back():
    with pytest.raises(MarginError, match="fell below write_q_qb and ended above it"):
        margins.write_time(write_columns(150e-12, 190e-12, end_high=True), 1.8)


def test_a_flip_before_the_word_line_is_not_a_write():
    columns = write_columns(150e-12, 190e-12)
    columns["v(wl)"] = [0.0] * len(columns["time"])
    with pytest.raises(MarginError, match="never falls below"):
        margins.write_time(columns, 1.8)


# choice of the crossings

KIT_CURRENTS = {"tt": (146.8, 57.1), "fs": (120.1, 73.2), "sf": (174.5, 41.3)}


def test_crossings_by_current_not_by_name():
    assert margins.choose_crossings(KIT_CURRENTS) == ("fs", "sf")
    swapped = {"tt": (146.8, 57.1), "fs": (174.5, 41.3), "sf": (120.1, 73.2)}
    assert margins.choose_crossings(swapped) == ("sf", "fs")


def test_a_section_equal_to_typical_in_one_device_is_no_crossing():
    currents = dict(KIT_CURRENTS, fs=(120.1, 57.1))
    with pytest.raises(MarginError, match="0 sections give weak nmos and strong pmos"):
        margins.choose_crossings(currents)


def test_two_sections_on_one_side():
    currents = dict(KIT_CURRENTS, ss=(120.0, 60.0))
    with pytest.raises(MarginError, match="2 sections give weak nmos"):
        margins.choose_crossings(currents)


@pytest.mark.parametrize("currents, message", [
    ({"fs": (120.1, 73.2), "sf": (174.5, 41.3)}, "no on-currents of the typical section tt"),
    (dict(KIT_CURRENTS, sf=(174.5, math.nan)), "on-currents of sf"),
    (dict(KIT_CURRENTS, sf=(174.5, -41.3)), "on-currents of sf"),
    (dict(KIT_CURRENTS, sf=(174.5,)), "on-currents of sf"),
])
def test_garbled_currents(currents, message):
    with pytest.raises(MarginError, match=message):
        margins.choose_crossings(currents)


# corners

def test_ci_corners_of_the_limits():
    corners = margins.ci_corners(margins.ROOT / margins.LIMITS)
    assert corners == [("tt", "tt", 1.8, 27.0), ("ss_hot", "ss", 1.62, 125.0), ("ff_cold", "ff", 1.98, -40.0)]


def test_corners_without_a_supply(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(MarginError, match="without a name, process, vdd and temp"):
        margins.ci_corners(path)
    with pytest.raises(MarginError, match="no such file"):
        margins.ci_corners(tmp_path / "none.toml")


# hand estimate of the read bump

def test_bump_estimate_by_hand():
    # access 1.8 V / 184.9 uA = 9735 ohm over a pull-down of 1086 ohm, 1.8 x 1086 / 10821 = 0.1806 V
    assert margins.bump_estimate(184.9e-6, 1086.0, 1.8) == pytest.approx(0.1806, abs=2e-4)


def test_bump_estimate_against_the_tt_bump():
    # the schematic's tt bump of 0.1647 V; an estimate off by a factor of 2 either way leaves the band
    estimate = margins.bump_estimate(184.9e-6, 1086.0, 1.8)
    assert compare("read bump", estimate, 0.1647) == pytest.approx(1.097, abs=2e-3)
    with pytest.raises(FigureError):
        compare("read bump", estimate, 0.1647 * 2)
    with pytest.raises(FigureError):
        compare("read bump", estimate, 0.1647 / 2)


@pytest.mark.parametrize("current, ohm", [(0.0, 1086.0), (184.9e-6, 0.0), (math.nan, 1086.0), (184.9e-6, -1.0)])
def test_bump_estimate_needs_both_resistances(current, ohm):
    with pytest.raises(MarginError):
        margins.bump_estimate(current, ohm, 1.8)
