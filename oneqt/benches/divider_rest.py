"""RFOUT at rest, from the divider_rest deck's waveform."""

import os
import sys
from pathlib import Path

import numpy as np

from .. import measure
from ..spice import SimulationError, table

BURSTS = 4
CARRIER_HZ = 403.5e6
STOP_SETTLE = 10e-9


def rest(path, supply):
    """Idle intervals in which RFOUT is not low, all intervals, the fewest full cycles of a burst and
    the runts at RFOUT from each EN_DIV rise to just after its fall."""
    t, rfout, enable = table(path, 2)
    faults, intervals = measure.idle_faults(t, rfout, enable, supply)
    rises = measure.crossings(t, enable, supply / 2, "rise")
    falls = measure.crossings(t, enable, supply / 2, "fall")
    if rises.size != BURSTS or falls.size != BURSTS or intervals != BURSTS + 1:
        raise measure.MeasureError(f"the record holds {rises.size} bursts and {intervals} rests, "
                                   f"not {BURSTS} and {BURSTS + 1}")
    cycles = [measure.full_swing_cycles(t, rfout, 0.1 * supply, 0.9 * supply, rise, fall)
              for rise, fall in zip(rises, falls)]
    runts = 0
    for rise, fall in zip(rises, falls):
        window = (t >= rise) & (t <= fall + STOP_SETTLE)
        runts += measure.runt_pulses(t[window], rfout[window], supply, CARRIER_HZ)
    return faults, intervals, int(np.min(cycles)), runts


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        supply = float(os.environ["SIGNOFF_VDD"])
        faults, intervals, cycles, runts = rest(folder / "rest.txt", supply)
    except (KeyError, SimulationError, measure.MeasureError) as error:
        print(f"divider_rest: {error}", file=sys.stderr)
        return 1
    print(f"rest_intervals = {intervals}")
    print(f"burst_cycles_min = {cycles}")
    print(f"rfout_idle_faults = {faults}")
    print(f"rfout_runts = {runts}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
