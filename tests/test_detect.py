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


QUIET = 0.95


def forced_envelope(release=0.012, delay=5e-9, step_delay=None, step=0.1e-9):
    """VENV as the release run forces it, and DET of a comparator that fires at 30 mV and releases at `release`."""
    t = np.arange(0, detect.RELEASE_STOP, step)
    times, levels = zip(*[(float(a), float(b)) for a, b in zip(*[iter(detect.release_ramp().split())] * 2)])
    venv = QUIET + np.interp(t, times, levels)
    step_delay = delay if step_delay is None else step_delay
    fire = t[np.argmax((venv - QUIET > 0.030) & (t < detect.RELEASE_DOWN[0]))] + delay
    slow = detect.RELEASE_DOWN[0] + (detect.RELEASE_TOP - release) / -detect.RELEASE_SLOPE + delay
    refire = detect.RELEASE_STEP[0] + delay
    det = SUPPLY * (((t > fire) & (t < slow)) | ((t > refire) & (t < detect.RELEASE_STEP[1] + step_delay)))
    return t, venv, det


@pytest.mark.parametrize("release", [0.012, 0.004, -0.003])
def test_release_margin_of_a_known_comparator(release):
    margin = detect.release_margin(*forced_envelope(release), SUPPLY, QUIET)
    assert margin == pytest.approx(release * 1e3, abs=0.1)


def test_release_margin_takes_the_fall_travel_off():
    # The slow fall travels 0.5 mV a ns, so a comparator 10 ns slower on it reads 5 mV lower
    quick = detect.release_margin(*forced_envelope(0.012, delay=5e-9), SUPPLY, QUIET)
    slow = detect.release_margin(*forced_envelope(0.012, delay=15e-9, step_delay=5e-9), SUPPLY, QUIET)
    assert quick - slow == pytest.approx(5.0, abs=0.1)


def test_release_margin_needs_det_to_fall_once():
    t, venv, det = forced_envelope()
    with pytest.raises(MeasureError):
        detect.release_margin(t, venv, SUPPLY - det, SUPPLY, QUIET)
    chatter = det.copy()
    chatter[(t > detect.RELEASE_DOWN[1] - 20e-9) & (t < detect.RELEASE_DOWN[1] - 10e-9)] = SUPPLY
    with pytest.raises(MeasureError):
        detect.release_margin(t, venv, chatter, SUPPLY, QUIET)
    stuck = det.copy()
    stuck[t > detect.RELEASE_STEP[0]] = SUPPLY
    with pytest.raises(MeasureError):
        detect.release_margin(t, venv, stuck, SUPPLY, QUIET)
    with pytest.raises(MeasureError):
        detect.release_margin(t, venv, 0 * det, SUPPLY, QUIET)


def test_release_margin_of_garbled_waveforms_fails():
    t, venv, det = forced_envelope()
    with pytest.raises(MeasureError):
        detect.release_margin(t, venv[:-3], det, SUPPLY, QUIET)
    with pytest.raises(MeasureError):
        detect.release_margin(t, venv * np.nan, det, SUPPLY, QUIET)
    with pytest.raises(MeasureError):
        detect.release_margin([], [], [], SUPPLY, QUIET)
    with pytest.raises(MeasureError):
        detect.release_margin(t, venv, det, SUPPLY, float("nan"))
