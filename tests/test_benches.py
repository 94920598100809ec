import pytest

from benches.bias_fixture import linear_fit


def test_fit_through_two_corners_matches_hand_values():
    points = [(1.08, {"vbp_v": 0.0948}), (1.2, {"vbp_v": 0.2735})]
    slope, offset = linear_fit(points, "vbp_v")
    assert slope == pytest.approx((0.2735 - 0.0948) / 0.12)
    assert slope * 1.08 + offset == pytest.approx(0.0948)
    assert slope * 1.2 + offset == pytest.approx(0.2735)


def test_fit_does_not_depend_on_corner_order():
    points = [(1.2, {"v": 0.3}), (1.08, {"v": 0.1})]
    assert linear_fit(points, "v") == pytest.approx(linear_fit(points[::-1], "v"))


def test_fit_of_a_missing_figure_fails():
    with pytest.raises(KeyError):
        linear_fit([(1.08, {}), (1.2, {})], "vbn_v")


def test_fit_of_one_supply_fails():
    with pytest.raises(ZeroDivisionError):
        linear_fit([(1.2, {"v": 0.1}), (1.2, {"v": 0.2})], "v")
