"""Real-number model from block runs, against one transistor start, and its 10,000-bit record."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .. import fit, measure, rig
from ..spice import ROOT, Setting, SimulationError, run, table
from ..trim import TrimError
from . import common, startup

EDGE = 50e-9
SUSTAIN_AT = 300e-9
QUENCH_AT = 500e-9
TANK_DIFFERENTIAL_OHMS = 1000.0
NOISE_LEAD = 30e-9
DRIVE_AMPS = [0.33e-3, 0.08e-3, 0.16e-3, 0.5e-3, 0.75e-3]
DRIVE_HOLD = 60e-9
QUIET_HOLD = 40e-9
RAMP_RISE = 0.2
RAMP_BELOW = 0.05
RAMP_UP = (100e-9, 1100e-9)
RAMP_DOWN = (1200e-9, 1700e-9)
STEP_AT = 1800e-9
STEP_RISE = 0.15
FALL_AT = 1950e-9
BITS = 10000
SOURCES = ["model/oneqt_model.sv", "rtl/controller.sv"]
TESTBENCH = "tests/controller/controller_tb.sv"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def tank_frequency(setting, code):
    """Small-signal tank resonance at the corner's supply and temperature."""
    return 2 * common.ac_carrier(setting, code, setting.vdd, setting.temp)


def oscillator(setting, code, resonance, floor_target):
    """Start from a seed sine, settle, step to the sustain current, settle, then quench.

    The seed holds the quiet tank near its thermal amplitude, so that the start spends as long in each
    stretch after the sBB edge as a start from noise does. The tank grows faster in the first 20 ns or
    so than later, so a start from a larger seed reaches the detect amplitude early and overstates the growth."""
    name = "block_oscillator"
    seed_amps = 2 * floor_target / TANK_DIFFERENTIAL_OHMS
    controls = dict(common.ALL_ON, SBB=rig.pwl([(0, 0), (EDGE, 1)], setting.vdd),
                    SUSTAIN=rig.pwl([(0, 0), (EDGE + SUSTAIN_AT, 1)], setting.vdd), EN_DIV=0, CLR=1,
                    EN_BIAS=rig.pwl([(0, 1), (EDGE + QUENCH_AT, 0)], setting.vdd))
    stop = EDGE + QUENCH_AT + 60e-9
    body = rig.macro(setting.vdd, setting.temp, code, common.NOMINAL_REFERENCE, controls) + f"""
Iseed TANKN TANKP SIN(0 {seed_amps:g} {resonance:g})
.control
save v(tankp) v(tankn) v(xdut.venv)
tran 50p {stop:g} 0 50p
wrdata {name}.txt v(tankp)-v(tankn) v(xdut.venv)
.endc"""
    run(setting, name, body)
    t, tank, _ = table(setting.folder / f"{name}.txt", 2)
    return oscillator_fit(t, tank, resonance, floor_target)


