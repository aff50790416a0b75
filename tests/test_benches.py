"""The worse-sign pick, the offset search and the missing-figure cases of the bench decks.

Each deck runs in ngspice on the stand-ins of tests/cases/bench_standins.sp, whose outputs rise through
an RC, whose supply draws are set currents and whose decision is a set offset, so that every figure
has a value worked by hand. The column decks run on those of tests/cases/column_standins.sp.
"""
import importlib.util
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
STANDIN_PARAMS = {"r_dout": 1e3, "r_doutb": 1e3, "i_dout": 10e-6, "i_doutb": 10e-6, "i_pre": 10e-6,
                  "r_bitline": 1e6, "offset": 0.0, "memory": 0.0, "pre_n_reset": 0, "i_push": 0.0,
                  "gain_bl": 3.0, "gain_blb": 3.0, "sense": 1, "i_mirror": 30e-6,
                  "r_rail": 100.0, "c_rail": 0.16e-12, "i_rise": 2e-3, "i_fall": 1e-3, "dip_delay": 200e-12,
                  "dip_width": 50e-12, "droop_gain": 0.0}

# one 2.5 ns cycle, in which SAE lies above half VDD for 0.65 ns and PRE_N for 1.5 ns, each from the
# middle of its 50 ps rise to the middle of its 50 ps fall
CYCLE = 2.5e-9
SAE_HIGH = 0.65e-9
PRE_N_HIGH = 1.5e-9

# the lowered bitline is 0.1 V down for 1.4 ns and ramps for 50 ps each way
LOWERED = VDD - 0.1
LOWERED_TIME = 1.4e-9
RAMP = 50e-12

# 14 bisection steps over plus and minus VDD/2
RESOLUTION_MV = VDD / 2**14 * 1e3
NOT_DECIDED = "the offset is not printed because a trial left neither output decided"


def run_deck(tmp_path, deck, standins=None, **params):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    values = " ".join(f"{name}={value:g}" for name, value in {**STANDIN_PARAMS, **params}.items())
    (tmp_path / "standins.sp").write_text(standins if standins is not None else STANDINS.read_text())
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    title, *body = (ROOT / "benches" / f"{deck}.sp").read_text().splitlines(keepends=True)
    (tmp_path / "run.sp").write_text(title + f".param vdd={VDD} {values}\n.include standins.sp\n" + "".join(body))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def figures(log):
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", log, re.M)}


def figure(log, name):
    found = figures(log)
    if name not in found:
        pytest.fail(f"{name} is not printed\n{log}")
    return found[name]


def trials(log):
    return [(int(trial), float(value), int(decision))
            for trial, value, decision in re.findall(r"^trial (\d+) input (\S+) decision (\S+)\s*$", log, re.M)]


def rc_delay_ps(ohms):
    return ohms * C_OUT * math.log(2) * 1e12


def supply_fj(amps, seconds):
    return amps * seconds * VDD * 1e15


def bitline_fj(ohms):
    # v squared over R through one cycle, of the bitline held at VDD and of the lowered one
    held = VDD**2 * CYCLE
    ramps = 2 * RAMP * (VDD**2 + VDD * LOWERED + LOWERED**2) / 3
    lowered = VDD**2 * (CYCLE - LOWERED_TIME - 2 * RAMP) + LOWERED**2 * LOWERED_TIME + ramps
    return (held + lowered) / ohms * 1e15


@pytest.mark.parametrize("r_dout, r_doutb", [(1e3, 2e3), (2e3, 1e3)])
def test_delay_prints_the_slower_sign(tmp_path, r_dout, r_doutb):
    log = run_deck(tmp_path, "delay", r_dout=r_dout, r_doutb=r_doutb)
    assert figure(log, "t_sense_ps") == pytest.approx(rc_delay_ps(2e3), abs=1.0)


def test_delay_against_the_hand_value(tmp_path):
    # equal signs with 1 kOhm into 100 fF give R C ln 2 from SAE at half VDD to the output at half VDD
    log = run_deck(tmp_path, "delay", r_dout=1e3, r_doutb=1e3)
    assert figure(log, "t_sense_ps") == pytest.approx(rc_delay_ps(1e3), abs=1.0)


def test_delay_senses_while_pre_n_is_high(tmp_path):
    log = run_deck(tmp_path, "delay", pre_n_reset=1)
    assert figure(log, "t_sense_ps") == pytest.approx(rc_delay_ps(1e3), abs=1.0)


