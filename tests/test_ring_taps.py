import os

import pytest

from conftest import patched_copy, run_module
from farsen import design
from farsen.blocks.cells import CELLS
from farsen.geometry import Layout, Rect
from farsen.kits import load_kit
from farsen.primitives.guardring import guardring
from farsen.primitives.mos import rules
from farsen.ring_taps import RingError, check, main, rings

KITS = ("sky130", "sg13g2")
# rings of each cell, one a region
RINGS = {"prim_diffpair": 1, "prim_xcpair": 1, "prim_precharge": 1, "prim_mirror": 1, "sa_latch": 2, "sa_mirror": 2,
         "bitcell": 2, "column16": 3}


@pytest.fixture(params=KITS)
def any_kit(request):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    return load_kit(request.param)


def ring(kit, kind="p", box=(0.0, 0.0, 3.0, 2.0)):
    r = rules(kit)
    width = kit.snap(r["cut0_size"] + 2 * r["diff_cut0_enc_end"])
    pitch = kit.snap(r["cut0_size"] + r["cut0_space"])
    rects, _ = guardring(kit, kind=kind, box=box, width=width, pitch=pitch)
    return rects


def layout_of(rects):
    layout = Layout("ring")
    layout.rects.extend(rects)
    return layout


def on_side(kit, rects, name):
    """The contacts whose centres lie on one side of the ring, clear of its corners."""
    (found,) = rings(kit, rects)
    x0, y0, x1, y1 = found.outer
    w = found.width
    inside = {"bottom": lambda x, y: y < y0 + w and x0 + w < x < x1 - w,
              "top": lambda x, y: y > y1 - w and x0 + w < x < x1 - w,
              "left": lambda x, y: x < x0 + w and y0 + w < y < y1 - w,
              "right": lambda x, y: x > x1 - w and y0 + w < y < y1 - w}
    return [r for r in rects if r.layer.startswith("cut0:") and inside[name]((r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2)]


def without(rects, dropped):
    return [r for r in rects if r not in dropped]


def test_a_full_ring_has_every_side_full(any_kit):
    found, = check(any_kit, layout_of(ring(any_kit)))
    assert [s.name for s in found.sides] == ["bottom", "top", "left", "right"]
    assert all(len(s.contacts) == s.allowed > 1 for s in found.sides)


def test_an_n_ring_is_found_on_its_own_tap(any_kit):
    found, = check(any_kit, layout_of(ring(any_kit, kind="n")))
    assert found.tap == "ntap"


def test_the_allowed_count_follows_the_run_and_the_pitch(kit):
    # a run of 3.0 um holds 8 contacts of 0.17 um kept 0.12 um from each end (licon.7) at 0.34 um,
    # and a run of 2.0 um holds 5
    found, = rings(kit, ring(kit))
    assert found.side("bottom").allowed == 8
    assert found.side("left").allowed == 5


@pytest.mark.parametrize("name", ["bottom", "top", "left", "right"])
def test_a_side_stripped_of_contacts_fails(any_kit, name):
    rects = ring(any_kit)
    with pytest.raises(RingError, match=f"0 contacts on its {name} side"):
        check(any_kit, layout_of(without(rects, on_side(any_kit, rects, name))))


@pytest.mark.parametrize("short, full", [("left", "right"), ("right", "left")])
def test_a_side_one_contact_short_fails_in_either_order(any_kit, short, full):
    rects = ring(any_kit)
    dropped = on_side(any_kit, rects, short)[-1:]
    with pytest.raises(RingError) as caught:
        check(any_kit, layout_of(without(rects, dropped)))
    assert f"on its {short} side" in str(caught.value)
    assert f"on its {full} side" not in str(caught.value)


def test_a_ring_with_no_contacts_fails(any_kit):
    rects = [r for r in ring(any_kit) if not r.layer.startswith("cut0:")]
    with pytest.raises(RingError) as caught:
        check(any_kit, layout_of(rects))
    assert all(f"0 contacts on its {name} side" in str(caught.value) for name in ("bottom", "top", "left", "right"))


def test_a_gap_of_the_pitch_passes_and_one_grid_step_more_fails(any_kit):
    rects = ring(any_kit)
    last = on_side(any_kit, rects, "bottom")[-1]
    step = any_kit.grid
    moved = [r.moved(step, 0) if r == last else r for r in rects]
    with pytest.raises(RingError, match="on its bottom side"):
        check(any_kit, layout_of(moved))


def test_a_contact_on_a_corner_counts_for_no_side(any_kit):
    rects = ring(any_kit)
    found, = rings(any_kit, rects)
    x0, y0 = found.outer[0], found.outer[1]
    w = found.width
    cut = any_kit.rule("cut0_size")
    corner = Rect(rects[-1].layer, x0 + (w - cut) / 2, y0 + (w - cut) / 2, x0 + (w + cut) / 2, y0 + (w + cut) / 2)
    dropped = on_side(any_kit, rects, "left")[:1]
    with pytest.raises(RingError, match="on its left side"):
        check(any_kit, layout_of(without(rects, dropped) + [corner]))


def test_an_open_ring_fails(any_kit):
    rects = ring(any_kit)
    taps = [r for r in rects if r.layer == "ptap"]
    right = max(taps, key=lambda r: (r.x0, r.height))
    with pytest.raises(RingError, match="not closed|no ring"):
        check(any_kit, layout_of(without(rects, [right])))


def test_tap_inside_a_ring_fails(any_kit):
    rects = ring(any_kit) + [Rect("ptap", 1.0, 1.0, 1.5, 1.5)]
    with pytest.raises(RingError, match="no ring|not closed"):
        check(any_kit, layout_of(rects))


def test_a_lone_tap_strip_is_no_ring(any_kit):
    with pytest.raises(RingError, match="enclose nothing"):
        check(any_kit, layout_of([Rect("ptap", 0.0, 0.0, 3.0, 0.3)]))


def test_a_layout_with_no_tap_has_no_ring(any_kit):
    assert check(any_kit, layout_of([Rect("ndiff", 0.0, 0.0, 1.0, 1.0)])) == []


@pytest.mark.parametrize("kit_name, name", [(kit, name) for kit in KITS for name in design.sized(kit, sorted(CELLS))])
def test_every_ring_of_every_cell_is_full(kit_name, name):
    kit = load_kit(kit_name)
    found = check(kit, CELLS[name](kit))
    assert len(found) == RINGS[name]


def test_each_kit_draws_the_first_release_cells_it_has_sizes_for():
    assert design.sized("sky130", sorted(CELLS)) == sorted(CELLS)
    assert set(design.sized("sg13g2", sorted(CELLS))) == {"prim_diffpair", "prim_xcpair", "prim_precharge", "sa_latch"}


def test_the_right_side_left_bare_is_caught(tmp_path):
    copy = patched_copy(tmp_path, "ring_taps_right_side.patch", ["farsen", "designs"])
    for kit in KITS:
        done = run_module(copy, "farsen.ring_taps", kit, "all")
        assert done.returncode == 1, done.stdout + done.stderr
        assert "on its right side" in done.stderr
        assert "on its left side" not in done.stderr


def test_command_line_on_the_project(capsys):
    assert main(["sky130", "all"]) == 0
    assert "sa_latch: ntap ring at" in capsys.readouterr().out


@pytest.mark.parametrize("args, text", [(["sky130", "nocell"], "unknown cell nocell"), (["nokit", "all"], "unknown kit 'nokit'")])
def test_command_line_with_a_wrong_name_fails(capsys, args, text):
    assert main(args) == 1
    assert text in capsys.readouterr().err
