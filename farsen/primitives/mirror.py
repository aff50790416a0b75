from farsen.primitives import need, whole
from farsen.primitives.mos import check_mos, grouped


def reference_groups(groups, ratio):
    """Places of the reference's two-finger groups among all groups, mirror-symmetric about the middle.

    The reference groups are spread evenly, each at the middle of its share of the row, rounded
    toward the middle of the row so that the pattern reads the same from either end."""
    total = groups * (1 + ratio)
    places = []
    for k in range(groups):
        x = (2 * k + 1) * total / (2 * groups) - 0.5
        if x != int(x):
            x = int(x) if x < (total - 1) / 2 else int(x) + 1
        places.append(int(x))
    return places


def mirror(kit, **params):
    """Reference and output devices at 1 to ratio on one diffusion, all gates on the reference drain.

    The fingers come in two-finger groups around one drain strip with sources outside, so that each
    group is the same whatever device it belongs to, and the dummies at each end go to tie, which is
    the source unless given."""
    need(params, ["type", "w", "l", "fingers", "ratio", "dummies", "reference", "output", "source"], "mirror")
    check_mos(kit, "mirror", params["type"], params["w"], params["l"])
    whole("mirror", "fingers", params["fingers"], least=2, multiple=2)
    whole("mirror", "ratio", params["ratio"], least=1)
    whole("mirror", "dummies", params["dummies"], least=1)
    source, reference = params["source"], params["reference"]
    tie = params.get("tie") or source
    groups = params["fingers"] // 2
    places = set(reference_groups(groups, params["ratio"]))

    drains = [reference if group in places else params["output"] for group in range(groups * (1 + params["ratio"]))]
    return [grouped(params["type"], params["w"], params["l"], source, tie, params["dummies"],
                    [(drain, reference) for drain in drains])]
