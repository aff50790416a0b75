"""The hand estimate of the bitline split: the read current into C_BL, and q and qb behind the isolation gates.

Most runs use a hand network of ideal elements in place of the cells, whose read current, capacitances,
gate resistances, gate cut-off and word-line edge are known exactly. One run takes the SKY130 schematics on
the kit's models.
"""
import math
import os

import pytest

from conftest import ROOT, figures
from farsen.analysis import bitline
from farsen.analysis.bitline import (EDGE, SETTLED, START, STEADY, STEADY_TIME, BitlineError, Conduction, Enable, Gate,
                                     Line, follow, judge, lost_time, read_conduction, read_enable, read_point, settle,
                                     splits, word_lost)
from farsen.analysis.figures import BAND

WORD_LINES = " ".join(f"WL{index}" for index in range(16))
MODEL_FILES = ("continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
               "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
               "corners/tt.spice")

# the hand driver passes its input, so SAE rises from VSS to VDD over EDGE and crosses half VDD at START + EDGE / 2
BUFFER = "Ebuffer OUT VSS IN VSS 1"


def hand_cells(line_ff=20.0, node_ff=5.0, gate_ohm=10e3, driver_ff=1.0, transconductance=80e-6, cut=None,
               driver=BUFFER, coupling_ff=0.0, gate_b_ohm=None, threshold=None, word=BUFFER.replace("OUT", "WL")):
    """Cells of ideal elements: the far cell draws transconductance times its word line from BL, the
    isolation gates are resistors, the write driver is a capacitor and the SAE and word-line drivers pass
    their inputs. With cut, an expression in v(SAE) and v(q), the gate's conductance is scaled by it, and
    with threshold the cell draws only the part of its word line above it. coupling_ff ties q to qb."""
    gates = [f"Rgate BL q {gate_ohm:g}"] if cut is None else [f"Bgate q BL I=(v(q)-v(BL))/{gate_ohm:g}*{cut}"]
    cell = (f"Gcell BL VSS WL15 VSS {transconductance:g}" if threshold is None
            else f"Bcell BL VSS I={transconductance:g}*max(v(WL15)-{threshold:g},0)")
    couple = [f"Ccouple q qb {coupling_ff:g}f"] if coupling_ff else []
    return "\n".join([
        f".subckt column16 BL BLB {WORD_LINES} PRE_N VDD VSS",
        cell,
        f"Cline BL VSS {line_ff:g}f",
        f"Cline_b BLB VSS {line_ff:g}f",
        ".ends column16",
        ".subckt sa_latch BL BLB SAE PRE_N DOUT DOUTB VDD VSS",
        *gates,
        f"Rgate_b BLB qb {gate_ohm if gate_b_ohm is None else gate_b_ohm:g}",
        f"Cq q VSS {node_ff:g}f",
        f"Cqb qb VSS {node_ff:g}f",
        *couple,
        ".ends sa_latch",
        ".subckt write_driver IN LINE VDDD VSS",
        f"Cdrain LINE VSS {driver_ff:g}f",
        ".ends write_driver",
        ".subckt sae_driver IN OUT VDDD VSS",
        driver,
        ".ends sae_driver",
        ".subckt column_word_line_driver IN WL VDDR VSS",
        word,
        ".ends column_word_line_driver",
        "",
    ])


def hand_line(levels=(0.9, 1.8), resistances=(20e3, 10e3), coupling=0.0, node_b=5e-15, resistances_b=(10e3, 10e3)):
    """The hand network's line as the estimate takes it, 144 uA into 26 fF with 5 fF at q and at qb."""
    return Line(144e-6, 26e-15, 5e-15, Gate(list(levels), list(resistances)), coupling, node_b,
                Gate(list(levels), list(resistances_b)))


def linear_cut(level):
    """A gate that SAE shuts in proportion, from open at VSS to shut at level."""
    return f"min(1,max(0,1-v(SAE)/{level:g}))"


def threshold_cut(threshold):
    """A gate that SAE shuts in proportion, from open at VSS to shut at q less a threshold."""
    return f"min(1,max(0,1-v(SAE)/max(v(q)-{threshold:g},0.01)))"


def ramp_lost(level, vdd=1.8):
    """The time that a linear cut at level takes from the window, with SAE rising linearly over EDGE."""
    half = EDGE / 2
    shut = level * EDGE / vdd
    if level < vdd / 2:
        return half - shut / 2
    return vdd * EDGE / (8 * level)


def read_lines(points):
    """Read lines as the bench echoes them, from (cell, data, develop_ps, split_bl_mv, split_q_mv)."""
    return "".join(f"read cell {cell} data {data} develop_ps {develop:g} split_bl_mv {bl:g} split_q_mv {q:g}\n"
                   for cell, data, develop, bl, q in points)


def bench_log(develop_ps=100.0, split_bl_mv=600.0, split_q_mv=400.0):
    return read_lines([(0, 1, 101.0, 610.0, 410.0), (15, 1, 102.0, 620.0, 420.0), (0, 0, 103.0, 630.0, 430.0),
                       (15, 0, develop_ps, split_bl_mv, split_q_mv)]) + "read_ok = 1.0\n"


def run_folder(tmp_path, cells=None, log=None, header=(".temp 27",)):
    """A column_read run as signoff leaves it: run.sp with its header before its cells, cells.spice and run.log."""
    folder = tmp_path / "run"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("\n".join(["column_read run", *header, ".include cells.spice", ""]))
    (folder / "cells.spice").write_text(hand_cells() if cells is None else cells)
    (folder / "run.log").write_text(bench_log() if log is None else log)
    return folder


def estimate(capsys, folder, vdd=1.8):
    assert bitline.main(["--run", str(folder), "--vdd", str(vdd)]) == 0
    return figures(capsys.readouterr().out)


def refused(capsys, folder, vdd="1.8"):
    assert bitline.main(["--run", str(folder), "--vdd", vdd]) == 1
    out = capsys.readouterr().out
    assert "bitline_estimate_ok" not in out
    assert "lag_estimate_ok" not in out
    assert "ratio_" not in out


def test_the_split_on_a_hand_point():
    # 100 uA for 200 ps into 20 fF is 1 V, and a gate of 1 ohm leaves q with its bitline
    bl, q, tau = splits(100e-6, 20e-15, 5e-15, 1.0, 200e-12)
    assert bl == pytest.approx(1.0, rel=1e-4)
    assert q == pytest.approx(1.0, rel=1e-4)


