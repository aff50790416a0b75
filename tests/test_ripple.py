"""The hand estimate of the ripple: the word-line driver's current through the rail's resistance.

The runs use the kits' own models at their typical corner, as signoff's header loads them, and the
rail's resistance is held to its hand value from each kit's sheet resistance and via resistance.
"""
import os
from pathlib import Path

import pytest

from conftest import ROOT, figures
from farsen.analysis import ripple
from farsen.analysis.figures import BAND
from farsen.analysis.ripple import RippleError, estimate_pct


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return root


def sky130_header():
    return [f".lib {pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice tt", ".temp 27", ".param vdd=1.8"]


def sg13g2_header(resistors="res_typ"):
    models = f"{pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models"
    return [f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerRES.lib {resistors}", ".temp 27",
            ".param vdd=1.2"]


def run_folder(tmp_path, kit, header, ripple_pct="16.44"):
    """A ripple run as signoff leaves it: run.sp with the models before its cells, and run.log."""
    folder = tmp_path / "run"
    folder.mkdir(parents=True)
    lines = ["ripple run", *header, f'.include "{ROOT}/benches/{kit}/helpers.sp"', ".include cells.spice"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    if ripple_pct is not None:
        (folder / "run.log").write_text(f"ripple_pct = {ripple_pct}\n")
    return folder


@pytest.fixture
def compiled_models(tmp_path, monkeypatch):
    # the SG13G2 fets are compiled models, which signoff's start-up file loads
    folder = tmp_path / "init"
    folder.mkdir()
    models = sorted(Path(pdk_root(), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not models:
        pytest.fail("the kit has no compiled models")
    (folder / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in models))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))


def estimate(capsys, folder, vdd):
    assert ripple.main(["--run", str(folder), "--vdd", str(vdd)]) == 0
    return figures(capsys.readouterr().out)


def test_the_estimate_on_a_hand_point():
    # 2 mA through 100 ohm is 0.2 V, 11.1 % of 1.8 V
    assert estimate_pct(100.0, 2.0, 1.8) == pytest.approx(11.111, rel=1e-4)


@pytest.mark.parametrize("rail_ohm, driver_ma, vdd", [(0.0, 2.0, 1.8), (-5.0, 2.0, 1.8), (100.0, 0.0, 1.8),
                                                      (100.0, -2.0, 1.8), (100.0, 2.0, 0.0), (float("nan"), 2.0, 1.8)])
def test_the_estimate_refuses_a_value_that_is_none(rail_ohm, driver_ma, vdd):
    with pytest.raises(RippleError):
        estimate_pct(rail_ohm, driver_ma, vdd)


def test_the_sky130_rail_against_its_sheet_resistance(tmp_path, capsys):
    # four pieces of met1 100 um long at 0.48 um, whose width the kit narrows by 0.039 um (m1_dw of
    # models_resistors.spice), at 0.124 ohm a square (parameters_res_nom.spice), and two vias of 4.5 ohm
    # (rcvia of res_typical__cap_typical.spice) side by side; at 27 C the temperature terms add nothing
    hand = 4 * 0.124 * 100 / (0.48 - 0.039) + 4.5 / 2
    found = estimate(capsys, run_folder(tmp_path, "sky130", sky130_header()), 1.8)
    assert found["rail_ohm"] == pytest.approx(hand, rel=0.005)
    assert found["driver_ma"] > 0


@pytest.mark.parametrize("resistors, sheet, via", [("res_typ", 0.110, 9.0), ("res_bcs", 0.085, 5.0), ("res_wcs", 0.135, 20.0)])
def test_the_sg13g2_rail_follows_the_passive_corner(tmp_path, capsys, compiled_models, resistors, sheet, via):
    # four pieces of Metal1 80 um long at 0.36 um, and two Via1 side by side, at the values of the kit's
    # extraction for the passive corner that the resistor section names
    hand = 4 * sheet * 80 / 0.36 + via / 2
    found = estimate(capsys, run_folder(tmp_path, "sg13g2", sg13g2_header(resistors)), 1.2)
    assert found["rail_ohm"] == pytest.approx(hand, rel=0.005)
    assert found["driver_ma"] > 0


def test_the_driver_current_sets_the_dip_of_the_estimate(tmp_path, capsys, compiled_models):
    found = estimate(capsys, run_folder(tmp_path, "sg13g2", sg13g2_header()), 1.2)
    assert found["ripple_est_pct"] == pytest.approx(found["driver_ma"] * 1e-3 * found["rail_ohm"] / 1.2 * 100, rel=1e-3)


@pytest.mark.parametrize("ratio, ok", [(BAND[0] - 0.01, 0), (BAND[0] + 0.01, 1), (BAND[1] - 0.01, 1), (BAND[1] + 0.01, 0)])
def test_the_estimate_just_either_side_of_each_bound(tmp_path, capsys, compiled_models, ratio, ok):
    first = estimate(capsys, run_folder(tmp_path / "first", "sg13g2", sg13g2_header()), 1.2)
    simulated = first["ripple_est_pct"] / ratio
    found = estimate(capsys, run_folder(tmp_path / "second", "sg13g2", sg13g2_header(), f"{simulated:.6g}"), 1.2)
    assert found["ripple_ratio"] == pytest.approx(ratio, rel=1e-3)
    assert found["ripple_estimate_ok"] == ok


