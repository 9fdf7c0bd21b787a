#!/usr/bin/env python3
"""Plot a chain run: sBB, tank, DET, TQ and RFOUT."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from oneqt.spice import table  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of the chain bench (holds chain.txt)")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("--title", default="Chain at tt, extracted core")
    arguments = parser.parse_args()

    print(f"plot: reading {arguments.run / 'chain.txt'}", flush=True)
    t, sbb, rfout, det, tq, _, _, _, _, tank = table(arguments.run / "chain.txt", 9)
    microseconds = t * 1e6

    # Draw one trace a row
    traces = [("sBB (V)", sbb), ("tank, P - N (V)", tank), ("DET (V)", det), ("TQ (V)", tq), ("RFOUT (V)", rfout)]
    figure, axes = plt.subplots(len(traces), 1, sharex=True, figsize=(10, 7))
    for axis, (label, values) in zip(axes, traces):
        axis.plot(microseconds, values, linewidth=0.6)
        axis.set_ylabel(label, fontsize=8)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title(arguments.title)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90)
    print(f"plot: wrote {arguments.output}", flush=True)


if __name__ == "__main__":
    main()
