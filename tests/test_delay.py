import math
import re
import shutil
from pathlib import Path

import pytest

from farsen.analysis import delay
from farsen.analysis.delay import (Capacitance, DelayError, OperatingPoint, capacitances, compare, coupling, deck,
                                   estimate, pair_devices, probe, read_header, read_input, read_netlist, read_point)
from farsen.analysis.energy import read_bench

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "sa_latch_extracted.spice"
HELPERS = CASES / "energy_helpers.sp"
RUN = CASES / "delay" / "run.sp"
# the operating points that ngspice printed for sa_latch_extracted.spice at tt and 1.8 V
OP = CASES / "delay" / "op_output.txt"

# sa_latch_extracted.spice worked by hand: Cw6 of 2 fF, the overlap of four nmos pair devices of
# 1.3 um at 2.463135e-10 F/m and of four pmos pair devices of 0.42 um at 6.448925e-11 F/m
HAND_COUPLING_FF = 2.0 + 1.2808302 + 0.1083419
# the totals of q and qb with every gate, and of DOUT with the bench's load, as test_energy.py has them
HAND_TOTAL_FF = {"q": 23.4509, "qb": 12.6786 + 10.8223}
HAND_DOUT_FF = 9.1933
# the estimate that the module prints for the case, from which the band's edges are taken
CASE_PS = 235.2


def write(tmp_path, text, name="sa_latch.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def added(tmp_path, line):
    text = NETLIST.read_text()
    return write(tmp_path, text.replace(".ends sa_latch", f"{line}\n.ends sa_latch", 1))


def case_capacitance(path=NETLIST):
    return capacitances(read_netlist(path), read_bench(HELPERS))


def point(**changes):
    values = dict(metastable=0.8, start={"q": 200e-6, "qb": 200e-6}, rise={"DOUT": 100e-6, "DOUTB": 100e-6},
                  gm={"q": 310e-6, "qb": 310e-6}, gds={"q": 10e-6, "qb": 10e-6})
    values.update(changes)
    return OperatingPoint(**values)


def hand_capacitance(**changes):
    values = dict(common={"q": 20e-15, "qb": 19e-15}, differential={"q": 30e-15, "qb": 29e-15},
                  output={"DOUT": 10e-15, "DOUTB": 9e-15})
    values.update(changes)
    return Capacitance(**values)


# 20 fF over 1.0 V at 200 uA, 30 fF over 300 uS times ln(0.9 / 0.1), and 10 fF over 0.9 V at 100 uA
def test_hand_case():
    result = estimate(hand_capacitance(), point(), 1.8, 0.1)
    assert result.fall.net == "q" and result.fall.time * 1e12 == pytest.approx(100.0)
    assert result.regeneration.net == "q" and result.regeneration.tau * 1e12 == pytest.approx(100.0)
    assert result.regeneration.time * 1e12 == pytest.approx(100.0 * math.log(9))
    assert result.output.net == "DOUT" and result.output.time * 1e12 == pytest.approx(90.0)
    assert result.other_output.time * 1e12 == pytest.approx(81.0)
    assert result.total * 1e12 == pytest.approx(219.7225, abs=1e-4)


def test_coupling_of_the_case():
    assert coupling(read_netlist(NETLIST)) * 1e15 == pytest.approx(HAND_COUPLING_FF, abs=1e-6)


def test_capacitances_of_the_case():
    found = case_capacitance()
    for node, total in HAND_TOTAL_FF.items():
        assert found.common[node] * 1e15 == pytest.approx(total - HAND_COUPLING_FF, abs=2e-4)
        assert found.differential[node] * 1e15 == pytest.approx(total + HAND_COUPLING_FF, abs=2e-4)
    assert found.output["DOUT"] * 1e15 == pytest.approx(HAND_DOUT_FF, abs=2e-4)


@pytest.mark.parametrize("larger", ["q", "qb"])
def test_larger_node_sets_the_fall_and_the_regeneration(tmp_path, larger):
    netlist = added(tmp_path, f"Cw90 {larger} VSS 2e-15")
    result = estimate(case_capacitance(netlist), read_point(OP, read_netlist(netlist)), 1.8, 0.1)
    assert result.fall.net == larger
    assert result.regeneration.net == larger


@pytest.mark.parametrize("weaker, other", [("q", "qb"), ("qb", "q")])
def test_weaker_node_sets_the_phases(weaker, other):
    result = estimate(hand_capacitance(common={"q": 20e-15, "qb": 20e-15}, differential={"q": 30e-15, "qb": 30e-15}),
                      point(start={weaker: 150e-6, other: 200e-6}, gm={weaker: 300e-6, other: 310e-6}), 1.8, 0.1)
    assert result.fall.net == weaker
    assert result.regeneration.net == weaker


@pytest.mark.parametrize("larger, other", [("DOUT", "DOUTB"), ("DOUTB", "DOUT")])
def test_larger_output_sets_the_sign(tmp_path, larger, other):
    netlist = added(tmp_path, f"Cw90 {larger} VSS 2e-15")
    result = estimate(case_capacitance(netlist), read_point(OP, read_netlist(netlist)), 1.8, 0.1)
    assert result.output.net == larger
    assert result.other_output.net == other
    assert result.output.time > result.other_output.time


@pytest.mark.parametrize("weaker, other", [("DOUT", "DOUTB"), ("DOUTB", "DOUT")])
def test_weaker_output_sets_the_sign(weaker, other):
    result = estimate(hand_capacitance(output={"DOUT": 10e-15, "DOUTB": 10e-15}),
                      point(rise={weaker: 90e-6, other: 100e-6}), 1.8, 0.1)
    assert result.output.net == weaker


@pytest.mark.parametrize("changes, message", [
    (dict(metastable=1.8), "is not below the supply"),
    (dict(start={"q": 0.0, "qb": 200e-6}), "start of the sense, q is driven by 0 uA"),
    (dict(rise={"DOUT": 100e-6, "DOUTB": -1e-6}), "end of regeneration, DOUTB is driven by -1 uA"),
    (dict(gm={"q": 310e-6, "qb": 10e-6}), "qb does not regenerate"),
])
def test_operating_point_that_gives_no_estimate(changes, message):
    with pytest.raises(DelayError, match=re.escape(message)):
        estimate(hand_capacitance(), point(**changes), 1.8, 0.1)


def test_input_at_the_swing():
    with pytest.raises(DelayError, match="is not below the swing"):
        estimate(hand_capacitance(), point(), 1.8, 0.9)


@pytest.mark.parametrize("ratio", [0.67, 1.0, 1.5, 0.671, 1.499])
def test_compare_inside_the_band(ratio):
    assert compare(100 * ratio, 100) == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [0.669, 1.501, 0.5, 2.0])
