import subprocess
import sys
from pathlib import Path

import pytest

from ubrix import template
import klayout.db as db

from ubrix.block import lef, plan, stream
from ubrix.block.plan import PlanError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "block"
LIBRARY = ["ubx_a", "ubx_b", "ubx_c", "ubx_big"]


def read(name, library=LIBRARY):
    return plan.read_plan(CASES / name, library, CASES / "lef")


def run(name, out):
    """The plan writer's command on a case, against the case LEFs and a library of the case cells."""
    config = out / "library.toml"
    config.write_text(f"[library]\ncells = {LIBRARY!r}\n".replace("'", '"'))
    return subprocess.run([sys.executable, "-m", "ubrix.block.plan", str(CASES / name), str(out / "block"),
                           str(CASES / "lef"), str(config)], cwd=ROOT, capture_output=True, text=True)


def test_the_command_writes_the_netlist_and_the_placements(tmp_path):
    result = run("fits.toml", tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "block" / "netlist.v").is_file() and (tmp_path / "block" / "plan.tcl").is_file()
    assert "2 rows of 14.4 um" in result.stdout


# PLACEMENT

def test_slices_abut_from_the_left_edge():
    block = read("fits.toml")
    assert [(one.name, one.x) for one in block.rows[0].slices] == [("first", 0.0), ("second", 4.8)]
    assert block.rows[0].y == pytest.approx(3 * template.TRACK)
    assert block.rows[1].y == pytest.approx(3 * template.TRACK + template.HEIGHT)
    assert block.height == pytest.approx(2 * template.HEIGHT + 6 * template.TRACK)


def test_a_row_filled_to_its_last_site_fits():
    block = read("fits.toml")
    last = block.rows[0].slices[-1]
    assert last.x + last.width == pytest.approx(block.width)


@pytest.mark.parametrize("case, message", [
    ("too_wide.toml", r"row 0: slice second \(ubx_b, 9.6 um\) ends at 14.4 um, past the row's 13.92 um"),
    ("unknown_cell.toml", r"slice first: unknown cell ubx_nand9"),
    ("missing_lef.toml", r"no LEF of ubx_c at .*ubx_c.lef"),
])
def test_refused_plans_name_the_item_in_one_line(case, message, tmp_path):
    with pytest.raises(PlanError, match=message):
        read(case)
    result = run(case, tmp_path)
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("ubrix.block.plan: error: ")
    assert not (tmp_path / "block").exists()


def test_block_cell_is_no_slice(tmp_path):
    text = (CASES / "fits.toml").read_text().replace('cell = "ubx_a"', 'cell = "ubx_big"')
    (tmp_path / "big.toml").write_text(text)
    with pytest.raises(PlanError, match="ubx_big is no row cell"):
        plan.read_plan(tmp_path / "big.toml", LIBRARY, CASES / "lef")


@pytest.mark.parametrize("old, new, message", [
    ('nets = {A = "A", Y = "n1"}', 'nets = {A = "A"}', "pins Y of ubx_a are on no net"),
    ('nets = {A = "A", Y = "n1"}', 'nets = {A = "A", Y = "n1", Q = "q"}', "ubx_a has no pin Q"),
    ('nets = {A = "A", Y = "n1"}', 'nets = {A = "A", Y = "n1", VBN = "x"}', "VBN is joined by the row"),
    ('orient = "MX"', 'orient = "R0"', "two rows share VSS only as MX under R0"),
    ('orient = "MX"', 'orient = "R90"', "orient must be one of"),
    ('name = "second"', 'name = "first"', "the name first is used twice"),
    ('name = "Y"\nside', 'name = "Q"\nside', "pin Q: no slice has a net of that name"),
    ('side = "right"', 'side = "top"', "a pin lies on the left or right side"),
    ('name = "Y"\nside', 'name = "A"\nside', "pin A is placed twice"),
    ('route = "openroad"', 'route = "klayout.db"', "route must be 'openroad'"),
    ("sites = 30", "sites = 30.5", "'sites' must be int"),
])
def test_garbled_plans_fail(old, new, message, tmp_path):
    text = (CASES / "fits.toml").read_text()
    assert old in text
    (tmp_path / "case.toml").write_text(text.replace(old, new, 1))
    with pytest.raises(PlanError, match=message):
        plan.read_plan(tmp_path / "case.toml", LIBRARY, CASES / "lef")


def test_missing_and_unreadable_plans_fail(tmp_path):
    with pytest.raises(PlanError, match="no block plan at"):
        plan.read_plan(tmp_path / "none.toml", LIBRARY, CASES / "lef")
    (tmp_path / "bad.toml").write_text("route = \n")
    with pytest.raises(PlanError, match="not a TOML block plan"):
        plan.read_plan(tmp_path / "bad.toml", LIBRARY, CASES / "lef")


