"""Fits of the model's parameters."""

import math

import numpy as np
import pytest

from oneqt import fit
from oneqt.benches import model
from oneqt.measure import MeasureError
from oneqt.spice import SimulationError

TANK_HZ = 807e6


def synthetic_start(rate, steady, floor=1e-3, edge=50e-9, delay=20e-9, stop=400e-9):
    """Differential tank voltage whose per-side amplitude follows the growth law from edge + delay."""
    t = np.arange(0, stop, 25e-12)
    amplitude = np.where(t < edge + delay, floor, fit.growth_law(t - edge - delay, floor, steady, rate))
    return t, 2 * amplitude * np.sin(2 * np.pi * TANK_HZ * t)


@pytest.mark.parametrize("rate, steady", [(150e6, 0.24), (75e6, 0.24), (150e6, 0.12)])
def test_growth_returns_rate_start_and_amplitude(rate, steady):
    t, tank = synthetic_start(rate, steady)
    middles, swing = fit.envelope(t, tank, 1 / TANK_HZ)
    amplitude = swing / 2
    floor = fit.settled(middles, amplitude, 30e-9, 50e-9)
    found_steady = fit.settled(middles, amplitude, 350e-9, 390e-9)
    found_rate, start = fit.growth(middles, amplitude, floor, found_steady, 50e-9)
    assert floor == pytest.approx(1e-3, rel=0.02)
    assert found_steady == pytest.approx(steady, rel=0.02)
    assert found_rate == pytest.approx(rate, rel=0.03)
    assert start == pytest.approx(20e-9, abs=1.5e-9)


def test_growth_time_of_the_law():
    # Far below the steady amplitude the law is a plain exponential
    assert fit.growth_time(1e-3 * math.e, 1e-3, 1e3, 100e6) == pytest.approx(10e-9, rel=1e-3)
    # Halfway up, the limiting adds ln 2 over the rate to the exponential's time
    assert fit.growth_time(0.12, 1e-6, 0.24, 100e6) == pytest.approx((math.log(0.12e6) + math.log(2)) / 100e6, rel=1e-3)


def test_flat_envelope_has_no_growth():
    t = np.arange(0, 200e-9, 25e-12)
    tank = 2e-3 * np.sin(2 * np.pi * TANK_HZ * t)
    middles, swing = fit.envelope(t, tank, 1 / TANK_HZ)
    with pytest.raises(MeasureError):
        fit.growth(middles, swing / 2, 1e-3, 0.3, 50e-9)


def test_decay_rate_and_delay():
    t = np.arange(0, 200e-9, 0.5e-9)
    quench, delay, rate = 100e-9, 4e-9, 280e6
    amplitude = np.where(t < quench + delay, 0.3, 0.3 * np.exp(-rate * (t - quench - delay)))
    found_rate, found_delay = fit.decay(t, amplitude, 0.3, quench)
    assert found_rate == pytest.approx(rate, rel=0.01)
    assert found_delay == pytest.approx(delay, abs=0.2e-9)


def test_detector_law_recovers_gain_and_knee():
    amplitudes = np.array([0.33, 0.03, 0.06, 0.1, 0.15, 0.22])
    rises = fit.detector_law(amplitudes, 4.1, 0.24)
    gain, knee, worst = fit.detector(amplitudes, rises)
    assert gain == pytest.approx(4.1, rel=0.01)
    assert knee == pytest.approx(0.24, rel=0.01)
    assert worst < 1e-4


def test_detector_law_shape():
    # Square law well below the knee, about linear well above it
    assert fit.detector_law(0.02, 4.0, 1.0) / fit.detector_law(0.01, 4.0, 1.0) == pytest.approx(4, rel=0.02)
    assert fit.detector_law(2.0, 4.0, 0.01) / fit.detector_law(1.0, 4.0, 0.01) == pytest.approx(2, rel=0.02)


@pytest.mark.parametrize("bad", [[0.1, 0.2], [0.1, float("nan"), 0.3], [-0.1, 0.2, 0.3]])
def test_detector_rejects_bad_points(bad):
    with pytest.raises(MeasureError):
        fit.detector(bad, [0.01] * len(bad))


