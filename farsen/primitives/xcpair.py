from farsen.primitives import SizeError, need, whole
from farsen.primitives.mos import Island, check_mos, grouped


def groups(fingers):
    """Sides of the two-finger groups from left to right: AB for one group a side, ABBA repeated beyond."""
    if fingers == 2:
        return ["a", "b"]
    if fingers % 4:
        raise SizeError(f"xcpair: fingers = {fingers} must be 2 or a multiple of 4, so that each side "
                        "has the same drain strips")
    return ["a", "b", "b", "a"] * (fingers // 4)


def xcpair(kit, **params):
    """Device A (drain a, gate b) and device B (drain b, gate a) with dummies at each end.

    With one source net the fingers share one diffusion in two-finger groups, each group around one
    drain strip, so that a and b get the same diffusion. With two source nets, or split for the two
    halves of a mirrored floor plan, each device gets a diffusion of its own with its own dummies.
    The dummies' gates and outer strips go to tie, which is the source unless given.
    """
    need(params, ["type", "w", "l", "fingers", "dummies", "a", "b", "source_a", "source_b"], "xcpair")
    check_mos(kit, "xcpair", params["type"], params["w"], params["l"])
    whole("xcpair", "fingers", params["fingers"], least=2, multiple=2)
    whole("xcpair", "dummies", params["dummies"], least=1)
    kind, w, l, fingers, dummies = params["type"], params["w"], params["l"], params["fingers"], params["dummies"]
    drain = {"a": params["a"], "b": params["b"]}
    gate = {"a": params["b"], "b": params["a"]}

    if params["source_a"] == params["source_b"] and not params.get("split", False):
        source = params["source_a"]
        tie = params.get("tie") or source
        return [grouped(kind, w, l, source, tie, dummies, [(drain[side], gate[side]) for side in groups(fingers)])]

    islands = []
    for side in ("a", "b"):
        source = params["source_" + side]
        tie = params.get("tie") or source
        strips = [tie] * dummies + [source] + [drain[side] if i % 2 == 0 else source for i in range(fingers)]
        strips += [tie] * dummies
        gates = [tie] * dummies + [gate[side]] * fingers + [tie] * dummies
        islands.append(Island(kind, w, l, strips, gates))
    return islands
