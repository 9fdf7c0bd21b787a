#!/usr/bin/env python3
# Controller flow figures

import argparse
import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
POWER_CORNER = "fast"
STAGE = Path("sky130hd") / "controller" / "base"

SECTION = re.compile(r"^(\S+) report_checks -path_delay (max|min)$")
PATH_CORNER = re.compile(r"^Corner: (\S+)$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)$")
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ANTENNA_COUNT = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
POWER_TOTAL = re.compile(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+\d+(?:\.\d+)?%$")
CELL_ROW = re.compile(r"^\s+(\S.*?)\s+(\d+)\s+(\d+(?:\.\d+)?)$")


class FlowReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: missing")
    return path.read_text()


def corner_slacks(text, source="corner slack report"):
    """Worst slack of each section (corner, max or min) of the per-corner report."""
    slacks = {}
    section = None
    open_path = False

    def close(where):
        if section is None:
            return
        if open_path:
            raise FlowReportError(f"{where}: a path at {section[0]} ({section[1]}) has no slack")
        if section not in slacks:
            raise FlowReportError(f"{where}: no path at {section[0]} ({section[1]})")

    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source}, line {number}"
        found = SECTION.match(line)
        if found:
            close(where)
            section = (found.group(1), found.group(2))
            if section in slacks:
                raise FlowReportError(f"{where}: {section[0]} ({section[1]}) appears twice")
            open_path = False
            continue
        if section is None:
            continue
        found = PATH_CORNER.match(line)
        if found:
            if found.group(1) != section[0]:
                raise FlowReportError(f"{where}: a path of corner {found.group(1)} under {section[0]}")
            if open_path:
                raise FlowReportError(f"{where}: the path before has no slack")
            open_path = True
            continue
        if "slack" in line:
            found = SLACK.match(line)
            if not found:
                raise FlowReportError(f"{where}: unreadable slack line: {line.strip()}")
            if not open_path:
                raise FlowReportError(f"{where}: slack without its path's corner")
            open_path = False
            value = float(found.group(1))
            if (value < 0) != (found.group(2) == "VIOLATED"):
                raise FlowReportError(f"{where}: slack {value} marked {found.group(2)}")
            slacks[section] = min(value, slacks.get(section, value))
    close(f"{source}, end")
    return slacks


def worst_slack(slacks, delay, corners=CORNERS):
    missing = [corner for corner in corners if (corner, delay) not in slacks]
    if missing:
        raise FlowReportError(f"no {delay} slack at corner {', '.join(missing)}")
    return min(slacks[(corner, delay)] for corner in corners)


def last_count(text, pattern, marker, source):
    count = None
    for number, line in enumerate(text.splitlines(), 1):
        if marker in line:
            found = pattern.match(line.strip())
            if not found:
                raise FlowReportError(f"{source}, line {number}: unreadable count: {line.strip()}")
            count = int(found.group(1))
    if count is None:
        raise FlowReportError(f"{source}: no line with '{marker}'")
    return count


def route_violations(text, source="detailed route log"):
    """Violations left by the detailed router and net antenna violations after it."""
    if ROUTE_DONE not in text:
        raise FlowReportError(f"{source}: detailed routing did not complete")
    routing = last_count(text, ROUTE_COUNT, "Number of violations", source)
    antenna = last_count(text, ANTENNA_COUNT, "net violations", source)
    return routing + antenna


def drc_markers(text, source="DRC report"):
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowReportError(f"{source}: not a KLayout report database ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowReportError(f"{source}: no list of markers")
    return len(items.findall("item"))


def total_power_w(text, corner=POWER_CORNER, source="final report"):
    lines = text.splitlines()
    try:
        section = lines.index("finish report_power")
        start = lines.index(f"Corner: {corner}", section)
    except ValueError:
        raise FlowReportError(f"{source}: no power table at corner {corner}") from None
    for line in lines[start + 1:]:
        if line.startswith("Corner: ") or line.startswith("====="):
            break
        if line.startswith("Total"):
            found = POWER_TOTAL.match(line.strip())
            if not found:
                raise FlowReportError(f"{source}: unreadable power total: {line.strip()}")
            return float(found.group(4))
    raise FlowReportError(f"{source}: no total power at corner {corner}")


def cell_count(text, source="final log"):
    """Cells of the final layout, without fill and tap cells."""
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.startswith("Cell type report:"))
    except StopIteration:
        raise FlowReportError(f"{source}: no cell type report") from None
    counts = {}
    for line in lines[start + 1:]:
        found = CELL_ROW.match(line)
        if not found:
            if line.startswith("  "):
                raise FlowReportError(f"{source}: unreadable cell row: {line.strip()}")
            break
        counts[found.group(1)] = int(found.group(2))
    if "Total" not in counts:
        raise FlowReportError(f"{source}: cell type report has no total")
    physical = sum(counts.get(name, 0) for name in ("Fill cell", "Tap cell"))
    parts = sum(value for name, value in counts.items() if name != "Total")
    if parts != counts["Total"]:
        raise FlowReportError(f"{source}: cell rows add up to {parts}, not {counts['Total']}")
    return counts["Total"] - physical


def core_area_um2(text, source="final metrics"):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{source}: not JSON ({error})") from None
    value = metrics.get("finish__design__core__area") if isinstance(metrics, dict) else None
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
        raise FlowReportError(f"{source}: no core area")
    return float(value)


def figures(work):
    work = Path(work)
    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE
    paths = {
        "slack": reports / "6_corner_slack.rpt",
        "route": logs / "5_2_route.log",
        "drc": reports / "6_drc.lyrdb",
        "finish": reports / "6_finish.rpt",
        "final_log": logs / "6_report.log",
        "metrics": logs / "6_report.json",
    }
    slacks = corner_slacks(read_text(paths["slack"]), str(paths["slack"]))
    violations = route_violations(read_text(paths["route"]), str(paths["route"]))
    violations += drc_markers(read_text(paths["drc"]), str(paths["drc"]))
    power = total_power_w(read_text(paths["finish"]), POWER_CORNER, str(paths["finish"]))
    return {
        "setup_slack_ns": f"{worst_slack(slacks, 'max'):g}",
        "hold_slack_ns": f"{worst_slack(slacks, 'min'):g}",
        "route_violations": f"{violations}",
        "power_uw": f"{power * 1e6:.4g}",
        "cell_count": f"{cell_count(read_text(paths['final_log']), str(paths['final_log']))}",
        "core_area_um2": f"{core_area_um2(read_text(paths['metrics']), str(paths['metrics'])):g}",
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of a finished controller flow run.")
    parser.add_argument("work", help="the flow's work folder (WORK_HOME)")
    arguments = parser.parse_args(argv)
    try:
        values = figures(arguments.work)
    except FlowReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
