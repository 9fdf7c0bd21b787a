"""Detection latency after reference trim."""

import sys

from .. import measure
from ..spice import Setting, SimulationError
from ..trim import TrimError
from . import common

EDGE = 50e-9

# The controller enters SAMPLE two to three clocks after DET, and the earliest step leaves the least amplitude
SAMPLE_AFTER_DET = 62.5e-9


def main():
    setting = Setting()
    try:
        ftrim = common.ac_trim(setting)
        rtrim = common.reference_trim(setting, ftrim)
        if common.quiet_fires(setting, ftrim, rtrim, 0, setting.vdd, setting.temp, probe=True):
            print("latency: DET rose on the quiet tank or the 40 ns sBB pulse, so no latency is given", file=sys.stderr)
            return 1
        latency, amplitude, _ = common.start(setting, ftrim, rtrim, setting.vdd, setting.temp, EDGE)
        if latency is not None:
            releases, quench = common.held_until_quench(setting, ftrim, rtrim, setting.vdd, setting.temp, EDGE,
                                                        latency + SAMPLE_AFTER_DET)
    except (SimulationError, TrimError, measure.MeasureError) as error:
        print(f"latency: {error}", file=sys.stderr)
        return 1
    if latency is None:
        print("latency: DET never rose after the sBB edge", file=sys.stderr)
        return 1
    if amplitude < common.DETECT_AMPLITUDE / 2:
        print(f"latency: DET rose at {amplitude * 1e3:.0f} mV per side, below half the detect amplitude", file=sys.stderr)
        return 1
    print(f"frequency_code = {ftrim}")
    print(f"reference_code = {rtrim}")
    print(f"amplitude_at_detect_mv = {amplitude * 1e3:.1f}")
    print(f"latency_ns = {latency * 1e9:.2f}")
    print(f"sustained_det_releases = {releases}")
    print(f"sustained_quench_ns = {quench * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