@pytest.mark.parametrize("r_dout, r_doutb", [(1e3, 1e9), (1e9, 1e3)])
def test_delay_with_one_sign_that_never_rises_prints_nothing(tmp_path, r_dout, r_doutb):
    log = run_deck(tmp_path, "delay", r_dout=r_dout, r_doutb=r_doutb)
    assert "t_sense_ps" not in figures(log)
    assert "the delay is not printed" in log


@pytest.mark.parametrize("i_dout, i_doutb", [(10e-6, 20e-6), (20e-6, 10e-6)])
def test_energy_prints_the_sign_that_draws_more(tmp_path, i_dout, i_doutb):
    log = run_deck(tmp_path, "energy", i_dout=i_dout, i_doutb=i_doutb)
    sense = supply_fj(20e-6, SAE_HIGH) + supply_fj(STANDIN_PARAMS["i_pre"], PRE_N_HIGH)
    sense += bitline_fj(STANDIN_PARAMS["r_bitline"])
    assert figure(log, "e_sa_fj") == pytest.approx(supply_fj(20e-6, SAE_HIGH), abs=0.2)
    assert figure(log, "e_sense_fj") == pytest.approx(sense, abs=0.2)
    assert figure(log, "e_next_fj") == pytest.approx(sense, abs=0.2)
    assert figure(log, "e_driver_fj") == pytest.approx(0.0, abs=0.01)


def test_energy_counts_the_pre_n_share_without_the_bare_driver(tmp_path):
    # the stand-in driver's own 50 uA would add 135 fJ if the driver with nothing attached were not taken off
    log = run_deck(tmp_path, "energy", i_pre=20e-6)
    assert figure(log, "e_pre_fj") == pytest.approx(supply_fj(20e-6, PRE_N_HIGH), abs=0.2)


def test_energy_counts_what_both_bitline_sources_deliver(tmp_path):
    log = run_deck(tmp_path, "energy", r_bitline=200e3)
    assert figure(log, "e_bitline_fj") == pytest.approx(bitline_fj(200e3), abs=0.2)


def test_energy_counts_nothing_for_charge_pushed_back_into_a_bitline(tmp_path):
    # 20 uA into BL for 0.65 ns would take 23.4 fJ off the figure if the returned energy were subtracted
    log = run_deck(tmp_path, "energy", r_bitline=1e12, i_push=20e-6)
    assert figure(log, "e_bitline_fj") == pytest.approx(0.0, abs=0.05)


def test_energy_senses_while_pre_n_is_high(tmp_path):
    log = run_deck(tmp_path, "energy", pre_n_reset=1)
    assert figure(log, "e_sa_fj") == pytest.approx(supply_fj(STANDIN_PARAMS["i_dout"], SAE_HIGH), abs=0.2)


def test_energy_without_sae_falls_prints_nothing(tmp_path):
    text = STANDINS.read_text()
    assert text.count("Bsae OUT VSS V = v(IN)") == 1
    stuck = text.replace("Bsae OUT VSS V = v(IN)", "Bsae OUT VSS V = v(VDDD)")
    log = run_deck(tmp_path, "energy", standins=stuck, i_doutb=20e-6)
    assert not {"e_sense_fj", "e_next_fj"} & set(figures(log))
    assert "the energy is not printed" in log


@pytest.mark.parametrize("offset", [0.0312, -0.0477])
def test_offset_finds_the_flip_within_the_resolution(tmp_path, offset):
    log = run_deck(tmp_path, "offset", offset=offset)
    assert figure(log, "vos_mv") == pytest.approx(offset * 1e3, abs=RESOLUTION_MV)


def test_offset_runs_sixteen_trials_from_both_range_edges_inwards(tmp_path):
    log = run_deck(tmp_path, "offset", offset=0.0312)
    found = trials(log)
    assert [trial for trial, _, _ in found] == list(range(16))
    assert found[0][1:] == (pytest.approx(VDD / 2), 1)
    assert found[1][1:] == (pytest.approx(-VDD / 2), -1)
    assert found[-1][1] == pytest.approx(0.0312, abs=2 * RESOLUTION_MV * 1e-3)


