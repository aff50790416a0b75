import argparse
import csv
import hashlib
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from farsen.kits import load_kit
from farsen.primitives import SizeError, at_least
from farsen.primitives.xcpair import groups
from farsen.render import RenderError, render

KIT = "sky130"
CELL = "sa_latch"
DESIGN = Path("designs") / KIT / f"{CELL}.toml"
CONFIG = Path("signoff") / f"{KIT}.toml"
SCRATCH = Path("build") / "sizing"
CASES = Path("studies") / "sizing" / "cases.toml"
TABLE = Path("studies") / "sizing" / "table.md"
# the cases and table of each kit other than sky130
KIT_FILES = {"sg13g2": (Path("studies") / "sizing" / "sg13g2_cases.toml", Path("studies") / "sizing" / "sg13g2_table.md")}


def choose_kit(name):
    """Point the module at one kit's design file, configuration and scratch folder."""
    global KIT, DESIGN, CONFIG, SCRATCH
    KIT = name
    DESIGN = Path("designs") / KIT / f"{CELL}.toml"
    CONFIG = Path("signoff") / f"{KIT}.toml"
    SCRATCH = Path("build") / "sizing" if KIT == "sky130" else Path("build") / "sizing" / KIT

# bench and corner of each run
RUNS = (("offset", "tt"), ("delay", "ss_hot"), ("energy", "ff_cold"))
SOURCES = ("e_sa_fj", "e_driver_fj", "e_pre_fj", "e_bitline_fj")
ENERGY_FIGURES = ("e_sense_fj", *SOURCES, "e_next_fj")

# set by --extracted, when the rows are judged on the layout drawn for each case
NETLIST = "schematic"

WIDTHS = ("w", "wn", "wp")
CROSSED = ("latch_n", "latch_p")

# the energy bench's cycle may differ from the next cycle by this part of the next, as in energy_steady
STEADY = 0.02
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
NGSPICE_ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)


class CaseError(Exception):
    pass


class Failed(Exception):
    pass


def changes_of(case):
    """The case's changes as (section, key, value), from its nested tables."""
    found = []
    for section, sizes in case.items():
        if not isinstance(sizes, dict):
            raise CaseError(f"{section} = {sizes!r} is not a section of {DESIGN}; write section.key = value")
        for key, value in sizes.items():
            found.append((section, key, value))
    return found


def scratch_design(text, changes):
    """The design file with each changed value put in its line, so that its comments stay."""
    lines = text.splitlines(keepends=True)
    for section, key, value in changes:
        current = None
        for index, line in enumerate(lines):
            header = re.match(r"^\s*\[(\w+)\]\s*$", line)
            if header:
                current = header[1]
                continue
            assignment = re.match(rf"^(\s*{re.escape(key)}\s*=\s*)([^#\n]*?)(\s*(#.*)?)$", line.rstrip("\n"))
            if current == section and assignment:
                lines[index] = assignment[1] + toml_value(value) + assignment[3] + "\n"
                break
        else:
            raise CaseError(f"{DESIGN} has no size {section}.{key}")
    new = "".join(lines)
    values = tomllib.loads(new)
    for section, key, value in changes:
        if values[section][key] != value:
            raise CaseError(f"{section}.{key} reads {values[section][key]!r}, not {value!r}")
    return new, values


def toml_value(value):
    if isinstance(value, str) and value.isidentifier():
        return f'"{value}"'
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CaseError(f"{value!r} is not a size or a net")
    return str(value)


def check_sizes(kit, values):
    """The layout's own limits, so that a case is one that the primitives can draw."""
    for section, sizes in values.items():
        if not isinstance(sizes, dict):
            continue
        for key, value in sizes.items():
            if key in WIDTHS:
                at_least(kit, section, key, value, "mos_width_min")
            elif key == "l":
                at_least(kit, section, key, value, "gate_length_min")
            elif key == "fingers" and section in CROSSED:
                groups(value)
            if key in (*WIDTHS, "l") and abs(kit.snap(value) - value) > 1e-9:
                raise SizeError(f"{section}: {key} = {value} um is off the {kit.grid} um grid")


