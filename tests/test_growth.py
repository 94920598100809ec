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