@pytest.mark.parametrize("log", [None, "ripple_pct = nan\n", "ripple_pct = many\n", "ripple_pct = 16\nripple_pct = 17\n",
                                 "rise_pct = 16\n"])
def test_a_missing_or_garbled_figure_fails(tmp_path, capsys, log):
    folder = run_folder(tmp_path, "sky130", sky130_header(), None)
    if log is not None:
        (folder / "run.log").write_text(log)
    assert ripple.main(["--run", str(folder), "--vdd", "1.8"]) == 1
    assert "ripple_estimate_ok" not in capsys.readouterr().out


def test_a_run_without_its_models_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, "sky130", sky130_header())
    (folder / "run.sp").write_text("ripple run\n.temp 27\n")
    assert ripple.main(["--run", str(folder), "--vdd", "1.8"]) == 1


def test_a_run_whose_models_fail_in_ngspice_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, "sky130", [".temp 27"])
    assert ripple.main(["--run", str(folder), "--vdd", "1.8"]) == 1
    assert "ripple_estimate_ok" not in capsys.readouterr().out


def test_the_estimate_needs_a_supply(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    folder = run_folder(tmp_path, "sky130", sky130_header())
    assert ripple.main(["--run", str(folder)]) == 1


def test_a_mismatch_sample_takes_no_estimate(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    folder = run_folder(tmp_path, "sky130", sky130_header())
    assert ripple.main(["--run", str(folder), "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "mismatch sample" in out
    assert not figures(out)
    assert not (folder / "estimate").exists()


def gate_ff(tmp_path, header, gate, level, groups):
    """The gate capacitance in fF of each group of devices, each a list of device cards whose gates
    share one AC source at gate and whose sources and drains lie at level."""
    lines = ["gate capacitance", *header, f"Vlevel level 0 {level}"]
    for name, cards in groups.items():
        lines += [f"V{name}{index} {name}{index} 0 dc {gate} ac 1" for index in range(len(cards))]
        lines += [f"X{name}{index} level {name}{index} level 0 {card}" for index, card in enumerate(cards)]
    lines += [".control", "ac lin 1 1meg 1meg"]
    for name, cards in groups.items():
        total = " + ".join(f"i(v{name}{index})" for index in range(len(cards)))
        lines.append(f"let {name}_ff = -imag({total}) / (2 * pi * 1e6) * 1e15")
    lines += ["print " + " ".join(f"{name}_ff" for name in groups), ".endc", ".end"]
    log = ripple.simulate("\n".join(lines) + "\n", tmp_path, "gates", init=ripple.spice_init())
    found = figures(log.read_text())
    return {name: found[f"{name}_ff"] for name in groups}


@pytest.mark.parametrize("kit, lumped, single, supply", [
    ("sky130", "sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32", "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", 1.8),
    ("sg13g2", "sg13_lv_nmos w=0.3u l=0.13u m=32", "sg13_lv_nmos w=0.3u l=0.13u", 1.2)])
@pytest.mark.parametrize("side", ["zero", "one"])
def test_a_lumped_row_piece_gives_the_gate_capacitance_of_its_cells(tmp_path, compiled_models, kit, lumped, single, supply,
                                                                   side):
    # the rows of the helpers lump the access gates of 32 cells into one device, which is compared with
    # 32 single devices: on the side that holds 0 with the gate at VDD and the source and drain at VSS,
    # and on the side that holds 1 with the gate at half VDD and the source and drain at VDD
    gate, level = (supply, 0) if side == "zero" else (supply / 2, supply)
    header = sky130_header() if kit == "sky130" else sg13g2_header()
    found = gate_ff(tmp_path, header, gate, level, {"lumped": [lumped], "cells": [single] * 32})
    assert found["cells"] > 1
    assert found["lumped"] == pytest.approx(found["cells"], rel=0.01)


def test_a_device_of_32_fingers_is_no_lumped_row_piece_on_sg13g2(tmp_path, compiled_models):
    # the kit's model of 32 fingers of 0.30 um gives about a fifth less gate capacitance than 32 devices,
    # which is why the SG13G2 rows take the kit's multiplier and not fingers
    found = gate_ff(tmp_path, sg13g2_header(), 1.2, 0, {"fingers": ["sg13_lv_nmos w=9.6u l=0.13u ng=32"],
                                                         "many": ["sg13_lv_nmos w=0.3u l=0.13u m=32"]})
    assert found["fingers"] < 0.9 * found["many"]


def test_a_start_up_folder_without_its_file_fails(tmp_path, capsys, monkeypatch):
    (tmp_path / "init").mkdir()
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "init"))
    folder = run_folder(tmp_path, "sg13g2", sg13g2_header())
    assert ripple.main(["--run", str(folder), "--vdd", "1.2"]) == 1
    assert "ripple_estimate_ok" not in capsys.readouterr().out
