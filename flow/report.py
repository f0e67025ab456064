#!/usr/bin/env python3
"""Slack and violation figures of the routed tda_ctrl, read from the flow's own reports."""

import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
LOGS = WORK / "logs" / "sky130hd" / "tda_ctrl" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "tda_ctrl" / "base"
RESULTS = WORK / "results" / "sky130hd" / "tda_ctrl" / "base"
SOURCES = ["rtl/tda_ctrl.sv", "flow/tda_ctrl.sdc", "flow/config.mk"]


class ReportError(Exception):
    pass


def relative(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def read(path):
    if not path.is_file():
        raise ReportError(f"{relative(path)} is missing: run make flow")
    return path.read_text(errors="replace")


def metric(path, key):
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{relative(path)} is not JSON ({error})") from None
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{relative(path)} has no number for {key}")
    return value


def check_fresh(path):
    read(path)
    for source in SOURCES:
        if (ROOT / source).stat().st_mtime > path.stat().st_mtime:
            raise ReportError(f"{relative(path)} is older than {source}: run make flow")


def check_timing_setup(log_path, sdc_path):
    # The final report times every corner in one session, with the derates of its SDC
    log = read(log_path)
    for corner in ("slow", "fast"):
        if not re.search(rf"^read_liberty -corner {corner} \S+\.lib$", log, re.M):
            raise ReportError(f"{relative(log_path)} does not read the {corner} corner")
    sdc = read(sdc_path)
    for kind, value in (("early", "0.95"), ("late", "1.05")):
        if not re.search(rf"^set_timing_derate -{kind} {re.escape(value)}0*$", sdc, re.M):
            raise ReportError(f"{relative(sdc_path)} has no {kind} derate of {value}")


def router_violations(path):
    text = read(path)
    return len(re.findall(r"^\s*violation type:", text, re.M))


def drc_items(path):
    read(path)
    try:
        items = ElementTree.parse(path).getroot().find("items")
    except ElementTree.ParseError as error:
        raise ReportError(f"{relative(path)} is not a report database ({error})") from None
    if items is None:
        raise ReportError(f"{relative(path)} has no items section")
    return len(items.findall("item"))


def main():
    final_metrics = LOGS / "6_report.json"
    route_metrics = LOGS / "5_2_route.json"
    check_fresh(final_metrics)
    check_timing_setup(LOGS / "6_report.log", RESULTS / "6_1_fill.sdc")

    setup = metric(final_metrics, "finish__timing__setup__ws")
    hold = metric(final_metrics, "finish__timing__hold__ws")
    antenna = metric(route_metrics, "detailedroute__antenna__violating__nets")
    if antenna < 0 or antenna != int(antenna):
        raise ReportError(f"{relative(route_metrics)} gives {antenna} antenna nets")
    violations = (router_violations(REPORTS / "5_route_drc.rpt") + int(antenna)
                  + drc_items(REPORTS / "6_drc.lyrdb"))

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(f"report.py: {error}", file=sys.stderr)
        sys.exit(1)
