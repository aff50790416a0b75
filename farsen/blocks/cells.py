from farsen import design
from farsen.blocks.floorplan import Region, Row, build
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

CELLS = {"prim_diffpair": prim_diffpair, "prim_xcpair": prim_xcpair,
         "prim_precharge": prim_precharge, "prim_mirror": prim_mirror,
         "sa_latch": sa_latch, "sa_mirror": sa_mirror}
