import re
from pathlib import Path

import pytest

from conftest import changed

from ubrix import template
from ubrix.layout import lclayout_driver as driver
from ubrix.layout.cell import CellLayout, read_plan
from ubrix.layout.finisher import Finisher
from ubrix.layout.rows import Grid, LayoutError, Rect, Row, choose_contacts, draw_row, gate_pad, strap_ends

CASES = Path(__file__).parent / "cases" / "layout"
TRACK_VBN = round(template.bias_y("VBN") * 1000)


@pytest.fixture(scope="module")
def grid(rules):
    return Grid(rules)


@pytest.fixture(scope="module")
def tech():
    from ubrix.tech import sg13g2
    return sg13g2


def nm_of(rules, values):
    table = dict(rules.values, **values)
    return lambda key: round(table[key] * 1000)


def build(name, rules):
    cell = CellLayout(name, CASES / f"{name}.spice", read_plan(CASES / f"{name}.toml"), rules)
    return cell.build()


def place(name, rules):
    """Rows placed and nothing drawn, for a PMOS row whose gate port has no room for a pin."""
    cell = CellLayout(name, CASES / f"{name}.spice", read_plan(CASES / f"{name}.toml"), rules)
    cell.check_gates()
    cell.assign_straps()
    cell.place_x()
    cell.place_y()
    return cell


# LCLAYOUT COLUMNS

def test_active_width_takes_the_wider_of_its_two_forms(tech, kit):
    pitch_form = round(template.GATE_PITCH * 1000) + kit["Cnt_a"] + 2 * kit["Cnt_c"]

    def gate_form(length):
        # a contact on each side of the gate, each in its Activ enclosure
        return length + 2 * (kit["Cnt_f"] + kit["Cnt_a"] + kit["Cnt_c"])

    # the two forms meet at the kit's least gate length
    assert pitch_form == gate_form(kit["Gat_a"])
    shorter, longer = kit["Gat_a"] - 10, kit["Gat_a"] + 10
    assert driver.active_width(shorter / 1000, tech) == pitch_form > gate_form(shorter)
    assert driver.active_width(longer / 1000, tech) == gate_form(longer) > pitch_form


@pytest.mark.parametrize("left, right", [(0.13, 0.13), (0.5, 0.5)])
def test_equal_gates_share_a_diffusion_at_the_least_columns(tech, kit, left, right):
    pitch = tech.unit_cell_width
    columns = driver.pitch_columns(left, right, tech)
    contact = (round(left * 1000) + round(right * 1000)) / 2 + kit["Cnt_a"] + 2 * kit["Cnt_f"]
    assert columns * pitch >= contact > (columns - 1) * pitch
    # the two Activ boxes still meet, so the diffusion is shared
    assert columns * pitch <= (driver.active_width(left, tech) + driver.active_width(right, tech)) / 2


@pytest.mark.parametrize("left, right", [(0.13, 0.5), (0.5, 0.13)])
def test_short_beside_long_gate_gets_the_same_break_either_way(tech, kit, left, right):
    pitch = tech.unit_cell_width
    columns = driver.pitch_columns(left, right, tech)
    assert columns == driver.pitch_columns(right, left, tech)
    assert columns == driver.break_columns(left, right, tech) == driver.break_columns(right, left, tech)
    reach = (driver.active_width(left, tech) + driver.active_width(right, tech)) / 2 + kit["Act_b"]
    assert columns * pitch >= reach > (columns - 1) * pitch


@pytest.mark.parametrize("pick", ["pitch", "break"])
def test_half_nm_past_a_whole_column_takes_one_more(tech, kit, pick):
    pitch = tech.unit_cell_width
    if pick == "pitch":
        columns = driver.pitch_columns(0.13, 0.131, tech)
        reach = (130 + 131) / 2 + kit["Cnt_a"] + 2 * kit["Cnt_f"]
    else:
        columns = driver.break_columns(0.13, 0.131, tech)
        reach = (driver.active_width(0.13, tech) + driver.active_width(0.131, tech)) / 2 + kit["Act_b"]
    assert columns * pitch >= reach


