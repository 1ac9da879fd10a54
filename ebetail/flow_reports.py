"""Figures of rx_logic's routed layout, read from the reports of the kit's OpenROAD flow.

flow/run writes them under WORK/reports/asap7/rx_logic/base and WORK/logs/...:

- 6_corners.rpt (flow/corner.tcl, which flow/run calls once a library corner after
  the flow): the worst setup and hold slack at each corner, in ps, on the extracted
  layout with the SDC's 5% derate, the total power at each corner at the flow's default switching activity, and
  the counts of unconstrained endpoints, unclocked registers and forwarded clock ports;
- 5_route_drc.rpt: detailed routing's violations, one block each, and 5_2_route.json,
  whose detailedroute__route__drc_errors must give the same count;
- 6_report.json: the flow's final metrics (cell count and area).

A report that is missing, lacks a line, holds a line that cannot be read or gives one
figure twice raises FlowReportError: nothing is ever read as a zero or a pass.
"""

import json
import math
import re
from pathlib import Path

PLATFORM, DESIGN, VARIANT = "asap7", "rx_logic", "base"
CORNERS = ("slow", "fast")
# endpoints with no check, registers with no clock, output ports that carry a clock
COUNTS = ("unconstrained_endpoints", "unclocked_registers", "forwarded_clock_ports")


class FlowReportError(RuntimeError):
    """A report of the flow is missing or cannot be read."""


def reports_dir(work):
    return Path(work) / "reports" / PLATFORM / DESIGN / VARIANT


def logs_dir(work):
    return Path(work) / "logs" / PLATFORM / DESIGN / VARIANT


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text()


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{where}: {text!r} is not finite")
    return value


def parse_corners(text, corners=CORNERS, source="6_corners.rpt"):
    """Worst slack of each corner (ns), setup and hold apart, its power and the endpoint counts.

    Returns {"slack_ns": {corner: {"setup": s, "hold": h}}, "power_mw": {corner: p},
    "unconstrained_endpoints": n, "unclocked_registers": n, "forwarded_clock_ports": n}.
    Every corner needs each of its three lines, and each count its line, exactly once."""
    slack = {}
    power = {}
    counts = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        where = f"{source} line {number}"
        match = re.fullmatch(r"corner (\S+) (setup|hold)_ws (\S+)", line)
        if match:
            corner, check, value = match.groups()
            if corner not in corners:
                raise FlowReportError(f"{where}: corner {corner!r} is not one of {', '.join(corners)}")
            if check in slack.setdefault(corner, {}):
                raise FlowReportError(f"{where}: {check} slack of {corner} given twice")
            # the flow reports ps (the SDC's unit); the rows are in ns
            slack[corner][check] = _number(value, where) / 1000.0
            continue
        match = re.fullmatch(r"corner (\S+) power_mw (\S+)", line)
        if match:
            corner, value = match.groups()
            if corner not in corners:
                raise FlowReportError(f"{where}: corner {corner!r} is not one of {', '.join(corners)}")
            if corner in power:
                raise FlowReportError(f"{where}: power of {corner} given twice")
            power[corner] = _number(value, where)
            continue
        match = re.fullmatch(r"(unconstrained_endpoints|unclocked_registers|forwarded_clock_ports) (\S+)", line)
        if match:
            name, value = match.groups()
            if name in counts:
                raise FlowReportError(f"{where}: {name} given twice")
            count = _number(value, where)
            if count < 0 or count != int(count):
                raise FlowReportError(f"{where}: {name} {value!r} is not a count")
            counts[name] = int(count)
            continue
        raise FlowReportError(f"{where}: cannot read {line!r}")
    for corner in corners:
        for check in ("setup", "hold"):
            if check not in slack.get(corner, {}):
                raise FlowReportError(f"{source}: no {check} slack for corner {corner}")
        if corner not in power:
            raise FlowReportError(f"{source}: no power for corner {corner}")
    for name in COUNTS:
        if name not in counts:
            raise FlowReportError(f"{source}: no {name} line")
    return {"slack_ns": slack, "power_mw": power, **counts}


def worst_slack_ns(corners_report, corner):
    """The worse of setup and hold at one corner, in ns."""
    checks = corners_report["slack_ns"][corner]
    return min(checks["setup"], checks["hold"])


def count_drc(text, source="5_route_drc.rpt"):
    """Violations in detailed routing's report: one 'violation type:' block each."""
    blocks = re.findall(r"^\s*violation type:", text, flags=re.MULTILINE)
    leftover = [line for line in text.splitlines()
                if line.strip() and not re.match(r"\s*(violation type:|srcs:|bbox|comment:|type:)", line)]
    if leftover:
        raise FlowReportError(f"{source}: cannot read {leftover[0].strip()!r}")
    return len(blocks)


def _metric(metrics, key, source):
    if key not in metrics:
        raise FlowReportError(f"{source}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowReportError(f"{source}: {key} is {value!r}, not a number")
    return _number(str(value), f"{source} {key}")


def _json(path):
    try:
        return json.loads(_read(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: {error}") from None


def routing_violations(work):
    """Detailed routing's violation count; its report and its metric must agree."""
    report = count_drc(_read(reports_dir(work) / "5_route_drc.rpt"))
    metric = _metric(_json(logs_dir(work) / "5_2_route.json"), "detailedroute__route__drc_errors",
                     "5_2_route.json")
    if metric != report:
        raise FlowReportError(f"5_route_drc.rpt lists {report} violations, 5_2_route.json counts {metric:g}")
    return report


def design_figures(work):
    """Cell count and cell area (um2) of the final layout."""
    source = "6_report.json"
    metrics = _json(logs_dir(work) / source)
    return {
        "cells": _metric(metrics, "finish__design__instance__count", source),
        "area_um2": _metric(metrics, "finish__design__instance__area", source),
    }


def read(work):
    """Every figure of one flow run in WORK."""
    corners = parse_corners(_read(reports_dir(work) / "6_corners.rpt"))
    figures = {f"{corner}_slack_ns": worst_slack_ns(corners, corner) for corner in CORNERS}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            figures[f"{corner}_{check}_slack_ns"] = corners["slack_ns"][corner][check]
        figures[f"power_{corner}_mw"] = corners["power_mw"][corner]
    figures["violations"] = routing_violations(work)
    for name in COUNTS:
        figures[name] = corners[name]
    figures.update(design_figures(work))
    return figures
