from farsen.primitives import need, whole
from farsen.primitives.mos import Island, check_mos, mos_row


def xcpair(kit, **params):
    """Device A (drain a, gate b) and device B (drain b, gate a); one diffusion when the sources are one
    net, unless split asks for the two halves of a mirrored floor plan."""
    need(params, ["type", "w", "l", "fingers", "a", "b", "source_a", "source_b"], "xcpair")
    check_mos(kit, "xcpair", params["type"], params["w"], params["l"])
    whole("xcpair", "fingers", params["fingers"])
    kind, w, l, fingers = params["type"], params["w"], params["l"], params["fingers"]
    a, b = params["a"], params["b"]
    if params["source_a"] == params["source_b"] and fingers % 2 == 0 and not params.get("split", False):
        source = params["source_a"]
        strips = [source] + [a if i % 2 == 0 else source for i in range(fingers)]
        strips += [b if i % 2 == 0 else source for i in range(fingers)]
        return [Island(kind, w, l, strips, [b] * fingers + [a] * fingers)]
    return [mos_row(kit, type=kind, w=w, l=l, fingers=fingers, d=a, g=b, s=params["source_a"]),
            mos_row(kit, type=kind, w=w, l=l, fingers=fingers, d=b, g=a, s=params["source_b"])]
