"""Sequencer figures from the flow's reports"""

import math
import re
from pathlib import Path

SUPPLY_V = 1.2

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
CORNER = re.compile(r"^Corner: (\S+)\s*$", re.MULTILINE)
POWER_TOTAL = re.compile(r"^Total\s+(.*)$", re.MULTILINE)
DRT_COUNT = re.compile(r"Number of violations = (\S+?)\.?\s*$", re.MULTILINE)
DRC_ENTRY = re.compile(r"^violation type:", re.MULTILINE)


class FigureError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"missing report: {path}")
    return path.read_text(errors="replace")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FigureError(f"{what}: not finite: {text!r}")
    return value


def corner_slacks(path, corner):
    """Worst setup and hold slack (ns) of one corner's report."""
    text = read_text(path)
    named = CORNER.findall(text)
    if named != [corner]:
        raise FigureError(f"{path}: expected corner {corner}, found {named}")
    found = {}
    for side, value in SLACK.findall(text):
        if side in found:
            raise FigureError(f"{path}: worst slack {side} given twice")
        found[side] = number(value, f"{path}: worst slack {side}")
    for side in ("max", "min"):
        if side not in found:
            raise FigureError(f"{path}: no worst slack {side}")
    return found["max"], found["min"]


def total_power_w(path):
    """Total power (W) from the Total row of report_power."""
    text = read_text(path)
    rows = POWER_TOTAL.findall(text)
    if len(rows) != 1:
        raise FigureError(f"{path}: expected one Total row of report_power, found {len(rows)}")
    fields = rows[0].split()
    if len(fields) != 5 or not fields[4].endswith("%"):
        raise FigureError(f"{path}: garbled Total row: {rows[0]!r}")
    internal, switching, leakage, total = (number(field, f"{path}: power") for field in fields[:4])
    if min(internal, switching, leakage, total) < 0 or total <= 0:
        raise FigureError(f"{path}: negative or zero power: {rows[0]!r}")
    if not math.isclose(internal + switching + leakage, total, rel_tol=0.01):
        raise FigureError(f"{path}: Total row does not add up: {rows[0]!r}")
    return total


def route_violations(log_path, drc_path):
    """Violations after the last detailed-route pass, checked against its DRC report."""
    counts = DRT_COUNT.findall(read_text(log_path))
    if not counts:
        raise FigureError(f"{log_path}: no count of violations")
    last = counts[-1]
    if not last.isdigit():
        raise FigureError(f"{log_path}: garbled count of violations: {last!r}")
    violations = int(last)
    entries = len(DRC_ENTRY.findall(read_text(drc_path)))
    if entries != violations:
        raise FigureError(f"{drc_path}: {entries} entries against {violations} in {log_path}")
    return violations


def figures(reports, route_log, corners=("slow", "fast"), typical="typ"):
    """All figures, from figures_<corner>.rpt in reports, the route log and its DRC report."""
    reports = Path(reports)
    setup = []
    hold = []
    for corner in corners:
        worst_setup, worst_hold = corner_slacks(reports / f"figures_{corner}.rpt", corner)
        setup.append(worst_setup)
        hold.append(worst_hold)
    corner_slacks(reports / f"figures_{typical}.rpt", typical)
    power = total_power_w(reports / f"figures_{typical}.rpt")
    return {
        "setup_slack_ns": min(setup),
        "hold_slack_ns": min(hold),
        "route_violations": route_violations(route_log, reports / "5_route_drc.rpt"),
        "vddd_current_ua": power / SUPPLY_V * 1e6,
    }