def oscillator_fit(t, tank, resonance, floor_target):
    """Model parameters of the oscillator block run from its differential tank voltage."""
    period = 1 / resonance
    middles, swing = fit.envelope(t, tank, period)
    amplitude = swing / 2

    # Fit the start at the start current
    floor = fit.settled(middles, amplitude, EDGE - 20e-9, EDGE)
    step = EDGE + SUSTAIN_AT
    steady = fit.steady(middles, amplitude, step)
    rate, on_delay = fit.growth(middles, amplitude, floor, steady, EDGE)

    # Refer the start to the thermal amplitude that the model starts from
    # The tail's first nanoseconds grow faster than the law, so a start fitted ahead of the edge
    # is taken as the edge itself.
    on_delay = max(on_delay + fit.growth_time(floor_target, floor, steady, rate), 0.0)

    # Fit the step to the sustain current
    # The model falls to the sustain amplitude at the small-signal rate, so only its delay is fitted.
    quench = EDGE + QUENCH_AT
    sustain = fit.steady(middles, amplitude, quench)
    sustain_delay = fit.sustain_delay(middles, amplitude, steady, sustain, step, rate)
    if sustain_delay < 0:
        raise measure.MeasureError(f"the amplitude falls {-sustain_delay * 1e9:.1f} ns sooner after SUSTAIN than the "
                                   "model's law can")

    # Fit the quench from the sustain current, as in SAMPLE
    decay, off_delay = fit.decay(middles, amplitude, sustain, quench)
    carrier = measure.frequency(t, tank, level=0.0, start=quench - 60e-9, stop=quench) / 2
    print(f"oscillator: seed {floor * 1e3:.2f} mV, growth {rate * 1e-6:.1f} per us from {on_delay * 1e9:.1f} ns, "
          f"steady {steady * 1e3:.0f} mV, sustain {sustain * 1e3:.0f} mV ({sustain / steady:.3f} of it) from "
          f"{sustain_delay * 1e9:.1f} ns, decay {decay * 1e-6:.0f} per us from {off_delay * 1e9:.1f} ns", flush=True)
    return {
        "tail_on_delay_ns": on_delay * 1e9,
        "tail_off_delay_ns": max(off_delay, 0.0) * 1e9,
        "growth_per_us": rate * 1e-6,
        "amplitude_steady_v": steady,
        "amplitude_sustain_v": sustain,
        "sustain_delay_ns": sustain_delay * 1e9,
        "decay_per_us": decay * 1e-6,
        "carrier_mhz": carrier * 1e-6,
    }


def drive_levels():
    """Times and currents of the stepped drive: quiet, then each level, then off."""
    levels = [(0.0, 0.0)]
    time = QUIET_HOLD
    for amps in DRIVE_AMPS:
        levels.append((time, amps))
        time += DRIVE_HOLD
    levels.append((time, 0.0))
    return levels, time + 100e-9


def envelope(setting, code, resonance):
    """Quiet tank driven by a sine of stepped amplitude: the detector's static law and time constants."""
    name = "block_envelope"
    levels, stop = drive_levels()
    points = ["0 0"]
    for (time, amps), (_, before) in zip(levels[1:], levels[:-1]):
        points += [f"{time:.6g} {before:g}", f"{time + rig.EDGE:.6g} {amps:g}"]
    controls = dict(common.ALL_ON, SBB=0, EN_DIV=0, CLR=1)
    body = rig.macro(setting.vdd, setting.temp, code, common.NOMINAL_REFERENCE, controls) + f"""
Vlevel level 0 PWL({' '.join(points)})
Bdrive TANKN TANKP I=v(level)*sin(2*pi*{resonance:g}*time)
.control
save v(tankp) v(tankn) v(xdut.venv)
tran 50p {stop:g} 0 50p
wrdata {name}.txt v(tankp)-v(tankn) v(xdut.venv)
.endc"""
    run(setting, name, body)
    t, tank, venv = table(setting.folder / f"{name}.txt", 2)
    middles, swing = fit.envelope(t, tank, 1 / resonance)
    amplitude = swing / 2

    quiet = fit.settled(t, venv, QUIET_HOLD - 20e-9, QUIET_HOLD)
    amplitudes, rises = [], []
    for time, amps in levels[1:-1]:
        end = time + DRIVE_HOLD
        amplitudes.append(fit.settled(middles, amplitude, end - 20e-9, end))
        rises.append(fit.settled(t, venv, end - 20e-9, end) - quiet)
    gain, knee, worst = fit.detector(amplitudes, rises)

    # Envelope lag behind the tank's own settling, on the first step and on the last fall
    first = levels[1][0]
    tank_rise = fit.time_constant(middles, amplitude, first, amplitudes[0])
    rise = fit.time_constant(t, venv, first, quiet + rises[0]) - tank_rise
    last = levels[-1][0]
    tank_fall = fit.time_constant(middles, amplitude, last, 0.0)
    fall = fit.time_constant(t, venv, last, quiet) - tank_fall
    print(f"envelope: quiet {quiet:.4f} V, gain {gain:.3f} per V, knee {knee * 1e3:.0f} mV (worst misfit "
          f"{worst * 1e3:.1f} mV), rise {rise * 1e9:.2f} ns, fall {fall * 1e9:.2f} ns", flush=True)
    for a, r in zip(amplitudes, rises):
        print(f"envelope: {a * 1e3:.1f} mV per side gives {r * 1e3:.1f} mV", flush=True)
    return {
        "envelope_quiet_v": quiet,
        "envelope_gain_per_v": gain,
        "envelope_knee_v": knee,
        "envelope_rise_ns": max(rise, 0.1e-9) * 1e9,
        "envelope_fall_ns": max(fall, 0.1e-9) * 1e9,
    }


