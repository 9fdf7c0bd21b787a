"""Measurements on waveforms with known answers."""

import numpy as np
import pytest

from oneqt import measure
from oneqt.measure import MeasureError


def sine(frequency, amplitude=1.0, offset=0.0, stop=100e-9, step=10e-12, phase=0.3):
    t = np.arange(0, stop, step)
    return t, offset + amplitude * np.sin(2 * np.pi * frequency * t + phase)


def test_frequency_of_a_sine():
    t, v = sine(807e6, 0.3, 1.8)
    assert measure.frequency(t, v) == pytest.approx(807e6, rel=1e-5)


def test_frequency_window_and_level():
    t, v = sine(403.5e6)
    assert measure.frequency(t, v, level=0.0, start=20e-9, stop=80e-9) == pytest.approx(403.5e6, rel=1e-5)


def test_frequency_needs_crossings():
    t = np.linspace(0, 10e-9, 100)
    with pytest.raises(MeasureError):
        measure.frequency(t, np.ones_like(t))


def test_rise_and_fall_are_not_swapped():
    t = np.linspace(0, 10e-9, 10001)
    square = ((t % 2e-9) < 0.6e-9).astype(float)
    rises = measure.crossings(t, square, 0.5, "rise")
    falls = measure.crossings(t, square, 0.5, "fall")
    assert rises[0] == pytest.approx(2e-9, abs=2e-12)
    assert falls[0] == pytest.approx(0.6e-9, abs=2e-12)


def test_latency_known_answer():
    t = np.linspace(0, 400e-9, 40001)
    trigger = np.where(t > 10e-9, 1.8, 0.0)
    response = np.where(t > 130e-9, 1.8, 0.0)
    assert measure.latency(t, trigger, response, 0.9, 0.9) == pytest.approx(120e-9, abs=0.1e-9)


def test_latency_ignores_a_response_before_the_trigger():
    t = np.linspace(0, 400e-9, 40001)
    trigger = np.where(t > 200e-9, 1.8, 0.0)
    response = np.where((t > 50e-9) & (t < 60e-9) | (t > 260e-9), 1.8, 0.0)
    assert measure.latency(t, trigger, response, 0.9, 0.9) == pytest.approx(60e-9, abs=0.1e-9)


def test_latency_without_response_fails():
    t = np.linspace(0, 400e-9, 401)
    trigger = np.where(t > 200e-9, 1.8, 0.0)
    with pytest.raises(MeasureError):
        measure.latency(t, trigger, np.zeros_like(t), 0.9, 0.9)


@pytest.mark.parametrize("conductance", [1e-3, -0.4e-3])
def test_resonance_of_a_parallel_tank(conductance):
    inductance, capacitance = 11e-9, 3.536e-12
    f = np.linspace(700e6, 900e6, 801)
    w = 2 * np.pi * f
    admittance = conductance + 1j * w * capacitance + 1 / (1j * w * inductance)
    expected = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    assert measure.resonance(f, admittance) == pytest.approx(expected, rel=1e-6)


def test_resonance_outside_the_band_fails():
    f = np.linspace(700e6, 750e6, 101)
    w = 2 * np.pi * f
    with pytest.raises(MeasureError):
        measure.resonance(f, 1j * w * 3.5e-12 + 1 / (1j * w * 11e-9))


@pytest.mark.parametrize("level, expected", [(0.1, -20.0), (0.01, -40.0), (0.5, -6.02)])
def test_spur_known_level(level, expected):
    t = np.arange(0, 200e-9, 5e-12)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 403.5e6 * t) + 0.9 * level * np.sin(2 * np.pi * 807e6 * t + 1.0)
    assert measure.spur_dbc(t, v, 403.5e6, 807e6, 20e-9, 64) == pytest.approx(expected, abs=0.05)


