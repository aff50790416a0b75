import pytest

from farsen import design
from farsen.blocks.cells import CELLS
from farsen.blocks.floorplan import assign_tracks
from farsen.kits import load_kit
from farsen.primitives.mos import Island, Pin, draw_island, rules
from farsen.blocks.floorplan import Placed
from farsen.writers import klayout

db = pytest.importorskip("klayout.db")


@pytest.fixture
def sg13g2(tmp_path):
    return load_kit("sg13g2", pdk_root=str(tmp_path))


@pytest.mark.parametrize("cell", design.sized("sg13g2", sorted(CELLS)))
def test_every_cell_draws_with_whole_contacts(sg13g2, cell):
    regions, labels = klayout.shapes(sg13g2, CELLS[cell](sg13g2))
    sizes = {(box.width(), box.height()) for box in (p.bbox() for p in regions["Cont"].each())}
    assert sizes == {(160, 160)}
    assert all(p.is_box() for p in regions["Cont"].each())
    assert {"VDD", "VSS"} & {text for text, *_ in labels}
    assert all(name == "Metal2" for _, name, _, _ in labels)


def test_sa_latch_labels_every_port(sg13g2):
    _, labels = klayout.shapes(sg13g2, CELLS["sa_latch"](sg13g2))
    assert sorted(text for text, *_ in labels) == sorted(["BL", "BLB", "SAE", "PRE_N", "DOUT", "DOUTB", "VDD", "VSS"])


def test_strip_local_holds_a_via1_at_the_middle_of_the_narrowest_device(sg13g2):
    # a 0.30 um device holds one contact row, and its strip reaches V1.c1 past a via at w / 2
    r = rules(sg13g2)
    drawn = draw_island(sg13g2, Island("n", 0.30, 0.13, ["a", "b"], ["g"]), 0.0)
    strips = [q for q in drawn.rects if q.layer == "local" and q.y1 > 0]
    for strip in strips:
        assert strip.width == pytest.approx(0.19 + 2 * 0.01)
        assert strip.y0 <= 0.15 - 0.095 - 0.05 + 1e-9 and strip.y1 >= 0.15 + 0.095 + 0.05 - 1e-9
        # and meets M1.d by reaching up
        assert strip.width * strip.height >= 0.09 - 1e-9
    assert r["land_half"] == pytest.approx(0.105) and r["land_end"] == pytest.approx(0.145)


def test_gate_pad_meets_the_metal1_area_away_from_the_device(sg13g2):
    drawn = draw_island(sg13g2, Island("p", 0.30, 0.13, ["a", "b"], ["g"]), 0.0)
    strips = [q for q in drawn.rects if q.layer == "local" and q.y1 > 0]
    pad, = [q for q in drawn.rects if q.layer == "local" and q.y1 < 0]
    assert pad.width * pad.height >= 0.09 - 1e-9
    # M1.b from the lowest strip local
    assert min(s.y0 for s in strips) - pad.y1 >= 0.18 - 1e-9


def test_short_track_meets_the_metal2_area(sg13g2):
    r = rules(sg13g2)
    placed = Placed()
    placed.pins["up"] = [Pin("a", 0.0, "strip", 0.0)]
    assign_tracks(sg13g2, r, placed, {}, 0.3, {}, 0)
    level, x0, x1 = placed.levels["up"]["a"]
    assert (x1 - x0) * r["track"] >= 0.144 - 1e-9


def test_sky130_short_track_keeps_its_via_pads(tmp_path):
    kit = load_kit("sky130", pdk_root=str(tmp_path))
    r = rules(kit)
    placed = Placed()
    placed.pins["up"] = [Pin("a", 0.0, "strip", 0.0)]
    assign_tracks(kit, r, placed, {}, 0.3, {}, 0)
    _, x0, x1 = placed.levels["up"]["a"]
    # via pad (0.075 + 0.085) and track end (0.02) each side, longer than m1.6 needs
    assert x1 - x0 == pytest.approx(2 * (0.16 + 0.02))
