import re
from pathlib import Path

import pytest

from conftest import write
from farsen.analysis import operating
from farsen.analysis.delay import read_netlist, requests
from farsen.analysis.figures import FigureError
from farsen.analysis.operating import OperatingError, deck, probe, read_header, read_values

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "sa_latch_extracted.spice"
RUN = CASES / "delay" / "run.sp"
OP = CASES / "operating" / "points.txt"


def test_deck_of_the_case():
    netlist = read_netlist(NETLIST)
    text = deck(read_header(RUN), NETLIST.read_text(), netlist, 1.8, requests(netlist))
    lines = text.splitlines()
    assert lines[0] == "sa_latch operating points"
    assert ".subckt sa_latch_probe bl blb sae pre_n dout doutb vdd vss q qb tail" in lines
    assert "Xmetastable vdd vdd vdd vdd metastable_dout metastable_doutb vdd vss metastable metastable metastable_tail sa_latch_probe" in lines
    assert "Xstart vdd vdd vdd vdd start_dout start_doutb vdd vss start_q start_qb start_tail sa_latch_probe" in lines
    assert "Vstart_q start_q 0 1.8" in lines
    assert "let metastable = v(metastable)" in lines
    assert "let gm_x5 = @m.xmetastable.x5.msky130_fd_pr__nfet_01v8[gm]" in lines
    assert lines.count("print gds_x14") == 1
    assert ".include cells.spice" not in text and ".subckt sa_latch " not in text


def test_probe_needs_the_nodes_themselves():
    text = NETLIST.read_text().replace(" q ", " q__a_1 ")
    with pytest.raises(OperatingError, match="no node named q itself"):
        probe(text, read_netlist(NETLIST).ports)


def test_probe_needs_one_subcircuit():
    text = NETLIST.read_text() + ".subckt other a b\n.ends\n"
    with pytest.raises(OperatingError, match="2 .ends"):
        probe(text, read_netlist(NETLIST).ports)


def test_values_of_the_case():
    found = read_values(OP, ["metastable", "gm_x5", "start_vgs"])
    assert found == pytest.approx({"metastable": 0.8098539, "gm_x5": 8.538716e-05, "start_vgs": 1.280595})


@pytest.mark.parametrize("old, new, message", [
    ("gm_x5 = 8.538716e-05", "gm_x5 = 8.53x716e-05", "gm_x5 = 8.53x716e-05 is not a number"),
    ("gm_x5 = 8.538716e-05", "gm_x5 = nan", "gm_x5 = nan is not a number"),
    ("gm_x5 = 8.538716e-05", "gm_x5 =", "0 lines of gm_x5, not one"),
    ("metastable = 8.098539e-01", "metastable = 8.098539e-01\nmetastable = 8.1e-01", "2 lines of metastable, not one"),
])
def test_garbled_values(tmp_path, old, new, message):
    text = OP.read_text()
    assert old in text
    with pytest.raises(FigureError, match=re.escape(message)):
        read_values(write(tmp_path, text.replace(old, new), "op.log"), ["metastable", "gm_x5"])


def test_missing_values(tmp_path):
    with pytest.raises(OperatingError, match="no such file"):
        read_values(tmp_path / "op.log", ["metastable"])


def test_header_of_a_run():
    lines = read_header(RUN).splitlines()
    assert lines == ["* run at tt, 1.8 V, 27 C", ".temp 27", ".param vdd=1.8"]


def test_whole_header(tmp_path):
    path = write(tmp_path, "* header\n.temp 27\n", "header.spice")
    assert read_header(path, whole=True) == "* header\n.temp 27\n"
    with pytest.raises(OperatingError, match="0 lines of '.include cells.spice'"):
        read_header(path)


def test_missing_header(tmp_path):
    with pytest.raises(OperatingError, match="no such file"):
        read_header(tmp_path / "run.sp")


def test_simulate_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OperatingError, match="ngspice is not on the path"):
        operating.simulate("title\n.end\n", tmp_path / "estimate")
    assert (tmp_path / "estimate" / ".spiceinit").read_text().splitlines()[0] == "set num_threads=1"
