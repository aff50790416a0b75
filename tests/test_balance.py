import re
import tomllib
from pathlib import Path

import pytest

from conftest import figures, write
from farsen.analysis import balance
from farsen.analysis.balance import Balance, read_netlist
from farsen.analysis.netlist import NetlistError

CASES = Path(__file__).parent / "cases"
HAND = CASES / "balance_hand.spice"
EVEN = CASES / "balance_even.spice"

ROWS = {row["name"]: row for row in tomllib.loads((Path(__file__).parents[1] / "signoff" / "sky130.rows.toml").read_text())["spec"]}
LIMIT_FF = ROWS["q_balance"]["max"]
COUPLING_LIMIT_FF = ROWS["q_coupling"]["max"]

# balance_hand.spice worked by hand in fF and um, with the tt constants of pfet_01v8 (cj 0.7408,
# cjsw 0.099261, cjswg 0.240056) and nfet_01v8 (cj 1.35, cjsw 0.036735, cjswg 0.238233)
#   X0 drain on q    0.7408 x 0.12 + 0.099261 x (1.4 - 0.42) + 0.240056 x 0.42 = 0.286996
#   X1 source on qb  the same as X0 drain, 0.286996
#   X2 drain on q    1.35 x 0.18 + 0.036735 x (1.6 - 1.3) + 0.238233 x 1.3 = 0.563723
#   X3 source on qb  1.35 x 0.2 + 0.036735 x (1.8 - 1.3) + 0.238233 x 1.3 = 0.598071
#   q   wiring 2.0 + 1.8 + 1.0 = 4.8, junction 0.850719, total 5.650719
#   qb  wiring 2.0 + 1.6 + 0.4 = 4.0, junction 0.885067, total 4.885067
# X4 is gated by q and adds nothing, and Cw5 joins two pieces of q
HAND_Q_FF = 5.650719
HAND_QB_FF = 4.885067


def with_line(tmp_path, source, line):
    return write(tmp_path, source.read_text().replace(".ends sa_latch", f"{line}\n.ends sa_latch"))


def test_hand_case():
    result = Balance(read_netlist(HAND))
    assert result.total("q") * 1e15 == pytest.approx(HAND_Q_FF, abs=1e-5)
    assert result.total("qb") * 1e15 == pytest.approx(HAND_QB_FF, abs=1e-5)
    assert result.wiring["q"] * 1e15 == pytest.approx(4.8)
    assert result.imbalance * 1e15 == pytest.approx(HAND_Q_FF - HAND_QB_FF, abs=1e-5)


def test_hand_case_on_the_command_line(capsys):
    assert balance.main([str(HAND)]) == 0
    output = capsys.readouterr().out
    assert figures(output) == pytest.approx({"q_ff": HAND_Q_FF, "qb_ff": HAND_QB_FF,
                                             "imbalance_ff": HAND_Q_FF - HAND_QB_FF,
                                             "coupling_imbalance_ff": 1.0}, abs=1e-5)
    assert "gate capacitance is left out" in output


def test_even_netlist():
    assert Balance(read_netlist(EVEN)).imbalance == 0


