import os
import re
import tomllib
from pathlib import Path

import pytest

from farsen.geometry import Layout
from farsen.kits import load_kit

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    return load_kit("sky130")


def write(tmp_path, text, name="sa_latch.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def figures(output):
    """Each "name = number" line of a command's output."""
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}


def case_layout(name):
    data = tomllib.loads((CASES / f"{name}.toml").read_text())
    layout = Layout(data["name"])
    for layer, *box in data["rects"]:
        layout.add(layer, *box)
    for text, layer, *box in data["labels"]:
        layout.label(text, layer, *box)
    return layout
