from pathlib import Path

import pytest

from ubrix.layout.cell import CellLayout, read_plan
from ubrix.layout.finisher import Finisher
from ubrix.layout.rows import LayoutError

CASES = Path(__file__).parent / "cases" / "growth"


def build(name, rules):
    return CellLayout(name, CASES / f"{name}.spice", read_plan(CASES / f"{name}.toml"), rules).build()


def xs(cell, level, net):
    row = cell.rows[level]
    return [cell._x(row, index) for index, other in enumerate(row.diffusions) if other == net]


# INNER VDD DIFFUSIONS

def test_shunt_drain_reaches_vdd_through_a_bus_under_the_loads(rules):
    cell = build("shunted", rules)
    vdd = [(start, end) for _, _, track in cell.channels[2] for start, end, net in track if net == "VDD"]
    assert len(vdd) == 1
    start, end = vdd[0]
    assert all(start < x < end for x in xs(cell, 1, "VDD") + xs(cell, 2, "VDD"))
    # each VDD head also runs up to the rail
    rail = {(s.x0 + s.x1) // 2 for s in cell.shapes if s.layer == "Metal1" and s.net == "VDD" and s.y1 == cell.height}
    assert set(xs(cell, 2, "VDD")) <= rail


def test_inner_vdd_with_no_vdd_end_above_is_refused(rules):
    with pytest.raises(LayoutError, match="VDD diffusion in row 1, which does not touch the VDD rail"):
        build("no_vdd_end", rules)


# PINS

def test_a_pad_between_a_pair_lifts_a_jog_on_a_riser(rules):
    cell = build("shunted", rules)
    # S sits between A and A_N, so one of the three jogs cannot run level with its via
    assert max(len(cell.pins[port]) for port in ("A", "A_N", "S")) == 3
    metal2 = [s for s in cell.shapes if s.layer == "Metal2"]
    for index, shape in enumerate(metal2):
        for other in metal2[index + 1:]:
            gap = shape.gap(other)
            assert gap < 0 or gap >= cell.grid.m2_space, (shape, other)


def test_riser_rises_lead_with_none():
    assert Finisher.RISES[0] == (0, 0)
    assert all(abs(a) <= 840 and abs(b) <= 840 for a, b in Finisher.RISES)


# RESISTOR ROW ALONG ITS BAND

def test_resistor_row_slides_off_centre_where_the_centre_clashes(rules):
    cell = build("lv_pair", rules)
    row = cell.rows[-1]
    centre = ((cell.width - row.span(cell.resistor_grid)) // 2) // 5 * 5
    low, high = cell.resistor_range
    assert row.x0 != centre and low <= row.x0 <= high
    assert cell._best_order(len(cell.rows) - 1, [t for _, _, t in cell.channels[-1]])[0][0] == 0


def test_resistor_row_keeps_the_centre_where_it_serves(rules):
    cell = build("shunted", rules)
    row = cell.rows[-1]
    assert row.x0 == ((cell.width - row.span(cell.resistor_grid)) // 2) // 5 * 5


# STRIPS IN ONE ROW

def lat_lv(rules, rows=None):
    root = Path(__file__).resolve().parents[1] / "cells"
    plan = read_plan(root / "ubx_lat_lv.toml")
    if rows:
        plan = dict(plan, rows=rows)
    return CellLayout("ubx_lat_lv", root / "ubx_lat_lv.spice", plan, rules).build()


def test_strips_of_a_row_keep_the_activ_space_and_hold_their_gate_pads(rules):
    cell = lat_lv(rules)
    row = cell.rows[1]
    assert row.groups() == [(0, 2), (3, 19), (20, 36), (37, 45)]
    activ = sorted((s for s in cell.shapes if s.layer == "Activ" and row.y0 <= s.y0 < row.top), key=lambda s: s.x0)
    assert len(activ) == 4
    for left, right in zip(activ, activ[1:]):
        assert right.x0 - left.x1 >= cell.grid.activ_space
    # Q's hold device opens its strip, so its contact sits in the break before it, clear of both straps
    index = row.contacts["Q"]
    assert index == 36.5
    x = row.diffusion_x(cell.grid, index)
    for neighbour in (36, 37):
        assert abs(x - row.diffusion_x(cell.grid, neighbour)) >= cell.grid.pad // 2 + cell.grid.m1_space + cell.grid.strap // 2


@pytest.mark.parametrize("rows", [
    [["XTS", "XTH"], ["|", "XS1", "XS2", "XSS", "XSH", "XH1", "XH2"], ["XR1", "XR2"]],
    [["XTS", "XTH"], ["XS1", "XS2", "|", "|", "XSS", "XSH", "XH1", "XH2"], ["XR1", "XR2"]],
    [["XTS", "XTH"], ["XS1", "XS2", "XSS", "XSH", "XH1", "XH2", "|"], ["XR1", "XR2"]],
])
def test_a_break_that_stands_between_no_two_devices_is_refused(rules, rows):
    with pytest.raises(LayoutError, match="a strip break must stand between two devices"):
        lat_lv(rules, rows)


def test_devices_that_share_no_diffusion_still_need_a_break(rules):
    rows = [["XTS", "XTH"], ["XS1", "XS2", "XSS", "XSH", "XH1", "XH2"], ["XR1", "XR2"]]
    with pytest.raises(LayoutError, match="shares no diffusion"):
        lat_lv(rules, rows)
