import os
import shutil
import subprocess
from pathlib import Path

# wells and diffusion first, contacts last, so that a cut keeps its type
PAINT_ORDER = ["nwell", "ndiff", "pdiff", "ptap", "ntap", "poly", "local", "metal1", "metal2",
               "cut0", "cut1", "cut2"]


class MagicError(Exception):
    pass


def magic_type(kit, layer):
    if layer.startswith("cut0:"):
        under = layer.split(":", 1)[1]
        try:
            return kit.layers["cut0"][under]
        except KeyError:
            raise MagicError(f"kit {kit.name} has no cut0 type over {under}") from None
    try:
        kind = kit.layers[layer]
    except KeyError:
        raise MagicError(f"kit {kit.name} has no layer {layer}") from None
    if not isinstance(kind, str):
        raise MagicError(f"layer {layer} needs the layer under it, as cut0:ndiff")
    return kind


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "um"


def tcl(kit, layout, gds_path):
    rects, labels = layout.flat()
    grow = kit.data.get("magic_grow", {})
    lines = ["drc off", f"load {layout.name} -silent", "select top cell", "erase *"]

    def order(rect):
        base = rect.layer.split(":", 1)[0]
        if base not in PAINT_ORDER:
            raise MagicError(f"layer {rect.layer} has no place in the paint order")
        return PAINT_ORDER.index(base)

    for rect in sorted(rects, key=order):
        g = grow.get(rect.layer.split(":", 1)[0], 0.0)
        lines.append(f"box values {number(rect.x0 - g)} {number(rect.y0 - g)} "
                     f"{number(rect.x1 + g)} {number(rect.y1 + g)}")
        lines.append(f"paint {magic_type(kit, rect.layer)}")

    for index, label in enumerate(labels, start=1):
        lines.append(f"box values {number(label.x0)} {number(label.y0)} "
                     f"{number(label.x1)} {number(label.y1)}")
        lines.append(f"label {label.text} c {magic_type(kit, label.layer)}")
        if label.port:
            lines.append(f"port make {index}")

    lines += [f"save {layout.name}", f"gds write {gds_path}", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def write(kit, layout, outdir):
    """Write LAYOUT.mag and LAYOUT.gds into outdir with Magic in batch."""
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    script = outdir / f"{layout.name}.tcl"
    gds = outdir / f"{layout.name}.gds"
    script.write_text(tcl(kit, layout, gds.name))
    for stale in (outdir / f"{layout.name}.mag", gds):
        stale.unlink(missing_ok=True)
    rcfile = kit.pdk_dir / kit.data["magicrc"]
    if not rcfile.is_file():
        raise MagicError(f"magicrc not found: {rcfile}")
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
        cwd=outdir, capture_output=True, text=True, timeout=300,
        env={**os.environ, "HOME": os.environ.get("HOME") or str(outdir)})
    (outdir / f"{layout.name}.magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not gds.is_file() or not (outdir / f"{layout.name}.mag").is_file():
        raise MagicError(f"magic failed on {layout.name}, see {outdir / (layout.name + '.magic.log')}")
    return gds
