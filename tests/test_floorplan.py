import pytest

from farsen.blocks.cells import sa_latch
from farsen.blocks.floorplan import Placed, assign_tracks, columns
from farsen.primitives.mos import Pin, rules

PAIRS = {"lat": "latb", "latb": "lat", "di": "dib", "dib": "di"}


def placed_with(pins):
    placed = Placed()
    placed.pins["up"] = [Pin(net, x, "strip", 0.0) for net, x in pins]
    return placed


def test_devices_of_sa_latch_are_mirror_symmetric(kit):
    layout = sa_latch(kit)
    body = {(r.layer, r.x0, r.y0, r.x1, r.y1) for r in layout.rects if r.layer in ("ndiff", "pdiff", "poly")}
    mirrored = {(layer, round(-x1, 4), y0, round(-x0, 4), y1) for layer, x0, y0, x1, y1 in body}
    assert {(l, round(a, 4), b, round(c, 4), d) for l, a, b, c, d in body} == mirrored


def test_pair_on_opposite_halves_shares_a_level(kit):
    placed = placed_with([("di", -2.0), ("di", -1.0), ("dib", 1.0), ("dib", 2.0), ("tail", 0.0)])
    assign_tracks(kit, rules(kit), placed, {}, 0.3, PAIRS, 0)
    levels = placed.levels["up"]
    assert levels["di"][0] == levels["dib"][0]
    assert levels["di"][1:] == (-levels["dib"][2], -levels["dib"][1])


@pytest.mark.parametrize("turn, inner", [(0, "lat"), (1, "latb")])
def test_overlapping_pair_takes_equal_spans_on_neighbouring_levels(kit, turn, inner):
    placed = placed_with([("lat", -2.0), ("lat", 1.0), ("latb", 2.0), ("latb", -1.0)])
    assign_tracks(kit, rules(kit), placed, {}, 0.3, PAIRS, turn)
    levels = placed.levels["up"]
    assert levels["lat"][1:] == levels["latb"][1:]
    assert {levels["lat"][0], levels["latb"][0]} == {0, 1}
    assert levels[inner][0] == 0


def test_left_edge_packs_disjoint_nets_on_one_level(kit):
    placed = placed_with([("a", -3.0), ("a", -2.0), ("b", 2.0), ("b", 3.0), ("c", -2.5), ("c", 2.5)])
    assign_tracks(kit, rules(kit), placed, {}, 0.3, {}, 0)
    levels = placed.levels["up"]
    assert levels["a"][0] == levels["b"][0] != levels["c"][0]


def test_pair_columns_lie_at_mirror_slots(kit):
    upper, lower = placed_with([("lat", -1.5), ("latb", 1.5)]), placed_with([("lat", 1.0), ("latb", -1.0)])
    chosen = columns(kit, rules(kit), [upper, lower], PAIRS, -4.0, 4.0)
    assert chosen["lat"] == [-x for x in chosen["latb"]] != [0.0]


def test_unpaired_nets_take_the_middle_or_two_mirror_slots(kit):
    placed = placed_with([("a", -1.0), ("a", 1.0), ("b", -1.0), ("b", 1.0)])
    other = placed_with([("a", 0.0), ("b", 0.0)])
    chosen = columns(kit, rules(kit), [placed, other], {}, -4.0, 4.0)
    slots = sorted([chosen["a"], chosen["b"]], key=len)
    assert slots[0] == [0.0]
    assert len(slots[1]) == 2 and slots[1][0] == -slots[1][1]


def test_crossed_halves_of_q_and_qb_are_joined_by_mirror_links(kit):
    layout = sa_latch(kit)
    widest = max(r.width for r in layout.rects if r.layer == "metal1")
    rails = sorted((r for r in layout.rects if r.layer == "metal1" and r.width == widest), key=lambda r: r.y0)
    shields = rails[1:-1]
    assert len(shields) == 2
    between = [r for r in layout.rects if r.layer == "metal1" and shields[0].y1 < r.y0 and r.y1 < shields[1].y0]
    assert len(between) == 2
    low, high = sorted(between, key=lambda r: r.y0)
    assert (round(low.x0, 4), round(low.x1, 4)) == (round(-high.x1, 4), round(-high.x0, 4))
    assert low.y0 - shields[0].y1 == pytest.approx(shields[1].y0 - high.y1)


