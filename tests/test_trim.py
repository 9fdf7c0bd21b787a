"""Trim searches on tables with known answers."""

import numpy as np
import pytest

from oneqt import trim
from oneqt.trim import TrimError

TARGET = 403.5e6


def carrier(code, start=420e6, slope=2.1e-4):
    return start / np.sqrt(1 + slope * code)


def full_table():
    return [(code, carrier(code)) for code in range(1024)]


def known_best():
    table = full_table()
    return min(table, key=lambda row: abs(row[1] - TARGET))[0]


def test_known_best_code_in_ascending_order():
    assert trim.best_code(full_table(), TARGET) == known_best()


def test_known_best_code_in_descending_order():
    assert trim.best_code(full_table()[::-1], TARGET) == known_best()


def test_known_best_code_with_rising_frequency():
    table = [(code, 380e6 + 30e3 * code) for code in range(1024)]
    assert trim.best_code(table, TARGET) == 783
    assert trim.best_code(table[::-1], TARGET) == 783


@pytest.mark.parametrize("table", [None, [], [(10, 403e6)]])
def test_missing_table_fails(table):
    with pytest.raises(TrimError):
        trim.best_code(table, TARGET)


def test_non_monotonic_table_fails():
    table = full_table()
    table[400], table[401] = (400, table[401][1]), (401, table[400][1])
    with pytest.raises(TrimError):
        trim.best_code(table, TARGET)
    with pytest.raises(TrimError):
        trim.best_code(table[::-1], TARGET)


@pytest.mark.parametrize("table", [
    [(1, 404e6), (1, 403e6)],
    [(1, 404e6), (2, float("nan"))],
    [(1, 404e6), (2, -403e6)],
    [(1, 404e6), (1024, 403e6)],
    [(1, 404e6), ("2", 403e6)],
    [(1, 404e6), (2,)],
])
def test_garbled_table_fails(table):
    with pytest.raises(TrimError):
        trim.best_code(table, TARGET)


def test_target_outside_table_fails():
    with pytest.raises(TrimError):
        trim.best_code([(0, 400e6), (1023, 390e6)], TARGET)


def test_search_finds_known_code_within_limit():
    code, table = trim.search_frequency(carrier, TARGET, limit=12)
    assert code == known_best()
    assert len(table) <= 12


def test_search_with_rising_frequency():
    code, _ = trim.search_frequency(lambda code: 380e6 + 30e3 * code, TARGET)
    assert code == 783


def test_search_out_of_range_fails():
    with pytest.raises(TrimError):
        trim.search_frequency(lambda code: carrier(code, start=450e6), TARGET)


def test_estimate_from_coarse_table():
    coarse = [(code, carrier(code)) for code in range(0, 1024, 128)] + [(1023, carrier(1023))]
    assert abs(trim.estimate_code(coarse, TARGET) - known_best()) <= 2
    assert abs(trim.estimate_code(coarse[::-1], TARGET) - known_best()) <= 2


@pytest.mark.parametrize("quiet_from", [0, 1, 13, 30, 31])
def test_lowest_quiet_code(quiet_from):
    assert trim.lowest_quiet_code(lambda code: code < quiet_from) == quiet_from


def test_reference_search_fails_when_every_code_fires():
    with pytest.raises(TrimError):
        trim.lowest_quiet_code(lambda code: True)
