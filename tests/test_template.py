import json
import os
from pathlib import Path

import pytest

from ubrix import template
from ubrix.layout.cell import build_cell

REPO = Path(__file__).resolve().parents[1]
KIT_TABLE = (Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
             / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")

# wells and implants run past the slice edges into the abutting slice
PAST_THE_EDGE = ("NWell", "pSD")


@pytest.fixture(scope="module")
def kit():
    return json.loads(KIT_TABLE.read_text())["drc_rules"]


@pytest.fixture(scope="module")
def buf():
    return build_cell("ubx_buf", root=REPO)


def nm(length_um):
    return round(length_um * 1000)


def test_padded_width_is_whole_sites():
    assert template.check_width(template.slice_width(5.0)) == template.sites_for(5.0)
    assert template.slice_width(5.0) / template.SITE == pytest.approx(round(template.slice_width(5.0) / template.SITE))


def test_width_on_a_site_boundary_is_kept():
    assert template.sites_for(10 * template.SITE) == 10
    assert template.check_width(10 * template.SITE) == 10


def test_width_just_past_a_site_boundary_is_padded_or_refused():
    width = 10 * template.SITE + 0.005
    assert template.sites_for(width) == 11
    with pytest.raises(ValueError, match="whole number"):
        template.check_width(width)


def test_width_not_positive_is_refused():
    with pytest.raises(ValueError):
        template.sites_for(0)


def test_fixed_bands_do_not_overlap():
    bands = template.occupied_bands()
    by_layer = {}
    for name, (layer, low, high) in bands.items():
        by_layer.setdefault(layer, []).append((low, high, name))
    for items in by_layer.values():
        items.sort()
        for (low_a, high_a, a), (low_b, high_b, b) in zip(items, items[1:]):
            assert high_a < low_b, f"{a} overlaps {b}"
    # bias tracks stay clear of the rails on every layer
    rails = [(low, high) for name, (_, low, high) in bands.items() if name.startswith("rail")]
    for name, (_, low, high) in bands.items():
        if name.startswith("bias"):
            assert all(high < r_low or low > r_high for r_low, r_high in rails)


def test_bias_tracks_are_distinct_tracks_inside_the_slice():
    tracks = list(template.BIAS_TRACKS.values())
    assert len(set(tracks)) == len(tracks)
    assert all(0 < track < template.TRACKS for track in tracks)


def test_track_outside_slice_is_refused():
    with pytest.raises(ValueError):
        template.track_y(template.TRACKS + 1)


def test_pin_tracks_sit_on_site_centres_off_the_slice_edges():
    for index in range(4):
        x = template.pin_track_x(index)
        assert x % template.SITE == pytest.approx(template.SITE / 2)
        assert x - template.PIN_WIDTH / 2 > 0


# TEMPLATE AGAINST THE KIT'S RULE TABLE

def test_wires_are_at_least_the_kit_widths(kit):
    assert nm(template.RAIL_WIDTH) >= nm(kit["M1_a"])
    # the table's Mn_a is the width rule of Metal2 to Metal5 (M2.a, M3.a in beol/5_17_metaln.drc)
    assert nm(template.BIAS_WIDTH) >= nm(kit["Mn_a"])
    assert nm(template.PIN_WIDTH) >= nm(kit["Mn_a"])


def test_template_lengths_are_on_the_kit_grid(kit):
    grid = nm(kit["grid"])
    lengths = {
        "TRACK": template.TRACK,
        "SITE": template.SITE,
        "GATE_PITCH": template.GATE_PITCH,
        "HEIGHT": template.HEIGHT,
        "NWELL_Y": template.NWELL_Y,
        "PSD_TOP": template.PSD_TOP,
        "PSD_TAP": template.PSD_TAP,
        "PIN_HALF_LENGTH": template.PIN_HALF_LENGTH,
        # centred shapes put their half-widths on the grid too
        "RAIL_WIDTH / 2": template.RAIL_WIDTH / 2,
        "BIAS_WIDTH / 2": template.BIAS_WIDTH / 2,
        "PIN_WIDTH / 2": template.PIN_WIDTH / 2,
        "TAP_WIDTH / 2": template.TAP_WIDTH / 2,
    }
    lengths.update({f"track {index}": template.track_y(index) for index in range(template.TRACKS + 1)})
    lengths.update({f"pin track {index}": template.pin_track_x(index) for index in range(40)})
    for name, length in lengths.items():
        assert length * 1000 == pytest.approx(nm(length), abs=1e-6), f"{name} = {length} um is not whole nm"
        assert nm(length) % grid == 0, f"{name} = {length} um is off the {kit['grid']} um grid"


def test_gate_pitch_is_the_kit_contacted_pitch(kit):
    contacted = nm(kit["Gat_a"]) + nm(kit["Cnt_a"]) + 2 * nm(kit["Cnt_f"])
    assert nm(template.GATE_PITCH) == contacted


def test_wells_and_implants_keep_the_tap_rules(kit):
    ntap_bottom = nm(template.HEIGHT - template.TAP_WIDTH / 2)
    assert nm(template.NWELL_Y) <= ntap_bottom - nm(kit["NW_e"])
    assert nm(template.NWELL_Y) < nm(template.PSD_TOP) <= ntap_bottom - nm(kit["pSD_d1"])
    assert nm(template.PSD_TAP) >= nm(template.TAP_WIDTH / 2) + nm(kit["pSD_c1"])


# TEMPLATE AGAINST THE DRAWN BUFFER

def test_buffer_rows_keep_clear_of_the_nwell_edge(buf, kit):
    nwell = nm(template.NWELL_Y)
    nmos = [row for row in buf.rows if row.kind == "n"]
    loads = [row for row in buf.rows if row.kind == "r"]
    assert nmos and loads
    for row in nmos:
        assert row.top <= nwell - max(nm(kit["NW_d"]), nm(kit["pSD_j"]))

    # every layer of the rppd loads lies inside the NWell and pSD band
    band = [s for s in buf.shapes if s.layer in ("GatPoly", "SalBlock", "EXTBlock", "pSD")
            and s.y1 > loads[0].y0 and (s.x0, s.x1) != (0, buf.width)]
    assert {s.layer for s in band} == {"GatPoly", "SalBlock", "EXTBlock", "pSD"}
    for shape in band:
        assert nwell <= shape.y0 and shape.y1 <= nm(template.PSD_TOP), shape


def test_buffer_shapes_stay_inside_the_slice(buf):
    rail = nm(template.RAIL_WIDTH / 2)
    height = nm(template.HEIGHT)
    for shape in buf.shapes:
        assert 0 <= shape.x0 and shape.x1 <= buf.width, shape
        if shape.layer not in PAST_THE_EDGE:
            assert -rail <= shape.y0 and shape.y1 <= height + rail, shape
    boundary = [shape for shape in buf.shapes if shape.layer == "prBoundary"]
    assert [(s.x0, s.y0, s.x1, s.y1) for s in boundary] == [(0, 0, buf.width, height)]