def detector_deck(setting, code, rtrim, quiet):
    """Comparator and timer fed from the idle core's sinks, VENV from a ramp and a step through 500 Ohm."""
    supply = setting.vdd
    high, low = quiet + RAMP_RISE, quiet - RAMP_BELOW
    rest = RAMP_DOWN[1] + 50e-9
    venv = (f"PWL(0 {quiet:g} {RAMP_UP[0]:g} {quiet:g} {RAMP_UP[1]:g} {high:g} {RAMP_DOWN[0]:g} {high:g} "
            f"{RAMP_DOWN[1]:g} {low:g} {rest:g} {low:g} {rest + rig.EDGE:g} {quiet:g} "
            f"{STEP_AT:g} {quiet:g} {STEP_AT + rig.EDGE:g} {quiet + STEP_RISE:g} "
            f"{FALL_AT:g} {quiet + STEP_RISE:g} {FALL_AT + rig.EDGE:g} {low:g})")
    lines = [
        f".include \"{ROOT / 'benches' / 'tank.spice'}\"",
        f".temp {setting.temp}",
        f"Vsupply VDD 0 {supply}",
        "Iref VDD IREF 10u",
        "Xtank TANKP TANKN VDD tank",
        "Cload RFOUT 0 100f",
        f"Vvenv venv_in 0 {venv}",
        f"Rvenv venv_in VENV {rig.SOURCE_OHMS}",
    ]
    pins = {f"FTRIM{index}": bit for index, bit in enumerate(rig.bits(code, rig.FREQUENCY_BITS))}
    pins |= {"EN_BIAS": 1, "SBB": 0, "SUSTAIN": 0, "EN_DIV": 0, "GUARD": 0}
    for pin, level in pins.items():
        lines += [f"V{pin.lower()} {pin.lower()}_in 0 DC {level * supply:g}", f"R{pin.lower()} {pin.lower()}_in {pin} {rig.SOURCE_OHMS}"]
    timed = {f"RTRIM{index}": rig.pwl([(0, 1), (rig.RELEASE_TIME, bit)], supply)
             for index, bit in enumerate(rig.bits(rtrim, rig.REFERENCE_BITS))}
    timed["CLR"] = rig.pwl([(0, 1), (50e-9, 0)], supply)
    for pin, source in timed.items():
        lines += [f"V{pin.lower()} {pin.lower()}_in 0 {source}", f"R{pin.lower()} {pin.lower()}_in {pin} {rig.SOURCE_OHMS}"]
    frequency_pins = " ".join(f"FTRIM{index}" for index in range(rig.FREQUENCY_BITS))
    reference_pins = " ".join(f"RTRIM{index}" for index in range(rig.REFERENCE_BITS))
    lines += [
        f"Xcore IREF EN_BIAS SBB SUSTAIN EN_DIV TQ {frequency_pins} TANKP TANKN RFOUT VENV_IDLE IB_CMP IB_TMR VDD 0 oneqt_core",
        f"Xcomparator VENV IB_CMP {reference_pins} GUARD DET VDD 0 comparator",
        "Xtimer DET CLR IB_TMR TQ VDD 0 timer",
        "Cq TQ 0 10f",
    ]
    return "\n".join(lines)


