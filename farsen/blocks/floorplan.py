from dataclasses import dataclass, field

from farsen.geometry import Layout, Rect
from farsen.primitives import SizeError
from farsen.primitives.guardring import guardring
from farsen.primitives.mos import draw_island, rules


@dataclass
class Row:
    islands: list
    flip: bool = False


@dataclass
class Region:
    """Rows of one device type inside one guard ring; NMOS regions sit below PMOS regions."""
    kind: str
    rows: list

    @property
    def ring_net(self):
        return "VSS" if self.kind == "n" else "VDD"


@dataclass
class Track:
    net: str
    y: float
    x0: float
    x1: float


@dataclass
class Placed:
    rects: list = field(default_factory=list)
    up: list = field(default_factory=list)
    down: list = field(default_factory=list)
    up_tracks: dict = field(default_factory=dict)
    down_tracks: dict = field(default_factory=dict)
    ring_up: list = field(default_factory=list)
    ring_down: list = field(default_factory=list)


def extent(rects, layers, axis):
    chosen = [r for r in rects if r.layer in layers]
    if not chosen:
        return None
    if axis == "y":
        return min(r.y0 for r in chosen), max(r.y1 for r in chosen)
    return min(r.x0 for r in chosen), max(r.x1 for r in chosen)


def place_row(kit, r, row, ring_up=None, ring_down=None):
    """Draw a row at y = 0 and give each side's nets a track; a side facing the ring reaches it directly."""
    placed, x = Placed(), 0.0
    space = kit.snap(max(r["diff_space"], r["local_space"] + 2 * (r["end"] - r["cut0_gate_space"] - r["cut0_size"])))
    for island in row.islands:
        drawn = draw_island(kit, island, x)
        placed.rects += drawn.rects
        for pin in drawn.pins:
            upward = (pin.side == "strip") != row.flip
            pin.y = -pin.y if row.flip else pin.y
            if upward and pin.net == ring_up:
                placed.ring_up.append(pin)
            elif not upward and pin.net == ring_down:
                placed.ring_down.append(pin)
            else:
                (placed.up if upward else placed.down).append(pin)
        x += drawn.width + space
    if row.flip:
        placed.rects = [Rect(q.layer, q.x0, -q.y1, q.x1, -q.y0) for q in placed.rects]

    w = max(island.w for island in row.islands)
    strip_anchor = kit.snap(w / 2)
    gate_anchor = kit.snap(r["bar_gap"] + r["bar"] / 2)
    up_anchor = gate_anchor if row.flip else strip_anchor
    down_anchor = -strip_anchor if row.flip else -gate_anchor
    for pins, tracks, anchor, step in ((placed.up, placed.up_tracks, up_anchor, r["pitch"]),
                                       (placed.down, placed.down_tracks, down_anchor, -r["pitch"])):
        for pin in sorted(pins, key=lambda p: p.x):
            if pin.net not in tracks:
                tracks[pin.net] = kit.snap(anchor + step * len(tracks))
    return placed


def shifted(placed, dy):
    out = Placed()
    out.rects = [q.moved(0, dy) for q in placed.rects]
    for source, target in ((placed.up, out.up), (placed.down, out.down),
                           (placed.ring_up, out.ring_up), (placed.ring_down, out.ring_down)):
        for pin in source:
            target.append(type(pin)(pin.net, pin.x, pin.side, pin.y + dy))
    out.up_tracks = {n: y + dy for n, y in placed.up_tracks.items()}
    out.down_tracks = {n: y + dy for n, y in placed.down_tracks.items()}
    return out


def li_reach(placed, r, side):
    """Lowest or highest local interconnect of a row once its stubs reach their tracks."""
    half = r["cut1_size"] / 2
    local = extent(placed.rects, {"local"}, "y")
    if side == "up":
        ends = [y + half for y in placed.up_tracks.values()]
        return max([local[1]] + ends)
    ends = [y - half for y in placed.down_tracks.values()]
    return min([local[0]] + ends)


def stack(kit, r, rows, base, ring_net):
    """Stack rows upward from y = base for the lowest down track; keep tracks, stubs and bodies apart."""
    body = {"ndiff", "pdiff", "poly"}
    placed = []
    for index, row in enumerate(rows):
        p = place_row(kit, r, row, ring_up=ring_net if index == len(rows) - 1 else None,
                      ring_down=ring_net if index == 0 else None)
        if not placed:
            lowest = min(list(p.down_tracks.values()) + [extent(p.rects, body, "y")[0]])
            placed.append(shifted(p, base - lowest))
            continue
        below = placed[-1]
        top_track = max(below.up_tracks.values(), default=extent(below.rects, body, "y")[1])
        low_track = min(p.down_tracks.values(), default=extent(p.rects, body, "y")[0])
        dy = max(top_track + r["pitch"] - low_track,
                 li_reach(below, r, "up") + r["local_space"] - li_reach(p, r, "down"),
                 extent(below.rects, body, "y")[1] + r["poly_space"] + 0.1 - extent(p.rects, body, "y")[0])
        placed.append(shifted(p, kit.snap(dy)))
    return placed