def test_spur_and_carrier_are_not_swapped():
    t = np.arange(0, 200e-9, 5e-12)
    v = 0.1 * np.sin(2 * np.pi * 403.5e6 * t) + np.sin(2 * np.pi * 807e6 * t)
    assert measure.spur_dbc(t, v, 403.5e6, 807e6, 20e-9, 64) == pytest.approx(20.0, abs=0.05)


def test_spur_of_a_square_wave_with_duty_error():
    t = np.arange(0, 300e-9, 2e-12)
    period = 1 / 403.5e6
    for duty, expected in ((0.5, None), (0.53, -20.2)):
        v = ((t % period) < duty * period).astype(float) * 1.8
        spur = measure.spur_dbc(t, v, 403.5e6, 807e6, 10e-9, 100)
        if expected is None:
            assert spur < -45
        else:
            # Second harmonic over fundamental of a pulse train: |sin(2 pi d)| / (2 |sin(pi d)|)
            assert spur == pytest.approx(20 * np.log10(abs(np.sin(2 * np.pi * duty)) / (2 * abs(np.sin(np.pi * duty)))), abs=0.3)


def test_spur_window_outside_fails():
    t, v = sine(403.5e6, stop=50e-9)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, v, 403.5e6, 807e6, 20e-9, 64)


def running_charge(t, current):
    return np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))])


def test_average_power_known_answer():
    t = np.linspace(0, 8e-6, 80001)
    current = np.where((t % 1e-6) < 0.5e-6, 1e-3, 0.0)
    charge = running_charge(t, current)
    assert measure.average_power(t, charge, 1.8, 0.0, 8e-6) == pytest.approx(0.9e-3, rel=1e-3)
    assert measure.average_power(t, running_charge(t, np.full_like(t, 2e-3)), 1.8, 1e-6, 3e-6) == pytest.approx(3.6e-3, rel=1e-9)


def test_average_power_window_outside_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.average_power(t, t, 1.8, 0.5e-6, 2e-6)


def bursts(bits, cycles_per_one=300, bit_time=1e-6, start=1e-6, step=0.1e-9, vdd=1.8):
    t = np.arange(0, start + len(bits) * bit_time + 0.2e-6, step)
    v = np.zeros_like(t)
    for index, bit in enumerate(bits):
        if bit:
            begin = start + index * bit_time + 0.1e-6
            window = (t >= begin) & (t < begin + cycles_per_one / 403.5e6)
            v[window] = vdd * ((t[window] - begin) * 403.5e6 % 1 < 0.5)
    return t, v


PATTERN = [1, 1, 0, 1, 0, 0, 1, 0]


def test_bit_errors_clean_pattern():
    t, v = bursts(PATTERN)
    assert measure.bit_errors(t, v, PATTERN, 1e-6, 1e-6, 0.18, 1.62) == []


def test_bit_errors_finds_missing_and_extra_bursts():
    t, v = bursts([1, 0, 0, 1, 0, 1, 1, 0])
    assert measure.bit_errors(t, v, PATTERN, 1e-6, 1e-6, 0.18, 1.62) == [1, 5]


def test_bit_errors_short_burst_counts():
    t, v = bursts(PATTERN, cycles_per_one=40)
    assert measure.bit_errors(t, v, PATTERN, 1e-6, 1e-6, 0.18, 1.62) == [0, 1, 3, 6]


def test_bit_errors_half_swing_is_no_cycle():
    t, v = bursts(PATTERN)
    assert measure.bit_errors(t, 0.5 * v + 0.45, PATTERN, 1e-6, 1e-6, 0.18, 1.62) == [0, 1, 3, 6]


def test_bit_errors_short_record_fails():
    t, v = bursts(PATTERN[:4])
    with pytest.raises(MeasureError):
        measure.bit_errors(t, v, PATTERN, 1e-6, 1e-6, 0.18, 1.62)


def test_state_entries():
    t = np.arange(10.0)
    state = measure.state_code([0, 1, 1, 0, 0, 1, 1, 1, 0, 1], [0, 1, 1, 0, 1, 1, 0, 1, 1, 1], 1.8)
    assert list(state) == [0, 3, 3, 0, 2, 3, 1, 3, 2, 3]
    assert list(measure.entries(t, state, 3)) == [1, 5, 7, 9]