@pytest.mark.parametrize("offset, edge_mv", [(1.0, VDD / 2 * 1e3), (-1.0, -VDD / 2 * 1e3)])
def test_offset_beyond_the_range_prints_the_range_edge(tmp_path, offset, edge_mv):
    log = run_deck(tmp_path, "offset", offset=offset)
    assert figure(log, "vos_mv") == pytest.approx(edge_mv, abs=1e-6)


def test_offset_of_a_latch_that_never_decides_prints_nothing(tmp_path):
    log = run_deck(tmp_path, "offset", r_dout=1e9, r_doutb=1e9)
    assert "vos_mv" not in figures(log)
    assert NOT_DECIDED in log


@pytest.mark.parametrize("offset", [0.03, -0.03])
def test_offset_senses_the_opposite_sign_before_each_trial(tmp_path, offset):
    # the stand-in favours by 20 mV the sign of a full-range input sensed before, so the search finds the
    # offset made 20 mV worse only when that input took the other sign
    log = run_deck(tmp_path, "offset", offset=offset, memory=0.02)
    assert figure(log, "vos_mv") == pytest.approx((offset + math.copysign(0.02, offset)) * 1e3, abs=RESOLUTION_MV)


def test_offset_reads_the_decision_before_pre_n_resets_the_latch(tmp_path):
    log = run_deck(tmp_path, "offset", offset=0.0312, pre_n_reset=1)
    assert figure(log, "vos_mv") == pytest.approx(31.2, abs=RESOLUTION_MV)


# the mirror decision: a split of at least the 100 mV input, in the input's sense, in both signs
@pytest.mark.parametrize("gain_bl, gain_blb", [(3.0, 1.5), (1.5, 3.0)])
def test_mirror_decision_prints_the_lesser_split(tmp_path, gain_bl, gain_blb):
    log = run_deck(tmp_path, "mirror_decision", gain_bl=gain_bl, gain_blb=gain_blb)
    assert figure(log, "split_mv") == pytest.approx(150.0, rel=1e-3)
    assert figure(log, "decision_ok") == 1


@pytest.mark.parametrize("gain, ok", [(0.99, 0), (1.01, 1)])
def test_mirror_decision_just_either_side_of_the_input(tmp_path, gain, ok):
    log = run_deck(tmp_path, "mirror_decision", gain_blb=gain)
    assert figure(log, "split_mv") == pytest.approx(gain * 100, rel=1e-3)
    assert figure(log, "decision_ok") == ok


def test_mirror_decision_of_the_wrong_sense_fails(tmp_path):
    log = run_deck(tmp_path, "mirror_decision", sense=-1)
    assert figure(log, "split_mv") == pytest.approx(-300.0, rel=1e-3)
    assert figure(log, "decision_ok") == 0


def test_mirror_decision_reads_the_current_of_one_amplifier(tmp_path):
    log = run_deck(tmp_path, "mirror_decision", i_mirror=40e-6)
    assert figure(log, "i_sense_ua") == pytest.approx(40.0, rel=1e-3)


def test_mirror_decision_of_an_amplifier_never_enabled_fails(tmp_path):
    log = run_deck(tmp_path, "mirror_decision", standins=STANDINS.read_text().replace(
        "Benable on VSS V = u(v(SAE) - v(VDD) / 2)", "Benable on VSS V = 0"))
    assert figure(log, "split_mv") == pytest.approx(0.0, abs=1e-3)
    assert figure(log, "decision_ok") == 0


# the ripple bench: the stand-in decoder draws a set current for dip_width, dip_delay after the address
# edge's middle, and the stand-in rail is r_rail with c_rail, so the dip falls as 1 - exp(-t / RC)
RAIL_TAU = STANDIN_PARAMS["r_rail"] * STANDIN_PARAMS["c_rail"]
EDGE_MIDDLE_PS = 10.0
PHASE = re.compile(r"^phase (\S+) ps placed (\S+) after (\d+) corrections BL above BLB right (\d) dip error (\S+) ps "
                   r"BLB above BL right (\d) dip error (\S+) ps\s*$", re.M)
# the deck's steps are at most 5 ps, so a time read from a run lies within a step of its hand value
STEP_PS = 5.0


def ripple_pct(amps):
    dip = amps * STANDIN_PARAMS["r_rail"] * (1 - math.exp(-STANDIN_PARAMS["dip_width"] / RAIL_TAU))
    return dip / VDD * 100


