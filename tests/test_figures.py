import math

import pytest

from farsen.analysis.figures import FigureError, compare, logged_value, one_value


@pytest.mark.parametrize("estimate, simulated", [
    (0.67, 1.0), (0.671, 1.0), (1.499, 1.0), (1.5, 1.0), (1.0, 0.668), (1.0, 1.49),
])
def test_compare_inside_the_band(estimate, simulated):
    assert compare("figure", estimate, simulated) == pytest.approx(estimate / simulated)


@pytest.mark.parametrize("estimate, simulated", [
    (0.669, 1.0), (1.501, 1.0), (1.0, 0.666), (1.0, 1.495), (0.5, 1.0), (2.0, 1.0),
])
def test_compare_outside_the_band(estimate, simulated):
    with pytest.raises(FigureError, match="outside 0.67 to 1.5"):
        compare("figure", estimate, simulated)


def test_compare_swapped_sign():
    with pytest.raises(FigureError, match="outside"):
        compare("fault offset", 100.0, -100.0)


@pytest.mark.parametrize("simulated", [0.0, math.nan, math.inf])
def test_compare_without_a_simulated_figure(simulated):
    with pytest.raises(FigureError, match="no ratio"):
        compare("figure", 1.0, simulated)


def test_one_value():
    assert one_value("trial 0\ndelay_ratio = 1.078\n", "delay_ratio", "run") == pytest.approx(1.078)


@pytest.mark.parametrize("text, message", [
    ("", "0 lines of t_sense_ps"),
    ("t_sense_ps = 1\nt_sense_ps = 2\n", "2 lines of t_sense_ps"),
    ("t_sense_ps = lots\n", "t_sense_ps = lots is not a number"),
    ("t_sense_ps = nan\n", "t_sense_ps = nan is not a number"),
])
def test_one_value_garbled(text, message):
    with pytest.raises(FigureError, match=message):
        one_value(text, "t_sense_ps", "run")


def test_logged_value(tmp_path):
    (tmp_path / "run.log").write_text("e_sense_fj = 181.9\n")
    assert logged_value(tmp_path / "run.log", "e_sense_fj") == pytest.approx(181.9)
    with pytest.raises(FigureError, match="no such file"):
        logged_value(tmp_path / "missing.log", "e_sense_fj")
