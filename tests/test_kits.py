import tomllib
from pathlib import Path

import pytest

import farsen.kits
from farsen.kits import KitError, known_kits, load_kit

TABLES = sorted(Path(farsen.kits.__file__).parent.glob("*.toml"))


def layer_types(layers, prefix=""):
    """(abstract layer, kit type) of a [layers] table, the cut0 types included."""
    for name, value in layers.items():
        if isinstance(value, dict):
            yield from layer_types(value, f"{prefix}{name}.")
        else:
            yield f"{prefix}{name}", tuple(value) if isinstance(value, list) else value


def test_a_kit_table_is_present():
    assert TABLES


def test_unknown_kit_lists_the_known_kits():
    with pytest.raises(KitError, match="unknown kit 'nokit'") as error:
        load_kit("nokit", pdk_root="/nowhere")
    for name in known_kits():
        assert name in str(error.value)


@pytest.mark.parametrize("table", TABLES, ids=lambda path: path.stem)
def test_missing_pdk_root(monkeypatch, table):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        load_kit(table.stem, pdk_root=None)


@pytest.mark.parametrize("table", TABLES, ids=lambda path: path.stem)
def test_pdk_root_given(monkeypatch, table, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    kit = load_kit(table.stem, pdk_root=str(tmp_path))
    assert kit.pdk_dir == tmp_path / kit.data["pdk"]


@pytest.mark.parametrize("table", TABLES, ids=lambda path: path.stem)
def test_layer_map_is_one_to_one(table):
    pairs = list(layer_types(tomllib.loads(table.read_text())["layers"]))
    assert pairs
    by_type = {}
    for layer, kind in pairs:
        by_type.setdefault(kind, []).append(layer)
    shared = {kind: layers for kind, layers in by_type.items() if len(layers) > 1}
    assert not shared, f"{table.name}: abstract layers share a kit type: {shared}"


@pytest.mark.parametrize("table", TABLES, ids=lambda path: path.stem)
def test_map_entries_name_rules(table, tmp_path):
    data = tomllib.loads(table.read_text())
    missing = {key: rule for key, rule in data["map"].items() if rule not in data["rules"]}
    assert not missing, f"{table.name}: [map] entries with no rule: {missing}"
    kit = load_kit(table.stem, pdk_root=str(tmp_path))
    for key, rule in data["map"].items():
        assert kit.rule(key) == data["rules"][rule]["value"] > 0


@pytest.mark.parametrize("table", TABLES, ids=lambda path: path.stem)
def test_rules_have_value_and_about(table):
    for name, entry in tomllib.loads(table.read_text())["rules"].items():
        assert entry.get("value", 0) > 0, f"{table.name}: rule {name} has no value"
        assert isinstance(entry.get("about"), str) and entry["about"].strip(), f"{table.name}: rule {name} has no about"


@pytest.mark.parametrize("table", TABLES, ids=lambda path: path.stem)
def test_margins_have_value_and_about(table, tmp_path):
    data = tomllib.loads(table.read_text())
    margins = data.get("margins", {})
    kit = load_kit(table.stem, pdk_root=str(tmp_path))
    for name, entry in margins.items():
        value = entry.get("value")
        assert isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0, \
            f"{table.name}: margin {name} has no value"
        assert isinstance(entry.get("about"), str) and entry["about"].strip(), f"{table.name}: margin {name} has no about"
        assert kit.margin(name) == entry["value"]


@pytest.mark.parametrize("table", TABLES, ids=lambda path: path.stem)
def test_margins_are_no_rule_names(table):
    data = tomllib.loads(table.read_text())
    shared = set(data.get("margins", {})) & (set(data["map"]) | set(data["rules"]))
    assert not shared, f"{table.name}: margins named like rules: {sorted(shared)}"


def test_unknown_margin(tmp_path):
    kit = load_kit(known_kits()[0], pdk_root=str(tmp_path))
    with pytest.raises(KitError, match="has no margin nomargin"):
        kit.margin("nomargin")
