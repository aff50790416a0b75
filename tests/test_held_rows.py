import shutil

import pytest

from conftest import ROOT, write
from farsen import held_rows
from farsen.held_rows import HeldError, check, held, measured


def project_copy(tmp_path, own=""):
    """signoff/ of the project, with more project rows appended to signoff/sky130.toml."""
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    path = tmp_path / "signoff" / "sky130.toml"
    path.write_text(path.read_text() + own)
    return tmp_path


def test_every_measured_pending_figure_is_held():
    assert check((ROOT / "signoff" / "pending").read_text())


def test_command_line_on_the_project(capsys):
    assert held_rows.main([]) == 0
    assert "sky130:spec:energy: 223.7 fJ at ff_cold" in capsys.readouterr().out


def test_command_line_without_a_pending_list_fails(tmp_path, capsys):
    assert held_rows.main(["--pending", str(tmp_path / "pending")]) == 1
    assert "No such file" in capsys.readouterr().err


def test_the_sky130_energy_is_held_at_three_corners():
    text = (ROOT / "signoff" / "pending").read_text()
    assert measured(text)[("sky130", "energy")] == [(223.7, "fJ", "ff_cold"), (181.9, "fJ", "tt"), (145.6, "fJ", "ss_hot")]
    assert held("sky130", "energy", 223.7, "fJ", "ff_cold")["max"] == 225.9


def test_a_measured_row_without_a_figure_fails():
    with pytest.raises(HeldError, match="says measured and gives no figure"):
        check("sky130:spec:energy   measured too high at every corner\n")


def test_a_held_row_more_than_one_percent_over_fails():
    # 225.9 fJ is within 1 % of 223.7 fJ, and not within 1 % of 223.6 fJ
    held("sky130", "energy", 223.7, "fJ", "ff_cold")
    with pytest.raises(HeldError, match="more than 1 % over"):
        held("sky130", "energy", 223.6, "fJ", "ff_cold")


def test_a_figure_with_no_held_row_fails():
    with pytest.raises(HeldError, match="0 project rows hold energy.e_sense_fj at nocorner by a max"):
        held("sky130", "energy", 100.0, "fJ", "nocorner")


def test_a_held_row_in_another_unit_fails():
    with pytest.raises(HeldError, match="in fJ, and the pending row in pJ"):
        held("sky130", "energy", 0.2237, "pJ", "ff_cold")


def test_a_pending_row_that_names_no_binding_row_fails():
    with pytest.raises(HeldError, match="names nothing_here, which is no binding row"):
        check("sky130:spec:nothing_here   measured 1.0 fJ at tt\n")


def test_a_two_sided_row_fails():
    with pytest.raises(HeldError, match="bounded on both sides"):
        check("sky130:spec:offset_3sigma   measured 30.0 mV at tt\n")


# ripple_depth has a least value, so its held row is a min no more than 1 % under the figure
MIN_ROW = '''
[[spec]]
name = "ripple_depth_held_tt"
cell = "sa_latch"
figure = "ripple.ripple_pct"
min = {least}
unit = "%"
corners = ["tt"]
reason = "a case of the tests"
'''


def test_a_row_with_a_least_value_is_held_by_a_min(tmp_path):
    # 8.91 % is within 1 % under 9.0 %, and 8.90 % is not
    text = "sky130:spec:ripple_depth   measured 9.0 % at tt\n"
    assert check(text, project_copy(tmp_path, MIN_ROW.format(least=8.91)))
    with pytest.raises(HeldError, match="more than 1 % under the recorded 9.0 %"):
        check(text, project_copy(tmp_path / "low", MIN_ROW.format(least=8.90)))


def test_a_row_with_a_least_value_is_not_held_by_a_max(tmp_path):
    own = MIN_ROW.format(least=8.91).replace("min = 8.91", "max = 9.09")
    with pytest.raises(HeldError, match="0 project rows hold ripple.ripple_pct at tt by a min"):
        check("sky130:spec:ripple_depth   measured 9.0 % at tt\n", project_copy(tmp_path, own))


def test_a_figure_counts_whatever_the_first_word():
    text = ("sky130:spec:energy   at 223.7 fJ at ff_cold the row is missed\n"
            "sky130:spec:delay    no delay bench written yet\n")
    assert measured(text) == {("sky130", "energy"): [(223.7, "fJ", "ff_cold")]}


def test_only_the_first_clause_of_a_reason_is_read():
    text = ("sky130:spec:energy   measured 2.0 fJ at tt and 3.0 fJ at ss_hot; the best was 1.0 fJ at ff_cold\n"
            "sky130:spec:read_ok  no column bench yet; a split of 50 mV at tt is to be needed\n"
            "miss:something       measured 5.0 fJ at tt\n")
    assert measured(text) == {("sky130", "energy"): [(2.0, "fJ", "tt"), (3.0, "fJ", "ss_hot")]}


def test_unreadable_rows_fail(tmp_path):
    copy = project_copy(tmp_path)
    write(copy / "signoff", "[[spec\n", "sky130.toml")
    with pytest.raises(HeldError, match="cannot be read"):
        check("sky130:spec:energy   measured 223.7 fJ at ff_cold\n", copy)
