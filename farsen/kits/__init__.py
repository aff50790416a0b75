import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).parent
ALIASES = {"ihp-sg13g2": "sg13g2"}


class KitError(Exception):
    pass


def known_kits():
    return sorted(p.stem for p in HERE.glob("*.toml"))


@dataclass
class Kit:
    name: str
    data: dict
    pdk_dir: Path

    def names(self):
        """Every generator name and the kit rule that it reads, the cut records' names included."""
        found = dict(self.data["map"])
        for cut, record in self.data.get("cuts", {}).items():
            found[f"{cut}_size"] = record["size"]
            found[f"{cut}_space"] = record["space"]
            for layer, enclosure in record["enclosure"].items():
                for side, suffix in (("side", "_enc"), ("end", "_enc_end")):
                    if side in enclosure:
                        found[f"{layer}_{cut}{suffix}"] = enclosure[side]
        return found

    def rule(self, key):
        """A rule value in um, by generator name (diff_space) or kit name (difftap.3)."""
        name = self.names().get(key, key)
        try:
            return self.data["rules"][name]["value"]
        except KeyError:
            raise KitError(f"kit {self.name} has no rule {key}") from None

    def rule_name(self, key):
        return self.names().get(key, key)

    def grown(self, layer, over):
        """How far the writer draws the kit layer `layer` around shapes of the abstract layer `over`, or None."""
        rule = self.data.get("grow", {}).get(f"{over}.{layer}")
        return None if rule is None else self.rule(rule)

    def implant_space(self, kind):
        """The least space from the devices of a region of `kind` to the inner edge of its tap ring that the
        implants drawn by the writer need, or 0 where the writer draws none."""
        entry = self.data.get("implant_space", {}).get(kind)
        if entry is None:
            return 0.0
        return self.snap(self.rule(entry["grow"]) + self.rule(entry["space"]))

    def margin(self, key):
        """A project margin in um, by its name in [margins]."""
        try:
            return self.data["margins"][key]["value"]
        except KeyError:
            raise KitError(f"kit {self.name} has no margin {key}") from None

    @property
    def layers(self):
        return self.data["layers"]

    @property
    def nmos(self):
        return self.data["devices"]["nmos"]

    @property
    def pmos(self):
        return self.data["devices"]["pmos"]

    @property
    def grid(self):
        return self.data["grid"]

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)


def load_kit(name, pdk_root=None):
    name = ALIASES.get(name, name)
    path = HERE / f"{name}.toml"
    if not path.is_file():
        raise KitError(f"unknown kit '{name}', known kits: {', '.join(known_kits())}")
    data = tomllib.loads(path.read_text())
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds " + data["pdk"])
    return Kit(name=name, data=data, pdk_dir=Path(root) / data["pdk"])
