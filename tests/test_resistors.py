import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import changed

from ubrix import template
from ubrix.errors import UbrixError
from ubrix.layout.cell import CellLayout, build_cell, read_plan
from ubrix.layout.finisher import Finisher
from ubrix.layout.resistors import ResistorGrid, build_resistor_row, draw_resistor_row
from ubrix.layout.rows import LayoutError, gate_pad, nm, strap_ends
from ubrix.netlist import Device, NetlistError, Resistor, Subckt, parse_value, read_subckt
from ubrix.views.cdl import cdl_text
from ubrix.views.pins import PinError, direction, use

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "resistors"
NWELL_Y = nm(template.NWELL_Y)
PSD_TOP = nm(template.PSD_TOP)
SITE = nm(template.SITE)


@pytest.fixture(scope="module")
def bias(rules):
    return build_cell("ubx_bias", root=ROOT, rules=rules)


@pytest.fixture(scope="module")
def buf(rules):
    return build_cell("ubx_buf", root=ROOT, rules=rules)


def rule_of(rules, values):
    table = dict(rules.values, **values)
    return lambda key: round(table[key] * 1000)


def case(name, rules):
    return CellLayout(name, CASES / f"{name}.spice", read_plan(CASES / f"{name}.toml"), rules)


def load(name, first, second, w=0.5, l=2.41):
    return Resistor(name, (first, second), "VDD", "rppd", w, l)


def drawn(resistors, rules):
    """A resistor row on its own at x = 1 um, y = 10 um, with its shapes."""
    grid = ResistorGrid(rules)
    row = build_resistor_row(resistors, grid)
    row.x0, row.y0 = 1000, 10000
    return row, draw_resistor_row(row, grid)


def layer(shapes, name):
    return sorted((s for s in shapes if s.layer == name), key=lambda s: (s.x0, s.y0))


def too_close(cell, rules):
    """Shapes of two different nets nearer than the kit's space on their layer."""
    spaces = {"GatPoly": rules.nm("Gat_b"), "Metal1": rules.nm("M1_b"), "Metal2": rules.nm("Mn_b")}
    found = []
    for name, space in spaces.items():
        shapes = [s for s in cell.shapes if s.layer == name and s.net]
        for index, first in enumerate(shapes):
            for second in shapes[index + 1:]:
                if first.net != second.net and first.gap(second) < space:
                    found.append((name, first.net, second.net, first.gap(second)))
    return found


# RESISTOR ROW AGAINST THE KIT'S RULE TABLE

# the kit's Cnt_d and CntB_d are equal, so each is raised in turn
@pytest.mark.parametrize("values", [{}, {"Cnt_d": 0.1}, {"CntB_d": 0.1}])
def test_head_holds_the_salblock_space_the_contact_and_its_poly_enclosure(rules, values):
    rule = rule_of(rules, values)
    row, shapes = drawn([load("XR1", "Y", "VDD")], changed(rules, values))
    head = rule("Rppd_c") + rule("Cnt_a") + max(rule("Cnt_d"), rule("CntB_d"))
    (poly,) = layer(shapes, "GatPoly")
    assert poly.x1 - poly.x0 == nm(2.41) + 2 * head
    assert (poly.y0, poly.y1) == (row.y0, row.top)
    for name in ("PolyRes", "HeatRes", "SalBlock"):
        (body,) = layer(shapes, name)
        assert (body.x0, body.x1) == (poly.x0 + head, poly.x1 - head), name
    salblock = layer(shapes, "SalBlock")[0]
    left, right = layer(shapes, "Cont")
    # Rppd.c is both the least and the greatest space from SalBlock to the contact
    assert salblock.x0 - left.x1 == rule("Rppd_c") == right.x0 - salblock.x1
    assert left.x0 - poly.x0 == max(rule("Cnt_d"), rule("CntB_d")) == poly.x1 - right.x1


def test_salblock_covers_the_body_only_and_crosses_the_poly_by_sal_c(rules, kit):
    _, shapes = drawn([load("XR1", "Y", "VDD")], rules)
    (poly,) = layer(shapes, "GatPoly")
    (salblock,) = layer(shapes, "SalBlock")
    for name in ("PolyRes", "HeatRes"):
        (body,) = layer(shapes, name)
        assert (body.y0, body.y1) == (poly.y0, poly.y1)
        assert body.x1 - body.x0 == nm(2.41)
    assert (salblock.y0, salblock.y1) == (poly.y0 - kit["Sal_c"], poly.y1 + kit["Sal_c"])
    assert salblock.x1 - salblock.x0 == nm(2.41) >= kit["Rppd_e"]


