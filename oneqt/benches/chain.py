"""The whole chain with the controller, sending one bit pattern after a quiet microsecond."""

import sys

import numpy as np

from .. import measure, rig
from ..spice import ROOT, Setting, SimulationError, run, table
from ..trim import TrimError
from . import common

PATTERN = [1, 1, 0, 1, 0, 0, 1, 0]
BIT_TIME = 1e-6
CLOCK_PERIOD = BIT_TIME / 32
FIRST_BIT = 1e-6
RESET_RELEASE = 0.5e-6
SYNCHRONIZER = 3 * CLOCK_PERIOD
GRID = 50e-12
ERROR_STATE = 3


def controller(setting):
    """The co-simulated controller, with its compiled model linked into the run folder.

    ngspice lowers the case of a sim_args path, so the model is reached by a short lower-case link."""
    compiled = ROOT / "build" / "rtl" / "controller.vvp"
    if not compiled.is_file():
        raise SimulationError(f"{compiled} is missing; run make first")
    link = setting.folder / "controller.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(compiled)
    text = (ROOT / "benches" / "controller_cosim.spice").read_text()
    if "$ROOT/build/rtl/controller.vvp" not in text:
        raise SimulationError("controller_cosim.spice does not load $ROOT/build/rtl/controller.vvp")
    (setting.folder / "controller_cosim.spice").write_text(text.replace("$ROOT/build/rtl/controller.vvp", "./controller.vvp"))


def deck(ftrim, rtrim, noise, supply, temp):
    stop = FIRST_BIT + len(PATTERN) * BIT_TIME + 0.1e-6
    levels = [(0, 0)] + [(FIRST_BIT + index * BIT_TIME, bit) for index, bit in enumerate(PATTERN)]
    controls = {"SBB": rig.pwl(levels, supply), "GUARD": 0, "EN_BIAS": 0, "SUSTAIN": 0, "EN_DIV": 0, "CLR": 1}
    body = rig.macro(supply, temp, ftrim, rtrim, controls, noise, driven=("EN_BIAS", "SUSTAIN", "EN_DIV", "CLR"))
    half = CLOCK_PERIOD / 2
    return body + f"""
.include controller_cosim.spice
Vdigital VDIG 0 {supply}
Vclock CLK 0 PULSE(0 {supply} {half:g} {rig.EDGE:g} {rig.EDGE:g} {half - rig.EDGE:g} {CLOCK_PERIOD:g})
Vreset RSTN 0 {rig.pwl([(0, 0), (RESET_RELEASE, 1)], supply)}
Vtrim TRIM 0 0
Xcontroller CLK RSTN SBB DET TQ TRIM EN_BIAS EN_DIV CLR SUSTAIN STATE0 STATE1 VDIG 0 controller_cosim

* Solve with KLU, about a fifth faster here than the default solver on a run this long
.options klu
.control
save v(sbb) v(rfout) v(det) v(tq) v(state0) v(state1) v(en_div) v(tankp) v(tankn) i(vsupply)
tran {GRID:g} {stop:g} 0 200p
let charge = integ(-i(vsupply))
let tank = v(tankp) - v(tankn)
linearize v(sbb) v(rfout) v(det) v(tq) v(state0) v(state1) v(en_div) charge tank
wrdata chain.txt v(sbb) v(rfout) v(det) v(tq) v(state0) v(state1) v(en_div) charge tank
.endc"""


def main():
    setting = Setting()
    supply, temp = setting.vdd, setting.temp
    try:
        ftrim = common.ac_trim(setting)
        rtrim = common.reference_trim(setting, ftrim)
        starts = [FIRST_BIT + index * BIT_TIME for index, bit in enumerate(PATTERN) if bit]
        noise = common.tank_noise(setting, ftrim, starts, supply, temp)
        controller(setting)
        run(setting, "chain", deck(ftrim, rtrim, noise, supply, temp), minutes=90)
        t, sbb, rfout, det, tq, state0, state1, divider, charge, _ = table(setting.folder / "chain.txt", 9)
        wrong = measure.bit_errors(t, rfout, PATTERN, FIRST_BIT, BIT_TIME, 0.1 * supply, 0.9 * supply)

        # Hold RFOUT low from each TQ rise, which stops the clock, as well as while EN_DIV is low
        quenched = tq > supply / 2
        clocked = (divider > supply / 2) & ~quenched
        idle_faults, idle_intervals = measure.idle_faults(t, rfout, np.where(clocked, supply, 0.0), supply)
        if idle_intervals < sum(PATTERN) + 1:
            raise measure.MeasureError(f"EN_DIV was low in {idle_intervals} intervals, fewer than the bursts allow")
        stop = FIRST_BIT + len(PATTERN) * BIT_TIME

        # Read the state at each falling clock edge, mid-cycle, since its two bits switch a few ps apart
        clocks = np.arange(RESET_RELEASE + 2 * CLOCK_PERIOD, stop, CLOCK_PERIOD)
        state = measure.state_code(measure.sample(t, state0, clocks), measure.sample(t, state1, clocks), supply)
        errors = measure.entries(clocks, state, ERROR_STATE)
        power = measure.average_power(t, charge, supply, FIRST_BIT, stop)

        # Split the power by state
        # The tails run at the start current in LISTEN and at the sustain current with the clock in
        # SAMPLE, both while sBB is high, and TQ cuts them and the clock.
        running = measure.state_code(state0, state1, supply)
        tail_on = (sbb > supply / 2) & ~quenched
        states = {"listen": tail_on & (running == 0), "sample": tail_on & (running == 1)}
        rest, parts = measure.power_by_state(t, charge, states, supply, FIRST_BIT, stop)
        burst = (power - rest) * (stop - FIRST_BIT) / sum(PATTERN)

        # Count runts at RFOUT and DET releases before TQ
        runts = measure.runt_pulses(t[t >= FIRST_BIT], rfout[t >= FIRST_BIT], supply, common.TARGET_HZ)
        releases = measure.early_releases(t, det, tq, supply)
        falls = measure.crossings(t, tq, supply / 2, "fall")
        margins = []
        for index, bit in enumerate(PATTERN):
            begin = FIRST_BIT + index * BIT_TIME
            inside = falls[(falls > begin) & (falls <= begin + BIT_TIME)]
            if bit and inside.size:
                margins.append(begin + BIT_TIME - (inside[-1] + SYNCHRONIZER))
            elif bit:
                print(f"chain: TQ did not fall inside bit {index}", flush=True)
    except (SimulationError, TrimError, measure.MeasureError) as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1
    for index in wrong:
        print(f"chain: bit {index} ({PATTERN[index]}) sent wrongly", flush=True)
    for time in errors:
        print(f"chain: ERROR entered at {time * 1e6:.3f} us", flush=True)
    print(f"frequency_code = {ftrim}")
    print(f"reference_code = {rtrim}")
    print(f"wrong_bits = {len(wrong)}")
    print(f"error_entries = {errors.size}")
    print(f"bit_errors = {len(wrong) + errors.size}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"rest_power_mw = {rest * 1e3:.4f}")
    for name, (mean, part) in parts.items():
        print(f"{name}_power_mw = {mean * 1e3:.4f}")
        print(f"{name}_part_mw = {part * 1e3:.4f}")
    print(f"burst_energy_nj = {burst * 1e9:.4f}")
    print(f"rfout_runts = {runts}")
    print(f"det_early_releases = {releases}")
    print(f"rfout_idle_intervals = {idle_intervals}")
    print(f"rfout_idle_faults = {idle_faults}")
    if margins:
        print(f"tq_margin_ns = {min(margins) * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
