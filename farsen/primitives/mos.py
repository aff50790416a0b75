import math
from dataclasses import dataclass, field

from farsen.geometry import Rect
from farsen.primitives import SizeError, at_least, need, whole


@dataclass
class Island:
    """Fingers on one diffusion: strips[i] and strips[i + 1] are the terminals of gates[i]."""
    kind: str
    w: float
    l: float
    strips: list
    gates: list

    def __post_init__(self):
        if len(self.strips) != len(self.gates) + 1:
            raise SizeError(f"island needs one strip more than gates, has {len(self.strips)} and {len(self.gates)}")


@dataclass
class Pin:
    """A local-interconnect stub end that a track on this side of the row must reach."""
    net: str
    x: float
    side: str
    y: float


@dataclass
class Drawn:
    rects: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    width: float = 0.0


def grouped(kind, w, l, source, tie, dummies, groups):
    """Two-finger groups on one diffusion, each around its own drain strip with the source outside, and
    dummies at each end whose gates and outer strips go to tie; groups gives each group's drain and gate."""
    strips, gates = [tie] * dummies + [source], [tie] * dummies
    for drain, gate in groups:
        strips += [drain, source]
        gates += [gate] * 2
    strips += [tie] * dummies
    gates += [tie] * dummies
    return Island(kind, w, l, strips, gates)


def check_mos(kit, primitive, kind, w, l):
    if kind not in ("n", "p"):
        raise SizeError(f"{primitive}: type = {kind!r} must be 'n' or 'p'")
    at_least(kit, primitive, "w", w, "mos_width_min")
    at_least(kit, primitive, "l", l, "gate_length_min")


def mos_row(kit, **params):
    """Fingers of one device on a shared diffusion, source strips outside."""
    need(params, ["type", "w", "l", "fingers", "d", "g", "s"], "mos_row")
    check_mos(kit, "mos_row", params["type"], params["w"], params["l"])
    whole("mos_row", "fingers", params["fingers"])
    strips = [params["s"] if i % 2 == 0 else params["d"] for i in range(params["fingers"] + 1)]
    return Island(params["type"], params["w"], params["l"], strips, [params["g"]] * params["fingers"])


def rules(kit):
    r = {key: kit.rule(key) for key in kit.names()}
    cut = r["cut0_size"]
    r["strip"] = kit.snap(2 * r["cut0_gate_space"] + cut)
    r["end"] = kit.snap(max(r["cut0_gate_space"] + cut + r["diff_cut0_enc_end"], r["diff_ext"]))
    r["bar"] = kit.snap(cut + 2 * r["poly_cut0_enc"])
    r["pad"] = kit.snap(cut + 2 * r["poly_cut0_enc_end"])
    r["local_pad"] = kit.snap(cut / 2 + r["local_cut0_enc_end"])
    # local that a cut1 lands on: as wide as the cut with its side enclosure, and reaching past it by its end
    # enclosure, so that a track can land anywhere on a strip or a gate pad
    r["land_half"] = kit.snap(max(cut, r["cut1_size"] + 2 * r["local_cut1_enc"]) / 2)
    r["land_end"] = kit.snap(r["cut1_size"] / 2 + r["local_cut1_enc_end"])
    # the guard ring's local, which the rail cuts land on
    r["ring_local_width"] = kit.snap(max(r["local_width"], r["cut1_size"] + 2 * r["local_cut1_enc"]))
    # a gate pad reaches toward the device as far as its contacts need, and away from it for its area
    r["pad_up"] = kit.snap(max(r["local_pad"], r["land_end"]))
    r["pad_down"] = kit.snap(max(r["pad_up"], r["local_area"] / (2 * r["land_half"]) - r["pad_up"]))
    # set the bar gap so that the poly contact's local pad clears the strips
    # (a strip's local also reaches down to land a cut1 at the middle of the narrowest device with a contact)
    least_contact_w = cut + 2 * r["diff_cut0_enc_end"]
    lowest_strip_local = min(r["diff_cut0_enc_end"] - r["local_cut0_enc_end"], least_contact_w / 2 - r["land_end"])
    pad_over_bar = r["pad_up"] - r["bar"] / 2
    r["bar_gap"] = kit.snap(max(r["polycut_diff_space"] - r["poly_cut0_enc"], r["poly_diff_space"],
                                r["local_space"] + pad_over_bar - lowest_strip_local))
    r["track"] = kit.snap(r["cut2_size"] + 2 * r["metal1_cut2_enc"])
    r["pitch"] = kit.snap(r["track"] + r["metal1_space"])
    return r


