import re
from pathlib import Path

import pytest

from conftest import write
from farsen.analysis import energy
from farsen.analysis.energy import EnergyError, estimate, read_bench, read_netlist, steady
from farsen.analysis.netlist import NetlistError

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "sa_latch_extracted.spice"
HELPERS = CASES / "energy_helpers.sp"
LOAD = CASES / "energy_load.toml"
BENCH = ["--helpers", str(HELPERS), "--load", str(LOAD)]

# sa_latch_extracted.spice at 1.8 V, worked by hand net by net as the total fF of each row, with the
# falling qb less the channel that it gates in the nmos pair
HAND_FF = {
    "q": 23.4509,
    "qb": 12.6786,
    "tail": 10.0234,
    "SAE": 5.0376,
    "SAE driver": 2.3276,
    "PRE_N": 2.0054,
    "DOUT": 9.1933,
}
# channel of the two nmos pair devices that qb gates, 2 x 1.3 um x 0.5 um at 8.3248 fF/um2
HAND_LEFT_OUT_FF = 10.8223
HAND_FJ = 148.27
HAND_OTHER_FJ = 148.01


def edited(tmp_path, old, new):
    text = NETLIST.read_text()
    assert old in text
    return write(tmp_path, text.replace(old, new, 1))


def added(tmp_path, line):
    return edited(tmp_path, ".ends sa_latch", f"{line}\n.ends sa_latch")


def run(path, vdd=1.8):
    return estimate(read_netlist(path), read_bench(HELPERS, LOAD), vdd)


def test_hand_case():
    result = run(NETLIST)
    assert {row.net: row.load.total * 1e15 for row in result.rows} == pytest.approx(HAND_FF, abs=2e-4)
    assert result.total_fj == pytest.approx(HAND_FJ, abs=0.01)
    assert result.falling == "qb"
    assert result.other_fj == pytest.approx(HAND_OTHER_FJ, abs=0.01)
    assert result.left_out * 1e15 == pytest.approx(HAND_LEFT_OUT_FF, abs=2e-4)


def test_swings():
    result = run(NETLIST)
    assert result.row("qb").swing == pytest.approx(1.8)
    assert result.row("q").swing == pytest.approx(energy.THRESHOLD["latch pmos"])
    assert result.row("tail").swing == pytest.approx(1.8 - energy.THRESHOLD["latch nmos above the tail"])
    assert result.row("PRE_N").swing == pytest.approx(1.8)


# q and qb have the same devices in the hand case, so the held row keeps what the falling row leaves out
def test_pair_channel_is_left_out_of_the_falling_node_only():
    result = run(NETLIST)
    falling, held = result.row("qb").load, result.row("q").load
    assert (held.gate - falling.gate) * 1e15 == pytest.approx(HAND_LEFT_OUT_FF, abs=2e-4)
    assert held.junction == pytest.approx(falling.junction)


def test_dummy_channel_is_left_out(tmp_path):
    dummy = "X9 tail tail tail VSS sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.6 as=0 ps=0 w=1.3 l=0.5\n"
    with_dummy, without = (run(path).row("tail").load for path in (NETLIST, edited(tmp_path, dummy, "")))
    assert with_dummy.gate == pytest.approx(without.gate)
    assert with_dummy.junction > without.junction


@pytest.mark.parametrize("larger, output", [("q", "DOUTB"), ("qb", "DOUT")])
def test_larger_latch_side_falls(tmp_path, larger, output):
    result = run(added(tmp_path, f"Cw90 {larger} VSS 2e-15"))
    assert result.falling == larger
    assert result.rows[-1].net == output
    assert result.row(larger).swing == pytest.approx(1.8)
    assert result.total_fj > result.other_fj


@pytest.mark.parametrize("larger, falling", [("DOUT", "qb"), ("DOUTB", "q")])
def test_larger_output_sets_the_sign(tmp_path, larger, falling):
    result = run(added(tmp_path, f"Cw90 {larger} VSS 2e-15"))
    assert result.falling == falling
    assert result.rows[-1].net == larger
    assert result.total_fj > result.other_fj


def test_missing_netlist(tmp_path):
    with pytest.raises(NetlistError, match="no such file"):
        read_netlist(tmp_path / "sa_latch.spice")