@pytest.mark.parametrize("values", [[403.1, 402.5, 404.0], [404.0, 402.5, 403.1]])
def test_span_either_order(values):
    assert measure.span(values) == (402.5, 404.0)


@pytest.mark.parametrize("bad", [[], [403.0, float("nan")], [None]])
def test_span_missing_fails(bad):
    with pytest.raises((MeasureError, TypeError)):
        measure.span(bad)


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0, 1, 2, 3], [0, 1, 2]),
    ([0, 2, 1, 3], [0, 1, 0, 1]),
    ([0, 1, 2, 3], [0, float("nan"), 0, 1]),
])
def test_garbled_waveforms_fail(t, v):
    with pytest.raises(MeasureError):
        measure.frequency(t, v)


def test_amplitude_before_an_instant():
    t, v = sine(807e6, 0.1, 0.0)
    grown = v * np.where(t > 50e-9, 3.0, 1.0)
    assert measure.amplitude_before(t, grown, 45e-9, 2e-9) == pytest.approx(0.1, rel=0.02)
    assert measure.amplitude_before(t, grown, 90e-9, 2e-9) == pytest.approx(0.3, rel=0.02)
    with pytest.raises(MeasureError):
        measure.amplitude_before(t, grown, 90e-9, 5e-12)


def test_sampled_state_ignores_a_glitch_between_bits():
    t = np.array([0.0, 10.0, 10.0005, 10.001, 20.0, 30.0])
    bit0 = np.array([1.8, 1.8, 1.8, 0.0, 0.0, 0.0])
    bit1 = np.array([0.0, 0.0, 1.8, 1.8, 1.8, 1.8])
    assert 3 in measure.state_code(bit0, bit1, 1.8)
    clocks = np.array([5.0, 15.0, 25.0])
    sampled = measure.state_code(measure.sample(t, bit0, clocks), measure.sample(t, bit1, clocks), 1.8)
    assert list(sampled) == [1, 2, 2]
    assert measure.entries(clocks, sampled, 3).size == 0
    with pytest.raises(MeasureError):
        measure.sample(t, bit0, [35.0])


def idle_record(lone_edge=None, held_high=False, step=0.1e-9):
    """EN_DIV high for 100 ns in every 1 us from 0.2 us, and RFOUT toggling at 403.5 MHz only then."""
    t = np.arange(0, 3e-6, step)
    enable = 1.8 * (((t - 0.2e-6) % 1e-6 < 100e-9) & (t > 0.2e-6))
    rfout = np.where(enable > 0.9, 1.8 * ((t * 403.5e6) % 1 < 0.5), 0.0)
    if lone_edge is not None:
        rfout[(t > lone_edge) & (t < lone_edge + 1e-9)] = 1.8
    if held_high:
        rfout[(t > 1.5e-6) & (t < 2.2e-6)] = 1.8
    return t, rfout, enable


def test_idle_clean_record():
    assert measure.idle_faults(*idle_record(), 1.8) == (0, 4)


def test_idle_lone_edge_and_held_high_count():
    assert measure.idle_faults(*idle_record(lone_edge=0.7e-6), 1.8) == (1, 4)
    assert measure.idle_faults(*idle_record(held_high=True), 1.8) == (1, 4)
    assert measure.idle_faults(*idle_record(lone_edge=0.1e-6, held_high=True), 1.8) == (2, 4)


def test_idle_ignores_activity_while_enabled_and_the_settle_time():
    t, rfout, enable = idle_record()
    rfout[(t > 0.3e-6) & (t < 0.3e-6 + 2e-9)] = 1.8
    assert measure.idle_faults(t, rfout, enable, 1.8) == (0, 4)
    assert measure.idle_faults(t, rfout, enable, 1.8, settle=0.5e-9) == (1, 4)