def detector(setting, code, rtrim, quiet):
    """Comparator's thresholds and delay on a ramp and a step, and the timer's slopes and thresholds."""
    name = "block_detector"
    stop = FALL_AT + 100e-9
    body = detector_deck(setting, code, rtrim, quiet) + f"""
.control
save v(venv) v(det) v(tq) v(xtimer.cap)
tran 100p {stop:g} 0 100p
wrdata {name}.txt v(venv) v(det) v(tq) v(xtimer.cap)
.endc"""
    run(setting, name, body)
    t, venv, det, tq, cap = table(setting.folder / f"{name}.txt", 4)
    half = setting.vdd / 2

    # Comparator: delays on the steps, then thresholds on the ramps less their travel in each delay
    rise_delay = measure.first_rise(t, det, half, after=STEP_AT) - STEP_AT
    falls = measure.crossings(t, det, half, "fall")
    falls = falls[falls > FALL_AT]
    if falls.size == 0:
        raise measure.MeasureError("DET did not fall on the step below the quiet level")
    fall_delay = float(falls[0]) - FALL_AT
    rise_fire = measure.first_rise(t, det, half, after=RAMP_UP[0])
    if rise_fire > RAMP_UP[1]:
        raise measure.MeasureError("DET did not rise on the up ramp")
    up_slope = RAMP_RISE / (RAMP_UP[1] - RAMP_UP[0])
    down_slope = -(RAMP_RISE + RAMP_BELOW) / (RAMP_DOWN[1] - RAMP_DOWN[0])
    threshold_rise = fit.threshold(t, venv, det, half, "rise", RAMP_UP[0], up_slope, rise_delay)
    threshold_fall = fit.threshold(t, venv, det, half, "fall", RAMP_DOWN[0], down_slope, fall_delay)
    down_falls = measure.crossings(t, det, half, "fall")
    if np.count_nonzero((down_falls > RAMP_DOWN[0]) & (down_falls < STEP_AT)) != 1:
        raise measure.MeasureError("DET did not fall exactly once on the down ramp")
    if not threshold_fall < threshold_rise:
        raise measure.MeasureError("the comparator shows no hysteresis")

    # The model has one delay, and the rise's is the one that sets the latency
    delay = rise_delay

    # Timer: charge from DET, discharge from the Schmitt trigger's rise, both on the capacitor
    tq_rise = measure.first_rise(t, tq, half, after=rise_fire)
    tq_falls = measure.crossings(t, tq, half, "fall")
    tq_falls = tq_falls[tq_falls > tq_rise]
    if tq_falls.size == 0:
        raise measure.MeasureError("TQ never fell after the first arming")
    tq_fall = float(tq_falls[0])
    timer_high = float(np.max(cap[(t > rise_fire) & (t < tq_fall)]))
    timer_low = float(np.interp(tq_fall, t, cap))
    charge = fit.slope(t, cap, 0.2 * timer_high, 0.8 * timer_high, after=rise_fire)
    peak = float(t[(t > rise_fire) & (t < tq_fall)][np.argmax(cap[(t > rise_fire) & (t < tq_fall)])])
    discharge = -fit.slope(t, cap, timer_low + 0.2 * (timer_high - timer_low), timer_low + 0.8 * (timer_high - timer_low),
                           after=peak)
    if not (charge > 0 and discharge > 0):
        raise measure.MeasureError("the timer's slopes have the wrong sign")
    cycle = tq_fall - rise_fire
    print(f"comparator: rises at {threshold_rise:.4f} V after {rise_delay * 1e9:.2f} ns, falls at {threshold_fall:.4f} V "
          f"after {fall_delay * 1e9:.2f} ns", flush=True)
    print(f"timer: charge {charge * 1e-6:.3f} V/us to {timer_high:.3f} V, discharge {discharge * 1e-6:.3f} V/us "
          f"to {timer_low:.3f} V, cycle {cycle * 1e6:.3f} us", flush=True)
    return {
        "comparator_rise_v": threshold_rise,
        "comparator_fall_v": threshold_fall,
        "comparator_delay_ns": delay * 1e9,
        "timer_charge_v_per_us": charge * 1e-6,
        "timer_discharge_v_per_us": discharge * 1e-6,
        "timer_high_v": timer_high,
        "timer_low_v": timer_low,
    }, cycle


