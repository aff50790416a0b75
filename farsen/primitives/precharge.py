from farsen.primitives import need
from farsen.primitives.mos import Island, check_mos


def precharge(kit, **params):
    """Two PMOS from the supply to each line and an equaliser between the lines, on one gate net."""
    need(params, ["w", "l", "line", "line_b", "gate", "supply"], "precharge")
    check_mos(kit, "precharge", "p", params["w"], params["l"])
    supply = params["supply"]
    strips = [supply, params["line"], params["line_b"], supply]
    return [Island("p", params["w"], params["l"], strips, [params["gate"]] * 3)]
