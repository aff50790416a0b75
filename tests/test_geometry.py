import pytest

from farsen.geometry import Layout, Rect


def test_bbox_of_shapes():
    layout = Layout("top")
    layout.add("poly", 1.0, -0.5, 2.0, 3.0)
    layout.add("metal1", -1.0, 0.0, 0.5, 0.26)
    assert layout.bbox() == (-1.0, -0.5, 2.0, 3.0)
    assert layout.area() == pytest.approx(3.0 * 3.5)


def test_bbox_counts_moved_instances():
    inner = Layout("inner")
    inner.add("ndiff", 0.0, 0.0, 1.0, 0.42)
    top = Layout("top")
    top.add("metal1", 0.0, 0.0, 0.5, 0.5)
    top.place("x1", inner, dx=4.0, dy=-2.0)
    assert top.bbox() == (0.0, -2.0, 5.0, 0.5)


def test_labels_do_not_widen_bbox():
    layout = Layout("top")
    layout.add("metal1", 0.0, 0.0, 1.0, 1.0)
    layout.label("A", "metal1", 5.0, 5.0, 6.0, 6.0)
    assert layout.bbox() == (0.0, 0.0, 1.0, 1.0)


def test_empty_layout_has_no_bbox():
    with pytest.raises(ValueError, match="empty"):
        Layout("nothing").bbox()


def test_inverted_rect_is_refused():
    with pytest.raises(ValueError, match="empty rectangle"):
        Rect("poly", 1.0, 0.0, 0.5, 1.0)


def test_flipped_instance_is_mirrored_about_the_x_axis_before_the_move():
    inner = Layout("inner")
    inner.add("ndiff", 0.0, 1.0, 1.0, 3.0)
    top = Layout("top")
    top.place("x1", inner, dx=2.0, dy=10.0, flip=True)
    rects, _ = top.flat()
    assert [(r.x0, r.y0, r.x1, r.y1) for r in rects] == [(2.0, 7.0, 3.0, 9.0)]


def test_parts_list_the_own_shapes_and_each_placed_cell_once():
    inner, other = Layout("inner"), Layout("other")
    inner.add("ndiff", 0.0, 0.0, 1.0, 1.0)
    other.add("pdiff", 0.0, 0.0, 1.0, 1.0)
    top = Layout("top")
    top.add("metal2", 0.0, 0.0, 0.2, 5.0)
    for index in range(3):
        top.place(f"x{index}", inner, dy=2.0 * index, flip=bool(index % 2))
    top.place("y", other, dy=8.0)
    parts = top.parts()
    assert [part.name for part in parts] == ["top", "inner", "other"]
    assert [r.layer for r in parts[0].rects] == ["metal2"]