def write_parameters(path, parameters, setting):
    lines = [f"# Model parameters fitted at {setting.corner} ({setting.vdd:g} V, {setting.temp:g} C) by oneqt.benches.model"]
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise measure.MeasureError(f"the fitted {name} is not finite")
        lines.append(f"{name} {value:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(folder):
    """The model, the controller and the testbench in one Icarus image."""
    image = Path(folder) / "model_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in SOURCES + [TESTBENCH]]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return image


def run_model(folder, image, *arguments, minutes=10):
    """One vvp run in the bench's folder; its 'name = value' lines, or an error on any failure."""
    command = ["vvp", "-n", str(image)] + list(arguments)
    name = next((a.split("=", 1)[1] for a in arguments if a.startswith("+mode=")), "model")
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"the model's {name} run went past {minutes} minutes") from None
    text = done.stdout + done.stderr
    (Path(folder) / f"model_{name}.log").write_text(text)
    if done.returncode != 0 or re.search(r"FATAL|\$fatal|^ERROR:", text, re.M):
        raise SimulationError(f"the model's {name} run failed; see model_{name}.log")
    return {key: float(value) for key, value in FIGURE.findall(text)}


def main():
    setting = Setting()
    folder = setting.folder
    try:
        # Trim as on a chip, then the block runs at the corner
        ftrim = common.ac_trim(setting)
        rtrim = common.reference_trim(setting, ftrim)
        resonance = tank_frequency(setting, ftrim)
        thermal = fit.thermal_amplitude(setting.temp + 273.15, resonance, startup.TANK_HENRY)
        parameters = oscillator(setting, ftrim, resonance, thermal)
        parameters["noise_amplitude_v"] = thermal
        parameters |= envelope(setting, ftrim, resonance)
        timing, cycle = detector(setting, ftrim, rtrim, parameters["envelope_quiet_v"])
        parameters |= timing
        write_parameters(folder / "model.params", parameters, setting)

        # Transistor start for the comparison, made apart from the block runs
        # Its noise starts 30 ns (nine tank time constants) ahead of the edge, so the tank is at its
        # thermal amplitude when the tail turns on, as on a chip.
        latency, amplitude, _ = common.start(setting, ftrim, rtrim, setting.vdd, setting.temp, EDGE, name="transistor_start",
                                             noise_lead=NOISE_LEAD)
        if latency is None:
            raise measure.MeasureError("DET never rose in the transistor start")

        # Model start and record in Icarus
        image = compile_model(folder)
        started = run_model(folder, image, "+mode=start", "+params=model.params", "+trace=model_start.txt")
        record = run_model(folder, image, "+mode=record", "+params=model.params", f"+bits={BITS}")
    except (SimulationError, TrimError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    missing = [key for key in ("latency_ns",) if key not in started]
    missing += [key for key in ("bits", "ones", "error_entries", "lost_bits", "tail_on_ns", "quench_share",
                                "check_failures", "unknown_outputs") if key not in record]
    if missing:
        print(f"model: the model runs printed no {', '.join(missing)}", file=sys.stderr)
        return 1
    if record["bits"] != BITS:
        print(f"model: the record holds {record['bits']:.0f} bits, not {BITS}", file=sys.stderr)
        return 1

    print(f"frequency_code = {ftrim}")
    print(f"reference_code = {rtrim}")
    for key, value in parameters.items():
        print(f"{key} = {value:.6g}")
    print(f"timer_cycle_us = {cycle * 1e6:.4f}")
    print(f"transistor_latency_ns = {latency * 1e9:.2f}")
    print(f"transistor_amplitude_at_detect_mv = {amplitude * 1e3:.1f}")
    print(f"model_latency_ns = {started['latency_ns']:.2f}")
    print(f"latency_error_pct = {100 * abs(started['latency_ns'] - latency * 1e9) / (latency * 1e9):.2f}")
    for key in ("bits", "ones", "error_entries", "lost_bits", "check_failures", "unknown_outputs"):
        print(f"{key} = {record[key]:.0f}")
    print(f"tail_on_ns = {record['tail_on_ns']:.2f}")
    print(f"quench_share = {record['quench_share']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
