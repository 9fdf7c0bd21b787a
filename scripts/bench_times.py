#!/usr/bin/env python3
"""Run minutes of each bench in a signoff report folder."""

import argparse
import sys
from pathlib import Path


def run_seconds(folder):
    """Seconds from the first to the last file written in one run folder."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        raise SystemExit(f"bench_times: {folder} holds fewer than two files")
    return max(times) - min(times)


def bench_minutes(spec):
    """Runs and summed run minutes of every bench under a report's spec folder."""
    spec = Path(spec)
    benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    if not benches:
        raise SystemExit(f"bench_times: {spec} holds no bench folders")
    found = {}
    for bench in benches:
        runs = [path for path in bench.iterdir() if path.is_dir()]
        if not runs:
            raise SystemExit(f"bench_times: {bench} holds no runs")
        found[bench.name] = (len(runs), sum(run_seconds(run) for run in runs) / 60)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, nargs="+", help="spec folders, such as build/signoff/oneqt/spec")
    arguments = parser.parse_args()
    total = 0.0
    print("| Bench | Runs | Run minutes |")
    print("|---|---|---|")
    for spec in arguments.spec:
        for bench, (runs, minutes) in bench_minutes(spec).items():
            total += minutes
            print(f"| {spec.parent.name}: {bench} | {runs} | {minutes:.1f} |")
    print(f"| all | | {total:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
