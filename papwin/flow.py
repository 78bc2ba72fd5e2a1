# ==============================================================================
# flow.py  --  routed slack, violations and power of papwin_logic
# ==============================================================================
import json
import math
import os
import resource
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN_FLOW = ROOT / "flow/run_flow.sh"
DESIGN = Path("ihp-sg13g2/papwin_logic/base")
TIMED_CORNERS = ("slow", "fast")
POWER_CORNER = "typ"
# as long as the bench's own limit in signoff/papwin.toml
RUN_MINUTES = 15

ROUTE_METRICS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
)
FINISH_METRICS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
    "finish__timing__drv__setup_violation_count",
    "finish__timing__drv__hold_violation_count",
)


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"{path}: {error}") from None


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise FlowError(f"{where}: '{text}' is not a number")
    return value


def _slack(lines, where):
    """Worst group slack of a report_checks -format slack_only section."""
    try:
        start = next(index for index, line in enumerate(lines) if line.startswith("---")) + 1
    except StopIteration:
        raise FlowError(f"{where}: no slack table") from None
    slacks = []
    for line in lines[start:]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise FlowError(f"{where}: unread line '{line.strip()}'")
        slacks.append(_number(fields[1], where))
    if not slacks:
        raise FlowError(f"{where}: no path group")
    return min(slacks)


def _power(lines, where):
    """Total and leakage power in W of a report_power section."""
    totals = [line.split() for line in lines if line.startswith("Total")]
    if len(totals) != 1 or len(totals[0]) < 5:
        raise FlowError(f"{where}: no single Total line")
    # Total, internal, switching, leakage, total, share
    total = _number(totals[0][4], where)
    leakage = _number(totals[0][3], where)
    if not 0 <= leakage <= total:
        raise FlowError(f"{where}: leakage {leakage} W against a total of {total} W")
    return total, leakage


def corner_figures(text, where="corner report"):
    """{corner: {"setup", "hold", "power_w", "leakage_w"}} from the flow's corner report."""
    sections = {}
    title = None
    for line in text.splitlines():
        if line.startswith("== "):
            title = tuple(line[3:].split())
            if len(title) != 2 or title in sections:
                raise FlowError(f"{where}: bad or repeated title '{line}'")
            sections[title] = []
        elif title is None:
            if line.strip():
                raise FlowError(f"{where}: text before the first title")
        else:
            sections[title].append(line)

    corners = {}
    for (corner, kind), lines in sections.items():
        label = f"{where}, {corner} {kind}"
        figures = corners.setdefault(corner, {})
        if kind in ("setup", "hold"):
            figures[kind] = _slack(lines, label)
        elif kind == "power":
            figures["power_w"], figures["leakage_w"] = _power(lines, label)
        else:
            raise FlowError(f"{label}: unknown section")

    for corner, figures in corners.items():
        missing = {"setup", "hold", "power_w"} - figures.keys()
        if missing:
            raise FlowError(f"{where}: {corner} has no {', '.join(sorted(missing))}")
    return corners


def worst_slacks(corners, names=TIMED_CORNERS):
    """Worst setup and hold slack in ns over the named corners."""
    missing = [name for name in names if name not in corners]
    if missing:
        raise FlowError(f"corner report: no {', '.join(missing)} corner")
    return (min(corners[name]["setup"] for name in names),
            min(corners[name]["hold"] for name in names))


def metrics(path):
    try:
        table = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    if not isinstance(table, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return table


def count_of(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value):
        raise FlowError(f"{where}: {key} is {value!r}, not a count")
    # The flow writes -1 for a check that did not run.
    if value < 0:
        raise FlowError(f"{where}: {key} is {value}, the check did not run")
    return int(value)


def route_drc_entries(text):
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))


def klayout_drc_items(path):
    """Markers in a KLayout report database, which must list the rules it ran."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None or not root.findall("categories/category"):
        raise FlowError(f"{path}: not the report of a rule deck that ran")
    return len(items.findall("item"))


def read_figures(work):
    """Figures of one finished run in the ORFS work folder work."""
    work = Path(work)
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN

    corners = corner_figures(read_text(reports / "6_corners.rpt"), str(reports / "6_corners.rpt"))
    setup, hold = worst_slacks(corners)
    if POWER_CORNER not in corners:
        raise FlowError(f"corner report: no {POWER_CORNER} corner")

    route = metrics(logs / "5_2_route.json")
    finish = metrics(logs / "6_report.json")
    counts = {key: count_of(route, key, "5_2_route.json") for key in ROUTE_METRICS}
    counts.update({key: count_of(finish, key, "6_report.json") for key in FINISH_METRICS})

    # The detailed router's own list must agree with its metric.
    listed = route_drc_entries(read_text(reports / "5_route_drc.rpt"))
    if listed != counts["detailedroute__route__drc_errors"]:
        raise FlowError(f"5_route_drc.rpt lists {listed} violations, the metric "
                        f"{counts['detailedroute__route__drc_errors']}")
    read_text(reports / "drt_antennas.log")
    counts["klayout_drc"] = klayout_drc_items(reports / "6_drc.lyrdb")

    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "violations": sum(counts.values()),
        "counts": counts,
        "power_w": corners[POWER_CORNER]["power_w"],
        "leakage_w": corners[POWER_CORNER]["leakage_w"],
        "cells": count_of(finish, "finish__design__instance__count", "6_report.json"),
        "cell_area_um2": finish.get("finish__design__instance__area"),
        "die_area_um2": finish.get("finish__design__die__area"),
    }


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run_flow(work):
    """Runs the whole flow in work and returns (wall s, CPU s)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    process = subprocess.Popen([str(RUN_FLOW), str(work)], stdout=sys.stderr, start_new_session=True)
    try:
        code = process.wait(timeout=RUN_MINUTES * 60)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGTERM)
        process.wait()
        raise FlowError(f"the flow ran past {RUN_MINUTES} minutes") from None
    if code != 0:
        raise FlowError(f"run_flow.sh ended with {code}; see {work}/flow.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return time.monotonic() - start, cpu


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("flow: SIGNOFF_DIR is not set; signoff runs this bench", file=sys.stderr)
        return 1
    try:
        wall, cpu = run_flow(folder / "flow")
        figures = read_figures(folder / "flow")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # The datasheet reads the power from flow_power.txt, beside the
    # transistors' current.
    power_uw = figures["power_w"] * 1e6
    leakage_uw = figures["leakage_w"] * 1e6
    (folder / "flow_power.txt").write_text(f"power_uw = {power_uw:.4g}\nleakage_uw = {leakage_uw:.4g}\n"
                                           f"corner = {POWER_CORNER}\n")
    print(f"flow: {figures['cells']} cells, {figures['cell_area_um2']} um2 of cells on "
          f"{figures['die_area_um2']} um2, {wall:.0f} s wall, {cpu:.0f} s CPU", file=sys.stderr)
    print(f"flow: power {power_uw:.4g} uW at 8 MHz, leakage {leakage_uw:.4g} uW, {POWER_CORNER} corner",
          file=sys.stderr)
    print("flow: " + ", ".join(f"{key} {value}" for key, value in figures["counts"].items()), file=sys.stderr)

    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    print(f"power_uw = {power_uw:.4f}")
    print(f"leakage_uw = {leakage_uw:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
