import math
from pathlib import Path

import pytest

from farsen.analysis import offset
from farsen.analysis.figures import FigureError
from farsen.analysis.netlist import NetlistError, junction, loads
from farsen.analysis.offset import (Mismatch, OffsetError, Overdrive, Share, fault_estimate, quadrature,
                                    read_netlist, read_vos, shifted)

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "sa_latch_extracted.spice"
MODELS = CASES / "offset"
NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8"


def mismatch(global_text=None, fet_text=None):
    return Mismatch(global_text if global_text is not None else (MODELS / "models_global.spice").read_text(),
                    fet_text if fet_text is not None else (MODELS / "models_fet.spice").read_text())


# threshold sigma

def test_nmos_sigma_by_hand():
    # 4 mV um / sqrt(1.3 x 0.5) times the short-channel factor 0.01 x 8 / 0.5 + 0.92
    assert mismatch().sigma(NMOS, 1.3, 0.5) == pytest.approx(4e-3 / math.sqrt(0.65) * 1.08, rel=1e-9)


def test_pmos_sigma_takes_no_short_channel_factor():
    assert mismatch().sigma(PMOS, 0.42, 0.15) == pytest.approx(6e-3 / math.sqrt(0.063), rel=1e-9)


def test_sigma_falls_with_area():
    found = mismatch()
    assert found.sigma(NMOS, 2.6, 0.5) < found.sigma(NMOS, 1.3, 0.5)


def test_no_mismatch_constants():
    with pytest.raises(OffsetError, match="sw_mm_"):
        mismatch(global_text="* nothing here\n")


def test_unknown_model():
    with pytest.raises(OffsetError, match="no .subckt sky130_fd_pr__nfet_01v8_lvt"):
        mismatch().sigma("sky130_fd_pr__nfet_01v8_lvt", 1.0, 0.5)


def test_model_without_delvto():
    text = (MODELS / "models_fet.spice").read_text().replace("+ delvto = {swx_vth*(0.01*8/l+0.92)}", "")
    with pytest.raises(OffsetError, match="no delvto"):
        mismatch(fet_text=text).sigma(NMOS, 1.0, 0.5)


def test_garbled_expression():
    text = (MODELS / "models_fet.spice").read_text().replace("(0.01*8/l+0.92)", "(0.01*8/l+0.92")
    with pytest.raises(OffsetError, match="cannot evaluate"):
        mismatch(fet_text=text).sigma(NMOS, 1.0, 0.5)


def test_unknown_name_in_expression():
    text = (MODELS / "models_fet.spice").read_text().replace("0.01*8/l", "0.01*8/lr")
    with pytest.raises(OffsetError, match="cannot read 'lr'"):
        mismatch(fet_text=text).sigma(NMOS, 1.0, 0.5)


def test_unknown_kit():
    with pytest.raises(OffsetError, match="nokit"):
        Mismatch.of_kit("nokit")


def test_missing_kit_files(tmp_path):
    with pytest.raises(OffsetError, match="cannot be read"):
        Mismatch.of_kit("sky130", pdk_root=tmp_path)


# shifted gate

def test_shifted_gate():
    text = shifted(NETLIST.read_text(), "X5", 0.0058)
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("X5 "))
    assert lines[index].split()[2] == "gate_shift"
    assert lines[index + 1] == "Vgate_shift qb gate_shift 0.0058"
    assert text.count("gate_shift") == 3


def test_shifted_gate_of_a_missing_device():
    with pytest.raises(OffsetError, match="no device X99"):
        shifted(NETLIST.read_text(), "X99", 0.01)


def test_shifted_gate_of_a_device_named_twice():
    text = NETLIST.read_text().replace(".ends", "X5 q qb tail VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.5\n.ends")
    with pytest.raises(OffsetError, match="twice"):
        shifted(text, "X5", 0.01)


# offset bench output

TRIALS = """trial 0 input 0.9 decision 1
trial 1 input -0.9 decision -1
trial 2 input 0 decision -1
trial 3 input 0.45 decision 1
"""


def test_read_vos():
    assert read_vos(TRIALS + "vos_mv = 1.25e+00\n") == pytest.approx(1.25)


def test_read_vos_twice():
    with pytest.raises(FigureError, match="2 lines"):
        read_vos("vos_mv = 1\nvos_mv = 2\n")


def test_read_vos_garbled():
    with pytest.raises(FigureError, match="not a number"):
        read_vos("vos_mv = 1.2.3\n")


def test_read_vos_not_a_number():
    with pytest.raises(FigureError, match="not a number"):
        read_vos("vos_mv = nan\n")


def test_undecided_trial_inside_a_narrow_bracket():
    log = ("trial 0 input 0.9 decision 1\ntrial 1 input -0.9 decision -1\ntrial 2 input 0.0007 decision -1\n"
           "trial 3 input 0.0009 decision 1\ntrial 4 input 0.0008 decision 0\n"
           "the offset is not printed because a trial left neither output decided\n")
    assert read_vos(log) == pytest.approx(0.8)


def test_undecided_trial_inside_a_wide_bracket():
    log = TRIALS.replace("trial 3 input 0.45 decision 1", "trial 3 input 0.45 decision 0")
    with pytest.raises(OffsetError, match="do not bracket"):
        read_vos(log)


