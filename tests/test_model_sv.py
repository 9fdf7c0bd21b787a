"""Real-number model and the controller testbench around it."""

import importlib.util
import math
import re
import subprocess
from pathlib import Path

import pytest

from test_prbs import reference_bits

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
SOURCES = [
    ROOT / "rtl" / "controller.sv",
    ROOT / "model" / "oneqt_model.sv",
    ROOT / "tests" / "controller" / "controller_tb.sv",
]

DRIVE_SOURCES = [ROOT / "model" / "oneqt_model.sv", ROOT / "tests" / "model" / "drive_tb.sv"]

spec = importlib.util.spec_from_file_location("controller_bench", ROOT / "tests" / "controller" / "bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    print("model: compiling the controller testbench")
    vvp = tmp_path_factory.mktemp("model") / "controller_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp), *map(str, SOURCES)], check=True)
    return vvp


@pytest.fixture(scope="module")
def drive(tmp_path_factory):
    print("model: compiling the drive testbench")
    vvp = tmp_path_factory.mktemp("drive") / "drive_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp), *map(str, DRIVE_SOURCES)], check=True)
    return vvp


def simulate(vvp, *plusargs):
    return subprocess.run(["vvp", "-n", str(vvp), *plusargs], capture_output=True, text=True, timeout=300)


def figures(result):
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}


def read_params(path):
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields:
            values[fields[0]] = float(fields[1])
    return values


def written(tmp_path, lines):
    path = tmp_path / "case.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def hand_latency_ns(p):
    """Tail delay, logistic growth from the noise floor to the firing amplitude, comparator delay."""
    rise = p["comparator_rise_v"] - p["envelope_quiet_v"]
    gain, knee = p["envelope_gain_per_v"], p["envelope_knee_v"]
    firing = (rise / knee + math.sqrt((rise / knee) ** 2 + 4 * gain * rise)) / (2 * gain)
    steady, noise = p["amplitude_steady_v"], p["noise_amplitude_v"]
    growth_us = math.log((steady / noise - 1) / (steady / firing - 1)) / p["growth_per_us"]
    return p["tail_on_delay_ns"] + 1e3 * growth_us + p["comparator_delay_ns"]


def driven(vvp, tmp_path, params, stop_ns, **times):
    """Trace of the model under direct drive, one column list a signal name."""
    trace = tmp_path / "drive.txt"
    plusargs = [f"+params={params}", f"+trace={trace}", f"+stop_ns={stop_ns}"]
    plusargs += [f"+{name}={value}" for name, value in times.items()]
    result = simulate(vvp, *plusargs)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = trace.read_text().splitlines()
    names = lines[0].split()
    rows = [[float(field) for field in line.split()] for line in lines[1:]]
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def at(trace, name, time_ns):
    return trace[name][trace["t_ns"].index(time_ns)]


def law_time_ns(p, start, end, level):
    """Time of the logistic law from start to end, either side of its level."""
    def primitive(a):
        return math.log(a) - math.log(abs(1 - a / level))
    return 1e3 * (primitive(end) - primitive(start)) / p["growth_per_us"]


# Start-up latency


def test_latency_matches_the_hand_calculation(testbench):
    path = CASES / "instant_envelope.params"
    expected = hand_latency_ns(read_params(path))
    print(f"model: hand latency {expected:.2f} ns")
    assert expected == pytest.approx(147.0, abs=0.1)
    latency = figures(simulate(testbench, "+mode=start", f"+params={path}"))["latency_ns"]
    assert latency == pytest.approx(expected, abs=2.0)


def test_typical_and_slow_sets_sit_at_the_budget(testbench):
    typical = figures(simulate(testbench, "+mode=start", f"+params={CASES / 'typical.params'}"))["latency_ns"]
    slow = figures(simulate(testbench, "+mode=start", f"+params={CASES / 'slow.params'}"))["latency_ns"]
    print(f"model: latency {typical:.2f} ns typical, {slow:.2f} ns slow")
    assert typical == pytest.approx(120, abs=5)
    assert slow == pytest.approx(260, abs=5)


