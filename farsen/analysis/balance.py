import argparse
import sys
from collections import defaultdict
from pathlib import Path

from farsen.analysis.netlist import NetlistError, junction, read_cell

CELL = "sa_latch"
NODES = ("q", "qb")
# the net that q's coupling to a port is held against on qb, by the mirror of the floor plan
MIRROR = {"bl": "blb", "blb": "bl", "dout": "doutb", "doutb": "dout"}


class Balance:
    """Wiring and junction capacitance on q and on qb, in farads.

    Gate capacitance is left out, since the schematic gives both nodes the same gates."""

    def __init__(self, netlist):
        self.wiring = {node: 0.0 for node in NODES}
        self.junction = {node: 0.0 for node in NODES}
        self.coupling = defaultdict(lambda: dict.fromkeys(NODES, 0.0))
        for a, b, farads in netlist.capacitors:
            for node, other in ((a, b), (b, a)):
                if node in NODES and other != node:
                    self.wiring[node] += farads
                    self.coupling["each other" if other in NODES else other][node] += farads
        for device in netlist.devices:
            for side, net in (("drain", device.drain), ("source", device.source)):
                if net in NODES:
                    self.junction[net] += junction(device, side)

    def total(self, node):
        return self.wiring[node] + self.junction[node]

    @property
    def imbalance(self):
        return abs(self.total("q") - self.total("qb"))

    def coupling_imbalance(self):
        """The greatest difference between q's coupling to a net and qb's coupling to its mirror, and that net."""
        worst, name = 0.0, None
        for net in sorted(self.coupling):
            if net == "each other":
                continue
            difference = abs(self.coupling[net]["q"] - self.coupling.get(MIRROR.get(net, net), {}).get("qb", 0.0))
            if name is None or difference > worst:
                worst, name = difference, net
        return worst, name


def read_netlist(path):
    """The extracted sa_latch, as `signoff extract` writes it."""
    return read_cell(path, CELL, nets=NODES)


def table(balance):
    lines = [f"{'net':<8}{'wiring fF':>11}{'junction fF':>13}{'total fF':>10}"]
    for node in NODES:
        lines.append(f"{node:<8}{balance.wiring[node] * 1e15:>11.4f}{balance.junction[node] * 1e15:>13.4f}"
                     f"{balance.total(node) * 1e15:>10.4f}")
    lines.append("")
    lines.append(f"{'coupled to':<12}{'q fF':>9}{'qb fF':>9}{'q - qb fF':>11}")
    for net, pair in sorted(balance.coupling.items(), key=lambda item: -abs(item[1]["q"] - item[1]["qb"])):
        lines.append(f"{net:<12}{pair['q'] * 1e15:>9.4f}{pair['qb'] * 1e15:>9.4f}{(pair['q'] - pair['qb']) * 1e15:>11.4f}")
    lines.append("")
    lines.append("gate capacitance is left out, since the schematic gives q and qb the same gates")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m farsen.analysis.balance",
                                     description="Wiring and junction capacitance on q and qb of the extracted sa_latch.")
    parser.add_argument("netlist", type=Path, help="extracted sa_latch, as signoff extract writes it")
    args = parser.parse_args(argv)
    try:
        balance = Balance(read_netlist(args.netlist))
    except NetlistError as error:
        print(f"balance: {error}", file=sys.stderr)
        return 1
    print(table(balance))
    print(f"q_ff = {balance.total('q') * 1e15:.6g}")
    print(f"qb_ff = {balance.total('qb') * 1e15:.6g}")
    print(f"imbalance_ff = {balance.imbalance * 1e15:.6g}")
    worst, net = balance.coupling_imbalance()
    if net is not None:
        print(f"worst coupling: q to {net} against qb to {MIRROR.get(net, net)}")
    print(f"coupling_imbalance_ff = {worst * 1e15:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