def test_q_lags_by_the_gate_through_its_series_capacitance():
    # 10 kohm with 15 fF on the line side and 5 fF at q gives tau = 10k * 15f * 5f / 20f = 37.5 ps, and
    # after 200 ps the split at q is 5 mV/ps times (200 - 37.5 (1 - exp(-200 / 37.5))) ps
    bl, q, tau = splits(100e-6, 20e-15, 5e-15, 10e3, 200e-12)
    settled = 1 - math.exp(-200 / 37.5)
    assert tau == pytest.approx(37.5e-12, rel=1e-9)
    assert q == pytest.approx(5e-3 * (200 - 37.5 * settled), rel=1e-9)
    assert bl == pytest.approx(5e-3 * (200 + 5 / 15 * 37.5 * settled), rel=1e-9)

    # the charge of both sides is the read current's, and the lag tends to tau
    assert 15e-15 * bl + 5e-15 * q == pytest.approx(100e-6 * 200e-12, rel=1e-9)
    _, late, _ = splits(100e-6, 20e-15, 5e-15, 10e3, 2000e-12)
    assert late == pytest.approx(100e-6 * (2000e-12 - 37.5e-12) / 20e-15, rel=1e-9)


@pytest.mark.parametrize("current, capacitance, node, resistance, time", [
    (0.0, 20e-15, 5e-15, 10e3, 2e-10), (-1e-4, 20e-15, 5e-15, 10e3, 2e-10), (1e-4, 0.0, 5e-15, 10e3, 2e-10),
    (1e-4, -20e-15, 5e-15, 10e3, 2e-10), (1e-4, 20e-15, 0.0, 10e3, 2e-10), (1e-4, 20e-15, 5e-15, 0.0, 2e-10),
    (1e-4, 20e-15, 5e-15, 10e3, 0.0), (1e-4, 20e-15, 5e-15, 10e3, -2e-10), (math.nan, 20e-15, 5e-15, 10e3, 2e-10),
    (1e-4, 20e-15, 20e-15, 10e3, 2e-10), (1e-4, 20e-15, 25e-15, 10e3, 2e-10)])
def test_the_split_refuses_a_value_that_is_none(current, capacitance, node, resistance, time):
    with pytest.raises(BitlineError):
        splits(current, capacitance, node, resistance, time)


@pytest.mark.parametrize("ratio, ok", [(BAND[0] - 0.01, 0), (BAND[0] + 0.01, 1), (BAND[1] - 0.01, 1), (BAND[1] + 0.01, 0)])
def test_the_band_just_either_side_of_each_bound(capsys, ratio, ok):
    found, verdict = judge(ratio * 300.0, 300.0, "split_q_mv")
    assert found == pytest.approx(ratio)
    assert verdict == ok


def test_a_swapped_sign_fails_the_band(capsys):
    assert judge(300.0, -300.0, "split_bl_mv") == (-1.0, 0)
    assert judge(-300.0, 300.0, "split_bl_mv") == (-1.0, 0)


def test_a_bench_split_of_zero_is_refused():
    with pytest.raises(BitlineError):
        judge(300.0, 0.0, "split_q_mv")


@pytest.mark.parametrize("place", ["first", "last"])
def test_the_far_cell_with_data_0_is_taken_wherever_it_stands(tmp_path, place):
    points = [(0, 1, 101.0, 610.0, 410.0), (15, 1, 102.0, 620.0, 420.0), (0, 0, 103.0, 630.0, 430.0)]
    chosen = (15, 0, 150.0, 900.0, 200.0)
    points = [chosen, *points] if place == "first" else [*points, chosen]
    path = tmp_path / "run.log"
    path.write_text(read_lines(points))
    found = read_point(path)
    assert (found.develop_ps, found.split_bl_mv, found.split_q_mv) == (150.0, 900.0, 200.0)


@pytest.mark.parametrize("log", [
    "",
    read_lines([(0, 0, 100, 600, 400)]),
    bench_log() + read_lines([(15, 0, 100, 600, 400)]),
    bench_log() + "read cell 15 data 0 has no word-line or SAE crossing in its cycle\n",
    bench_log().replace("split_q_mv 400", "split_q_mv nan"),
    bench_log().replace("split_q_mv 400", "split_q_mv many"),
    bench_log().replace("develop_ps 100 ", "develop_ps 100 ps "),
    bench_log().replace(" split_q_mv 400", ""),
    bench_log().replace("develop_ps 100", "develop_ps 0"),
    bench_log().replace("develop_ps 100", "develop_ps -100")])
def test_a_missing_or_garbled_read_fails(tmp_path, capsys, log):
    refused(capsys, run_folder(tmp_path, log=log))


@pytest.mark.parametrize("name", ["run.log", "run.sp", "cells.spice"])
def test_a_run_without_its_file_fails(tmp_path, capsys, name):
    folder = run_folder(tmp_path)
    (folder / name).unlink()
    refused(capsys, folder)


@pytest.mark.parametrize("cells", [
    hand_cells().replace(".subckt column16", ".subckt column8"),
    hand_cells().replace(" PRE_N VDD VSS\nGcell", " VDD VSS\nGcell"),
    hand_cells().replace("BL BLB SAE PRE_N DOUT", "BLB BL SAE PRE_N DOUT"),
    hand_cells().replace("Rgate BL q ", "Rgate BL x ").replace("Cq q ", "Cq x "),
    hand_cells() + hand_cells().split(".subckt sa_latch")[0],
    hand_cells().replace(".ends sa_latch\n", "")])
def test_cells_unlike_the_bench_fail(tmp_path, capsys, cells):
    refused(capsys, run_folder(tmp_path, cells=cells))


def test_a_cell_that_feeds_its_bitline_fails(tmp_path, capsys):
    refused(capsys, run_folder(tmp_path, cells=hand_cells(transconductance=-80e-6)))


def test_a_cell_that_draws_nothing_fails(tmp_path, capsys):
    # the solver leaves a few pA, so the gate's sides stand at one level and it passes nothing to cut
    refused(capsys, run_folder(tmp_path, cells=hand_cells(transconductance=0)))