def test_trace_columns(testbench, tmp_path):
    trace = tmp_path / "start.txt"
    path = CASES / "instant_envelope.params"
    latency = figures(simulate(testbench, "+mode=start", f"+params={path}", f"+trace={trace}"))["latency_ns"]
    lines = trace.read_text().splitlines()
    assert lines[0].split() == ["t_ns", "sbb", "det", "amplitude_v", "venv_v", "vcap_v"]
    rows = [[float(field) for field in line.split()] for line in lines[1:]]
    assert [row[0] for row in rows] == list(range(601))
    assert rows[0][3] == pytest.approx(50e-6)
    assert rows[49][1] == 0 and rows[51][1] == 1
    first_det = next(row[0] for row in rows if row[2] == 1)
    assert first_det == math.ceil(50 + latency)
    assert max(row[3] for row in rows) == pytest.approx(0.4, rel=1e-3)

    # Timer charges from the DET rise and discharges after 1.08 V
    vcap = {int(row[0]): row[5] for row in rows}
    start = first_det
    assert vcap[start - 1] == 0.0
    assert (vcap[start + 300] - vcap[start + 100]) / 0.2 == pytest.approx(3.1, rel=1e-2)
    peak = max(vcap, key=vcap.get)
    assert vcap[peak] == pytest.approx(1.08, abs=0.01)
    assert (vcap[peak + 5] - vcap[peak + 50]) / 0.045 == pytest.approx(5.42, rel=1e-3)


def test_start_without_detection_fails(testbench, tmp_path):
    lines = (CASES / "instant_envelope.params").read_text().splitlines()
    lines = [line for line in lines if not line.startswith(("comparator_rise_v", "comparator_fall_v"))]
    path = written(tmp_path, lines + ["comparator_rise_v 2.0", "comparator_fall_v 1.9"])
    result = simulate(testbench, "+mode=start", f"+params={path}")
    assert result.returncode != 0
    assert "did not rise" in result.stdout + result.stderr
    assert "latency_ns" not in result.stdout


# Sustain current


def test_sustain_settles_at_its_amplitude(drive, tmp_path):
    path = CASES / "typical.params"
    p = read_params(path)
    trace = driven(drive, tmp_path, path, 600, sbb_rise_ns=50, sustain_rise_ns=300)
    start, sustain = at(trace, "amplitude_v", 299.5), at(trace, "amplitude_v", 599.5)
    print(f"model: {start * 1e3:.1f} mV at the start current, {sustain * 1e3:.1f} mV at the sustain current")
    assert start == pytest.approx(p["amplitude_steady_v"], abs=1e-5)
    assert sustain == pytest.approx(p["amplitude_sustain_v"], abs=1e-5)
    assert sustain == pytest.approx(0.82 * start, rel=1e-3)


def test_sustain_fall_follows_the_law_after_its_delay(drive, tmp_path):
    path = CASES / "instant_envelope.params"
    p = read_params(path)
    start, level = p["amplitude_steady_v"], p["amplitude_sustain_v"]
    edge = 400
    trace = driven(drive, tmp_path, path, 600, sbb_rise_ns=50, sustain_rise_ns=edge)
    middle = 0.5 * (start + level)
    expected = edge + p["sustain_delay_ns"] + law_time_ns(p, start, middle, level)
    times, amplitudes = trace["t_ns"], trace["amplitude_v"]
    index = next(i for i, t in enumerate(times) if t > edge and amplitudes[i] < middle)
    crossing = times[index - 1] + (amplitudes[index - 1] - middle) / (amplitudes[index - 1] - amplitudes[index]) * 0.5
    print(f"model: sustain midpoint at {crossing:.2f} ns, law {expected:.2f} ns")
    assert expected - edge == pytest.approx(5 + 7.5, abs=0.1)
    assert crossing == pytest.approx(expected, abs=0.6)
    assert at(trace, "amplitude_v", edge + p["sustain_delay_ns"] - 0.5) == start


def test_sustain_returns_to_the_start_amplitude(drive, tmp_path):
    path = CASES / "typical.params"
    p = read_params(path)
    trace = driven(drive, tmp_path, path, 700, sbb_rise_ns=50, sustain_rise_ns=250, sustain_fall_ns=450)
    assert at(trace, "amplitude_v", 449.5) == pytest.approx(p["amplitude_sustain_v"], abs=1e-5)
    assert at(trace, "amplitude_v", 699.5) == pytest.approx(p["amplitude_steady_v"], abs=1e-5)


def test_sustain_pulse_shorter_than_its_delay_is_lost(drive, tmp_path):
    path = CASES / "slow.params"
    p = read_params(path)
    trace = driven(drive, tmp_path, path, 800, sbb_rise_ns=50, sustain_rise_ns=600, sustain_fall_ns=606)
    assert p["sustain_delay_ns"] > 6
    assert set(trace["amplitude_v"][trace["t_ns"].index(600):]) == {p["amplitude_steady_v"]}


