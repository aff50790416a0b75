import argparse
import math
import sys
from dataclasses import dataclass

from farsen.kits import KitError, load_kit
from farsen.primitives import SizeError

TAPS = ("ptap", "ntap")
SIDES = ("bottom", "top", "left", "right")
# slack for coordinates that were summed in floating point
SLACK = 1e-6


class RingError(ValueError):
    pass


@dataclass
class Side:
    name: str
    start: float
    stop: float
    allowed: int
    contacts: list
    widest_gap: float
    pitch: float

    @property
    def length(self):
        return self.stop - self.start

    @property
    def full(self):
        return len(self.contacts) >= self.allowed and self.widest_gap <= self.pitch + SLACK


@dataclass
class Ring:
    tap: str
    outer: tuple
    width: float
    sides: list

    def side(self, name):
        return next(side for side in self.sides if side.name == name)


def touching(a, b):
    return a.x0 <= b.x1 + SLACK and b.x0 <= a.x1 + SLACK and a.y0 <= b.y1 + SLACK and b.y0 <= a.y1 + SLACK


def groups(rects):
    """The rectangles that touch one another, as lists."""
    left, found = list(rects), []
    while left:
        group, grown = [left.pop()], True
        while grown:
            grown = False
            for rect in list(left):
                if any(touching(rect, member) for member in group):
                    group.append(rect)
                    left.remove(rect)
                    grown = True
        found.append(group)
    return found


def union_area(rects):
    xs = sorted({x for r in rects for x in (r.x0, r.x1)})
    area = 0.0
    for x0, x1 in zip(xs, xs[1:]):
        spans = sorted((r.y0, r.y1) for r in rects if r.x0 <= x0 + SLACK and r.x1 >= x1 - SLACK)
        covered, top = 0.0, -math.inf
        for y0, y1 in spans:
            if y1 > top:
                covered += y1 - max(y0, top)
                top = y1
        area += covered * (x1 - x0)
    return area


def frame(tap, group):
    """The outer box and width of a closed ring of equal width, or an error saying how it is not one."""
    x0, y0 = min(r.x0 for r in group), min(r.y0 for r in group)
    x1, y1 = max(r.x1 for r in group), max(r.y1 for r in group)
    width = min(min(r.width, r.height) for r in group)
    where = f"the {tap} shapes at ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})"
    inner = (x0 + width, y0 + width, x1 - width, y1 - width)
    if inner[2] - inner[0] <= SLACK or inner[3] - inner[1] <= SLACK:
        raise RingError(f"{where} enclose nothing, so they are no ring")
    for r in group:
        if min(r.x1, inner[2]) - max(r.x0, inner[0]) > SLACK and min(r.y1, inner[3]) - max(r.y0, inner[1]) > SLACK:
            raise RingError(f"{where} reach inside the ring of width {width:.3f} um, so they are no ring of one width")
    area = (x1 - x0) * (y1 - y0) - (inner[2] - inner[0]) * (inner[3] - inner[1])
    if union_area(group) < area - SLACK:
        raise RingError(f"{where} leave a gap, so the ring is not closed")
    return (x0, y0, x1, y1), width


def allowed(length, cut, keep, pitch):
    """How many contacts a run of this length holds at the pitch, each kept from the run's ends."""
    usable = length - 2 * keep - cut
    return 0 if usable < -SLACK else int(math.floor(usable / pitch + SLACK)) + 1


def side(name, start, stop, positions, cut, keep, pitch):
    """A side's contacts by their centres along its run, and the widest gap between them or to the
    first and last places that a contact may take."""
    contacts = sorted(set(round(p, 6) for p in positions))
    points = [start + keep + cut / 2] + contacts + [stop - keep - cut / 2]
    gap = max(b - a for a, b in zip(points, points[1:]))
    return Side(name, start, stop, allowed(stop - start, cut, keep, pitch), contacts, gap, pitch)