# RAILS, STRAPS AND PINS

def test_rows_share_the_vss_rail_between_them():
    block = read("fits.toml")
    margin = 3 * template.TRACK
    assert plan.rails(block) == [(pytest.approx(margin), "VDD"), (pytest.approx(margin + template.HEIGHT), "VSS"),
                                 (pytest.approx(margin + 2 * template.HEIGHT), "VDD")]


def test_edge_straps_turn_inward_and_the_middle_one_is_centred():
    block = read("fits.toml")
    margin, half = 3 * template.TRACK, template.RAIL_WIDTH / 2
    (bottom_net, bottom, _), (middle_net, middle, middle_width), (top_net, top, _) = plan.straps(block)
    assert (bottom_net, middle_net, top_net) == ("VDD", "VSS", "VDD")
    # centre lines: an edge strap's outer edge lies on its rail's outer edge
    assert bottom - 1.0 == pytest.approx(margin - half)
    assert middle == pytest.approx(margin + template.HEIGHT) and middle_width == 4.0
    assert top + 1.0 == pytest.approx(margin + 2 * template.HEIGHT + half)


@pytest.mark.parametrize("track, clear", [(20, False), (19, True), (21, True)])
def test_a_pin_on_the_end_slice_metal3_fails(track, clear, tmp_path):
    # ubx_b holds Metal3 at 8.3 to 8.5 um near its right end; a 0.2 um pin on track 19 or 21 keeps the 0.21 um space
    text = (CASES / "fits.toml").read_text().replace('side = "right"\ntrack = 16', f'side = "right"\ntrack = {track}')
    (tmp_path / "case.toml").write_text(text)
    if clear:
        plan.read_plan(tmp_path / "case.toml", LIBRARY, CASES / "lef")
    else:
        with pytest.raises(PlanError, match=f"pin Y: track {track} meets the Metal3 of second"):
            plan.read_plan(tmp_path / "case.toml", LIBRARY, CASES / "lef")


@pytest.mark.parametrize("track", [0, 2, 32, 33])
def test_a_pin_on_a_rail_or_the_bias_track_fails(track, tmp_path):
    text = (CASES / "fits.toml").read_text().replace('side = "left"\ntrack = 16', f'side = "left"\ntrack = {track}')
    (tmp_path / "case.toml").write_text(text)
    with pytest.raises(PlanError, match=f"track {track} is a rail, a bias track or outside the row"):
        plan.read_plan(tmp_path / "case.toml", LIBRARY, CASES / "lef")


def test_pins_sit_at_the_ends_of_the_first_row():
    block = read("fits.toml")
    left, right = block.pins
    # the first row is turned (MX), so track 16 of the slices lies 16 tracks below the row's top
    assert left.x == pytest.approx(plan.PIN_LENGTH / 2)
    assert right.x == pytest.approx(block.width - plan.PIN_LENGTH / 2)
    assert left.y == pytest.approx(block.rows[0].y + template.HEIGHT - 16 * template.TRACK)


# WRITERS

def test_netlist_joins_vbn_and_states_directions():
    text = plan.verilog(read("fits.toml"))
    assert "module ubx_case (A, Y);" in text
    assert "  input A;" in text and "  output Y;" in text
    assert "  ubx_b second (.A(n1), .Y(n2), .VBN(VBN));" in text


def test_tcl_lists_every_slice_at_its_site():
    text = plan.tcl(read("fits.toml"))
    assert "  {second 4.8 1.26 MX}" in text
    assert "  {third 0 14.7 R0}" in text
    assert "  {A Metal3 0.36 7.98 0.72 0.2}" in text
    assert "  {VDD 2.04 2}" in text and "  {VSS 14.7 4}" in text and "  {VDD 27.36 2}" in text


# BLOCK LEF

def test_def_pins_are_moved_to_their_places():
    pins = lef.def_pins(CASES / "pins.def")
    assert pins["A"]["direction"] == "INPUT" and pins["Y"]["direction"] == "OUTPUT"
    assert pins["A"]["shapes"] == [("Metal4", db.Box(4940, 210, 5140, 1050))]
    assert pins["VDD"]["use"] == "POWER"
    assert pins["VDD"]["shapes"] == [("Metal5", db.Box(0, 26360, 14400, 28360)), ("Metal1", db.Box(14240, 2200, 14400, 2640))]