def test_time_constant_of_rise_and_fall():
    t = np.arange(0, 100e-9, 0.1e-9)
    rising = np.where(t < 20e-9, 1.0, 1.0 + 0.5 * (1 - np.exp(-(t - 20e-9) / 6e-9)))
    assert fit.time_constant(t, rising, 20e-9, 1.5) == pytest.approx(6e-9, rel=0.02)
    falling = np.where(t < 20e-9, 1.5, 1.0 + 0.5 * np.exp(-(t - 20e-9) / 3e-9))
    assert fit.time_constant(t, falling, 20e-9, 1.0) == pytest.approx(3e-9, rel=0.03)


def test_time_constant_needs_a_change():
    t = np.arange(0, 100e-9, 0.1e-9)
    with pytest.raises(MeasureError):
        fit.time_constant(t, np.ones_like(t), 20e-9, 1.0)


def test_slope_of_charge_and_discharge():
    t = np.arange(0, 1e-6, 1e-9)
    ramp = np.clip(3.1e6 * (t - 100e-9), 0, 1.1)
    assert fit.slope(t, ramp, 0.2, 0.9) == pytest.approx(3.1e6, rel=0.01)
    assert fit.slope(t, 1.1 - ramp, 0.2, 0.9) == pytest.approx(-3.1e6, rel=0.01)


def test_thermal_amplitude_of_the_tank():
    # 3.536 pF per side at 807 MHz with 11 nH, so 34.2 uV at 300 K
    assert fit.thermal_amplitude(300.0, 807e6, 11e-9) == pytest.approx(34.2e-6, rel=0.01)
    with pytest.raises(MeasureError):
        fit.thermal_amplitude(300.0, 0.0, 11e-9)


def test_envelope_needs_three_periods():
    t = np.arange(0, 2e-9, 25e-12)
    with pytest.raises(MeasureError):
        fit.envelope(t, np.sin(2 * np.pi * TANK_HZ * t), 1 / TANK_HZ)


class Corner:
    corner, vdd, temp = "tt", 1.8, 35.0


def test_parameters_file_holds_every_value(tmp_path):
    path = tmp_path / "model.params"
    model.write_parameters(path, {"growth_per_us": 150.0, "timer_high_v": 1.08}, Corner())
    lines = path.read_text().splitlines()
    assert lines[0].startswith("#")
    assert lines[1:] == ["growth_per_us 150", "timer_high_v 1.08"]


def test_parameters_file_refuses_a_value_that_is_not_finite(tmp_path):
    with pytest.raises(MeasureError):
        model.write_parameters(tmp_path / "model.params", {"growth_per_us": math.nan}, Corner())


def test_failed_model_run_raises(tmp_path):
    with pytest.raises(SimulationError):
        model.run_model(tmp_path, tmp_path / "missing.vvp", "+mode=start")


def comparator_on_ramp(slope, level, delay, start=1.2):
    """A ramp from start at slope (V/s) and an output that switches delay after the ramp passes level."""
    t = np.arange(0, 2e-6, 0.1e-9)
    ramp = start + slope * t
    crossing = (level - start) / slope
    output = np.where(t >= crossing + delay, 1.8, 0.0) if slope > 0 else np.where(t >= crossing + delay, 0.0, 1.8)
    return t, ramp, output


def test_threshold_on_a_rising_ramp():
    t, ramp, output = comparator_on_ramp(0.2e6, 1.3, 20e-9)
    # The output rises 20 ns after the crossing, when the ramp is 4 mV higher
    assert fit.threshold(t, ramp, output, 0.9, "rise", 0.0, 0.2e6, 20e-9) == pytest.approx(1.3, abs=0.2e-3)


def test_threshold_on_a_falling_ramp():
    t, ramp, output = comparator_on_ramp(-0.5e6, 0.9, 30e-9)
    # The output falls 30 ns after the crossing, when the ramp is 15 mV lower
    assert fit.threshold(t, ramp, output, 0.9, "fall", 0.0, -0.5e6, 30e-9) == pytest.approx(0.9, abs=0.2e-3)


def test_threshold_needs_an_edge():
    t, ramp, output = comparator_on_ramp(0.2e6, 1.3, 20e-9)
    with pytest.raises(MeasureError):
        fit.threshold(t, ramp, output, 0.9, "fall", 0.0, 0.2e6, 20e-9)
