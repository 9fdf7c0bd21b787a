"""Missed and false detections of one mismatch sample, trimmed and untrimmed."""

import sys

import numpy as np

from .. import fit, measure, rig, trim
from ..session import Session
from ..spice import Setting, SimulationError
from ..trim import TrimError
from . import common, model

FREQUENCY_CODE = 340
QUIET_FROM = rig.RELEASE_TIME + 10e-9
TRIM_HOLD = 130e-9
PROBE_AT = 130e-9
EDGE = 300e-9
RELEASE_LIMIT = 350e-9
DIAGONAL = [(1.7, 20.0), (1.9, 50.0)]
NOISE_WINDOW = 80e-9
NOISE_STEP = 200e-12
MAX_STEP = 1e-9

# The quiet tank and the noise breakpoints need no step limit of their own, and the oscillation's own
# truncation error holds its steps near 25 ps, so the runs take steps of up to 1 ns. Noise samples every
# 200 ps are still white well beyond the 807 MHz tank.

# Forced VENV above the quiet envelope for the release level, falling at the comparator bench's rate
# The release level is taken at 1.7 V and 20 C alone, where it is lowest of the four points in the
# comparator bench's crossings and in a sample run at all four, because each point adds about 11 s.
RELEASE_POINT = (1.7, 20.0)
DRIVE_SIEMENS = 10e-3
RELEASE_QUIET = (40e-9, 60e-9)
RELEASE_SLOPE = -(model.RAMP_RISE + model.RAMP_BELOW) / (model.RAMP_DOWN[1] - model.RAMP_DOWN[0])
RELEASE_TOP = 0.08
RELEASE_BOTTOM = -0.04
RELEASE_UP = (60e-9, 120e-9)
RELEASE_DOWN = (140e-9, 140e-9 + (RELEASE_TOP - RELEASE_BOTTOM) / -RELEASE_SLOPE)
RELEASE_STEP = (RELEASE_DOWN[1] + 20e-9, RELEASE_DOWN[1] + 120e-9)
RELEASE_STEP_LEVELS = (0.15, -0.05)
RELEASE_STOP = RELEASE_STEP[1] + 60e-9

# The tank has settled about 100 ns after the sBB edge, so a quench 200 ns after it releases
# the comparator from the full amplitude, as the controller's QUENCH does.
QUENCH_AT = 200e-9


def step(time, level):
    """PWL points of a driver stepping to a parameter's level at time."""
    return f"{time:.6g} {{supply*{level[0]}}} {time + rig.EDGE:.6g} {{supply*{level[1]}}}"


def deck(sigma_seed):
    """The macro with every control on a parameter, so that one loaded circuit serves every run of the sample."""
    quench = EDGE + QUENCH_AT
    pins = {f"RTRIM{index}": f"PWL(0 {{supply}} {step(rig.RELEASE_TIME, ('1', f'code{index}'))})"
            for index in range(rig.REFERENCE_BITS)}
    pins |= {
        "GUARD": "DC {supply*guard_on}",
        "EN_DIV": "DC {supply*divider_on}",
        "CLR": f"PWL(0 {{supply}} {step(EDGE, ('1', '0'))})",
        "EN_BIAS": f"PWL(0 {{supply}} {step(quench, ('1', '0'))})",
        "SBB": f"PWL(0 0 {step(PROBE_AT, ('0', 'probe_on'))} {step(PROBE_AT + common.PROBE_PULSE, ('probe_on', '0'))} "
               f"{step(EDGE, ('0', 'start_on'))} {step(quench, ('start_on', '0'))})",
    }
    lines = [rig.macro(common.TRIM_SUPPLY, common.TRIM_TEMP, FREQUENCY_CODE, 31, dict.fromkeys(rig.CONTROLS, 0), driven=tuple(pins))]
    lines.append(".param guard_on=1 divider_on=1 probe_on=0 start_on=0 noise_gain=0 drive_gain=0 venv_quiet=0 "
                 + " ".join(f"code{index}=1" for index in range(rig.REFERENCE_BITS)))
    for pin, source in pins.items():
        lines += [f"V{pin.lower()} {pin.lower()}_in 0 {source}", f"R{pin.lower()} {pin.lower()}_in {pin} {rig.SOURCE_OHMS}"]

    # Unit noise voltage into a transconductor, so the noise level is a parameter too
    lines.append(rig.noise_source(1.0, [EDGE], sigma_seed, step=NOISE_STEP, window=NOISE_WINDOW, element="Vnoise NOISE 0"))
    lines.append("Gnoise TANKP TANKN NOISE 0 {noise_gain}")
    lines.append("Itest TANKN TANKP dc 0 ac 1")

    # Transconductor that holds VENV at the quiet envelope plus RAMP, off unless drive_gain is set
    lines.append(f"Vramp RAMP 0 PWL({release_ramp()})")
    lines.append("Bdrive 0 xdut.venv I={drive_gain}*(v(RAMP)+{venv_quiet}-v(xdut.venv))")
    return "\n".join(lines)


