import math
import re
import shutil
from pathlib import Path

import pytest

from conftest import write
from farsen.analysis import delay, operating
from farsen.analysis.delay import (DelayError, capacitances, coupling, estimate, pair_devices, read_input,
                                   read_netlist, requests)
from farsen.analysis.operating import read_values

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "sa_latch_extracted.spice"
RUN = CASES / "delay" / "run.sp"
# the operating points that ngspice printed for sa_latch_extracted.spice at tt and 1.8 V
OP = CASES / "operating" / "points.txt"

# sa_latch_extracted.spice worked by hand: Cw6 of 2 fF, the overlap of four nmos pair devices of
# 1.3 um at 2.463135e-10 F/m and of four pmos pair devices of 0.42 um at 6.448925e-11 F/m
HAND_COUPLING_FF = 2.0 + 1.2808302 + 0.1083419
# the totals of q and qb with every gate, as test_energy.py has them
HAND_TOTAL_FF = {"q": 23.4509, "qb": 12.6786 + 10.8223}
# the estimate that the module prints for the case, from which the band's edges are taken
CASE_PS = 235.2


def added(tmp_path, line):
    text = NETLIST.read_text()
    return write(tmp_path, text.replace(".ends sa_latch", f"{line}\n.ends sa_latch", 1))


def case_values(netlist):
    return read_values(OP, ["metastable", *requests(netlist)])


# pair devices of the case: X5, X6 and X11, X12 drive q, X7, X8 and X13, X14 drive qb
def hand_values(metastable=0.8, gm=None, gds=None):
    gm = gm or {"q": 310e-6, "qb": 310e-6}
    gds = gds or {"q": 10e-6, "qb": 10e-6}
    values = {"metastable": metastable}
    for node, nmos, pmos in (("q", ("x5", "x6"), ("x11", "x12")), ("qb", ("x7", "x8"), ("x13", "x14"))):
        for name in nmos + pmos:
            values[f"gm_{name}"] = gm[node] / 4
            values[f"gds_{name}"] = gds[node] / 4
    return values


CASE = read_netlist(NETLIST)


# 30 fF over 310 uS less 10 uS, times ln(0.9 / 0.1)
def test_hand_case():
    result = estimate({"q": 30e-15, "qb": 29e-15}, hand_values(), CASE, 1.8, 0.1)
    assert result.regeneration.net == "q" and result.regeneration.tau * 1e12 == pytest.approx(100.0)
    assert result.total * 1e12 == pytest.approx(100.0 * math.log(9))
    assert result.other.tau * 1e12 == pytest.approx(29e-15 / 300e-6 * 1e12)


def test_coupling_of_the_case():
    assert coupling(CASE) * 1e15 == pytest.approx(HAND_COUPLING_FF, abs=1e-6)


def test_capacitances_of_the_case():
    found = capacitances(CASE)
    for node, total in HAND_TOTAL_FF.items():
        assert found[node] * 1e15 == pytest.approx(total + HAND_COUPLING_FF, abs=2e-4)


@pytest.mark.parametrize("larger", ["q", "qb"])
def test_larger_node_sets_the_regeneration(tmp_path, larger):
    netlist = read_netlist(added(tmp_path, f"Cw90 {larger} VSS 2e-15"))
    result = estimate(capacitances(netlist), case_values(netlist), netlist, 1.8, 0.1)
    assert result.regeneration.net == larger


@pytest.mark.parametrize("weaker, other", [("q", "qb"), ("qb", "q")])
def test_weaker_node_sets_the_regeneration(weaker, other):
    result = estimate({"q": 30e-15, "qb": 30e-15}, hand_values(gm={weaker: 300e-6, other: 310e-6}), CASE, 1.8, 0.1)
    assert result.regeneration.net == weaker
    assert result.other.net == other


@pytest.mark.parametrize("changes, message", [
    (dict(metastable=1.8), "is not below the supply"),
    (dict(gm={"q": 310e-6, "qb": 10e-6}), "qb does not regenerate"),
])
def test_operating_point_that_gives_no_estimate(changes, message):
    with pytest.raises(DelayError, match=re.escape(message)):
        estimate({"q": 30e-15, "qb": 29e-15}, hand_values(**changes), CASE, 1.8, 0.1)


