from farsen.geometry import Rect
from farsen.primitives import SizeError, need
from farsen.primitives.mos import rules


def guardring(kit, **params):
    """A closed tap ring around an inner box: p+ for NMOS, n+ in the n-well for PMOS."""
    need(params, ["kind", "box", "width", "pitch"], "guardring")
    kind, (x0, y0, x1, y1), width, pitch = params["kind"], params["box"], params["width"], params["pitch"]
    if kind not in ("p", "n"):
        raise SizeError(f"guardring: kind = {kind!r} must be 'p' or 'n'")
    cut = kit.rule("cut0_size")
    least_width = kit.snap(cut + 2 * kit.rule("diff_cut0_enc_end"))
    if width < least_width - 1e-9:
        raise SizeError(f"guardring: width = {width} um is below {least_width} um "
                        f"({kit.rule_name('cut0_size')} with {kit.rule_name('diff_cut0_enc_end')} each side)")
    least_pitch = kit.snap(cut + kit.rule("cut0_space"))
    if pitch < least_pitch - 1e-9:
        raise SizeError(f"guardring: pitch = {pitch} um is below {least_pitch} um "
                        f"({kit.rule_name('cut0_size')} and {kit.rule_name('cut0_space')})")
    if x1 - x0 < cut or y1 - y0 < cut:
        raise SizeError("guardring: box is empty")

    snap = kit.snap
    tap = "ptap" if kind == "p" else "ntap"
    local = rules(kit)["ring_local_width"]
    ox0, oy0, ox1, oy1 = x0 - width, y0 - width, x1 + width, y1 + width
    sides = [(ox0, oy0, ox1, y0), (ox0, y1, ox1, oy1), (ox0, y0, x0, y1), (x1, y0, ox1, y1)]
    rects = [Rect(tap, snap(a), snap(b), snap(c), snap(d)) for a, b, c, d in sides]

    # local ring on the taps
    m = (width - local) / 2
    lx0, ly0, lx1, ly1 = ox0 + m, oy0 + m, ox1 - m, oy1 - m
    for a, b, c, d in [(lx0, ly0, lx1, ly0 + local), (lx0, ly1 - local, lx1, ly1),
                       (lx0, ly0, lx0 + local, ly1), (lx1 - local, ly0, lx1, ly1)]:
        rects.append(Rect("local", snap(a), snap(b), snap(c), snap(d)))

    # contacts clear of the corners
    keep = kit.rule("tap_cut0_enc_end")
    cx0, cy0 = ox0 + width / 2, oy0 + width / 2
    cx1, cy1 = ox1 - width / 2, oy1 - width / 2

    def run(start, stop):
        start, stop = start + keep + cut / 2, stop - keep - cut / 2
        count = int((stop - start) / pitch + 1e-9) + 1
        if count < 1:
            return []
        offset = (stop - start - (count - 1) * pitch) / 2
        first = snap(start + offset - cut / 2) + cut / 2
        return [first + i * pitch for i in range(count)]

    points = [(x, cy0) for x in run(x0, x1)] + [(x, cy1) for x in run(x0, x1)]
    points += [(cx0, y) for y in run(y0, y1)] + [(cx1, y) for y in run(y0, y1)]
    for x, y in points:
        rects.append(Rect("cut0:" + tap, snap(x - cut / 2), snap(y - cut / 2), snap(x + cut / 2), snap(y + cut / 2)))
    return rects, (snap(ox0), snap(oy0), snap(ox1), snap(oy1))
