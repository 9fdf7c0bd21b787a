"""Comparator's fire and release levels above the idle core's quiet envelope."""

import sys

from .. import fit, measure, rig
from ..spice import Setting, SimulationError, figures, run
from ..trim import TrimError
from . import common, model

QUIET_SETTLE = (150e-9, 200e-9)


def quiet_envelope(setting, code):
    """VENV of the idle core on a quiet tank at the corner's supply and temperature."""
    name = "quiet_envelope"
    controls = dict(common.ALL_ON, SBB=0, EN_DIV=0, CLR=1)
    body = rig.macro(setting.vdd, setting.temp, code, common.NOMINAL_REFERENCE, controls) + f"""
.control
save v(xdut.venv)
tran 100p {QUIET_SETTLE[1]:g} 0 100p
meas tran quiet avg v(xdut.venv) from={QUIET_SETTLE[0]:g} to={QUIET_SETTLE[1]:g}
.endc"""
    quiet, = figures(run(setting, name, body), "quiet")
    return quiet


def main():
    setting = Setting()
    try:
        # Trim as on a chip, then ramp VENV at the corner
        ftrim = common.ac_trim(setting)
        rtrim = common.reference_trim(setting, ftrim)
        quiet = quiet_envelope(setting, ftrim)
        print(f"comparator: quiet envelope {quiet:.4f} V", flush=True)
        levels, _ = model.detector(setting, ftrim, rtrim, quiet)
        result = fit.margins(quiet, levels["comparator_rise_v"], levels["comparator_fall_v"])
    except (SimulationError, TrimError, measure.MeasureError) as error:
        print(f"comparator: {error}", file=sys.stderr)
        return 1
    print(f"frequency_code = {ftrim}")
    print(f"reference_code = {rtrim}")
    for key, value in result.items():
        print(f"{key} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