def phases(log):
    return {int(phase): (int(placed), int(tries), int(right_bl), float(error_bl), int(right_blb), float(error_blb))
            for phase, placed, tries, right_bl, error_bl, right_blb, error_blb in PHASE.findall(log)}


def lagging_sae(lag):
    # the stand-in SAE lags its input by lag once its supply has fallen 50 mV below vdd, as a driver
    # slowed by a dip before SAE, so the run without ripple sees no lag and the runs with it do
    text = STANDINS.read_text()
    old = "Bsae OUT VSS V = v(IN)"
    assert text.count(old) == 1
    new = "\n".join([f"Tlag IN VSS lagged VSS Z0=1k TD={lag:g}", "Rlag lagged VSS 1k",
                     "Bseen VSS seen I = 1e-3 * u(vdd - 0.05 - v(VDDD))", "Cseen seen VSS 1f", "Rseen seen VSS 1e12",
                     "Bsae OUT VSS V = v(IN) * u(0.5 - v(seen)) + v(lagged) * u(v(seen) - 0.5)"])
    return text.replace(old, new)


@pytest.mark.parametrize("i_rise, i_fall", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_ripple_prints_the_worse_direction(tmp_path, i_rise, i_fall):
    log = run_deck(tmp_path, "ripple", i_rise=i_rise, i_fall=i_fall)
    assert figure(log, "rise_pct") == pytest.approx(ripple_pct(i_rise), rel=0.02)
    assert figure(log, "fall_pct") == pytest.approx(ripple_pct(i_fall), rel=0.02)
    assert figure(log, "ripple_pct") == pytest.approx(ripple_pct(2e-3), rel=0.02)


def test_ripple_times_the_dip_from_the_address_edge(tmp_path):
    log = run_deck(tmp_path, "ripple", dip_delay=300e-12)
    hand_ps = EDGE_MIDDLE_PS + 300 + STANDIN_PARAMS["dip_width"] * 1e12
    assert figure(log, "dip_ps") == pytest.approx(hand_ps, abs=STEP_PS)


def test_ripple_places_the_dip_at_each_phase_and_decides_right(tmp_path):
    log = run_deck(tmp_path, "ripple")
    found = phases(log)
    assert sorted(found) == [-100, 0, 100]
    for placed, tries, right_bl, error_bl, right_blb, error_blb in found.values():
        assert (placed, tries, right_bl, right_blb) == (1, 0, 1, 1)
        assert abs(error_bl) <= STEP_PS and abs(error_blb) <= STEP_PS
    assert figure(log, "decision_ok") == 1


@pytest.mark.parametrize("gain, right_at_sae", [(1.0, (0, 1)), (-1.0, (1, 0))])
def test_ripple_with_one_wrong_decision_fails(tmp_path, gain, right_at_sae):
    # a droop of about 0.19 V at SAE moves the stand-in's offset by gain times it, past the 50 mV input of
    # one sign, and only the dip that lands at SAE reaches the decision
    log = run_deck(tmp_path, "ripple", droop_gain=gain)
    right = {phase: (values[2], values[4]) for phase, values in phases(log).items()}
    assert right == {-100: (1, 1), 0: right_at_sae, 100: (1, 1)}
    assert figure(log, "decision_ok") == 0


@pytest.mark.parametrize("lag, tries", [(20e-12, 0), (30e-12, 1)])
def test_ripple_places_again_a_dip_just_past_the_window(tmp_path, lag, tries):
    # SAE that lags by 20 ps under a dip leaves the dip 20 ps early, inside the 25 ps window, and by 30 ps
    # leaves it outside, so the edge is placed once more by the error; the dip after SAE sees no lag
    log = run_deck(tmp_path, "ripple", standins=lagging_sae(lag))
    found = phases(log)
    for phase in (-100, 0):
        placed, found_tries, _, error_bl, _, error_blb = found[phase]
        assert (placed, found_tries) == (1, tries)
        expected = -lag * 1e12 if tries == 0 else 0.0
        assert error_bl == pytest.approx(expected, abs=STEP_PS)
        assert error_blb == pytest.approx(expected, abs=STEP_PS)
    assert found[100][:2] == (1, 0)
    assert figure(log, "decision_ok") == 1


def test_ripple_with_the_latch_drawing_the_deepest_dip_fails(tmp_path):
    # the stand-in latch draws 3 mA from SAE on, 0.3 V on its rail against the decoder's 0.19 V, so the
    # rail's minimum lies where no placement of the address edge can put it
    log = run_deck(tmp_path, "ripple", i_dout=3e-3, i_doutb=3e-3)
    found = phases(log)
    assert any(placed == -1 for placed, *_ in found.values())
    assert figure(log, "decision_ok") == 0


def test_ripple_with_sae_that_never_rises_prints_no_decision(tmp_path):
    stuck = STANDINS.read_text().replace("Bsae OUT VSS V = v(IN)", "Bsae OUT VSS V = 0")
    log = run_deck(tmp_path, "ripple", standins=stuck)
    assert "decision_ok" not in figures(log)
    assert "the decisions are not judged because SAE did not cross half VDD" in log
    assert figure(log, "ripple_pct") == pytest.approx(ripple_pct(2e-3), rel=0.02)


# the column benches run on the stand-ins of tests/cases/column_standins.sp, whose drivers follow their
# inputs, whose cells draw a set current into bitlines of c_bl and whose latch passes the bitline split
# to q and qb times q_ratio
COLUMN_STANDINS = Path(__file__).parent / "cases" / "column_standins.sp"
COLUMN_PARAMS = {"c_bl": 20e-15, "i_near": 20e-6, "i_far": 20e-6, "i_leak": 0.0, "q_ratio": 1.0, "flip_rate": 0.0,
                 "cell_sense": 1, "stuck_cell": -1, "memory_one": 0.0, "memory_zero": 0.0, "sense": 1,
                 "wrong_from": -1.0, "wrong_to": -1.0, "r_dout": 1e3, "r_doutb": 1e3, "kick_bl": 0.0,
                 "kick_blb": 0.0, "kick_down": 0.0}
READ_LINE = re.compile(r"^read cell (\d+) data (\d) develop_ps (\S+) split_bl_mv (\S+) split_q_mv (\S+)\s*$", re.M)
COLUMN_FIGURES = {"read_ok", "cell_kept", "t_read_ps", "split_q_mv", "split_bl_mv", "memory_mv"}

# SAE's input rises 0.15 ns after the word line's, and the drivers add nothing
DEVELOP_PS = 150.0
# the word line and the cell current start as the word line crosses half VDD, and the deck steps by at
# most 2 ps, so a split of 1 V/ns lies within 2 mV of its hand value
SPLIT_MV = 2.0


def run_column(tmp_path, deck, standins=None, **params):
    text = standins if standins is not None else COLUMN_STANDINS.read_text()
    return run_deck(tmp_path, deck, standins=text, **{**COLUMN_PARAMS, **params})


def split_mv(amps, seconds=DEVELOP_PS * 1e-12):
    return amps * seconds / COLUMN_PARAMS["c_bl"] * 1e3


def read_lines(log):
    return {(int(cell), int(data)): (float(develop), float(bl), float(q))
            for cell, data, develop, bl, q in READ_LINE.findall(log)}


def test_column_read_against_the_hand_values(tmp_path):
    log = run_column(tmp_path, "column_read")
    lines = read_lines(log)
    assert sorted(lines) == [(0, 0), (0, 1), (15, 0), (15, 1)]
    for develop, bl, q in lines.values():
        assert develop == pytest.approx(DEVELOP_PS, abs=1.0)
        assert bl == pytest.approx(split_mv(20e-6), abs=SPLIT_MV)
        assert q == pytest.approx(split_mv(20e-6), abs=SPLIT_MV)
    assert figure(log, "read_ok") == 1
    assert figure(log, "cell_kept") == 1
    assert figure(log, "t_read_ps") == pytest.approx(DEVELOP_PS + rc_delay_ps(1e3), abs=2.0)
    assert figure(log, "memory_mv") == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("i_near, i_far", [(20e-6, 10e-6), (10e-6, 20e-6)])
def test_column_read_prints_the_least_split(tmp_path, i_near, i_far):
    log = run_column(tmp_path, "column_read", i_near=i_near, i_far=i_far)
    assert figure(log, "split_bl_mv") == pytest.approx(split_mv(10e-6), abs=SPLIT_MV)
    assert figure(log, "split_q_mv") == pytest.approx(split_mv(10e-6), abs=SPLIT_MV)
    assert figure(log, "read_ok") == 1


@pytest.mark.parametrize("r_dout, r_doutb", [(1e3, 2e3), (2e3, 1e3)])
def test_column_read_prints_the_slower_read(tmp_path, r_dout, r_doutb):
    log = run_column(tmp_path, "column_read", r_dout=r_dout, r_doutb=r_doutb)
    assert figure(log, "t_read_ps") == pytest.approx(DEVELOP_PS + rc_delay_ps(2e3), abs=2.0)


@pytest.mark.parametrize("q_ratio, ok", [(0.33, 0), (0.34, 1)])
def test_column_read_split_at_q_just_either_side_of_50_mv(tmp_path, q_ratio, ok):
    # 150 mV at the bitlines gives 49.5 mV and 51 mV at q
    log = run_column(tmp_path, "column_read", q_ratio=q_ratio)
    assert figure(log, "split_q_mv") == pytest.approx(q_ratio * split_mv(20e-6), abs=q_ratio * SPLIT_MV)
    assert figure(log, "split_bl_mv") == pytest.approx(split_mv(20e-6), abs=SPLIT_MV)
    assert figure(log, "read_ok") == ok


def test_column_read_of_a_cell_that_reads_the_wrong_way_fails(tmp_path):
    log = run_column(tmp_path, "column_read", cell_sense=-1)
    assert figure(log, "split_q_mv") == pytest.approx(-split_mv(20e-6), abs=SPLIT_MV)
    assert figure(log, "read_ok") == 0
    assert "t_read_ps" not in figures(log)


def test_column_read_with_the_right_split_and_the_wrong_output_fails(tmp_path):
    log = run_column(tmp_path, "column_read", sense=-1)
    assert figure(log, "split_q_mv") == pytest.approx(split_mv(20e-6), abs=SPLIT_MV)
    assert figure(log, "read_ok") == 0


@pytest.mark.parametrize("r_dout, r_doutb", [(1e9, 1e3), (1e3, 1e9)])
def test_column_read_with_an_output_that_never_rises_fails(tmp_path, r_dout, r_doutb):
    log = run_column(tmp_path, "column_read", r_dout=r_dout, r_doutb=r_doutb)
    assert figure(log, "read_ok") == 0
    assert "t_read_ps" not in figures(log)
    assert "the read delay is not printed" in log


def test_column_read_of_a_cell_that_flips_after_the_decision_fails_cell_kept(tmp_path):
    # q moves 2 V/ns towards the other rail against a hold of 1 V/ns per volt, so it crosses half VDD
    # 0.6 ns after the word line rises, after SAE and before the word line falls
    log = run_column(tmp_path, "column_read", flip_rate=2e9)
    assert figure(log, "read_ok") == 1
    assert figure(log, "cell_kept") == 0


def test_column_read_of_a_cell_that_cannot_be_written_fails(tmp_path):
    # cell 0 keeps the other data from .ic, so both of its reads are wrong
    log = run_column(tmp_path, "column_read", stuck_cell=0)
    assert figure(log, "read_ok") == 0


def test_column_read_holds_the_other_data_in_the_cells_not_read(tmp_path):
    # the 15 cells not read leak from the line that the read cell leaves high, and the read cell leaks
    # from the other, for 250 ps from the rise of PRE_N and through the 1 kOhm precharge before it
    leak = 0.1e-6
    net = 14 * leak * (split_mv(1.0, 250e-12) + 1e3 * 1e3)
    log = run_column(tmp_path, "column_read", i_leak=leak)
    assert figure(log, "split_bl_mv") == pytest.approx(split_mv(20e-6) - net, abs=SPLIT_MV)


@pytest.mark.parametrize("memory_one, memory_zero", [(0.2e-3, 0.4e-3), (0.4e-3, 0.2e-3)])
def test_column_read_prints_the_larger_memory(tmp_path, memory_one, memory_zero):
    log = run_column(tmp_path, "column_read", memory_one=memory_one, memory_zero=memory_zero)
    assert figure(log, "memory_mv") == pytest.approx(0.4, abs=1e-3)


@pytest.mark.parametrize("memory_one, memory_zero, printed", [(-0.3e-3, -0.1e-3, -0.3), (-0.1e-3, -0.3e-3, -0.3),
                                                              (-0.3e-3, 0.2e-3, -0.3), (0.2e-3, -0.3e-3, -0.3)])
def test_column_read_signs_the_memory_by_the_decision_before_it(tmp_path, memory_one, memory_zero, printed):
    # a split that opposes the previous decision is negative, and the one farthest from zero is printed
    log = run_column(tmp_path, "column_read", memory_one=memory_one, memory_zero=memory_zero)
    assert figure(log, "memory_mv") == pytest.approx(printed, abs=1e-3)


@pytest.mark.parametrize("old, new", [("Bsae OUT VSS V = v(IN)", "Bsae OUT VSS V = 0"),
                                      ("Bword WL VSS V = v(IN)", "Bword WL VSS V = 0")])
def test_column_read_without_a_crossing_prints_nothing(tmp_path, old, new):
    text = COLUMN_STANDINS.read_text()
    assert text.count(old) == 1
    log = run_column(tmp_path, "column_read", standins=text.replace(old, new))
    assert not COLUMN_FIGURES & set(figures(log))
    assert "the read is not judged" in log


# the march deck is written by benches/march.py, whose operations and timing the tests take
def march_script():
    spec = importlib.util.spec_from_file_location("march", ROOT / "benches" / "march.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_march_deck_is_what_the_script_writes():
    assert (ROOT / "benches" / "column_march.sp").read_text() == march_script().deck()


def pwl_times(deck, name):
    """The times in ns of a PWL source of a deck, its continuation lines joined."""
    text = (ROOT / "benches" / f"{deck}.sp").read_text().replace("\n+", "")
    found = re.search(rf"^{name} \S+ 0 pwl\((.*)\)\s*$", text, re.M)
    if found is None:
        pytest.fail(f"{deck}.sp has no PWL source {name}")
    return [float(point[:-1]) for point in found.group(1).split()[::2] if point.endswith("n")]


def test_march_keeps_the_timing_rules_of_the_read():
    script = march_script()
    read = (ROOT / "benches" / "column_read.sp").read_text()
    march = (ROOT / "benches" / "column_march.sp").read_text()
    precharge = re.compile(r"^Vprecharge precharge 0 pulse\(0 \{vdd\} (.*)\)\s*$", re.M)
    scale = {"n": 1e-9, "p": 1e-12}
    read_pulse, march_pulse = ([float(value[:-1]) * scale[value[-1]] for value in found.group(1).split()]
                               for found in (precharge.search(read), precharge.search(march)))
    assert read_pulse == pytest.approx(march_pulse)
    ramp = script.RAMP
    assert pwl_times("column_read", "Vword0")[:4] == pytest.approx(
        [script.WORD_RISE, script.WORD_RISE + ramp, script.WORD_FALL, script.WORD_FALL + ramp])
    assert pwl_times("column_read", "Venable")[:4] == pytest.approx(
        [script.CYCLE + script.ENABLE_RISE, script.CYCLE + script.ENABLE_RISE + ramp,
         script.CYCLE + script.ENABLE_FALL, script.CYCLE + script.ENABLE_FALL + ramp])
    assert pwl_times("column_read", "Vwrite_bl")[:4] == pytest.approx(
        [script.PRECHARGE, script.PRECHARGE + ramp, script.WRITE_FALL, script.WRITE_FALL + ramp])


def test_march_runs_march_c_minus_over_sixteen_cells():
    ops = march_script().operations()
    assert len(ops) == 160
    assert sum(kind == "r" for _, kind, _ in ops) == 80
    assert ops[:2] == [(0, "w", 0), (1, "w", 0)]
    assert ops[16:18] == [(0, "r", 0), (0, "w", 1)]
    assert ops[48:50] == [(0, "r", 1), (0, "w", 0)]
    assert ops[80:82] == [(15, "r", 0), (15, "w", 1)]
    assert ops[112:114] == [(15, "r", 1), (15, "w", 0)]
    assert ops[-1] == (15, "r", 0)


def test_column_march_reads_all_80_values(tmp_path):
    log = run_column(tmp_path, "column_march")
    assert figure(log, "reads_right") == 80
    assert figure(log, "pattern_ok") == 1


def test_column_march_with_one_wrong_read_fails(tmp_path):
    # the latch decides the wrong way only around the SAE edge of the sixth read, cell 5 in the first
    # read element, whose cycle starts at 26 cycles
    script = march_script()
    enable = (26 * script.CYCLE + script.ENABLE_RISE) * 1e-9
    log = run_column(tmp_path, "column_march", wrong_from=enable - 0.3e-9, wrong_to=enable + 0.3e-9)
    assert "read 5 of cell 5 with data 0 is wrong or undecided" in log
    assert figure(log, "reads_right") == 79
    assert figure(log, "pattern_ok") == 0


def test_column_march_with_a_cell_that_cannot_be_written_fails(tmp_path):
    # the cell keeps the 1 that .ic gave it, so its three reads of 0 are wrong
    log = run_column(tmp_path, "column_march", stuck_cell=6)
    assert figure(log, "reads_right") == 77
    assert figure(log, "pattern_ok") == 0


def test_column_march_with_an_output_that_never_rises_fails(tmp_path):
    # only the 48 reads of 0, which DOUTB gives, are right
    log = run_column(tmp_path, "column_march", r_dout=1e9)
    assert figure(log, "reads_right") == 48
    assert figure(log, "pattern_ok") == 0


# the kickback deck: SAE couples into a line of c_bl through kick, so the line moves by 0.9 VDD
# kick / (kick + c_bl) from SAE at a tenth of VDD to SAE at VDD
def kick_mv(kick):
    return 0.9 * VDD * kick / (kick + COLUMN_PARAMS["c_bl"]) * 1e3


KICK_LINE = re.compile(r"^kick cycle (\d) line (\w+) up_mv (\S+) down_mv (\S+)\s*$", re.M)


@pytest.mark.parametrize("kick_bl, kick_blb", [(2e-15, 1e-15), (1e-15, 2e-15)])
def test_kickback_prints_the_larger_line(tmp_path, kick_bl, kick_blb):
    log = run_column(tmp_path, "kickback", kick_bl=kick_bl, kick_blb=kick_blb)
    for cycle, line, up, down in KICK_LINE.findall(log):
        kick = kick_bl if line == "bl" else kick_blb
        assert float(up) == pytest.approx(kick_mv(kick), abs=0.5)
        assert float(down) < 0.5
    assert len(KICK_LINE.findall(log)) == 4
    assert figure(log, "kick_mv") == pytest.approx(kick_mv(2e-15), abs=0.5)


def test_kickback_counts_a_line_pulled_down(tmp_path):
    log = run_column(tmp_path, "kickback", kick_down=1e-15)
    for cycle, line, up, down in KICK_LINE.findall(log):
        assert float(up) < 0.5
        assert float(down) == pytest.approx(kick_mv(1e-15), abs=0.5)
    assert figure(log, "kick_mv") == pytest.approx(kick_mv(1e-15), abs=0.5)


def test_kickback_sets_a_split_of_100_mv_of_each_sign(tmp_path):
    log = run_column(tmp_path, "kickback")
    splits = dict(re.findall(r"^split cycle (\d) bl_less_blb_mv (\S+)\s*$", log, re.M))
    assert float(splits["0"]) == pytest.approx(100.0, abs=0.1)
    assert float(splits["1"]) == pytest.approx(-100.0, abs=0.1)


# a current drawn from BL after the switches open moves the split by drain times about 49 ps over c_bl
# before SAE crosses a tenth of VDD, down in the first cycle and up in the second
@pytest.mark.parametrize("drain, printed", [(3.0e-6, True), (5.0e-6, False)])
def test_kickback_needs_a_split_of_100_mv_within_10_mv(tmp_path, drain, printed):
    text = COLUMN_STANDINS.read_text() + "\nIdrain bl vss {drain}\n"
    log = run_column(tmp_path, "kickback", standins=text, drain=drain)
    splits = dict(re.findall(r"^split cycle (\d) bl_less_blb_mv (\S+)\s*$", log, re.M))
    moved = drain * 49e-12 / COLUMN_PARAMS["c_bl"] * 1e3
    assert float(splits["0"]) == pytest.approx(100.0 - moved, abs=1.0)
    assert float(splits["1"]) == pytest.approx(-100.0 - moved, abs=1.0)
    assert ("kick_mv" in figures(log)) == printed
    assert ("not 100 mV within 10 mV" in log) != printed


def test_kickback_without_sae_prints_nothing(tmp_path):
    text = COLUMN_STANDINS.read_text().replace("Bsae OUT VSS V = v(IN)", "Bsae OUT VSS V = 0")
    log = run_column(tmp_path, "kickback", standins=text, kick_bl=1e-15)
    assert "kick_mv" not in figures(log)
    assert "the kickback is not printed" in log
