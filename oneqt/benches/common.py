"""Runs shared by the command benches."""

import numpy as np

from .. import measure, rig, trim
from ..spice import SimulationError, figures, run, table

TRIM_SUPPLY = 1.8
TRIM_TEMP = 35.0
TARGET_HZ = 403.5e6
BAND = (550e6, 1150e6)
ALL_ON = {"EN_BIAS": 1, "SBB": 1, "SUSTAIN": 1, "EN_DIV": 1, "CLR": 1, "GUARD": 0}
NOMINAL_REFERENCE = 16
CROSSINGS = [(1.7, 20.0), (1.7, 50.0), (1.9, 20.0), (1.9, 50.0)]
KICK = "Ikick TANKP TANKN PWL(0 0 5n 0 5.1n 1m 5.5n 1m 5.6n 0)"
SUSTAIN_AT = 40e-9
SETTLE = 120e-9
WINDOW = 60e-9
QUIET_TIME = 300e-9
PROBE_PULSE = 40e-9
DETECT_AMPLITUDE = 0.1


def seed(setting):
    return setting.seed or 1


def ac_carrier(setting, code, supply=TRIM_SUPPLY, temp=TRIM_TEMP):
    """Carrier (half the tank's small-signal resonance) with the tails on."""
    name = f"ac_{code}_{supply:g}v_{temp:g}c"
    body = rig.macro(supply, temp, code, NOMINAL_REFERENCE, ALL_ON) + f"""
Itest TANKN TANKP dc 0 ac 1
.control
save v(tankp) v(tankn)
ac lin 1201 {BAND[0]:g} {BAND[1]:g}
let susceptance = imag(1/(v(tankp)-v(tankn)))
wrdata {name}.txt susceptance
.endc"""
    run(setting, name, body)
    frequency, susceptance = table(setting.folder / f"{name}.txt", 1)
    return measure.resonance(frequency, 1j * susceptance) / 2


def noise_density(setting, code, supply=TRIM_SUPPLY, temp=TRIM_TEMP):
    """Equivalent noise current across the quiet tank at its resonance, input-referred by .noise."""
    resonance = 2 * ac_carrier(setting, code, supply, temp)
    name = f"noise_{code}_{supply:g}v_{temp:g}c"
    body = rig.macro(supply, temp, code, NOMINAL_REFERENCE, dict(ALL_ON, SBB=0)) + f"""
Itest TANKN TANKP dc 0 ac 1
.control
noise v(tankp,tankn) Itest lin 3 {resonance * 0.999:g} {resonance * 1.001:g}
setplot noise1
let density = inoise_spectrum[1]
print density
.endc"""
    density, = figures(run(setting, name, body), "density")
    if not density > 0:
        raise SimulationError(f"{name} gave a noise density of {density:g}")
    print(f"noise: {density * 1e12:.3f} pA/rtHz across the tank at {resonance / 1e6:.1f} MHz", flush=True)
    return density


def tank_noise(setting, code, starts, supply, temp):
    """The seeded noise current for starts at the given times."""
    sigma = rig.noise_sigma(noise_density(setting, code, supply, temp))
    return rig.noise_source(sigma, starts, seed(setting))


def started(supply):
    """SUSTAIN as the controller drives it under TRIM: the start current first, then the sustain current."""
    return rig.pwl([(0, 0), (SUSTAIN_AT, 1)], supply)


def transient_carrier(setting, code, supply, temp, noise, sustain=True):
    """Carrier at RFOUT after a kicked start has settled, with a fixed 10 ps step.

    The tails step to the sustain current after the start, where RFOUT is sent, or stay at the start current."""
    name = f"tran_{code}_{supply:g}v_{temp:g}c" + ("" if sustain else "_start")
    stop = SETTLE + WINDOW
    body = rig.macro(supply, temp, code, NOMINAL_REFERENCE, dict(ALL_ON, SUSTAIN=started(supply) if sustain else 0), noise) + f"""
{KICK}
.control
save v(rfout) v(tankp) v(tankn)
tran 10p {stop:g} 0 10p
wrdata {name}.txt v(rfout) v(tankp)-v(tankn)
.endc"""
    run(setting, name, body)
    t, rfout, tank = table(setting.folder / f"{name}.txt", 2)
    late = t >= SETTLE
    swing = float(np.ptp(tank[late]) / 4)
    carrier = measure.frequency(t, rfout, level=supply / 2, start=SETTLE)
    print(f"carrier: code {code} at {supply:g} V {temp:g} C at the {'sustain' if sustain else 'start'} current "
          f"gives {carrier / 1e6:.4f} MHz, "
          f"{swing * 1e3:.0f} mV per side", flush=True)
    return carrier


def frequency_trim(setting, transients=3):
    """Code for the target carrier at the trim point: bisect on .ac, then correct by transients."""
    code, rows = trim.search_frequency(lambda code: ac_carrier(setting, code), TARGET_HZ)
    small_signal = dict(rows)
    noise = tank_noise(setting, code, [0.0], TRIM_SUPPLY, TRIM_TEMP)
    tried = {}
    for _ in range(transients):
        if code in tried:
            break
        tried[code] = transient_carrier(setting, code, TRIM_SUPPLY, TRIM_TEMP, noise)

        # Aim the small-signal table at the target less the large-signal shift
        ratio = tried[code] / small_signal[code]
        code = trim.estimate_code(sorted(small_signal.items()), TARGET_HZ / ratio)
        if code not in small_signal:
            small_signal[code] = ac_carrier(setting, code)
    best = min(tried, key=lambda code: abs(tried[code] - TARGET_HZ))
    print(f"trim: frequency code {best} gives {tried[best] / 1e6:.4f} MHz at {TRIM_SUPPLY} V {TRIM_TEMP:g} C", flush=True)
    return best, noise, tried[best]


