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
