from farsen.primitives import need, whole
from farsen.primitives.mos import Island, check_mos


def diffpair(kit, **params):
    """Two matched NMOS interdigitated ABBA in even groups, so every group edge is a tail strip."""
    need(params, ["w", "l", "fingers", "dummies", "gate_a", "gate_b", "drain_a", "drain_b", "tail"], "diffpair")
    check_mos(kit, "diffpair", "n", params["w"], params["l"])
    whole("diffpair", "fingers", params["fingers"], least=4, multiple=4)
    whole("diffpair", "dummies", params["dummies"], least=1)
    tail, group = params["tail"], params["fingers"] // 2
    strips, gates = [tail], []

    # dummies tied to the tail
    gates += [tail] * params["dummies"]
    strips += [tail] * params["dummies"]
    for side in ("a", "b", "b", "a"):
        for finger in range(group):
            gates.append(params["gate_" + side])
            strips.append(params["drain_" + side] if finger % 2 == 0 else tail)
    gates += [tail] * params["dummies"]
    strips += [tail] * params["dummies"]
    return [Island("n", params["w"], params["l"], strips, gates)]
