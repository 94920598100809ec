import json
import os
from pathlib import Path

RULE_TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class RuleError(Exception):
    pass


def kit_root(kit="ihp-sg13g2", pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise RuleError(f"no kit {kit} under {pdk_root}")
    return root


def load_rules(kit="ihp-sg13g2", pdk_root=None, path=None):
    """The kit's DRC rule values, keyed as in its table (M1_b, Cnt_a, ...), in um."""
    path = Path(path) if path else kit_root(kit, pdk_root) / RULE_TABLE
    if not path.is_file():
        raise RuleError(f"no rule table at {path}")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RuleError(f"{path}: not a rule table ({error})") from None
    rules = table.get("drc_rules") if isinstance(table, dict) else None
    if not isinstance(rules, dict) or not rules:
        raise RuleError(f"{path}: no drc_rules section")
    return Rules(rules, path)


class Rules:
    def __init__(self, values, source):
        self.values = values
        self.source = source

    def __getitem__(self, key):
        if key not in self.values:
            raise RuleError(f"{self.source}: rule {key} is missing")
        value = self.values[key]
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise RuleError(f"{self.source}: rule {key} is not a number ({value!r})")
        return value

    def nm(self, key):
        return round(self[key] * 1000)
