# Flow report parser

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "flow" / "report.py"

spec = importlib.util.spec_from_file_location("flow_report", SCRIPT)
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


def case(name):
    return (CASES / name).read_text()


def make_work(folder):
    stage = Path("sky130hd") / "controller" / "base"
    files = {
        "corner_slack_met.rpt": Path("reports") / stage / "6_corner_slack.rpt",
        "route_clean.log": Path("logs") / stage / "5_2_route.log",
        "drc_clean.lyrdb": Path("reports") / stage / "6_drc.lyrdb",
        "finish_power.rpt": Path("reports") / stage / "6_finish.rpt",
        "final_cells.log": Path("logs") / stage / "6_report.log",
        "final_metrics.json": Path("logs") / stage / "6_report.json",
    }
    for name, target in files.items():
        (folder / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, folder / target)
    return {name: folder / target for name, target in files.items()}


# Slack at each corner

def test_known_slacks():
    slacks = report.corner_slacks(case("corner_slack_met.rpt"))
    assert slacks == {
        ("slow", "max"): 3.154,
        ("slow", "min"): 0.438,
        ("fast", "max"): 4.260,
        ("fast", "min"): 0.160,
    }


def test_worst_setup_at_slow_and_hold_at_fast():
    slacks = report.corner_slacks(case("corner_slack_met.rpt"))
    assert report.worst_slack(slacks, "max") == 3.154
    assert report.worst_slack(slacks, "min") == 0.160


def test_worst_setup_at_fast_and_hold_at_slow():
    slacks = report.corner_slacks(case("corner_slack_swapped.rpt"))
    assert report.worst_slack(slacks, "max") == 1.431
    assert report.worst_slack(slacks, "min") == 0.079


def test_negative_slack():
    slacks = report.corner_slacks(case("corner_slack_violated.rpt"))
    assert report.worst_slack(slacks, "min") == -0.212
    assert report.worst_slack(slacks, "max") == 3.154


def test_garbled_slack_fails():
    with pytest.raises(report.FlowReportError, match="unreadable slack"):
        report.corner_slacks(case("corner_slack_garbled.rpt"))


def test_missing_corner_fails():
    text = case("corner_slack_met.rpt")
    slow_only = text[: text.index("fast report_checks -path_delay max")]
    slacks = report.corner_slacks(slow_only)
    with pytest.raises(report.FlowReportError, match="corner fast"):
        report.worst_slack(slacks, "max")


def test_empty_section_fails():
    text = case("corner_slack_met.rpt")
    cut = text.index("Startpoint", text.index("fast report_checks -path_delay min"))
    with pytest.raises(report.FlowReportError, match="no path at fast"):
        report.corner_slacks(text[:cut] + "No paths found.\n")


def test_path_of_other_corner_fails():
    text = case("corner_slack_met.rpt")
    start = text.index("fast report_checks -path_delay max")
    mixed = text[:start] + text[start:].replace("Corner: fast", "Corner: slow", 1)
    with pytest.raises(report.FlowReportError, match="corner slow under fast"):
        report.corner_slacks(mixed)


def test_negative_slack_marked_met_fails():
    text = case("corner_slack_violated.rpt").replace("-0.212   slack (VIOLATED)", "-0.212   slack (MET)")
    with pytest.raises(report.FlowReportError, match="marked MET"):
        report.corner_slacks(text)


# Routing and DRC

def test_clean_route():
    assert report.route_violations(case("route_clean.log")) == 0


def test_route_counts_last_iteration_and_antennas():
    assert report.route_violations(case("route_left.log")) == 3 + 1


def test_unfinished_route_fails():
    with pytest.raises(report.FlowReportError, match="did not complete"):
        report.route_violations(case("route_unfinished.log"))


def test_route_without_antenna_check_fails():
    text = "\n".join(line for line in case("route_clean.log").splitlines() if "ANT-0002" not in line)
    with pytest.raises(report.FlowReportError, match="net violations"):
        report.route_violations(text)


def test_drc_markers():
    assert report.drc_markers(case("drc_clean.lyrdb")) == 0
    assert report.drc_markers(case("drc_two.lyrdb")) == 2


def test_truncated_drc_fails():
    with pytest.raises(report.FlowReportError, match="not a KLayout report"):
        report.drc_markers(case("drc_truncated.lyrdb"))


def test_drc_placeholder_fails():
    with pytest.raises(report.FlowReportError):
        report.drc_markers("DRC not supported on this platform\n")


# Power, cells and area

def test_power_of_each_corner():
    text = case("finish_power.rpt")
    assert report.total_power_w(text, "fast") == pytest.approx(65.6e-6)
    assert report.total_power_w(text, "slow") == pytest.approx(45.2e-6)


def test_power_of_unknown_corner_fails():
    with pytest.raises(report.FlowReportError, match="no power table"):
        report.total_power_w(case("finish_power.rpt"), "typical")


def test_garbled_power_fails():
    with pytest.raises(report.FlowReportError, match="unreadable power"):
        report.total_power_w(case("finish_power_garbled.rpt"), "fast")


def test_cell_count_leaves_out_fill_and_tap():
    assert report.cell_count(case("final_cells.log")) == 353 - 213 - 28


def test_garbled_cell_row_fails():
    with pytest.raises(report.FlowReportError, match="unreadable cell row"):
        report.cell_count(case("final_cells_garbled.log"))


def test_core_area():
    assert report.core_area_um2(case("final_metrics.json")) == 2212.12


def test_missing_core_area_fails():
    with pytest.raises(report.FlowReportError, match="no core area"):
        report.core_area_um2(case("final_metrics_no_core.json"))
    with pytest.raises(report.FlowReportError, match="not JSON"):
        report.core_area_um2(case("final_metrics.json")[:40])


# Whole run

def test_printed_figures(tmp_path, capsys):
    make_work(tmp_path)
    assert report.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 3.154",
        "hold_slack_ns = 0.16",
        "route_violations = 0",
        "power_uw = 65.6",
        "cell_count = 112",
        "core_area_um2 = 2212.12",
    ]


def test_violations_add_up(tmp_path, capsys):
    paths = make_work(tmp_path)
    shutil.copy(CASES / "route_left.log", paths["route_clean.log"])
    shutil.copy(CASES / "drc_two.lyrdb", paths["drc_clean.lyrdb"])
    assert report.main([str(tmp_path)]) == 0
    assert "route_violations = 6" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("name", [
    "corner_slack_met.rpt", "route_clean.log", "drc_clean.lyrdb",
    "finish_power.rpt", "final_cells.log", "final_metrics.json",
])
def test_missing_report_fails(tmp_path, name):
    paths = make_work(tmp_path)
    paths[name].unlink()
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"{paths[name]}: missing" in result.stderr


def test_garbled_report_prints_nothing(tmp_path):
    paths = make_work(tmp_path)
    shutil.copy(CASES / "finish_power_garbled.rpt", paths["finish_power.rpt"])
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "unreadable power total" in result.stderr