def test_missing_netlist_on_the_command_line(tmp_path, capsys):
    assert energy.main([str(tmp_path / "sa_latch.spice"), "--vdd", "1.8", *BENCH]) == 1
    assert "no such file" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, message", [
    (".ends sa_latch", "Q1 q BL tail bipolar\n.ends sa_latch", ":44: cannot read 'Q1"),
    ("X2 tail SAE VSS VSS", "X2 tail SAE VSS", ":5: a device needs a name, four nodes and a model"),
    ("X2 tail SAE VSS VSS sky130_fd_pr__nfet_01v8", "X2 tail SAE VSS VSS sky130_fd_pr__nfet_01v8_lvt", ":5: X2 is a sky130_fd_pr__nfet_01v8_lvt"),
    ("X2 tail SAE VSS VSS sky130_fd_pr__nfet_01v8 ad=0.07 ", "X2 tail SAE VSS VSS sky130_fd_pr__nfet_01v8 ", ":5: X2 has no ad"),
    ("w=0.5 l=0.15\n", "w=0.5x l=0.15\n", ":5: cannot read the number '0.5x'"),
    ("w=0.5 l=0.15\n", "w=0.5 l=0.15 nf=2\n", ":5: cannot read 'nf=2'"),
    ("w=0.5 l=0.15\n", "w=0.5 l=0.15 w=0.6\n", ":5: X2 gives w twice"),
    ("Cw0 BL q 6e-17", "Cw0 BL q", ":26: an element needs a name, two nodes and a value"),
    ("Cw4 SAE VSS 1e-15", "Cw4 SAE VSS 1", ":30: Cw4 of 1 F is no wiring capacitance"),
    (".ends sa_latch", ".ends sa_latch\nCw90 q VSS 1e-16", ":45: 'Cw90 q VSS 1e-16' lies outside any .subckt"),
    (".ends sa_latch", "", "has no .ends"),
    (".ends sa_latch", ".include more.spice\n.ends sa_latch", ":44: cannot read '.include more.spice'"),
    ("* sa_latch, extracted by Magic", ".option temp=27", ":1: the option 'temp=27' is not one this reader takes"),
])
def test_garbled_netlist(tmp_path, old, new, message):
    with pytest.raises(NetlistError, match=re.escape(message)):
        read_netlist(edited(tmp_path, old, new))


@pytest.mark.parametrize("net", energy.INNER)
def test_netlist_without_a_needed_net(tmp_path, net):
    text = re.sub(rf"(?<=\s){net}(?=\s)", "other", NETLIST.read_text())
    with pytest.raises(NetlistError, match=f"sa_latch has no net {net},"):
        read_netlist(write(tmp_path, text))


def test_netlist_without_a_port(tmp_path):
    with pytest.raises(NetlistError, match="sa_latch has no port DOUTB"):
        read_netlist(edited(tmp_path, "DOUT DOUTB VDD", "DOUT VDD"))


def test_netlist_of_another_cell(tmp_path):
    with pytest.raises(NetlistError, match="holds sa_mirror, not sa_latch"):
        read_netlist(edited(tmp_path, ".subckt sa_latch", ".subckt sa_mirror"))


def test_netlist_without_a_pair_device(tmp_path):
    path = write(tmp_path, NETLIST.read_text().replace("X7 qb q tail", "X7 qb VDD tail").replace("X8 tail q qb", "X8 tail VDD qb"))
    with pytest.raises(EnergyError, match="no nmos pair device gated by q on the tail"):
        run(path)


def test_netlist_without_an_output_device(tmp_path):
    path = write(tmp_path, NETLIST.read_text().replace("X21 DOUTB q", "X21 DOUTB qb").replace("X22 DOUTB q", "X22 DOUTB qb"))
    with pytest.raises(EnergyError, match="no output device from q to DOUTB"):
        run(path)


def magic_capacitors(text):
    def line(match):
        return f"C{match[1]} {match[2]} {match[3]} {float(match[4]) * 1e15:g}f $ **FLOATING"
    return re.sub(r"^Cw(\d+) (\S+) (\S+) (\S+)$", line, text, flags=re.M)


