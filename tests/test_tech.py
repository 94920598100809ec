import importlib.util
import json
import os
import re
from pathlib import Path

import pytest

from ubrix import template

CASES = Path(__file__).parent / "cases" / "tech"
PDK_ROOT = os.environ.get("PDK_ROOT")
KIT = Path(PDK_ROOT or "/nonexistent") / "ihp-sg13g2"
TECH_FILE = Path(__file__).resolve().parents[1] / "ubrix" / "tech" / "sg13g2.py"


@pytest.fixture(scope="module")
def tech():
    from ubrix.tech import sg13g2
    return sg13g2


@pytest.fixture(scope="module")
def kit_rules():
    path = KIT / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    return json.loads(path.read_text())["drc_rules"]


def copy_kit_table(tmp_path, change):
    """A private kit tree whose rule table is the kit's with `change` applied."""
    source = KIT / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    table = json.loads(source.read_text())
    change(table["drc_rules"])
    target = tmp_path / "ihp-sg13g2" / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    target.parent.mkdir(parents=True)
    target.write_text(json.dumps(table))
    return tmp_path


# VALUES FROM THE KIT

def test_values_equal_kit_table(tech, kit_rules):
    from lclayout.layout.layers import l_metal1, l_metal2, l_poly, l_poly_contact, l_via1

    def nm(key):
        return round(kit_rules[key] * 1000)

    # each metal's space grows by the overhang of a Via1 pad beside a least-width wire
    assert tech.min_spacing[(l_metal1, l_metal1)] == nm("M1_b") + (nm("V1_a") + 2 * nm("V1_c1") - nm("M1_a")) // 2
    assert tech.min_spacing[(l_metal2, l_metal2)] == nm("Mn_b") + (nm("V1_a") + 2 * nm("Vn_c1") - nm("Mn_a")) // 2
    assert (tech.M1_PAD_OVERHANG, tech.M2_PAD_OVERHANG) == (65, 45)
    assert tech.min_spacing[(l_poly, l_poly)] == nm("Gat_b")
    assert tech.minimum_width[l_metal2] == nm("Mn_a")
    assert tech.via_size[l_poly_contact] == nm("Cnt_a")
    assert tech.via_size[l_via1] == nm("V1_a")
    assert tech.gate_extension == nm("Gat_c")
    assert tech.min_area[l_metal1] == round(kit_rules["M1_d"] * 1e6)


def test_load_rules_returns_kit_table(tech, kit_rules):
    assert tech.load_rules() == kit_rules


def test_database_unit_is_the_kit_unit(tech):
    units = set(re.findall(r"<dbu>([^<]+)</dbu>", (KIT / "libs.tech/klayout/tech/sg13g2.lyt").read_text()))
    assert len(units) == 1
    assert tech.db_unit == pytest.approx(float(units.pop()) * 1e-6)
    assert template.DBU * 1e-6 == pytest.approx(tech.db_unit)
    assert isinstance(tech.power_layer, list)


def test_slice_grid_is_on_the_kit_grid(tech, kit_rules):
    step = round(kit_rules["grid"] * 1000)
    for name in ("unit_cell_width", "unit_cell_height", "power_rail_width", "minimum_pin_width",
                 "transistor_offset_y", "routing_grid_pitch_x", "routing_grid_pitch_y"):
        assert getattr(tech, name) % step == 0, name
    assert all(y % step == 0 for y in tech.grid_ys)


def test_grid_holds_the_rails_but_not_their_neighbours(tech):
    rails = [0, tech.unit_cell_height]
    beside = [tech.routing_grid_pitch_y, tech.unit_cell_height - tech.routing_grid_pitch_y]
    assert all(y in tech.grid_ys for y in rails)
    assert not any(y in tech.grid_ys for y in beside)
    assert len(tech.grid_ys) == template.TRACKS - 1


def test_dbu_refuses_a_length_off_the_kit_grid(tech, kit_rules):
    assert tech.dbu(kit_rules["grid"]) == round(kit_rules["grid"] * 1000)
    assert tech.dbu(0.42) == 420
    for length in (0.004, 0.006, 0.419, 0.421):
        with pytest.raises(tech.TechError, match=f"{length} um is off the"):
            tech.dbu(length)


def test_dbu_refuses_a_length_that_is_not_a_number(tech):
    with pytest.raises(TypeError):
        tech.dbu("0.42")


def test_dbu_refuses_a_length_between_whole_nm(tech):
    with pytest.raises(tech.TechError):
        tech.dbu(0.4201)


def test_every_rule_value_is_on_kit_grid(tech, kit_rules):
    grid = round(kit_rules["grid"] * 1000)
    for table in (tech.min_spacing, tech.minimum_width, tech.via_size, tech.minimum_enclosure):
        for key, value in table.items():
            assert value % grid == 0, key