def position(contact, name, outer, inner):
    """Where a contact lies along the run of one side, or None where it lies off that side or on a corner."""
    x0, y0, x1, y1 = outer
    ix0, iy0, ix1, iy1 = inner
    if name in ("bottom", "top"):
        low, high = (y0, iy0) if name == "bottom" else (iy1, y1)
        across, along, run = (contact.y0, contact.y1), (contact.x0 + contact.x1) / 2, (ix0, ix1)
    else:
        low, high = (x0, ix0) if name == "left" else (ix1, x1)
        across, along, run = (contact.x0, contact.x1), (contact.y0 + contact.y1) / 2, (iy0, iy1)
    inside = low - SLACK <= across[0] and across[1] <= high + SLACK and run[0] - SLACK <= along <= run[1] + SLACK
    return along if inside else None


def rings(kit, rects):
    """Every tap ring of a flat shape list with the contacts on each side. A side's run lies between
    the two sides that it meets, and a contact in a corner counts for neither."""
    cut = kit.rule("cut0_size")
    keep = kit.rule("tap_cut0_enc_end")
    pitch = kit.snap(cut + kit.rule("cut0_space"))
    found = []
    for tap in TAPS:
        contacts = [r for r in rects if r.layer == f"cut0:{tap}"]
        for group in groups([r for r in rects if r.layer == tap]):
            outer, width = frame(tap, group)
            inner = (outer[0] + width, outer[1] + width, outer[2] - width, outer[3] - width)
            sides = []
            for name in SIDES:
                start, stop = (inner[0], inner[2]) if name in ("bottom", "top") else (inner[1], inner[3])
                places = [position(contact, name, outer, inner) for contact in contacts]
                sides.append(side(name, start, stop, [p for p in places if p is not None], cut, keep, pitch))
            found.append(Ring(tap, outer, width, sides))
    return found


def check(kit, layout):
    """The rings of a drawn cell, when every side carries contacts at the kit's pitch along its whole run.

    A cell built of placed cells is checked cell by cell, because neighbours placed by mirroring share
    one ring side, which the merged shapes of the top would show as no ring of one width.
    """
    found = []
    for part in layout.parts():
        rects, _ = part.flat()
        found += rings(kit, rects)
    short = []
    for ring in found:
        for s in ring.sides:
            if not s.full:
                short.append(f"{layout.name}: the {ring.tap} ring at ({ring.outer[0]:.3f}, {ring.outer[1]:.3f}) has "
                             f"{len(s.contacts)} contacts on its {s.name} side, where its run of {s.length:.3f} um holds "
                             f"{s.allowed} at a pitch of {s.pitch} um, and its widest gap is {s.widest_gap:.3f} um")
    if short:
        raise RingError("\n".join(short))
    return found


def main(argv=None):
    from farsen import design
    from farsen.blocks.cells import CELLS

    parser = argparse.ArgumentParser(prog="python3 -m farsen.ring_taps",
                                     description="check that every side of every tap ring carries its contacts")
    parser.add_argument("kit")
    parser.add_argument("cells", nargs="+", help="cell names, or all that have sizes on the kit")
    args = parser.parse_args(argv)
    failed = False
    try:
        kit = load_kit(args.kit)
        names = design.sized(kit.name, CELLS) if args.cells == ["all"] else args.cells
        for name in names:
            if name not in CELLS:
                raise SizeError(f"unknown cell {name}, known cells: {', '.join(CELLS)}")
            layout = CELLS[name](kit)
            try:
                found = check(kit, layout)
            except RingError as error:
                print(f"error: {error}", file=sys.stderr)
                failed = True
                continue
            for ring in found:
                counts = ", ".join(f"{s.name} {len(s.contacts)} of {s.allowed}" for s in ring.sides)
                print(f"{name}: {ring.tap} ring at ({ring.outer[0]:.3f}, {ring.outer[1]:.3f}): {counts}")
    except (KitError, SizeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
