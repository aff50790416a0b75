"""The hand estimate of the bitline split: the read current into C_BL, and q behind the isolation gate.

Most runs use a hand network of ideal elements in place of the cells, whose read current, capacitances
and gate resistance are known exactly. One run takes the SKY130 schematics on the kit's models.
"""
import math
import os

import pytest

from conftest import ROOT, figures
from farsen.analysis import bitline
from farsen.analysis.bitline import BitlineError, Line, judge, read_point, splits
from farsen.analysis.figures import BAND

WORD_LINES = " ".join(f"WL{index}" for index in range(16))


def hand_cells(line_ff=20.0, node_ff=5.0, gate_ohm=10e3, driver_ff=1.0, transconductance=80e-6):
    """Cells of ideal elements: the far cell draws transconductance times its word line from BL, the
    isolation gate is a resistor, and the write driver is a capacitor."""
    return "\n".join([
        f".subckt column16 BL BLB {WORD_LINES} PRE_N VDD VSS",
        f"Gcell BL VSS WL15 VSS {transconductance:g}",
        f"Cline BL VSS {line_ff:g}f",
        f"Cline_b BLB VSS {line_ff:g}f",
        ".ends column16",
        ".subckt sa_latch BL BLB SAE PRE_N DOUT DOUTB VDD VSS",
        f"Rgate BL q {gate_ohm:g}",
        f"Rgate_b BLB qb {gate_ohm:g}",
        f"Cq q VSS {node_ff:g}f",
        f"Cqb qb VSS {node_ff:g}f",
        ".ends sa_latch",
        ".subckt write_driver IN LINE VDDD VSS",
        f"Cdrain LINE VSS {driver_ff:g}f",
        ".ends write_driver",
        "",
    ])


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


def test_a_cell_that_draws_nothing_fails_the_band(tmp_path, capsys):
    # the solver leaves a few pA, which gives splits far below the bench's and no pass
    found = estimate(capsys, run_folder(tmp_path, cells=hand_cells(transconductance=0)))
    assert found["read_ua"] < 1e-3
    assert found["bitline_estimate_ok"] == 0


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


@pytest.mark.parametrize("figure", ["split_bl", "split_q"])
@pytest.mark.parametrize("ratio, ok", [(BAND[0] - 0.01, 0), (BAND[0] + 0.01, 1), (BAND[1] - 0.01, 1), (BAND[1] + 0.01, 0)])
def test_each_split_just_either_side_of_each_bound(tmp_path, capsys, figure, ratio, ok):
    first = estimate(capsys, run_folder(tmp_path / "first"))
    simulated = {name: first[f"{name}_est_mv"] for name in ("split_bl", "split_q")}
    simulated[figure] /= ratio
    found = estimate(capsys, run_folder(tmp_path / "second", log=bench_log(100.0, simulated["split_bl"], simulated["split_q"])))
    assert found[f"ratio_{figure.split('_')[1]}"] == pytest.approx(ratio, rel=1e-3)
    assert found["bitline_estimate_ok"] == ok


def test_a_factor_of_2_in_the_line_capacitance_fails(tmp_path, capsys):
    first, log = matched(tmp_path, capsys)
    assert estimate(capsys, run_folder(tmp_path / "same", log=log))["bitline_estimate_ok"] == 1
    for line_ff in (46.0, 7.0):
        cells = hand_cells(line_ff=line_ff)
        found = estimate(capsys, run_folder(tmp_path / f"line_{line_ff:g}", cells=cells, log=log))
        assert found["c_bl_ff"] == pytest.approx(52.0 if line_ff == 46.0 else 13.0, rel=1e-4)
        assert found["bitline_estimate_ok"] == 0


def test_a_latch_node_left_out_of_the_line_fails(tmp_path, capsys):
    # q behind the gate at ten times its value is most of C_BL, as the extracted latch nodes are a large part of it
    first, log = matched(tmp_path, capsys)
    found = estimate(capsys, run_folder(tmp_path / "large", cells=hand_cells(node_ff=50.0), log=log))
    assert found["bitline_estimate_ok"] == 0


def test_a_swapped_sign_in_the_bench_fails(tmp_path, capsys):
    first, _ = matched(tmp_path, capsys)
    log = bench_log(100.0, -first["split_bl_est_mv"], -first["split_q_est_mv"])
    found = estimate(capsys, run_folder(tmp_path / "swapped", log=log))
    assert found["ratio_bl"] == pytest.approx(-1.0, rel=1e-3)
    assert found["bitline_estimate_ok"] == 0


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


def test_the_sky130_schematic_cell_keeps_its_0_while_it_is_read(tmp_path, capsys):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    header = [f".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice tt", ".temp 27", ".param vdd=1.8",
              f'.include "{ROOT}/benches/sky130/helpers.sp"']
    cells = "".join((ROOT / "cells" / "sky130" / f"{name}.spice").read_text() for name in ("column16", "sa_latch"))
    found = estimate(capsys, run_folder(tmp_path, cells=cells, header=header, log=bench_log(50.0)))

    # a cell that flipped under its read draws a few uA, and one that holds 0 draws over 100 uA
    assert found["read_ua"] > 100
    assert 0 < found["c_q_ff"] < found["c_bl_ff"]
    assert found["split_q_est_mv"] < found["split_bl_est_mv"]
