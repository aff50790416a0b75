import tomllib
from pathlib import Path

from farsen.blocks.floorplan import Region, Row, build
from farsen.primitives import SizeError
from farsen.primitives.diffpair import diffpair
from farsen.primitives.mos import mirrored, mos_row
from farsen.primitives.precharge import precharge
from farsen.primitives.xcpair import xcpair

ROOT = Path(__file__).resolve().parents[2]


def sizes(kit, cell="sa_latch"):
    path = ROOT / "designs" / kit.name / f"{cell}.toml"
    if not path.is_file():
        raise SizeError(f"no sizes for {cell} on {kit.name}: {path} is missing")
    return tomllib.loads(path.read_text())


def section(table, name):
    if name not in table:
        raise SizeError(f"sizes have no [{name}] section")
    return table[name]


def input_pair(kit, s, a, b, da, db, tail):
    i = section(s, "input")
    return diffpair(kit, w=i.get("w"), l=i.get("l"), fingers=i.get("fingers"), dummies=i.get("dummies"),
                    gate_a=a, gate_b=b, drain_a=da, drain_b=db, tail=tail)


def latch_pair(kit, s, kind, a, b, source_a, source_b, split=False):
    d = section(s, "latch_n" if kind == "n" else "latch_p")
    return xcpair(kit, type=kind, w=d.get("w"), l=d.get("l"), fingers=d.get("fingers"),
                  a=a, b=b, source_a=source_a, source_b=source_b, split=split)


def reset(kit, s, line, line_b, gate, supply):
    d = section(s, "reset")
    return precharge(kit, w=d.get("w"), l=d.get("l"), line=line, line_b=line_b, gate=gate, supply=supply)


def prim_diffpair(kit):
    s = sizes(kit)
    islands = input_pair(kit, s, "INP", "INN", "DP", "DN", "TAIL")
    return build(kit, "prim_diffpair", [Region("n", [Row(islands)])], ["INP", "INN", "DP", "DN", "TAIL", "VSS"],
                 pairs={"INP": "INN", "DP": "DN"})


def prim_xcpair(kit):
    s = sizes(kit)
    device_a, device_b = latch_pair(kit, s, "n", "A", "B", "SA", "SB")
    return build(kit, "prim_xcpair", [Region("n", [Row([device_a, mirrored(device_b)])])], ["A", "B", "SA", "SB", "VSS"],
                 pairs={"A": "B", "SA": "SB"})


def prim_precharge(kit):
    s = sizes(kit)
    islands = reset(kit, s, "L", "LB", "EN", "VDD")
    return build(kit, "prim_precharge", [Region("p", [Row(islands)])], ["L", "LB", "EN", "VDD"])


def sa_latch(kit):
    s = sizes(kit)
    tail, inverter = section(s, "tail"), section(s, "inverter")
    wn, wp, l = inverter.get("wn"), inverter.get("wp"), inverter.get("l")
    latch_n = latch_pair(kit, s, "n", "lat", "latb", "di", "dib")
    n_rows = [
        Row(islands=input_pair(kit, s, "BL", "BLB", "di", "dib", "tail")),
        Row(islands=[
            mos_row(kit, type="n", w=wn, l=l, fingers=1, d="DOUT", g="lat", s="VSS"),
            latch_n[0],
            mos_row(kit, type="n", w=tail.get("w"), l=tail.get("l"), fingers=tail.get("fingers"),
                    d="tail", g="SAE", s="VSS"),
            mirrored(latch_n[1]),
            mirrored(mos_row(kit, type="n", w=wn, l=l, fingers=1, d="DOUTB", g="latb", s="VSS")),
        ]),
    ]
    latch_p = latch_pair(kit, s, "p", "lat", "latb", "VDD", "VDD", split=True)
    p_rows = [
        Row(flip=True, islands=[
            mos_row(kit, type="p", w=wp, l=l, fingers=1, d="DOUT", g="lat", s="VDD"),
            latch_p[0],
            *reset(kit, s, "lat", "latb", "SAE", "VDD"),
            mirrored(latch_p[1]),
            mirrored(mos_row(kit, type="p", w=wp, l=l, fingers=1, d="DOUTB", g="latb", s="VDD")),
        ]),
        Row(islands=reset(kit, s, "di", "dib", "SAE", "VDD")),
    ]
    return build(kit, "sa_latch", [Region("n", n_rows), Region("p", p_rows)],
                 ["BL", "BLB", "SAE", "DOUT", "DOUTB", "VDD", "VSS"],
                 pairs={"lat": "latb", "di": "dib", "DOUT": "DOUTB", "BL": "BLB"}, track_space=0.25)


CELLS = {"prim_diffpair": prim_diffpair, "prim_xcpair": prim_xcpair,
         "prim_precharge": prim_precharge, "sa_latch": sa_latch}