def test_layer_numbers_match_kit_layer_table(tech):
    from lclayout.layout.layers import (l_metal1, l_metal1_label, l_metal1_pin, l_metal2, l_metal2_label,
                                        l_metal2_pin, l_ndiff_contact, l_ndiffusion, l_nplus, l_nwell, l_poly,
                                        l_pplus, l_via1)
    text = (KIT / "libs.tech/klayout/tech/sg13g2.lyp").read_text()
    kit = dict(re.findall(r"<name>(\S+) *</name>\s*<source>(\d+/\d+)[^<]*</source>", text))
    expected = {
        l_ndiffusion: "Activ.drawing",
        l_poly: "GatPoly.drawing",
        l_ndiff_contact: "Cont.drawing",
        l_nplus: "nSD.drawing",
        l_pplus: "pSD.drawing",
        l_metal1: "Metal1.drawing",
        l_metal1_pin: "Metal1.pin",
        l_metal1_label: "Metal1.text",
        l_via1: "Via1.drawing",
        l_metal2: "Metal2.drawing",
        l_metal2_pin: "Metal2.pin",
        l_metal2_label: "Metal2.text",
        l_nwell: "NWell.drawing",
    }
    for layer, kit_name in expected.items():
        assert "{}/{}".format(*tech.layermap[layer]) == kit[kit_name], layer


# GREATEST OF TWO RULES

def tech_with(tmp_path, monkeypatch, values):
    """A fresh copy of the technology module, loaded from the kit table with `values` changed."""
    monkeypatch.setenv("PDK_ROOT", str(copy_kit_table(tmp_path, lambda rules: rules.update(values))))
    spec = importlib.util.spec_from_file_location("sg13g2_changed", TECH_FILE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("values", [{}, {"pSD_d": 0.4, "Cnt_g2": 0.05, "pSD_k": 0.1}])
def test_paired_rules_take_the_greater(tmp_path, monkeypatch, kit_rules, values):
    from lclayout.layout.layers import l_ndiffusion, l_pdiff_contact, l_pplus

    tech = tech_with(tmp_path, monkeypatch, values)
    rules = dict(kit_rules, **values)
    assert tech.min_spacing[(l_ndiffusion, l_pplus)] == max(round(rules["Act_b"] * 1000), round(rules["pSD_d"] * 1000))
    assert tech.minimum_enclosure[(l_pplus, l_pdiff_contact)] == max(round(rules["Cnt_c"] * 1000),
                                                                     round(rules["Cnt_g2"] * 1000))
    assert tech.min_area[l_pplus] == max(round(rules["Act_d"] * 1e6), round(rules["pSD_k"] * 1e6))


@pytest.mark.parametrize("values, binding", [
    ({}, "ptap pSD to NFET gate"),
    ({"pSD_d": 0.4}, "ptap pSD to N+Activ"),
    ({"pSD_c": 0.5}, "pSD band over P+Activ"),
    ({"pSD_j": 0.05, "pSD_d": 0.05}, "gate end cap to tap"),
])
def test_row_offset_keeps_the_largest_clearance(tmp_path, monkeypatch, kit_rules, values, binding):
    tech = tech_with(tmp_path, monkeypatch, values)
    rules = {key: round(value * 1000) for key, value in dict(kit_rules, **values).items()
             if isinstance(value, (int, float))}
    needs = {
        "ptap pSD to NFET gate": round(template.PSD_TAP * 1000) + rules["pSD_j"],
        "ptap pSD to N+Activ": round(template.PSD_TAP * 1000) + rules["pSD_d"],
        "pSD band over P+Activ": round((template.HEIGHT - template.PSD_TOP) * 1000) + rules["pSD_c"],
        "gate end cap to tap": round(template.TAP_WIDTH * 500) + rules["Gat_d"] + rules["Gat_c"],
    }
    assert max(needs, key=needs.get) == binding
    assert tech.transistor_offset_y == needs[binding]


# REFUSED TABLES

def test_unknown_kit_fails(tech):
    with pytest.raises(tech.TechError, match="nokit"):
        tech.load_rules(kit="nokit")


def test_garbled_table_fails(tech):
    with pytest.raises(tech.TechError, match="not valid JSON"):
        tech.load_rules(pdk_root=CASES / "garbled")


def test_table_without_drc_rules_fails(tech):
    with pytest.raises(tech.TechError, match="drc_rules"):
        tech.load_rules(pdk_root=CASES / "no_table")


def test_partial_table_names_first_missing_rule(tech):
    with pytest.raises(tech.TechError, match="lacks Act_a"):
        tech.load_rules(pdk_root=CASES / "partial")


def test_missing_rule_fails(tech, tmp_path):
    root = copy_kit_table(tmp_path, lambda rules: rules.pop("M1_b"))
    with pytest.raises(tech.TechError, match=r"lacks M1_b \(Metal1 space\)"):
        tech.load_rules(pdk_root=root)


def test_non_numeric_rule_fails(tech, tmp_path):
    root = copy_kit_table(tmp_path, lambda rules: rules.update(Cnt_a="No value"))
    with pytest.raises(tech.TechError, match="Cnt_a"):
        tech.load_rules(pdk_root=root)


def test_missing_pdk_root_fails(tech, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.TechError, match="PDK_ROOT"):
        tech.load_rules()
