"""Oscillator feedthrough and duty cycle at RFOUT at the trimmed code."""

import sys

from .. import measure, rig
from ..spice import Setting, SimulationError, run, table
from ..trim import TrimError
from . import common

SETTLE = common.SETTLE
STOP = SETTLE + 120e-9
NAME = "rfout"
NOISE = "Inoise TANKP TANKN dc 0 trrandom(2 100p 0 0.30u 0)"


def spur(path, supply):
    """Carrier, spur and duty from RFOUT over whole carrier cycles after the oscillator has settled."""
    t, rfout = table(path, 1)
    edges = measure.crossings(t, rfout, supply / 2, "rise")
    edges = edges[edges >= SETTLE]
    if edges.size < 21:
        raise measure.MeasureError(f"RFOUT has {edges.size} rising edges after {SETTLE * 1e9:.0f} ns, too few")
    cycles = edges.size - 1
    carrier = cycles / (edges[-1] - edges[0])
    level = measure.spur_dbc(t, rfout, carrier, 2 * carrier, edges[0], cycles)
    duty = measure.duty_cycle(t, rfout, supply / 2, start=edges[0])
    return carrier, level, duty


def running_core(setting, code):
    """Kicked start of the running core, at the sustain current once started, RFOUT written to a table."""
    # Keep the tank noise of the deck this bench replaces (4.2 pA/rtHz as 100 ps samples)
    body = rig.macro(setting.vdd, setting.temp, code, common.NOMINAL_REFERENCE,
                     dict(common.ALL_ON, SUSTAIN=common.started(setting.vdd)), NOISE) + f"""
{common.KICK}
.control
save v(rfout)
tran 10p {STOP:g} 0 10p
wrdata {NAME}.txt v(rfout)
.endc"""
    run(setting, NAME, body)
    return setting.folder / f"{NAME}.txt"


def main():
    try:
        setting = Setting()
        code = common.ac_trim(setting)
        print(f"feedthrough: running the core at code {code}", flush=True)
        carrier, level, duty = spur(running_core(setting, code), setting.vdd)
    except (SimulationError, TrimError, measure.MeasureError) as error:
        print(f"feedthrough: {error}", file=sys.stderr)
        return 1
    print(f"frequency_code = {code}")
    print(f"carrier_mhz = {carrier / 1e6:.4f}")
    print(f"spur_dbc = {level:.2f}")
    print(f"duty_pct = {duty * 100:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