def gate_area(netlist):
    """The sum of W x L over every device of the netlist, in um2."""
    total = 0.0
    for line in netlist.splitlines():
        if not line.upper().startswith("X"):
            continue
        parameters = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", line))
        if "w" in parameters and "l" in parameters:
            total += float(parameters["w"]) * float(parameters["l"]) * float(parameters.get("m", 1))
    return total


def scratch_config(case, schematic):
    return (
        f'include = "{CONFIG}"\n'
        f'name = "sizing-{case}"\n'
        "\n"
        "# this case's schematic in place of the committed one, every other setting as the project's\n"
        "[[cell]]\n"
        f'name = "{CELL}"\n'
        f'schematic = "{schematic}"\n'
    )


def simulate(config, bench, corner, out, tree=None):
    """One bench at one corner, on the case's schematic, or with tree on the layout drawn in that copy."""
    if tree is None:
        command = ["signoff", "sim", str(config), bench, "--schematic", "--corner", corner, "--out", str(out)]
    else:
        command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--out", str(ROOT / out)]
    result = subprocess.run(command, cwd=ROOT if tree is None else ROOT / tree, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (out.parent / f"{bench}.log").write_text(shlex.join(command) + "\n" + text)
    return result.returncode, text


def values(out):
    file = ROOT / out / "spec" / "values.csv"
    if not file.is_file():
        return {}
    found = {}
    with file.open() as stream:
        for row in csv.DictReader(stream):
            found.setdefault(row["row"], []).append((float(row["value"]), row["where"], row["netlist"]))
    return found


def reason(text, row):
    """Why signoff gave the row no value, from its own words."""
    for line in text.splitlines():
        if line.startswith(f"row {row}, ") and ": " in line:
            return line.split(": ", 1)[1]
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "signoff printed nothing"


def printed(log):
    found = {}
    for line in log.read_text(errors="replace").splitlines() if log.is_file() else []:
        match = PRINTED.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def on_schematic(rows, name, text):
    if name not in rows:
        raise Failed(reason(text, name))
    if any((netlist == "schematic") != (NETLIST == "schematic") for _, _, netlist in rows[name]):
        raise Failed(f"row {name} was not judged on the {NETLIST} netlist")
    return rows[name]


def offset(out, text):
    """The offset rows' sigma and mean, or, when signoff voids the rows because some samples printed no
    vos_mv, the sigma and mean of the samples that printed one, with a note of how many did not."""
    rows = values(out)
    if "offset_sigma" not in rows:
        runs = sorted((ROOT / out / "spec" / "offset").glob("tt_sample_*/run.log"))
        found = [printed(log).get("vos_mv") for log in runs]
        decided = [value for value in found if value is not None]
        if len(runs) < 2 or len(decided) < 2 or len(decided) == len(runs):
            raise Failed(reason(text, "offset_sigma"))
        mean = sum(decided) / len(decided)
        sigma = (sum((value - mean) ** 2 for value in decided) / (len(decided) - 1)) ** 0.5
        note = (f"offset of {len(decided)} samples read from their printouts, since {len(runs) - len(decided)} of "
                f"{len(runs)} printed no vos_mv and signoff gave the rows no value")
        return {"sigma": sigma, "mean": mean, "samples": str(len(decided)), "offset_note": note}
    (sigma, where, _), = on_schematic(rows, "offset_sigma", text)
    bounds = on_schematic(rows, "offset_3sigma", text)
    if len(bounds) != 2:
        raise Failed("offset_3sigma gave no mean minus and plus three sigma")
    samples = re.search(r"of (\d+) samples", where)
    return {"sigma": sigma, "mean": sum(value for value, _, _ in bounds) / 2, "samples": samples[1] if samples else "?"}


def delay(out, text):
    (value, _, _), = on_schematic(values(out), "delay", text)
    return {"delay": value}


def energy(out, text, corner):
    """The energy row's value, and each source as the deck printed it in the same run.

    When signoff voids the run only because the bench's post script exited non-zero, the figures
    are read from the deck's printout and the case carries a note, since the post adds the hand
    estimate and the steadiness check and not the energy itself.
    """
    rows = values(out)
    log = ROOT / out / "spec" / "energy" / corner / "run.log"
    figures = printed(log)
    notes = []
    if "energy" in rows:
        (total, _, netlist), = rows["energy"]
        if (netlist == "schematic") != (NETLIST == "schematic"):
            raise Failed(f"row energy was not judged on the {NETLIST} netlist")
        if abs(figures.get("e_sense_fj", float("nan")) - total) > 1e-6 * abs(total):
            raise Failed(f"the run's printout does not hold the row's value {total}")
    else:
        why = reason(text, "energy")
        if "the post of bench energy exited" not in why:
            raise Failed(why)
        errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if NGSPICE_ERROR.match(line)]
        if errors:
            raise Failed(errors[0])
        missing = [name for name in ENERGY_FIGURES if name not in figures]
        if missing:
            raise Failed(f"{why}, and the deck printed no {', '.join(missing)}")
        total = figures["e_sense_fj"]
        post = re.sub(r"/\S*/", "", why.split("; see ")[0].split("exited with ", 1)[-1])
        notes.append(f"energy read from the deck's printout, since signoff voided the run when the post exited with {post}")
    missing = [name for name in SOURCES + ("e_next_fj",) if name not in figures]
    if missing:
        raise Failed(f"the deck printed no {', '.join(missing)}")
    drift = abs(total - figures["e_next_fj"]) / abs(figures["e_next_fj"])
    if drift > STEADY:
        notes.append(f"the energy cycle differs from the next cycle by {100 * drift:.1f} %, over {100 * STEADY:.0f} %")
    return {"energy": total, **{name: figures[name] for name in SOURCES}, "notes": notes}