@pytest.mark.parametrize("node", ["q", "qb"])
@pytest.mark.parametrize("added_ff, within", [(0.049, True), (0.051, False)])
def test_imbalance_about_the_limit(tmp_path, capsys, node, added_ff, within):
    path = with_line(tmp_path, EVEN, f"Cw90 {node} VSS {added_ff}f")
    result = Balance(read_netlist(path))
    assert result.imbalance * 1e15 == pytest.approx(added_ff)
    larger, smaller = (node, "qb" if node == "q" else "q")
    assert result.total(larger) > result.total(smaller)

    assert balance.main([str(path)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["imbalance_ff"] == pytest.approx(added_ff)
    assert (printed["imbalance_ff"] <= LIMIT_FF) == within


# 0.018 um2 more drain or source area at 1.35 fF/um2 of nfet_01v8
@pytest.mark.parametrize("old, new, larger", [
    ("X2 q qb tail VSS sky130_fd_pr__nfet_01v8 ad=0.182", "X2 q qb tail VSS sky130_fd_pr__nfet_01v8 ad=0.2", "q"),
    ("pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.5\nX4", "pd=1.58 as=0.2 ps=1.58 w=1.3 l=0.5\nX4", "qb"),
])
def test_junction_area(tmp_path, old, new, larger):
    text = EVEN.read_text()
    assert old in text
    result = Balance(read_netlist(write(tmp_path, text.replace(old, new, 1))))
    assert result.imbalance * 1e15 == pytest.approx(0.0243)
    assert result.junction[larger] == max(result.junction.values())
    assert result.wiring["q"] == result.wiring["qb"]


def test_missing_file(tmp_path, capsys):
    with pytest.raises(NetlistError, match="no such file"):
        read_netlist(tmp_path / "sa_latch.spice")
    assert balance.main([str(tmp_path / "sa_latch.spice")]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "no such file" in output.err


@pytest.mark.parametrize("net", ["q", "qb"])
def test_missing_net(tmp_path, capsys, net):
    path = write(tmp_path, re.sub(rf"(?<=\s){net}(?=\s|__)", "other", HAND.read_text()))
    with pytest.raises(NetlistError, match=f"sa_latch has no net {net},"):
        read_netlist(path)
    assert balance.main([str(path)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("old, new, message", [
    (".ends sa_latch", "Q1 q BL tail bipolar\n.ends sa_latch", ":15: cannot read 'Q1"),
    ("Cw1 q VDD 1.8e-15", "Cw1 q VDD", ":9: an element needs a name, two nodes and a value"),
    ("Cw1 q VDD 1.8e-15", "Cw1 q VDD 1.8e-15x", ":9: cannot read the number '1.8e-15x'"),
    ("ad=0.12 pd=1.4 as=0.12 ps=1.4", "ad=0.12 as=0.12 ps=1.4", ":3: X0 has no pd"),
    (".subckt sa_latch", ".subckt sa_mirror", "holds sa_mirror, not sa_latch"),
    (".ends sa_latch", ".ends sa_latch\n.subckt other A\n.ends other", "holds 2 subcircuits"),
    (".ends sa_latch", "", "has no .ends"),
])
def test_garbled_netlist(tmp_path, capsys, old, new, message):
    text = HAND.read_text()
    assert old in text
    path = write(tmp_path, text.replace(old, new, 1))
    with pytest.raises(NetlistError, match=re.escape(message)):
        read_netlist(path)
    assert balance.main([str(path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert message in output.err


def test_empty_file(tmp_path, capsys):
    assert balance.main([str(write(tmp_path, ""))]) == 1
    assert "holds 0 subcircuits" in capsys.readouterr().err


def test_hand_case_worst_coupling_is_the_tail():
    # q couples 1.0 fF to the tail and qb none, more than the 0.2 fF of VDD and the 0.4 fF of SAE
    worst, net = Balance(read_netlist(HAND)).coupling_imbalance()
    assert net == "tail"
    assert worst * 1e15 == pytest.approx(1.0)


@pytest.mark.parametrize("q_port, qb_port", [("DOUT", "DOUTB"), ("BL", "BLB"), ("DOUTB", "DOUT")])
def test_coupling_to_a_port_is_held_against_its_mirror(tmp_path, q_port, qb_port):
    lines = f"Cw8 q {q_port} 3e-16\nCw9 qb {qb_port} 3e-16"
    worst, net = Balance(read_netlist(with_line(tmp_path, EVEN, lines))).coupling_imbalance()
    assert worst * 1e15 == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("q_ff, qb_ff", [(0.30, 0.30 - COUPLING_LIMIT_FF - 0.001), (0.30 - COUPLING_LIMIT_FF - 0.001, 0.30)])
def test_coupling_just_past_the_limit_in_either_order(tmp_path, capsys, q_ff, qb_ff):
    lines = f"Cw8 q DOUT {q_ff}f\nCw9 qb DOUTB {qb_ff}f"
    assert balance.main([str(with_line(tmp_path, EVEN, lines))]) == 0
    assert figures(capsys.readouterr().out)["coupling_imbalance_ff"] > COUPLING_LIMIT_FF


@pytest.mark.parametrize("q_ff, qb_ff", [(0.30, 0.30 - COUPLING_LIMIT_FF + 0.001), (0.30 - COUPLING_LIMIT_FF + 0.001, 0.30)])
def test_coupling_just_inside_the_limit_in_either_order(tmp_path, capsys, q_ff, qb_ff):
    lines = f"Cw8 q DOUT {q_ff}f\nCw9 qb DOUTB {qb_ff}f"
    assert balance.main([str(with_line(tmp_path, EVEN, lines))]) == 0
    assert figures(capsys.readouterr().out)["coupling_imbalance_ff"] < COUPLING_LIMIT_FF