# RECTANGLE GAP

BASE = Rect("Metal2", 0, 0, 100, 100)


@pytest.mark.parametrize("other, gap", [
    (Rect("Metal2", 40, 130, 60, 200), 30),      # above
    (Rect("Metal2", -50, -90, 150, -20), 20),    # below, wider
    (Rect("Metal2", 170, 10, 200, 90), 70),      # right
    (Rect("Metal2", -200, -50, -40, 150), 40),   # left, taller
    (Rect("Metal2", 130, 140, 200, 200), 50),    # up and right, 30 by 40
    (Rect("Metal2", -80, -60, -40, -30), 50),    # down and left, 40 by 30
    (Rect("Metal2", 101, 0, 200, 100), 1),       # just clear
])
def test_gap_is_the_same_from_either_side(other, gap):
    assert BASE.gap(other) == pytest.approx(gap)
    assert other.gap(BASE) == pytest.approx(gap)


@pytest.mark.parametrize("other", [Rect("Metal2", 100, 0, 200, 100), Rect("Metal2", 50, 50, 150, 150)])
def test_touching_or_overlapping_rects_have_no_gap(other):
    assert BASE.gap(other) < 0 and other.gap(BASE) < 0


# GRID DISTANCES

@pytest.mark.parametrize("values, binding", [
    ({}, "area"),
    ({"M1_c1": 0.2}, "contact"),
    ({"V1_c1": 0.15}, "via"),
    ({"M1_d": 0.25}, "area"),
])
def test_gate_pad_meets_the_largest_metal1_need(rules, values, binding):
    rule = nm_of(rules, values)
    pad = Grid(changed(rules, values)).pad
    area = dict(rules.values, **values)["M1_d"] * 1e6
    needs = {"contact": rule("Cnt_a") + 2 * rule("M1_c1"), "via": rule("V1_a") + 2 * rule("V1_c1"),
             "area": area ** 0.5}
    assert max(needs, key=needs.get) == binding
    assert all(pad >= need for need in needs.values()) and pad * pad >= area
    assert pad % 10 == 0 and pad - 20 <= needs[binding]


@pytest.mark.parametrize("values, binding", [
    ({}, "pad to strap"),
    ({"Cnt_e": 0.4}, "contact to Activ"),
    ({"Gat_d": 0.35}, "bar to Activ"),
])
def test_gate_contact_drop_clears_the_tightest_rule(rules, values, binding):
    rule = nm_of(rules, values)
    grid = Grid(changed(rules, values))
    # a 2 um finger puts its lowest diffusion contact exactly Cnt_c above the Activ edge
    row = Row("n", 2000, 130, ["P", "Q"], ["A"], x0=1000, y0=3000, straps={0: "up", 1: "up"}, contacts={"A": 0})
    shapes = draw_row(row, grid)
    activ = next(s for s in shapes if s.layer == "Activ")
    contact = next(s for s in shapes if s.layer == "Cont" and s.net == "A")
    bar = next(s for s in shapes if s.layer == "GatPoly" and s.y1 < row.y0)
    pad = next(s for s in shapes if s.layer == "Metal1" and s.net == "A")
    strap = min((s for s in shapes if s.layer == "Metal1" and s.net == "P"), key=lambda s: s.y0)
    slack = {
        "contact to Activ": activ.y0 - contact.y1 - rule("Cnt_e"),
        "bar to Activ": activ.y0 - bar.y1 - rule("Gat_d"),
        "pad to strap": strap.y0 - pad.y1 - rule("M1_b"),
    }
    assert min(slack, key=slack.get) == binding
    assert 0 <= slack[binding] < 5
    assert grid.contact_drop % 5 == 0


# CONTACT CHOICE

def row_of(gates, up):
    straps = {index: "up" if index in up else "down" for index in range(len(gates) + 1)}
    return Row("n", 1000, 130, [f"D{index}" for index in range(len(gates) + 1)], gates, straps=straps)


