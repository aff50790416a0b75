from dataclasses import dataclass, field

from farsen.geometry import Layout, Rect
from farsen.primitives import SizeError
from farsen.primitives.guardring import guardring
from farsen.primitives.mos import Pin, draw_island, rules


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
    pins: dict = field(default_factory=lambda: {"up": [], "down": [], "ring_up": [], "ring_down": []})
    levels: dict = field(default_factory=lambda: {"up": {}, "down": {}})
    anchor: dict = field(default_factory=dict)


def extent(rects, layers, axis):
    chosen = [r for r in rects if r.layer in layers]
    if not chosen:
        return None
    if axis == "y":
        return min(r.y0 for r in chosen), max(r.y1 for r in chosen)
    return min(r.x0 for r in chosen), max(r.x1 for r in chosen)


def place_row(kit, r, row, ring_up=None, ring_down=None):
    """Draw a row centred on x = 0 with its diffusion from y = 0; a side facing the ring reaches it directly."""
    space = kit.snap(max(r["diff_space"], r["local_space"] + 2 * (r["end"] - r["cut0_gate_space"] - r["cut0_size"])))
    drawn, x = [], 0.0
    for island in row.islands:
        d = draw_island(kit, island, x)
        drawn.append(d)
        x += d.width + space
    shift = kit.snap(-(x - space) / 2)
    placed = Placed()
    for d in drawn:
        placed.rects += [q.moved(shift, 0) for q in d.rects]
        for pin in d.pins:
            upward = (pin.side == "strip") != row.flip
            moved = Pin(pin.net, kit.snap(pin.x + shift), pin.side, -pin.y if row.flip else pin.y)
            if upward and pin.net == ring_up:
                placed.pins["ring_up"].append(moved)
            elif not upward and pin.net == ring_down:
                placed.pins["ring_down"].append(moved)
            else:
                placed.pins["up" if upward else "down"].append(moved)
    if row.flip:
        placed.rects = [Rect(q.layer, q.x0, -q.y1, q.x1, -q.y0) for q in placed.rects]
    w = max(island.w for island in row.islands)
    strip_anchor = kit.snap(w / 2)
    gate_anchor = kit.snap(r["bar_gap"] + r["bar"] / 2)
    placed.anchor = {"up": gate_anchor if row.flip else strip_anchor,
                     "down": -strip_anchor if row.flip else -gate_anchor}
    return placed


