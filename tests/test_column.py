"""The 16-cell column: its cells placed by mirroring, its ports, the sizes it takes from the cell, and
its planted fault."""
from pathlib import Path

import pytest

from conftest import patched_copy, run_module
from farsen import render
from farsen.blocks.cells import bitcell, column16
from farsen.ring_taps import RingError, rings

ROOT = Path(__file__).resolve().parents[1]


def test_sixteen_cells_alternate_in_flip_from_an_upright_cell_0(kit):
    layout = column16(kit)
    cells = [instance for instance in layout.instances if instance.layout.name == "bitcell"]
    assert [instance.flip for instance in cells] == [bool(index % 2) for index in range(16)]
    assert [instance.dy for instance in cells] == sorted(instance.dy for instance in cells)


def test_neighbours_share_one_supply_rail(kit):
    cell = bitcell(kit)
    layout = column16(kit)
    pitch = cell.rails["VDD"] - cell.rails["VSS"]
    rects, _ = layout.flat()
    widest = max(r.width for r in rects if r.layer == "metal1")
    rails = sorted({round((r.y0 + r.y1) / 2, 4) for r in rects if r.layer == "metal1" and r.width == widest})
    # one rail a cell boundary, and the precharge group's own VDD rail on top
    assert len(rails) == 18
    assert [round(b - a, 4) for a, b in zip(rails[:17], rails[1:17])] == [round(pitch, 4)] * 16


def test_each_word_line_is_labelled_once_inside_its_own_cell(kit):
    cell = bitcell(kit)
    pitch = cell.rails["VDD"] - cell.rails["VSS"]
    layout = column16(kit)
    base = min(instance.dy for instance in layout.instances) + cell.rails["VSS"]
    for index in range(16):
        found = [label for label in layout.labels if label.text == f"WL{index}"]
        assert len(found) == 1
        middle = (found[0].y0 + found[0].y1) / 2
        assert base + index * pitch < middle < base + (index + 1) * pitch


def test_ports_are_labelled_once(kit):
    names = [label.text for label in column16(kit).labels]
    ports = ["BL", "BLB", "PRE_N", "VDD", "VSS"] + [f"WL{index}" for index in range(16)]
    assert sorted(names) == sorted(ports)


def test_bitlines_run_unbroken_from_cell_0_to_the_precharge_group(kit):
    cell = bitcell(kit)
    layout = column16(kit)
    rects, _ = layout.flat()
    low = min(r.y0 for r in rects)
    high = max(r.y1 for r in rects if r.layer == "pdiff")
    for net in ("BL", "BLB"):
        x = cell.columns[net][0]
        spans = sorted((r.y0, r.y1) for r in rects if r.layer == "metal2" and r.x0 < x < r.x1)
        reach = spans[0][0]
        assert reach == pytest.approx(low)
        for y0, y1 in spans:
            assert y0 <= reach + 1e-9, net
            reach = max(reach, y1)
        assert reach > high


def test_the_shared_ring_sides_merge_into_no_ring_of_one_width_when_flat(kit):
    rects, _ = column16(kit).flat()
    with pytest.raises(RingError, match="no ring of one width"):
        rings(kit, rects)


def test_column_takes_the_sizes_of_the_cell(kit, tmp_path):
    for folder in ("designs/sky130",):
        (tmp_path / folder).mkdir(parents=True)
    text = (ROOT / "designs" / "sky130" / "bitcell.toml").read_text()
    (tmp_path / "designs" / "sky130" / "bitcell.toml").write_text(text.replace("[access]\nw = 0.42", "[access]\nw = 0.5"))
    (tmp_path / "designs" / "sky130" / "column16.toml").write_text(
        (ROOT / "designs" / "sky130" / "column16.toml").read_text())
    netlist = render.render("sky130", "column16", root=tmp_path)
    access = [line for line in netlist.splitlines() if line.startswith("Xaccess_")]
    assert len(access) == 32
    assert all(" w=0.5 " in line for line in access)


def patched_devices(tmp_path, patch):
    """The device lines of bitcell and column16 rendered in a copy of the project with a fault applied."""
    copy = patched_copy(tmp_path, patch, ["farsen", "designs"])
    found = {}
    for cell in ("bitcell", "column16"):
        done = run_module(copy, "farsen.render", "sky130", cell, "--out", str(tmp_path / "out"))
        assert done.returncode == 0, done.stderr
        lines = (tmp_path / "out" / f"{cell}.spice").read_text().splitlines()
        found[cell] = [line for line in lines if line.startswith("X")]
    return found


def test_the_long_access_fault_draws_both_access_devices_of_every_cell_at_l_050(tmp_path):
    for cell, devices in patched_devices(tmp_path, "access_long.patch").items():
        access = [line for line in devices if line.startswith("Xaccess_")]
        assert len(access) == (2 if cell == "bitcell" else 32)
        assert all(line.endswith(" l=0.5") for line in access)
        assert not any(line.endswith(" l=0.5") for line in devices if line not in access)


def test_the_wide_pull_up_fault_draws_both_pull_ups_of_every_cell_at_the_pull_down_width(tmp_path):
    for cell, devices in patched_devices(tmp_path, "pull_up_wide.patch").items():
        pull_ups = [line for line in devices if line.startswith("Xpull_up_")]
        assert len(pull_ups) == (2 if cell == "bitcell" else 32)
        assert all(" w=0.84 " in line for line in pull_ups)
        assert not any(" w=0.84 " in line for line in devices if line.startswith("Xaccess_"))