def test_compare_outside_the_band(ratio):
    with pytest.raises(DelayError, match="outside 0.67 to 1.5"):
        compare(100 * ratio, 100)


@pytest.mark.parametrize("simulated", [0.0, -227.0, math.nan])
def test_compare_needs_a_simulated_delay(simulated):
    with pytest.raises(DelayError, match="not above zero"):
        compare(300, simulated)


def test_operating_point_of_the_case():
    found = read_point(OP, read_netlist(NETLIST))
    assert found.metastable == pytest.approx(0.8098539)
    assert found.start == pytest.approx({"q": 1.716037e-4, "qb": 1.716037e-4})
    assert found.gm["q"] == pytest.approx(2 * 8.538716e-05 + 2 * 4.363977e-05)
    assert found.gds["qb"] == pytest.approx(2 * 8.475422e-07 + 2 * 2.561495e-06)


@pytest.mark.parametrize("old, new, message", [
    ("gm_x5 = 8.538716e-05", "gm_x5 = 8.53x716e-05", "gm_x5 = 8.53x716e-05 is not a number"),
    ("gm_x5 = 8.538716e-05", "gm_x5 = nan", "gm_x5 = nan is not a number"),
    ("rise_dout = 7.013633e-05", "rise_dout =", "0 values of rise_dout, not one"),
    ("metastable = 8.098539e-01", "metastable = 8.098539e-01\nmetastable = 8.1e-01", "2 values of metastable, not one"),
    ("gds_x14 = 2.561495e-06\n", "", "0 values of gds_x14, not one"),
])
def test_garbled_operating_point(tmp_path, old, new, message):
    text = OP.read_text()
    assert old in text
    with pytest.raises(DelayError, match=re.escape(message)):
        read_point(write(tmp_path, text.replace(old, new), "op.log"), read_netlist(NETLIST))