def test_sustain_from_the_sbb_edge_sets_the_steady_level(drive, tmp_path):
    path = CASES / "typical.params"
    p = read_params(path)
    trace = driven(drive, tmp_path, path, 400, sbb_rise_ns=50, sustain_rise_ns=0)
    assert max(trace["amplitude_v"]) == pytest.approx(p["amplitude_sustain_v"], abs=1e-5)


def test_tq_cuts_the_tail(drive, tmp_path):
    path = CASES / "typical.params"
    p = read_params(path)
    trace = driven(drive, tmp_path, path, 800, clr_fall_ns=40, sbb_rise_ns=50, sustain_rise_ns=250)
    times = trace["t_ns"]
    tq_rise = next(t for t, tq in zip(times, trace["tq"]) if tq == 1)
    det_rise = next(t for t, det in zip(times, trace["det"]) if det == 1)
    print(f"model: DET at {det_rise:.1f} ns, TQ at {tq_rise:.1f} ns")
    assert tq_rise - det_rise == pytest.approx(1e3 * p["timer_high_v"] / p["timer_charge_v_per_us"], abs=1.5)
    later = tq_rise + p["tail_off_delay_ns"] + 10
    expected = p["amplitude_sustain_v"] * math.exp(-p["decay_per_us"] * 1e-2)
    assert at(trace, "amplitude_v", later) == pytest.approx(expected, rel=0.05)
    assert at(trace, "sbb", later) == 1 and at(trace, "en_bias", later) == 1


@pytest.mark.parametrize("name", ["typical", "slow"])
def test_det_holds_through_the_sustain_fall(drive, tmp_path, name):
    # Sustain rises three clocks after DET, as the controller raises it with SAMPLE
    path = CASES / f"{name}.params"
    first = driven(drive, tmp_path, path, 600, sbb_rise_ns=50)
    det_rise = next(t for t, det in zip(first["t_ns"], first["det"]) if det == 1)
    trace = driven(drive, tmp_path, path, 1200, clr_fall_ns=40, sbb_rise_ns=50, sustain_rise_ns=det_rise + 94)
    times, det, tq = trace["t_ns"], trace["det"], trace["tq"]
    tq_rise = next(t for t, value in zip(times, tq) if value == 1)
    held = [value for t, value in zip(times, det) if det_rise + 1 <= t <= tq_rise]
    low_venv = min(v for t, v in zip(times, trace["venv_v"]) if det_rise + 1 <= t <= tq_rise)
    print(f"model: {name} DET from {det_rise:.1f} to TQ at {tq_rise:.1f} ns, lowest envelope {low_venv:.4f} V")
    assert set(held) == {1}
    assert low_venv > read_params(path)["comparator_fall_v"]


# Parameter file


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda lines: [line for line in lines if not line.startswith("decay_per_us")], "lacks decay_per_us"),
        (lambda lines: lines + ["decay_rate_per_us 300"], "unknown parameter decay_rate_per_us"),
        (lambda lines: [line.replace("80", "8O") if line.startswith("growth") else line for line in lines],
         "has no number"),
        (lambda lines: [line.replace("80", "1.2.3") if line.startswith("growth") else line for line in lines],
         "has no number"),
        (lambda lines: [line.replace("80", "inf") if line.startswith("growth") else line for line in lines],
         "has no number"),
        (lambda lines: [line.replace("80", "1e999") if line.startswith("growth") else line for line in lines],
         "is not finite"),
        (lambda lines: lines + ["growth_per_us 90"], "already given"),
        (lambda lines: lines + ["carrier_mhz"], "expected a name and a value"),
        (lambda lines: [line.replace("80", "-80") if line.startswith("growth") else line for line in lines],
         "must be positive"),
        (lambda lines: [line.replace("1.01", "1.05") if line.startswith("comparator_fall") else line
                        for line in lines], "must be below comparator_rise_v"),
        (lambda lines: [line for line in lines if not line.startswith("amplitude_sustain_v")],
         "lacks amplitude_sustain_v"),
        (lambda lines: [line for line in lines if not line.startswith("sustain_delay_ns")], "lacks sustain_delay_ns"),
        (lambda lines: [line.replace("0.328", "0.45") if line.startswith("amplitude_sustain") else line
                        for line in lines], "must not be above amplitude_steady_v"),
        (lambda lines: [line.replace("5", "-5") if line.startswith("sustain_delay") else line for line in lines],
         "must not be negative"),
        (lambda lines: [line.replace("0.328", "0") if line.startswith("amplitude_sustain") else line
                        for line in lines], "must be positive"),
    ],
    ids=["missing", "unknown", "letter", "two_points", "inf", "overflow", "duplicate", "no_value", "negative",
         "hysteresis", "no_sustain", "no_sustain_delay", "sustain_above_start", "sustain_delay_negative",
         "sustain_zero"],
)
def test_bad_parameter_file_fails(testbench, tmp_path, change, message):
    lines = (CASES / "instant_envelope.params").read_text().splitlines()
    path = written(tmp_path, change(lines))
    result = simulate(testbench, "+mode=start", f"+params={path}")
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "latency_ns" not in result.stdout


