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

    def rule(self, key):
        """A rule value in um, by generator name (diff_space) or kit name (difftap.3)."""
        name = self.data["map"].get(key, key)
        try:
            return self.data["rules"][name]["value"]
        except KeyError:
            raise KitError(f"kit {self.name} has no rule {key}") from None

    def rule_name(self, key):
        return self.data["map"].get(key, key)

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