def release_ramp():
    """PWL points of VENV above the quiet envelope: hold, rise and fire, the slow fall, then the step that gives the delay."""
    top, bottom = RELEASE_TOP, RELEASE_BOTTOM
    high, low = RELEASE_STEP_LEVELS
    points = [(0, 0), (RELEASE_UP[0], 0), (RELEASE_UP[1], top), (RELEASE_DOWN[0], top), (RELEASE_DOWN[1], bottom),
              (RELEASE_STEP[0], bottom), (RELEASE_STEP[0] + rig.EDGE, high), (RELEASE_STEP[1], high),
              (RELEASE_STEP[1] + rig.EDGE, low)]
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


def release_margin(t, venv, det, supply, quiet):
    """DET's release level above the quiet envelope in mV: VENV at which DET fell on the slow fall, less the fall's
    travel in the delay that the step gives.

    DET must rise on the way up, fall exactly once on the slow fall and fall again after the step."""
    if not isinstance(quiet, (int, float)) or not np.isfinite(quiet):
        raise measure.MeasureError(f"the quiet envelope is not a number: {quiet!r}")
    half = supply / 2
    t, venv, det = measure._check(t, venv, det)
    rises = measure.crossings(t, det, half, "rise")
    if not np.any((rises > RELEASE_UP[0]) & (rises < RELEASE_DOWN[0])):
        raise measure.MeasureError("DET did not rise on the forced envelope")
    falls = measure.crossings(t, det, half, "fall")
    if np.count_nonzero((falls > RELEASE_DOWN[0]) & (falls < RELEASE_STEP[0])) != 1:
        raise measure.MeasureError("DET did not fall exactly once on the slow fall")
    after_step = falls[falls > RELEASE_STEP[1]]
    if after_step.size == 0:
        raise measure.MeasureError("DET did not fall on the step below the quiet envelope")
    delay = float(after_step[0]) - RELEASE_STEP[1]
    level = fit.threshold(t, venv, det, half, "fall", RELEASE_DOWN[0], RELEASE_SLOPE, delay)
    return (level - quiet) * 1e3


def judge(t, sbb, det, tank, supply, start=True):
    """A false fire on the quiet tank, the reason for a missed start (or None) and the latency of a good one.

    A start counts only if DET rises at half the detect amplitude or more and falls within RELEASE_LIMIT of the
    quench. After a false fire the start is not judged and counts as missed."""
    half = supply / 2
    rises = measure.crossings(t, det, half, "rise")
    if np.any((rises > QUIET_FROM) & (rises < EDGE)):
        return True, "DET rose on the quiet tank, so the start is not judged", None
    if not start:
        return False, None, None
    begin = measure.first_rise(t, sbb, half, after=EDGE - 1e-9)
    try:
        fired = measure.first_rise(t, det, half, after=begin)
    except measure.MeasureError:
        return False, "DET never rose", None
    amplitude = measure.amplitude_before(t, tank, fired, 1.5 / (2 * common.TARGET_HZ)) / 2
    if amplitude < common.DETECT_AMPLITUDE / 2:
        return False, f"DET rose at {amplitude * 1e3:.0f} mV per side", None
    falls = measure.crossings(t, det, half, "fall")
    falls = falls[falls > fired]
    if not falls.size or falls[0] > EDGE + QUENCH_AT + RELEASE_LIMIT:
        return False, f"DET did not fall within {RELEASE_LIMIT * 1e9:.0f} ns of the quench", None
    return False, None, fired - begin