def build(kit, name, regions, ports):
    """Lay out regions bottom to top, ring each one, and join each net's tracks with metal2 columns."""
    r = rules(kit)
    snap = kit.snap
    layout = Layout(name)
    ring_width = snap(r["cut0_size"] + 2 * r["cut0_diff_enc_end"])
    ring_pitch = snap(r["cut0_size"] + r["cut0_space"])
    rail_height = snap(r["track"] + 0.08)
    local_margin = snap(r["local_space"] + (ring_width - r["local_width"]) / 2)

    # rows of every region, each stacked from y = 0
    stacks, tracks = [], []
    for region in regions:
        stacks.append(stack(kit, r, region.rows, 0.0, region.ring_net))

    all_rects = [q for rows in stacks for p in rows for q in p.rects]
    xs = extent(all_rects, {"ndiff", "pdiff", "poly", "local"}, "x")
    left, right = xs[0] - local_margin - 0.1, xs[1] + local_margin + 0.1

    # rings and rails; the lowest region's rail is VSS at the bottom, the highest's VDD at the top
    rings = []
    for index, (region, rows) in enumerate(zip(regions, stacks)):
        rects = [q for p in rows for q in p.rects]
        diff = extent(rects, {"ndiff", "pdiff"}, "y")
        poly = extent(rects, {"poly"}, "y")
        local_low = min(li_reach(p, r, "down") for p in rows)
        local_high = max(li_reach(p, r, "up") for p in rows)
        heights = [y for p in rows for y in list(p.down_tracks.values()) + list(p.up_tracks.values())]
        low_track, high_track = min(heights + [diff[0]]), max(heights + [diff[1]])
        bottom = min(diff[0] - r["diff_space"], poly[0] - r["poly_diff_space"], local_low - local_margin)
        top = max(diff[1] + r["diff_space"], poly[1] + r["poly_diff_space"], local_high + local_margin)
        rail_clear = rail_height / 2 + r["metal1_space"] + r["track"] / 2 + ring_width / 2
        if region.kind == "n" and index == 0:
            bottom = min(bottom, low_track - rail_clear - ring_width / 2)
        if region.kind == "p" and index == len(regions) - 1:
            top = max(top, high_track + rail_clear + ring_width / 2)
        rings.append([snap(bottom), snap(top)])

    # move the upper regions up so that rings and wells keep their spacing
    well_gap = r["ptap_well_space"] + r["well_ntap_enc"]
    for index in range(1, len(regions)):
        gap = well_gap if regions[index - 1].kind != regions[index].kind else r["diff_space"]
        want = rings[index - 1][1] + ring_width + gap + ring_width
        dy = snap(want - rings[index][0])
        for later in range(index, len(regions)):
            stacks[later] = [shifted(p, dy) for p in stacks[later]]
            rings[later] = [rings[later][0] + dy, rings[later][1] + dy]

    rails = {}
    for index, (region, rows, (bottom, top)) in enumerate(zip(regions, stacks, rings)):
        for p in rows:
            layout.rects.extend(p.rects)
        tap = "p" if region.kind == "n" else "n"
        rects, outer = guardring(kit, kind=tap, box=(snap(left), bottom, snap(right), top),
                                 width=ring_width, pitch=ring_pitch)
        layout.rects.extend(rects)
        ring_local = r["cut0_diff_enc_end"] + r["local_width"] / 2
        for p in rows:
            for pin in p.ring_down:
                layout.add("local", snap(pin.x - r["cut0_size"] / 2), snap(bottom - ring_local),
                           snap(pin.x + r["cut0_size"] / 2), pin.y)
            for pin in p.ring_up:
                layout.add("local", snap(pin.x - r["cut0_size"] / 2), pin.y,
                           snap(pin.x + r["cut0_size"] / 2), snap(top + ring_local))
        if tap == "n":
            enclosure = r["well_ntap_enc"]
            layout.add("nwell", snap(outer[0] - enclosure), snap(outer[1] - enclosure),
                       snap(outer[2] + enclosure), snap(outer[3] + enclosure))
        if index == 0 and region.kind == "n":
            rails["VSS"] = snap(outer[1] + ring_width / 2)
        if index == len(regions) - 1 and region.kind == "p":
            rails["VDD"] = snap(outer[3] - ring_width / 2)
    for net, y in rails.items():
        x0, x1 = snap(left - ring_width), snap(right + ring_width)
        layout.add("metal1", x0, snap(y - rail_height / 2), x1, snap(y + rail_height / 2))
        cut, pitch = r["cut1_size"], snap(r["cut1_size"] + r["cut1_space"] + 0.01)
        x = x0 + 0.3
        while x + cut < x1 - 0.3:
            layout.add("cut1", snap(x), snap(y - cut / 2), snap(x + cut), snap(y + cut / 2))
            x += pitch
        tracks.append(Track(net, y, x0, x1))

    # stubs from each pin to its track, with a cut1 where it lands
    half = r["cut1_size"] / 2
    for rows in stacks:
        for p in rows:
            for pins, table, upward in ((p.up, p.up_tracks, True), (p.down, p.down_tracks, False)):
                for pin in pins:
                    y = table[pin.net]
                    lo, hi = (pin.y, y + half) if upward else (y - half, pin.y)
                    if hi > lo:
                        layout.add("local", snap(pin.x - half), snap(lo), snap(pin.x + half), snap(hi))
                    layout.add("cut1", snap(pin.x - half), snap(y - half), snap(pin.x + half), snap(y + half))
                    tracks.append(Track(pin.net, y, pin.x, pin.x))

    # one metal1 track per net and height
    merged = {}
    for t in tracks:
        key = (t.net, t.y)
        if key in merged:
            merged[key].x0 = min(merged[key].x0, t.x0)
            merged[key].x1 = max(merged[key].x1, t.x1)
        else:
            merged[key] = Track(t.net, t.y, t.x0, t.x1)
    heights = {}
    for (net, y) in merged:
        if y in heights and heights[y] != net:
            raise SizeError(f"nets {net} and {heights[y]} were given the same track")
        heights[y] = net

    # metal2 columns, one slot per net, nearest the middle of its pins
    columns = []
    via_half = r["cut2_size"] / 2
    column_half = snap(via_half + r["metal1_cut2_enc"])
    via_end = snap(via_half + r["metal2_cut2_enc_end"])
    slot_pitch = snap(2 * column_half + r["metal2_space"] + 0.01)
    by_net = {}
    for t in merged.values():
        by_net.setdefault(t.net, []).append(t)
    for net in sorted(by_net, key=lambda n: -(max(t.y for t in by_net[n]) - min(t.y for t in by_net[n]))):
        group = by_net[net]
        if len(group) < 2:
            continue
        y0, y1 = min(t.y for t in group) - via_end, max(t.y for t in group) + via_end
        middle = sum((t.x0 + t.x1) / 2 for t in group if t.net not in rails or t.x1 - t.x0 < 1) / len(group)
        candidates = []
        x = left + 0.2
        while x < right - 0.2:
            candidates.append(snap(x))
            x += 0.05
        candidates.sort(key=lambda c: abs(c - middle))
        for c in candidates:
            if all(abs(c - cx) >= slot_pitch or y1 + r["metal2_space"] + 0.1 <= cy0 or cy1 + r["metal2_space"] + 0.1 <= y0
                   for cx, cy0, cy1 in columns):
                break
        else:
            raise SizeError(f"no room for the metal2 column of {net}")
        columns.append((c, y0, y1))
        layout.add("metal2", snap(c - column_half), snap(y0), snap(c + column_half), snap(y1))
        for t in group:
            t.x0, t.x1 = min(t.x0, c), max(t.x1, c)
            layout.add("cut2", snap(c - via_half), snap(t.y - via_half), snap(c + via_half), snap(t.y + via_half))

    pad = snap(via_half + r["metal1_cut2_enc_end"])
    for t in merged.values():
        x0, x1 = t.x0 - pad, t.x1 + pad
        if x1 - x0 < 2 * pad + 0.1:
            x0, x1 = x0 - 0.05, x1 + 0.05
        if t.net in rails and t.y == rails[t.net]:
            continue
        layout.add("metal1", snap(x0), snap(t.y - r["track"] / 2), snap(x1), snap(t.y + r["track"] / 2))

    # port labels on metal1, on the first track of each port net
    for net in ports:
        if net not in by_net:
            raise SizeError(f"port {net} has no track")
        t = min(by_net[net], key=lambda t: (t.y != rails.get(net), t.y))
        x = t.x0 if not (net in rails) else snap(left)
        layout.label(net, "metal1", snap(x), snap(t.y - r["track"] / 2 + 0.02),
                     snap(x + 0.2), snap(t.y + r["track"] / 2 - 0.02))
    return layout