@pytest.mark.parametrize("values", [{}, {"Rppd_b": 0.3}, {"Rppd_d": 0.3}, {"Sal_c": 0.3}])
def test_psd_and_extblock_enclose_the_poly(rules, values):
    rule = rule_of(rules, values)
    _, shapes = drawn([load("XR1", "Y", "VDD")], changed(rules, values))
    (poly,) = layer(shapes, "GatPoly")
    (psd,) = layer(shapes, "pSD")
    (extblock,) = layer(shapes, "EXTBlock")
    (salblock,) = layer(shapes, "SalBlock")
    enclosure = rule("Rppd_b")
    assert (psd.x0, psd.y0, psd.x1, psd.y1) == (poly.x0 - enclosure, poly.y0 - enclosure,
                                                poly.x1 + enclosure, poly.y1 + enclosure)
    # EXTBlock takes the largest of its own enclosure, the pSD's and the SalBlock's, and covers all three
    enclosure = max(rule("Rppd_b"), rule("Rppd_d"), rule("Sal_c"))
    assert (extblock.x0, extblock.y0, extblock.x1, extblock.y1) == (poly.x0 - enclosure, poly.y0 - enclosure,
                                                                    poly.x1 + enclosure, poly.y1 + enclosure)
    for inner in (psd, salblock):
        assert extblock.x0 <= inner.x0 and extblock.y0 <= inner.y0
        assert inner.x1 <= extblock.x1 and inner.y1 <= extblock.y1


def test_contact_bar_at_half_a_micron(rules, kit):
    _, shapes = drawn([load("XR1", "Y", "VDD")], rules)
    (poly,) = layer(shapes, "GatPoly")
    contacts = layer(shapes, "Cont")
    pads = layer(shapes, "Metal1")
    assert [c.net for c in contacts] == ["Y", "VDD"]
    for contact, pad in zip(contacts, pads):
        assert contact.x1 - contact.x0 == kit["Cnt_a"]
        assert (contact.y0, contact.y1) == (poly.y0 + kit["CntB_d"], poly.y1 - kit["CntB_d"])
        assert contact.y1 - contact.y0 >= kit["CntB_a1"]
        assert (pad.x0, pad.y0, pad.x1, pad.y1) == (contact.x0 - kit["CntB_h1"], contact.y0 - kit["CntB_h1"],
                                                    contact.x1 + kit["CntB_h1"], contact.y1 + kit["CntB_h1"])
        assert pad.net == contact.net


# With Rppd_a lowered, a width of CntB_a1 + 2 CntB_d (0.48 um) still takes a bar, 5 nm less takes one
# contact, and below Cnt_a + 2 Cnt_d (0.30 um) no contact fits.
@pytest.mark.parametrize("width, form", [(0.48, "bar"), (0.475, "one"), (0.30, "one")])
def test_narrow_resistor_takes_a_bar_or_one_contact(rules, kit, width, form):
    _, shapes = drawn([load("XR1", "Y", "VDD", w=width)], changed(rules, {"Rppd_a": 0.2}))
    (poly,) = layer(shapes, "GatPoly")
    for contact in layer(shapes, "Cont"):
        assert contact.x1 - contact.x0 == kit["Cnt_a"]
        if form == "bar":
            assert contact.y1 - contact.y0 >= kit["CntB_a1"]
            assert contact.y0 - poly.y0 == kit["CntB_d"] == poly.y1 - contact.y1
        else:
            assert contact.y1 - contact.y0 == kit["Cnt_a"]
            assert contact.y0 - poly.y0 >= kit["Cnt_d"] and poly.y1 - contact.y1 >= kit["Cnt_d"]
            assert abs((contact.y0 - poly.y0) - (poly.y1 - contact.y1)) <= 5


@pytest.mark.parametrize("values, resistor, message", [
    ({"Rppd_a": 0.2}, load("XR1", "Y", "VDD", w=0.295), "XR1: w=0.295 um holds no contact"),
    ({}, load("XR1", "Y", "VDD", w=0.495), "XR1: w=0.495 um is under the kit's least rppd width"),
    ({}, load("XR1", "Y", "VDD", l=0.495), "XR1: l=0.495 um is under the kit's least rppd length"),
])
def test_resistor_past_a_kit_limit_is_refused(rules, values, resistor, message):
    with pytest.raises(LayoutError, match=f"^{re.escape(message)}$"):
        build_resistor_row([resistor], ResistorGrid(changed(rules, values)))


def test_resistor_at_the_kit_limits_is_drawn(rules, kit):
    _, shapes = drawn([load("XR1", "Y", "VDD", w=0.5, l=0.5)], rules)
    (salblock,) = layer(shapes, "SalBlock")
    (poly,) = layer(shapes, "GatPoly")
    assert salblock.x1 - salblock.x0 == kit["Rppd_e"] and poly.y1 - poly.y0 == kit["Rppd_a"]