def test_idle_swapped_enable_is_caught():
    t, rfout, enable = idle_record()
    assert measure.idle_faults(t, rfout, 1.8 - enable, 1.8)[0] > 0


def test_idle_garbled_record_fails():
    t, rfout, enable = idle_record()
    with pytest.raises(MeasureError):
        measure.idle_faults(t, rfout[:-1], enable, 1.8)


def state_case(listen=(100e-9, 300e-9), sample=(300e-9, 600e-9)):
    """1 us at 1.8 V: 40 uA always, 1.6 mA more in LISTEN, 1.3 mA more in SAMPLE."""
    t = np.arange(0, 1e-6 + 1e-12, 1e-9)
    listening = (t >= listen[0]) & (t < listen[1])
    sampling = (t >= sample[0]) & (t < sample[1])
    current = 40e-6 + 1.6e-3 * listening + 1.3e-3 * sampling
    charge = np.concatenate([[0.0], np.cumsum(current[:-1] * np.diff(t))])
    return t, charge, {"listen": listening.astype(float), "sample": sampling.astype(float)}


def test_power_by_state_known_case():
    t, charge, states = state_case()
    rest, parts = measure.power_by_state(t, charge, states, 1.8, 0.0, 1e-6)
    assert rest == pytest.approx(1.8 * 40e-6, rel=5e-3)
    assert parts["listen"][0] == pytest.approx(1.8 * 1.64e-3, rel=5e-3)
    assert parts["sample"][0] == pytest.approx(1.8 * 1.34e-3, rel=5e-3)
    assert parts["listen"][1] == pytest.approx(1.8 * 1.6e-3 * 0.2, rel=5e-3)
    assert parts["sample"][1] == pytest.approx(1.8 * 1.3e-3 * 0.3, rel=5e-3)
    total = rest + parts["listen"][1] + parts["sample"][1]
    assert total == pytest.approx(measure.average_power(t, charge, 1.8, 0.0, 1e-6), rel=2e-3)


def test_power_by_state_keeps_each_state_apart():
    # A longer SAMPLE moves its own part and leaves LISTEN's alone
    t, charge, states = state_case(sample=(300e-9, 700e-9))
    _, parts = measure.power_by_state(t, charge, states, 1.8, 0.0, 1e-6)
    assert parts["listen"][1] == pytest.approx(1.8 * 1.6e-3 * 0.2, rel=5e-3)
    assert parts["sample"][1] == pytest.approx(1.8 * 1.3e-3 * 0.4, rel=5e-3)


