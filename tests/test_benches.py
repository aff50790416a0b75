"""The worse-sign pick and the missing-figure cases of the delay and energy decks.

Each deck runs in ngspice on the stand-ins of tests/cases/bench_standins.sp, whose outputs rise through
an RC and whose supply draw is a set current, so that every figure has a value worked by hand.
"""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STANDINS = Path(__file__).parent / "cases" / "bench_standins.sp"
VDD = 1.8
C_OUT = 100e-15
# SAE lies above half VDD from the middle of its 50 ps rise to the middle of its 50 ps fall, 1 ns apart
T_HIGH = 1.05e-9


def run_deck(tmp_path, deck, params, standins=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    standins_path = tmp_path / "standins.sp"
    standins_path.write_text(standins if standins is not None else STANDINS.read_text())
    title, *body = (ROOT / "benches" / f"{deck}.sp").read_text().splitlines(keepends=True)
    (tmp_path / "run.sp").write_text(title + f".param vdd={VDD} {params}\n.include standins.sp\n" + "".join(body))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def figures(log):
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", log, re.M)}


def rc_delay_ps(ohms):
    return ohms * C_OUT * math.log(2) * 1e12


def drawn_fj(amps):
    return amps * T_HIGH * VDD * 1e15


@pytest.mark.parametrize("r_dout, r_doutb", [(1e3, 2e3), (2e3, 1e3)])
def test_delay_prints_the_slower_sign(tmp_path, r_dout, r_doutb):
    log = run_deck(tmp_path, "delay", f"r_dout={r_dout:g} r_doutb={r_doutb:g} i_dout=10u i_doutb=10u")
    assert figures(log)["t_sense_ps"] == pytest.approx(rc_delay_ps(2e3), abs=1.0)


def test_delay_against_the_hand_value(tmp_path):
    # equal signs, 1 kOhm into 100 fF: R C ln 2 from SAE at half VDD to the output at half VDD
    log = run_deck(tmp_path, "delay", "r_dout=1k r_doutb=1k i_dout=10u i_doutb=10u")
    assert figures(log)["t_sense_ps"] == pytest.approx(rc_delay_ps(1e3), abs=1.0)


@pytest.mark.parametrize("r_dout, r_doutb", [(1e3, 1e9), (1e9, 1e3)])
def test_delay_with_one_sign_that_never_rises_prints_nothing(tmp_path, r_dout, r_doutb):
    log = run_deck(tmp_path, "delay", f"r_dout={r_dout:g} r_doutb={r_doutb:g} i_dout=10u i_doutb=10u")
    assert "t_sense_ps" not in figures(log)
    assert "the delay is not printed" in log


@pytest.mark.parametrize("i_dout, i_doutb", [(10e-6, 20e-6), (20e-6, 10e-6)])
def test_energy_prints_the_sign_that_draws_more(tmp_path, i_dout, i_doutb):
    log = run_deck(tmp_path, "energy", f"r_dout=1k r_doutb=1k i_dout={i_dout:g} i_doutb={i_doutb:g}")
    found = figures(log)
    assert found["e_sense_fj"] == pytest.approx(drawn_fj(20e-6), abs=0.2)
    assert found["e_next_fj"] == pytest.approx(drawn_fj(20e-6), abs=0.2)
    assert found["e_driver_fj"] == pytest.approx(0.0, abs=0.01)


def test_energy_without_sae_falls_prints_nothing(tmp_path):
    text = STANDINS.read_text()
    assert "Bout OUT VSS V = v(IN)" in text
    stuck = text.replace("Bout OUT VSS V = v(IN)", "Bout OUT VSS V = v(VDDD)")
    log = run_deck(tmp_path, "energy", "r_dout=1k r_doutb=1k i_dout=10u i_doutb=20u", standins=stuck)
    assert not {"e_sense_fj", "e_next_fj"} & set(figures(log))
    assert "the energy is not printed" in log
