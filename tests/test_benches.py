"""Bench post-processing and rig on synthetic inputs."""

import numpy as np
import pytest

from oneqt import rig
from oneqt.benches import divider_rest, feedthrough, startup
from oneqt.measure import MeasureError
from oneqt.spice import SimulationError, Setting, figures, table


def write_wave(path, t, *signals):
    columns = []
    for signal in signals:
        columns += [t, signal]
    np.savetxt(path, np.column_stack(columns))


def divider_output(duty, carrier=403.5e6, stop=400e-9, step=2e-12, supply=1.8):
    t = np.arange(0, stop, step)
    return t, supply * ((t * carrier) % 1 < duty)


@pytest.mark.parametrize("duty, expected", [(0.53, -20.2), (0.47, -20.2), (0.6, -10.2)])
def test_feedthrough_known_duty(tmp_path, duty, expected):
    t, v = divider_output(duty)
    write_wave(tmp_path / "rfout.txt", t, v)
    carrier, level, measured = feedthrough.spur(tmp_path / "rfout.txt", 1.8)
    assert carrier == pytest.approx(403.5e6, rel=1e-4)
    assert level == pytest.approx(expected, abs=0.4)
    assert measured == pytest.approx(duty, abs=0.005)


def test_feedthrough_clean_divider_is_low(tmp_path):
    t, v = divider_output(0.5)
    write_wave(tmp_path / "rfout.txt", t, v)
    assert feedthrough.spur(tmp_path / "rfout.txt", 1.8)[1] < -40


def test_feedthrough_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        feedthrough.spur(tmp_path / "rfout.txt", 1.8)


def test_feedthrough_stopped_divider_fails(tmp_path):
    t = np.arange(0, 400e-9, 10e-12)
    write_wave(tmp_path / "rfout.txt", t, np.where(t < feedthrough.SETTLE + 10e-9, 1.8 * ((t * 403.5e6) % 1 < 0.5), 0.0))
    with pytest.raises(MeasureError):
        feedthrough.spur(tmp_path / "rfout.txt", 1.8)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "bad.txt").write_text("1 2 3\n4 5 6\n7 8 9\n")
    with pytest.raises(SimulationError):
        table(tmp_path / "bad.txt", 1)


def test_figures_reads_last_value_and_misses():
    text = "latency_ns = 120.5\nnoise\nlatency_ns = 130.25\nother = 1e-3\ndet_peak            =  1.800000e+00 at=  1.100000e-07\n"
    assert figures(text, "latency_ns", "other", "det_peak") == [130.25, 1e-3, 1.8]
    with pytest.raises(SimulationError):
        figures(text, "spur_dbc")
    with pytest.raises(SimulationError):
        figures("det_peak = failed\n", "det_peak")


def test_setting_needs_signoff():
    with pytest.raises(SimulationError):
        Setting({})


def test_code_bits_lowest_first():
    assert rig.bits(340, 10) == [0, 0, 1, 0, 1, 0, 1, 0, 1, 0]
    assert rig.bits(1, 5) == [1, 0, 0, 0, 0]
    with pytest.raises(ValueError):
        rig.bits(32, 5)


def test_pwl_has_real_edges():
    text = rig.pwl([(0, 0), (300e-9, 1), (340e-9, 0)], 1.8)
    assert text == "PWL(0 0 3e-07 0 3.001e-07 1.8 3.4e-07 1.8 3.401e-07 0)"


def test_noise_sigma_of_a_kilohm():
    density = rig.thermal_density(1000.0, 308.15)
    assert density == pytest.approx(4.125e-12, rel=1e-3)
    assert rig.noise_sigma(density, 10e-12) == pytest.approx(0.922e-6, rel=1e-3)
    assert rig.noise_sigma(density, 40e-12) == pytest.approx(0.461e-6, rel=1e-3)
    with pytest.raises(ValueError):
        rig.noise_sigma(0.0)


