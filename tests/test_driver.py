import json
import shutil
import subprocess
from pathlib import Path

import pytest

from ubrix.layout import lclayout_driver as driver

CASES = Path(__file__).parent / "cases" / "driver"


@pytest.fixture
def pair():
    return driver.read_subckt(CASES / "ubx_pair.spice", "ubx_pair")


@pytest.fixture
def no_lclayout(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("lclayout was started")
    monkeypatch.setattr(subprocess, "run", refuse)


# SCHEMATIC

def test_reads_kit_devices(pair):
    assert pair.ports == ["A", "Y", "VBP", "VDD", "VSS"]
    first, second = pair.devices
    assert (first.name, first.drain, first.gate, first.source, first.bulk) == ("XM1", "Y", "A", "VSS", "VSS")
    assert first.model == "sg13_lv_nmos" and first.nmos
    assert first.w == pytest.approx(2.0) and first.l == pytest.approx(0.13) and first.ng == 2
    assert second.w == pytest.approx(1.0) and second.ng == 1 and not second.nmos


def test_unknown_model_fails(tmp_path):
    netlist = tmp_path / "odd.spice"
    netlist.write_text(".subckt odd A Y VDD VSS\nXM1 Y A VSS VSS sg13_lv_nfet w=1u l=0.13u\n.ends odd\n")
    with pytest.raises(driver.NetlistError, match="sg13_lv_nfet"):
        driver.read_subckt(netlist, "odd")


def test_missing_subckt_fails():
    with pytest.raises(driver.NetlistError, match="ubx_none"):
        driver.read_subckt(CASES / "ubx_pair.spice", "ubx_none")


# LCLAYOUT NETLIST

def test_fingers_expand_into_parallel_devices(pair):
    fingers = driver.expand_fingers(pair.devices)
    assert [d.name for d in fingers] == ["M1_0", "M1_1", "M2_0"]
    assert all(d.ng == 1 for d in fingers)
    assert [d.w for d in fingers] == pytest.approx([1.0, 1.0, 1.0])
    assert {(d.drain, d.gate, d.source) for d in fingers[:2]} == {("Y", "A", "VSS")}


def test_models_renamed_for_lclayout(pair):
    lines = driver.lclayout_netlist(pair).splitlines()
    devices = [line.split() for line in lines if line.startswith("M")]
    assert devices == [
        ["MM1_0", "Y", "A", "VSS", "VSS", "nmos", "w=1000n", "l=130n"],
        ["MM1_1", "Y", "A", "VSS", "VSS", "nmos", "w=1000n", "l=130n"],
        ["MM2_0", "Y", "VBP", "VDD", "VDD", "pmos", "w=1000n", "l=130n"],
    ]
    assert "sg13_lv" not in "\n".join(lines)
    assert ".subckt ubx_pair A Y VBP VDD VSS" in lines


def test_lclayout_reads_the_names_the_driver_expects(pair, tmp_path):
    from lccommon import net_util
    path = driver.write_lclayout_netlist(pair, tmp_path / "pair.sp")
    transistors, _ = net_util.load_transistor_netlist(str(path), "ubx_pair")
    expanded = {d.name: d for d in driver.expand_fingers(pair.devices)}
    assert {t.name for t in transistors} == set(expanded)
    for t in transistors:
        assert t.gate_net == expanded[t.name].gate
        assert (t.channel_type.name == "NMOS") == expanded[t.name].nmos


# PLACEMENT FILES

def test_matching_placement_passes(pair):
    placement = driver.read_placement(CASES / "placement" / "ubx_pair.txt")
    assert driver.check_placement(placement, pair) is None

    # the same placement with a gate and a drain swapped on one finger
    source, gate, drain = placement["transistor_nets"]["M1_0"]
    placement["transistor_nets"]["M1_0"] = [source, drain, gate]
    with pytest.raises(driver.StalePlacementError, match=f"M1_0 has gate net {drain} in the placement, A in"):
        driver.check_placement(placement, pair)


def test_stale_placement_stops_before_lclayout(tmp_path, no_lclayout):
    cells = CASES / "stale"
    with pytest.raises(driver.StalePlacementError, match=r"device M1_1 has gate net A_N in the placement, A in the netlist"):
        driver.run("ubx_pair", tmp_path / "out", cells_dir=cells)


def test_placement_with_extra_device_is_stale(pair, tmp_path):
    data = json.loads((CASES / "placement" / "ubx_pair.txt").read_text())
    data["transistor_locations"]["M3_0"] = [2, 0]
    data["transistor_nets"]["M3_0"] = ["VSS", "A", "Y"]
    with pytest.raises(driver.StalePlacementError, match="device M3_0 is only in the placement"):
        driver.check_placement(data, pair)


def test_placement_for_other_cell_is_stale(pair):
    data = json.loads((CASES / "placement" / "ubx_pair.txt").read_text())
    data["cell_name"] = "ubx_and2"
    with pytest.raises(driver.StalePlacementError, match="ubx_and2"):
        driver.check_placement(data, pair)


def test_missing_placement_fails():
    with pytest.raises(driver.PlacementError, match="cannot read placement"):
        driver.read_placement(CASES / "placement" / "ubx_none.txt")


def test_garbled_placement_fails(tmp_path, no_lclayout):
    with pytest.raises(driver.PlacementError, match="not valid JSON"):
        driver.read_placement(CASES / "placement_garbled.txt")

    cells = tmp_path / "cells"
    (cells / "placement").mkdir(parents=True)
    shutil.copy(CASES / "ubx_pair.spice", cells)
    shutil.copy(CASES / "placement_garbled.txt", cells / "placement" / "ubx_pair.txt")
    with pytest.raises(driver.PlacementError, match="not valid JSON"):
        driver.run("ubx_pair", tmp_path / "out", cells_dir=cells)


def test_placement_outside_two_rows_fails():
    with pytest.raises(driver.PlacementError, match="M1_1 has location"):
        driver.read_placement(CASES / "placement_bad_row.txt")


def test_cli_reports_stale_placement(tmp_path, capsys, no_lclayout):
    code = driver.main(["ubx_pair", "--out", str(tmp_path), "--cells", str(CASES / "stale")])
    assert code == 1
    assert "StalePlacementError" in capsys.readouterr().err


# ROW PLACEMENT

def rows_of(placement):
    rows = {0: [], 1: []}
    for name, (column, row) in placement["transistor_locations"].items():
        rows[row].append((column, name))
    return {row: sorted(devices) for row, devices in rows.items()}


def test_row_placement_shares_diffusion(pair):
    placement = driver.row_placement(pair)
    driver.check_placement(placement, pair)
    rows = rows_of(placement)
    assert [column for column, _ in rows[0]] == [0, 1]
    left, right = (placement["transistor_nets"][name] for _, name in rows[0])
    assert left[2] == right[0]
    assert [name for _, name in rows[1]] == ["M2_0"]


def test_long_gates_take_two_columns(tmp_path):
    netlist = tmp_path / "tail.spice"
    netlist.write_text(".subckt ubx_tail CS VBN VDD VSS\n"
                       "XM1 CS VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2\n"
                       "XM2 VDD VBN VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
                       ".ends ubx_tail\n")
    subckt = driver.read_subckt(netlist)
    placement = driver.row_placement(subckt)
    # the first column is one in, so that the long gate's Activ stays inside the cell
    assert [column for column, _ in rows_of(placement)[0]] == [1, 3]
    assert [column for column, _ in rows_of(placement)[1]] == [0]


def test_first_column_follows_the_gate_length():
    from ubrix.tech import sg13g2 as tech
    assert driver.first_column(0.13, tech) == 0
    assert driver.first_column(0.5, tech) == 1
    # the column centre less half the Activ keeps half the Activ space from the side
    for length in (0.13, 0.5, 1.0):
        column = driver.first_column(length, tech)
        left = (column + 1) * tech.unit_cell_width - driver.active_width(length, tech) / 2
        assert left >= 105
        assert column == 0 or column * tech.unit_cell_width - driver.active_width(length, tech) / 2 < 105


def test_fingers_of_two_widths_get_their_own_diffusions(tmp_path):
    netlist = tmp_path / "widths.spice"
    netlist.write_text(".subckt ubx_widths A B Y VDD VSS\n"
                       "XM1 Y A VDD VDD sg13_lv_pmos w=2u l=0.13u\n"
                       "XM2 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
                       "XM3 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                       ".ends ubx_widths\n")
    placement = driver.row_placement(driver.read_subckt(netlist))
    columns = [column for column, _ in rows_of(placement)[1]]
    assert columns[1] - columns[0] >= 2
    # the narrower finger comes first, whichever order the schematic gives
    assert [name for _, name in rows_of(placement)[1]] == ["M2_0", "M1_0"]


def test_sizes_in_whole_nanometres(pair):
    assert driver.format_nm(0.5) == "500n"
    assert driver.format_nm(2.24) == "2240n"
    with pytest.raises(driver.DriverError, match="0.5005 um is not a whole number of nm"):
        driver.format_nm(0.5005)


def test_size_that_lclayout_reads_short_fails(tmp_path):
    # 190n reads as 189.99999 nm, which lclayout truncates to 189 nm
    netlist = tmp_path / "short.spice"
    netlist.write_text(".subckt ubx_short A Y VDD VSS\n"
                       "XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.19u\n"
                       "XM2 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
                       ".ends ubx_short\n")
    subckt = driver.read_subckt(netlist)
    path = driver.write_lclayout_netlist(subckt, tmp_path / "short.sp")
    with pytest.raises(driver.DriverError, match="M1_0 l=0.19u as 189 nm"):
        driver.check_sizes(subckt, path)


def test_library_sizes_read_exactly(tmp_path):
    for cell in ("ubx_cml2cmos", "ubx_cmos2cml"):
        subckt = driver.read_subckt(Path(__file__).parents[1] / "cells" / f"{cell}.spice", cell)
        driver.check_sizes(subckt, driver.write_lclayout_netlist(subckt, tmp_path / f"{cell}.sp"))


def test_unrelated_chains_get_a_diffusion_break(tmp_path):
    netlist = tmp_path / "two.spice"
    netlist.write_text(".subckt ubx_two A B Y Z VDD VSS\n"
                       "XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                       "XM2 Z B Z VSS sg13_lv_nmos w=1u l=0.13u\n"
                       "XM3 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
                       ".ends ubx_two\n")
    placement = driver.row_placement(driver.read_subckt(netlist))
    columns = [column for column, _ in rows_of(placement)[0]]
    assert columns[1] - columns[0] >= 2


# REPEATABLE RUNS

def test_runs_without_address_randomisation(monkeypatch):
    prefix = driver.fixed_addresses()
    assert prefix[0].endswith("setarch") and prefix[-1] == "--addr-no-randomize"
    monkeypatch.setattr(driver.shutil, "which", lambda name: None)
    with pytest.raises(driver.LclayoutError, match="setarch is not on PATH"):
        driver.fixed_addresses()


def layers_of(path):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(top.shapes(index)).merged()
        texts = sorted((s.text.string, s.text.trans.disp.x, s.text.trans.disp.y)
                       for s in top.shapes(index).each() if s.is_text())
        shapes[(info.layer, info.datatype)] = (sorted(str(p) for p in region.each()), texts)
    return shapes


def test_stored_placement_gives_the_same_layout_twice(tmp_path):
    # Objects hashed by address order lclayout's wiring; with the hash seed fixed and address randomisation
    # off, two runs into folders of different name lengths draw the same part.
    import tomllib
    from ubrix.layout import mixed
    root = Path(__file__).resolve().parents[1]
    plan = tomllib.loads((root / "cells" / "ubx_cmos2cml.toml").read_text())
    _, cmos, _ = mixed.split(driver.read_subckt(root / "cells" / "ubx_cmos2cml.spice", "ubx_cmos2cml"),
                             plan["cmos"]["devices"])
    first = driver.run_subckt(cmos, tmp_path / "a", root / "cells" / "placement")
    second = driver.run_subckt(cmos, tmp_path / "a_longer_folder_name", root / "cells" / "placement")
    assert first.placement_reused and second.placement_reused
    assert layers_of(first.gds) == layers_of(second.gds)
