#!/usr/bin/env python3
"""Controller flow figures."""

import json
import math
import pathlib
import re
import sys
import xml.etree.ElementTree as ElementTree

STAGES = "ihp-sg13g2/sar_ctrl/base"
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
CORNER_FIGURES = ("setup_slack_ns", "hold_slack_ns", "launch_max_ns", "launch_min_ns",
                  "slew_violations", "capacitance_violations")


class FlowReportError(RuntimeError):
    """Raised when a report or metric is missing or can't be read."""


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{where}: {text} is not finite")
    return value


def count(value, where):
    if value != int(value) or value < 0:
        raise FlowReportError(f"{where}: {value} is not a count")
    return int(value)


# Routing violations
# The router lists the violations left after its last iteration, one
# "violation type:" line each, and leaves the file empty when there are none.
def routing_violations(text):
    return sum(1 for line in text.splitlines() if line.startswith("violation type:"))


# DRC violations of the final layout
# The global density and coverage rules judge a whole chip after fill, so
# they are counted apart and left out of the total.
def drc_violations(text):
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowReportError(f"DRC report: {error}") from None
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise FlowReportError("DRC report: not a KLayout report database")

    chip_rules = set()
    for category in categories.iter("category"):
        name = category.findtext("name", "").strip()
        description = category.findtext("description", "")
        if "density" in description or "coverage ratio" in description:
            chip_rules.add(name)

    rules = density = 0
    for item in items.findall("item"):
        category = item.findtext("category", "").strip().strip("'")
        if not category:
            raise FlowReportError("DRC report: an item has no rule")
        multiplicity = count(number(item.findtext("multiplicity", "1"), "DRC report"),
                             "DRC report")
        if category in chip_rules:
            density += multiplicity
        else:
            rules += multiplicity
    return rules, density


def metric(metrics, name, where):
    if name not in metrics:
        raise FlowReportError(f"{where}: no metric {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowReportError(f"{where}: metric {name} is {value!r}")
    return number(value, where)


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: {error}") from None


# Figures of one timing run
def corner_figures(text, where):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise FlowReportError(f"{where}: {name} printed twice")
        found[name] = number(value, f"{where}: {name}")
    missing = [name for name in CORNER_FIGURES if name not in found]
    if missing:
        raise FlowReportError(f"{where}: no {', '.join(missing)}")

    # An unconstrained design reports a slack of about 1e30.
    for name in CORNER_FIGURES:
        if abs(found[name]) > 1e3:
            raise FlowReportError(f"{where}: {name} = {found[name]} is out of range")
    return found


# Combine the two corners
# Slack is the worse of the two corners. The launch runs from the fast
# corner's shortest to the slow corner's longest.
def timing(slow, fast):
    figures = {
        "setup_slack_ns": min(slow["setup_slack_ns"], fast["setup_slack_ns"]),
        "hold_slack_ns": min(slow["hold_slack_ns"], fast["hold_slack_ns"]),
        "launch_min_ns": fast["launch_min_ns"],
        "launch_max_ns": slow["launch_max_ns"],
    }
    for corner, values in (("slow", slow), ("fast", fast)):
        figures[f"setup_slack_{corner}_ns"] = values["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = values["hold_slack_ns"]
    figures["electrical_violations"] = sum(
        count(values[name], name) for values in (slow, fast)
        for name in ("slew_violations", "capacitance_violations"))
    return figures


def collect(work):
    work = pathlib.Path(work)
    logs = work / "logs" / STAGES
    reports = work / "reports" / STAGES

    # Count violations
    # They are the router's last report (5_route_drc.rpt, checked against its
    # metric), the nets that fail the router's antenna check and the KLayout
    # DRC of the final GDS (6_drc.lyrdb).
    route_metrics = read_metrics(logs / "5_2_route.json")
    routed = routing_violations(read_text(reports / "5_route_drc.rpt"))
    left = count(metric(route_metrics, "detailedroute__route__drc_errors", "5_2_route.json"),
                 "detailedroute__route__drc_errors")
    if routed != left:
        raise FlowReportError(f"router report lists {routed} violations, its metric {left}")
    antenna = count(metric(route_metrics, "detailedroute__antenna__violating__nets",
                           "5_2_route.json"), "detailedroute__antenna__violating__nets")
    rules, density = drc_violations(read_text(reports / "6_drc.lyrdb"))

    # Read timing
    slow = corner_figures(read_text(work / "sta_slow.log"), "sta_slow.log")
    fast = corner_figures(read_text(work / "sta_fast.log"), "sta_fast.log")

    # Size the design
    final = read_metrics(logs / "6_report.json")
    size = {
        "cells": count(metric(final, "finish__design__instance__count", "6_report.json"),
                       "cells"),
        "registers": count(metric(final, "finish__design__instance__count__class:sequential_cell",
                                  "6_report.json"), "registers"),
        "area_um2": metric(final, "finish__design__instance__area", "6_report.json"),
        "die_area_um2": metric(final, "finish__design__die__area", "6_report.json"),
    }

    figures = {
        "violations": routed + rules + antenna,
        "routing_violations": routed,
        "drc_violations": rules,
        "antenna_violations": antenna,
        "density_violations": density,
    }
    figures.update(timing(slow, fast))
    figures.update(size)
    return figures


def main(argv):
    if len(argv) != 2:
        print("usage: flow_report.py WORK", file=sys.stderr)
        return 2
    try:
        figures = collect(argv[1])
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