@pytest.mark.parametrize("old, new, message", [
    ("END DESIGN", "", "no PINS section, or the DEF is cut off"),
    ("PINS 4 ;", "PIN 4 ;", "no PINS section"),
    ("+ FIXED ( 5040 630 ) N ;", "+ FIXED ( 5040 630 ) S ;", "pin A is turned"),
    ("+ DIRECTION OUTPUT", "", "cannot read the pin entry - Y"),
    ("+ LAYER Metal4 ( -100 -420 ) ( 100 420 )\n        + FIXED ( 5040 630 )", "+ FIXED ( 5040 630 )", "pin A has no shape"),
])
def test_garbled_def_pins_fail(old, new, message, tmp_path):
    text = (CASES / "pins.def").read_text()
    assert old in text
    (tmp_path / "case.def").write_text(text.replace(old, new, 1))
    with pytest.raises(lef.BlockLefError, match=message):
        lef.def_pins(tmp_path / "case.def")


def block_gds(path, outline=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ubx_case")
    if outline:
        top.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 14400, 29400))
    top.shapes(layout.layer(50, 0)).insert(db.Box(4940, 210, 5140, 5000))  # the pin A and its wire
    top.shapes(layout.layer(67, 0)).insert(db.Box(0, 26360, 14400, 28360))
    top.shapes(layout.layer(10, 0)).insert(db.Box(1000, 2000, 1200, 4000))
    layout.write(str(path))


def test_block_lef_obstructs_all_metal_that_is_no_pin(tmp_path):
    block_gds(tmp_path / "case.gds")
    lef.write_block_lef(CASES / "pins.def", tmp_path / "case.gds", "ubx_case", tmp_path / "case.lef")
    text = (tmp_path / "case.lef").read_text()
    assert "  CLASS BLOCK ;" in text and "  SIZE 14.4 BY 29.4 ;" in text
    obs = text[text.index("  OBS"):]
    assert "    LAYER Metal2 ;\n      RECT 0 0 14.4 29.4 ;" in obs  # a slice layer, over the whole die
    assert "    LAYER Metal4 ;\n      RECT 4.94 1.05 5.14 5 ;" in obs  # the wire past the pin
    assert "Metal5" not in obs  # the strap is all pin


def test_block_lef_refuses_a_gds_without_outline_and_a_def_without_rails(tmp_path):
    block_gds(tmp_path / "bare.gds", outline=False)
    with pytest.raises(lef.BlockLefError, match="no die outline"):
        lef.write_block_lef(CASES / "pins.def", tmp_path / "bare.gds", "ubx_case", tmp_path / "case.lef")
    block_gds(tmp_path / "case.gds")
    text = (CASES / "pins.def").read_text()
    (tmp_path / "norail.def").write_text(text[:text.index("    - VSS")] + "END PINS\nEND DESIGN\n")
    with pytest.raises(lef.BlockLefError, match="no pin of VSS"):
        lef.write_block_lef(tmp_path / "norail.def", tmp_path / "case.gds", "ubx_case", tmp_path / "case.lef")


# STREAM

def test_stream_refuses_missing_files(tmp_path):
    with pytest.raises(stream.StreamError, match="no file .*none.def"):
        stream.stream(tmp_path / "none.def", tmp_path / "out.gds", [CASES / "lef" / "ubx_a.lef"], [])


def supplied_layout(biases=1, strap_labels=("VDD", "VSS")):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ubx_case")
    bias = layout.create_cell("ubx_bias")
    bias.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 12000, 13440))
    for index in range(biases):
        top.insert(db.CellInstArray(bias.cell_index(), db.Trans(50400 + 20000 * index, 1260)))
    for name, y in (("VDD", 13920), ("VSS", 2040)):
        if name in strap_labels:
            top.shapes(layout.layer(67, 25)).insert(db.Text(name, db.Trans(57120, y)))
        top.shapes(layout.layer(8, 25)).insert(db.Text(name, db.Trans(80, y)))  # a rail end's pin label
    return layout, top


def test_supply_labels_move_over_the_bias():
    layout, top = supplied_layout()
    stream.feed_supplies(layout, top)
    labels = sorted((layout.get_info(index).layer, shape.text.string, shape.text.trans.disp.x, shape.text.trans.disp.y)
                    for index in layout.layer_indexes() for shape in top.shapes(index).each() if shape.is_text())
    assert labels == [(67, "VDD", 56400, 13920), (67, "VSS", 56400, 2040)]


@pytest.mark.parametrize("biases, labels, message", [
    (2, ("VDD", "VSS"), "holds 2 instances of ubx_bias, not one"),
    (0, ("VDD", "VSS"), "holds 0 instances of ubx_bias"),
    (1, ("VDD",), "no Metal5 strap pin of VSS"),
])
def test_supply_labels_need_one_bias_and_both_straps(biases, labels, message):
    layout, top = supplied_layout(biases, labels)
    with pytest.raises(stream.StreamError, match=message):
        stream.feed_supplies(layout, top)