def prepare(kit, name, case, base_text, commit):
    """The case's design file, schematic and scratch configuration, and its gate area.

    With --extracted the case also gets a copy of the project at the commit, with its design file,
    its rendered schematics and its layout drawn there, so that signoff extracts that layout.
    """
    folder = SCRATCH / name
    result = {"changes": changes_of(case), "notes": []}
    try:
        text, sizes = scratch_design(base_text, result["changes"])
        check_sizes(kit, sizes)
        (ROOT / folder / DESIGN).parent.mkdir(parents=True, exist_ok=True)
        (ROOT / folder / DESIGN).write_text(text)
        netlist = render(KIT, CELL, junctions=True, root=ROOT / folder)
    except (CaseError, SizeError, RenderError, tomllib.TOMLDecodeError) as error:
        return result | {"error": str(error)}
    schematic = folder / f"{CELL}.spice"
    (ROOT / schematic).write_text(netlist)
    (ROOT / folder / "sizing.toml").write_text(scratch_config(name, schematic))
    result["area"] = gate_area(netlist)
    if NETLIST == "schematic":
        return result

    tree = folder / "tree"
    subprocess.run(["rm", "-rf", str(ROOT / tree)], check=True)
    (ROOT / tree).mkdir(parents=True)
    archive = subprocess.run(["git", "archive", commit], cwd=ROOT, capture_output=True, check=True).stdout
    subprocess.run(["tar", "-x", "-C", str(ROOT / tree)], input=archive, check=True)
    (ROOT / tree / DESIGN).write_text(text)
    for step in (["-m", "farsen.render", KIT, "all"], ["-m", "farsen.layout", KIT, "all"]):
        made = subprocess.run([sys.executable, *step], cwd=ROOT / tree, capture_output=True, text=True)
        if made.returncode != 0:
            return result | {"error": f"{' '.join(step[1:])} failed: {(made.stdout + made.stderr).strip()}"}
    return result | {"tree": tree}


