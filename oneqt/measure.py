"""Waveform measurements."""

import numpy as np


class MeasureError(ValueError):
    """A waveform that does not hold what the measurement needs."""


def _check(t, *signals):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 3:
        raise MeasureError("a waveform needs at least three samples")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise MeasureError("time must be finite and strictly increasing")
    out = [t]
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != t.shape:
            raise MeasureError("a signal and its time axis differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("a signal holds a value that is not finite")
        out.append(signal)
    return out


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    t, v = _check(t, v)
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def frequency(t, v, level=None, start=None, stop=None):
    """Mean frequency from rising crossings of level (default: the mid value) inside [start, stop]."""
    t, v = _check(t, v)
    keep = np.ones_like(t, dtype=bool)
    if start is not None:
        keep &= t >= start
    if stop is not None:
        keep &= t <= stop
    t, v = t[keep], v[keep]
    if t.size < 3:
        raise MeasureError("the window holds too few samples")
    if level is None:
        level = 0.5 * (v.max() + v.min())
    edges = crossings(t, v, level, "rise")
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising crossings, too few for a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(t, v, level, start=None):
    """Fraction of each whole cycle after start that v spends above level, from rise to rise."""
    t, v = _check(t, v)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if start is not None:
        rises, falls = rises[rises >= start], falls[falls >= start]
    if rises.size < 3:
        raise MeasureError(f"only {rises.size} rising crossings, too few for a duty cycle")

    # Pair each rise with the first fall before the next rise
    high = []
    for first, last in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < last)]
        if inside.size != 1:
            raise MeasureError(f"a cycle at {first * 1e9:.2f} ns holds {inside.size} falling crossings, not one")
        high.append(inside[0] - first)
    return float(np.sum(high) / (rises[-1] - rises[0]))


def first_rise(t, v, level, after=None):
    """First time after `after` at which v rises through level."""
    edges = crossings(t, v, level, "rise")
    if after is not None:
        edges = edges[edges > after]
    if edges.size == 0:
        raise MeasureError(f"the signal never rises through {level:g}")
    return float(edges[0])


def latency(t, trigger, response, trigger_level, response_level):
    """Time from the first rising edge of trigger to the next rising edge of response."""
    begin = first_rise(t, trigger, trigger_level)
    return first_rise(t, response, response_level, after=begin) - begin


def resonance(frequency_hz, admittance):
    """Frequency at which the imaginary part of the admittance crosses zero from below."""
    frequency_hz, susceptance = _check(frequency_hz, np.imag(np.asarray(admittance, dtype=complex)))
    edges = crossings(frequency_hz, susceptance, 0.0, "rise")
    if edges.size != 1:
        raise MeasureError(f"the band holds {edges.size} resonances, not one")
    return float(edges[0])


def tone(t, v, frequency_hz, start, cycles):
    """Amplitude of one frequency over a whole number of its cycles from start, by a single-bin DFT on the simulator's own time points."""
    t, v = _check(t, v)
    stop = start + cycles / frequency_hz
    if start < t[0] or stop > t[-1]:
        raise MeasureError("the DFT window runs outside the waveform")
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    samples = np.interp(grid, t, v)
    phase = np.exp(-2j * np.pi * frequency_hz * (grid - start))
    return float(2 * abs(np.trapezoid(samples * phase, grid)) / (stop - start))


def spur_dbc(t, v, carrier_hz, spur_hz, start, carrier_cycles):
    """Level of spur_hz relative to carrier_hz, coherent over whole carrier cycles.

    The window must hold a whole number of cycles of both tones, so spur_hz is a multiple of carrier_hz."""
    ratio = spur_hz / carrier_hz
    if abs(ratio - round(ratio)) > 1e-9 or round(ratio) < 1:
        raise MeasureError("the spur must be a whole multiple of the carrier for a coherent window")
    carrier = tone(t, v, carrier_hz, start, carrier_cycles)
    spur = tone(t, v, spur_hz, start, carrier_cycles * round(ratio))
    if carrier <= 0:
        raise MeasureError("there is no carrier in the window")
    return 20 * np.log10(max(spur, 1e-30) / carrier)


def average_power(t, charge, volts, start, stop):
    """Mean power of a supply of `volts` over [start, stop], from the running integral of the current it delivers."""
    t, charge = _check(t, charge)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("the power window runs outside the waveform")
    delivered = np.interp(stop, t, charge) - np.interp(start, t, charge)
    return float(volts * delivered / (stop - start))


def power_by_state(t, charge, states, volts, start, stop):
    """Mean power over [start, stop] of the rest and of each state, and each state's part of the average.

    states maps names to masks that must not overlap, and the rest is every sample outside them.
    The rest power flows all the time, and each state adds its excess over it for its share of
    the window, so the parts add up to the average power."""
    t, charge = _check(t, charge)
    masks = {name: _check(t, mask)[1] > 0.5 for name, mask in states.items()}
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("the power window runs outside the waveform")
    keep = (t[:-1] >= start) & (t[1:] <= stop)
    step = np.diff(t)[keep]
    delivered = np.diff(charge)[keep]
    inside = {name: mask[:-1][keep] for name, mask in masks.items()}
    covered = np.zeros(step.size, dtype=int)
    for mask in inside.values():
        covered += mask
    if np.any(covered > 1):
        raise MeasureError("two states overlap")
    rest = covered == 0
    if not rest.any():
        raise MeasureError("the window holds no rest")
    rest_power = volts * delivered[rest].sum() / step[rest].sum()
    parts = {}
    for name, mask in inside.items():
        if not mask.any():
            raise MeasureError(f"the window holds no {name} stretch")
        mean = volts * delivered[mask].sum() / step[mask].sum()
        parts[name] = (float(mean), float((mean - rest_power) * step[mask].sum() / step.sum()))
    return float(rest_power), parts


