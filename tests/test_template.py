import pytest

from ubrix import template


def test_slice_is_whole_tracks_and_sites():
    assert template.HEIGHT == pytest.approx(template.TRACKS * template.TRACK)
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


def test_nwell_band_sits_on_a_track():
    assert template.NWELL_Y / template.TRACK == pytest.approx(round(template.NWELL_Y / template.TRACK))
    assert template.NWELL_Y < template.PSD_TOP < template.HEIGHT


def test_pin_tracks_sit_on_site_centres_off_the_slice_edges():
    for index in range(4):
        x = template.pin_track_x(index)
        assert x % template.SITE == pytest.approx(template.SITE / 2)
        assert x - template.PIN_WIDTH / 2 > 0