def measure(name, result):
    """Every figure of one case; a bench that gave no figure leaves its reason in place of it."""
    folder = SCRATCH / name
    for bench, corner in RUNS:
        out = folder / bench
        code, text = simulate(folder / "sizing.toml", bench, corner, out, result.get("tree"))
        try:
            if bench == "offset":
                figures = offset(out, text)
                if "offset_note" in figures:
                    result["notes"].append(figures.pop("offset_note"))
                result |= figures
            elif bench == "delay":
                result |= delay(out, text)
            else:
                figures = energy(out, text, corner)
                result["notes"] += figures.pop("notes")
                result |= figures
        except Failed as error:
            result[bench + "_error"] = str(error)
        print(f"{name} {bench} {corner}: exit {code}", file=sys.stderr)
    return result


def cell(result, key, bench, form, first=False):
    """A figure, or 'failed' with the reason in the first cell that the failure empties."""
    error = result.get("error", result.get(bench + "_error"))
    if error is None:
        return form.format(result[key])
    return f"failed: {escape(error)}" if first else "failed"


def escape(text):
    # name the project's files from its root, as signoff's messages give them whole
    return text.replace(f"{ROOT}/", "").replace("|", "\\|").replace("\n", " ")


def described(changes, base):
    if not changes:
        return "none"
    return ", ".join(f"{section}.{key} {base.get(section, {}).get(key, 'unset')} → {value}" for section, key, value in changes)


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout


def tree_state():
    """The commit, the tracked files that differ from it, the untracked files, and a digest of each."""
    status = git("status", "--porcelain", "--untracked-files=all")
    changed = [line[3:] for line in status.splitlines() if not line.startswith("??")]
    untracked = [line[3:] for line in status.splitlines() if line.startswith("??")]
    digests = {}
    for name in changed + untracked:
        file = ROOT / name
        digests[name] = hashlib.sha256(file.read_bytes()).hexdigest() if file.is_file() else None
    return git("rev-parse", "--short", "HEAD").strip(), changed, untracked, digests


def moved(before, after):
    """What changed in the tree while the cases ran."""
    found = [f"the commit, to {after[0]}"] if after[0] != before[0] else []
    names = sorted(before[3].keys() | after[3].keys())
    return found + [name for name in names if before[3].get(name, "") != after[3].get(name, "")]