def test_missing_operating_point(tmp_path):
    with pytest.raises(DelayError, match="no such file"):
        read_point(tmp_path / "op.log", read_netlist(NETLIST))


def test_deck_of_the_case():
    text = deck(read_header(RUN), NETLIST.read_text(), read_netlist(NETLIST), 1.8)
    lines = text.splitlines()
    assert lines[0] == "sa_latch delay estimate, operating points of the latch"
    assert ".subckt sa_latch_probe bl blb sae pre_n dout doutb vdd vss q qb tail" in lines
    assert "Xmetastable vdd vdd vdd vdd metastable_dout metastable_doutb vdd vss metastable metastable metastable_tail sa_latch_probe" in lines
    assert "Brise_dout rise_dout_falling 0 v = v(metastable) - 0.45" in lines
    assert "Vrise_dout rise_dout_output 0 0.9" in lines
    assert "let gm_x5 = @m.xmetastable.x5.msky130_fd_pr__nfet_01v8[gm]" in lines
    assert lines.count("print gds_x14") == 1
    assert ".include cells.spice" not in text and ".subckt sa_latch " not in text


def test_probe_needs_the_nodes_themselves():
    text = NETLIST.read_text().replace(" q ", " q__a_1 ")
    with pytest.raises(DelayError, match="no node named q itself"):
        probe(text, read_netlist(NETLIST).ports)


def test_netlist_without_a_pmos_pair_device(tmp_path):
    path = write(tmp_path, NETLIST.read_text().replace("X11 q qb VDD", "X11 q VDD VDD").replace("X12 VDD qb q", "X12 VDD VDD q"))
    with pytest.raises(DelayError, match="no pmos pair device that qb gates on q"):
        pair_devices(read_netlist(path))


def test_project_bench_input():
    assert read_input(delay.DECK) == pytest.approx(0.1)


@pytest.mark.parametrize("old, new, message", [
    ("{vdd - 0.1}", "{vdd}", "0 bitlines stepped"),
    ("{vdd - 0.1}", "{vdd - 0.1x}", "the input 0.1x is not a number"),
    ("Vhigh high 0 {vdd}", "Vhigh high 0 pulse({vdd} {vdd - 0.2} 1n 50p 50p 1.4n 2.5n)", "2 bitlines stepped"),
])
def test_garbled_bench_input(tmp_path, old, new, message):
    with pytest.raises(DelayError, match=re.escape(message)):
        read_input(write(tmp_path, RUN.read_text().replace(old, new), "run.sp"))


def test_header_of_a_run():
    lines = read_header(RUN).splitlines()
    assert lines == ["* run at tt, 1.8 V, 27 C", ".temp 27", ".param vdd=1.8"]


def test_simulate_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DelayError, match="ngspice is not on the path"):
        delay.simulate("title\n.end\n", tmp_path / "estimate")
    assert (tmp_path / "estimate" / ".spiceinit").read_text().splitlines()[0] == "set num_threads=1"


def fake_simulate(calls):
    def simulate(text, folder):
        calls.append(Path(folder))
        folder.mkdir(parents=True, exist_ok=True)
        return Path(shutil.copy(OP, folder / "op.log"))
    return simulate


def run_folder(tmp_path, log="t_sense_ps = 300\n", run=RUN.read_text()):
    (tmp_path / "cells.spice").write_text(NETLIST.read_text())
    (tmp_path / "run.sp").write_text(run)
    (tmp_path / "run.log").write_text(log)
    return tmp_path


@pytest.fixture
def calls(monkeypatch):
    found = []
    monkeypatch.setattr(delay, "simulate", fake_simulate(found))
    return found