def device_values(text, length, area):
    def value(match):
        key, number = match[1], float(match[2])
        return f"{key}={area(number) if key in ('ad', 'as') else length(number)}"
    return re.sub(r"\b(w|l|ad|as|pd|ps)=([\d.e+-]+)", value, text)


@pytest.mark.parametrize("rewrite", [
    magic_capacitors,
    lambda text: device_values(text, lambda x: f"{x:g}u", lambda x: f"{x:g}p"),
    lambda text: device_values(text, lambda x: f"{x * 1e-6:g}", lambda x: f"{x * 1e-12:g}"),
    lambda text: device_values(text, lambda x: f"{x * 1e6:g}u", lambda x: f"{x * 1e12:g}p"),
    lambda text: ".option scale=0.01u\n" + device_values(text, lambda x: f"{x * 100:g}", lambda x: f"{x * 1e4:g}"),
    lambda text: text.replace("X5 q qb tail", "X5 q__a_12_40 qb tail").replace(
        ".ends", "Rw0 q q__a_12_40 14.2\n.ends"),
])
def test_units_and_forms_of_the_same_netlist(tmp_path, rewrite):
    result = run(write(tmp_path, rewrite(NETLIST.read_text())))
    assert result.total_fj == pytest.approx(HAND_FJ, abs=0.01)


def test_supply_at_the_thresholds():
    netlist, bench = read_netlist(NETLIST), read_bench(HELPERS, LOAD)
    with pytest.raises(EnergyError, match="does not lift the nets above the thresholds"):
        estimate(netlist, bench, max(energy.THRESHOLD.values()))
    assert estimate(netlist, bench, max(energy.THRESHOLD.values()) + 0.001).total_fj > 0


def test_missing_bench_helpers(tmp_path):
    with pytest.raises(NetlistError, match="no such file"):
        read_bench(tmp_path / "helpers.sp", LOAD)


def test_missing_load_statement(tmp_path):
    with pytest.raises(NetlistError, match="no such file"):
        read_bench(HELPERS, tmp_path / "load.toml")


def test_load_statement_beside_the_helpers_by_default(tmp_path):
    helpers = write(tmp_path, HELPERS.read_text(), "helpers.sp")
    with pytest.raises(NetlistError, match="load.toml: no such file"):
        read_bench(helpers)
    write(tmp_path, LOAD.read_text(), "load.toml")
    assert read_bench(helpers).output_load == read_bench(HELPERS, LOAD).output_load


def test_load_statement_of_another_kit_fails():
    other = Path(__file__).resolve().parent.parent / "benches" / "sg13g2" / "load.toml"
    with pytest.raises(EnergyError, match="states a load of sg13g2"):
        read_bench(HELPERS, other)


def test_output_load_is_the_statement_not_the_helpers(tmp_path):
    # three inverters in the helpers leave the estimate's load as stated, so the ratio to the bench moves
    text = re.sub(r"Xload4_[np] .*\n", "", HELPERS.read_text())
    assert text.count("Xload") == 6
    three = read_bench(write(tmp_path, text, "helpers.sp"), LOAD)
    assert three.output_load == read_bench(HELPERS, LOAD).output_load


def test_stated_load_gives_the_hand_value():
    # per inverter, nmos 0.42 x 0.15 um at 8.3248 fF/um2 (0.5245 fF) with two overlaps of 0.42 um at
    # 0.2463 fF/um (0.2069 fF), pmos 0.84 x 0.15 um at 8.1634 fF/um2 (1.0286 fF) with two of 0.84 um at
    # 0.0645 fF/um (0.1083 fF), 1.8683 fF, and four of them
    load = read_bench(HELPERS, LOAD).output_load
    assert load.total * 1e15 == pytest.approx(7.4732, abs=2e-4)
    assert load.junction == 0.0


def test_project_bench_helpers_read():
    bench = read_bench()
    assert bench.driver_inner.total > 0 and bench.driver_output.total > 0 and bench.output_load.total > 0