@pytest.mark.parametrize("values, binding", [({}, "GatPoly"), ({"M1_b": 0.3}, "Metal1")])
def test_neighbours_keep_the_larger_of_the_poly_and_metal1_spaces(rules, values, binding):
    rule = rule_of(rules, values)
    _, shapes = drawn([load("XR1", "Y_N", "VDD"), load("XR2", "Y", "VDD")], changed(rules, values))
    polys = layer(shapes, "GatPoly")
    pads = layer(shapes, "Metal1")
    slack = {"GatPoly": polys[1].x0 - polys[0].x1 - rule("Gat_b"),
             "Metal1": pads[2].x0 - pads[1].x1 - rule("M1_b")}
    assert min(slack, key=slack.get) == binding
    assert slack[binding] == 0 and all(value >= 0 for value in slack.values())


def test_resistors_of_two_widths_in_one_row_are_refused(rules):
    with pytest.raises(LayoutError, match="a resistor row holds resistors of one width: XR1, XR2"):
        build_resistor_row([load("XR1", "Y", "VDD"), load("XR2", "Y_N", "VDD", w=0.6)], ResistorGrid(rules))


# ORIENTATION OF NEIGHBOURS

@pytest.mark.parametrize("first, second, terminals", [
    (("Y_N", "VDD"), ("Y", "VDD"), ["Y_N", "VDD", "VDD", "Y"]),   # shared end second, then second
    (("VDD", "Y_N"), ("VDD", "Y"), ["Y_N", "VDD", "VDD", "Y"]),   # first, then first
    (("Y_N", "VDD"), ("VDD", "Y"), ["Y_N", "VDD", "VDD", "Y"]),   # second, then first
    (("VDD", "Y_N"), ("Y", "VDD"), ["Y_N", "VDD", "VDD", "Y"]),   # first, then second
    (("A", "B"), ("A", "B"), ["A", "B", "B", "A"]),               # both ends shared
    (("A", "B"), ("C", "D"), ["A", "B", "C", "D"]),               # nothing shared
])
def test_shared_ends_of_neighbours_sit_side_by_side(rules, first, second, terminals):
    row, shapes = drawn([load("XR1", *first), load("XR2", *second)], rules)
    assert row.diffusions == terminals
    assert [c.net for c in layer(shapes, "Cont")] == terminals
    xs = [row.diffusion_x(None, index) for index in range(4)]
    assert xs == sorted(xs)
    # the inner two terminals are the nearest pair, one poly gap and two contact heads apart
    assert xs[2] - xs[1] < min(xs[1] - xs[0], xs[3] - xs[2])


def test_chain_of_three_turns_each_resistor_to_the_one_before(rules):
    row, _ = drawn([load("XR1", "A", "N"), load("XR2", "M", "N"), load("XR3", "M", "B")], rules)
    assert row.diffusions == ["A", "N", "N", "M", "M", "B"]
    assert row.flipped == [False, True, False]


# PLACEMENT OF A RESISTOR ROW

