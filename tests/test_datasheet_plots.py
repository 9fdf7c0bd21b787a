"""Datasheet plots from typed run folders."""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
SCRIPT = ROOT / "scripts" / "datasheet_plots.py"
spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

DRAWN = ["carrier_code", "carrier_trimmed", "start", "timer", "chain"]


def copy_case(tmp_path, *benches):
    runs = tmp_path / "runs"
    for bench in benches:
        shutil.copytree(CASES / bench, runs / bench)
    return runs


def png_width(path):
    return int.from_bytes(path.read_bytes()[16:20], "big")


# Carrier against code

def test_carrier_is_half_the_resonance():
    carriers = plots.code_carriers(CASES / "trim_steps" / "tt")
    assert carriers.size == 1024
    assert carriers[1000] == pytest.approx(403.5e6, abs=1.0)
    assert carriers[0] == pytest.approx(453.5e6, abs=1.0)
    assert carriers[0] > carriers[1023]


def test_table_against_printed_carrier_at_twice_fails(tmp_path):
    runs = copy_case(tmp_path, "trim_steps")
    log = runs / "trim_steps" / "tt" / "run.log"
    log.write_text(log.read_text().replace("carrier_code0_mhz = 453.5", "carrier_code0_mhz = 907"))
    with pytest.raises(plots.PlotError, match="code 0"):
        plots.code_carriers(runs / "trim_steps" / "tt")


def test_garbled_or_short_trim_table_fails(tmp_path):
    runs = copy_case(tmp_path, "trim_steps")
    table = runs / "trim_steps" / "tt" / "trim_codes.txt"
    rows = table.read_text().splitlines()
    table.write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(plots.PlotError, match="1023 rows"):
        plots.code_carriers(table.parent)
    table.write_text("\n".join(rows[:10] + ["907000000 ERROR"] + rows[11:]) + "\n")
    with pytest.raises(plots.PlotError, match="not a numeric table"):
        plots.code_carriers(table.parent)


# Trimmed carrier

def test_trimmed_carriers_take_the_trim_code_alone():
    code, wanted, carriers = plots.trimmed_carriers(CASES / "carrier" / "tt")
    assert code == 200
    assert wanted[0] == (1.8, 35.0)
    assert carriers == [403.5, 403.2, 403.1, 403.9, 403.6]


def test_printed_extremes_swapped_fail(tmp_path):
    runs = copy_case(tmp_path, "carrier")
    log = runs / "carrier" / "tt" / "command.log"
    text = log.read_text()
    swapped = text.replace("carrier_min_mhz = 403.1000", "carrier_min_mhz = 403.9000", 1)
    swapped = swapped.replace("carrier_max_mhz = 403.9000", "carrier_max_mhz = 403.1000", 1)
    log.write_text(swapped)
    with pytest.raises(plots.PlotError, match="disagree"):
        plots.trimmed_carriers(log.parent)


def test_missing_crossing_or_garbled_line_fails(tmp_path):
    runs = copy_case(tmp_path, "carrier")
    log = runs / "carrier" / "tt" / "command.log"
    text = log.read_text()
    log.write_text(text.replace("carrier: code 200 at 1.9 V 50 C at the sustain current gives 403.6000 MHz, 250 mV per side\n", ""))
    with pytest.raises(plots.PlotError, match="1.9 V 50 C"):
        plots.trimmed_carriers(log.parent)
    log.write_text(text.replace("at 1.7 V 20 C at the sustain current gives 403.2000", "at 1.7 V 20 C at the sustain current gives nan"))
    with pytest.raises(plots.PlotError, match="unreadable line"):
        plots.trimmed_carriers(log.parent)


# Start

def test_start_is_timed_from_the_sbb_edge():
    _, t, _, det, venv, supply = plots.transistor_start(CASES / "model" / "tt", True)
    assert supply == pytest.approx(1.8)
    assert venv is not None
    assert plots.detect_time(t, det, supply / 2) == pytest.approx(100e-9, abs=1e-12)
    _, t, det, amplitude, _ = plots.model_start(CASES / "model" / "tt")
    assert plots.detect_time(t, det, 0.5) == pytest.approx(112e-9, abs=1e-12)
    assert amplitude.max() == pytest.approx(0.25)


def test_latency_start_has_no_envelope():
    _, t, _, det, venv, supply = plots.transistor_start(CASES / "latency" / "tt", False)
    assert venv is None
    assert plots.detect_time(t, det, supply / 2) == pytest.approx(100e-9, abs=1e-12)


