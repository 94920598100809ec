import pytest

from ubrix.netlist import NetlistError, parse_value, read_subckt

CASES = "tests/cases/layout"


def test_reads_kit_devices():
    subckt = read_subckt("cells/ubx_buf.spice")
    assert subckt.ports[:4] == ["A", "A_N", "Y", "Y_N"]
    tail = subckt.device("XM3")
    assert tail.kind == "n" and tail.ng == 12
    assert tail.finger_w == pytest.approx(2.0)
    assert tail.l == pytest.approx(0.5)


def test_values_with_suffixes():
    assert parse_value("130n") == pytest.approx(130e-9)
    assert parse_value("2u") == pytest.approx(2e-6)
    assert parse_value("1meg") == pytest.approx(1e6)
    assert parse_value("2e-6") == pytest.approx(2e-6)
    with pytest.raises(NetlistError):
        parse_value("wide")


@pytest.mark.parametrize("name", ["garbled_value", "no_ends", "foreign_model", "missing_w"])
def test_garbled_netlists_fail(name):
    with pytest.raises(NetlistError):
        read_subckt(f"{CASES}/{name}.spice", "cell")


def test_missing_file_fails():
    with pytest.raises(NetlistError, match="no netlist"):
        read_subckt(f"{CASES}/absent.spice")