def test_links_need_an_nmos_region_below_a_pmos_region(kit):
    from farsen.blocks.floorplan import Region, Row, build
    from farsen.primitives.mos import mos_row
    from farsen.primitives import SizeError
    row = Row([mos_row(kit, type="p", w=0.42, l=0.15, fingers=2, d="A", g="G", s="VDD")])
    with pytest.raises(SizeError, match="links need an NMOS region below a PMOS region"):
        build(kit, "nolinks", [Region("p", [row])], ["A"], pairs={"A": "B"}, links=[("A", "B")])


def test_links_need_a_vss_column_for_the_upper_shield(kit):
    from farsen.blocks.floorplan import Region, Row, build
    from farsen.primitives import SizeError
    from farsen.primitives.mos import mirrored, mos_row

    def side(kind, supply):
        a = mos_row(kit, type=kind, w=0.42, l=0.15, fingers=2, d="A", g="GA", s=supply)
        b = mos_row(kit, type=kind, w=0.42, l=0.15, fingers=2, d="B", g="GB", s=supply)
        return Row([a, mirrored(b)])

    # each region's one row faces its ring with its supply strips, so VSS needs no column
    regions = [Region("n", [side("n", "VSS")]), Region("p", [side("p", "VDD")])]
    with pytest.raises(SizeError, match="VSS has none"):
        build(kit, "nocolumn", regions, ["A", "B"], pairs={"A": "B", "GA": "GB"}, links=[("A", "GA")])


def test_a_fixed_slot_is_kept_and_a_slot_off_the_grid_is_refused(kit):
    from farsen.primitives import SizeError
    upper, lower = placed_with([("lat", -1.5), ("latb", 1.5)]), placed_with([("lat", 1.0), ("latb", -1.0)])
    r = rules(kit)
    pitch = kit.snap(r["track"] + r["metal2_space"] + kit.margin("column_slack"))
    fixed = {"lat": [kit.snap(-3 * pitch)], "latb": [kit.snap(3 * pitch)]}
    assert columns(kit, r, [upper, lower], PAIRS, -4.0, 4.0, fixed=fixed)["lat"] == fixed["lat"]
    with pytest.raises(SizeError, match="no free slot"):
        columns(kit, r, [upper, lower], PAIRS, -4.0, 4.0, fixed={"lat": [kit.snap(pitch / 2)]})


def test_a_net_run_through_gets_a_column_from_one_row_side(kit):
    placed = placed_with([("line", -1.5), ("line_bar", 1.5)])
    chosen = columns(kit, rules(kit), [placed], {"line": "line_bar", "line_bar": "line"}, -4.0, 4.0,
                     through=("line", "line_bar"))
    assert chosen["line"] == [-x for x in chosen["line_bar"]]
    assert columns(kit, rules(kit), [placed], {}, -4.0, 4.0) == {}


def test_columns_run_through_reach_the_cell_edges(kit):
    from farsen.blocks.cells import bitcell
    layout = bitcell(kit)
    x0, y0, x1, y1 = layout.bbox()
    for net in ("BL", "BLB", "VDD", "VSS"):
        for x in layout.columns[net]:
            lines = [r for r in layout.rects if r.layer == "metal2" and r.x0 < x < r.x1]
            assert [(r.y0, r.y1) for r in lines] == [(y0, y1)], net


def test_a_column_run_through_with_no_track_of_its_net_is_refused(kit):
    from farsen.blocks.floorplan import Region, Row, build
    from farsen.primitives import SizeError
    from farsen.primitives.mos import mos_row
    row = Row([mos_row(kit, type="p", w=0.42, l=0.15, fingers=2, d="A", g="G", s="VDD")])
    with pytest.raises(SizeError, match="meets no track of its net"):
        build(kit, "nothrough", [Region("p", [row])], ["A", "VDD"], through=("VSS",))