def test_input_at_the_swing():
    with pytest.raises(DelayError, match="is not below the swing"):
        estimate({"q": 30e-15, "qb": 29e-15}, hand_values(), CASE, 1.8, 0.9)


def test_operating_point_of_the_case():
    found = case_values(CASE)
    assert found["metastable"] == pytest.approx(0.8098539)
    assert found["gm_x5"] == pytest.approx(8.538716e-05)
    assert found["gds_x14"] == pytest.approx(2.561495e-06)


def test_requests_of_the_case():
    found = requests(CASE)
    assert found["gm_x5"] == "@m.xmetastable.x5.msky130_fd_pr__nfet_01v8[gm]"
    assert sorted(found) == sorted(f"{kind}_x{n}" for n in (5, 6, 7, 8, 11, 12, 13, 14) for kind in ("gm", "gds"))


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


def fake_simulate(calls):
    def simulate(text, folder, name="op", timeout=None):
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
    monkeypatch.setattr(operating, "simulate", fake_simulate(found))
    return found


def test_bench_run_inside_the_band(tmp_path, capsys, calls):
    folder = run_folder(tmp_path)
    assert delay.main(["--run", str(folder), "--vdd", "1.8"]) == 0
    assert calls == [folder / "estimate"]
    lines = capsys.readouterr().out.splitlines()
    assert lines[-3] == f"delay_est_ps = {CASE_PS}"
    assert float(lines[-2].removeprefix("delay_ratio = ")) == pytest.approx(CASE_PS / 300, rel=1e-3)
    assert lines[-1] == "delay_estimate_ok = 1"
    assert lines[0] == "metastable point: q and qb at 0.8099 V"


# the band's edges lie at the estimate over 1.5 and over 0.67
@pytest.mark.parametrize("simulated, ok", [("156.7", 0), ("156.9", 1), ("351.0", 1), ("351.1", 0)])
def test_bench_run_just_past_the_band(tmp_path, capsys, calls, simulated, ok):
    folder = run_folder(tmp_path, f"t_sense_ps = {simulated}\n")
    assert delay.main(["--run", str(folder), "--vdd", "1.8"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == f"delay_estimate_ok = {ok}"


@pytest.mark.parametrize("log", ["", "t_sense_ps = lots\n", "t_sense_ps = 227\nt_sense_ps = 227\n",
                                 "the delay is not printed because the right output did not rise in both signs\n"])
def test_bench_run_without_one_delay_fails(tmp_path, capsys, calls, log):
    assert delay.main(["--run", str(run_folder(tmp_path, log)), "--vdd", "1.8"]) == 1
    assert "t_sense_ps" in capsys.readouterr().err
    assert calls == []


@pytest.mark.parametrize("missing", ["run.log", "cells.spice", "run.sp"])
def test_bench_run_without_a_file_fails(tmp_path, capsys, calls, missing):
    folder = run_folder(tmp_path)
    (folder / missing).unlink()
    assert delay.main(["--run", str(folder), "--vdd", "1.8"]) == 1
    assert f"{missing}: no such file" in capsys.readouterr().err
    assert calls == []


def test_bench_run_without_the_header_line_fails(tmp_path, capsys, calls):
    folder = run_folder(tmp_path, run=RUN.read_text().replace(".include cells.spice\n", ""))
    assert delay.main(["--run", str(folder), "--vdd", "1.8"]) == 1
    assert "0 lines of '.include cells.spice', not one" in capsys.readouterr().err
    assert calls == []


def test_bench_run_with_a_garbled_operating_point_fails(tmp_path, capsys, monkeypatch):
    def simulate(text, folder, name="op", timeout=None):
        folder.mkdir(parents=True, exist_ok=True)
        return write(folder, OP.read_text().replace("gm_x7 = 8.538716e-05", "gm_x7 = 8.5e-05.1"), "op.log")
    monkeypatch.setattr(operating, "simulate", simulate)
    assert delay.main(["--run", str(run_folder(tmp_path)), "--vdd", "1.8"]) == 1
    assert "gm_x7 = 8.5e-05.1 is not a number" in capsys.readouterr().err


def test_by_hand_outside_the_band(tmp_path, capsys, calls):
    argv = [str(NETLIST), "--vdd", "1.8", "--header", str(RUN), "--work", str(tmp_path),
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
    assert delay.main(["--run", str(run_folder(tmp_path))]) == 1