def noise_values(text):
    numbers = [float(word) for word in text.split("PWL(")[1].rstrip(")").split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_noise_source_is_seeded_and_sized():
    first = rig.noise_source(1e-6, [100e-9], seed=7)
    assert first == rig.noise_source(1e-6, [100e-9], seed=7)
    assert first != rig.noise_source(1e-6, [100e-9], seed=8)
    times, values = noise_values(first)
    inside = values[1:-1]
    assert inside.size == round(rig.NOISE_WINDOW / rig.NOISE_STEP)
    assert np.std(inside) == pytest.approx(1e-6, rel=0.05)
    assert times[1] == pytest.approx(100e-9) and times[-1] == pytest.approx(100e-9 + rig.NOISE_WINDOW)
    assert values[-1] == 0.0


def test_noise_windows_must_not_overlap():
    with pytest.raises(ValueError):
        rig.noise_source(1e-6, [100e-9, 150e-9], seed=1)


def test_noise_window_from_zero():
    times, values = noise_values(rig.noise_source(1e-6, [0.0], seed=3))
    assert times[0] == 0.0 and values[0] != 0.0
    assert np.all(np.diff(times) > 0)


def rest_record(bursts=4, lone_edge=None, step=0.02e-9, cut=None):
    """EN_DIV high for 100 ns in each of the bench's bursts, RFOUT sending 40 whole cycles at 403.5 MHz only then.

    With cut, the first burst's RFOUT stops that long into a high pulse instead."""
    t = np.arange(0, 11.3e-6, step)
    enable, rfout = np.zeros_like(t), np.zeros_like(t)
    period = 1 / 403.5e6
    for index in range(bursts):
        begin = 0.65e-6 + index * 2.7e-6
        enable[(t > begin) & (t < begin + 100e-9)] = 1.8
        end = begin + (20.15 * period if cut and index == 0 else 40 * period)
        inside = (t > begin) & (t < end)
        rfout[inside] = 1.8 * (((t[inside] - begin) / period) % 1 < 0.5)
    if lone_edge is not None:
        rfout[(t > lone_edge) & (t < lone_edge + 1e-9)] = 1.8
    return t, rfout, enable


def test_divider_rest_clean(tmp_path):
    write_wave(tmp_path / "rest.txt", *rest_record())
    faults, intervals, cycles, runts = divider_rest.rest(tmp_path / "rest.txt", 1.8)
    assert (faults, intervals, runts) == (0, 5, 0)
    assert 39 <= cycles <= 41


def test_divider_rest_runt_at_a_stop(tmp_path):
    write_wave(tmp_path / "rest.txt", *rest_record(cut=True))
    assert divider_rest.rest(tmp_path / "rest.txt", 1.8)[3] == 1


def test_divider_rest_lone_edge(tmp_path):
    write_wave(tmp_path / "rest.txt", *rest_record(lone_edge=2e-6))
    assert divider_rest.rest(tmp_path / "rest.txt", 1.8)[0] == 1


def test_divider_rest_missing_burst_fails(tmp_path):
    write_wave(tmp_path / "rest.txt", *rest_record(bursts=3))
    with pytest.raises(MeasureError):
        divider_rest.rest(tmp_path / "rest.txt", 1.8)
    with pytest.raises(SimulationError):
        divider_rest.rest(tmp_path / "missing.txt", 1.8)


def test_startup_margin_known_answer():
    assert startup.margin(-0.5e-3, 0.1e-3) == pytest.approx(0.6e-3 / 1.1e-3)
    assert startup.margin(0.1e-3, 0.1e-3) == 0
    with pytest.raises(MeasureError):
        startup.margin(float("nan"), 0.1e-3)


def test_feedthrough_garbled_file_fails(tmp_path):
    (tmp_path / "rfout.txt").write_text("1 2 3\n4 5 6\n7 8 9\n")
    with pytest.raises(SimulationError):
        feedthrough.spur(tmp_path / "rfout.txt", 1.8)


def test_feedthrough_bench_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert feedthrough.main() == 1


def test_sustain_ratio_known_answer_and_order():
    assert startup.sustain_ratio(1.7e-3, 1.4e-3, 0.1e-3) == pytest.approx(1.3 / 1.6)
    assert startup.sustain_ratio(1.4e-3, 1.7e-3, 0.1e-3) == pytest.approx(1.6 / 1.3)


def test_sustain_ratio_needs_a_start_current():
    with pytest.raises(MeasureError):
        startup.sustain_ratio(0.1e-3, 0.1e-3, 0.1e-3)
    with pytest.raises(MeasureError):
        startup.sustain_ratio(float("nan"), 1.4e-3, 0.1e-3)