def columns(kit, r, placed_rows, pairs, left, right, through=(), fixed=None):
    """Metal2 column slots of each net that spans more than one row side, or runs through, as a list of x.

    A mirror pair takes mirror slots. Any other net takes the middle slot if it is free, and
    otherwise two mirror slots, so that the floor plan stays symmetric. fixed gives some nets their
    slots, so that a column lines up with the cell it abuts.
    """
    groups = {}
    for p in placed_rows:
        for side in ("up", "down"):
            for pin in p.pins[side]:
                groups.setdefault(pin.net, {}).setdefault((id(p), side), []).append(pin.x)
    needed = {net: sum(x for xs in g.values() for x in xs) / sum(len(xs) for xs in g.values())
              for net, g in groups.items() if len(g) > 1 or net in ("VDD", "VSS") or net in through}
    needed.update({net: 0.0 for net in through if net not in needed})
    pitch = kit.snap(r["track"] + r["metal2_space"] + kit.margin("column_slack"))
    keep = kit.margin("column_ring")
    slots = [kit.snap(k * pitch) for k in range(-int(-left // pitch), int(right // pitch) + 1)]
    slots = [s for s in slots if left + keep <= s <= right - keep]
    taken, chosen = set(), {}
    for net, xs in (fixed or {}).items():
        for x in xs:
            if x not in slots or x in taken:
                raise SizeError(f"the metal2 column of {net} at x = {x} um is no free slot of this floor plan")
        chosen[net] = list(xs)
        taken |= set(xs)
    for net in sorted(needed, key=lambda n: (abs(needed[n]), n)):
        if net in chosen:
            continue
        partner = pairs.get(net)
        if partner in needed:
            for slot in sorted(slots, key=lambda s: (abs(s - needed[net]), s)):
                if slot == 0.0 or slot in taken or -slot in taken or -slot not in slots:
                    continue
                chosen[net], chosen[partner] = [slot], [-slot]
                taken |= {slot, -slot}
                break
        elif 0.0 in slots and 0.0 not in taken:
            chosen[net] = [0.0]
            taken.add(0.0)
        else:
            for slot in sorted((s for s in slots if s > 0), key=lambda s: (abs(s - abs(needed[net])), s)):
                if slot in taken or -slot in taken or -slot not in slots:
                    continue
                chosen[net] = [-slot, slot]
                taken |= {slot, -slot}
                break
        if net not in chosen:
            raise SizeError(f"no room for the metal2 column of {net}")
    return chosen


def assign_tracks(kit, r, placed, column_x, gap, pairs, turn):
    """Pack each side's nets into track levels by the left-edge rule; level 0 lies on the row body.

    A mirror pair on opposite halves shares a level. A pair whose spans overlap gets the span of both
    on two neighbouring levels, so that each net of the pair sees the same wire, and turn says which net
    of the pair takes the inner level, so that the sides of a floor plan can take turns.
    """
    via_pad = kit.snap(r["cut2_size"] / 2 + r["metal1_cut2_enc_end"])
    cut_pad = kit.snap(r["cut1_size"] / 2 + r["metal1_cut1_enc_end"])
    pair_gap = r["metal1_space"] - 1e-9
    end = kit.margin("track_end")
    for index, side in enumerate(("up", "down")):
        spans = {}
        for pin in placed.pins[side]:
            spans.setdefault(pin.net, []).append(pin.x)
        interval = {}
        for net, xs in spans.items():
            ends = [(x - cut_pad, x + cut_pad) for x in xs] + [(x - via_pad, x + via_pad) for x in column_x.get(net, [])]
            x0, x1 = min(a for a, _ in ends), max(b for _, b in ends)
            least = max(2 * (via_pad + end), r["metal1_area"] / r["track"])
            if x1 - x0 < least:
                middle = (x0 + x1) / 2
                x0, x1 = middle - least / 2, middle + least / 2
            interval[net] = (kit.snap(x0), kit.snap(x1))

        # items of one or two levels
        items, done = [], set()
        for net in sorted(interval, key=lambda n: (interval[n], n)):
            if net in done:
                continue
            partner = pairs.get(net)
            done.add(net)
            if partner in interval and partner not in done:
                done.add(partner)
                (a0, a1), (b0, b1) = interval[net], interval[partner]
                # share a level when the ends clear the bare metal1 spacing, as a mirror pair meets only in the middle
                if a1 + pair_gap <= b0 or b1 + pair_gap <= a0:
                    items.append([[(net, a0, a1), (partner, b0, b1)]])
                else:
                    u0, u1 = min(a0, b0), max(a1, b1)
                    first, second = sorted((net, partner), reverse=bool((turn + index) % 2))
                    items.append([[(first, u0, u1)], [(second, u0, u1)]])
            else:
                items.append([[(net,) + interval[net]]])

        occupied = []

        def fits(level, pieces):
            while len(occupied) <= level:
                occupied.append([])
            return all(x1 + gap <= o0 or o1 + gap <= x0 for _, x0, x1 in pieces for o0, o1 in occupied[level])

        for item in sorted(items, key=lambda it: min(x0 for piece in it for _, x0, _ in piece)):
            level = 0
            while not all(fits(level + k, pieces) for k, pieces in enumerate(item)):
                level += 1
            for k, pieces in enumerate(item):
                for net, x0, x1 in pieces:
                    occupied[level + k].append((x0, x1))
                    placed.levels[side][net] = (level + k, x0, x1)


def shifted(placed, dy):
    out = Placed(rects=[q.moved(0, dy) for q in placed.rects], levels=placed.levels,
                 anchor={side: y + dy for side, y in placed.anchor.items()})
    out.pins = {side: [Pin(p.net, p.x, p.side, p.y + dy) for p in pins] for side, pins in placed.pins.items()}
    return out


def track_y(placed, r, side, net):
    level = placed.levels[side][net][0]
    return placed.anchor[side] + (level if side == "up" else -level) * r["pitch"]


def reach(placed, r, side):
    """Outermost local interconnect or track of a row side."""
    half = r["land_end"]
    local = extent(placed.rects, {"local"}, "y")
    ys = [track_y(placed, r, side, net) for net in placed.levels[side]]
    if side == "up":
        return max([local[1]] + [y + half for y in ys]), max(ys, default=None)
    return min([local[0]] + [y - half for y in ys]), min(ys, default=None)


def stack(kit, r, rows):
    body = {"ndiff", "pdiff", "poly"}
    row_space = kit.margin("row_space")
    placed = [rows[0]]
    for p in rows[1:]:
        below = placed[-1]
        below_local, below_track = reach(below, r, "up")
        local, track = reach(p, r, "down")
        below_track = below_track if below_track is not None else extent(below.rects, body, "y")[1]
        track = track if track is not None else extent(p.rects, body, "y")[0]
        dy = max(below_track + r["pitch"] - track,
                 below_local + r["local_space"] - local,
                 extent(below.rects, body, "y")[1] + r["poly_space"] + row_space - extent(p.rects, body, "y")[0])
        placed.append(shifted(p, kit.snap(dy)))
    return placed


def build(kit, name, regions, ports, pairs=None, track_space=None, links=None, through=(), fixed=None,
          half_width=0.0):
    """Lay out regions bottom to top, ring each one, and join each net's tracks with metal2 columns.

    links joins the two halves of a crossed net, as (net, far half), in the gap between an NMOS region
    and the PMOS region above it. The link of each net and the link of its mirror partner lie on two
    levels between two VSS shields, one on the NMOS ring and one over the PMOS ring, so that both
    see the same neighbours.

    through names nets whose metal2 columns run the whole height of the cell, so that cells stacked
    above each other join them, and fixed gives some columns their slots. half_width is the least half
    width inside the rings, so that a part can be as wide as the cell it abuts.
    """
    r = dict(rules(kit))
    if track_space is not None:
        r["pitch"] = kit.snap(r["track"] + max(track_space, r["metal1_space"]))
    pairs = dict(pairs or {})
    pairs.update({b: a for a, b in list(pairs.items())})
    snap = kit.snap
    layout = Layout(name)
    ring_width = snap(r["cut0_size"] + 2 * r["diff_cut0_enc_end"])
    ring_pitch = snap(r["cut0_size"] + r["cut0_space"])
    rail_height = snap(r["track"] + kit.margin("rail_extra"))
    local_margin = snap(r["local_space"] + (ring_width - r["ring_local_width"]) / 2)

    # rows, tracks and stacks
    placed_regions = []
    for region in regions:
        rows = []
        for index, row in enumerate(region.rows):
            rows.append(place_row(kit, r, row, ring_up=region.ring_net if index == len(region.rows) - 1 else None,
                                  ring_down=region.ring_net if index == 0 else None))
        placed_regions.append(rows)
    all_rects = [q for rows in placed_regions for p in rows for q in p.rects]
    xs = extent(all_rects, {"ndiff", "pdiff", "poly", "local"}, "x")
    least_half_width = half_width
    half_width = max(-xs[0], xs[1])
    ring_keep = kit.margin("device_ring")
    diffs = extent(all_rects, {"ndiff", "pdiff"}, "x")
    implant = max(kit.implant_space(region.kind) for region in regions)
    half_width = max(half_width + local_margin + ring_keep, max(-diffs[0], diffs[1]) + implant)
    half_width = max(half_width, least_half_width)
    left, right = snap(-half_width), snap(half_width)
    column_x = columns(kit, r, [p for rows in placed_regions for p in rows], pairs, left, right, through, fixed)
    gap = max(r["metal1_space"], track_space or 0.0) + kit.margin("track_slack")
    for turn, p in enumerate(p for rows in placed_regions for p in rows):
        assign_tracks(kit, r, p, column_x, gap, pairs, turn)
    stacks = [stack(kit, r, rows) for rows in placed_regions]

    # rings and well spacing
    rings = []
    for index, (region, rows) in enumerate(zip(regions, stacks)):
        rects = [q for p in rows for q in p.rects]
        diff, poly = extent(rects, {"ndiff", "pdiff"}, "y"), extent(rects, {"poly"}, "y")
        low_local, low_track = reach(rows[0], r, "down")
        high_local, high_track = reach(rows[-1], r, "up")
        low_track = low_track if low_track is not None else diff[0]
        high_track = high_track if high_track is not None else diff[1]
        implant = kit.implant_space(region.kind)
        bottom = min(diff[0] - max(r["diff_space"], implant), poly[0] - r["poly_diff_space"], low_local - local_margin)
        top = max(diff[1] + max(r["diff_space"], implant), poly[1] + r["poly_diff_space"], high_local + local_margin)
        rail_clear = rail_height / 2 + r["metal1_space"] + r["track"] / 2 + ring_width / 2
        if region.kind == "n" and index == 0:
            bottom = min(bottom, low_track - rail_clear - ring_width / 2)
        if region.kind == "p" and index == len(regions) - 1:
            top = max(top, high_track + rail_clear + ring_width / 2)
        rings.append([snap(bottom), snap(top)])
    well_gap = r["ptap_well_space"] + r["well_ntap_enc"]
    space = max(r["metal1_space"], track_space or 0.0)
    link_boundary = None
    if links:
        link_boundary = next((i for i in range(1, len(regions))
                              if (regions[i - 1].kind, regions[i].kind) == ("n", "p")), None)
        if link_boundary is None:
            raise SizeError("links need an NMOS region below a PMOS region")
    for index in range(1, len(regions)):
        gap_between = well_gap if regions[index - 1].kind != regions[index].kind else r["diff_space"]
        if index == link_boundary:
            shields_apart = rail_height + 2 * space + r["track"] + r["pitch"]
            gap_between = max(gap_between, shields_apart - ring_width)
        dy = snap(rings[index - 1][1] + ring_width + gap_between + ring_width - rings[index][0])
        for later in range(index, len(regions)):
            stacks[later] = [shifted(p, dy) for p in stacks[later]]
            rings[later] = [rings[later][0] + dy, rings[later][1] + dy]

    # devices, rings, wells and rails
    rails, tracks = {}, []
    ring_local = r["diff_cut0_enc_end"] + r["local_width"] / 2
    half_cut = r["cut0_size"] / 2
    for index, (region, rows, (bottom, top)) in enumerate(zip(regions, stacks, rings)):
        for p in rows:
            layout.rects.extend(p.rects)
            for pin in p.pins["ring_down"]:
                layout.add("local", snap(pin.x - half_cut), snap(bottom - ring_local), snap(pin.x + half_cut), pin.y)
            for pin in p.pins["ring_up"]:
                layout.add("local", snap(pin.x - half_cut), pin.y, snap(pin.x + half_cut), snap(top + ring_local))
        tap = "p" if region.kind == "n" else "n"
        rects, outer = guardring(kit, kind=tap, box=(left, bottom, right, top), width=ring_width, pitch=ring_pitch)
        layout.rects.extend(rects)
        if tap == "n":
            enclosure = r["well_ntap_enc"]
            layout.add("nwell", snap(outer[0] - enclosure), snap(outer[1] - enclosure),
                       snap(outer[2] + enclosure), snap(outer[3] + enclosure))
        if index == 0 and region.kind == "n":
            rails["VSS"] = snap(outer[1] + ring_width / 2)
        if index == len(regions) - 1 and region.kind == "p":
            rails["VDD"] = snap(outer[3] - ring_width / 2)
    x0, x1 = snap(left - ring_width), snap(right + ring_width)
    contact_slack, contact_end = kit.margin("rail_contact_slack"), kit.margin("rail_contact_end")
    lines = [(net, y, True) for net, y in rails.items()]
    links_drawn = []
    if link_boundary is not None:
        shield_low = snap(rings[link_boundary - 1][1] + ring_width / 2)
        shield_high = snap(rings[link_boundary][0] - ring_width / 2)
        # put both shields on VSS, so that q and qb couple alike to each supply, and leave the upper
        # one without contacts on the n+ ring, as it takes VSS from the VSS columns
        if "VSS" not in column_x:
            raise SizeError("the shield over the PMOS ring takes VSS from a VSS column, and VSS has none")
        lines += [("VSS", shield_low, True), ("VSS", shield_high, False)]
        pad = snap(r["cut2_size"] / 2 + r["metal1_cut2_enc_end"])
        level = snap(shield_low + rail_height / 2 + space + r["track"] / 2)
        for net, far in links:
            for a, b in ((net, far), (pairs[net], pairs[far])):
                xs = column_x[a] + column_x[b]
                links_drawn.append((a, b, level, snap(min(xs) - pad), snap(max(xs) + pad)))
                level = snap(level + r["pitch"])
        if level - r["pitch"] + r["track"] / 2 + space > shield_high - rail_height / 2 + 1e-9:
            raise SizeError("the links do not fit between the shields")
    for net, y, contacts in lines:
        layout.add("metal1", x0, snap(y - rail_height / 2), x1, snap(y + rail_height / 2))
        cut, pitch = r["cut1_size"], snap(r["cut1_size"] + r["cut1_space"] + contact_slack)
        x = x0 + contact_end
        while contacts and x + cut < x1 - contact_end:
            layout.add("cut1", snap(x), snap(y - cut / 2), snap(x + cut), snap(y + cut / 2))
            x += pitch
        tracks.append(Track(net, y, x0, x1))

    # stubs, landing cuts and tracks
    half = r["cut1_size"] / 2
    land, land_end = r["land_half"], r["land_end"]
    for rows in stacks:
        for p in rows:
            for side in ("up", "down"):
                for pin in p.pins[side]:
                    y = snap(track_y(p, r, side, pin.net))
                    lo, hi = (pin.y, y + land_end) if side == "up" else (y - land_end, pin.y)
                    if hi > lo:
                        layout.add("local", snap(pin.x - land), snap(lo), snap(pin.x + land), snap(hi))
                    layout.add("cut1", snap(pin.x - half), snap(y - half), snap(pin.x + half), snap(y + half))
                for net, (level, t0, t1) in p.levels[side].items():
                    y = snap(track_y(p, r, side, net))
                    layout.add("metal1", t0, snap(y - r["track"] / 2), t1, snap(y + r["track"] / 2))
                    tracks.append(Track(net, y, t0, t1))

    # links of crossed nets
    for a, b, y, t0, t1 in links_drawn:
        layout.add("metal1", t0, snap(y - r["track"] / 2), t1, snap(y + r["track"] / 2))
        tracks += [Track(a, y, t0, t1), Track(b, y, t0, t1)]

    # metal2 columns and their vias
    via_half = r["cut2_size"] / 2
    column_half = snap(via_half + r["metal2_cut2_enc"])
    via_end = snap(via_half + r["metal2_cut2_enc_end"])
    low, high = extent(layout.rects, {q.layer for q in layout.rects}, "y")
    for net, slots in column_x.items():
        ys = sorted(t.y for t in tracks if t.net == net)
        if len(ys) < 2 and net not in through:
            continue
        if not ys:
            raise SizeError(f"the metal2 column of {net} runs through the cell and meets no track of its net")
        # a short column reaches past its end vias for the least metal2 area
        reach_out = max(via_end, (r["metal2_area"] / (2 * column_half) - (ys[-1] - ys[0])) / 2)
        y0, y1 = (low, high) if net in through else (snap(ys[0] - reach_out), snap(ys[-1] + reach_out))
        for x in slots:
            layout.add("metal2", snap(x - column_half), y0, snap(x + column_half), y1)
            for y in ys:
                layout.add("cut2", snap(x - via_half), snap(y - via_half), snap(x + via_half), snap(y + via_half))

    # port labels on metal1
    inset, length = kit.margin("label_inset"), kit.margin("label_length")
    for net in ports:
        own = [t for t in tracks if t.net == net]
        if not own:
            raise SizeError(f"port {net} has no track")
        t = min(own, key=lambda t: (t.y != rails.get(net), t.y))
        x = left if net in rails else t.x0
        layout.label(net, "metal1", snap(x), snap(t.y - r["track"] / 2 + inset),
                     snap(x + length), snap(t.y + r["track"] / 2 - inset))
    layout.columns = column_x
    layout.half_width = right
    layout.rails = rails
    return layout
