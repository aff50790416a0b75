import pytest

from farsen.blocks.cells import CELLS
from farsen.primitives import SizeError
from farsen.primitives.diffpair import diffpair
from farsen.primitives.guardring import guardring
from farsen.primitives.mirror import mirror, reference_groups
from farsen.primitives.mos import mos_row
from farsen.primitives.precharge import precharge
from farsen.primitives.xcpair import xcpair

NETS = dict(gate_a="A", gate_b="B", drain_a="DA", drain_b="DB", tail="T")


def row(kit, **change):
    params = dict(type="n", w=0.42, l=0.15, fingers=2, d="D", g="G", s="S") | change
    return mos_row(kit, **params)


def test_mos_row_at_the_minimum(kit):
    island = row(kit)
    assert island.strips == ["S", "D", "S"]
    assert island.gates == ["G", "G"]


@pytest.mark.parametrize("name, value, rule", [("w", 0.415, "difftap.2"), ("l", 0.145, "poly.1a")])
def test_mos_row_below_the_minimum(kit, name, value, rule):
    with pytest.raises(SizeError, match=rf"mos_row: {name} = {value} um is below {rule}"):
        row(kit, **{name: value})


def test_mos_row_needs_every_parameter(kit):
    with pytest.raises(SizeError, match="parameter 'g' is missing"):
        mos_row(kit, type="n", w=0.42, l=0.15, fingers=1, d="D", s="S")


def test_mos_row_needs_whole_fingers(kit):
    with pytest.raises(SizeError, match="fingers"):
        row(kit, fingers=0)


def test_diffpair_at_the_minimum(kit):
    island, = diffpair(kit, w=0.42, l=0.15, fingers=4, dummies=1, **NETS)
    assert island.gates == ["T", "A", "A", "B", "B", "B", "B", "A", "A", "T"]
    assert island.strips == ["T", "T", "DA", "T", "DB", "T", "DB", "T", "DA", "T", "T"]


@pytest.mark.parametrize("name, value, text", [
    ("w", 0.415, "diffpair: w = 0.415 um is below difftap.2"),
    ("l", 0.145, "diffpair: l = 0.145 um is below poly.1a"),
    ("fingers", 6, "diffpair: fingers = 6 must be a multiple of 4"),
    ("fingers", 3, "diffpair: fingers = 3 must be a whole number of at least 4"),
    ("dummies", 0, "diffpair: dummies = 0 must be a whole number of at least 1"),
])
def test_diffpair_below_the_minimum(kit, name, value, text):
    params = dict(w=0.42, l=0.15, fingers=4, dummies=1, **NETS) | {name: value}
    with pytest.raises(SizeError, match=text):
        diffpair(kit, **params)


XC = dict(type="n", w=0.42, l=0.15, fingers=2, dummies=1, a="X", b="Y", source_a="S", source_b="S")


def test_xcpair_of_two_fingers_gives_each_node_one_drain_strip(kit):
    island, = xcpair(kit, **XC)
    assert island.gates == ["S", "Y", "Y", "X", "X", "S"]
    assert island.strips == ["S", "S", "X", "S", "Y", "S", "S"]


def test_xcpair_of_four_fingers_is_drawn_aabbbbaa(kit):
    island, = xcpair(kit, **XC | {"fingers": 4})
    assert island.gates == ["S"] + ["Y"] * 2 + ["X"] * 4 + ["Y"] * 2 + ["S"]
    assert island.strips.count("X") == island.strips.count("Y") == 2


def test_xcpair_splits_for_two_sources(kit):
    islands = xcpair(kit, **XC | {"source_a": "SX", "source_b": "SY"})
    assert [i.strips for i in islands] == [["SX", "SX", "X", "SX", "SX"], ["SY", "SY", "Y", "SY", "SY"]]
    assert [i.gates for i in islands] == [["SX", "Y", "Y", "SX"], ["SY", "X", "X", "SY"]]


@pytest.mark.parametrize("name, value, text", [
    ("w", 0.415, "xcpair: w = 0.415 um is below difftap.2"),
    ("l", 0.145, "xcpair: l = 0.145 um is below poly.1a"),
    ("fingers", 6, "xcpair: fingers = 6 must be 2 or a multiple of 4"),
    ("fingers", 3, "xcpair: fingers = 3 must be a multiple of 2"),
    ("dummies", 0, "xcpair: dummies = 0 must be a whole number of at least 1"),
])
def test_xcpair_below_the_minimum(kit, name, value, text):
    with pytest.raises(SizeError, match=text):
        xcpair(kit, **XC | {name: value})


def test_xcpair_needs_dummies(kit):
    params = dict(XC)
    del params["dummies"]
    with pytest.raises(SizeError, match="parameter 'dummies' is missing"):
        xcpair(kit, **params)


def test_precharge_at_the_minimum(kit):
    island, = precharge(kit, w=0.42, l=0.15, line="L", line_b="LB", gate="EN", supply="VDD")
    assert island.kind == "p"
    assert island.strips == ["VDD", "L", "LB", "VDD"]


