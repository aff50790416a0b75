import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# a held row may stand this part past the best recorded figure
TOLERANCE = 0.01
FIGURE = re.compile(r"(\d+(?:\.\d+)?) (\S+) at (\w+)")


class HeldError(ValueError):
    pass


def measured(text):
    """Binding rows of a pending list that give a measured figure, as {(kit, row): [(value, unit, corner)]},
    read from the first clause of the reason, 'measured 223.7 fJ at ff_cold, 181.9 fJ at tt ...'. A
    clause that gives such a figure counts whatever its first word, and one that says measured counts
    even where it gives none, so that the check refuses it."""
    found = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        parts = key.split(":")
        if len(parts) != 3 or parts[1] != "spec":
            continue
        clause = reason.strip().split(";")[0]
        figures = [(float(value), unit, corner) for value, unit, corner in FIGURE.findall(clause)]
        if figures or clause.startswith("measured"):
            found[(parts[0], parts[2])] = figures
    return found


def read_rows(kit, root=ROOT):
    """The project's own rows of a kit and its binding rows by name."""
    try:
        own = tomllib.loads((root / "signoff" / f"{kit}.toml").read_text()).get("spec", [])
        limits = tomllib.loads((root / "signoff" / f"{kit}.limits.toml").read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise HeldError(f"the rows of {kit} cannot be read ({error})") from None
    return own, {row["name"]: row for row in limits.get("spec", [])}


def held(kit, row, value, unit, corner, root=ROOT):
    """The project row that holds a pending row's figure at one corner, on the side of the binding
    row's limit, no more than TOLERANCE past the recorded figure."""
    own, binding = read_rows(kit, root)
    if row not in binding:
        raise HeldError(f"{kit}: the pending row names {row}, which is no binding row")
    limit = binding[row]
    if ("max" in limit) == ("min" in limit):
        raise HeldError(f"{kit}: {row} is bounded on both sides or on neither, and a held row holds one side")
    side = "max" if "max" in limit else "min"
    matches = [r for r in own if r.get("figure") == limit["figure"] and r.get("corners") == [corner] and side in r]
    if len(matches) != 1:
        raise HeldError(f"{kit}: {len(matches)} project rows hold {limit['figure']} at {corner} by a {side}, not one")
    (match,) = matches
    if match.get("unit") != unit:
        raise HeldError(f"{kit}: {match['name']} is in {match.get('unit')}, and the pending row in {unit}")
    if side == "max" and match["max"] > value * (1 + TOLERANCE) + 1e-9:
        raise HeldError(f"{kit}: {match['name']} allows {match['max']} {unit}, more than 1 % over the recorded {value} {unit}")
    if side == "min" and match["min"] < value * (1 - TOLERANCE) - 1e-9:
        raise HeldError(f"{kit}: {match['name']} allows {match['min']} {unit}, more than 1 % under the recorded {value} {unit}")
    return match


def check(text, root=ROOT):
    """Every measured figure of a pending list with its held row."""
    found = measured(text)
    for (kit, row), figures in found.items():
        if not figures:
            raise HeldError(f"{kit}:spec:{row} says measured and gives no figure")
        for value, unit, corner in figures:
            held(kit, row, value, unit, corner, root)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m farsen.held_rows",
                                     description="hold each measured figure of signoff/pending by a project row")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    args = parser.parse_args(argv)
    try:
        found = check(args.pending.read_text())
    except (OSError, HeldError) as error:
        print(f"held_rows: {error}", file=sys.stderr)
        return 1
    for (kit, row), figures in sorted(found.items()):
        print(f"{kit}:spec:{row}: " + ", ".join(f"{value} {unit} at {corner}" for value, unit, corner in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
