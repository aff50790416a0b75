import pytest

from conftest import case_layout
from farsen.geometry import Layout
from farsen.writers import magic


def test_tcl_paints_cuts_last(kit):
    script = magic.tcl(kit, case_layout("small_shapes"), "small_shapes.gds")
    paints = [line.split()[1] for line in script.splitlines() if line.startswith("paint ")]
    assert paints[-3:] == ["ndiffc", "ndiffc", "viali"]
    assert paints.index("ndiffusion") < paints.index("poly") < paints.index("locali") < paints.index("metal1")
    assert "label D c metal1" in script


def test_via_is_grown_to_its_drawn_size(kit):
    layout = Layout("via")
    layout.add("cut2", 0.0, 0.0, 0.15, 0.15)
    script = magic.tcl(kit, layout, "via.gds")
    assert "box values -0.055um -0.055um 0.205um 0.205um" in script


def test_unknown_layer_is_refused(kit):
    layout = Layout("bad")
    layout.add("metal9", 0.0, 0.0, 1.0, 1.0)
    with pytest.raises(magic.MagicError, match="metal9"):
        magic.tcl(kit, layout, "bad.gds")


def test_cut0_needs_the_layer_under_it(kit):
    layout = Layout("bad")
    layout.add("cut0", 0.0, 0.0, 0.17, 0.17)
    with pytest.raises(magic.MagicError, match="cut0:ndiff"):
        magic.tcl(kit, layout, "bad.gds")


def test_magic_writes_mag_and_gds(kit, tmp_path):
    gds = magic.write(kit, case_layout("small_shapes"), tmp_path)
    assert gds.stat().st_size > 0
    mag = (tmp_path / "small_shapes.mag").read_text()
    for kind in ("<< nmos >>", "<< ndiffc >>", "<< viali >>", "<< metal1 >>"):
        assert kind in mag
    assert "rlabel metal1" in mag and " D\n" in mag
