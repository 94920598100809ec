import re
import tomllib
from pathlib import Path

import pytest

from ubrix.char import fixture, runner
from ubrix.errors import UbrixError

CASES = Path(__file__).parent / "cases" / "runner"


def test_func_lines_of_a_table():
    assert fixture.func_lines(CASES / "bias_good.toml") == [
        ".func vbn_fixture(vdd) {0.8 - 0.25*vdd}",
        ".func vbp_fixture(vdd) {(1.5*vdd - 1.5) / 1}",
    ]


def test_library_configuration_has_vbn_only():
    lines = fixture.func_lines(fixture.CONFIG)
    assert [line.split("(")[0] for line in lines] == [".func vbn_fixture"]


@pytest.mark.parametrize("name, detail", [
    ("bias_missing.toml", "no bias table"),
    ("bias_no_library.toml", "no bias table"),
    ("bias_empty.toml", "must be a table"),
    ("bias_garbled.toml", "not a TOML file"),
    ("bias_number.toml", "VBP is 0.095"),
    ("bias_other_name.toml", "VBP.*names vref"),
    ("bias_case_twice.toml", "VBN and vbn"),
    ("no_such_file.toml", "no such file"),
    ("", "cannot read"),
])
def test_bad_configuration_fails(name, detail):
    with pytest.raises(fixture.FixtureError, match=re.escape(str(CASES / name)) + ".*" + detail):
        fixture.func_lines(CASES / name)


def test_fixture_error_is_a_project_error():
    assert issubclass(fixture.FixtureError, UbrixError)


@pytest.mark.parametrize("expression", [
    "vdd2 - 1", "0.5*VDD", "sqrt(vdd)", "vdd**2", "vdd % 2", "1m*vdd", "1_0*vdd", "vdd if 1 else 0",
    "'vdd'", "", "(vdd",
])
def test_expression_beyond_arithmetic_on_vdd_fails(expression):
    with pytest.raises(fixture.FixtureError):
        fixture.check(expression, "bias VBN")


@pytest.mark.parametrize("expression, value", [
    ("0.8 - 0.25*vdd", 0.8 - 0.25 * 1.2),
    ("-vdd / 4 + 1e-1", -1.2 / 4 + 0.1),
    ("(1.5*vdd - 1.5) / 2", (1.5 * 1.2 - 1.5) / 2),
    ("0.3", 0.3),
])
def test_evaluate(expression, value):
    assert fixture.evaluate(expression, 1.2) == value


def test_ngspice_reads_the_fixture_like_python(tmp_path):
    values = runner.run((CASES / "fixture_print.sp").read_text(), want=["vbn_at"], folder=tmp_path)

    with fixture.CONFIG.open("rb") as handle:
        bias = tomllib.load(handle)["library"]["bias"]
    assert values["vbn_at"] == pytest.approx(fixture.evaluate(bias["VBN"], 1.08), rel=1e-12, abs=0)