def ac_trim(setting):
    """Frequency code from the small-signal resonance alone, for benches that need no exact carrier."""
    code, _ = trim.search_frequency(lambda code: ac_carrier(setting, code), TARGET_HZ)
    return code


def quiet_fires(setting, ftrim, rtrim, guard, supply=TRIM_SUPPLY, temp=TRIM_TEMP, probe=False):
    """Whether DET rises on a quiet tank after the reference code is set, with an optional 40 ns sBB pulse."""
    name = f"quiet_{rtrim}_{'guard' if guard else 'use'}_{supply:g}v_{temp:g}c{'_probe' if probe else ''}"
    begin = rig.RELEASE_TIME + 10e-9
    hold = 100e-9
    stop = begin + hold + (PROBE_PULSE + 100e-9 if probe else 0)
    controls = dict(ALL_ON, SBB=0, GUARD=guard)
    if probe:
        controls["SBB"] = rig.pwl([(0, 0), (begin + hold, 1), (begin + hold + PROBE_PULSE, 0)], supply)
    body = rig.macro(supply, temp, ftrim, rtrim, controls) + f"""
.control
save v(det)
tran 100p {stop:g} 0 100p
meas tran det_peak max v(det) from={begin:g} to={stop:g}
.endc"""
    peak, = figures(run(setting, name, body), "det_peak")
    return peak > supply / 2


def reference_trim(setting, ftrim):
    """Lowest reference code that never fires on the quiet tank with GUARD asserted."""
    code = trim.lowest_quiet_code(lambda rtrim: quiet_fires(setting, ftrim, rtrim, 1))
    print(f"trim: reference code {code}", flush=True)
    return code


def start(setting, ftrim, rtrim, supply, temp, edge, quench_at=None, stop=500e-9, name=None, noise_lead=0.0):
    """sBB rises at edge; returns the latency, the amplitude at DET and the fall of DET, all from the edge.

    With quench_at, EN_BIAS and sBB fall that long after the edge, as the controller's QUENCH does.
    The noise starts noise_lead before the edge. The table also holds the envelope (VENV), for plots."""
    name = name or f"start_{rtrim}_{supply:g}v_{temp:g}c"
    noise = tank_noise(setting, ftrim, [edge - noise_lead], supply, temp)
    on = [(0, 0), (edge, 1)] + ([(edge + quench_at, 0)] if quench_at is not None else [])
    controls = dict(ALL_ON, SBB=rig.pwl(on, supply), SUSTAIN=0, EN_DIV=0, CLR=rig.pwl([(0, 1), (edge, 0)], supply))
    if quench_at is not None:
        controls["EN_BIAS"] = rig.pwl([(0, 1), (edge + quench_at, 0)], supply)
    body = rig.macro(supply, temp, ftrim, rtrim, controls, noise) + f"""
.control
save v(sbb) v(det) v(tankp) v(tankn) v(xdut.venv)
tran 50p {edge + stop:g}
wrdata {name}.txt v(sbb) v(det) v(tankp)-v(tankn) v(xdut.venv)
.endc"""
    run(setting, name, body)
    t, sbb, det, tank, _ = table(setting.folder / f"{name}.txt", 4)
    begin = measure.first_rise(t, sbb, supply / 2)
    try:
        fired = measure.first_rise(t, det, supply / 2, after=begin)
    except measure.MeasureError:
        return None, 0.0, None
    amplitude = measure.amplitude_before(t, tank, fired, 1.5 / 807e6) / 2
    falls = measure.crossings(t, det, supply / 2, "fall")
    falls = falls[falls > fired]
    return fired - begin, amplitude, (float(falls[0]) - begin if falls.size else None)


def held_until_quench(setting, ftrim, rtrim, supply, temp, edge, sample_at, stop=700e-9, name=None):
    """DET falls between detection and TQ when the tails step to the sustain current sample_at after DET.

    The step comes where the controller would enter SAMPLE, with EN_DIV rising with SUSTAIN, and CLR stays low
    so that the timer's TQ ends the burst. Returns the count of DET falls and the time from the edge to TQ."""
    name = name or f"held_{rtrim}_{supply:g}v_{temp:g}c"
    noise = tank_noise(setting, ftrim, [edge], supply, temp)
    sample = [(0, 0), (edge + sample_at, 1)]
    controls = dict(ALL_ON, SBB=rig.pwl([(0, 0), (edge, 1)], supply), SUSTAIN=rig.pwl(sample, supply),
                    EN_DIV=rig.pwl(sample, supply), CLR=rig.pwl([(0, 1), (edge, 0)], supply))
    body = rig.macro(supply, temp, ftrim, rtrim, controls, noise) + f"""
.control
save v(det) v(tq)
tran 50p {edge + stop:g}
wrdata {name}.txt v(det) v(tq)
.endc"""
    run(setting, name, body)
    t, det, tq = table(setting.folder / f"{name}.txt", 2)
    quench = measure.first_rise(t, tq, supply / 2, after=edge)
    return measure.early_releases(t, det, tq, supply), quench - edge
