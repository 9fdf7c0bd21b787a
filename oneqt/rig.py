"""Testbench around the ONEQT macro for the command benches."""

import math

import numpy as np

from .spice import ROOT

BOLTZMANN = 1.380649e-23
EDGE = 100e-12
NOISE_STEP = 100e-12
NOISE_WINDOW = 150e-9
RELEASE_TIME = 20e-9
SOURCE_OHMS = 500
FREQUENCY_BITS = 10
REFERENCE_BITS = 5
CONTROLS = ("EN_BIAS", "SBB", "SUSTAIN", "EN_DIV", "CLR", "GUARD")


def bits(code, count):
    if not 0 <= code < 2 ** count:
        raise ValueError(f"code {code} does not fit {count} bits")
    return [(code >> index) & 1 for index in range(count)]


def pwl(levels, supply):
    """A PWL source text from (time, level) pairs of 0 and 1, with the driver's real edges."""
    points, last = [], None
    for time, level in levels:
        volts = level * supply
        if last is None:
            points.append(f"0 {volts:g}")
        elif level != last:
            points += [f"{time:.6g} {last * supply:g}", f"{time + EDGE:.6g} {volts:g}"]
        last = level
    return "PWL(" + " ".join(points) + ")"


def noise_sigma(density, step=NOISE_STEP):
    """Standard deviation of a sampled white current of one-sided density (A/rtHz) held for `step` seconds."""
    if not density > 0:
        raise ValueError("the noise density must be positive")
    return density / math.sqrt(2 * step)


def thermal_density(ohms, kelvin):
    return math.sqrt(4 * BOLTZMANN * kelvin / ohms)


def noise_source(sigma, starts, seed, step=NOISE_STEP, window=NOISE_WINDOW, element="Inoise TANKP TANKN"):
    """A seeded PWL current across the tank, white over `window` after each start and zero elsewhere.

    ngspice's trnoise can't be seeded, and a source that runs all the time puts a breakpoint every step."""
    generator = np.random.default_rng(seed)
    points = []
    for start in sorted(starts):
        times = start + step * np.arange(int(round(window / step)) + 1)
        values = sigma * generator.standard_normal(times.size)
        values[-1] = 0.0
        if start < 0 or points and start <= points[-1][0]:
            raise ValueError("noise windows overlap or start before zero")
        if start > 0 and not points:
            points.append((0.0, 0.0))
        points += list(zip(times, values))
    text = " ".join(f"{time:.6g} {value:.4g}" for time, value in points)
    return f"{element} PWL({text})"


def macro(supply, temp, ftrim, rtrim, controls, noise=None, load="100f", driven=()):
    """The macro, its tank and drivers. controls maps each control to a constant or a PWL text.

    The reference code starts at its top value and steps to rtrim at RELEASE_TIME, so the comparator
    always starts released, as the trim procedure does on a chip."""
    lines = [
        f".include \"{ROOT / 'blocks' / 'oneqt.spice'}\"",
        f".include \"{ROOT / 'benches' / 'tank.spice'}\"",
        f".temp {temp}",
        f".param supply={supply}",
        "Vsupply VDD 0 {supply}",
        "Iref VDD IREF 10u",
        "Xtank TANKP TANKN VDD tank",
        f"Cload RFOUT 0 {load}",
    ]
    if noise:
        lines.append(noise)
    # Hold the frequency code through the same source resistance
    for index, bit in enumerate(bits(ftrim, FREQUENCY_BITS)):
        lines += [f"Vftrim{index} ftrim{index}_in 0 DC {{supply*{bit}}}", f"Rftrim{index} ftrim{index}_in FTRIM{index} {SOURCE_OHMS}"]
    # Drive the reference code and controls through 500 Ohm with 100 ps edges, as a register output would
    pins = {f"RTRIM{index}": pwl([(0, 1), (RELEASE_TIME, bit)], supply)
            for index, bit in enumerate(bits(rtrim, REFERENCE_BITS))}
    pins |= {name: controls[name] for name in CONTROLS}
    for pin, level in pins.items():
        if pin in driven:
            continue
        source = level if isinstance(level, str) else f"DC {level * supply:g}"
        lines += [f"V{pin.lower()} {pin.lower()}_in 0 {source}", f"R{pin.lower()} {pin.lower()}_in {pin} {SOURCE_OHMS}"]
    lines.append("Xdut IREF EN_BIAS SBB SUSTAIN EN_DIV CLR GUARD " + " ".join(f"FTRIM{index}" for index in range(FREQUENCY_BITS))
                 + " " + " ".join(f"RTRIM{index}" for index in range(REFERENCE_BITS))
                 + " TANKP TANKN RFOUT DET TQ VDD 0 oneqt")
    return "\n".join(lines)
