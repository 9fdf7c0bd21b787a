"""Run minutes of benches from file times."""

import importlib.util
import os
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "bench_times.py"
spec = importlib.util.spec_from_file_location("bench_times", SCRIPT)
bench_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_times)


def run_folder(root, bench, where, seconds):
    folder = root / "spec" / bench / where
    folder.mkdir(parents=True)
    for name, stamp in (("deck.sp", 1000.0), ("run.log", 1000.0 + seconds)):
        (folder / name).write_text("x")
        os.utime(folder / name, (stamp, stamp))


def test_known_minutes_summed_per_bench(tmp_path):
    run_folder(tmp_path, "chain", "tt", 600)
    run_folder(tmp_path, "chain", "ff_hot", 300)
    run_folder(tmp_path, "timer", "tt", 30)
    found = bench_times.bench_minutes(tmp_path / "spec")
    assert found == {"chain": (2, pytest.approx(15.0)), "timer": (1, pytest.approx(0.5))}


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench_times.bench_minutes(tmp_path / "spec")
    (tmp_path / "spec" / "chain" / "tt").mkdir(parents=True)
    with pytest.raises(SystemExit):
        bench_times.bench_minutes(tmp_path / "spec")
