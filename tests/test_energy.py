import math
import re
from pathlib import Path

import pytest

from farsen.analysis import energy
from farsen.analysis.energy import EnergyError, compare, estimate, read_bench, read_netlist, steady

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "sa_latch_extracted.spice"
HELPERS = CASES / "energy_helpers.sp"

# sa_latch_extracted.spice at 1.8 V, worked by hand net by net: total fF of each row
HAND_FF = {
    "tail": 1.8754,
    "di": 1.6613,
    "dib": 1.7413,
    "lat": 5.0767,
    "latb": 4.9967,
    "input channel": 4.1624,
    "SAE": 6.2001,
    "SAE driver": 4.1959,
    "DOUT": 8.9697,
}
HAND_FJ = 108.64
HAND_OTHER_FJ = 108.16


def write(tmp_path, text, name="sa_latch.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def edited(tmp_path, old, new):
    text = NETLIST.read_text()
    assert old in text
    return write(tmp_path, text.replace(old, new, 1))


def added(tmp_path, line):
    return edited(tmp_path, ".ends sa_latch", f"{line}\n.ends sa_latch")


def run(path, vdd=1.8):
    return estimate(read_netlist(path), read_bench(HELPERS), vdd)


def test_hand_case():
    result = run(NETLIST)
    assert {row.net: row.load.total * 1e15 for row in result.rows} == pytest.approx(HAND_FF, abs=2e-4)
    assert result.total_fj == pytest.approx(HAND_FJ, abs=0.01)
    assert result.falling == "lat"
    assert result.other_fj == pytest.approx(HAND_OTHER_FJ, abs=0.01)


def test_input_channel_charge_is_counted():
    row = run(NETLIST).row("input channel")
    assert row.swing == pytest.approx(1.8 - energy.THRESHOLD["input"])
    assert row.energy_fj(1.8) == pytest.approx(HAND_FF["input channel"] * row.swing * 1.8, abs=1e-3)


def test_dummy_channel_is_left_out(tmp_path):
    dummy = "X3 tail tail tail VSS sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.6 as=0 ps=0 w=0.5 l=0.5\n"
    with_dummy, without = (run(path).row("tail").load for path in (NETLIST, edited(tmp_path, dummy, "")))
    assert with_dummy.gate == pytest.approx(without.gate)
    assert with_dummy.junction > without.junction


@pytest.mark.parametrize("ratio", [0.67, 1.0, 1.5])
def test_compare_inside_the_band(ratio):
    assert compare(100 * ratio, 100) == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [0.669, 1.501, 0.5, 2.0])
def test_compare_outside_the_band(ratio):
    with pytest.raises(EnergyError, match="outside 0.67 to 1.5"):
        compare(100 * ratio, 100)


@pytest.mark.parametrize("simulated", [0.0, -80.0, math.nan])
def test_compare_needs_a_simulated_energy(simulated):
    with pytest.raises(EnergyError, match="not above zero"):
        compare(100, simulated)


@pytest.mark.parametrize("larger, output", [("lat", "DOUT"), ("latb", "DOUTB")])
def test_larger_latch_side_falls(tmp_path, larger, output):
    result = run(added(tmp_path, f"Cw90 {larger} VSS 2e-15"))
    assert result.falling == larger
    assert result.rows[-1].net == output
    assert result.row(larger).swing == pytest.approx(1.8)
    assert result.total_fj > result.other_fj


@pytest.mark.parametrize("larger, falling", [("DOUT", "lat"), ("DOUTB", "latb")])
def test_larger_output_sets_the_sign(tmp_path, larger, falling):
    result = run(added(tmp_path, f"Cw90 {larger} VSS 2e-15"))
    assert result.falling == falling
    assert result.rows[-1].net == larger
    assert result.total_fj > result.other_fj


def test_missing_netlist(tmp_path):
    with pytest.raises(EnergyError, match="no such file"):
        read_netlist(tmp_path / "sa_latch.spice")


