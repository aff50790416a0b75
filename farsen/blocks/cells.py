from farsen import design
from farsen.blocks.floorplan import Region, Row, build
from farsen.geometry import Layout
from farsen.primitives.diffpair import diffpair
from farsen.primitives.mirror import mirror
from farsen.primitives.mos import Island, mirrored, mos_row
from farsen.primitives.precharge import precharge
from farsen.primitives.xcpair import xcpair


def pair(kit, size, kind, a, b, source):
    return xcpair(kit, type=kind, w=size.w, l=size.l, fingers=size.fingers, dummies=size.dummies,
                  a=a, b=b, source_a=source, source_b=source, tie=size.get("tie"))


def reset(kit, size, line, line_b, gate, supply):
    return precharge(kit, w=size.w, l=size.l, line=line, line_b=line_b, gate=gate, supply=supply)


def prim_diffpair(kit):
    size = design.load(kit, "prim_diffpair").pair
    islands = diffpair(kit, w=size.w, l=size.l, fingers=size.fingers, dummies=size.dummies,
                       gate_a="INP", gate_b="INN", drain_a="DP", drain_b="DN", tail="TAIL")
    return build(kit, "prim_diffpair", [Region("n", [Row(islands)])], ["INP", "INN", "DP", "DN", "TAIL", "VSS"],
                 pairs={"INP": "INN", "DP": "DN"})


def prim_xcpair(kit):
    size = design.load(kit, "prim_xcpair").pair
    islands = pair(kit, size, "n", "A", "B", "S")
    return build(kit, "prim_xcpair", [Region("n", [Row(islands)])], ["A", "B", "S", "VSS"], pairs={"A": "B"})


def prim_precharge(kit):
    size = design.load(kit, "prim_precharge").precharge
    islands = reset(kit, size, "L", "LB", "EN", "VDD")
    return build(kit, "prim_precharge", [Region("p", [Row(islands)])], ["L", "LB", "EN", "VDD"])


def prim_mirror(kit):
    size = design.load(kit, "prim_mirror").mirror
    islands = mirror(kit, type="p", w=size.w, l=size.l, fingers=size.fingers, ratio=size.ratio, dummies=size.dummies,
                     reference="IN", output="OUT", source="VDD")
    return build(kit, "prim_mirror", [Region("p", [Row(islands)])], ["IN", "OUT", "VDD"])


def sa_mirror(kit):
    s = design.load(kit, "sa_mirror")
    tail, pair, load = s.tail, s.input, s.load
    n_rows = [
        Row(islands=[mos_row(kit, type="n", w=tail.w, l=tail.l, fingers=tail.fingers, d="tail", g="SAE", s="VSS")]),
        Row(flip=True, islands=diffpair(kit, w=pair.w, l=pair.l, fingers=pair.fingers, dummies=pair.dummies,
                                        gate_a="BL", gate_b="BLB", drain_a="DATAB", drain_b="DATA", tail="tail")),
    ]
    p_rows = [Row(islands=mirror(kit, type="p", w=load.w, l=load.l, fingers=load.fingers, ratio=load.ratio,
                                 dummies=load.dummies, reference="DATAB", output="DATA", source="VDD"))]
    return build(kit, "sa_mirror", [Region("n", n_rows), Region("p", p_rows)],
                 ["BL", "BLB", "SAE", "DATA", "DATAB", "VDD", "VSS"], pairs={"BL": "BLB", "DATA": "DATAB"})


def sa_latch(kit):
    s = design.load(kit, "sa_latch")
    inverter, tail, isolation = s.inverter, s.tail, s.isolation

    def output(kind, drain, gate, supply):
        w = inverter.wn if kind == "n" else inverter.wp
        return mos_row(kit, type=kind, w=w, l=inverter.l, fingers=1, d=drain, g=gate, s=supply)

    def isolate(line, node):
        return mos_row(kit, type="p", w=isolation.w, l=isolation.l, fingers=1, d=node, g="SAE", s=line)

    # the gates of each half name the far half of their net, which the link in the well gap joins,
    # so that the wiring of q and of qb are mirror images
    far = {"q": "q~far", "qb": "qb~far"}

    def crossed(islands):
        return [Island(i.kind, i.w, i.l, i.strips, [far.get(g, g) for g in i.gates]) for i in islands]

    n_rows = [
        Row(islands=[mos_row(kit, type="n", w=tail.w, l=tail.l, fingers=tail.fingers, d="tail", g="SAE", s="VSS")]),
        Row(flip=True, islands=crossed([
            output("n", "DOUT", "qb", "VSS"),
            *pair(kit, s.latch_n, "n", "q", "qb", "tail"),
            mirrored(output("n", "DOUTB", "q", "VSS")),
        ])),
    ]
    p_rows = [
        Row(islands=crossed([
            output("p", "DOUT", "qb", "VDD"),
            isolate("BL", "q"),
            *pair(kit, s.latch_p, "p", "q", "qb", "VDD"),
            mirrored(isolate("BLB", "qb")),
            mirrored(output("p", "DOUTB", "q", "VDD")),
        ])),
        Row(flip=True, islands=reset(kit, s.precharge, "q", "qb", "PRE_N", "VDD")),
    ]
    return build(kit, "sa_latch", [Region("n", n_rows), Region("p", p_rows)],
                 ["BL", "BLB", "SAE", "PRE_N", "DOUT", "DOUTB", "VDD", "VSS"],
                 pairs={"q": "qb", "q~far": "qb~far", "DOUT": "DOUTB", "BL": "BLB"}, track_space=None,
                 links=[("q", "q~far")])

