from pathlib import Path

import pytest

from ubrix import template
from ubrix.layout import mixed
from ubrix.layout.rows import Grid, Rect, nm
from ubrix.netlist import read_subckt
from ubrix.tech.rules import load_rules

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "mixed"
HEIGHT = nm(template.HEIGHT)
EDGE = nm(template.NWELL_Y)


@pytest.fixture(scope="module")
def rules():
    return load_rules()


@pytest.fixture(scope="module")
def grid(rules):
    return Grid(rules)


def cell(name):
    return read_subckt(ROOT / "cells" / f"{name}.spice", name)


# SPLIT

def test_cml2cmos_splits_at_the_pair_drains():
    cml, cmos, joined = mixed.split(cell("ubx_cml2cmos"), ["XP1", "XP2", "XN3", "XP3", "XN4", "XP4"])
    assert joined == ["M", "X"]
    assert cml.ports == ["A", "A_N", "VBN", "VDD", "VSS", "M", "X"]
    assert cmos.ports == ["Y", "VDD", "VSS", "M", "X"]
    assert {d.name for d in cml.devices} == {"XN1", "XN2", "XT"}
    assert cmos.name == "ubx_cml2cmos_cmos"


def test_cmos2cml_splits_at_the_pair_gates():
    cml, cmos, joined = mixed.split(cell("ubx_cmos2cml"), ["XN3", "XP3", "XN4", "XP4"])
    assert joined == ["AN", "AP"]
    assert cml.ports == ["Y", "Y_N", "VBN", "VDD", "VSS", "AN", "AP"]
    assert [r.name for r in cml.resistors] == ["XR1", "XR2"]
    assert cmos.ports == ["A", "VDD", "VSS", "AN", "AP"]


@pytest.mark.parametrize("devices, message", [
    (["XP1", "XQ9"], "CMOS device XQ9 is not in the schematic"),
    ([], "the CMOS part has no devices"),
    (["XT"], "XT meets VBN, which only the CML part carries"),
])
def test_bad_cmos_lists_fail(devices, message):
    with pytest.raises(mixed.MixedError, match=message):
        mixed.split(cell("ubx_cml2cmos"), devices)


def test_resistor_in_the_cmos_part_fails():
    with pytest.raises(mixed.MixedError, match="a resistor cannot go into the CMOS part"):
        mixed.split(cell("ubx_cmos2cml"), ["XN3", "XR1"])


# PLAN

GOOD_PLAN = {"route": "lclayout", "devices": ["XP1"], "reason": "two-row CMOS part"}


@pytest.mark.parametrize("change, message", [
    ({"route": None}, "no 'route'"),
    ({"devices": None}, "no 'devices'"),
    ({"reason": None}, "no 'reason'"),
    ({"route": "klayout.db"}, "the CMOS part's route is 'klayout.db'"),
    ({"devices": "XP1"}, "devices must be a list of device names"),
    ({"devices": []}, "devices must be a list of device names"),
    ({"devices": ["XP1", "XP1"]}, "a device is listed twice"),
])
def test_bad_cmos_plans_fail(change, message):
    plan = dict(GOOD_PLAN)
    for key, value in change.items():
        if value is None:
            del plan[key]
        else:
            plan[key] = value
    with pytest.raises(mixed.MixedError, match=message):
        mixed.read_cmos_plan({"cmos": plan, "path": "cells/x.toml"})


def test_cmos_plan_must_be_a_table():
    with pytest.raises(mixed.MixedError, match=r"\[cmos\] must be a table"):
        mixed.read_cmos_plan({"cmos": ["XP1"]})


def test_library_plans_read():
    import tomllib
    for name in ("ubx_cml2cmos", "ubx_cmos2cml"):
        with open(ROOT / "cells" / f"{name}.toml", "rb") as handle:
            plan = tomllib.load(handle)
        assert mixed.read_cmos_plan(plan)["route"] == "lclayout"


# LCLAYOUT'S GDS

