import json
import os
import re
from pathlib import Path

import pytest

from ubrix import template

CASES = Path(__file__).parent / "cases" / "tech"
PDK_ROOT = os.environ.get("PDK_ROOT")
KIT = Path(PDK_ROOT or "/nonexistent") / "ihp-sg13g2"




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

    assert tech.min_spacing[(l_metal1, l_metal1)] == nm("M1_b")
    assert tech.min_spacing[(l_poly, l_poly)] == nm("Gat_b")
    assert tech.minimum_width[l_metal2] == nm("Mn_a")
    assert tech.via_size[l_poly_contact] == nm("Cnt_a")
    assert tech.via_size[l_via1] == nm("V1_a")
    assert tech.gate_extension == nm("Gat_c")
    assert tech.min_area[l_metal1] == round(kit_rules["M1_d"] * 1e6)


def test_load_rules_returns_kit_table(tech, kit_rules):
    assert tech.load_rules() == kit_rules


def test_grid_from_template(tech):
    assert tech.unit_cell_height == round(template.HEIGHT / template.DBU)
    assert tech.unit_cell_width == round(template.GATE_PITCH / template.DBU)
    assert tech.db_unit == pytest.approx(1e-9)
    assert isinstance(tech.power_layer, list)
    assert tech.grid_ys[0] == round(template.TRACK / template.DBU)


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