def cell_layout(kit, name, ports, word="WL"):
    """The 6T cell: access devices beside the pull-down pair, the pull-up pair above, with the
    bitlines and the supplies in metal2 columns through the cell, so that mirrored cells join them."""
    s = design.load(kit, "bitcell")
    access, down, up = s.access, s.pull_down, s.pull_up

    def access_device(line, node):
        return mos_row(kit, type="n", w=access.w, l=access.l, fingers=1, d=node, g=word, s=line)

    n_row = Row(islands=[
        access_device("BL", "q"),
        Island("n", down.w, down.l, ["q", "VSS", "qb"], ["qb", "q"]),
        mirrored(access_device("BLB", "qb")),
    ])
    p_row = Row(islands=[Island("p", up.w, up.l, ["q", "VDD", "qb"], ["qb", "q"])])
    return build(kit, name, [Region("n", [n_row]), Region("p", [p_row])], ports,
                 pairs={"q": "qb", "BL": "BLB"}, through=("BL", "BLB", "VDD", "VSS"))


def bitcell(kit):
    return cell_layout(kit, "bitcell", ["BL", "BLB", "WL", "VDD", "VSS"])


def column16(kit):
    """16 cells stacked by mirroring, so that neighbours share a supply rail, cell 0 at the bottom next
    to the sense amplifier, and the precharge group above cell 15."""
    size = design.load(kit, "column16").precharge
    cell = cell_layout(kit, "bitcell", ["BL", "BLB", "WL", "VDD", "VSS"])
    x0, y0, x1, y1 = cell.bbox()
    # neighbours share one ring and one rail, so the pitch runs from rail centre to rail centre
    low, high = cell.rails["VSS"], cell.rails["VDD"]
    pitch = high - low
    layout = Layout("column16")

    for index in range(16):
        base = index * pitch
        flip = bool(index % 2)
        dy = kit.snap(base + high if flip else base - low)
        layout.place(f"cell{index}", cell, 0.0, dy, flip)
        for label in cell.labels:
            y0_label, y1_label = (dy - label.y1, dy - label.y0) if flip else (dy + label.y0, dy + label.y1)
            if label.text == "WL":
                layout.label(f"WL{index}", label.layer, label.x0, kit.snap(y0_label), label.x1, kit.snap(y1_label))
            elif index == 0:
                layout.label(label.text, label.layer, label.x0, kit.snap(y0_label), label.x1, kit.snap(y1_label))

    # precharge group, its n-well clear of the top cell's substrate ring
    shared = ("BL", "BLB", "VDD")
    group = build(kit, "column16_precharge",
                  [Region("p", [Row(precharge(kit, w=size.w, l=size.l, line="BL", line_b="BLB", gate="PRE_N",
                                              supply="VDD"))])],
                  ["BL", "BLB", "PRE_N", "VDD"], pairs={"BL": "BLB"}, through=shared,
                  fixed={net: cell.columns[net] for net in shared}, half_width=cell.half_width)
    top = kit.snap(16 * pitch + low - y0)
    bottom = kit.snap(top + kit.rule("ptap_well_space"))
    dy = kit.snap(bottom - group.bbox()[1])
    layout.place("precharge", group, 0.0, dy)
    layout.labels += [l.moved(0, dy) for l in group.labels if l.text == "PRE_N"]

    # metal2 of the shared columns across the gap
    for net in shared:
        for x in cell.columns[net]:
            line = next(q for q in cell.rects if q.layer == "metal2" and q.x0 < x < q.x1 and q.y0 == y0)
            layout.add("metal2", line.x0, kit.snap(top - 0.1), line.x1, kit.snap(bottom + 0.1))
    return layout


CELLS = {"prim_diffpair": prim_diffpair, "prim_xcpair": prim_xcpair,
         "prim_precharge": prim_precharge, "prim_mirror": prim_mirror,
         "sa_latch": sa_latch, "sa_mirror": sa_mirror, "bitcell": bitcell, "column16": column16}
