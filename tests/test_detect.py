"""Judging a start of the detect bench on synthetic waveforms."""

import numpy as np
import pytest

from oneqt.benches import detect
from oneqt.measure import MeasureError

SUPPLY = 1.8
CARRIER = 807e6


def waveforms(det_rise=None, det_fall=None, amplitude=0.25, start=True, step=20e-12):
    """sBB rising at the bench's edge, a tank of the given amplitude per side from then on, and DET as asked."""
    t = np.arange(0, detect.EDGE + detect.QUENCH_AT + detect.RELEASE_LIMIT + 50e-9, step)
    sbb = SUPPLY * ((t > detect.EDGE) & (t < detect.EDGE + detect.QUENCH_AT)) if start else 0 * t
    tank = 2 * amplitude * np.sin(2 * np.pi * CARRIER * t) * (t > detect.EDGE)
    det = np.zeros_like(t)
    if det_rise is not None:
        det[(t > det_rise) & (t < (det_fall if det_fall is not None else np.inf))] = SUPPLY
    return t, sbb, det, tank


def test_good_start_gives_its_latency():
    quench = detect.EDGE + detect.QUENCH_AT
    fired, reason, latency = detect.judge(*waveforms(detect.EDGE + 80e-9, quench + 30e-9), SUPPLY)
    assert (fired, reason) == (False, None)
    assert latency == pytest.approx(80e-9, abs=0.1e-9)


def test_later_detection_gives_a_longer_latency():
    quench = detect.EDGE + detect.QUENCH_AT
    early = detect.judge(*waveforms(detect.EDGE + 60e-9, quench + 30e-9), SUPPLY)[2]
    late = detect.judge(*waveforms(detect.EDGE + 120e-9, quench + 30e-9), SUPPLY)[2]
    assert late - early == pytest.approx(60e-9, abs=0.1e-9)


def test_fire_on_the_quiet_tank_is_false_and_missed():
    fired, reason, latency = detect.judge(*waveforms(detect.EDGE - 100e-9), SUPPLY)
    assert fired and reason and latency is None


def test_quiet_run_without_start():
    assert detect.judge(*waveforms(start=False), SUPPLY, start=False) == (False, None, None)
    assert detect.judge(*waveforms(detect.EDGE - 50e-9, start=False), SUPPLY, start=False)[0]


def test_no_detection_is_missed():
    fired, reason, latency = detect.judge(*waveforms(), SUPPLY)
    assert not fired and "never" in reason and latency is None


def test_detection_below_half_the_detect_amplitude_is_missed():
    quench = detect.EDGE + detect.QUENCH_AT
    _, reason, _ = detect.judge(*waveforms(detect.EDGE + 80e-9, quench + 30e-9, amplitude=0.03), SUPPLY)
    assert reason and "mV per side" in reason
    assert detect.judge(*waveforms(detect.EDGE + 80e-9, quench + 30e-9, amplitude=0.06), SUPPLY)[1] is None


def test_det_that_stays_high_is_missed():
    _, reason, _ = detect.judge(*waveforms(detect.EDGE + 80e-9), SUPPLY)
    assert reason and "did not fall" in reason
    late = detect.EDGE + detect.QUENCH_AT + detect.RELEASE_LIMIT + 20e-9
    assert "did not fall" in detect.judge(*waveforms(detect.EDGE + 80e-9, late), SUPPLY)[1]


def test_garbled_waveforms_fail():
    t, sbb, det, tank = waveforms(detect.EDGE + 80e-9)
    with pytest.raises(MeasureError):
        detect.judge(t, sbb, det[:-5], tank, SUPPLY)
    with pytest.raises(MeasureError):
        detect.judge(t, sbb, det, tank * np.nan, SUPPLY)
