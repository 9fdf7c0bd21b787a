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


# Sustain step


def sustain_envelope(start, sustain, rate, delay, step=100e-9, stop=300e-9):
    """Envelope at the start amplitude that follows the logistic law to the sustain amplitude from step + delay."""
    t = np.arange(0, stop, 0.25e-9)
    falling = fit.growth_law(np.clip(t - step - delay, 0, None), start, sustain, rate)
    return t, np.where(t < step + delay, start, falling)


@pytest.mark.parametrize("rate, delay", [(150e6, 8e-9), (75e6, 8e-9), (150e6, 3e-9)])
def test_sustain_delay_of_the_law(rate, delay):
    t, amplitude = sustain_envelope(0.3, 0.246, rate, delay)
    assert fit.sustain_delay(t, amplitude, 0.3, 0.246, 100e-9, rate) == pytest.approx(delay, abs=0.1e-9)


def test_sustain_delay_counts_the_law_time():
    # A plain step half way at 10 ns holds the law's 0.6 time constants from start to midpoint
    t = np.arange(0, 300e-9, 0.25e-9)
    amplitude = np.where(t < 110e-9, 0.3, 0.246)
    law = (math.log(0.273 / 0.3) - math.log((0.273 / 0.246 - 1) / (0.3 / 0.246 - 1))) / 100e6
    assert law == pytest.approx(5.99e-9, abs=0.01e-9)
    assert fit.sustain_delay(t, amplitude, 0.3, 0.246, 100e-9, 100e6) == pytest.approx(10e-9 - law, abs=0.3e-9)


def test_sustain_delay_refuses_a_rise_and_swapped_levels():
    t, amplitude = sustain_envelope(0.246, 0.3, 150e6, 8e-9)
    with pytest.raises(MeasureError):
        fit.sustain_delay(t, amplitude, 0.246, 0.3, 100e-9, 150e6)
    t, amplitude = sustain_envelope(0.3, 0.246, 150e6, 8e-9)
    with pytest.raises(MeasureError):
        fit.sustain_delay(t, amplitude, 0.246, 0.3, 100e-9, 150e6)
    with pytest.raises(MeasureError):
        fit.sustain_delay(t, amplitude, 0.3, 0.246, 100e-9, -150e6)


def test_sustain_delay_needs_a_fall():
    t = np.arange(0, 300e-9, 0.25e-9)
    with pytest.raises(MeasureError):
        fit.sustain_delay(t, np.full_like(t, 0.3), 0.3, 0.246, 100e-9, 150e6)
    with pytest.raises(MeasureError):
        fit.sustain_delay(t[:2], np.full(2, 0.3), 0.3, 0.246, 100e-9, 150e6)


def test_steady_level_and_its_settling():
    t = np.arange(0, 300e-9, 0.5e-9)
    assert fit.steady(t, np.where(t < 150e-9, 0.1, 0.25), 300e-9) == pytest.approx(0.25)
    with pytest.raises(MeasureError):
        fit.steady(t, 0.25 * (1 - np.exp(-t / 80e-9)), 300e-9)
    with pytest.raises(MeasureError):
        fit.steady(t, np.full_like(t, 0.25), 500e-9)


# Oscillator block run


def block_run(rate=150e6, steady=0.24, sustain=0.197, sustain_delay=8e-9, on_delay=20e-9, off_delay=4e-9,
              decay=280e6, floor=40e-6):
    """Differential tank voltage of the oscillator block run whose per-side amplitude follows the model's laws."""
    edge, step, quench = model.EDGE, model.EDGE + model.SUSTAIN_AT, model.EDGE + model.QUENCH_AT
    t = np.arange(0, quench + 60e-9, 25e-12)
    amplitude = np.where(t < edge + on_delay, floor, fit.growth_law(np.clip(t - edge - on_delay, 0, None), floor, steady,
                                                                  rate))
    at_step = float(fit.growth_law(step + sustain_delay - edge - on_delay, floor, steady, rate))
    falling = fit.growth_law(np.clip(t - step - sustain_delay, 0, None), at_step, sustain, rate)
    amplitude = np.where(t < step + sustain_delay, amplitude, falling)
    at_quench = float(fit.growth_law(quench + off_delay - step - sustain_delay, at_step, sustain, rate))
    amplitude = np.where(t < quench + off_delay, amplitude, at_quench * np.exp(-decay * (t - quench - off_delay)))
    return t, 2 * amplitude * np.sin(2 * np.pi * TANK_HZ * t)


@pytest.mark.parametrize("rate, sustain_delay", [(150e6, 8e-9), (75e6, 8e-9), (150e6, 3e-9)])
def test_block_run_fit_recovers_the_laws(rate, sustain_delay):
    t, tank = block_run(rate=rate, sustain_delay=sustain_delay)
    found = model.oscillator_fit(t, tank, TANK_HZ, 40e-6)
    assert found["growth_per_us"] == pytest.approx(rate * 1e-6, rel=0.03)
    assert found["tail_on_delay_ns"] == pytest.approx(20, abs=1.5)
    assert found["amplitude_steady_v"] == pytest.approx(0.24, rel=0.01)
    assert found["amplitude_sustain_v"] == pytest.approx(0.197, rel=0.01)
    assert found["sustain_delay_ns"] == pytest.approx(sustain_delay * 1e9, abs=1.0)
    assert found["decay_per_us"] == pytest.approx(280, rel=0.02)
    assert found["tail_off_delay_ns"] == pytest.approx(4, abs=1.0)
    assert found["carrier_mhz"] == pytest.approx(TANK_HZ / 2e6, rel=1e-3)


def test_block_run_without_a_sustain_step_fails():
    t, tank = block_run(sustain=0.24)
    with pytest.raises(MeasureError, match="0.99 of the start amplitude"):
        model.oscillator_fit(t, tank, TANK_HZ, 40e-6)


def test_block_run_with_the_fall_ahead_of_sustain_fails():
    t, tank = block_run(sustain_delay=-2e-9)
    with pytest.raises(MeasureError, match="sooner after SUSTAIN"):
        model.oscillator_fit(t, tank, TANK_HZ, 40e-6)


def test_block_run_with_a_gap_fails():
    t, tank = block_run()
    with pytest.raises(MeasureError):
        model.oscillator_fit(t, np.where(t > 400e-9, np.nan, tank), TANK_HZ, 40e-6)
    with pytest.raises(MeasureError):
        model.oscillator_fit(t[t < 450e-9], tank[t < 450e-9], TANK_HZ, 40e-6)
