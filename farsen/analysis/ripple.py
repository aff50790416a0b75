import argparse
import os
import sys
from pathlib import Path

from farsen.analysis.figures import FigureError, compare, logged_value
from farsen.analysis.netlist import NetlistError
from farsen.analysis.operating import read_header, read_values, simulate, spice_init

# the current drawn at the rail's local end to read its resistance
PROBE_AMPERES = 1e-3


class RippleError(NetlistError):
    pass


def deck(header, vdd):
    """Two operating points with the helpers' own supply_rail and word_line_driver: the rail alone with a
    current drawn at its local end, and the driver on the rail with its input and its word line at VSS,
    where it draws its peak current as the word line starts to rise."""
    return "\n".join([
        "ripple estimate, rail resistance and word-line driver current",
        header.rstrip(),
        "",
        "Vground vss 0 0",
        "",
        "* the rail alone",
        f"Vgrid_alone grid_alone 0 {vdd:g}",
        "Xrail_alone grid_alone local_alone vss supply_rail",
        f"Iprobe local_alone 0 {PROBE_AMPERES:g}",
        "",
        "* the driver at the start of the word line's rise",
        f"Vgrid grid 0 {vdd:g}",
        "Xrail grid local vss supply_rail",
        "Xdriver vss word_line local vss word_line_driver",
        "Vword_line word_line 0 0",
        "",
        ".control",
        "op",
        f"let rail_ohm = (v(grid_alone) - v(local_alone)) / {PROBE_AMPERES:g}",
        "let driver_ma = i(vword_line) * 1e3",
        "print rail_ohm driver_ma",
        ".endc",
        ".end",
        "",
    ])


def estimate_pct(rail_ohm, driver_ma, vdd):
    """The dip at the VDD pin in percent of VDD, as the driver's peak current through the rail's
    resistance, since the rail's RC is short against the word line's rise."""
    if not rail_ohm > 0:
        raise RippleError(f"the rail reads {rail_ohm} ohm, and a rail that feeds the decoder has a resistance above zero")
    if not driver_ma > 0:
        raise RippleError(f"the word-line driver draws {driver_ma} mA from the rail, and a driver that pulls its word line up draws above zero")
    if not vdd > 0:
        raise RippleError(f"the supply {vdd} V is not above zero")
    return driver_ma * 1e-3 * rail_ohm / vdd * 100


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m farsen.analysis.ripple",
                                     description="Hand estimate of the ripple at the VDD pin of the ripple bench.")
    parser.add_argument("--run", type=Path, metavar="DIR", required=True,
                        help="a ripple bench run: the header of its run.sp and the ripple_pct of its run.log")
    parser.add_argument("--vdd", type=float, help="supply in volts (default SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    # the estimate takes no mismatch, and each sample would load the kit's models once more for it
    if os.environ.get("SIGNOFF_SEED"):
        print("ripple: the estimate is compared at the corners only, and this run is a mismatch sample")
        return 0

    vdd = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
    try:
        if vdd is None:
            raise RippleError("no supply: give --vdd or set SIGNOFF_VDD")
        vdd = float(vdd)
        simulated = logged_value(args.run / "run.log", "ripple_pct")
        header = read_header(args.run / "run.sp")
        log = simulate(deck(header, vdd), args.run / "estimate", "ripple", init=spice_init())
        values = read_values(log, ["rail_ohm", "driver_ma"])
        estimate = estimate_pct(values["rail_ohm"], values["driver_ma"], vdd)
    except (NetlistError, ValueError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1
    print(f"rail_ohm = {values['rail_ohm']:.4g}")
    print(f"driver_ma = {values['driver_ma']:.4g}")
    print(f"ripple_est_pct = {estimate:.4g}")

    # the run's verdict is a figure, so that signoff judges it like any other
    try:
        ratio = compare("ripple", estimate, simulated)
        ok = 1
    except FigureError as error:
        print(f"ripple: {error}")
        ratio, ok = estimate / simulated if simulated else float("nan"), 0
    print(f"ripple_ratio = {ratio:.4g}")
    print(f"ripple_estimate_ok = {ok}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