def test_missing_netlist_on_the_command_line(tmp_path, capsys):
    assert energy.main([str(tmp_path / "sa_latch.spice"), "--vdd", "1.8", "--helpers", str(HELPERS)]) == 1
    assert "no such file" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, message", [
    (".ends sa_latch", "Q1 di BL tail bipolar\n.ends sa_latch", ":33: cannot read 'Q1"),
    ("X0 tail SAE VSS VSS", "X0 tail SAE VSS", ":3: a device needs a name, four nodes and a model"),
    ("X0 tail SAE VSS VSS sky130_fd_pr__nfet_01v8", "X0 tail SAE VSS VSS sky130_fd_pr__nfet_01v8_lvt", ":3: X0 is a sky130_fd_pr__nfet_01v8_lvt"),
    ("X0 tail SAE VSS VSS sky130_fd_pr__nfet_01v8 ad=0.15 ", "X0 tail SAE VSS VSS sky130_fd_pr__nfet_01v8 ", ":3: X0 has no ad"),
    ("w=0.5 l=0.15\n", "w=0.5x l=0.15\n", ":3: cannot read the number '0.5x'"),
    ("w=0.5 l=0.15\n", "w=0.5 l=0.15 nf=2\n", ":3: cannot read 'nf=2'"),
    ("w=0.5 l=0.15\n", "w=0.5 l=0.15 w=0.6\n", ":3: X0 gives w twice"),
    ("Cw0 BL di 2e-17", "Cw0 BL di", ":21: an element needs a name, two nodes and a value"),
    ("Cw3 SAE VSS 1e-15", "Cw3 SAE VSS 1", ":24: Cw3 of 1 F is no wiring capacitance"),
    (".ends sa_latch", ".ends sa_latch\nCw90 lat VSS 1e-16", ":34: 'Cw90 lat VSS 1e-16' lies outside any .subckt"),
    (".ends sa_latch", "", "has no .ends"),
    (".ends sa_latch", ".include more.spice\n.ends sa_latch", ":33: cannot read '.include more.spice'"),
    ("* sa_latch, extracted by Magic", ".option temp=27", ":1: the option 'temp=27' is not one this estimate reads"),
])
def test_garbled_netlist(tmp_path, old, new, message):
    with pytest.raises(EnergyError, match=re.escape(message)):
        read_netlist(edited(tmp_path, old, new))


@pytest.mark.parametrize("net", energy.INNER)
def test_netlist_without_a_needed_net(tmp_path, net):
    text = re.sub(rf"(?<=\s){net}(?=\s)", "other", NETLIST.read_text())
    with pytest.raises(EnergyError, match=f"sa_latch has no net {net},"):
        read_netlist(write(tmp_path, text))


def test_netlist_without_a_port(tmp_path):
    with pytest.raises(EnergyError, match="sa_latch has no port DOUTB"):
        read_netlist(edited(tmp_path, "DOUT DOUTB VDD", "DOUT VDD"))


def test_netlist_of_another_cell(tmp_path):
    with pytest.raises(EnergyError, match="holds sa_mirror, not sa_latch"):
        read_netlist(edited(tmp_path, ".subckt sa_latch", ".subckt sa_mirror"))


def test_netlist_without_an_input_device(tmp_path):
    path = edited(tmp_path, "X2 tail BLB dib", "X2 tail VSS dib")
    with pytest.raises(EnergyError, match="no NMOS input device on BLB"):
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
    lambda text: text.replace("X4 lat latb di", "X4 lat__a_12_40 latb di").replace(
        ".ends", "Rw0 lat lat__a_12_40 14.2\n.ends"),
])
def test_units_and_forms_of_the_same_netlist(tmp_path, rewrite):
    result = run(write(tmp_path, rewrite(NETLIST.read_text())))
    assert result.total_fj == pytest.approx(HAND_FJ, abs=0.01)


def test_supply_at_the_thresholds():
    netlist, bench = read_netlist(NETLIST), read_bench(HELPERS)
    with pytest.raises(EnergyError, match="does not lift the nets above the thresholds"):
        estimate(netlist, bench, max(energy.THRESHOLD.values()))
    assert estimate(netlist, bench, max(energy.THRESHOLD.values()) + 0.001).total_fj > 0


def test_missing_bench_helpers(tmp_path):
    with pytest.raises(EnergyError, match="no such file"):
        read_bench(tmp_path / "helpers.sp")


