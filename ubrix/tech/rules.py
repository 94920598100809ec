import json
import math
import os
from pathlib import Path

from ubrix.errors import UbrixError

RULE_TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class RuleError(UbrixError):
    pass


def kit_root(kit="ihp-sg13g2", pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set and no pdk_root was given")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise RuleError(f"kit folder {root} does not exist")
    return root


def load_rules(kit="ihp-sg13g2", pdk_root=None, path=None, needed=None):
    """The kit's DRC rule values, keyed as in its table (M1_b, Cnt_a, ...), in um.

    `needed` maps rule keys to their meaning; each must be present and a positive number.
    """
    path = Path(path) if path else kit_root(kit, pdk_root) / RULE_TABLE
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"cannot read the rule table {path}: {error.strerror}") from None
    try:
        table = json.loads(text)
    except json.JSONDecodeError as error:
        raise RuleError(f"rule table {path} is not valid JSON: {error}") from None
    if not isinstance(table, dict) or not isinstance(table.get("drc_rules"), dict) or not table["drc_rules"]:
        raise RuleError(f"rule table {path} has no 'drc_rules' object")
    rules = Rules(table["drc_rules"], path)
    for key, meaning in (needed or {}).items():
        rules.value(key, meaning)
    return rules


class Rules:
    def __init__(self, values, source):
        self.values = values
        self.source = source

    def value(self, key, meaning=""):
        label = f"{key} ({meaning})" if meaning else key
        if key not in self.values:
            raise RuleError(f"rule table {self.source} lacks {label}")
        value = self.values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RuleError(f"rule {label} in {self.source} is {value!r}, not a number")

        # A zero or negative rule is taken as a damaged table, because every rule that ubrix reads is set
        # above zero in the kit. The kit's zero rules (M1_c and others) are not read.
        if not math.isfinite(value) or value <= 0:
            raise RuleError(f"rule {label} in {self.source} is {value!r}, not a positive number")
        return value

    def __getitem__(self, key):
        return self.value(key)

    def nm(self, key):
        value = self.value(key)
        if round(value * 1000) < 1:
            raise RuleError(f"rule {key} in {self.source} is {value!r} um, which rounds to 0 nm")
        return round(value * 1000)
