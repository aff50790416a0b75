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
    with pytest.raises(MarginError, match="1 .subckt bitcell and 2 .ends"):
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


# drawn variants

PMOS = "sky130_fd_pr__pfet_01v8"
VALUES = {"kit": "sky130", "access": {"w": 0.42, "l": 0.15}, "pull_down": {"w": 0.84, "l": 0.15},
          "pull_up": {"w": 0.42, "l": 0.15}}
WIDE_ACCESS = CELL.replace("X4 q WL BL VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42",
                           "X4 q WL BL VSS sky130_fd_pr__nfet_01v8 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84")


def test_parts_by_connection(tmp_path):
    netlist = cell(tmp_path)
    assert margins.part(netlist, NMOS, PMOS, "access", "bl") == ["x4"]
    assert margins.part(netlist, NMOS, PMOS, "access") == ["x1", "x4"]
    assert margins.part(netlist, NMOS, PMOS, "pull_down") == ["x0", "x5"]
    assert margins.part(netlist, NMOS, PMOS, "pull_up") == ["x2", "x3"]


def test_an_unknown_part_or_a_line_without_one(tmp_path):
    netlist = cell(tmp_path)
    with pytest.raises(MarginError, match="no part driver"):
        margins.part(netlist, NMOS, PMOS, "driver")
    with pytest.raises(MarginError, match="no pull_down device on BL"):
        margins.part(netlist, NMOS, PMOS, "pull_down", "bl")


def test_variant_sizes_take_the_pull_down_width():
    changed = margins.variant_sizes(VALUES, "pull_up")
    assert changed["pull_up"] == {"w": 0.84, "l": 0.15}
    assert changed["access"] == VALUES["access"]
    assert VALUES["pull_up"]["w"] == 0.42


@pytest.mark.parametrize("missing", ["pull_down", "pull_up"])
def test_a_missing_size_stops_the_variant(missing):
    values = {key: value for key, value in VALUES.items() if key != missing}
    with pytest.raises(MarginError, match=f"has no size {missing}.w"):
        margins.variant_sizes(values, "pull_up")


def test_sizes_written_and_read_back():
    assert margins.tomllib.loads(margins.toml_text(VALUES)) == VALUES
    with pytest.raises(MarginError, match="neither a number nor a string"):
        margins.toml_text(dict(VALUES, pull_up={"w": True}))


def test_splice_takes_the_named_card_only():
    wide = CELL.replace("w=0.42", "w=0.84")
    lines = margins.splice(CELL, wide, ["x4"]).splitlines()
    assert [line.split()[0] for line in lines if "w=0.84" in line] == ["X0", "X4", "X5"]
    with pytest.raises(MarginError, match="x9 is not given once in each rendering"):
        margins.splice(CELL, wide, ["x9"])


def test_the_variant_that_was_meant_passes(tmp_path):
    (tmp_path / "drawn").mkdir()
    margins.check_variant(cell(tmp_path / "drawn"), cell(tmp_path, WIDE_ACCESS), ["x4"], 0.84e-6)


@pytest.mark.parametrize("text, message", [
    (CELL.replace("X1 BLB WL qb VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42",
                  "X1 BLB WL qb VSS sky130_fd_pr__nfet_01v8 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84"),
     "changes x1, not x4"),
    (CELL.replace("X5 qb q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2394 pd=2.25 as=0.1176 ps=1.12 w=0.84",
                  "X5 qb q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2394 pd=2.25 as=0.1176 ps=1.12 w=1.68"),
     "changes x5, not x4"),
    (CELL, "changes no device, not x4"),
    (WIDE_ACCESS.replace("w=0.84 l=0.15\nX5", "w=0.63 l=0.15\nX5"), "draws x4 at 6.3e-07 m, not 8.4e-07 m"),
])
def test_a_variant_that_changes_the_wrong_device_fails(tmp_path, text, message):
    (tmp_path / "drawn").mkdir()
    with pytest.raises(MarginError, match=message):
        margins.check_variant(cell(tmp_path / "drawn"), cell(tmp_path, text), ["x4"], 0.84e-6)


def test_variant_row_reads_the_side_of_the_line():
    corner = ("tt", "tt", 1.8, 27.0)
    result = {"trips": {"q": 0.8, "qb": 0.7}, "bumps": {"q": 0.3, "qb": 0.1}, "write_ps": 41.25}
    assert margins.variant_row("cell ratio 1", "bl", corner, result) == "| cell ratio 1 | tt | q | 0.800 | 0.300 | 0.500 | 41.2 |"
    assert margins.variant_row("both", None, corner, result) == "| both | tt | q | 0.800 | 0.300 | 0.500 | 41.2 |"
    result["trips"]["qb"] = 0.5
    assert margins.variant_row("both", None, corner, result).startswith("| both | tt | qb | 0.500 | 0.100 | 0.400 |")


def test_variant_row_of_a_write_that_never_flips():
    corner = ("ss_hot", "ss", 1.62, 125.0)
    result = {"trips": {"q": 0.8, "qb": 0.8}, "read_error": "the cell flipped", "write_error": "no flip", "no_flip": True}
    assert margins.variant_row("wide", None, corner, result) == "| wide | ss_hot | | failed: the cell flipped | | | fails within 2 ns |"


def test_a_write_that_never_flips_is_told_apart():
    columns = write_columns(150e-12, 190e-12)
    columns["v(write_q_q)"] = [1.8] * len(columns["time"])
    columns["v(write_q_qb)"] = [0.0] * len(columns["time"])
    with pytest.raises(margins.NoFlip):
        margins.write_time(columns, 1.8)
    with pytest.raises(MarginError) as raised:
        margins.write_time(write_columns(150e-12, 190e-12, end_high=True), 1.8)
    assert not isinstance(raised.value, margins.NoFlip)


def test_variant_outcome_names_the_corners():
    results = [(("tt",), {"bumps": {}, "write_ps": 40.0}),
               (("ss_hot",), {"read_error": "flipped", "write_error": "no flip", "no_flip": True}),
               (("ff_cold",), {"read_error": "flipped", "write_error": "no flip", "no_flip": True}),
               (("weak_nmos_hot",), {"error": "no run"})]
    assert margins.variant_outcome("cell ratio 1", results) == (
        "The read flips the cell of the variant cell ratio 1 at ss_hot and ff_cold, and the write leaves it unflipped "
        "within 2 ns at ss_hot and ff_cold.")
    assert margins.variant_outcome("cell ratio 1", results[:1]) == (
        "The read flips the cell of the variant cell ratio 1 at no corner, and the write leaves it unflipped within 2 ns "
        "at no corner.")
