"""Missed and false detections of one mismatch sample, trimmed and untrimmed."""

import sys

from .. import measure
from ..spice import Setting, SimulationError
from ..trim import TrimError
from . import common

FREQUENCY_CODE = 340
EDGE = 50e-9
QUENCH_AT = 250e-9
RELEASE_LIMIT = 350e-9
DIAGONAL = [(1.7, 20.0), (1.9, 50.0)]


def missed(setting, rtrim, supply, temp, latencies):
    """A start counts only if DET rises above half the detect amplitude and falls before the next bit boundary."""
    latency, amplitude, fall = common.start(setting, FREQUENCY_CODE, rtrim, supply, temp, EDGE,
                                            quench_at=QUENCH_AT, stop=QUENCH_AT + RELEASE_LIMIT)
    if latency is None:
        reason = "DET never rose"
    elif amplitude < common.DETECT_AMPLITUDE / 2:
        reason = f"DET rose at {amplitude * 1e3:.0f} mV per side"
    elif fall is None or fall > QUENCH_AT + RELEASE_LIMIT:
        reason = f"DET did not fall within {RELEASE_LIMIT * 1e9:.0f} ns of the quench"
    else:
        print(f"detect: code {rtrim} at {supply:g} V {temp:g} C detects in {latency * 1e9:.1f} ns "
              f"at {amplitude * 1e3:.0f} mV per side, DET falls at {fall * 1e9:.0f} ns", flush=True)
        latencies.append(latency)
        return False
    print(f"detect: code {rtrim} at {supply:g} V {temp:g} C misses: {reason}", flush=True)
    return True


def main():
    setting = Setting()
    try:
        rtrim = common.reference_trim(setting, FREQUENCY_CODE)
        counts, latencies = {}, []
        for label, code, starts in (("trimmed", rtrim, common.CROSSINGS), ("untrimmed", common.NOMINAL_REFERENCE, DIAGONAL)):
            false_fires = sum(common.quiet_fires(setting, FREQUENCY_CODE, code, 0, supply, temp, probe=True)
                              for supply, temp in common.CROSSINGS)
            misses = sum(missed(setting, code, supply, temp, latencies if label == "trimmed" else []) for supply, temp in starts)
            counts[label] = (misses, false_fires)
    except (SimulationError, TrimError, measure.MeasureError) as error:
        print(f"detect: {error}", file=sys.stderr)
        return 1
    print(f"ref_code = {rtrim}")
    if latencies:
        print(f"latency_mean_ns = {1e9 * sum(latencies) / len(latencies):.2f}")
    print(f"missed = {counts['trimmed'][0]}")
    print(f"false_fires = {counts['trimmed'][1]}")
    print(f"missed_untrimmed = {int(counts['untrimmed'][0] > 0)}")
    print(f"false_untrimmed = {int(counts['untrimmed'][1] > 0)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
