import tomllib
from pathlib import Path

import pytest

from ubrix.tech.rules import Rules, load_rules


@pytest.fixture(scope="session")
def rules():
    return load_rules()


@pytest.fixture(scope="session")
def kit(rules):
    """Every numeric rule of the kit's table, in nm."""
    return {key: round(value * 1000) for key, value in rules.values.items()
            if isinstance(value, (int, float)) and not isinstance(value, bool)}


def changed(rules, values):
    """The kit's rules with some values replaced, as a drawer would read them."""
    return Rules(dict(rules.values, **values), f"kit table with {values}")


def spec_row(name):
    """A specification row of the library, from the locked limits or the project's own configuration."""
    root = Path(__file__).resolve().parents[1]
    for path in ("signoff/ubrix.limits.toml", "signoff/ubrix.toml"):
        for entry in tomllib.loads((root / path).read_text()).get("spec", []):
            if entry["name"] == name:
                return entry
    raise KeyError(name)


def meets(name, value):
    entry = spec_row(name)
    return entry.get("min", value) <= value <= entry.get("max", value)
