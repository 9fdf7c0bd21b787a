"""Start-up margin of the oscillator at its trimmed code."""

import math
import sys

from .. import measure, rig
from ..spice import Setting, SimulationError, figures, run
from ..trim import TrimError
from . import common

RUNNING_HZ = 2 * common.TARGET_HZ
TANK_HENRY = 11e-9
TANK_OHMS = 500.0
LISTEN = {"EN_BIAS": 1, "SBB": 1, "SUSTAIN": 0, "EN_DIV": 0, "CLR": 1, "GUARD": 0}
CURRENT_FROM = 80e-9
CURRENT_STOP = 120e-9
QUIET_SWING = 1e-3


def core_conductance(setting, code, tails):
    """Real part of the core's admittance across the tank at the running frequency.

    The run sees the whole tank, so the off-chip halves (in series across it) are taken off again."""
    name = f"admittance_{code}_{'on' if tails else 'off'}"
    body = rig.macro(setting.vdd, setting.temp, code, common.NOMINAL_REFERENCE, dict(LISTEN, SBB=int(tails))) + f"""
Itest TANKN TANKP dc 0 ac 1
.control
ac lin 1 {RUNNING_HZ:g} {RUNNING_HZ:g}
let total = real(1 / (v(tankp) - v(tankn)))
print total
.endc"""
    total, = figures(run(setting, name, body), "total")
    return total - tank_conductance()


def supply_current(setting, code, tails, sustain):
    """Supply current of the quiet core, in LISTEN or with SUSTAIN high as in SAMPLE.

    It is taken from a short transient, because a failed operating point can leave the latches
    in between. The tank has no noise and no kick, and 120 ns is too short for it to start."""
    name = f"current_{'sustain' if sustain else 'start'}_{'on' if tails else 'off'}"
    body = rig.macro(setting.vdd, setting.temp, code, common.NOMINAL_REFERENCE,
                     dict(LISTEN, SBB=int(tails), SUSTAIN=int(sustain))) + f"""
.control
save i(vsupply) v(tankp) v(tankn)
tran 0.5n {CURRENT_STOP:g}
meas tran drawn avg i(vsupply) from={CURRENT_FROM:g} to={CURRENT_STOP:g}
meas tran swing pp v(tankp) from={CURRENT_FROM:g} to={CURRENT_STOP:g}
.endc"""
    drawn, swing = figures(run(setting, name, body), "drawn", "swing")
    if swing > QUIET_SWING:
        raise measure.MeasureError(f"{name}: the tank swung {swing * 1e3:.1f} mV, so it was not quiet")
    return -drawn


def sustain_ratio(start, sustain, off):
    """Tail current in SAMPLE over the tail current in LISTEN, each above the supply current with the tails off."""
    if not all(math.isfinite(value) for value in (start, sustain, off)) or start - off <= 0:
        raise measure.MeasureError("the supply currents do not give a start tail current")
    return (sustain - off) / (start - off)


def tank_conductance():
    """Conductance of the two 11 nH halves with 500 Ohm each, in series across the tank."""
    return 0.5 / TANK_OHMS


def margin(on, off):
    """Negative conductance of the pair over the whole loss, from the core with its tails on and off."""
    loss = tank_conductance() + off
    if not (math.isfinite(on) and math.isfinite(off)) or loss <= 0:
        raise measure.MeasureError("the admittances do not give a loss")
    return (off - on) / loss


def main():
    setting = Setting()
    try:
        code = common.ac_trim(setting)
        figures_at = {}
        for label, at in (("trimmed", code), ("code1023", 1023)):
            on = core_conductance(setting, at, True)
            off = core_conductance(setting, at, False)
            figures_at[label] = (margin(on, off), off - on, off)
        off = supply_current(setting, code, False, False)
        start = supply_current(setting, code, True, False)
        sustain = supply_current(setting, code, True, True)
        ratio = sustain_ratio(start, sustain, off)
    except (SimulationError, TrimError, measure.MeasureError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"frequency_code = {code}")
    for label, (value, negative, loss) in figures_at.items():
        print(f"negative_ms_{label} = {negative * 1e3:.4f}")
        print(f"onchip_loss_ms_{label} = {loss * 1e3:.4f}")
        print(f"margin_{label} = {value:.4f}")
    print(f"tank_loss_ms = {tank_conductance() * 1e3:.4f}")
    print(f"tail_start_ma = {(start - off) * 1e3:.4f}")
    print(f"tail_sustain_ma = {(sustain - off) * 1e3:.4f}")
    print(f"sustain_ratio = {ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
