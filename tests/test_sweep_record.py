"""Misses of a sweep record on a small values table."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "sweep_record.py"
spec = importlib.util.spec_from_file_location("sweep_record", SCRIPT)
sweep_record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep_record)

LIMITS = {"cycle": {"min": 0.45, "max": 0.65}, "missed": {"max": 0}, "share": {"stretch": True}}


def values(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},,schematic\n" for row, where, value in rows))
    return path


def test_misses_on_both_sides_and_stretch_ignored(tmp_path):
    path = values(tmp_path, [("cycle", "tt sample 1", 0.5), ("cycle", "tt sample 2", 0.44), ("cycle", "tt sample 3", 0.66),
                             ("missed", "tt sample 4", 1), ("missed", "tt sample 5", 0), ("share", "tt", 0.9)])
    found = [(entry["where"], reason) for entry, reason in sweep_record.misses(path, LIMITS)]
    assert found == [("tt sample 2", "below 0.45"), ("tt sample 3", "above 0.65"), ("tt sample 4", "above 0")]


def test_garbled_value_is_a_miss(tmp_path):
    path = values(tmp_path, [("cycle", "tt sample 1", "nothing")])
    assert [reason for _, reason in sweep_record.misses(path, LIMITS)] == ["no figure"]


def test_unknown_row_fails(tmp_path):
    with pytest.raises(SystemExit):
        sweep_record.misses(values(tmp_path, [("other", "tt", 1)]), LIMITS)


def test_rows_follow_includes():
    found = sweep_record.rows("sweeps/mismatch.toml")
    assert found["timer_cycle_mismatch"]["min"] == 0.45
    assert found["quench_fraction"]["max"] == 0.42