def table(command, state, changes, results, base):
    commit, changed, untracked, _ = state
    samples = {result.get("samples") for result in results.values() if "samples" in result}
    lines = [
        "Generated by studies/sizing/sizing.py.",
        "",
        f"Made by `{command}` at commit {commit}.",
        f"Tracked files changed in the tree at run time: {', '.join(changed) if changed else 'none'}.",
        f"Untracked files at run time: {', '.join(untracked) if untracked else 'none'}.",
        f"Changed in the tree while the cases ran: {', '.join(changes) if changes else 'nothing'}.",
        "",
        (f"Each case is {DESIGN} as committed at {commit} with the changed sizes, rendered with junctions and simulated on that schematic "
         f"by `signoff sim --schematic` through a scratch configuration under {SCRATCH}/CASE/ that includes {CONFIG}. "
         if NETLIST == "schematic" else
         f"Each case is {DESIGN} as committed at {commit} with the changed sizes, drawn in a copy of the project at that commit "
         f"under {SCRATCH}/CASE/tree and simulated by `signoff sim` there on the netlist that signoff extracts from that layout. ")
        +
        f"Offset is the sigma and mean of vos_mv over the {' or '.join(sorted(samples)) or 'specified'} "
        "fixed-seed samples at tt. Delay is t_sense_ps at ss_hot. Energy is e_sense_fj at ff_cold as the signoff row energy "
        "holds it, with its four sources from the same run's printout, and each energy run is checked for a steady cycle. "
        "Gate area is the sum of W x L over every device of the rendered schematic, dummies included.",
        "",
        "| case | changed sizes | sigma (mV) | mean (mV) | ss_hot delay (ps) | ff_cold energy (fJ) "
        "| SA supply (fJ) | SAE driver (fJ) | PRE_N driver (fJ) | bitlines (fJ) | gate area (um2) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, result in results.items():
        row = [
            name,
            described(result["changes"], base),
            cell(result, "sigma", "offset", "{:.2f}", first=True),
            cell(result, "mean", "offset", "{:+.2f}"),
            cell(result, "delay", "delay", "{:.1f}", first="error" not in result),
            cell(result, "energy", "energy", "{:.1f}", first="error" not in result),
            *(cell(result, source, "energy", "{:.1f}") for source in SOURCES),
            cell(result, "area", "area", "{:.2f}"),
        ]
        lines.append("| " + " | ".join(row) + " |")
    notes = {}
    for name, result in results.items():
        for note in result["notes"]:
            notes.setdefault(note, []).append(name)
    if notes:
        lines += ["", "Notes on the runs.", ""]
        lines += [f"- {note[0].upper() + note[1:]}, in {', '.join(names)}." for note, names in notes.items()]
    elif any("energy" in result for result in results.values()):
        lines += ["", "No run needed a note: every energy row was measured by signoff and every energy cycle was steady."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/sizing/sizing.py",
                                     description="simulate sa_latch sizing cases on their schematics and write a table")
    parser.add_argument("--kit", default="sky130", choices=["sky130", *KIT_FILES], help="the kit (default sky130)")
    parser.add_argument("--cases", type=Path, help=f"the cases (default {CASES}, or studies/sizing/KIT_cases.toml)")
    parser.add_argument("--table", type=Path, help=f"the table written (default {TABLE}, or studies/sizing/KIT_table.md)")
    parser.add_argument("--only", action="append", help="run this case alone; may be given again")
    parser.add_argument("--extracted", action="store_true",
                        help="draw each case's layout in a copy of the project and simulate the extracted netlist")
    args = parser.parse_args(argv)
    choose_kit(args.kit)
    cases_file, table_file = KIT_FILES.get(args.kit, (CASES, TABLE))
    args.cases = args.cases or cases_file
    args.table = args.table or table_file
    global NETLIST
    NETLIST = "extracted" if args.extracted else "schematic"
    command = shlex.join(["python3", "studies/sizing/sizing.py", *(sys.argv[1:] if argv is None else argv)])

    # take the sizes from the commit, since the design file in the tree may hold changes not committed
    state = tree_state()
    kit = load_kit(KIT)
    base_text = git("show", f"{state[0]}:{DESIGN}")
    base = tomllib.loads(base_text)
    cases = tomllib.loads((ROOT / args.cases).read_text())
    unknown = [name for name in args.only or [] if name not in cases]
    if unknown:
        sys.exit(f"sizing: no case {', '.join(unknown)} in {args.cases}")
    bad = [name for name in cases if not re.fullmatch(r"[a-z0-9_]+", name)]
    if bad:
        sys.exit(f"sizing: case names hold only lower-case letters, digits and _, not {', '.join(bad)}")

    # render every case before the first simulation, so that all schematics come from one state of farsen
    results = {}
    for name, case in cases.items():
        if args.only and name not in args.only:
            continue
        try:
            results[name] = prepare(kit, name, case, base_text, state[0])
        except CaseError as error:
            results[name] = {"changes": [], "notes": [], "error": str(error)}

    for name, result in results.items():
        if "error" not in result:
            measure(name, result)
    changes = moved(state, tree_state())
    (ROOT / args.table).write_text(table(command, state, changes, results, base))


if __name__ == "__main__":
    main()
