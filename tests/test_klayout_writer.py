import pytest

from conftest import case_layout
from farsen.geometry import Layout
from farsen.kits import load_kit
from farsen.writers import klayout

db = pytest.importorskip("klayout.db")


@pytest.fixture
def sg13g2(tmp_path):
    return load_kit("sg13g2", pdk_root=str(tmp_path))


def boxes(region):
    return sorted((b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in region.each()))


def test_pdiff_is_activ_with_grown_psd_and_nwell(sg13g2):
    regions, _ = klayout.shapes(sg13g2, case_layout("small_shapes_sg13g2"))
    assert boxes(regions["Activ"]) == [(0, 0, 810, 300)]
    # pSD.i reaches 0.30 past the PFET gate, NW.c 0.31 past the P+ Activ
    assert boxes(regions["pSD"]) == [(-300, -300, 1110, 600)]
    assert boxes(regions["NWell"]) == [(-310, -310, 1120, 610)]
    assert "nSD" not in regions


def test_every_contact_is_a_whole_cont_square(sg13g2):
    regions, _ = klayout.shapes(sg13g2, case_layout("small_shapes_sg13g2"))
    assert boxes(regions["Cont"]) == [(110, 70, 270, 230), (580, 70, 740, 230)]
    assert boxes(regions["Via1"]) == [(565, 55, 755, 245)]
    assert boxes(regions["Metal2"]) == [(560, 50, 760, 800)]


def test_labels_lie_on_their_metals_text_layer(sg13g2, tmp_path):
    gds = klayout.write(sg13g2, case_layout("small_shapes_sg13g2"), tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert top.name == "small_shapes_sg13g2"
    texts = {}
    for info in layout.layer_infos():
        for shape in top.shapes(layout.layer(info)).each():
            if shape.is_text():
                texts[shape.text_string] = (info.layer, info.datatype, shape.text_pos.x, shape.text_pos.y)
    # Metal1 text is 8/25 and Metal2 text 10/25, at the label box's centre
    assert texts == {"S": (8, 25, 190, 150), "D": (10, 25, 660, 700)}
    layers = {(info.layer, info.datatype) for info in layout.layer_infos()}
    assert {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (14, 0), (31, 0)} <= layers
    assert (7, 0) not in layers


# two PMOS islands whose pSD lie 0.30 apart, just under pSD.b (0.31), and 0.32 apart, just past it
@pytest.mark.parametrize("second, expected", [
    (1.40, [(-300, -300, 2200, 600)]),
    (1.42, [(-300, -300, 800, 600), (1120, -300, 2220, 600)]),
])
def test_a_psd_gap_is_filled_only_under_its_spacing(sg13g2, second, expected):
    layout = Layout("gap")
    layout.add("pdiff", 0.0, 0.0, 0.5, 0.3)
    layout.add("pdiff", second, 0.0, second + 0.5, 0.3)
    regions, _ = klayout.shapes(sg13g2, layout)
    assert boxes(regions["pSD"]) == expected
    assert len(boxes(regions["Activ"])) == 2


def test_ptap_gets_the_substrate_tie_psd(sg13g2):
    layout = Layout("tie")
    layout.add("ptap", 0.0, 0.0, 0.3, 0.3)
    layout.add("ndiff", 0.6, 0.0, 1.0, 0.3)
    regions, _ = klayout.shapes(sg13g2, layout)
    assert boxes(regions["pSD"]) == [(-30, -30, 330, 330)]
    assert "NWell" not in regions


def test_unknown_layer_is_refused(sg13g2):
    layout = Layout("bad")
    layout.add("metal9", 0.0, 0.0, 1.0, 1.0)
    with pytest.raises(klayout.KlayoutError, match="metal9"):
        klayout.shapes(sg13g2, layout)


def test_cut0_needs_the_layer_under_it(sg13g2):
    layout = Layout("bad")
    layout.add("cut0", 0.0, 0.0, 0.16, 0.16)
    with pytest.raises(klayout.KlayoutError, match="cut0:ndiff"):
        klayout.shapes(sg13g2, layout)


def test_off_grid_shape_is_refused(sg13g2):
    layout = Layout("bad")
    layout.add("local", 0.0, 0.0, 0.1604, 0.3)
    with pytest.raises(klayout.KlayoutError, match="off the 0.001 um"):
        klayout.shapes(sg13g2, layout)


def test_label_on_a_layer_with_no_text_layer_is_refused(sg13g2):
    layout = Layout("bad")
    layout.add("poly", 0.0, 0.0, 0.13, 0.5)
    layout.label("G", "poly", 0.0, 0.0, 0.13, 0.5)
    with pytest.raises(klayout.KlayoutError, match="no text layer for GatPoly"):
        klayout.shapes(sg13g2, layout)


def test_kit_with_no_gds_numbers_is_refused(tmp_path):
    # the sky130 table maps to Magic types, which have no GDS numbers
    kit = load_kit("sky130", pdk_root=str(tmp_path))
    with pytest.raises(klayout.KlayoutError, match="kit sky130 has no (GDS|text) layer"):
        klayout.write(kit, case_layout("small_shapes"), tmp_path)
