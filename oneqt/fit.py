"""Parameter fits of the real-number model from block runs."""

import math

import numpy as np
from scipy.optimize import curve_fit

from .measure import MeasureError, _check, crossings

BOLTZMANN = 1.380649e-23


def envelope(t, v, period):
    """Half the peak-to-peak of v in consecutive windows of one period, at each window's middle."""
    t, v = _check(t, v)
    if not period > 0 or t[-1] - t[0] < 3 * period:
        raise MeasureError("the waveform is shorter than three periods")
    edges = np.arange(t[0], t[-1] - period / 2, period)
    index = np.searchsorted(t, edges)
    middles, amplitudes = [], []
    for begin, end in zip(index[:-1], index[1:]):
        if end - begin < 4:
            raise MeasureError("fewer than four samples in one period")
        middles.append(0.5 * (t[begin] + t[end - 1]))
        amplitudes.append(0.5 * np.ptp(v[begin:end]))
    return np.array(middles), np.array(amplitudes)


def first_stretch(inside, what):
    """Start and end (exclusive) of the first unbroken run of True in inside, which must hold five or more."""
    if not inside.any():
        raise MeasureError(f"{what} holds no point")
    first = int(np.argmax(inside))
    stop = first
    while stop < inside.size and inside[stop]:
        stop += 1
    if stop - first < 5:
        raise MeasureError(f"only {stop - first} points in the first unbroken stretch of {what}")
    return first, stop


def growth_time(amplitude, floor, steady, rate):
    """Time to grow from floor to amplitude under the logistic law da/dt = rate a (1 - a/steady)."""
    amplitude = np.asarray(amplitude, dtype=float)

    def primitive(a):
        return np.log(a) - np.log1p(-a / steady)

    return (primitive(amplitude) - primitive(floor)) / rate


def growth(t, amplitude, floor, steady, after, low=5.0, high=0.9):
    """Small-signal growth rate (1/s) and start (s after `after`) of an envelope that rises from floor.

    The stretch between low times the floor and high times the steady amplitude is fitted in time,
    where the logistic law is a straight line in its primitive, so that the model retraces the start
    up to the detection amplitude, limiting included."""
    t, amplitude = _check(t, amplitude)
    if not 0 < floor < steady:
        raise MeasureError("the floor must lie between zero and the steady amplitude")
    rising = (t > after) & (amplitude > low * floor) & (amplitude < high * steady)
    first, stop = first_stretch(rising, "the envelope's rise")
    shape = growth_time(amplitude[first:stop], floor, steady, 1.0)
    inverse, begin = np.polyfit(shape, t[first:stop], 1)
    if not inverse > 0:
        raise MeasureError("the envelope does not grow")
    return float(1 / inverse), float(begin - after)


def decay(t, amplitude, steady, after, high=0.5, low=0.02):
    """Exponential decay rate (1/s) and its start (s after `after`) once the tails are off.

    The start is where the fitted line meets the steady amplitude."""
    t, amplitude = _check(t, amplitude)
    falling = (t > after) & (amplitude < high * steady) & (amplitude > low * steady)
    first, stop = first_stretch(falling, "the envelope's decay")
    slope, intercept = np.polyfit(t[first:stop], np.log(amplitude[first:stop]), 1)
    if not slope < 0:
        raise MeasureError("the envelope does not decay")
    start = (math.log(steady) - intercept) / slope
    return float(-slope), float(start - after)


def settled(t, v, begin, end):
    """Mean of v over [begin, end], which must hold samples."""
    t, v = _check(t, v)
    window = (t >= begin) & (t <= end)
    if np.count_nonzero(window) < 3:
        raise MeasureError("too few samples in the settling window")
    return float(np.mean(v[window]))


def steady(t, v, end, window=40e-9, gap=20e-9, tolerance=0.03):
    """Mean of v over the window before end, which must agree within tolerance with a window gap earlier still."""
    level = settled(t, v, end - window, end)
    earlier = settled(t, v, end - 2 * window - gap, end - window - gap)
    if abs(earlier - level) > tolerance * abs(level):
        raise MeasureError(f"the amplitude had not settled before {end * 1e9:.0f} ns ({earlier:.3f} and {level:.3f} V)")
    return level


def sustain_delay(t, amplitude, start, sustain, step, rate):
    """Delay (s after step) after which the logistic law, falling from start to sustain at rate, retraces the envelope.

    The delay puts the law's crossing of the midpoint between the two amplitudes on the envelope's own."""
    t, amplitude = _check(t, amplitude)
    if not 0 < sustain < 0.99 * start:
        raise MeasureError(f"the sustain amplitude {sustain:.4f} V is not between zero and 0.99 of the start amplitude "
                           f"{start:.4f} V")
    if not rate > 0:
        raise MeasureError("the growth rate must be positive")
    middle = 0.5 * (start + sustain)
    after = t > step
    falls = crossings(t[after], amplitude[after], middle, "fall")
    if falls.size == 0:
        raise MeasureError("the envelope never falls half way to the sustain amplitude")

    def primitive(a):
        return math.log(a) - math.log(a / sustain - 1)

    return float(falls[0] - step - (primitive(middle) - primitive(start)) / rate)


