import re

import pytest

from conftest import ROOT, patched_copy, run_module, write
from farsen.analysis import bench_load
from farsen.analysis.bench_load import LoadError, check, read_statement
from farsen.analysis.netlist import NetlistError

KITS = ("sky130", "sg13g2")
# the sizes of the load inverters that "Sizing of sa_latch on SKY130" and "Sizing of sa_latch on
# SG13G2" state, n and p width and length in um
STATED = {"sky130": (0.42, 0.84, 0.15), "sg13g2": (0.30, 0.60, 0.13)}


def helpers(kit="sky130"):
    return ROOT / "benches" / kit / "helpers.sp"


def statement(kit="sky130"):
    return read_statement(bench_load.statement_path(kit))


def load_text(kit="sky130"):
    text = helpers(kit).read_text()
    return text[text.index(".subckt fo4_load"):]


def inverter(text, index):
    return "\n".join(line for line in text.splitlines() if line.startswith(f"Xload{index}_"))


def with_load(tmp_path, text):
    return write(tmp_path, text, "helpers.sp")


@pytest.mark.parametrize("kit", KITS)
def test_project_load_is_four_inverters_of_the_stated_size(kit):
    stated = statement(kit)
    assert (stated.wn, stated.wp, stated.l) == STATED[kit]
    assert check(helpers(kit), stated) == ["out1", "out2", "out3", "out4"]


@pytest.mark.parametrize("kit", KITS)
def test_command_line_on_the_project(kit, capsys):
    assert bench_load.main([kit]) == 0
    assert "fo4_load holds 4 inverters" in capsys.readouterr().out


@pytest.mark.parametrize("count", [3, 5])
def test_a_wrong_count_fails_either_way(tmp_path, count):
    text = load_text()
    if count == 3:
        text = text.replace(inverter(text, 4) + "\n", "")
    else:
        text = text.replace(".ends fo4_load", inverter(text, 4).replace("Xload4", "Xload5").replace("out4", "out5")
                            + "\n.ends fo4_load")
    with pytest.raises(LoadError, match=f"has {count} inverters, where a fan-out of four has 4"):
        check(with_load(tmp_path, text), statement())


@pytest.mark.parametrize("old, new, found", [
    ("Xload2_n out2 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42", "Xload2_n out2 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.64",
     "Xload2_n is 0.64/0.15 um, not 0.42/0.15 um"),
    ("Xload3_p out3 IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84", "Xload3_p out3 IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.83",
     "Xload3_p is 0.83/0.15 um, not 0.84/0.15 um"),
    ("Xload1_n out1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "Xload1_n out1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.16",
     "Xload1_n is 0.42/0.16 um"),
    ("Xload4_n out4 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "Xload4_n out4 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2",
     "Xload4_n has m=2"),
    ("Xload1_n out1 IN", "Xload1_n out1 OTHER", "Xload1_n has its gate on other"),
    ("Xload2_p out2 IN VDDL VDDL", "Xload2_p out2 IN VDDL VSS", "Xload2_p has its source on vddl and its body on vss"),
    ("Xload3_n out3 IN", "Xload3_n out2 IN", "the output out2 has 3 devices"),
])
def test_a_changed_inverter_fails(tmp_path, old, new, found):
    text = load_text()
    assert old in text
    with pytest.raises(LoadError, match=re.escape(found)):
        check(with_load(tmp_path, text.replace(old, new, 1)), statement())


def test_swapped_widths_fail(tmp_path):
    text = load_text().replace("nfet_01v8 w=0.42", "nfet_01v8 w=X").replace("pfet_01v8 w=0.84", "pfet_01v8 w=0.42").replace(
        "nfet_01v8 w=X", "nfet_01v8 w=0.84")
    with pytest.raises(LoadError, match=re.escape("is 0.84/0.15 um, not 0.42/0.15 um")):
        check(with_load(tmp_path, text), statement())


def test_the_other_kit_statement_fails():
    with pytest.raises(LoadError, match="not a sg13_lv_nmos"):
        check(helpers("sky130"), statement("sg13g2"))


def test_helpers_without_the_load_fail(tmp_path):
    with pytest.raises(LoadError, match="has no .subckt fo4_load"):
        check(with_load(tmp_path, helpers().read_text().replace("fo4_load", "other_load")), statement())


def test_missing_helpers_fail(tmp_path):
    with pytest.raises(NetlistError, match="no such file"):
        check(tmp_path / "helpers.sp", statement())


@pytest.mark.parametrize("text, found", [
    ('kit = "sky130"\nwn = 0.42\nwp = 0.84\n', "has no l"),
    ('kit = "sky130"\nwn = 0.42\nwp = "wide"\nl = 0.15\n', "wp = 'wide' is not a size"),
    ('kit = "sky130"\nwn = 0.0\nwp = 0.84\nl = 0.15\n', "wn = 0.0 is not a size"),
    ('kit = "sky130"\nwn = 0.42\nwp = 0.84\nl = 0.15\ncount = 3\n', "unknown key count"),
    ('kit = "nokit"\nwn = 0.42\nwp = 0.84\nl = 0.15\n', "unknown kit 'nokit'"),
    ('kit = "sky130"\nwn = 0.42\nwp = 0.84\nl = \n', "cannot be read"),
])
def test_a_garbled_statement_fails(tmp_path, text, found):
    with pytest.raises(LoadError, match=re.escape(found)):
        read_statement(write(tmp_path, text, "load.toml"))


def test_a_missing_statement_fails(tmp_path):
    with pytest.raises(LoadError, match="no such file"):
        read_statement(tmp_path / "load.toml")


def test_a_statement_of_another_kit_fails_on_the_command_line(tmp_path, capsys):
    assert bench_load.main(["sky130", "--statement", str(bench_load.statement_path("sg13g2"))]) == 1
    assert "states the load of sg13g2, not of sky130" in capsys.readouterr().err


def test_three_inverters_in_the_benches_are_caught(tmp_path):
    copy = patched_copy(tmp_path, "load_three_inverters.patch", ["farsen", "benches"])
    done = run_module(copy, "farsen.analysis.bench_load", "sky130")
    assert done.returncode == 1, done.stdout + done.stderr
    assert "has 3 inverters, where a fan-out of four has 4" in done.stderr
    assert run_module(copy, "farsen.analysis.bench_load", "sg13g2").returncode == 0
