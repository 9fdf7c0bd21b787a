"""Carrier over supply and temperature after trim."""

import sys

from .. import measure
from ..spice import Setting, SimulationError
from ..trim import TrimError
from . import common


def main():
    setting = Setting()
    try:
        code, noise, trimmed = common.frequency_trim(setting)
        carriers = []
        for supply, temp in common.CROSSINGS:
            carrier = common.transient_carrier(setting, code, supply, temp, noise)
            carriers.append(carrier / 1e6)

        # Show how far the start current moves the carrier from where it is sent
        start = common.transient_carrier(setting, code, common.TRIM_SUPPLY, common.TRIM_TEMP, noise, sustain=False)
    except (SimulationError, TrimError, measure.MeasureError) as error:
        print(f"carrier: {error}", file=sys.stderr)
        return 1
    low, high = measure.span(carriers)
    print(f"trim_code = {code}")
    print(f"trimmed_mhz = {trimmed / 1e6:.4f}")
    print(f"carrier_min_mhz = {low:.4f}")
    print(f"carrier_max_mhz = {high:.4f}")
    print(f"carrier_start_mhz = {start / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