def test_command_line(capsys):
    assert energy.main([str(NETLIST), "--vdd", "1.8", *BENCH, "--simulated", "150"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == ["e_est_fj = 148.3", "estimate_ratio = 0.9885"]


def test_command_line_outside_the_band(capsys):
    assert energy.main([str(NETLIST), "--vdd", "1.8", *BENCH, "--simulated", "50"]) == 1
    output = capsys.readouterr()
    assert "outside 0.67 to 1.5" in output.out
    assert output.out.splitlines()[-1] == "estimate_ratio = 2.965"


def run_folder(tmp_path, log):
    (tmp_path / "cells.spice").write_text(NETLIST.read_text())
    (tmp_path / "run.log").write_text(log)
    return tmp_path


def test_bench_run_inside_the_band(tmp_path, capsys):
    folder = run_folder(tmp_path, "start_bl = 1e-9\ne_sense_fj = 1.5e+02\ne_sa_fj = 7.0e+01\ne_pre_fj = 7.0\ne_next_fj = 150.15\n")
    assert energy.main(["--run", str(folder), "--vdd", "1.8", *BENCH]) == 0
    assert capsys.readouterr().out.splitlines()[-4:] == ["estimate_ratio = 0.9885", "estimate_ok = 1",
                                                         "cycle_change = 0.000999", "steady_ok = 1"]


# the estimate of 148.27 fJ is 1.5 times 98.85 fJ and 0.67 times 221.3 fJ
@pytest.mark.parametrize("simulated, ok", [("98.9", 1), ("98.8", 0), ("221.2", 1), ("221.4", 0)])
def test_bench_run_just_past_the_band(tmp_path, capsys, simulated, ok):
    folder = run_folder(tmp_path, f"e_sense_fj = {simulated}\ne_next_fj = {simulated}\n")
    assert energy.main(["--run", str(folder), "--vdd", "1.8", *BENCH]) == 0
    assert capsys.readouterr().out.splitlines()[-3] == f"estimate_ok = {ok}"


@pytest.mark.parametrize("log", ["", "e_sense_fj = 1e2\ne_sense_fj = 2e2\ne_next_fj = 1e2\n", "e_sense_fj = lots\ne_next_fj = 1e2\n",
                                 "e_sense_fj = 1e2\n", "e_sense_fj = 1e2\ne_next_fj = 1e2\ne_next_fj = 1e2\n",
                                 "e_sense_fj = 1e2\ne_next_fj = lots\n"])
def test_bench_run_without_one_figure_fails(tmp_path, log):
    folder = run_folder(tmp_path, log)
    assert energy.main(["--run", str(folder), "--vdd", "1.8", *BENCH]) == 1


def test_bench_run_without_a_log_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST.read_text())
    assert energy.main(["--run", str(tmp_path), "--vdd", "1.8", *BENCH]) == 1


def test_missing_supply_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert energy.main([str(NETLIST), *BENCH]) == 1


# the next cycle at 100 fJ, where 2 % either side passes and a little more fails
@pytest.mark.parametrize("cycle", [102.0, 98.0, 100.0])
def test_steady_inside_the_tolerance(cycle):
    assert steady(cycle, 100.0) == pytest.approx(abs(cycle - 100.0) / 100.0)


@pytest.mark.parametrize("cycle", [102.1, 97.9])
def test_steady_just_past_the_tolerance(cycle):
    with pytest.raises(EnergyError, match="apart"):
        steady(cycle, 100.0)


@pytest.mark.parametrize("cycle, following", [(0.0, 100.0), (100.0, 0.0), (-100.0, -100.0), (float("nan"), 100.0)])
def test_steady_needs_energies_above_zero(cycle, following):
    with pytest.raises(EnergyError, match="above zero"):
        steady(cycle, following)


def test_bench_run_from_a_reset_start_is_not_steady(tmp_path, capsys):
    # the draw from the operating point to the first SAE fall, against a whole cycle, as the extracted
    # sa_latch gave them at tt with every window of the energy bench started at the operating point
    folder = run_folder(tmp_path, "e_sense_fj = 105.51\ne_next_fj = 164.74\n")
    assert energy.main(["--run", str(folder), "--vdd", "1.8", *BENCH]) == 0
    assert capsys.readouterr().out.splitlines()[-2:] == ["cycle_change = 0.3595", "steady_ok = 0"]
