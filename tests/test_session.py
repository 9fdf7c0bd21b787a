"""The one-process ngspice session on a small RC circuit."""

import math

import pytest

from oneqt import session
from oneqt.spice import Setting, SimulationError

RC_DECK = """.param rval=1k
Vin in 0 PWL(0 0 1p 1)
R1 in out {rval}
C1 out 0 1n"""


@pytest.fixture
def setting(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    return Setting({"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                    "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
                    "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"})


def charge_at(run, time):
    run.command(f"tran 10n {time:g}")
    t, out = run.save("rc", "v(out)")
    run.command("destroy all")
    return out[-1]


def test_rc_known_answer_and_parameter_change(setting):
    run = session.Session(setting, "rc", RC_DECK)
    assert charge_at(run, 1e-6) == pytest.approx(1 - math.exp(-1), rel=0.01)
    run.alter(27, rval=2e3)
    assert charge_at(run, 1e-6) == pytest.approx(1 - math.exp(-0.5), rel=0.01)
    run.close()


def test_bad_command_fails(setting):
    run = session.Session(setting, "rc", RC_DECK)
    with pytest.raises(SimulationError):
        run.command("nosuchcommand")
    with pytest.raises(SimulationError):
        run.value("v(nosuchnode)")


def test_bad_deck_fails(setting):
    with pytest.raises(SimulationError):
        session.Session(setting, "bad", "R1 in out {undefined_parameter}\nC1 out 0 1n")


def test_missing_start_up_file_fails(monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(SimulationError):
        session.init_lines()
