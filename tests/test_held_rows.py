import re
import tomllib

import pytest

from conftest import ROOT

KITS = ("sky130", "sg13g2")
# a held row may stand this part above the best recorded figure
TOLERANCE = 0.01
FIGURE = re.compile(r"(\d+(?:\.\d+)?) (\S+) at (\w+)")


def measured(text):
    """Rows of a pending list that give a measured figure, as {(kit, row): [(value, unit, corner)]},
    read from the reason's first clause, 'measured 223.7 fJ at ff_cold, 181.9 fJ at tt ...'."""
    found = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        parts = key.split(":")
        reason = reason.strip()
        if len(parts) != 3 or parts[1] != "spec" or not reason.startswith("measured "):
            continue
        clause = reason.split(";")[0]
        found[(parts[0], parts[2])] = [(float(value), unit, corner) for value, unit, corner in FIGURE.findall(clause)]
    return found


def rows(kit):
    own = tomllib.loads((ROOT / "signoff" / f"{kit}.toml").read_text()).get("spec", [])
    limits = tomllib.loads((ROOT / "signoff" / f"{kit}.limits.toml").read_text())
    return own, {row["name"]: row for row in limits["spec"]}


def held(kit, row, value, unit, corner):
    """The project row that holds a pending row's figure at one corner, or an error saying what is wrong."""
    own, binding = rows(kit)
    figure = binding[row]["figure"]
    matches = [r for r in own if r["figure"] == figure and r.get("corners") == [corner] and "max" in r]
    if len(matches) != 1:
        raise AssertionError(f"{kit}: {len(matches)} project rows hold {figure} at {corner}, not one")
    (match,) = matches
    if match.get("unit") != unit:
        raise AssertionError(f"{kit}: {match['name']} is in {match.get('unit')}, and the pending row in {unit}")
    if match["max"] > value * (1 + TOLERANCE) + 1e-9:
        raise AssertionError(f"{kit}: {match['name']} allows {match['max']} {unit}, more than 1 % over the "
                             f"recorded {value} {unit}")
    return match


def check(text):
    found = measured(text)
    for (kit, row), figures in found.items():
        if not figures:
            raise AssertionError(f"{kit}:spec:{row} says measured and gives no figure")
        for value, unit, corner in figures:
            held(kit, row, value, unit, corner)
    return found


def test_every_measured_pending_figure_is_held():
    assert check((ROOT / "signoff" / "pending").read_text())


def test_a_measured_row_without_a_figure_fails():
    with pytest.raises(AssertionError, match="says measured and gives no figure"):
        check("sky130:spec:energy   measured too high at every corner\n")


def test_the_sky130_energy_is_held_at_three_corners():
    text = (ROOT / "signoff" / "pending").read_text()
    assert measured(text)[("sky130", "energy")] == [(223.7, "fJ", "ff_cold"), (181.9, "fJ", "tt"), (145.6, "fJ", "ss_hot")]
    assert held("sky130", "energy", 223.7, "fJ", "ff_cold")["max"] == 225.9


def test_a_held_row_more_than_one_percent_over_fails():
    # 225.9 fJ is within 1 % of 223.7 fJ, and not within 1 % of 223.6 fJ
    with pytest.raises(AssertionError, match="more than 1 % over"):
        held("sky130", "energy", 223.6, "fJ", "ff_cold")


def test_a_figure_with_no_held_row_fails():
    with pytest.raises(AssertionError, match="0 project rows hold energy.e_sense_fj at nocorner"):
        held("sky130", "energy", 100.0, "fJ", "nocorner")


def test_a_held_row_in_another_unit_fails():
    with pytest.raises(AssertionError, match="in fJ, and the pending row in pJ"):
        held("sky130", "energy", 0.2237, "pJ", "ff_cold")


def test_only_the_first_clause_of_a_reason_is_read():
    text = ("sky130:spec:energy   measured 2.0 fJ at tt and 3.0 fJ at ss_hot; the best was 1.0 fJ at ff_cold\n"
            "sky130:spec:delay    no delay bench written yet\n"
            "miss:something       measured 5.0 fJ at tt\n")
    assert measured(text) == {("sky130", "energy"): [(2.0, "fJ", "tt"), (3.0, "fJ", "ss_hot")]}
