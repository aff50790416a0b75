import argparse
import math
import sys
import tomllib
from pathlib import Path

from farsen.analysis.figures import BAND, FigureError, compare, one_value
from farsen.analysis.netlist import NetlistError

FAULT = "latch_w_half"
ESTIMATE_BENCH = "offset_estimate"


class AgreeError(NetlistError):
    pass


def samples(folder, corner, expected):
    """vos_mv of each mismatch sample that signoff ran of the offset bench at the corner."""
    logs = sorted((folder / "spec" / "offset").glob(f"{corner}_sample_*/run.log"))
    if len(logs) != expected:
        raise AgreeError(f"{folder}: {len(logs)} offset samples at {corner}, not {expected}")
    return [one_value(log.read_text(errors="replace"), "vos_mv", log) for log in logs]


def statistics(values):
    if len(values) < 2:
        raise AgreeError(f"{len(values)} samples give no sigma")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def estimates(folder, corner):
    """sigma_est_mv and fault_est_mv of the estimate bench's run at the corner."""
    place = folder / "spec" / ESTIMATE_BENCH / corner
    logs = sorted(place.glob("*.log"))
    if not logs:
        raise AgreeError(f"{place}: no log of the offset estimate")
    text = "\n".join(log.read_text(errors="replace") for log in logs)
    return one_value(text, "sigma_est_mv", place), one_value(text, "fault_est_mv", place)


def expected_samples(limits):
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(limits).read_text())["spec"]}
        return int(rows["offset_sigma"]["samples"])
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        raise AgreeError(f"{limits}: no samples of offset_sigma ({error})") from None


def agree(folder, limits, corner="tt"):
    """Each offset estimate against signoff's run, as (name, estimate, simulated, ratio or error)."""
    count = expected_samples(limits)
    design_mean, design_sigma = statistics(samples(folder, corner, count))
    fault_mean, _ = statistics(samples(folder / "faults" / FAULT / "run", corner, count))
    sigma_est, fault_est = estimates(folder, corner)
    results = []
    for name, estimate, simulated in (("offset sigma", sigma_est, design_sigma),
                                      ("fault offset", fault_est, fault_mean - design_mean)):
        try:
            results.append((name, estimate, simulated, compare(name, estimate, simulated)))
        except FigureError as error:
            results.append((name, estimate, simulated, error))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m farsen.analysis.agree",
                                     description="The offset and fault-offset estimates against a signoff run's samples.")
    parser.add_argument("run", type=Path, help="signoff's folder of a whole run, build/signoff/KIT")
    parser.add_argument("--limits", type=Path, default=Path("signoff/sky130.limits.toml"))
    args = parser.parse_args(argv)
    try:
        results = agree(args.run, args.limits)
    except (NetlistError, OSError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    failed = False
    for name, estimate, simulated, outcome in results:
        if isinstance(outcome, FigureError):
            print(f"{name}: estimate {estimate:.4g} mV, simulated {simulated:.4g} mV, FAIL: {outcome}")
            failed = True
        else:
            print(f"{name}: estimate {estimate:.4g} mV, simulated {simulated:.4g} mV, ratio {outcome:.3f}, "
                  f"within {BAND[0]} to {BAND[1]}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
