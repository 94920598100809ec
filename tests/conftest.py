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