@pytest.mark.parametrize("up, picked", [
    ({1, 4}, 1),   # nearer on the left
    ({0, 3}, 3),   # nearer on the right
    ({1, 3}, 1),   # a tie goes to the left
    ({0, 4}, 0),
])
def test_signal_contact_goes_nearest_the_middle_of_its_fingers(up, picked):
    row = row_of(["A"] * 4, up)
    choose_contacts(row)
    assert row.contacts == {"A": picked}


@pytest.mark.parametrize("gates, picked", [
    (["VBN", "VBN", "A", "A"], 0),
    (["A", "A", "VBN", "VBN"], 4),
    (["VBN"] * 4, 0),   # both ends: the left one
])
def test_bias_contact_goes_to_the_nearer_row_end(gates, picked):
    row = row_of(gates, set(range(len(gates) + 1)))
    choose_contacts(row)
    assert row.contacts["VBN"] == picked


# GATE BARS

@pytest.mark.parametrize("contact", [0, 1, 2])
def test_gate_bar_spans_its_gates_and_its_contact(grid, kit, contact):
    row = Row("n", 1000, 500, ["P", "Q", "P"], ["A", "A"], x0=1000, y0=3000,
              straps={0: "up", 1: "up", 2: "up"}, contacts={"A": contact})
    shapes = draw_row(row, grid)
    gates = [s for s in shapes if s.layer == "GatPoly" and s.y1 > row.y0]
    bar = next(s for s in shapes if s.layer == "GatPoly" and s.y1 < row.y0)
    cut = next(s for s in shapes if s.layer == "Cont" and s.net == "A")
    enclosure = kit["Cnt_d"]
    assert bar.x0 == min(min(g.x0 for g in gates), cut.x0 - enclosure)
    assert bar.x1 == max(max(g.x1 for g in gates), cut.x1 + enclosure)
    assert cut.y0 - bar.y0 >= enclosure and bar.y1 - cut.y1 >= enclosure
    assert all(g.y0 <= bar.y1 for g in gates)


# HORIZONTAL PLACEMENT

