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


# REFUSED NETLISTS

NETLIST = "tests/cases/netlist"


@pytest.mark.parametrize("name, message", [
    ("param_twice", "param_twice.spice: XM1 gives w twice"),
    ("subckt_twice", "subckt_twice.spice: subcircuit SUBCKT_TWICE is defined twice"),
    ("nested", "nested.spice: .subckt inner starts inside .subckt nested"),
    ("zero_w", "zero_w.spice: XM1 has w=0, not a positive size"),
    ("negative_w", "negative_w.spice: XM1 has w=-4u, not a positive size"),
    ("zero_l", "zero_l.spice: XM1 has l=0u, not a positive size"),
    ("negative_l", "negative_l.spice: XM1 has l=-130n, not a positive size"),
    ("sub_picometre_w", "sub_picometre_w.spice: XM1 has w=0.4p, not a positive size"),
    ("garbled_l", "garbled_l.spice: XM1 has l=thin, not a SPICE number"),
    ("continuation", r"continuation.spice: continuation '\+ w=2u l=0.13u' with nothing to continue"),
    ("stray_ends", "stray_ends.spice: .ends without .subckt"),
    ("three_nets", "three_nets.spice: XM1 needs four nets and a model"),
    ("fractional_ng", "fractional_ng.spice: XM1 has ng=1.5 m=1, not positive whole numbers"),
    ("zero_m", "zero_m.spice: XM1 has ng=1 m=0, not positive whole numbers"),
    ("device_twice", "device_twice.spice: device XM1 is defined twice"),
    ("nameless", "nameless.spice: .subckt without a name"),
    ("no_devices", "no_devices.spice: subcircuit no_devices has no devices"),
    ("resistor", "resistor.spice: cannot read 'R1 Y VDD 1k'"),
    ("ends_mismatch", "ends_mismatch.spice: .ends other closes .subckt ends_mismatch"),
    ("outside", "outside.spice: 'XM9 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u' lies outside any .subckt"),
    ("binary", "binary.spice: not a text netlist \\(byte 0x8b at offset 1 is not UTF-8\\)"),
    ("nul", "nul.spice: not a text netlist \\(NUL byte at offset 24\\)"),
])
def test_bad_netlist_fails_naming_file_and_item(name, message):
    with pytest.raises(NetlistError, match=f"^{NETLIST}/{message}$"):
        read_subckt(f"{NETLIST}/{name}.spice")


def test_unknown_subcircuit_fails():
    with pytest.raises(NetlistError, match="good.spice: no subcircuit other"):
        read_subckt(f"{NETLIST}/good.spice", "other")


def test_one_picometre_is_the_smallest_size():
    assert read_subckt(f"{NETLIST}/picometre_w.spice").device("XM1").w == pytest.approx(1e-6)


def test_multiplier_and_continuation():
    pmos = read_subckt(f"{NETLIST}/good.spice").device("XM2")
    assert (pmos.w, pmos.ng, pmos.finger_w) == (pytest.approx(6.0), 2, pytest.approx(3.0))