def test_undecided_range_edge():
    with pytest.raises(OffsetError, match="do not bracket"):
        read_vos("trial 0 input 0.9 decision 0\n")


def test_no_figure_and_a_decided_last_trial():
    with pytest.raises(OffsetError, match="last trial was decided"):
        read_vos(TRIALS)


def test_no_figure_and_no_trials():
    with pytest.raises(OffsetError, match="no trials"):
        read_vos("ngspice ended early\n")


def test_garbled_trial_line():
    with pytest.raises(OffsetError, match="cannot read the trial line"):
        read_vos("trial 0 input 0.9 decision maybe\n")


# quadrature sum

def share(value):
    return Share("X1", NMOS, "qb", "q", "tail", 1.3e-6, 0.5e-6, 5.8e-3, share=value)


def test_quadrature_by_hand():
    assert quadrature([share(3.0), share(-4.0)]) == pytest.approx(5.0)


def test_quadrature_with_a_missing_share():
    with pytest.raises(OffsetError, match="no share"):
        quadrature([share(3.0), share(math.nan)])


def test_quadrature_of_nothing():
    with pytest.raises(OffsetError, match="no share"):
        quadrature([])


def test_shares_carry_the_kit_sigma():
    rows = offset.shares_of(read_netlist(NETLIST), mismatch())
    pair = next(row for row in rows if row.device == "X5")
    assert pair.sigma_vt == pytest.approx(4e-3 / math.sqrt(0.65) * 1.08, rel=1e-9)
    assert len(rows) == len(read_netlist(NETLIST).devices)


# fault offset

def test_logarithmic_mean_by_hand():
    assert Overdrive(0.8, 0.2).mean() == pytest.approx(0.6 / math.log(4))


@pytest.mark.parametrize("start, metastable", [(0.2, 0.8), (0.5, 0.5), (0.5, 0.0)])
def test_overdrive_out_of_order(start, metastable):
    with pytest.raises(OffsetError, match="overdrive"):
        Overdrive(start, metastable).mean()


def test_fault_estimate_by_hand():
    netlist = read_netlist(NETLIST)
    side_b = [device for device in netlist.devices if device.name in ("X7", "X8")]
    drain = junction(side_b[0], "drain") + junction(side_b[1], "source")
    # X7 drain and X8 source on qb: cj 1.35e-3 x 0.18 um2, cjsw x 0.3 um and cjswg x 1.3 um each
    assert drain == pytest.approx(2 * (1.35e-3 * 0.18e-12 + 3.67354204e-11 * 0.3e-6 + 2.38232788e-10 * 1.3e-6))
    node = loads(netlist)["qb"].total
    # qb of the hand case of the energy estimate, its falling row with the channel that it gates put back
    assert node == pytest.approx((12.6786 + 10.8223) * 1e-15, abs=2e-19)
    cut = drain / 2
    hand = 0.5 * (0.6 / math.log(4)) * ((0.5 / 0.75) - cut / (node - cut / 2))
    found = fault_estimate(netlist, Overdrive(0.8, 0.2))
    assert found.vos == pytest.approx(hand, rel=1e-9)
    assert found.vos > 0


def test_fault_estimate_grows_as_side_b_narrows():
    netlist = read_netlist(NETLIST)
    assert fault_estimate(netlist, Overdrive(0.8, 0.2), 0.25).vos > fault_estimate(netlist, Overdrive(0.8, 0.2), 0.5).vos


@pytest.mark.parametrize("ratio", [0.0, 1.0, 1.5])
def test_fault_ratio_out_of_range(ratio):
    with pytest.raises(OffsetError, match="width ratio"):
        fault_estimate(read_netlist(NETLIST), Overdrive(0.8, 0.2), ratio)


def test_fault_estimate_of_an_unequal_pair(tmp_path):
    text = NETLIST.read_text().replace("X7 qb q tail VSS sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.6 as=0.18 ps=1.6 w=1.3",
                                       "X7 qb q tail VSS sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.6 as=0.18 ps=1.6 w=0.65")
    path = tmp_path / "sa_latch.spice"
    path.write_text(text)
    with pytest.raises(OffsetError, match="side A and"):
        fault_estimate(read_netlist(path), Overdrive(0.8, 0.2))


def test_fault_estimate_without_side_b(tmp_path):
    text = "\n".join(line for line in NETLIST.read_text().splitlines() if not line.startswith(("X7 ", "X8 ")))
    path = tmp_path / "sa_latch.spice"
    path.write_text(text + "\n")
    with pytest.raises(NetlistError, match="no nmos pair device that q gates on qb"):
        fault_estimate(read_netlist(path), Overdrive(0.8, 0.2))


@pytest.mark.parametrize("above, decided", [(0.00299, True), (0.00301, False)])
def test_undecided_trial_at_the_bracket_limit(above, decided):
    log = ("trial 0 input 0.9 decision 1\ntrial 1 input -0.9 decision -1\ntrial 2 input 0.001 decision -1\n"
           f"trial 3 input {above} decision 1\ntrial 4 input 0.002 decision 0\n")
    if decided:
        assert read_vos(log) == pytest.approx(2.0)
    else:
        with pytest.raises(OffsetError, match="do not bracket"):
            read_vos(log)