def needed_width(cell, row, kit):
    """Width a row asks of the slice: its extent and the half spaces kept from either edge."""
    margin = max(kit["Act_b"], kit["M1_b"]) // 2 + 5
    if row.kind == "r":
        overhang = max(kit["Rppd_b"], kit["Rppd_d"], kit["Sal_c"])
        return row.span() + 2 * (overhang + max(kit["EXTB_b"] // 2 + 5, margin))
    return row.extent(cell.grid) + 2 * margin


# widest_last is widest in its resistor row, whose layers keep half the EXTBlock space from the edge
@pytest.mark.parametrize("name, widest", [("widest_first", 0), ("widest_last", -1)])
def test_widest_row_sets_the_slice_width(rules, kit, name, widest):
    cell = build(name, rules)
    needs = [needed_width(cell, row, kit) for row in cell.rows]
    assert needs[widest] == max(needs) and needs.count(max(needs)) == 1
    edges = {"Activ": kit["Act_b"] / 2, "GatPoly": kit["Gat_b"] / 2, "Metal1": kit["M1_b"] / 2,
             "EXTBlock": kit["EXTB_b"] / 2}
    for shape in cell.shapes:
        if shape.layer in edges and (shape.x0, shape.x1) != (0, cell.width):
            assert edges[shape.layer] <= shape.x0 and shape.x1 <= cell.width - edges[shape.layer], shape
    site = round(template.SITE * 1000)
    assert cell.width - site < max(needs) <= cell.width


def test_width_is_the_same_with_the_rows_in_either_order(rules):
    plan = read_plan(CASES / "widest_first.toml")
    widths = []
    for rows in (plan["rows"], plan["rows"][::-1]):
        cell = CellLayout("widest_first", CASES / "widest_first.spice", dict(plan, rows=rows), rules)
        cell.place_x()
        widths.append(cell.width)
    assert widths[0] == widths[1]


# VERTICAL PLACEMENT

# Each table leaves the NMOS rows less than 5 nm to rise, so the first row stays on its highest floor.
@pytest.mark.parametrize("values, floor", [({"pSD_j": 3.165}, "pSD"), ({"NW_d": 5.47}, "bias track")])
def test_first_row_rests_on_its_highest_floor(rules, values, floor):
    rule = nm_of(rules, values)
    cell = build("widest_first", changed(rules, values))
    first = cell.rows[0]
    pad_y = gate_pad(first, cell.grid, "VBN")[1]
    psd_floor = round(template.PSD_TAP * 1000) + rule("pSD_j")
    assert first.y0 >= psd_floor
    assert pad_y - cell.grid.pad // 2 >= round(template.RAIL_WIDTH * 500) + rule("M1_b")
    if floor == "pSD":
        assert first.y0 == psd_floor and pad_y > TRACK_VBN
    else:
        assert pad_y == TRACK_VBN and first.y0 > psd_floor


@pytest.mark.parametrize("values, depth", [({"NW_d": 5.475}, "0.005"), ({"pSD_j": 3.17}, "0.010")])
def test_first_row_floor_just_past_the_nwell_room_fails(rules, values, depth):
    with pytest.raises(LayoutError, match=f"NMOS rows reach {depth} um into the NWell band"):
        build("widest_first", changed(rules, values))


@pytest.mark.parametrize("values", [{}, {"pSD_j": 0.4}])
def test_nmos_rows_rise_to_the_larger_nwell_or_psd_space(rules, values):
    rule = nm_of(rules, values)
    cell = build("widest_first", changed(rules, values))
    top = max(row.top for row in cell.rows if row.kind == "n")
    limit = round(template.NWELL_Y * 1000) - max(rule("NW_d"), rule("pSD_j"))
    assert limit - 5 < top <= limit


@pytest.mark.parametrize("values", [{"NW_c": 1.0}, {"pSD_i": 1.0}])
def test_first_pmos_row_clears_the_larger_nwell_or_psd_enclosure(rules, values):
    rule = nm_of(rules, values)
    cell = place("pmos_loads", changed(rules, values))
    bottom = min(row.y0 for row in cell.rows if row.kind == "p")
    limit = round(template.NWELL_Y * 1000) + max(rule("NW_c"), rule("pSD_i"))
    assert limit <= bottom < limit + 5


@pytest.mark.parametrize("values, binding", [({}, "Metal1"), ({"Gat_b": 0.5}, "GatPoly")])
def test_row_above_clears_the_bus_and_the_gate_caps_below(rules, values, binding):
    rule = nm_of(rules, values)
    cell = build("widest_first", changed(rules, values))
    lower, upper = cell.rows[0], cell.rows[1]
    bus_top = cell.channels[1][-1][1]
    pad_bottom = min(gate_pad(upper, cell.grid, net)[1] for net in upper.contacts) - cell.grid.pad // 2
    polys = [s for s in cell.shapes if s.layer == "GatPoly"]
    cap_top = max(s.y1 for s in polys if s.y0 < lower.top)
    bar_bottom = min(s.y0 for s in polys if s.y0 > lower.top)
    slack = {"Metal1": pad_bottom - bus_top - rule("M1_b"), "GatPoly": bar_bottom - cap_top - rule("Gat_b")}
    assert min(slack, key=slack.get) == binding
    assert 0 <= slack[binding] < 5


@pytest.mark.parametrize("name, values, binding", [
    ("tall", {}, "pSD"),
    ("tall", {"pSD_i": 0.02}, "rail"),
    ("high_loads", {"pSD_i": 0.02}, "rail"),   # the pSD band alone would hold this row
    ("pmos_loads", {"pSD_i": 1.9}, "pSD"),     # the rail alone would hold this row
])
def test_overflow_is_taken_against_the_lower_row_limit(rules, name, values, binding):
    rule = nm_of(rules, values)
    cell = CellLayout(name, CASES / f"{name}.spice", read_plan(CASES / f"{name}.toml"), changed(rules, values))
    with pytest.raises(LayoutError, match="um more than") as error:
        cell.build()
    last = cell.rows[-1]
    rail_bottom = round((template.HEIGHT - template.RAIL_WIDTH / 2) * 1000)
    overflow = {
        "rail": strap_ends(last, cell.grid)[1] + rule("M1_b") - rail_bottom,
        "pSD": last.top + rule("pSD_i") - round(template.PSD_TOP * 1000),
    }
    assert max(overflow, key=overflow.get) == binding
    reported = float(re.search(r"need ([0-9.]+) um more", str(error.value)).group(1))
    assert round(reported * 1000) == overflow[binding]


# BIAS STUBS

# Metal2 enclosure of each via (M2.c, V2.c) and of its ends. The table has no key for M2.c1 (Metal2
# endcap over Via1), so Vn_c1 stands in for it as in the drawer. The deck sets both to 0.05 um.
ENCLOSURE = {"Via1": ("Mn_c", "Vn_c1"), "Via2": ("Vn_c", "Vn_c1")}


@pytest.mark.parametrize("pad_y", [
    300, 2000,                                 # below and above the track
    TRACK_VBN - 395, TRACK_VBN + 395,          # one step short of the Metal2 area, either side
    TRACK_VBN - 396, TRACK_VBN + 396,          # exactly the Metal2 area
])
def test_bias_stub_meets_the_metal2_rules_either_side_of_its_track(grid, rules, kit, pad_y):
    finisher = Finisher("stub", 4800, grid, [])
    finisher.bias_stub("VBN", 1200, pad_y)
    metal = [s for s in finisher.shapes if s.layer == "Metal2"]
    assert len(metal) == 1
    metal = metal[0]
    vias = [s for s in finisher.shapes if s.layer in ("Via1", "Via2")]
    assert sorted((v.y0 + v.y1) // 2 for v in vias) == sorted([pad_y, TRACK_VBN])
    for via in vias:
        side, end = (kit[key] for key in ENCLOSURE[via.layer])
        assert via.y0 - metal.y0 >= end and metal.y1 - via.y1 >= end
        assert via.x0 - metal.x0 >= side and metal.x1 - via.x1 >= side
    assert metal.x1 - metal.x0 >= kit["Mn_a"]
    assert (metal.x1 - metal.x0) * (metal.y1 - metal.y0) >= rules.values["Mn_d"] * 1e6


# PIN SHAPES

@pytest.mark.parametrize("connection, track", [
    (("bus", 1500, 2500, 3000), 1),   # track left of the bus
    (("bus", 1500, 2500, 3000), 5),   # track right of the bus
    (("bus", 1500, 2500, 3000), 3),   # track over the bus
    (("pad", 1900, 1900, 3000), 1),
    (("pad", 1900, 1900, 3000), 5),
    (("bus", 1500, 1790, 3000), 1),   # a bus just long enough for its via
])
def test_pin_jog_reaches_from_its_via_to_its_track(grid, kit, connection, track):
    finisher = Finisher("pins", 4800, grid, [])
    track_x = round(template.pin_track_x(track) * 1000)
    via_x, via_y, (jog, pin) = finisher._pin_shapes("A", connection, track_x)
    kind, start, end, y = connection
    half_via = kit["V1_a"] // 2
    if kind == "bus":
        assert start + kit["V1_c1"] <= via_x - half_via and via_x + half_via <= end - kit["V1_c1"]
    else:
        assert via_x == start
    assert via_y == y
    assert (pin.x0 + pin.x1) // 2 == track_x
    assert pin.x1 - pin.x0 == round(template.PIN_WIDTH * 1000)
    assert jog.x0 == min(pin.x0, via_x - half_via - kit["Vn_c1"])
    assert jog.x1 == max(pin.x1, via_x + half_via + kit["Vn_c1"])
    assert jog.y0 < via_y - half_via and via_y + half_via < jog.y1


def test_pin_on_a_bus_too_short_for_its_via_fails(grid):
    finisher = Finisher("pins", 4800, grid, [])
    with pytest.raises(LayoutError, match="A bus is 289 nm long"):
        finisher._pin_shapes("A", ("bus", 1500, 1789, 3000), 720)


# PIN TRACKS

def pin_tracks(finisher):
    site = round(template.SITE * 1000)
    tracks = {}
    for net, shapes in finisher.pins.items():
        pin = next(s for s in shapes if s.y1 - s.y0 > s.x1 - s.x0)
        tracks[net] = (pin.x0 + pin.x1) // 2 // site
    return tracks


@pytest.mark.parametrize("connections, tracks", [
    ({"A": ("pad", 700, 700, 3000), "A_N": ("pad", 1300, 1300, 3000)}, {"A": 1, "A_N": 2}),
    ({"A": ("pad", 4100, 4100, 3000), "A_N": ("pad", 3500, 3500, 3000)}, {"A": 8, "A_N": 7}),
    # halfway between tracks, two pairs cost the same and the left one is taken
    ({"A": ("pad", 960, 960, 3000), "A_N": ("pad", 1440, 1440, 5000)}, {"A": 1, "A_N": 2}),
])
def test_pins_take_the_cheapest_pair_of_tracks(grid, connections, tracks):
    finisher = Finisher("pins", 4800, grid, [])
    finisher.signal_pins(connections)
    assert pin_tracks(finisher) == tracks


def test_pins_step_aside_from_a_blocked_track(grid):
    # the stub ends above the jog to pad A but blocks either pin on track 1
    connections = {"A": ("pad", 700, 700, 3000), "A_N": ("pad", 1300, 1300, 5000)}
    finisher = Finisher("pins", 4800, grid, [])
    finisher.signal_pins(connections)
    assert pin_tracks(finisher) == {"A": 1, "A_N": 2}

    stub = Rect("Metal2", 615, 3330, 825, 6000, "VBN")
    finisher = Finisher("pins", 4800, grid, [stub])
    finisher.signal_pins(connections)
    assert pin_tracks(finisher) == {"A": 2, "A_N": 3}


@pytest.mark.parametrize("connections, tracks", [
    ({"A": ("pad", 700, 700, 3000)}, {"A": 1}),
    ({"A": ("pad", 4500, 4500, 3000)}, {"A": 9}),   # the last track, which no pair can start on
    # a lone port beside a pair, in either order of the ports
    ({"IREF": ("pad", 700, 700, 3000), "A": ("pad", 2600, 2600, 3000), "A_N": ("pad", 3500, 3500, 3000)},
     {"IREF": 1, "A": 5, "A_N": 6}),
    ({"A": ("pad", 2600, 2600, 3000), "A_N": ("pad", 3500, 3500, 3000), "IREF": ("pad", 700, 700, 3000)},
     {"IREF": 1, "A": 5, "A_N": 6}),
])
def test_lone_port_takes_one_track(grid, connections, tracks):
    finisher = Finisher("pins", 4800, grid, [])
    finisher.signal_pins(connections)
    assert pin_tracks(finisher) == tracks
    for net in connections:
        assert sum(1 for s in finisher.pins[net] if s.y1 - s.y0 > s.x1 - s.x0) == 1


def test_lone_port_with_every_track_blocked_fails(grid):
    wall = Rect("Metal2", 0, 0, 4800, 6000, "VBN")
    with pytest.raises(LayoutError, match="pins: no Metal2 track for IREF"):
        Finisher("pins", 4800, grid, [wall]).signal_pins({"IREF": ("pad", 700, 700, 3000)})


def test_complement_without_its_true_side_fails(grid):
    with pytest.raises(LayoutError, match="port A_N has no true side"):
        Finisher("pins", 4800, grid, []).signal_pins({"A_N": ("pad", 700, 700, 3000)})