@pytest.mark.parametrize("name, value, rule", [("w", 0.415, "difftap.2"), ("l", 0.145, "poly.1a")])
def test_precharge_below_the_minimum(kit, name, value, rule):
    params = dict(w=0.42, l=0.15, line="L", line_b="LB", gate="EN", supply="VDD") | {name: value}
    with pytest.raises(SizeError, match=rf"precharge: {name} = {value} um is below {rule}"):
        precharge(kit, **params)


MIRROR = dict(type="p", w=0.42, l=0.15, fingers=2, ratio=2, dummies=1, reference="R", output="O", source="S")


def test_mirror_of_one_to_two_puts_the_reference_in_the_middle(kit):
    island, = mirror(kit, **MIRROR)
    assert island.kind == "p"
    assert island.strips == ["S", "S", "O", "S", "R", "S", "O", "S", "S"]
    assert island.gates == ["S"] + ["R"] * 6 + ["S"]


def test_mirror_counts_fingers_at_its_ratio(kit):
    island, = mirror(kit, **MIRROR | {"fingers": 4, "ratio": 3})
    drains = island.strips[2:-2:2]
    assert drains.count("R") == 2 and drains.count("O") == 6


@pytest.mark.parametrize("groups, ratio, pattern", [
    (2, 1, "ROOR"), (1, 2, "ORO"), (2, 2, "OROORO"), (4, 1, "ROROOROR"), (2, 3, "OROOOORO"),
])
def test_mirror_pattern_reads_the_same_from_either_end(groups, ratio, pattern):
    places = reference_groups(groups, ratio)
    assert "".join("R" if i in places else "O" for i in range(groups * (1 + ratio))) == pattern


def test_mirror_of_one_to_one_and_one_group_a_side_leans_right():
    assert reference_groups(1, 1) == [1]


def test_mirror_ties_dummies_apart_from_the_source(kit):
    island, = mirror(kit, **MIRROR | {"tie": "VSS", "type": "n"})
    assert island.strips[0] == island.strips[-1] == "VSS"
    assert island.gates[0] == island.gates[-1] == "VSS"


@pytest.mark.parametrize("name, value, text", [
    ("w", 0.415, "mirror: w = 0.415 um is below difftap.2"),
    ("l", 0.145, "mirror: l = 0.145 um is below poly.1a"),
    ("fingers", 3, "mirror: fingers = 3 must be a multiple of 2"),
    ("fingers", 0, "mirror: fingers = 0 must be a whole number of at least 2"),
    ("ratio", 0, "mirror: ratio = 0 must be a whole number of at least 1"),
    ("ratio", 1.5, "mirror: ratio = 1.5 must be a whole number"),
    ("dummies", 0, "mirror: dummies = 0 must be a whole number of at least 1"),
    ("type", "x", "mirror: type = 'x' must be 'n' or 'p'"),
])
def test_mirror_below_the_minimum(kit, name, value, text):
    with pytest.raises(SizeError, match=text):
        mirror(kit, **MIRROR | {name: value})


def test_mirror_needs_its_ratio(kit):
    params = dict(MIRROR)
    del params["ratio"]
    with pytest.raises(SizeError, match="parameter 'ratio' is missing"):
        mirror(kit, **params)


def test_guardring_at_the_minimum(kit):
    rects, outer = guardring(kit, kind="p", box=(0.0, 0.0, 2.0, 2.0), width=0.29, pitch=0.34)
    assert outer == (-0.29, -0.29, 2.29, 2.29)
    assert {r.layer for r in rects} == {"ptap", "local", "cut0:ptap"}


@pytest.mark.parametrize("name, value, text", [
    ("width", 0.285, "guardring: width = 0.285 um is below 0.29 um"),
    ("pitch", 0.335, "guardring: pitch = 0.335 um is below 0.34 um"),
])
def test_guardring_below_the_minimum(kit, name, value, text):
    params = dict(kind="n", box=(0.0, 0.0, 2.0, 2.0), width=0.29, pitch=0.34) | {name: value}
    with pytest.raises(SizeError, match=text):
        guardring(kit, **params)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_cells_lay_out(kit, name):
    layout = CELLS[name](kit)
    assert layout.area() > 0
    assert layout.labels and all(label.layer == "metal1" for label in layout.labels)


def test_sa_mirror_ports_are_labelled(kit):
    layout = CELLS["sa_mirror"](kit)
    assert sorted(label.text for label in layout.labels) == sorted(["BL", "BLB", "SAE", "DATA", "DATAB", "VDD", "VSS"])


def test_sa_latch_ports_are_labelled(kit):
    layout = CELLS["sa_latch"](kit)
    assert sorted(label.text for label in layout.labels) == sorted(["BL", "BLB", "SAE", "PRE_N", "DOUT", "DOUTB", "VDD", "VSS"])
    assert all(label.layer == "metal1" for label in layout.labels)