def test_power_by_state_needs_every_stretch_and_no_overlap():
    t, charge, states = state_case()
    with pytest.raises(measure.MeasureError):
        measure.power_by_state(t, charge, dict(states, sample=np.zeros_like(t)), 1.8, 0.0, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.power_by_state(t, charge, dict(states, sample=states["listen"]), 1.8, 0.0, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.power_by_state(t, charge, states, 1.8, 0.0, 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.power_by_state(t, charge, {"listen": states["listen"][:-1]}, 1.8, 0.0, 1e-6)


def square(duty, carrier=403.5e6, stop=100e-9, step=1e-12, supply=1.8):
    t = np.arange(0, stop, step)
    return t, supply * ((t * carrier) % 1 < duty)


@pytest.mark.parametrize("duty", [0.25, 0.5, 0.53])
def test_duty_cycle_known(duty):
    t, v = square(duty)
    assert measure.duty_cycle(t, v, 0.9) == pytest.approx(duty, abs=0.002)


def test_duty_cycle_swapped_edge():
    t, v = square(0.3)
    assert measure.duty_cycle(t, 1.8 - v, 0.9) == pytest.approx(0.7, abs=0.002)


def test_duty_cycle_after_start():
    t, v = square(0.5)
    v = np.where(t < 50e-9, 1.8 * ((t * 403.5e6) % 1 < 0.2), v)
    assert measure.duty_cycle(t, v, 0.9, start=52e-9) == pytest.approx(0.5, abs=0.002)


def test_duty_cycle_needs_edges():
    t = np.linspace(0, 10e-9, 1000)
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(t, np.full_like(t, 1.8), 0.9)


def test_duty_cycle_garbled_fails():
    t, v = square(0.5)
    v[500] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(t, v, 0.9)


def pulse_train(widths, gap=1.24e-9, edge=0.1e-9, peak=1.8, step=10e-12):
    """Square pulses from 0 to peak (a list, one a pulse, or one value for all) with the given widths at mid-level."""
    peaks = peak if isinstance(peak, list) else [peak] * len(widths)
    points, time = [(0.0, 0.0)], gap
    for width, top in zip(widths, peaks):
        points += [(time - edge / 2, 0.0), (time + edge / 2, top), (time + width - edge / 2, top), (time + width + edge / 2, 0.0)]
        time += width + gap
    points.append((time, 0.0))
    t = np.arange(0, time, step)
    known, values = zip(*points)
    return t, np.interp(t, known, values)


def test_runts_none_in_a_clean_carrier():
    t, v = pulse_train([1.24e-9] * 20)
    assert measure.runt_pulses(t, v, 1.8, 403.5e6) == 0


def test_runts_narrow_pulse_counts_and_a_quarter_period_is_the_bound():
    t, v = pulse_train([1.24e-9] * 5 + [0.5e-9] + [1.24e-9] * 5)
    assert measure.runt_pulses(t, v, 1.8, 403.5e6) == 1
    t, v = pulse_train([0.9e-9] * 10)
    assert measure.runt_pulses(t, v, 1.8, 403.5e6) == 0


def test_runts_short_of_full_swing_count():
    t, v = pulse_train([1.24e-9] * 6, peak=[1.8, 1.8, 1.2, 1.8, 1.8, 1.8])
    assert measure.runt_pulses(t, v, 1.8, 403.5e6) == 1


def test_runts_garbled_input_fails():
    t, v = pulse_train([1.24e-9] * 4)
    with pytest.raises(MeasureError):
        measure.runt_pulses(t, v[:-1], 1.8, 403.5e6)
    with pytest.raises(MeasureError):
        measure.runt_pulses(t, v, 1.8, 0.0)


def burst_record(chatter=False, drop=False, no_det=False):
    """Two bursts at 0 and 1 us: DET rises 90 ns after each start and TQ 380 ns after DET."""
    t = np.arange(0, 2e-6, 1e-9)
    det, tq = np.zeros_like(t), np.zeros_like(t)
    for start in (0.0, 1e-6):
        if not no_det or start == 0.0:
            det[(t >= start + 90e-9) & (t < start + 600e-9)] = 1.8
        tq[(t >= start + 470e-9) & (t < start + 650e-9)] = 1.8
    if chatter:
        det[(t >= 95e-9) & (t < 97e-9)] = 0.0
    if drop:
        det[(t >= 1.3e-6) & (t < 1.6e-6)] = 0.0
    return t, det, tq


def test_early_releases_clean_bursts():
    assert measure.early_releases(*burst_record(), 1.8) == 0


def test_early_releases_count_chatter_and_a_dropped_det():
    assert measure.early_releases(*burst_record(chatter=True), 1.8) == 1
    assert measure.early_releases(*burst_record(drop=True), 1.8) == 1
    assert measure.early_releases(*burst_record(chatter=True, drop=True), 1.8) == 2


def test_early_releases_swapped_signals_fail():
    t, det, tq = burst_record()
    with pytest.raises(MeasureError):
        measure.early_releases(t, tq, det, 1.8)


def test_early_releases_tq_without_det_fails():
    with pytest.raises(MeasureError):
        measure.early_releases(*burst_record(no_det=True), 1.8)
    t, det, tq = burst_record()
    with pytest.raises(MeasureError):
        measure.early_releases(t, det[:-5], tq, 1.8)
