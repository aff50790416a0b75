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


def enclosure_rules(data):
    return {rule for record in data.get("cuts", {}).values()
            for enclosure in record["enclosure"].values() for rule in enclosure.values()}


@pytest.mark.parametrize("table", TABLES, ids=lambda path: path.stem)
def test_rules_have_value_and_about(table):
    data = tomllib.loads(table.read_text())
    # only an enclosure may be zero, where the kit asks that one layer covers a cut
    zero_allowed = enclosure_rules(data)
    for name, entry in data["rules"].items():
        value = entry.get("value")
        assert isinstance(value, (int, float)) and not isinstance(value, bool), f"{table.name}: rule {name} has no value"
        assert value > 0 or (value == 0 and name in zero_allowed), f"{table.name}: rule {name} is {value}"
        assert isinstance(entry.get("about"), str) and entry["about"].strip(), f"{table.name}: rule {name} has no about"


@pytest.mark.parametrize("table", TABLES, ids=lambda path: path.stem)
def test_cut_records_name_rules(table, tmp_path):
    data = tomllib.loads(table.read_text())
    assert sorted(data["cuts"]) == ["cut0", "cut1", "cut2"]
    kit = load_kit(table.stem, pdk_root=str(tmp_path))
    for cut, record in data["cuts"].items():
        layers = record["below"] + [record["above"]]
        # each layer that the cut joins has its enclosure, and nothing else has one
        assert sorted(record["enclosure"]) == sorted(layers), f"{table.name}: {cut} enclosures"
        for key in ("size", "space"):
            assert record[key] in data["rules"], f"{table.name}: {cut}.{key} names no rule"
            assert kit.rule(f"{cut}_{key}") == data["rules"][record[key]]["value"] > 0
        for layer, enclosure in record["enclosure"].items():
            assert enclosure and set(enclosure) <= {"side", "end"}, f"{table.name}: {cut} {layer}"
            for side, rule in enclosure.items():
                assert rule in data["rules"], f"{table.name}: {cut} enclosure of {layer} names no rule {rule}"
                name = f"{layer}_{cut}_enc" + ("_end" if side == "end" else "")
                assert kit.rule_name(name) == rule and kit.rule(name) == data["rules"][rule]["value"]
            if "side" in enclosure and "end" in enclosure:
                assert kit.rule(f"{layer}_{cut}_enc_end") >= kit.rule(f"{layer}_{cut}_enc")


@pytest.mark.parametrize("table", TABLES, ids=lambda path: path.stem)
def test_cut_names_do_not_shadow_the_map(table):
    data = tomllib.loads(table.read_text())
    kit_names = load_kit(table.stem, pdk_root="/nowhere").names()
    cut_names = set(kit_names) - set(data["map"])
    assert not cut_names & set(data["map"])
    assert all(name.split("_")[0] in ("cut0", "cut1", "cut2") or "_cut" in name for name in cut_names)


def test_unknown_generator_name(tmp_path):
    kit = load_kit("sg13g2", pdk_root=str(tmp_path))
    with pytest.raises(KitError, match="has no rule cut3_size"):
        kit.rule("cut3_size")


def test_sg13g2_draws_the_implants_from_rules(tmp_path):
    kit = load_kit("sg13g2", pdk_root=str(tmp_path))
    # pSD reaches past a PFET gate by pSD.i, past the substrate tie by pSD.c1, and no pSD lies on ndiff
    assert kit.grown("pSD", "pdiff") == 0.30 and kit.grown("pSD", "ptap") == 0.03
    assert kit.grown("pSD", "ndiff") is None
    # a p+ ring keeps its pSD (0.03) plus pSD.j (0.30) from the NFET gates; an n+ ring keeps the PMOS pSD
    # (0.30) plus pSD.d1 (0.03) from itself
    assert kit.implant_space("n") == 0.33 and kit.implant_space("p") == 0.33


def test_sky130_draws_no_implants(tmp_path):
    kit = load_kit("sky130", pdk_root=str(tmp_path))
    assert kit.grown("psdm", "pdiff") is None and kit.implant_space("n") == 0.0


def test_sg13g2_layers_have_gds_numbers():
    data = tomllib.loads((Path(farsen.kits.__file__).parent / "sg13g2.toml").read_text())
    used = {name for _, kind in layer_types(data["layers"]) for name in (kind if isinstance(kind, tuple) else (kind,))}
    assert used <= set(data["gds"])
    numbers = [tuple(value) for value in data["gds"].values()] + [tuple(value) for value in data["text"].values()]
    assert len(numbers) == len(set(numbers))
    # the port text layers of the plan: Metal1 text is 8/25
    assert data["text"]["Metal1"] == [8, 25]
    assert "nSD" not in data["gds"]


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


def test_cut_record_naming_no_rule_fails(tmp_path):
    kit = load_kit("sg13g2", pdk_root=str(tmp_path))
    kit.data = {**kit.data, "cuts": {**kit.data["cuts"], "cut1": {**kit.data["cuts"]["cut1"], "size": "V1.z"}}}
    with pytest.raises(KitError, match="has no rule cut1_size"):
        kit.rule("cut1_size")
