"""Oscillator-frequency component at RFOUT, by a coherent DFT of the feedthrough deck's waveform."""

import os
import sys
from pathlib import Path

from .. import measure
from ..spice import SimulationError, table

SETTLE = 80e-9


def spur(path, supply):
    """Carrier and spur from RFOUT over whole carrier cycles after the oscillator has settled."""
    t, rfout = table(path, 1)
    edges = measure.crossings(t, rfout, supply / 2, "rise")
    edges = edges[edges >= SETTLE]
    if edges.size < 21:
        raise measure.MeasureError(f"RFOUT has {edges.size} rising edges after {SETTLE * 1e9:.0f} ns, too few")
    cycles = edges.size - 1
    carrier = cycles / (edges[-1] - edges[0])
    return carrier, measure.spur_dbc(t, rfout, carrier, 2 * carrier, edges[0], cycles)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        supply = float(os.environ["SIGNOFF_VDD"])
        carrier, level = spur(folder / "rfout.txt", supply)
    except (KeyError, SimulationError, measure.MeasureError) as error:
        print(f"feedthrough: {error}", file=sys.stderr)
        return 1
    print(f"carrier_mhz = {carrier / 1e6:.4f}")
    print(f"spur_dbc = {level:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