def test_missing_parameter_file_fails(testbench, tmp_path):
    for plusargs in [["+mode=start"], ["+mode=start", f"+params={tmp_path / 'absent.params'}"]]:
        result = simulate(testbench, *plusargs)
        assert result.returncode != 0
        assert "parameter file" in result.stdout + result.stderr


# Record


def test_record_of_200_bits(testbench):
    path = CASES / "typical.params"
    record = figures(simulate(testbench, "+mode=record", f"+params={path}", "+bits=200"))
    print(f"model: record {record}")
    p = read_params(path)
    charge_us = p["timer_high_v"] / p["timer_charge_v_per_us"]
    discharge_us = (p["timer_high_v"] - p["timer_low_v"]) / p["timer_discharge_v_per_us"]
    assert record["bits"] == 200
    assert record["ones"] == sum(reference_bits(200))
    assert record["check_failures"] == 0
    assert record["unknown_outputs"] == 0
    assert record["error_entries"] == 0
    assert record["lost_bits"] == 0
    assert record["quench_share"] == pytest.approx(discharge_us / (charge_us + discharge_us), abs=0.005)
    assert 400 < record["tail_on_ns"] < 700


def test_record_counts_missed_ones(testbench, tmp_path):
    # A comparator that never fires loses every one and enters ERROR on each
    lines = (CASES / "typical.params").read_text().splitlines()
    lines = [line for line in lines if not line.startswith(("comparator_rise_v", "comparator_fall_v"))]
    path = written(tmp_path, lines + ["comparator_rise_v 2.0", "comparator_fall_v 1.9"])
    result = simulate(testbench, "+mode=record", f"+params={path}", "+bits=40")
    assert result.returncode != 0
    record = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    ones = sum(reference_bits(40))
    assert record["lost_bits"] == ones
    assert record["check_failures"] == 0
    assert record["error_entries"] > 0
    assert "no timer cycle" in result.stdout + result.stderr


def test_directed_cases_pass(testbench):
    directed = figures(simulate(testbench, "+mode=directed", f"+params={CASES / 'typical.params'}"))
    assert directed == {"failures": 0, "unknown_outputs": 0}


def test_unknown_mode_fails(testbench):
    result = simulate(testbench, "+mode=replay", f"+params={CASES / 'typical.params'}")
    assert result.returncode != 0


# Bench output


GOOD_RECORD = """bits = 2000
ones = 903
error_entries = 0
lost_bits = 0
tail_on_ns = 539.02
quench_share = 0.3298
check_failures = 0
unknown_outputs = 0
"""


def test_bench_reads_a_record():
    record = bench.parse_figures("pass a case\n" + GOOD_RECORD, bench.RECORD_FIGURES)
    assert record["ones"] == 903
    assert record["tail_on_ns"] == pytest.approx(539.02)


@pytest.mark.parametrize(
    "text",
    [
        GOOD_RECORD.replace("lost_bits = 0\n", ""),
        GOOD_RECORD.replace("ones = 903", "ones = 9o3"),
        GOOD_RECORD.replace("ones = 903", "ones = 903.5"),
        GOOD_RECORD.replace("quench_share = 0.3298", "quench_share = nan"),
        GOOD_RECORD + "ones = 903\n",
        GOOD_RECORD + "failures = 0\n",
        GOOD_RECORD.replace("error_entries = 0", "error_entries =0"),
        "",
    ],
    ids=["missing", "letter", "fraction", "nan", "twice", "unexpected", "spacing", "empty"],
)
def test_bench_rejects_garbled_output(text):
    with pytest.raises(bench.BenchError):
        bench.parse_figures(text, bench.RECORD_FIGURES)


def test_bench_fails_without_testbench(tmp_path, capsys):
    assert bench.main([str(tmp_path / "absent.vvp"), str(CASES / "typical.params")]) != 0
    assert "failures =" not in capsys.readouterr().out