class Sample:
    """The runs of one mismatch sample in one ngspice process."""

    def __init__(self, setting):
        self.session = Session(setting, "detect", deck(common.seed(setting)))
        self.latencies = []

    def set(self, rtrim, supply=common.TRIM_SUPPLY, temp=common.TRIM_TEMP, **levels):
        values = dict(guard_on=0, divider_on=0, probe_on=0, start_on=0, noise_gain=0, drive_gain=0) | levels
        values |= {f"code{index}": bit for index, bit in enumerate(rig.bits(rtrim, rig.REFERENCE_BITS))}
        self.session.alter(temp, supply=supply, **values)

    def noise_sigma(self):
        """Noise of the quiet tank at twice the target carrier, from .noise at the trim point."""
        self.set(31, guard_on=1, divider_on=1)
        centre = 2 * common.TARGET_HZ
        self.session.command(f"noise v(tankp,tankn) itest lin 3 {centre * 0.999:g} {centre * 1.001:g}")
        self.session.command("setplot noise1")
        density = self.session.value("inoise_spectrum[1]")
        self.session.command("destroy all")
        if not density > 0:
            raise SimulationError(f"the quiet tank gave a noise density of {density:g}")
        print(f"noise: {density * 1e12:.3f} pA/rtHz across the tank", flush=True)
        return rig.noise_sigma(density, NOISE_STEP)

    def quiet_fires(self, rtrim):
        """Whether DET rises on the quiet tank with GUARD asserted, the code reached from 31."""
        self.set(rtrim, guard_on=1, divider_on=1)
        self.session.command(f"tran {MAX_STEP:g} {TRIM_HOLD:g}")
        t, det = self.session.save("quiet", "v(det)")
        self.session.command("destroy all")
        return bool(np.max(det[t >= QUIET_FROM]) > common.TRIM_SUPPLY / 2)

    def release(self, rtrim, supply, temp):
        """DET's release level above the quiet envelope at one supply and temperature, in mV."""
        self.set(rtrim, supply, temp)
        self.session.command(f"tran {MAX_STEP:g} {RELEASE_QUIET[1]:g}")
        t, venv = self.session.save("release_quiet", "v(xdut.venv)")
        self.session.command("destroy all")
        quiet = fit.settled(t, venv, *RELEASE_QUIET)

        self.set(rtrim, supply, temp, drive_gain=DRIVE_SIEMENS, venv_quiet=quiet)
        self.session.command(f"tran {MAX_STEP:g} {RELEASE_STOP:g}")
        t, venv, det = self.session.save("release", "v(xdut.venv)", "v(det)")
        self.session.command("destroy all")
        margin = release_margin(t, venv, det, supply, quiet)
        print(f"detect: code {rtrim} at {supply:g} V {temp:g} C releases {margin:.2f} mV above the quiet envelope", flush=True)
        return margin

    def start(self, rtrim, supply, temp, sigma, start=True):
        """Quiet hold, the 40 ns sBB probe, then a start quenched QUENCH_AT after the edge.

        The run stops once DET has risen and fallen again. Returns (false fire, reason for a miss or None)."""
        self.set(rtrim, supply, temp, probe_on=1, start_on=int(start), noise_gain=sigma if start else 0)
        half = supply / 2
        stop = EDGE + QUENCH_AT + RELEASE_LIMIT if start else EDGE
        self.session.command(f"stop when v(det) > {half:g}")
        self.session.command(f"tran {MAX_STEP:g} {stop:g}")
        self.session.command("delete all")
        if start and self.session.value("time[length(time)-1]") > EDGE:
            self.session.command(f"stop when v(det) < {half:g}")
            self.session.command("resume")
            self.session.command("delete all")
        t, sbb, det, tank = self.session.save("start", "v(sbb)", "v(det)", "v(tankp)-v(tankn)")
        self.session.command("destroy all")
        fired, reason, latency = judge(t, sbb, det, tank, supply, start)
        if latency is not None:
            print(f"detect: code {rtrim} at {supply:g} V {temp:g} C detects in {latency * 1e9:.1f} ns", flush=True)
            self.latencies.append(latency)
        return fired, reason

    def count(self, label, rtrim, sigma, starts):
        """Misses at the start points and false fires at all four points."""
        misses = false_fires = 0
        for supply, temp in common.CROSSINGS:
            fired, reason = self.start(rtrim, supply, temp, sigma, start=(supply, temp) in starts)
            false_fires += fired
            if (supply, temp) in starts and reason:
                misses += 1
            if reason:
                print(f"detect: {label} code {rtrim} at {supply:g} V {temp:g} C: {reason}", flush=True)
        return misses, false_fires


def main():
    setting = Setting()
    try:
        sample = Sample(setting)
        sigma = sample.noise_sigma()
        rtrim = trim.lowest_quiet_code(sample.quiet_fires)
        print(f"trim: reference code {rtrim}", flush=True)
        release = sample.release(rtrim, *RELEASE_POINT)
        trimmed = sample.count("trimmed", rtrim, sigma, common.CROSSINGS)
        latencies, sample.latencies = sample.latencies, []
        untrimmed = sample.count("untrimmed", common.NOMINAL_REFERENCE, sigma, DIAGONAL)
        sample.session.close()
    except (SimulationError, TrimError, measure.MeasureError) as error:
        print(f"detect: {error}", file=sys.stderr)
        return 1
    print(f"ref_code = {rtrim}")
    print(f"release_margin_mv = {release:.2f}")
    if latencies:
        print(f"latency_mean_ns = {1e9 * sum(latencies) / len(latencies):.2f}")
    print(f"missed = {trimmed[0]}")
    print(f"false_fires = {trimmed[1]}")
    print(f"missed_untrimmed = {int(untrimmed[0] > 0)}")
    print(f"false_untrimmed = {int(untrimmed[1] > 0)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
