"""The hand estimate of the bitline split: the read current into C_BL, and q behind the isolation gate.

Most runs use a hand network of ideal elements in place of the cells, whose read current, capacitances,
gate resistance and gate cut-off are known exactly. One run takes the SKY130 schematics on the kit's models.
"""
import math
import os

import pytest

from conftest import ROOT, figures
from farsen.analysis import bitline
from farsen.analysis.bitline import (EDGE, SETTLED, START, BitlineError, Conduction, Enable, Line, judge, lost_time,
                                     read_conduction, read_enable, read_point, settle, splits)
from farsen.analysis.figures import BAND

WORD_LINES = " ".join(f"WL{index}" for index in range(16))
MODEL_FILES = ("continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
               "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
               "corners/tt.spice")

# the hand driver passes its input, so SAE rises from VSS to VDD over EDGE and crosses half VDD at START + EDGE / 2
BUFFER = "Ebuffer OUT VSS IN VSS 1"


def hand_cells(line_ff=20.0, node_ff=5.0, gate_ohm=10e3, driver_ff=1.0, transconductance=80e-6, cut=None,
               driver=BUFFER):
    """Cells of ideal elements: the far cell draws transconductance times its word line from BL, the
    isolation gate is a resistor, the write driver is a capacitor and the SAE driver passes its input.
    With cut, an expression in v(SAE) and v(q), the gate's conductance is scaled by it."""
    gates = [f"Rgate BL q {gate_ohm:g}"] if cut is None else [f"Bgate q BL I=(v(q)-v(BL))/{gate_ohm:g}*{cut}"]
    return "\n".join([
        f".subckt column16 BL BLB {WORD_LINES} PRE_N VDD VSS",
        f"Gcell BL VSS WL15 VSS {transconductance:g}",
        f"Cline BL VSS {line_ff:g}f",
        f"Cline_b BLB VSS {line_ff:g}f",
        ".ends column16",
        ".subckt sa_latch BL BLB SAE PRE_N DOUT DOUTB VDD VSS",
        *gates,
        f"Rgate_b BLB qb {gate_ohm:g}",
        f"Cq q VSS {node_ff:g}f",
        f"Cqb qb VSS {node_ff:g}f",
        ".ends sa_latch",
        ".subckt write_driver IN LINE VDDD VSS",
        f"Cdrain LINE VSS {driver_ff:g}f",
        ".ends write_driver",
        ".subckt sae_driver IN OUT VDDD VSS",
        driver,
        ".ends sae_driver",
        "",
    ])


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
    line = Line(144e-6, 26e-15, 5e-15, [0.9, 1.8], [20e3, 10e3])
    result = bitline.estimate(line, 100e-12, 1.8)
    assert result.level == pytest.approx(1.8 - (result.split_bl + result.split_q) / 4, abs=1e-5)
    assert result.resistance == pytest.approx(line.resistance(result.level))
    assert 10e3 < result.resistance < 20e3
    with pytest.raises(BitlineError):
        line.resistance(0.85)


def test_a_bitline_split_that_reaches_the_supply_fails():
    # 144 uA for 330 ps into 26 fF is 1.83 V, with the gate's level still inside its sweep
    line = Line(144e-6, 26e-15, 5e-15, [0.0, 1.8], [10e3, 10e3])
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
    line = Line(144e-6, 26e-15, 5e-15, [0.9, 1.8], [20e3, 10e3])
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
    line = Line(144e-6, 26e-15, 5e-15, [0.9, 1.8], [20e3, 10e3])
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


@pytest.mark.parametrize("name", ["bitline", "enable", "cut"])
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
    assert found["window_q_ps"] == pytest.approx(60 - found["sae_lost_ps"], abs=0.01)