def test_bench_run_inside_the_band(tmp_path, capsys, calls):
    folder = run_folder(tmp_path)
    assert delay.main(["--run", str(folder), "--vdd", "1.8", "--helpers", str(HELPERS)]) == 0
    assert calls == [folder / "estimate"]
    lines = capsys.readouterr().out.splitlines()
    assert lines[-3] == f"delay_est_ps = {CASE_PS}"
    assert float(lines[-2].removeprefix("delay_ratio = ")) == pytest.approx(CASE_PS / 300, rel=1e-3)
    assert lines[-1] == "delay_estimate_ok = 1"
    assert "worse sign: DOUT rises (the other output takes 117.3 ps)" in lines


# the band's edges lie at the estimate over 1.5 and over 0.67
@pytest.mark.parametrize("simulated, ok", [("156.7", 0), ("156.9", 1), ("351.0", 1), ("351.1", 0)])
def test_bench_run_just_past_the_band(tmp_path, capsys, calls, simulated, ok):
    folder = run_folder(tmp_path, f"t_sense_ps = {simulated}\n")
    assert delay.main(["--run", str(folder), "--vdd", "1.8", "--helpers", str(HELPERS)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == f"delay_estimate_ok = {ok}"


@pytest.mark.parametrize("log", ["", "t_sense_ps = lots\n", "t_sense_ps = 227\nt_sense_ps = 227\n",
                                 "the delay is not printed because the right output did not rise in both signs\n"])
def test_bench_run_without_one_delay_fails(tmp_path, capsys, calls, log):
    assert delay.main(["--run", str(run_folder(tmp_path, log)), "--vdd", "1.8", "--helpers", str(HELPERS)]) == 1
    assert "t_sense_ps" in capsys.readouterr().err
    assert calls == []


@pytest.mark.parametrize("missing", ["run.log", "cells.spice", "run.sp"])
def test_bench_run_without_a_file_fails(tmp_path, capsys, calls, missing):
    folder = run_folder(tmp_path)
    (folder / missing).unlink()
    assert delay.main(["--run", str(folder), "--vdd", "1.8", "--helpers", str(HELPERS)]) == 1
    assert f"{missing}: no such file" in capsys.readouterr().err
    assert calls == []


def test_bench_run_without_the_header_line_fails(tmp_path, capsys, calls):
    folder = run_folder(tmp_path, run=RUN.read_text().replace(".include cells.spice\n", ""))
    assert delay.main(["--run", str(folder), "--vdd", "1.8", "--helpers", str(HELPERS)]) == 1
    assert "0 lines of '.include cells.spice', not one" in capsys.readouterr().err
    assert calls == []


def test_bench_run_with_a_garbled_operating_point_fails(tmp_path, capsys, monkeypatch):
    def simulate(text, folder):
        folder.mkdir(parents=True, exist_ok=True)
        return write(folder, OP.read_text().replace("start_qb = 1.716037e-04", "start_qb = 1.7e-04.1"), "op.log")
    monkeypatch.setattr(delay, "simulate", simulate)
    assert delay.main(["--run", str(run_folder(tmp_path)), "--vdd", "1.8", "--helpers", str(HELPERS)]) == 1
    assert "start_qb = 1.7e-04.1 is not a number" in capsys.readouterr().err


def test_by_hand_outside_the_band(tmp_path, capsys, calls):
    argv = [str(NETLIST), "--vdd", "1.8", "--header", str(RUN), "--helpers", str(HELPERS), "--work", str(tmp_path),
            "--simulated", "100"]
    assert delay.main(argv) == 1
    output = capsys.readouterr().out
    assert "outside 0.67 to 1.5" in output
    assert output.splitlines()[-1] == f"delay_ratio = {CASE_PS / 100:.4g}"
    assert calls == [tmp_path]


def test_by_hand_without_models_fails(tmp_path, capsys, calls, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert delay.main([str(NETLIST), "--vdd", "1.8", "--work", str(tmp_path)]) == 1
    assert "no models" in capsys.readouterr().err


def test_missing_supply_fails(tmp_path, calls, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert delay.main(["--run", str(run_folder(tmp_path)), "--helpers", str(HELPERS)]) == 1
