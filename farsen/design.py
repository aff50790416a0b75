import tomllib
from pathlib import Path

from farsen.primitives import SizeError

ROOT = Path(__file__).resolve().parent.parent
COUNTS = ("fingers", "dummies")


class DesignError(SizeError):
    pass


class Sizes:
    """One table of a design file; a missing key stops the caller with its dotted name."""

    def __init__(self, source, values, prefix=""):
        self._source = source
        self._values = values
        self._prefix = prefix

    def __getattr__(self, key):
        if key.startswith("_"):
            raise AttributeError(key)
        name = self._prefix + key
        if key not in self._values:
            what = f"size {name}" if self._prefix else f"[{key}] section"
            raise DesignError(f"{self._source} has no {what}")
        value = self._values[key]
        if isinstance(value, dict):
            return Sizes(self._source, value, name + ".")
        if key in COUNTS and (not isinstance(value, int) or isinstance(value, bool) or value < 1):
            raise DesignError(f"{self._source}: {name} must be a whole number of at least 1, not {value!r}")
        return value

    __getitem__ = __getattr__

    def get(self, key, default=None):
        return self[key] if key in self._values else default

    def __contains__(self, key):
        return key in self._values


def path(kit_name, cell):
    return Path("designs") / kit_name / f"{cell}.toml"


def sized(kit_name, cells, root=ROOT):
    """The cells that have sizes on a kit, in the order given; a cell not yet ported to a kit has none."""
    return [cell for cell in cells if (Path(root) / path(kit_name, cell)).is_file()]


def load(kit, cell, root=ROOT):
    """The sizes of one cell on one kit, from designs/KIT/CELL.toml."""
    relative = path(kit.name, cell)
    file = Path(root) / relative
    if not file.is_file():
        raise DesignError(f"no sizes for {cell} on {kit.name}: {relative} does not exist")
    try:
        values = tomllib.loads(file.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{relative} cannot be read: {error}") from None
    if values.get("kit", kit.name) != kit.name:
        raise DesignError(f"{relative} is for kit {values['kit']}, not {kit.name}")
    return Sizes(str(relative), values)