def needed_width(cell, row, rule):
    margin = max(rule("Act_b"), rule("M1_b")) // 2 + 5
    if row.kind == "r":
        overhang = max(rule("Rppd_b"), rule("Rppd_d"), rule("Sal_c"))
        return row.span() + 2 * (overhang + max(rule("EXTB_b") // 2 + 5, margin))
    return row.extent(cell.grid) + 2 * margin


def placed_x(name, rules):
    cell = case(name, rules)
    cell.check_gates()
    cell.assign_straps()
    cell.place_x()
    return cell


@pytest.mark.parametrize("values, widest", [({}, "n"), ({"EXTB_b": 0.8}, "r")])
def test_slice_width_follows_the_wider_of_the_tail_and_the_resistor_row(rules, values, widest):
    rule = rule_of(rules, values)
    cell = placed_x("close_rows", changed(rules, values))
    needs = {row.kind: needed_width(cell, row, rule) for row in (cell.rows[0], cell.rows[-1])}
    assert max(needs, key=needs.get) == widest
    assert cell.width - SITE < needs[widest] <= cell.width
    assert template.slice_width(min(needs.values()) / 1000) < cell.width


# A resistor row keeps its overhang plus the larger of half the EXTBlock space and the row margin.
# Each case has its loads' length chosen so that the two candidates pad to different widths.
@pytest.mark.parametrize("name, values, binding", [
    ("longer_loads", {}, "EXTB_b"),
    ("long_loads", {"Act_b": 0.5}, "row margin"),
])
def test_resistor_margin_takes_the_larger_space(rules, name, values, binding):
    rule = rule_of(rules, values)
    cell = placed_x(name, changed(rules, values))
    row = cell.rows[-1]
    overhang = max(rule("Rppd_b"), rule("Rppd_d"), rule("Sal_c"))
    halves = {"EXTB_b": rule("EXTB_b") // 2 + 5, "row margin": max(rule("Act_b"), rule("M1_b")) // 2 + 5}
    assert max(halves, key=halves.get) == binding
    widths = {key: template.slice_width((row.span() + 2 * (overhang + half)) / 1000) for key, half in halves.items()}
    assert nm(widths[binding]) == cell.width and len(set(widths.values())) == 2


def row_floors(cell, rule):
    """Slack of the resistor row over each thing under it, from the drawn shapes."""
    row, lower = cell.rows[-1], cell.rows[-2]
    contacts = [s for s in cell.shapes if s.layer == "Cont" and s.y0 >= row.y0 and s.y1 <= row.top]
    pad_bottom = min(c.y0 for c in contacts) - rule("CntB_h1")
    bus_top = cell.channels[-1][-1][1]
    gate_top = max(s.y1 for s in cell.shapes if s.layer == "GatPoly" and s.net and s.y0 < lower.top)
    salblock = min(s.y0 for s in cell.shapes if s.layer == "SalBlock")
    lowest = min(s.y0 for s in cell.shapes if s.layer in ("EXTBlock", "pSD", "SalBlock") and s.y0 >= lower.top
                 and s.x0 > 0)
    return {"bus": pad_bottom - bus_top - rule("M1_b"),
            "gate end cap": salblock - gate_top - rule("Sal_d"),
            "NWell band": lowest - NWELL_Y}


@pytest.mark.parametrize("values, binding", [
    ({}, "gate end cap"),
    ({"Sal_d": 0.1}, "bus"),
    ({"Rppd_b": 0.3}, "NWell band"),
])
def test_resistor_row_rests_on_its_highest_floor(rules, values, binding):
    rule = rule_of(rules, values)
    cell = case("loads", changed(rules, values)).build()
    slack = row_floors(cell, rule)
    assert min(slack, key=slack.get) == binding
    assert 0 <= slack[binding] < 5 and all(value >= 0 for value in slack.values())


def test_resistor_row_up_to_the_top_of_the_psd_band_fits(rules, kit):
    cell = case("wide_fit", rules).build()
    extblock = max(s.y1 for s in cell.shapes if s.layer == "EXTBlock")
    assert extblock == PSD_TOP
    assert cell.rows[-1].top + max(kit["Rppd_b"], kit["Rppd_d"], kit["Sal_c"]) == PSD_TOP


@pytest.mark.parametrize("values, binding", [({}, "pSD"), ({"M1_b": 0.21}, "rail")])
def test_resistor_row_overflow_is_taken_against_the_lower_limit(rules, values, binding):
    rule = rule_of(rules, values)
    cell = case("wide_past", changed(rules, values))
    with pytest.raises(LayoutError, match="um more than") as error:
        cell.build()
    last = cell.rows[-1]
    rail_bottom = nm(template.HEIGHT - template.RAIL_WIDTH / 2)
    overflow = {
        "rail": strap_ends(last, cell.grid)[1] + rule("M1_b") - rail_bottom,
        "pSD": last.top + max(rule("Rppd_b"), rule("Rppd_d"), rule("Sal_c")) - PSD_TOP,
    }
    assert max(overflow, key=overflow.get) == binding
    reported = float(re.search(r"need ([0-9.]+) um more", str(error.value)).group(1))
    assert round(reported * 1000) == overflow[binding] > 0


def test_resistor_layers_stay_inside_the_band(buf, bias):
    for cell in (buf, bias):
        layers = [s for s in cell.shapes if s.layer in ("EXTBlock", "SalBlock", "PolyRes", "HeatRes")
                  or (s.layer == "pSD" and s.x0 > 0)]
        assert len(layers) == 5 * len(cell.rows[-1].resistors)
        for shape in layers:
            assert NWELL_Y <= shape.y0 and shape.y1 <= PSD_TOP, (cell.name, shape)
            assert 0 < shape.x0 and shape.x1 < cell.width, (cell.name, shape)


# REFUSED ROWS AND GATES

@pytest.mark.parametrize("name, message", [
    ("rail_gate_vdd", "rail_gate_vdd: gate VDD sits on a rail"),
    ("rail_gate_vss", "rail_gate_vss: gate VSS sits on a rail"),
    ("bias_diffusion", "bias_diffusion: VBN is a diffusion net in row 0; only a resistor end reaches a bias track"),
    ("not_top", "not_top: the resistor row 1 must be the top row, in the NWell band"),
    ("vss_end", "vss_end: resistor end VSS in row 2 reaches no rail or row"),
    ("resistor_alone", "resistor_alone: resistor end Y in row 0 reaches no rail or row"),
    ("resistor_first", "resistor_first: a resistor row cannot be the first row"),
    ("mixed_row", "mixed_row: a row holds transistors or resistors, not both: XM1, XM2, XR1"),
    ("above_pmos", "above_pmos: a resistor row sits only above NMOS rows"),
    ("two_widths", "a resistor row holds resistors of one width: XR1, XR2"),
    ("tie_other_row", "tie_other_row: gate Y is a diffusion net of another row; "
                      "a gate tied to a drain is wired only within its own row"),
    ("tie_no_bus", "tie_no_bus: gate D is tied to a drain with no bus above its row"),
])
def test_what_the_row_drawer_cannot_draw_is_refused(rules, name, message):
    with pytest.raises(LayoutError, match=message):
        case(name, rules).build()


def test_tied_gate_takes_its_contact_under_its_own_drain(rules):
    cell = case("tie_off_bus", rules).build()
    row = cell.rows[1]
    assert row.diffusions[row.contacts["D"]] == "D"


def test_net_in_two_rows_that_do_not_meet_is_refused(rules):
    with pytest.raises(LayoutError, match="K"):
        case("skip_row", rules).build()


# TIE, CONTACT PAST THE ROW'S END AND SINGLE-ENDED PIN ON ubx_bias

def test_diode_gate_is_tied_to_its_own_drain_bus(bias, kit):
    grid = bias.grid
    diode_row = bias.rows[0]
    index = diode_row.contacts["IREF"]
    assert diode_row.diffusions[index] == "IREF" and diode_row.straps[index] == "up"
    x, y = gate_pad(diode_row, grid, "IREF")
    assert bias.ties == [("IREF", x)]

    ((bus_y0, bus_y1, track),) = [bus for bus in bias.channels[1] if any(n == "IREF" for _, _, n in bus[2])]
    ((start, end, _),) = [span for span in track if span[2] == "IREF"]
    margin = kit["V1_a"] // 2 + kit["V1_c1"]
    assert start + margin <= x <= end - margin
    resistor_row = bias.rows[-1]
    end_x = resistor_row.diffusion_x(None, resistor_row.diffusions.index("IREF"))
    assert start <= end_x - grid.strap // 2 and end_x + grid.strap // 2 <= end

    bus_y = (bus_y0 + bus_y1) // 2
    vias = [s for s in bias.shapes if s.layer == "Via1" and s.net == "IREF"]
    assert {((v.x0 + v.x1) // 2, (v.y0 + v.y1) // 2) for v in vias} >= {(x, y), (x, bus_y)}
    reach = kit["V1_a"] // 2 + kit["Vn_c1"]
    ties = [s for s in bias.shapes if s.layer == "Metal2" and s.net == "IREF"
            and s.x0 < x < s.x1 and s.y0 <= y - reach and s.y1 >= bus_y + reach]
    assert len(ties) == 1 and ties[0].x1 - ties[0].x0 >= kit["Mn_a"]


def past_the_end(cell, kit, side):
    grid = cell.grid
    row = cell.rows[0]
    index = row.contacts["VBN"]
    (activ,) = [s for s in cell.shapes if s.layer == "Activ" and s.y0 == row.y0]
    (contact,) = [s for s in cell.shapes if s.layer == "Cont" and s.net == "VBN" and s.y1 < row.y0]
    (pad,) = [s for s in cell.shapes if s.layer == "Metal1" and s.net == "VBN" and s.y1 < row.y0]
    bars = [s for s in cell.shapes if s.layer == "GatPoly" and s.net == "VBN" and s.y1 < row.y0]
    x, y = gate_pad(row, grid, "VBN")
    assert ((contact.x0 + contact.x1) // 2, (contact.y0 + contact.y1) // 2) == (x, y)
    if side == "left":
        assert index == -1 and row.lead > 0 and row.trail == 0
        assert contact.x1 < activ.x0 and pad.x0 >= kit["M1_b"] // 2
    else:
        assert index == len(row.diffusions) and row.trail > 0 and row.lead == 0
        assert contact.x0 > activ.x1 and pad.x1 <= cell.width - kit["M1_b"] // 2
    (bar,) = bars
    assert bar.x0 <= contact.x0 - kit["Cnt_d"] and contact.x1 + kit["Cnt_d"] <= bar.x1
    fingers = [s for s in cell.shapes if s.layer == "GatPoly" and s.net == "VBN" and s.y1 > row.y0]
    assert len(fingers) == row.gates.count("VBN")
    assert all(bar.x0 <= f.x0 and f.x1 <= bar.x1 and f.y0 <= bar.y1 for f in fingers)
    # the pad climbs to the VBN track on Metal2
    track = nm(template.bias_y("VBN"))
    stubs = [s for s in cell.shapes if s.layer == "Metal2" and s.net == "VBN" and s.x0 < x < s.x1
             and s.y0 < min(y, track) and s.y1 > max(y, track)]
    assert len(stubs) == 1


def test_capacitor_gate_contact_lies_past_the_left_end(bias, kit):
    assert [row.kind for row in bias.rows] == ["n", "r"]
    past_the_end(bias, kit, "left")


def test_capacitor_gate_contact_lies_past_the_right_end(rules, kit):
    past_the_end(case("bias_flipped", rules).build(), kit, "right")


@pytest.mark.parametrize("name", ["ubx_bias", "ubx_buf", "bias_flipped", "loads"])
def test_nets_keep_the_kit_spaces(rules, bias, buf, name):
    cell = {"ubx_bias": bias, "ubx_buf": buf}.get(name) or case(name, rules).build()
    assert too_close(cell, rules) == []


@pytest.mark.parametrize("name", ["two_gates", "edge_contact"])
def test_gate_bars_keep_the_poly_space_from_the_next_gate(rules, name):
    assert [f for f in too_close(case(name, rules).build(), rules) if f[0] == "GatPoly"] == []


def test_tie_keeps_clear_of_a_bias_stub(rules):
    cell = case("tie_under_stub", rules)
    # a refusal would do as well as a tie drawn clear of the stub
    try:
        cell.build()
    except LayoutError:
        return
    assert [f for f in too_close(cell, rules) if f[0] == "Metal2"] == []


def test_single_ended_pin_takes_one_track(bias, kit):
    assert set(bias.pins) == {"IREF", "VBN", "VDD", "VSS"}
    verticals = [s for s in bias.pins["IREF"] if s.y1 - s.y0 > s.x1 - s.x0]
    assert len(verticals) == 1
    pin = verticals[0]
    centre = (pin.x0 + pin.x1) // 2
    assert (centre - SITE // 2) % SITE == 0
    assert pin.x1 - pin.x0 == nm(template.PIN_WIDTH) and pin.y1 - pin.y0 == 2 * nm(template.PIN_HALF_LENGTH)
    # the pin takes its via at the diode's gate pad or on the IREF bus, whichever needs the shorter jog
    places = [(kind, start, end, y) for kind, start, end, y in bias._connection("IREF")]
    assert {kind for kind, *_ in places} == {"pad", "bus"}
    jogs = [s for s in bias.pins["IREF"] if s is not pin]
    assert len(jogs) == 1
    jog_y = (jogs[0].y0 + jogs[0].y1) // 2
    assert any(y == jog_y and jogs[0].x1 >= start and jogs[0].x0 <= end for _, start, end, y in places)
    assert pin.y0 < jog_y < pin.y1 and jogs[0].x0 <= centre <= jogs[0].x1


# NWELL AND pSD BAND IN EVERY SLICE

def band(cell):
    return ([(s.x0, s.y0, s.x1, s.y1) for s in cell.shapes if s.layer == "NWell"],
            [(s.x0, s.y0, s.x1, s.y1) for s in cell.shapes if s.layer == "pSD" and s.y0 == NWELL_Y])


@pytest.mark.parametrize("name", ["ubx_buf", "ubx_bias"])
def test_slice_with_no_pmos_row_has_the_nwell_and_psd_band(bias, buf, kit, name):
    cell = {"ubx_bias": bias, "ubx_buf": buf}[name]
    assert all(row.kind != "p" for row in cell.rows)
    height = nm(template.HEIGHT)
    tap = nm(template.TAP_WIDTH) // 2
    nwell, psd = band(cell)
    assert nwell == [(0, NWELL_Y, cell.width, height + tap + kit["NW_e"])]
    assert psd == [(0, NWELL_Y, cell.width, PSD_TOP)]

    # the ntap strip under VDD lies in the NWell, and the band's pSD keeps clear of it
    (ntap,) = [s for s in cell.shapes if s.layer == "Activ" and s.y0 == height - tap]
    assert ntap.x0 >= kit["NW_e"] and ntap.x1 <= cell.width - kit["NW_e"]
    assert ntap.y0 - NWELL_Y >= kit["NW_e"]
    assert ntap.y0 - PSD_TOP >= kit["pSD_d1"]


def test_band_is_the_same_beside_any_slice(bias, buf):
    # a slice with PMOS rows takes its band from the same frame, so every pair of slices abuts alike
    for cell in (bias, buf):
        bare = Finisher("bare", cell.width, cell.grid, [])
        bare.frame()
        assert band(cell) == band(bare)


# NETLIST: RESISTOR LINES

NETLIST = CASES / "netlist"


def test_straight_resistor_is_read():
    subckt = read_subckt(NETLIST / "good.spice")
    assert subckt.devices == [] and subckt.elements == subckt.resistors
    (resistor,) = subckt.resistors
    assert (resistor.name, resistor.ends, resistor.bulk, resistor.model) == ("XR1", ("Y", "VDD"), "VDD", "rppd")
    assert (resistor.w, resistor.l, resistor.kind) == (pytest.approx(0.5), pytest.approx(2.41), "r")


@pytest.mark.parametrize("name, message", [
    ("bent", "XR1 has b=1; only straight single resistors \\(b=0, m=1\\) are drawn"),
    ("parallel", "XR1 has m=2; only straight single resistors \\(b=0, m=1\\) are drawn"),
    ("other_parameter", "XR1 has ps=0; only straight single resistors \\(b=0, m=1\\) are drawn"),
    ("one_net", "XR1 has both ends on Y"),
    ("no_bulk", "XR1 needs two ends, a bulk net and the model"),
    ("extra_net", "XR1 needs two ends, a bulk net and the model"),
    ("no_w", "XR1 has no w"),
    ("no_l", "XR1 has no l"),
    ("garbled_l", "XR1 has l=long, not a SPICE number"),
    ("zero_w", "XR1 has w=0, not a positive size"),
    ("negative_l", "XR1 has l=-2.41u, not a positive size"),
])
def test_refused_resistor_form_fails_naming_file_and_item(name, message):
    path = NETLIST / f"{name}.spice"
    with pytest.raises(NetlistError, match=f"^{re.escape(str(path))}: {message}$"):
        read_subckt(path)


def test_kit_resistor_that_is_not_drawn_is_refused():
    with pytest.raises(NetlistError, match=re.escape(str(NETLIST / "other_resistor.spice")) + ": XR1 "):
        read_subckt(NETLIST / "other_resistor.spice")


def test_kit_resistor_that_is_not_drawn_is_named_in_the_refusal():
    with pytest.raises(NetlistError, match="rsil"):
        read_subckt(NETLIST / "other_resistor.spice")


# PIN DIRECTIONS AND USE

@pytest.mark.parametrize("cell, port, expected", [
    ("ubx_bias", "IREF", ("INPUT", "ANALOG")),     # the diode takes the reference current
    ("ubx_bias", "VBN", ("OUTPUT", "ANALOG")),
    ("ubx_bias", "VDD", ("INOUT", "POWER")),
    ("ubx_bias", "VSS", ("INOUT", "GROUND")),
    ("ubx_buf", "A", ("INPUT", "SIGNAL")),
    ("ubx_buf", "Y_N", ("OUTPUT", "SIGNAL")),
    ("ubx_buf", "VBN", ("INPUT", "ANALOG")),
])
def test_pin_direction_and_use(cell, port, expected):
    subckt = read_subckt(ROOT / "cells" / f"{cell}.spice")
    assert (direction(subckt, port), use(subckt, port, template.BIAS_TRACKS)) == expected


def test_diode_on_its_source_side_is_an_input():
    diode = Device("XM1", "VSS", "D", "D", "VSS", "sg13_lv_nmos", 2.0, 0.5, 1)
    subckt = Subckt("diode", ["D", "VDD", "VSS"], [diode])
    assert (direction(subckt, "D"), use(subckt, "D")) == ("INPUT", "ANALOG")


def test_port_touching_no_device_fails():
    subckt = Subckt("loose", ["Y", "Q", "VDD", "VSS"], [], [load("XR1", "Y", "VDD")])
    assert direction(subckt, "Y") == "OUTPUT"
    with pytest.raises(PinError, match="^loose: port Q touches no device$"):
        direction(subckt, "Q")


def test_cdl_of_ubx_bias_lists_its_resistor():
    text = cdl_text(["ubx_bias"], ROOT / "cells")
    assert "*.PININFO IREF:I VBN:O VDD:B VSS:B\n" in text
    assert "\nXR1 VBN IREF VDD rppd w=500.00n l=2410.00n\n" in text


# EXTRACTED rppd AGAINST THE SCHEMATIC

class ExtractionError(UbrixError):
    pass


def extracted_resistors(path, cell):
    """rppd instances of `cell` in an extracted netlist, as (name, ends, bulk, w nm, l nm)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ExtractionError(f"{path}: cannot read ({error.strerror})") from None
    inside, closed, found = False, False, []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif head == ".ends" and inside:
            inside, closed = False, True
        elif inside and "rppd" in (word.lower() for word in words):
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(nets) != 4 or nets[3].lower() != "rppd" or not head.startswith("x"):
                raise ExtractionError(f"{path}: cannot read '{line}' as an rppd with two ends and a bulk net")
            sizes = []
            for key in ("w", "l"):
                if key not in params:
                    raise ExtractionError(f"{path}: {words[0]} has no {key}")
                try:
                    sizes.append(round(parse_value(params[key]) * 1e9))
                except NetlistError:
                    raise ExtractionError(f"{path}: {words[0]} has {key}={params[key]}, not a SPICE number") from None
            found.append((words[0], frozenset(n.upper() for n in nets[:2]), nets[2].upper(), *sizes))
    if not closed:
        raise ExtractionError(f"{path}: no complete .subckt {cell}")
    return found


def compare_resistors(subckt, extracted):
    """Each schematic rppd against the extracted one across the same two nets: bulk, w and l."""
    left = list(extracted)
    faults = []
    for resistor in subckt.resistors:
        ends = frozenset(n.upper() for n in resistor.ends)
        matches = [item for item in left if item[1] == ends]
        if not matches:
            faults.append(f"{resistor.name} ({' '.join(resistor.ends)}) has no rppd in the extracted netlist")
            continue
        name, _, bulk, width, length = matches[0]
        left.remove(matches[0])
        if bulk != resistor.bulk.upper():
            faults.append(f"{resistor.name}: extracted {name} has its bulk on {bulk}, not {resistor.bulk}")
        if (width, length) != (nm(resistor.w), nm(resistor.l)):
            faults.append(f"{resistor.name}: extracted {name} is w={width} nm l={length} nm, "
                          f"not w={nm(resistor.w)} nm l={nm(resistor.l)} nm")
    faults.extend(f"extracted {item[0]} across {' '.join(sorted(item[1]))} is not in the schematic" for item in left)
    return faults


def signoff_extract(folder, cells, timeout=600):
    """`signoff extract` in `folder`, which holds cells/, signoff/ and build/gds/; the extracted paths."""
    tool = shutil.which("signoff")
    if tool is None:
        raise ExtractionError("signoff is not on PATH, so no netlist can be extracted")
    try:
        done = subprocess.run([tool, "extract", "signoff/ubrix.toml", *cells], cwd=folder,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"signoff extract ran past {timeout} s") from None
    if done.returncode != 0:
        raise ExtractionError(f"signoff extract exited {done.returncode}: {(done.stdout + done.stderr).strip()}")
    paths = {cell: Path(folder) / "build" / "extracted" / f"{cell}.spice" for cell in cells}
    for cell, path in paths.items():
        if not path.is_file():
            raise ExtractionError(f"signoff extract wrote no {path} for {cell}")
    return paths


EXTRACTED = CASES / "extracted"


def test_extracted_loads_match_the_schematic():
    subckt = read_subckt(CASES / "loads.spice")
    assert compare_resistors(subckt, extracted_resistors(EXTRACTED / "loads.spice", "loads")) == []


@pytest.mark.parametrize("name, fault", [
    ("bulk_vss", "XR2: extracted X5 has its bulk on VSS, not VDD"),
    ("wider", "XR2: extracted X5 is w=501 nm l=2410 nm, not w=500 nm l=2410 nm"),
    ("longer", "XR2: extracted X5 is w=500 nm l=2411 nm, not w=500 nm l=2410 nm"),
    ("missing", "XR2 (Y VDD) has no rppd in the extracted netlist"),
    ("extra", "extracted X14 across Y Y_N is not in the schematic"),
])
def test_extracted_resistor_that_differs_is_reported(name, fault):
    subckt = read_subckt(CASES / "loads.spice")
    assert compare_resistors(subckt, extracted_resistors(EXTRACTED / f"{name}.spice", "loads")) == [fault]


@pytest.mark.parametrize("name, message", [
    ("two_nets", "cannot read 'X5 VDD Y rppd l=2.41u w=0.5u'"),
    ("garbled_w", "X5 has w=wide, not a SPICE number"),
    ("no_l", "X5 has no l"),
    ("other_cell", "no complete .subckt loads"),
    ("no_ends", "no complete .subckt loads"),
    ("empty", "no complete .subckt loads"),
    ("absent", "cannot read"),
])
def test_unreadable_extracted_netlist_fails(name, message):
    with pytest.raises(ExtractionError, match=re.escape(message)):
        extracted_resistors(EXTRACTED / f"{name}.spice", "loads")


def test_extraction_without_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ExtractionError, match="signoff is not on PATH"):
        signoff_extract(tmp_path, ["ubx_buf"])


def test_extraction_of_an_unknown_cell_fails(tmp_path):
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    with pytest.raises(ExtractionError, match="signoff extract exited"):
        signoff_extract(tmp_path, ["nocell"])


def test_extracted_rppd_bulk_and_size_match_the_schematic(tmp_path):
    # The copy keeps the checkout's build/ untouched by this test.
    for folder in ("cells", "signoff"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    cells = ["ubx_buf", "ubx_bias"]
    done = subprocess.run([sys.executable, "-m", "ubrix.layout.cell", *cells], cwd=tmp_path,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    paths = signoff_extract(tmp_path, cells)
    for cell in cells:
        subckt = read_subckt(ROOT / "cells" / f"{cell}.spice", cell)
        extracted = extracted_resistors(paths[cell], cell)
        assert subckt.resistors and len(extracted) == len(subckt.resistors)
        assert compare_resistors(subckt, extracted) == [], cell
