import json
import os
from pathlib import Path

import pytest

from ubrix.layout.rows import Grid
from ubrix.tech.rules import RULE_TABLE, RuleError, load_rules

LIMITS = Path(__file__).parent / "cases" / "tech" / "limits.json"
KIT_TABLE = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / RULE_TABLE


@pytest.fixture
def limits():
    return load_rules(path=LIMITS)


def changed_kit(tmp_path, **values):
    table = json.loads(KIT_TABLE.read_text())
    table["drc_rules"].update(values)
    path = tmp_path / "ihp-sg13g2" / RULE_TABLE
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(table))
    return tmp_path


# LIMITS

def test_smallest_rules_pass(limits):
    assert limits.value("Cnt_f") == 0.0004
    assert limits.nm("Gat_a") == 1


@pytest.mark.parametrize("key, message", [
    ("M1_b", "is 0.0, not a positive number"),
    ("Mn_a", "is -0.2, not a positive number"),
    ("V1_b", "is nan, not a positive number"),
    ("V1_a", "is inf, not a positive number"),
])
def test_zero_negative_or_infinite_rule_fails(limits, key, message):
    for read in (limits.value, limits.nm, limits.__getitem__):
        with pytest.raises(RuleError, match=f"^rule {key} in {LIMITS} {message}$"):
            read(key)


def test_rule_under_half_a_nanometre_fails(limits):
    with pytest.raises(RuleError, match=f"^rule Cnt_f in {LIMITS} is 0.0004 um, which rounds to 0 nm$"):
        limits.nm("Cnt_f")


def test_needed_zero_rule_fails_at_load():
    with pytest.raises(RuleError, match=r"rule M1_b \(Metal1 space\) in .*limits.json is 0.0"):
        load_rules(path=LIMITS, needed={"grid": "manufacturing grid", "M1_b": "Metal1 space"})


# THE KIT'S TABLE

def test_kit_zero_rule_is_refused_if_read():
    rules = load_rules(path=KIT_TABLE)
    assert rules.values["M1_c"] == 0.0
    with pytest.raises(RuleError, match="M1_c"):
        rules.value("M1_c")


@pytest.mark.parametrize("key, value", [("Cnt_b", 0.0), ("M1_a", -0.16), ("Act_b", 0.0)])
def test_changed_kit_table_draws_no_rows(tmp_path, key, value):
    rules = load_rules(pdk_root=changed_kit(tmp_path, **{key: value}))
    with pytest.raises(RuleError, match=f"rule {key} in .* is {value}, not a positive number"):
        Grid(rules)


def test_changed_kit_table_fails_in_the_lclayout_tech(tmp_path):
    from ubrix.tech import sg13g2

    with pytest.raises(RuleError, match=r"rule Gat_b \(GatPoly space\) in .* is 0.0, not a positive number"):
        sg13g2.load_rules(pdk_root=changed_kit(tmp_path, Gat_b=0.0))
