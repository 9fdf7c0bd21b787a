"""Comparator margins above the quiet envelope."""

import math

import pytest

from oneqt import fit
from oneqt.measure import MeasureError


def test_known_margins():
    result = fit.margins(0.900, 0.960, 0.910)
    assert result["quiet_mv"] == pytest.approx(900.0)
    assert result["fire_margin_mv"] == pytest.approx(60.0)
    assert result["release_margin_mv"] == pytest.approx(10.0)
    assert result["hysteresis_mv"] == pytest.approx(50.0)


def test_swapped_levels_fail():
    with pytest.raises(MeasureError):
        fit.margins(0.900, 0.910, 0.960)


def test_release_below_quiet_is_negative():
    assert fit.margins(0.900, 0.960, 0.898)["release_margin_mv"] == pytest.approx(-2.0)


@pytest.mark.parametrize("levels", [(0.9, math.nan, 0.91), (None, 0.96, 0.91), (0.9, "0.96", 0.91)])
def test_garbled_levels_fail(levels):
    with pytest.raises(MeasureError):
        fit.margins(*levels)


def test_worst_in_both_orders():
    assert fit.worst_margin([12.0, 7.5]) == 7.5
    assert fit.worst_margin([7.5, 12.0]) == 7.5


@pytest.mark.parametrize("values", [[], [10.0, math.nan], [10.0, None]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(MeasureError):
        fit.worst_margin(values)
