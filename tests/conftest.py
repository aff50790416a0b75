import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from farsen.geometry import Layout
from farsen.kits import load_kit

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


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


def patched_copy(tmp_path, patch, paths):
    """A copy of the named project paths with a planted fault of tests/faults applied by GNU patch."""
    copy = tmp_path / "copy"
    for name in paths:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, copy / name)
    done = subprocess.run(["patch", "-p1", "--batch", "--quiet", "-d", str(copy), "-i", str(ROOT / "tests" / "faults" / patch)],
                          capture_output=True, text=True)
    if done.returncode:
        pytest.fail(f"{patch} does not apply: {done.stdout}{done.stderr}")
    return copy


def run_module(copy, module, *args):
    """Run a module of the copied project, so that its own farsen package is the one imported."""
    environment = dict(os.environ, PYTHONPATH=str(copy))
    return subprocess.run([sys.executable, "-m", module, *args], cwd=copy, env=environment, capture_output=True, text=True)