def test_the_estimate_needs_a_supply(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert bitline.main(["--run", str(run_folder(tmp_path))]) == 1
    refused(capsys, run_folder(tmp_path / "zero"), vdd="0")


def test_the_hand_network_gives_its_element_values(tmp_path, capsys):
    found = estimate(capsys, run_folder(tmp_path))

    # 80 uS times 1.8 V, 20 fF with 5 fF behind the gate and 1 fF of the write driver
    assert found["read_ua"] == pytest.approx(144.0, rel=1e-4)
    assert found["c_bl_ff"] == pytest.approx(26.0, rel=1e-4)
    assert found["c_q_ff"] == pytest.approx(5.0, rel=1e-4)
    assert found["r_gate_kohm"] == pytest.approx(10.0, rel=1e-4)
    bl, q, tau = splits(144e-6, 26e-15, 5e-15, 10e3, 100e-12)
    assert found["tau_ps"] == pytest.approx(tau * 1e12, rel=1e-3)
    assert found["split_bl_est_mv"] == pytest.approx(bl * 1e3, rel=1e-3)
    assert found["split_q_est_mv"] == pytest.approx(q * 1e3, rel=1e-3)


def matched(tmp_path, capsys):
    """The hand network's estimate, and a bench log that equals it."""
    first = estimate(capsys, run_folder(tmp_path / "first"))
    return first, bench_log(100.0, first["split_bl_est_mv"], first["split_q_est_mv"])


@pytest.mark.parametrize("figure, verdict, other", [("split_bl", "bitline_estimate_ok", "lag_estimate_ok"),
                                                   ("split_q", "lag_estimate_ok", "bitline_estimate_ok")])
@pytest.mark.parametrize("ratio, ok", [(BAND[0] - 0.01, 0), (BAND[0] + 0.01, 1), (BAND[1] - 0.01, 1), (BAND[1] + 0.01, 0)])
def test_each_split_just_either_side_of_each_bound(tmp_path, capsys, figure, verdict, other, ratio, ok):
    first = estimate(capsys, run_folder(tmp_path / "first"))
    simulated = {name: first[f"{name}_est_mv"] for name in ("split_bl", "split_q")}
    simulated[figure] /= ratio
    found = estimate(capsys, run_folder(tmp_path / "second", log=bench_log(100.0, simulated["split_bl"], simulated["split_q"])))
    assert found[f"ratio_{figure.split('_')[1]}"] == pytest.approx(ratio, rel=1e-3)
    assert found[verdict] == ok
    assert found[other] == 1


def test_a_factor_of_2_in_the_line_capacitance_fails(tmp_path, capsys):
    first, log = matched(tmp_path, capsys)
    assert estimate(capsys, run_folder(tmp_path / "same", log=log))["bitline_estimate_ok"] == 1
    for line_ff in (46.0, 7.0):
        cells = hand_cells(line_ff=line_ff)
        found = estimate(capsys, run_folder(tmp_path / f"line_{line_ff:g}", cells=cells, log=log))
        assert found["c_bl_ff"] == pytest.approx(52.0 if line_ff == 46.0 else 13.0, rel=1e-4)
        assert found["bitline_estimate_ok"] == 0


def test_a_latch_node_left_out_of_the_line_fails_the_lag(tmp_path, capsys):
    # q behind the gate at ten times its value is most of C_BL, as the extracted latch nodes are a large part of it,
    # and the bitline, which the gate screens from q over a short read, still holds
    first, log = matched(tmp_path, capsys)
    found = estimate(capsys, run_folder(tmp_path / "large", cells=hand_cells(node_ff=50.0), log=log))
    assert found["lag_estimate_ok"] == 0
    assert found["bitline_estimate_ok"] == 1


def test_a_swapped_sign_in_the_bench_fails(tmp_path, capsys):
    first, _ = matched(tmp_path, capsys)
    log = bench_log(100.0, -first["split_bl_est_mv"], -first["split_q_est_mv"])
    found = estimate(capsys, run_folder(tmp_path / "swapped", log=log))
    assert found["ratio_bl"] == pytest.approx(-1.0, rel=1e-3)
    assert found["ratio_q"] == pytest.approx(-1.0, rel=1e-3)
    assert found["bitline_estimate_ok"] == 0
    assert found["lag_estimate_ok"] == 0


def test_splits_beyond_the_gate_sweep_fail(tmp_path, capsys):
    # 144 uA for 1 ns into 26 fF would take both lines far below half VDD
    refused(capsys, run_folder(tmp_path, log=bench_log(1000.0)))


def test_a_gate_that_depends_on_its_level_is_taken_at_the_mean_of_its_sides():
    line = hand_line()
    result = bitline.estimate(line, 100e-12, 1.8)
    assert result.level == pytest.approx(1.8 - (result.split_bl + result.split_q) / 4, abs=1e-5)
    assert result.resistance == pytest.approx(line.gate.resistance(result.level))
    assert 10e3 < result.resistance < 20e3
    with pytest.raises(BitlineError):
        line.gate.resistance(0.85)


def test_a_bitline_split_that_reaches_the_supply_fails():
    # 144 uA for 330 ps into 26 fF is 1.83 V, with the gate's level still inside its sweep
    line = hand_line(levels=(0.0, 1.8), resistances=(10e3, 10e3))
    assert bitline.estimate(line, 300e-12, 1.8).split_bl < 1.8
    with pytest.raises(BitlineError):
        bitline.estimate(line, 330e-12, 1.8)


def test_a_mismatch_sample_takes_no_estimate(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    folder = run_folder(tmp_path)
    assert bitline.main(["--run", str(folder), "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "mismatch sample" in out
    assert not figures(out)
    assert not (folder / "estimate").exists()


def test_a_start_up_folder_without_its_file_fails(tmp_path, capsys, monkeypatch):
    (tmp_path / "init").mkdir()
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "init"))
    refused(capsys, run_folder(tmp_path))


def ramp(top=0.9, rest=100e-12, step=1e-12, vdd=1.8):
    """SAE at rest at VSS and then rising over EDGE, up to top."""
    times, volts = [0.0, rest], [0.0, 0.0]
    while volts[-1] < top - 1e-12:
        times.append(times[-1] + step)
        volts.append(min(top, volts[-1] + vdd * step / EDGE))
    return Enable(times, volts)


def dipped(enable, depth=-0.05):
    """The same rise with SAE dipping to depth at 50 ps of its rest."""
    return Enable([0.0, 40e-12, 50e-12, 60e-12, *enable.times[1:]], [0.0, 0.0, depth, 0.0, *enable.volts[1:]])


def conduction(shut, low=0.0, high=0.91, points=92):
    """A gate whose current falls linearly from 1 A with SAE at VSS to none with SAE at shut."""
    levels = [low + (high - low) * index / (points - 1) for index in range(points)]
    return Conduction(levels, [max(0.0, 1 - level / shut) for level in levels])


@pytest.mark.parametrize("shut", [0.45, 0.9, 1.8, 3.6])
def test_the_lost_time_of_a_linear_cut(shut):
    # with SAE rising at VDD / EDGE, a cut at 0.45 V ends the window 6.25 ps after SAE leaves VSS and loses
    # 25 - 6.25 ps, and one at 1.8 V loses 1.8 x 50 / (8 x 1.8) = 6.25 ps of the 25 ps to the crossing
    assert lost_time(ramp(), conduction(shut)) == pytest.approx(ramp_lost(shut), abs=0.02e-12)
    assert ramp_lost(0.45) == pytest.approx(18.75e-12)
    assert ramp_lost(1.8) == pytest.approx(6.25e-12)


def test_a_gate_that_SAE_does_not_touch_loses_nothing_and_one_it_shuts_at_once_loses_the_rise():
    assert lost_time(ramp(), Conduction([0.0, 0.91], [1.0, 1.0])) == pytest.approx(0.0, abs=1e-18)
    shut = lost_time(ramp(step=0.1e-12), Conduction([0.0, 1e-3, 0.91], [1.0, 0.0, 0.0]))
    assert shut == pytest.approx(EDGE / 2, abs=0.1e-12)


def test_SAE_below_its_rest_gives_back_time():
    # a triangular dip of 0.05 V over 20 ps opens the gate to 1 + 0.05 / 0.45 of its current at rest at
    # its deepest, and gives back 20 x 0.05 / 0.45 / 2 ps
    table = conduction(0.45, low=-0.1)
    assert lost_time(dipped(ramp()), table) == pytest.approx(lost_time(ramp(), table) - 20e-12 * 0.05 / 0.45 / 2)


@pytest.mark.parametrize("low, high, ok", [(-0.049, 0.91, 0), (-0.051, 0.91, 1), (-0.051, 0.899, 0), (-0.051, 0.901, 1)])
def test_SAE_just_outside_the_gate_sweep_fails(low, high, ok):
    # SAE dips to -0.05 V and ends at 0.9 V
    table = conduction(0.45, low=low, high=high)
    if ok:
        assert lost_time(dipped(ramp()), table) > 0
    else:
        with pytest.raises(BitlineError):
            lost_time(dipped(ramp()), table)


@pytest.mark.parametrize("current", [0.0, -1e-6])
def test_a_gate_shut_at_rest_fails(current):
    with pytest.raises(BitlineError):
        lost_time(ramp(), Conduction([0.0, 0.91], [current, 0.0]))


def write_rows(path, rows):
    path.write_text("".join(f" {time:.8e}  {volt:.8e} \n" for time, volt in rows))
    return path


def test_the_rise_of_SAE_ends_at_its_first_crossing_of_half_VDD(tmp_path):
    # SAE rises to 1.0 V, falls and rises again, and the first crossing, at 0.9 V between 100 ps and 110 ps, is taken
    rows = [(0.0, 0.0), (100e-12, 0.8), (110e-12, 1.0), (120e-12, 0.2), (130e-12, 1.8)]
    enable = read_enable(write_rows(tmp_path / "enable.txt", rows), 1.8)
    assert enable.half == pytest.approx(105e-12)
    assert enable.times[:-1] == [0.0, 100e-12]
    assert enable.volts[-1] == 0.9
    assert enable.level_at(102.5e-12) == pytest.approx(0.85)
    assert enable.level_at(-1e-12) == 0.0


@pytest.mark.parametrize("top, ok", [(0.899, 0), (0.901, 1)])
def test_a_rise_just_short_of_half_VDD_fails(tmp_path, top, ok):
    path = write_rows(tmp_path / "enable.txt", [(0.0, 0.0), (100e-12, top / 2), (200e-12, top)])
    if ok:
        assert read_enable(path, 1.8).half == pytest.approx((100 + 100 * (0.9 - top / 2) / (top / 2)) * 1e-12)
    else:
        with pytest.raises(BitlineError):
            read_enable(path, 1.8)


@pytest.mark.parametrize("rows", [
    [(0.0, 0.9), (100e-12, 1.8)],
    [(0.0, 1.8), (100e-12, 0.0), (200e-12, 1.8)],
    [(0.0, 0.0), (100e-12, 0.5), (100e-12, 1.8)],
    [(0.0, 0.0), (100e-12, 0.5), (50e-12, 1.8)],
    [(0.0, 0.0)]])
def test_a_rise_that_is_not_one_fails(tmp_path, rows):
    with pytest.raises(BitlineError):
        read_enable(write_rows(tmp_path / "enable.txt", rows), 1.8)


@pytest.mark.parametrize("text", ["", " 0.0 0.0\n 1e-10\n", " 0.0 0.0\n 1e-10 1.8 7\n", " 0.0 0.0\n 1e-10 nan\n",
                                  " 0.0 0.0\n 1e-10 high\n"])
def test_a_missing_or_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(BitlineError):
        read_enable(path, 1.8)
    with pytest.raises(BitlineError):
        read_conduction(path)
    with pytest.raises(BitlineError):
        read_enable(tmp_path / "none.txt", 1.8)
    with pytest.raises(BitlineError):
        read_conduction(tmp_path / "none.txt")


def test_the_gate_sweep_is_read_in_either_order(tmp_path):
    rows = [(-0.05, 3e-5), (0.4, 1e-5), (0.9, 1e-7)]
    rising = read_conduction(write_rows(tmp_path / "rising.txt", rows))
    falling = read_conduction(write_rows(tmp_path / "falling.txt", rows[::-1]))
    assert rising == falling
    assert rising.levels == [-0.05, 0.4, 0.9]
    assert rising.current(0.65) == pytest.approx(0.5 * (1e-5 + 1e-7))


def test_the_lost_time_settles_where_the_levels_give_it_back():
    # a lost time that moves a tenth of its distance from 30 ps per round settles at 30 ps, from either side
    assert settle(lambda lost: 30e-12 + 0.1 * (lost - 30e-12)) == pytest.approx(30e-12, abs=SETTLED)
    assert settle(lambda lost: 30e-12 - 0.1 * (lost - 30e-12)) == pytest.approx(30e-12, abs=SETTLED)


@pytest.mark.parametrize("step, ok", [(0.99 * SETTLED, 1), (1.01 * SETTLED, 0)])
def test_a_lost_time_that_moves_just_past_its_tolerance_does_not_settle(step, ok):
    if ok:
        assert settle(lambda lost: lost + step) == pytest.approx(step)
    else:
        with pytest.raises(BitlineError):
            settle(lambda lost: lost + step)
    with pytest.raises(BitlineError):
        settle(lambda lost: 40e-12 if lost < 20e-12 else 0.0)


def test_q_keeps_the_develop_time_less_the_lost_time():
    line = hand_line()
    whole = bitline.estimate(line, 100e-12, 1.8)
    cut = bitline.estimate(line, 100e-12, 1.8, 30e-12)
    assert cut.window == pytest.approx(70e-12)
    bl, _, _ = splits(144e-6, 26e-15, 5e-15, cut.resistance, 100e-12)
    window_bl, q, _ = splits(144e-6, 26e-15, 5e-15, cut.resistance, 70e-12)
    assert (cut.split_bl, cut.window_bl, cut.split_q) == pytest.approx((bl, window_bl, q), rel=1e-9)
    assert cut.level == pytest.approx(1.8 - (window_bl + q) / 4, abs=1e-5)
    assert cut.split_q < whole.split_q
    assert whole.window == 100e-12


@pytest.mark.parametrize("lost, ok", [(99.9e-12, 1), (100e-12, 0), (100.1e-12, 0)])
def test_a_lost_time_of_the_whole_develop_time_fails(lost, ok):
    line = hand_line()
    if ok:
        assert bitline.estimate(line, 100e-12, 1.8, lost).split_q > 0
    else:
        with pytest.raises(BitlineError):
            bitline.estimate(line, 100e-12, 1.8, lost)


def test_a_gate_that_SAE_does_not_touch_keeps_the_whole_window(tmp_path, capsys):
    found = estimate(capsys, run_folder(tmp_path))
    assert found["sae_lost_ps"] == 0
    assert found["window_q_ps"] == 100
    assert found["sae_cut_v"] == pytest.approx(0.9)


@pytest.mark.parametrize("shut", [0.45, 1.8])
def test_the_hand_gate_loses_its_cut_from_q_alone(tmp_path, capsys, shut):
    folder = run_folder(tmp_path, cells=hand_cells(cut=linear_cut(shut)))
    found = estimate(capsys, folder)
    assert read_enable(folder / "estimate" / "enable.txt", 1.8).half == pytest.approx(START + EDGE / 2, abs=1e-15)
    lost = ramp_lost(shut)
    assert found["sae_lost_ps"] == pytest.approx(lost * 1e12, abs=0.05)
    assert found["window_q_ps"] == pytest.approx(100 - lost * 1e12, abs=0.05)
    assert found["sae_cut_v"] == pytest.approx(1.8 * (EDGE / 2 - lost) / EDGE, abs=2e-3)

    # the gate keeps its 10 kohm with SAE at rest, and the bitline keeps the whole develop time
    bl, _, _ = splits(144e-6, 26e-15, 5e-15, 10e3, 100e-12)
    _, q, _ = splits(144e-6, 26e-15, 5e-15, 10e3, 100e-12 - lost)
    assert found["r_gate_kohm"] == pytest.approx(10.0, rel=1e-4)
    assert found["split_bl_est_mv"] == pytest.approx(bl * 1e3, rel=1e-3)
    assert found["split_q_est_mv"] == pytest.approx(q * 1e3, rel=2e-3)


def test_a_gate_shut_at_q_less_a_threshold_settles_with_its_level(tmp_path, capsys):
    # the cut level is q's own level less 1 V, so the lost time and q's split are solved together
    found = estimate(capsys, run_folder(tmp_path, cells=hand_cells(cut=threshold_cut(1.0))))
    level_q = 1.8 - found["split_q_est_mv"] * 1e-3
    assert level_q - 1.0 < 0.9
    assert found["sae_lost_ps"] == pytest.approx(ramp_lost(level_q - 1.0) * 1e12, abs=0.05)
    _, q, _ = splits(144e-6, 26e-15, 5e-15, 10e3, (100 - found["sae_lost_ps"]) * 1e-12)
    assert found["split_q_est_mv"] == pytest.approx(q * 1e3, rel=2e-3)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_2_at_q_fails_the_lag_alone(tmp_path, capsys, factor):
    cells = hand_cells(cut=linear_cut(0.45))
    first = estimate(capsys, run_folder(tmp_path / "first", cells=cells))
    log = bench_log(100.0, first["split_bl_est_mv"], first["split_q_est_mv"] * factor)
    found = estimate(capsys, run_folder(tmp_path / "second", cells=cells, log=log))
    assert found["ratio_q"] == pytest.approx(1 / factor, rel=1e-3)
    assert found["lag_estimate_ok"] == 0
    assert found["bitline_estimate_ok"] == 1


def test_a_window_left_whole_against_a_cut_gate_fails_the_lag(tmp_path, capsys):
    # a gate that SAE shuts at 0.1 V loses 23.6 ps of a 70 ps read, and the estimate of a gate that SAE
    # leaves open gives about twice the split at q with the same bitline
    cut = estimate(capsys, run_folder(tmp_path / "cut", cells=hand_cells(cut=linear_cut(0.1)), log=bench_log(70.0)))
    assert cut["sae_lost_ps"] == pytest.approx(23.6, abs=0.05)
    log = bench_log(70.0, cut["split_bl_est_mv"], cut["split_q_est_mv"])
    found = estimate(capsys, run_folder(tmp_path / "open", log=log))
    assert 1.8 < found["ratio_q"] < 2.2
    assert found["lag_estimate_ok"] == 0
    assert found["bitline_estimate_ok"] == 1


@pytest.mark.parametrize("driver", [None, "Rstill OUT VSS 1k", "Einvert OUT VSS VDDD IN 1"])
def test_an_SAE_that_is_missing_does_not_rise_or_rests_high_fails(tmp_path, capsys, driver):
    cells = hand_cells(cut=linear_cut(0.45), driver=driver or "")
    if driver is None:
        cells = cells.replace(".subckt sae_driver IN OUT VDDD VSS\n\n.ends sae_driver\n", "")
        assert "sae_driver" not in cells
    refused(capsys, run_folder(tmp_path, cells=cells))


@pytest.mark.parametrize("name", ["bitline", "word", "enable", "cut"])
def test_a_table_that_ngspice_did_not_write_is_not_taken_from_an_earlier_run(tmp_path, capsys, monkeypatch, name):
    folder = run_folder(tmp_path, cells=hand_cells(cut=linear_cut(0.45)))
    estimate(capsys, folder)
    real = bitline.simulate

    def silent(text, where, deck_name, **options):
        if deck_name == name:
            return where / f"{deck_name}.log"
        return real(text, where, deck_name, **options)

    monkeypatch.setattr(bitline, "simulate", silent)
    refused(capsys, folder)


def integrated_fall(tau, tau_b, time, slope=5e-3 / 1e-12, share=0.2, steps=2000):
    """qb's fall by a Runge-Kutta integration of dx/dt = share dy/dt - x / tau_b, with q falling as splits gives."""

    def rate(moment, fall):
        return share * slope * (1 - math.exp(-moment / tau)) - fall / tau_b

    step, fall = time / steps, 0.0
    for index in range(steps):
        moment = index * step
        first = rate(moment, fall)
        second = rate(moment + step / 2, fall + step / 2 * first)
        third = rate(moment + step / 2, fall + step / 2 * second)
        fourth = rate(moment + step, fall + step * third)
        fall += step / 6 * (first + 2 * second + 2 * third + fourth)
    return fall


@pytest.mark.parametrize("tau, tau_b", [(37.5e-12, 50e-12), (50e-12, 37.5e-12), (50e-12, 50e-12), (10e-12, 400e-12)])
def test_qb_follows_q_through_its_coupling_and_recovers_through_its_gate(tau, tau_b):
    # 100 uA into 20 fF is 5 mV/ps at q after its lag, 1 fF of 5 fF at qb is a share of 0.2, and a gate of
    # tau_b / 5 fF gives tau_b
    fall, found_tau_b = follow(100e-6, 20e-15, tau, 1e-15, 5e-15, tau_b / 5e-15, 100e-12)
    assert found_tau_b == pytest.approx(tau_b, rel=1e-12)
    assert fall == pytest.approx(integrated_fall(tau, tau_b, 100e-12), rel=1e-5)


def test_qb_ends_at_the_share_of_q_s_slope_over_its_gate():
    # long after both lags, x = 0.2 x 5 mV/ps x 50 ps = 50 mV, and early on qb keeps the share 0.2 of q's fall
    late, _ = follow(100e-6, 20e-15, 37.5e-12, 1e-15, 5e-15, 10e3, 2000e-12)
    assert late == pytest.approx(50e-3, rel=1e-9)
    early, _ = follow(100e-6, 20e-15, 37.5e-12, 1e-15, 5e-15, 10e3, 0.1e-12)
    _, q, tau = splits(100e-6, 20e-15, 5e-15, 10e3, 0.1e-12)
    assert tau == pytest.approx(37.5e-12, rel=1e-9)
    assert early == pytest.approx(0.2 * q, rel=1e-2)


def test_qb_is_even_where_the_two_time_constants_meet():
    equal, _ = follow(100e-6, 20e-15, 50e-12, 1e-15, 5e-15, 10e3, 100e-12)
    for apart in (1e-9, -1e-9, 1e-6, -1e-6):
        near, _ = follow(100e-6, 20e-15, 50e-12 * (1 + apart), 1e-15, 5e-15, 10e3, 100e-12)
        assert near == pytest.approx(equal, rel=10 * abs(apart))


@pytest.mark.parametrize("coupling, ok", [(-1e-21, 0), (0.0, 1), (4.999e-15, 1), (5e-15, 0), (5.001e-15, 0)])
def test_a_coupling_just_outside_zero_to_the_capacitance_at_qb_fails(coupling, ok):
    if ok:
        fall, _ = follow(100e-6, 20e-15, 37.5e-12, coupling, 5e-15, 10e3, 100e-12)
        assert fall >= 0
        assert (fall == 0) == (coupling == 0)
    else:
        with pytest.raises(BitlineError):
            follow(100e-6, 20e-15, 37.5e-12, coupling, 5e-15, 10e3, 100e-12)


@pytest.mark.parametrize("current, capacitance, tau, coupling, node_b, resistance_b, time", [
    (0.0, 20e-15, 37.5e-12, 1e-15, 5e-15, 10e3, 1e-10), (1e-4, 0.0, 37.5e-12, 1e-15, 5e-15, 10e3, 1e-10),
    (1e-4, 20e-15, 0.0, 1e-15, 5e-15, 10e3, 1e-10), (1e-4, 20e-15, 37.5e-12, 1e-15, 0.0, 10e3, 1e-10),
    (1e-4, 20e-15, 37.5e-12, 1e-15, -5e-15, 10e3, 1e-10), (1e-4, 20e-15, 37.5e-12, 1e-15, 5e-15, 0.0, 1e-10),
    (1e-4, 20e-15, 37.5e-12, 1e-15, 5e-15, 10e3, 0.0), (1e-4, 20e-15, 37.5e-12, math.nan, 5e-15, 10e3, 1e-10),
    (1e-4, 20e-15, 37.5e-12, 1e-15, math.nan, 10e3, 1e-10), (1e-4, 20e-15, 37.5e-12, 1e-15, 5e-15, math.inf, 1e-10)])
def test_qb_refuses_a_value_that_is_none(current, capacitance, tau, coupling, node_b, resistance_b, time):
    with pytest.raises(BitlineError):
        follow(current, capacitance, tau, coupling, node_b, resistance_b, time)


def test_the_split_at_q_is_q_s_fall_less_qb_s():
    line = hand_line(coupling=1e-15, resistances_b=(30e3, 10e3))
    result = bitline.estimate(line, 100e-12, 1.8, 20e-12)
    _, fall_q, tau = splits(144e-6, 26e-15, 5e-15, result.resistance, 80e-12)
    fall_qb, tau_b = follow(144e-6, 26e-15, tau, 1e-15, 5e-15, result.resistance_b, 80e-12)
    assert result.fall_q == pytest.approx(fall_q, rel=1e-9)
    assert result.fall_qb == pytest.approx(fall_qb, rel=1e-9)
    assert result.split_q == pytest.approx(fall_q - fall_qb, rel=1e-9)
    assert result.tau_b == pytest.approx(tau_b, rel=1e-9)

    # qb's gate is taken at the mean of qb and BLB, on its own sweep
    assert result.level_b == pytest.approx(1.8 - fall_qb / 2, abs=1e-5)
    assert result.resistance_b == pytest.approx(line.gate_b.resistance(result.level_b))
    assert result.resistance_b == pytest.approx(10e3 + 20e3 * fall_qb / 2 / 0.9, rel=1e-3)
    assert bitline.estimate(hand_line(), 100e-12, 1.8, 20e-12).fall_qb == 0


@pytest.mark.parametrize("resistances, resistances_b", [((20e3, 10e3), (40e3, 5e3)), ((40e3, 5e3), (20e3, 10e3))])
def test_each_gate_is_taken_from_its_own_sweep(resistances, resistances_b):
    line = hand_line(resistances=resistances, coupling=1e-15, resistances_b=resistances_b)
    result = bitline.estimate(line, 100e-12, 1.8)
    assert result.resistance == pytest.approx(line.gate.resistance(result.level))
    assert result.resistance_b == pytest.approx(line.gate_b.resistance(result.level_b))
    swapped = hand_line(resistances=resistances_b, coupling=1e-15, resistances_b=resistances)
    swapped = bitline.estimate(swapped, 100e-12, 1.8)
    assert swapped.resistance != pytest.approx(result.resistance)
    assert swapped.resistance_b != pytest.approx(result.resistance_b)


def test_a_level_of_qb_outside_its_gate_sweep_fails():
    # qb falls by several mV, and a sweep of its gate that stops 1 mV below VDD has no level for it
    line = hand_line(coupling=1e-15)
    line.gate_b = Gate([1.799, 1.8], [10e3, 10e3])
    with pytest.raises(BitlineError):
        bitline.estimate(line, 100e-12, 1.8)


def test_the_hand_network_gives_its_coupling_and_qb_s_gate(tmp_path, capsys):
    # 2 fF between q and qb adds to each node's own 5 fF and to C_BL, and qb's gate is 20 kohm
    found = estimate(capsys, run_folder(tmp_path, cells=hand_cells(coupling_ff=2.0, gate_b_ohm=20e3)))
    assert found["c_qqb_ff"] == pytest.approx(2.0, rel=1e-4)
    assert found["c_q_ff"] == pytest.approx(7.0, rel=1e-4)
    assert found["c_qb_ff"] == pytest.approx(7.0, rel=1e-4)
    assert found["c_bl_ff"] == pytest.approx(28.0, rel=1e-4)
    assert found["r_gate_kohm"] == pytest.approx(10.0, rel=1e-4)
    assert found["r_gate_b_kohm"] == pytest.approx(20.0, rel=1e-4)
    assert found["tau_b_ps"] == pytest.approx(140.0, rel=1e-3)
    _, fall_q, tau = splits(144e-6, 28e-15, 7e-15, 10e3, 100e-12)
    fall_qb, _ = follow(144e-6, 28e-15, tau, 2e-15, 7e-15, 20e3, 100e-12)
    assert found["fall_q_est_mv"] == pytest.approx(fall_q * 1e3, rel=1e-3)
    assert found["fall_qb_est_mv"] == pytest.approx(fall_qb * 1e3, rel=1e-3)
    assert found["split_q_est_mv"] == pytest.approx((fall_q - fall_qb) * 1e3, rel=1e-3)


@pytest.mark.parametrize("name", ["coupling_farads", "other_farads"])
@pytest.mark.parametrize("text", ["", "{name} = 1e-15\n{name} = 1e-15\n", "{name} = many\n"])
def test_a_coupling_or_capacitance_at_qb_missing_or_garbled_fails(tmp_path, name, text):
    figures_text = {"line_farads": 26e-15, "node_farads": 5e-15, "coupling_farads": 1e-15, "other_farads": 5e-15}
    lines = [f"{other} = {value:g}\n" for other, value in figures_text.items() if other != name]
    (tmp_path / "bitline.log").write_text("".join(lines) + text.format(name=name))
    (tmp_path / "word.log").write_text("read_amperes = -1.44e-4\n")
    sweep = write_rows(tmp_path / "gate.txt", [(1.8, 1e-6), (0.9, 0.5e-6)])
    with pytest.raises(BitlineError):
        bitline.read_line(tmp_path / "bitline.log", tmp_path / "word.log", sweep, sweep)


# the extracted run at tt: the bench's split at q of the read of 0 from cell 15, and the estimate with qb's fall
TT_BENCH_MV = 200.542
TT_ESTIMATE_MV = 211.2


@pytest.mark.parametrize("factor, ok", [(1.0, 1), (2.0, 0), (0.5, 0)])
def test_an_estimate_off_by_a_factor_of_2_at_the_tt_figures_fails_the_lag(capsys, factor, ok):
    ratio, verdict = judge(TT_ESTIMATE_MV * factor, TT_BENCH_MV, "split_q_mv")
    assert ratio == pytest.approx(TT_ESTIMATE_MV * factor / TT_BENCH_MV)
    assert verdict == ok


def word_rows(threshold, start=0.0, stop=400e-12, rise=100e-12, step=0.1e-12, vdd=1.8, drift=0.0):
    """A word line that rises linearly over EDGE from rise, and a cell that draws the part of it above
    threshold. Over the last STEADY_TIME the current falls by drift of its end."""
    words, cells = [], []
    count = round((stop - start) / step)
    for index in range(count + 1):
        time = start + index * step
        volt = vdd * min(1.0, max(0.0, (time - rise) / EDGE))
        current = max(0.0, volt - threshold) / (vdd - threshold)
        current *= 1 + drift * min(1.0, (stop - time) / STEADY_TIME)
        words.append((time, volt))
        cells.append((time, current))
    return words, cells


def lost_of(tmp_path, words, cells, vdd=1.8):
    return word_lost(write_rows(tmp_path / "word.txt", words), write_rows(tmp_path / "cell.txt", cells), vdd)


@pytest.mark.parametrize("threshold", [0.0, 0.45, 0.9, 1.35])
def test_the_word_line_loses_the_time_below_the_cell_s_threshold(tmp_path, threshold):
    # a cell that draws above V_t from a linear edge loses EDGE V_t / (2 VDD), 12.5 ps at 0.9 V of 1.8 V
    words, cells = word_rows(threshold)
    assert lost_of(tmp_path, words, cells) == pytest.approx(EDGE * threshold / 3.6, abs=0.01e-12)


def test_a_cell_that_draws_before_its_word_line_gives_back_time(tmp_path):
    # a whole current from the table's start at 0 ps is drawn 125 ps before the crossing at 125 ps
    words, cells = word_rows(0.0)
    cells = [(time, 1.0) for time, _ in cells]
    assert lost_of(tmp_path, words, cells) == pytest.approx(-125e-12, abs=0.01e-12)


@pytest.mark.parametrize("top, ok", [(0.899, 0), (0.901, 1)])
def test_a_word_line_just_short_of_half_VDD_fails(tmp_path, top, ok):
    words, cells = word_rows(0.0)
    words = [(time, volt * top / 1.8) for time, volt in words]
    if ok:
        assert lost_of(tmp_path, words, cells) < 0
    else:
        with pytest.raises(BitlineError):
            lost_of(tmp_path, words, cells)


@pytest.mark.parametrize("drift, ok", [(0.99 * STEADY, 1), (1.01 * STEADY, 0), (-0.99 * STEADY, 1), (-1.01 * STEADY, 0)])
def test_a_cell_current_that_moves_just_past_its_tolerance_at_the_end_fails(tmp_path, drift, ok):
    words, cells = word_rows(0.9, drift=drift)
    if ok:
        assert lost_of(tmp_path, words, cells) == pytest.approx(12.5e-12, abs=0.05e-12 + abs(drift) * 400e-12)
    else:
        with pytest.raises(BitlineError):
            lost_of(tmp_path, words, cells)


@pytest.mark.parametrize("change", ["high start", "no current", "negative current", "short cells", "late cells",
                                    "backward time", "garbled"])
def test_word_and_cell_tables_that_do_not_fit_fail(tmp_path, change):
    words, cells = word_rows(0.9)
    if change == "high start":
        words[0] = (words[0][0], 1.8)
    elif change == "no current":
        cells = [(time, 0.0) for time, _ in cells]
    elif change == "negative current":
        cells = [(time, -current) for time, current in cells]
    elif change == "short cells":
        cells = cells[:-1]
    elif change == "late cells":
        cells = cells[1:]
    elif change == "backward time":
        words[5], words[6] = words[6], words[5]
    if change == "garbled":
        write_rows(tmp_path / "word.txt", words)
        (tmp_path / "cell.txt").write_text(" 0.0 0.0\n 1e-10 amps\n")
        with pytest.raises(BitlineError):
            word_lost(tmp_path / "word.txt", tmp_path / "cell.txt", 1.8)
        with pytest.raises(BitlineError):
            word_lost(tmp_path / "none.txt", tmp_path / "cell.txt", 1.8)
        return
    with pytest.raises(BitlineError):
        lost_of(tmp_path, words, cells)


def test_the_hand_cell_loses_the_time_below_its_threshold_from_both_windows(tmp_path, capsys):
    # 80 uS above 0.9 V draws 72 uA, and the driver's linear edge loses 12.5 ps of the 100 ps read
    found = estimate(capsys, run_folder(tmp_path, cells=hand_cells(threshold=0.9, cut=linear_cut(0.45))))
    assert found["read_ua"] == pytest.approx(72.0, rel=1e-4)
    assert found["word_lost_ps"] == pytest.approx(12.5, abs=0.05)
    assert found["window_bl_ps"] == pytest.approx(87.5, abs=0.05)
    lost = ramp_lost(0.45)
    assert found["window_q_ps"] == pytest.approx(87.5 - lost * 1e12, abs=0.1)
    bl, _, _ = splits(72e-6, 26e-15, 5e-15, 10e3, 87.5e-12)
    _, q, _ = splits(72e-6, 26e-15, 5e-15, 10e3, 87.5e-12 - lost)
    assert found["split_bl_est_mv"] == pytest.approx(bl * 1e3, rel=1e-3)
    assert found["split_q_est_mv"] == pytest.approx(q * 1e3, rel=2e-3)


def test_a_linear_hand_cell_loses_no_time_to_its_word_line(tmp_path, capsys):
    found = estimate(capsys, run_folder(tmp_path))
    assert found["word_lost_ps"] == pytest.approx(0.0, abs=0.01)
    assert found["window_bl_ps"] == pytest.approx(100.0, abs=0.01)


@pytest.mark.parametrize("develop, ok", [(12.6, 1), (12.4, 0)])
def test_a_word_line_that_takes_the_whole_develop_time_fails(tmp_path, capsys, develop, ok):
    folder = run_folder(tmp_path, cells=hand_cells(threshold=0.9), log=bench_log(develop, 1.0, 0.5))
    if ok:
        assert bitline.main(["--run", str(folder), "--vdd", "1.8"]) == 0
        capsys.readouterr()
    else:
        refused(capsys, folder)


@pytest.mark.parametrize("word", [None, "Rstill WL VSS 1k", "Einvert WL VSS VDDR IN 1"])
def test_a_word_line_driver_that_is_missing_does_not_rise_or_starts_high_fails(tmp_path, capsys, word):
    cells = hand_cells(word=word or "")
    if word is None:
        cells = cells.replace(".subckt column_word_line_driver IN WL VDDR VSS\n\n.ends column_word_line_driver\n", "")
        assert "column_word_line_driver" not in cells
    refused(capsys, run_folder(tmp_path, cells=cells))


def test_the_sky130_schematic_cell_keeps_its_0_while_it_is_read(tmp_path, capsys):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    # the kit's tt models of the fets, as signoff's own header includes them
    folder = f"{root}/sky130A/libs.tech/combined"
    switches = (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
                ("mismatch_factor", 1))
    header = [f".param {name}={value}" for name, value in switches]
    header += [f".include {folder}/{name}" for name in MODEL_FILES]
    header += [".temp 27", ".param vdd=1.8", f'.include "{ROOT}/benches/sky130/helpers.sp"']
    cells = "".join((ROOT / "cells" / "sky130" / f"{name}.spice").read_text() for name in ("column16", "sa_latch"))
    found = estimate(capsys, run_folder(tmp_path, cells=cells, header=header, log=bench_log(60.0)))

    # a cell that flipped under its read draws a few uA, and one that holds 0 draws over 100 uA
    assert found["read_ua"] > 100
    assert 0 < found["c_q_ff"] < found["c_bl_ff"]
    assert found["split_q_est_mv"] < found["split_bl_est_mv"]

    # the driver's rise takes part of q's window, and its gate shuts between VSS and half VDD
    assert 0 < found["sae_lost_ps"] < EDGE * 1e12
    assert 0 < found["sae_cut_v"] < 0.9
    assert found["window_q_ps"] == pytest.approx(60 - found["word_lost_ps"] - found["sae_lost_ps"], abs=0.02)

    # the word line's rise takes part of both windows, and qb follows q through their coupling
    assert 0 < found["word_lost_ps"] < EDGE * 1e12
    assert found["window_bl_ps"] == pytest.approx(60 - found["word_lost_ps"], abs=0.01)
    assert 0 < found["c_qqb_ff"] < found["c_qb_ff"]
    assert 0 < found["fall_qb_est_mv"] < found["fall_q_est_mv"]