def full_swing_cycles(t, v, low, high, start, stop):
    """Cycles inside [start, stop] that fall below low and then rise above high."""
    t, v = _check(t, v)
    keep = (t >= start) & (t < stop)
    count, armed = 0, False
    for value in v[keep]:
        if value < low:
            armed = True
        elif value > high and armed:
            count += 1
            armed = False
    return count


def bit_errors(t, v, bits, first_edge, bit_time, low, high, ones_need=50):
    """Bits sent wrongly: a one with fewer than ones_need full-swing cycles in its bit, or a zero with any."""
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise MeasureError("the pattern must be a non-empty list of 0 and 1")
    t = np.asarray(t, dtype=float)
    if t.size and t[-1] < first_edge + len(bits) * bit_time:
        raise MeasureError("the waveform ends before the last bit")
    wrong = []
    for index, bit in enumerate(bits):
        begin = first_edge + index * bit_time
        cycles = full_swing_cycles(t, v, low, high, begin, begin + bit_time)
        if (bit == 1 and cycles < ones_need) or (bit == 0 and cycles > 0):
            wrong.append(index)
    return wrong


def entries(t, state, code):
    """Times at which a sampled state sequence enters code."""
    t, state = _check(t, state)
    index = np.nonzero((state[1:] == code) & (state[:-1] != code))[0] + 1
    return t[index]


def state_code(bit0, bit1, vdd):
    """State numbers from two state bits sampled as analog waveforms."""
    bit0 = np.asarray(bit0, dtype=float)
    bit1 = np.asarray(bit1, dtype=float)
    if bit0.shape != bit1.shape:
        raise MeasureError("the two state bits differ in length")
    return (bit0 > vdd / 2).astype(int) + 2 * (bit1 > vdd / 2).astype(int)


def span(values):
    """Lowest and highest of a set of figures, none of which may be missing."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError("a figure is missing")
    return min(values), max(values)


def amplitude_before(t, v, time, span):
    """Half the peak-to-peak of v over the span that ends at time."""
    t, v = _check(t, v)
    window = (t > time - span) & (t <= time)
    if np.count_nonzero(window) < 3:
        raise MeasureError("too few samples before the instant for an amplitude")
    return float(np.ptp(v[window]) / 2)


def sample(t, v, times):
    """Values of v at the given times, which must lie inside the waveform."""
    t, v = _check(t, v)
    times = np.asarray(times, dtype=float)
    if times.size == 0 or times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError("a sample time lies outside the waveform")
    return np.interp(times, t, v)


def idle_faults(t, v, enable, supply, settle=5e-9, low=0.1):
    """Intervals with enable low, from `settle` after its fall, in which v rises above low * supply.

    Returns the faulty intervals and the number of intervals, so that a caller can tell an empty record."""
    t, v, enable = _check(t, v, enable)
    half = supply / 2
    falls = list(crossings(t, enable, half, "fall"))
    rises = crossings(t, enable, half, "rise")
    if enable[0] < half:
        falls.insert(0, t[0])
    faults, intervals = 0, 0
    for fall in falls:
        later = rises[rises > fall]
        stop = later[0] if later.size else t[-1]
        window = (t >= fall + settle) & (t <= stop)
        if not np.any(window):
            continue
        intervals += 1
        faults += bool(np.max(v[window]) > low * supply)
    return faults, intervals


def runt_pulses(t, v, supply, carrier_hz, low=0.1, high=0.9):
    """High or low pulses of v, between mid-level crossings, narrower than a quarter carrier period
    or short of full swing (above high * supply when high, below low * supply when low)."""
    t, v = _check(t, v)
    if not carrier_hz > 0:
        raise MeasureError("the carrier frequency must be positive")
    half = supply / 2
    edges = np.sort(np.concatenate([crossings(t, v, half, "rise"), crossings(t, v, half, "fall")]))
    shortest = 0.25 / carrier_hz
    runts = 0
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (t > first) & (t < last)
        level = v[inside]
        if level.size == 0:
            runts += 1
            continue
        is_high = np.interp(0.5 * (first + last), t, v) > half
        swing = level.max() >= high * supply if is_high else level.min() <= low * supply
        runts += (last - first < shortest) or not swing
    return int(runts)


def early_releases(t, det, tq, supply):
    """DET falls inside each burst, from the first DET rise after the last quench to the next TQ rise."""
    t, det, tq = _check(t, det, tq)
    half = supply / 2
    det_rises, det_falls = crossings(t, det, half, "rise"), crossings(t, det, half, "fall")
    count, last_quench = 0, t[0]
    for quench in crossings(t, tq, half, "rise"):
        armed = det_rises[(det_rises > last_quench) & (det_rises < quench)]
        if not armed.size:
            raise MeasureError(f"TQ rises at {quench * 1e9:.1f} ns with no DET rise before it")
        count += int(np.count_nonzero((det_falls > armed[0]) & (det_falls < quench)))
        last_quench = quench
    return count