def part_gds(path, height=HEIGHT, labels=(("Y", 1000, 3000), ("M", 1000, 6000)), pins=((900, 2000, 1100, 4000),),
             metal2=((900, 2000, 1100, 4000), (855, 5855, 1145, 6145)), width=2040):
    """A part as lclayout writes it: abutment box, Metal2, Metal2 pins and their labels."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("part")
    top.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, width, height))
    for box in metal2:
        top.shapes(layout.layer(10, 0)).insert(db.Box(*box))
    for box in pins:
        top.shapes(layout.layer(10, 2)).insert(db.Box(*box))
    for text, x, y in labels:
        top.shapes(layout.layer(10, 25)).insert(db.Text(text, db.Trans(x, y)))
    layout.write(str(path))
    return path


def test_part_gives_pins_and_landings(tmp_path, rules):
    part = mixed.read_part(part_gds(tmp_path / "part.gds"), "part", ["Y", "VDD", "VSS", "M"], ["M"], rules)
    assert part.width == 2040
    assert [(r.x0, r.y0, r.x1, r.y1) for r in part.pins["Y"]] == [(900, 2000, 1100, 4000)]
    assert "M" not in part.pins
    # the label comes first among the landings
    assert part.landings["M"][0] == (1000, 6000)
    assert {s.net for s in part.shapes if s.layer == "Metal2"} == {"Y", "M"}


def test_part_without_a_pin_fails(tmp_path, rules):
    gds = part_gds(tmp_path / "part.gds", labels=(("Y", 1000, 3000),))
    with pytest.raises(mixed.MixedError, match="lclayout gave no pin for M"):
        mixed.read_part(gds, "part", ["Y", "VDD", "VSS", "M"], ["M"], rules)


def test_two_pins_on_one_shape_fail(tmp_path, rules):
    gds = part_gds(tmp_path / "part.gds", labels=(("Y", 1000, 3000), ("M", 1000, 3500)))
    with pytest.raises(mixed.MixedError, match="one Metal2 shape carries the pins of M, Y"):
        mixed.read_part(gds, "part", ["Y", "VDD", "VSS", "M"], ["M"], rules)


def test_port_label_off_its_pin_fails(tmp_path, rules):
    gds = part_gds(tmp_path / "part.gds", pins=())
    with pytest.raises(mixed.MixedError, match="the label of Y lies on no pin shape"):
        mixed.read_part(gds, "part", ["Y", "VDD", "VSS", "M"], ["M"], rules)


def test_part_of_another_height_fails(tmp_path, rules):
    gds = part_gds(tmp_path / "part.gds", height=HEIGHT - 420)
    with pytest.raises(mixed.MixedError, match="is not 0..13440 nm high"):
        mixed.read_part(gds, "part", ["Y", "VDD", "VSS", "M"], ["M"], rules)


def test_missing_gds_fails(tmp_path, rules):
    with pytest.raises(Exception):
        mixed.read_part(tmp_path / "none.gds", "part", ["Y"], [], rules)


def test_gds_without_the_cell_fails(tmp_path, rules):
    gds = part_gds(tmp_path / "part.gds")
    with pytest.raises(mixed.MixedError, match="has no cell other"):
        mixed.read_part(gds, "other", ["Y"], [], rules)


# WELLS AND WIDTH

def activ(x0, y0, x1, y1):
    return Rect("Activ", x0, y0, x1, y1, "part:activ")


@pytest.mark.parametrize("shape, message", [
    (activ(300, 1000, 800, EDGE - 300), "NMOS Activ of the CMOS part reaches"),
    (activ(300, EDGE + 300, 800, EDGE + 1300), "PMOS Activ of the CMOS part starts"),
    (activ(300, EDGE - 500, 800, EDGE + 500), "crosses the NWell edge"),
    (activ(300, EDGE + 400, 800, nm(template.PSD_TOP)), "reaches past the pSD band"),
    (activ(50, 1000, 800, 2000), "comes within 105 nm of the part's side"),
])
def test_misplaced_activ_fails(shape, message, grid):
    with pytest.raises(mixed.MixedError, match=message):
        mixed.check_wells(mixed.Part(2040, [shape]), grid)


def test_activ_just_inside_the_limits_passes(grid):
    shapes = [activ(300, 1000, 800, EDGE - 310), activ(300, EDGE + 310, 800, EDGE + 1300)]
    mixed.check_wells(mixed.Part(2040, shapes), grid)


def test_width_grows_past_pmos_activ(grid):
    # 2040 nm of lclayout width, but a PMOS Activ ending 100 nm from its side needs the NWell enclosure
    part = mixed.Part(2040, [activ(300, EDGE + 400, 1940, EDGE + 1400)])
    mixed.fit_width(part, grid)
    assert part.width == nm(template.slice_width((1940 + 310) / 1000)) == 2400
    part = mixed.Part(2040, [activ(300, EDGE + 400, 1700, EDGE + 1400), activ(300, 1000, 2000, 2000)])
    mixed.fit_width(part, grid)
    assert part.width == 2400  # 1700 + 310 rounds up to five sites; NMOS needs no NWell


# SMALL PADS

def pad(net, x, y, half=145, layer="Metal1"):
    return Rect(layer, x - half, y - half, x + half, y + half, net)


@pytest.mark.parametrize("neighbour_y, grows", [(5430, "down"), (4570, "up")])
def test_small_pad_grows_away_from_its_neighbour(neighbour_y, grows):
    # The 290 nm pad needs 25 nm more height; its neighbour, 185 nm away on one side, leaves room for no
    # growth on that side, so it grows to the other, whichever side the neighbour is on.
    area = 90000
    small = pad("a", 1000, 5000)
    neighbour = Rect("Metal1", 500, neighbour_y - 100, 1500, neighbour_y + 100, "b")
    assert neighbour.gap(small) == 185
    part = mixed.Part(2040, [small, neighbour])
    mixed.grow_small(part, "Metal1", area, 180)
    grown = [s for s in part.shapes if s.net == "a"][0]
    assert (grown.x1 - grown.x0) * (grown.y1 - grown.y0) >= area
    assert neighbour.gap(grown) >= 180
    assert (grown.y0 < small.y0) == (grows == "down")


def test_pad_with_no_room_fails():
    part = mixed.Part(600, [pad("a", 300, 5000), Rect("Metal1", 0, 5300, 600, 5500, "b"),
                            Rect("Metal1", 0, 4500, 600, 4700, "c")])
    with pytest.raises(mixed.MixedError, match="under the least area and has no room to grow"):
        mixed.grow_small(part, "Metal1", 90000, 180)


def test_pad_at_the_least_area_is_kept():
    part = mixed.Part(2040, [Rect("Metal1", 700, 4700, 1000, 5000, "a")])
    mixed.grow_small(part, "Metal1", 90000, 180)
    assert [(s.x0, s.y0, s.x1, s.y1) for s in part.shapes] == [(700, 4700, 1000, 5000)]


# LANDINGS

def test_landing_moves_off_the_bias_track(grid, rules):
    # lclayout's pin sits on track 3, whose Via2 pad would come within the Metal3 space of VBN on track 2
    label = (1000, nm(template.track_y(3)))
    wire = Rect("Metal2", 900, label[1] - 145, 1100, label[1] + 2000, "M")
    part = mixed.Part(2040, [wire], landings={"M": [label, (1000, label[1] + 420)]})
    mixed.choose_landings(part, grid, rules)
    assert part.landings["M"] == (1000, label[1] + 420)


def test_landing_beside_another_net_fails(grid, rules):
    point = (1000, 5000)
    part = mixed.Part(2040, [Rect("Metal2", 1200, 4000, 1400, 6000, "Y")], landings={"M": [point]})
    with pytest.raises(mixed.MixedError, match="M of the CMOS part has no place for a Via2"):
        mixed.choose_landings(part, grid, rules)


def test_landing_that_would_leave_a_notch_is_passed_over(grid, rules):
    # a second pad of M 150 nm above its first would leave a notch between them
    first = pad("M", 1000, 5000, layer="Metal2")
    wire = Rect("Metal2", 900, 5000, 1100, 7000, "M")
    part = mixed.Part(2040, [first, wire], landings={"M": [(1000, 5440), (1000, 6000)]})
    mixed.choose_landings(part, grid, rules)
    assert part.landings["M"] == (1000, 6000)


# METAL3 JOINS

class Vias:
    def __init__(self):
        self.placed = []

    def via2(self, x, y, net):
        self.placed.append((x, y, net))


def test_crossing_nets_take_separate_levels(grid, rules):
    vias = Vias()
    joiner = mixed.Joiner(grid, rules, vias)
    # the L of each net at its own heights would cross the other's
    ends = {"M": ((1000, 9000), (9000, 11000)), "X": ((2000, 9000), (8000, 11000))}
    drawn = joiner.join(ends, [])
    for a in drawn:
        for b in drawn:
            if a.net != b.net:
                assert a.gap(b) >= 210
    assert sorted(vias.placed) == sorted([(1000, 9000, "M"), (9000, 11000, "M"), (2000, 9000, "X"),
                                          (8000, 11000, "X")])


def test_join_keeps_clear_of_a_blocked_track(grid, rules):
    joiner = mixed.Joiner(grid, rules, Vias())
    track = Rect("Metal3", 0, 4900, 20000, 5100, "VBN")
    drawn = joiner.join({"M": ((1000, 3000), (9000, 3500))}, [track])
    assert all(shape.gap(track) >= 210 for shape in drawn)


def test_join_with_no_room_fails(grid, rules):
    joiner = mixed.Joiner(grid, rules, Vias())
    # a blocked band over the whole slice leaves no level
    block = Rect("Metal3", 0, 0, 20000, HEIGHT, "Q")
    with pytest.raises(mixed.MixedError, match="no Metal3 routes join M"):
        joiner.join({"M": ((1000, 9000), (9000, 11000))}, [block])


def test_routes_leave_no_notch(grid, rules):
    joiner = mixed.Joiner(grid, rules, Vias())
    # a horizontal leg 170 nm above the landing pad would leave a notch; the joiner passes over it
    drawn = joiner.join({"M": ((1000, 9000), (9000, 10500))}, [])
    same = [s for s in drawn]
    for index, a in enumerate(same):
        for b in same[index + 1:]:
            assert a.gap(b) < 0 or a.gap(b) >= 210


# THE ROW DRAWER'S SIDE

def cml_part():
    import tomllib
    with open(ROOT / "cells" / "ubx_cml2cmos.toml", "rb") as handle:
        plan = tomllib.load(handle)
    cml, _, joined = mixed.split(cell("ubx_cml2cmos"), plan["cmos"]["devices"])
    return plan, cml, joined


def test_leaving_nets_end_on_buses_above_the_top_row(rules):
    from ubrix.layout.cell import CellLayout
    plan, cml, joined = cml_part()
    layout = CellLayout("ubx_cml2cmos", cml, plan, rules, leaving=joined).build()
    assert len(layout.channels) == len(layout.rows) + 1
    top = {net for _, _, track in layout.channels[-1] for _, _, net in track}
    assert top == {"M", "X"}
    assert all(y0 > layout.rows[-1].top for y0, _, _ in layout.channels[-1])
    assert {"M", "X"} <= set(layout.pins)


def test_top_row_net_that_does_not_leave_is_refused(rules):
    from ubrix.layout.cell import CellLayout
    from ubrix.layout.rows import LayoutError
    plan, cml, joined = cml_part()
    with pytest.raises(LayoutError, match="X in the top row meets no row above it"):
        CellLayout("ubx_cml2cmos", cml, plan, rules, leaving=["M"]).build()


def test_part_sits_right_of_the_rows(rules):
    from ubrix.layout.cell import CellLayout
    plan, cml, joined = cml_part()
    shapes = [Rect("Metal1", 300, 5000, 700, 5300, "part:pad")]
    layout = CellLayout("ubx_cml2cmos", cml, plan, rules, leaving=joined, part=mixed.Part(1920, shapes)).build()
    assert layout.width == layout.rows_width + 1920
    assert Rect("Metal1", layout.rows_width + 300, 5000, layout.rows_width + 700, 5300, "part:pad") in layout.shapes
    # the rows stay centred in their own width
    assert all(row.x0 < layout.rows_width for row in layout.rows)
