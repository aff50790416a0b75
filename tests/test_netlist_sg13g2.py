import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import figures, write
from farsen.analysis import balance
from farsen.analysis.balance import Balance, read_netlist
from farsen.analysis.netlist import NetlistError, junction, read_subcircuits

CASE = Path(__file__).parent / "cases" / "sg13g2_junction"
HAND = CASE / "balance_hand.spice"
DECK = CASE / "junction.spice"
KIT = "ihp-sg13g2/libs.tech/ngspice"
KIT_FILES = ("models/cornerMOSlv.lib", "osdi/psp103.osdi", "osdi/psp103_nqs.osdi")
PROBES = ("nmos_drain", "pmos_drain", "nmos_sti", "pmos_sti", "nmos_gate_edge", "pmos_gate_edge")
TIMEOUT = 120

# balance_hand.spice worked by hand in fF and um, with the tt constants of sg13_lv_pmos (cj 0.887269,
# cjsw 0.0325605, cjswg 0.0281924) and sg13_lv_nmos (cj 0.999450, cjsw 0.0258843, cjswg 0.0304429)
#   X0 drain on q    0.887269 x 0.095 + 0.0325605 x (0.88 - 0.5) + 0.0281924 x 0.5 = 0.110760
#   X1 source on qb  the same as X0 drain, 0.110760
#   X2 drain on q    0.999450 x 0.51 + 0.0258843 x (3.68 - 1.5) + 0.0304429 x 1.5 = 0.611812
#   X3 source on qb  0.999450 x 0.285 + 0.0258843 x (1.88 - 1.5) + 0.0304429 x 1.5 = 0.340344
#   q   wiring 2.7 + 2.2 + 0.5 = 5.4, junction 0.722572, total 6.122572
#   qb  wiring 2.7 + 2.0 + 0.4 = 5.1, junction 0.451104, total 5.551104
# X4 is gated by q and adds nothing, and Cw5 joins two pieces of q
X0_DRAIN_FF = 0.110760
X2_DRAIN_FF = 0.611812
HAND_Q_FF = 6.122572
HAND_QB_FF = 5.551104


def swapped(text):
    return re.sub(r"(?<=\s)(qb|q)(?=\s|__)", lambda match: "q" if match[1] == "qb" else "qb", text)


def test_junction_of_each_device():
    devices = {device.name: device for device in read_netlist(HAND).devices}
    assert devices["X0"].model == "sg13_lv_pmos"
    assert junction(devices["X0"], "drain") * 1e15 == pytest.approx(X0_DRAIN_FF, abs=1e-6)
    assert devices["X2"].model == "sg13_lv_nmos"
    assert junction(devices["X2"], "drain") * 1e15 == pytest.approx(X2_DRAIN_FF, abs=1e-6)


@pytest.mark.parametrize("order", ["as drawn", "swapped"])
def test_hand_case_in_either_order(tmp_path, order):
    path = HAND if order == "as drawn" else write(tmp_path, swapped(HAND.read_text()))
    result = Balance(read_netlist(path))
    larger, smaller = ("q", "qb") if order == "as drawn" else ("qb", "q")
    assert result.total(larger) * 1e15 == pytest.approx(HAND_Q_FF, abs=1e-5)
    assert result.total(smaller) * 1e15 == pytest.approx(HAND_QB_FF, abs=1e-5)
    assert result.wiring[larger] * 1e15 == pytest.approx(5.4)
    assert result.imbalance * 1e15 == pytest.approx(HAND_Q_FF - HAND_QB_FF, abs=1e-5)


def test_hand_case_on_the_command_line(capsys):
    # q couples 0.5 fF to the tail and qb none, more than the 0.4 fF of SAE and the 0.2 fF of VDD
    assert balance.main([str(HAND)]) == 0
    output = capsys.readouterr().out
    assert figures(output) == pytest.approx({"q_ff": HAND_Q_FF, "qb_ff": HAND_QB_FF,
                                             "imbalance_ff": HAND_Q_FF - HAND_QB_FF,
                                             "coupling_imbalance_ff": 0.5}, abs=1e-5)
    assert "worst coupling: q to tail against qb to tail" in output


@pytest.mark.parametrize("model", ["sg13_hv_nmos", "sky130_fd_pr__nfet_g5v0d10v5"])
def test_model_of_neither_kit(tmp_path, capsys, model):
    old = "X2 q qb tail VSS sg13_lv_nmos"
    text = HAND.read_text()
    assert old in text
    path = write(tmp_path, text.replace(old, f"X2 q qb tail VSS {model}"))
    message = f":5: X2 is a {model}, and the reader holds constants only for"
    with pytest.raises(NetlistError, match=re.escape(message)):
        read_netlist(path)
    assert balance.main([str(path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert message in output.err


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """The drain junction of each probe of junction.spice, in farads, as ngspice gives it."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    missing = [name for name in KIT_FILES if not (Path(root) / KIT / name).is_file()]
    if missing:
        pytest.fail(f"$PDK_ROOT/{KIT} has no {', '.join(missing)}")

    folder = tmp_path_factory.mktemp("sg13g2_junction")
    for name in (DECK.name, ".spiceinit"):
        shutil.copy(CASE / name, folder / name)
    try:
        result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice took more than {TIMEOUT} s on {DECK.name}")
    log = result.stdout + result.stderr
    assert result.returncode == 0, log

    printed = re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)
    names = [name for name, _ in printed]
    if sorted(names) != sorted(PROBES):
        pytest.fail(f"ngspice printed {', '.join(names) or 'nothing'}, not each of {', '.join(PROBES)} once\n{log}")
    return {name: float(value) for name, value in printed}


@pytest.mark.parametrize("probe", PROBES)
def test_junction_against_simulation(simulated, probe):
    (device,) = read_subcircuits(DECK, wanted={probe})[probe].devices
    assert simulated[probe] == pytest.approx(junction(device, "drain"), rel=0.1)