def detector_law(amplitude, gain, knee):
    """Static rise of the envelope detector: square law at small amplitude, linear beyond the knee."""
    amplitude = np.asarray(amplitude, dtype=float)
    return gain * amplitude ** 2 / (1 + amplitude / knee)


def detector(amplitudes, rises):
    """Gain (1/V) and knee (V) of the detector law fitted to static rises."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    rises = np.asarray(rises, dtype=float)
    if amplitudes.size < 3 or amplitudes.shape != rises.shape:
        raise MeasureError("the detector fit needs three or more amplitude and rise pairs")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(rises))) or np.any(amplitudes <= 0):
        raise MeasureError("the detector points are not finite positive amplitudes")
    guess = (float(rises[-1] / amplitudes[-1] ** 2 * 2), float(amplitudes[-1]))
    try:
        (gain, knee), _ = curve_fit(detector_law, amplitudes, rises, p0=guess, bounds=([0, 1e-3], [1e3, 10]))
    except (RuntimeError, ValueError) as error:
        raise MeasureError(f"the detector fit failed: {error}") from None
    worst = float(np.max(np.abs(detector_law(amplitudes, gain, knee) - rises)))
    return float(gain), float(knee), worst


def time_constant(t, v, step, final=None):
    """Time after step at which v has moved 63% of the way from its value at step to final."""
    t, v = _check(t, v)
    if not t[0] <= step < t[-1]:
        raise MeasureError("the step lies outside the waveform")
    initial = float(np.interp(step, t, v))
    final = float(v[-1]) if final is None else final
    if abs(final - initial) < 1e-6:
        raise MeasureError("the signal does not move after the step")
    target = initial + (1 - math.exp(-1)) * (final - initial)
    after = t >= step
    edge = "rise" if final > initial else "fall"
    times = crossings(t[after], v[after], target, edge)
    if times.size == 0:
        raise MeasureError("the signal never reaches 63% of its change")
    return float(times[0] - step)


def slope(t, v, low, high, after=None):
    """Slope (V/s) of a straight fit to v while it stays between low and high, in its first such stretch."""
    t, v = _check(t, v)
    inside = (v > low) & (v < high)
    if after is not None:
        inside &= t > after
    first, stop = first_stretch(inside, "the ramp's window")
    return float(np.polyfit(t[first:stop], v[first:stop], 1)[0])


def threshold(t, ramp, output, level, edge, after, slope, delay):
    """Input level at which a comparator decided on a ramp, from its output edge less the ramp's travel in the delay.

    slope is the ramp's own rate (V/s, negative for a falling ramp), delay the comparator's delay for that edge."""
    t, ramp, output = _check(t, ramp, output)
    edges = crossings(t, output, level, edge)
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasureError(f"the output never {'rises' if edge == 'rise' else 'falls'} on the ramp")
    return float(np.interp(edges[0], t, ramp) - slope * delay)


def thermal_amplitude(kelvin, frequency_hz, henry):
    """Rms envelope of one tank side's thermal noise, sqrt(kT/C), with C from the resonance and one side's inductance.

    The differential mode holds kT/2 in C/2, so each side's voltage is sqrt(kT/2C) rms, and the
    envelope of a narrowband noise is sqrt(2) times its rms."""
    if not (kelvin > 0 and frequency_hz > 0 and henry > 0):
        raise MeasureError("the thermal amplitude needs a positive temperature, frequency and inductance")
    capacitance = 1 / ((2 * math.pi * frequency_hz) ** 2 * henry)
    return math.sqrt(BOLTZMANN * kelvin / capacitance)


def growth_law(t, floor, steady, rate):
    """Closed form of the logistic law from floor at t = 0."""
    t = np.asarray(t, dtype=float)
    return steady / (1 + (steady / floor - 1) * np.exp(-rate * t))


def margins(quiet, fire, release):
    """Fire and release levels above the quiet envelope and the hysteresis, all in mV."""
    values = [quiet, fire, release]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasureError("the comparator's levels must be finite numbers")
    if not fire > release:
        raise MeasureError(f"the fire level {fire:.4f} V is not above the release level {release:.4f} V")
    return {
        "quiet_mv": quiet * 1e3,
        "fire_margin_mv": (fire - quiet) * 1e3,
        "release_margin_mv": (release - quiet) * 1e3,
        "hysteresis_mv": (fire - release) * 1e3,
    }


def worst_margin(values):
    """Lowest of a sample's release margins, which must all be finite."""
    values = list(values)
    if not values or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasureError("no finite release margin to take the worst of")
    return min(values)