def test_model_table_with_wrong_header_or_levels_fails(tmp_path):
    runs = copy_case(tmp_path, "model")
    table = runs / "model" / "tt" / "model_start.txt"
    lines = table.read_text().splitlines()
    table.write_text("\n".join(["t_ns sbb amplitude_v det venv_v vcap_v"] + lines[1:]) + "\n")
    with pytest.raises(plots.PlotError, match="header"):
        plots.model_start(table.parent)
    table.write_text("\n".join(lines[:5] + [lines[5].replace(" 0 0 ", " 0 1.8 ", 1)] + lines[6:]) + "\n")
    with pytest.raises(plots.PlotError, match="not 0 or 1"):
        plots.model_start(table.parent)


# Run folders

def test_corners_run_typical_then_slow_then_fast(tmp_path):
    for name in ["ff_hot", "tt", "ss_cold", "tt_sample_1"]:
        (tmp_path / name).mkdir()
    assert [folder.name for folder in plots.corners(tmp_path)] == ["tt", "ss_cold", "ff_hot"]
    for name in ["tt", "ss_cold", "ff_hot"]:
        (tmp_path / name).rmdir()
    with pytest.raises(plots.PlotError, match="no corner folder"):
        plots.corners(tmp_path)


def test_netlist_is_read_from_cells(tmp_path):
    assert plots.netlist([CASES / "timer" / "tt"]) == "extracted core"
    runs = copy_case(tmp_path, "trim_steps")
    cells = runs / "trim_steps" / "ss_cold" / "cells.spice"
    cells.write_text(cells.read_text().replace("* oneqt_core, extracted by Magic\n", ""))
    assert plots.netlist([cells.parent]) == "schematic core"
    with pytest.raises(plots.PlotError, match="mix"):
        plots.netlist(plots.corners(runs / "trim_steps"))
    cells.unlink()
    with pytest.raises(plots.PlotError, match="cells.spice is missing"):
        plots.netlist([cells.parent])


def test_timer_table_with_shifted_time_fails(tmp_path):
    runs = copy_case(tmp_path, "timer")
    table = runs / "timer" / "tt" / "timer.txt"
    lines = table.read_text().splitlines()
    fields = lines[3].split()
    fields[2] = "9.9e-07"
    table.write_text("\n".join(lines[:3] + [" ".join(fields)] + lines[4:]) + "\n")
    with pytest.raises(plots.PlotError, match="abscissa"):
        plots.read_table(table, 3)


def test_missing_runs_or_bench_folder_fails(tmp_path, capsys):
    assert plots.main(["--runs", str(tmp_path / "none"), "--out", str(tmp_path / "out")]) == 1
    assert "is not a folder" in capsys.readouterr().err
    runs = copy_case(tmp_path, "carrier")
    assert plots.main(["--runs", str(runs), "--out", str(tmp_path / "out"), "--only", "timer"]) == 1
    assert "no timer run folder" in capsys.readouterr().err
    assert not (tmp_path / "out" / "timer.png").exists()


def test_named_model_folder_without_its_table_fails(tmp_path, capsys):
    runs = copy_case(tmp_path, "model", "latency")
    (runs / "model" / "tt" / "model_start.txt").unlink()
    assert plots.main(["--runs", str(runs), "--out", str(tmp_path / "out"), "--only", "start"]) == 1
    assert "model_start.txt is missing" in capsys.readouterr().err


# Whole run

def test_run_on_cases_writes_every_png(tmp_path, capsys):
    out = tmp_path / "doc"
    assert plots.main(["--runs", str(CASES), "--out", str(out), "--commit", "0123abc", "--only", *DRAWN]) == 0
    printed = capsys.readouterr().out
    for name in ["carrier_code", "carrier_trimmed", "start", "timer", "chain_tt"]:
        path = out / f"{name}.png"
        assert path.stat().st_size < 100_000
        assert f"datasheet: wrote {path} from " in printed
    for name in ["carrier_code", "carrier_trimmed", "start", "timer"]:
        assert png_width(out / f"{name}.png") == 640
    record = (out / "figures.md").read_text()
    assert record.count("| 0123abc |") == 5
    assert "| start.png | One start at tt: tank, VENV and DET" in record
    assert "| carrier_code.png |" in record and "| trim_steps | tt, ss_cold | extracted core |" in record


def test_start_falls_back_to_the_latency_bench(tmp_path, capsys):
    runs = copy_case(tmp_path, "latency")
    out = tmp_path / "doc"
    assert plots.main(["--runs", str(runs), "--out", str(out), "--only", "start"]) == 0
    assert "no model run folder" in capsys.readouterr().out
    assert "| start.png | One start at tt: tank and DET" in (out / "figures.md").read_text()