def test_bench_helpers_without_the_load(tmp_path):
    text = HELPERS.read_text().replace(".subckt fo4_load", ".subckt other_load")
    with pytest.raises(EnergyError, match="has no .subckt fo4_load"):
        read_bench(write(tmp_path, text, "helpers.sp"))


def test_bench_helpers_with_an_unnamed_output(tmp_path):
    text = HELPERS.read_text().replace("sae_driver IN OUT", "sae_driver IN SAE").replace("Xsecond_n OUT", "Xsecond_n SAE").replace(
        "Xsecond_p OUT", "Xsecond_p SAE")
    with pytest.raises(EnergyError, match="sae_driver has no port OUT"):
        read_bench(write(tmp_path, text, "helpers.sp"))


def test_project_bench_helpers_read():
    bench = read_bench()
    assert bench.driver_inner.total > 0 and bench.driver_output.total > 0 and bench.output_load.total > 0


def test_command_line(capsys):
    assert energy.main([str(NETLIST), "--vdd", "1.8", "--helpers", str(HELPERS), "--simulated", "100"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == ["e_est_fj = 108.6", "estimate_ratio = 1.086"]


def test_command_line_outside_the_band(capsys):
    assert energy.main([str(NETLIST), "--vdd", "1.8", "--helpers", str(HELPERS), "--simulated", "50"]) == 1
    output = capsys.readouterr()
    assert "outside 0.67 to 1.5" in output.out
    assert output.out.splitlines()[-1] == "estimate_ratio = 2.173"


def run_folder(tmp_path, log):
    (tmp_path / "cells.spice").write_text(NETLIST.read_text())
    (tmp_path / "run.log").write_text(log)
    return tmp_path


def test_bench_run_inside_the_band(tmp_path, capsys):
    folder = run_folder(tmp_path, "start_bl = 1e-9\ne_sense_fj = 1.0e+02\ne_sa_fj = 7.0e+01\ne_next_fj = 100.1\n")
    assert energy.main(["--run", str(folder), "--vdd", "1.8", "--helpers", str(HELPERS)]) == 0
    assert capsys.readouterr().out.splitlines()[-4:] == ["estimate_ratio = 1.086", "estimate_ok = 1",
                                                         "cycle_change = 0.000999", "steady_ok = 1"]


@pytest.mark.parametrize("simulated, ok", [("72.5", 1), ("72.3", 0), ("162.1", 1), ("162.3", 0)])
def test_bench_run_just_past_the_band(tmp_path, capsys, simulated, ok):
    folder = run_folder(tmp_path, f"e_sense_fj = {simulated}\ne_next_fj = {simulated}\n")
    assert energy.main(["--run", str(folder), "--vdd", "1.8", "--helpers", str(HELPERS)]) == 0
    assert capsys.readouterr().out.splitlines()[-3] == f"estimate_ok = {ok}"


@pytest.mark.parametrize("log", ["", "e_sense_fj = 1e2\ne_sense_fj = 2e2\ne_next_fj = 1e2\n", "e_sense_fj = lots\ne_next_fj = 1e2\n",
                                 "e_sense_fj = 1e2\n", "e_sense_fj = 1e2\ne_next_fj = 1e2\ne_next_fj = 1e2\n",
                                 "e_sense_fj = 1e2\ne_next_fj = lots\n"])
def test_bench_run_without_one_figure_fails(tmp_path, log):
    folder = run_folder(tmp_path, log)
    assert energy.main(["--run", str(folder), "--vdd", "1.8", "--helpers", str(HELPERS)]) == 1


def test_bench_run_without_a_log_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST.read_text())
    assert energy.main(["--run", str(tmp_path), "--vdd", "1.8", "--helpers", str(HELPERS)]) == 1


def test_missing_supply_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert energy.main([str(NETLIST), "--helpers", str(HELPERS)]) == 1


# the next cycle at 100 fJ: 2 % either side passes, a little more fails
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
    # sa_latch gave them at tt (second review of the plan, case 3)
    folder = run_folder(tmp_path, "e_sense_fj = 103.02\ne_next_fj = 211.6\n")
    assert energy.main(["--run", str(folder), "--vdd", "1.8", "--helpers", str(HELPERS)]) == 0
    assert capsys.readouterr().out.splitlines()[-2:] == ["cycle_change = 0.5131", "steady_ok = 0"]