def contact_rows(r, w):
    cut, space, enc = r["cut0_size"], r["cut0_space"], r["diff_cut0_enc_end"]
    count = math.floor((w - 2 * enc - cut) / (cut + space) + 1e-9) + 1
    if count < 1:
        raise SizeError(f"w = {w} um leaves no room for a contact")
    span = count * cut + (count - 1) * space
    first = (w - span) / 2
    return [first + i * (cut + space) for i in range(count)]


def draw_island(kit, island, x0):
    """Draw in row coordinates: diffusion from y = 0 to w, gate bars below, strips reach up."""
    r = rules(kit)
    snap = kit.snap
    diff = "ndiff" if island.kind == "n" else "pdiff"
    cut, l, w = r["cut0_size"], island.l, island.w
    out = Drawn()

    # strip and gate positions
    xs, x = [], x0
    for i in range(len(island.strips)):
        width = r["end"] if i in (0, len(island.strips) - 1) else r["strip"]
        xs.append((x, x + width))
        x += width
        if i < len(island.gates):
            x += l
    out.width = snap(x - x0)
    out.rects.append(Rect(diff, snap(x0), 0, snap(x), snap(w)))

    # strip contacts and local
    rows = contact_rows(r, w)
    for i, net in enumerate(island.strips):
        left, right = xs[i]
        if i == 0:
            cx = right - r["cut0_gate_space"] - cut / 2
        elif i == len(island.strips) - 1:
            cx = left + r["cut0_gate_space"] + cut / 2
        else:
            cx = (left + right) / 2
        cx = snap(cx)
        for y in rows:
            out.rects.append(Rect("cut0:" + diff, snap(cx - cut / 2), snap(y), snap(cx + cut / 2), snap(y + cut)))
        bottom = snap(min(rows[0] - r["local_cut0_enc_end"], w / 2 - r["land_end"]))
        top = snap(max(rows[-1] + cut + r["local_cut0_enc_end"], w / 2 + r["land_end"]))
        # a strip's local meets the least area by reaching further toward its tracks
        top = snap(max(top, bottom + r["local_area"] / (2 * r["land_half"])))
        out.rects.append(Rect("local", snap(cx - r["land_half"]), bottom, snap(cx + r["land_half"]), top))
        out.pins.append(Pin(net, cx, "strip", top))

    # gates and their bars
    bar_top = -r["bar_gap"]
    bar_bottom = snap(bar_top - r["bar"])
    gate_x = [xs[i][1] for i in range(len(island.gates))]
    groups, start = [], 0
    for i in range(1, len(island.gates) + 1):
        if i == len(island.gates) or island.gates[i] != island.gates[start]:
            groups.append((start, i - 1))
            start = i
    bars = []
    for index, (first, last) in enumerate(groups):
        left, right = gate_x[first], gate_x[last] + l
        if right - left < r["pad"]:
            # widen a short bar away from its neighbours, outward at an island end
            if index == 0 and len(groups) > 1:
                left = right - r["pad"]
            elif index == len(groups) - 1 and len(groups) > 1:
                right = left + r["pad"]
            else:
                middle = (left + right) / 2
                left, right = middle - r["pad"] / 2, middle + r["pad"] / 2
        bars.append((snap(left), snap(right)))
    for a, b in zip(bars, bars[1:]):
        if b[0] - a[1] < r["poly_space"] - 1e-9:
            raise SizeError(f"gate bars {a} and {b} closer than {kit.rule_name('poly_space')}; "
                            "use two fingers or more for a gate net beside another")
    for i in range(len(island.gates)):
        out.rects.append(Rect("poly", snap(gate_x[i]), bar_top, snap(gate_x[i] + l), snap(w + r["poly_ext"])))
    for (first, last), (left, right) in zip(groups, bars):
        out.rects.append(Rect("poly", left, bar_bottom, right, bar_top))
        cx = snap((left + right) / 2)
        cy = snap((bar_top + bar_bottom) / 2)
        out.rects.append(Rect("cut0:poly", snap(cx - cut / 2), snap(cy - cut / 2), snap(cx + cut / 2), snap(cy + cut / 2)))
        out.rects.append(Rect("local", snap(cx - r["land_half"]), snap(cy - r["pad_down"]),
                              snap(cx + r["land_half"]), snap(cy + r["pad_up"])))
        out.pins.append(Pin(island.gates[first], cx, "gate", snap(cy - r["pad_down"])))
    return out


def mirrored(island):
    """The same device drawn right to left, for the right half of a symmetric row."""
    return Island(island.kind, island.w, island.l, island.strips[::-1], island.gates[::-1])
