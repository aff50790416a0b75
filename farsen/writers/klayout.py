"""Write a shape list as GDS through klayout.db, for a kit whose table names GDS layers."""
from pathlib import Path

DBU = 0.001


class KlayoutError(Exception):
    pass


def _db():
    try:
        import klayout.db as db
    except ImportError:
        raise KlayoutError("the klayout module is not installed (pip install klayout)") from None
    return db


def kit_layers(kit, layer):
    """The kit layers that an abstract layer is drawn on; a cut names the layer under it as cut0:ndiff."""
    base = layer.split(":", 1)[0]
    try:
        value = kit.layers[base]
    except KeyError:
        raise KlayoutError(f"kit {kit.name} has no layer {layer}") from None
    if base == "cut0" and ":" not in layer:
        raise KlayoutError(f"layer {layer} needs the layer under it, as cut0:ndiff")
    return [value] if isinstance(value, str) else list(value)


def gds_number(kit, name, table="gds"):
    try:
        layer, datatype = kit.data[table][name]
    except KeyError:
        what = "GDS layer" if table == "gds" else "text layer"
        raise KlayoutError(f"kit {kit.name} has no {what} for {name}") from None
    return int(layer), int(datatype)


def dbu(value):
    units = round(value / DBU)
    if abs(units * DBU - value) > 1e-7:
        raise KlayoutError(f"{value} um is off the {DBU} um database grid")
    return units


def shapes(kit, layout):
    """The merged shapes of each kit layer as {kit layer: klayout.db.Region}, and the labels as
    (text, kit text layer, x, y) at each label box's centre."""
    db = _db()
    rects, labels = layout.flat()
    regions = {}
    for rect in rects:
        base = rect.layer.split(":", 1)[0]
        for name in kit_layers(kit, rect.layer):
            grow = kit.grown(name, base) or 0.0
            box = db.Box(dbu(rect.x0 - grow), dbu(rect.y0 - grow), dbu(rect.x1 + grow), dbu(rect.y1 + grow))
            regions.setdefault(name, db.Region()).insert(box)
    for name in list(regions):
        region = regions[name].merged()
        rule = kit.data.get("close", {}).get(name)
        if rule is not None:
            # fill a gap narrower than the spacing rule; square corners stay square
            half = round(kit.rule(rule) / 2 / DBU)
            region = region.sized(half).sized(-half)
        regions[name] = region
    placed = []
    for label in labels:
        names = kit_layers(kit, label.layer)
        if len(names) != 1:
            raise KlayoutError(f"a label on {label.layer} needs one kit layer, not {names}")
        gds_number(kit, names[0], "text")
        placed.append((label.text, names[0], dbu((label.x0 + label.x1) / 2), dbu((label.y0 + label.y1) / 2)))
    return regions, placed


def write(kit, layout, outdir):
    """Write LAYOUT.gds into outdir, flat, with every label as a text on its metal's text layer."""
    db = _db()
    regions, labels = shapes(kit, layout)
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    gds = outdir / f"{layout.name}.gds"
    gds.unlink(missing_ok=True)
    out = db.Layout()
    out.dbu = DBU
    cell = out.create_cell(layout.name)
    for name in sorted(regions):
        index = out.layer(*gds_number(kit, name))
        cell.shapes(index).insert(regions[name])
    for text, name, x, y in labels:
        index = out.layer(*gds_number(kit, name, "text"))
        cell.shapes(index).insert(db.Text(text, db.Trans(x, y)))
    out.write(str(gds))
    if not gds.is_file():
        raise KlayoutError(f"klayout wrote no {gds}")
    return gds
