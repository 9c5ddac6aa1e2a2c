"""Violations and worst slack of the controller's run through the stock OpenROAD flow.

Every figure comes from the flow's own reports in the run folder. violations adds the detailed
router's DRC count, the nets that fail the antenna check after routing, the final max slew, max
capacitance and max fanout violations, and the items of the KLayout DRC of the final GDS. The
density rules of that deck are left out of the sum and printed as drc_density_items, because they
hold over the whole die (a global figure or an 800 um window), which the die's own fill must meet.
The slacks are the worst of the slow and fast corners, as the final report's session computed
them on the extracted parasitics.
"""

import json
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

from dsmeas.rundata import run_file

STEPS = os.path.join("ihp-sg13g2", "ds_controller", "dryspan")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
TOP_CELL = "ds_controller"

ROUTE_METRICS = {
    "route_drc": "detailedroute__route__drc_errors",
    "antenna_nets": "detailedroute__antenna__violating__nets",
}
FINAL_METRICS = {
    "max_slew": "finish__timing__drv__max_slew",
    "max_cap": "finish__timing__drv__max_cap",
    "max_fanout": "finish__timing__drv__max_fanout",
    "setup_ws": "finish__timing__setup__ws",
    "hold_ws": "finish__timing__hold__ws",
    "cells": "finish__design__instance__count",
    "area": "finish__design__instance__area",
}

# A worst slack this large means that no path was timed. The final report's metric and the
# corner report come from one session, so they must agree to their printed digits.
UNTIMED_NS = 1e6
AGREEMENT_NS = 1e-3
DENSITY = re.compile(r"density|coverage ratio", re.IGNORECASE)
STEP_TIME = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                       r"CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?)", re.MULTILINE)


class MeasurementError(Exception):
    pass


def read_metrics(path, names):
    """Numbers of a metrics JSON by our own names; a missing file or key, or a non-number, fails."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as problem:
        raise MeasurementError(f"{path}: cannot read ({problem})") from problem
    values = {}
    for name, key in names.items():
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{path}: no number for {key}")
        values[name] = float(value)
    return values


def read_corner_slack(path):
    """{(corner, check): ns} from lines 'corner check slack', every corner and check exactly once."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as problem:
        raise MeasurementError(f"{path}: cannot read ({problem})") from problem
    slack = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise MeasurementError(f"{path}:{number}: not 'corner check slack'")
        try:
            value = float(fields[2])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
        if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
            raise MeasurementError(f"{path}:{number}: no path timed")
        key = (fields[0], fields[1])
        if key in slack:
            raise MeasurementError(f"{path}:{number}: {fields[0]} {fields[1]} given twice")
        slack[key] = value
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slack:
                raise MeasurementError(f"{path}: no {check} slack at {corner}")
    return slack


def read_drc(path):
    """Items of a KLayout report database of the top cell: (counted, density)."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as problem:
        raise MeasurementError(f"{path}: cannot read ({problem})") from problem
    description = root.findtext("description") or ""
    if not description.endswith(f"layout cell: {TOP_CELL}"):
        raise MeasurementError(f"{path}: not a DRC report of {TOP_CELL}")
    rules = {}
    for category in root.iter("category"):
        rules[category.findtext("name")] = category.findtext("description") or ""
    items = root.find("items")
    if not rules or items is None:
        raise MeasurementError(f"{path}: no rules or no item list")
    counted = density = 0
    for item in items:
        rule = (item.findtext("category") or "").strip("'")
        if rule not in rules:
            raise MeasurementError(f"{path}: item of unknown rule {rule!r}")
        if DENSITY.search(rules[rule]):
            density += 1
        else:
            counted += 1
    return counted, density


def read_step_times(folder):
    """Wall and CPU seconds summed over the flow's step logs, each of which must give its time once."""
    try:
        logs = sorted(name for name in os.listdir(folder) if name.endswith(".log") and ".tmp." not in name)
    except OSError as problem:
        raise MeasurementError(f"{folder}: cannot list ({problem})") from problem
    if not logs:
        raise MeasurementError(f"{folder}: no step logs")
    wall = cpu = 0.0
    for name in logs:
        try:
            with open(os.path.join(folder, name), errors="replace") as handle:
                found = STEP_TIME.findall(handle.read())
        except OSError as problem:
            raise MeasurementError(f"{folder}/{name}: cannot read ({problem})") from problem
        if len(found) != 1:
            raise MeasurementError(f"{folder}/{name}: {len(found)} step times, one expected")
        hours, minutes, seconds, user, system = found[0]
        wall += 3600 * int(hours or 0) + 60 * int(minutes) + float(seconds)
        cpu += float(user) + float(system)
    return wall, cpu


def measure(work):
    """Figures of one flow run in the folder that flow/run.sh was given."""
    logs = os.path.join(work, "logs", STEPS)
    reports = os.path.join(work, "reports", STEPS)
    route = read_metrics(os.path.join(logs, "5_2_route.json"), ROUTE_METRICS)
    final = read_metrics(os.path.join(logs, "6_report.json"), FINAL_METRICS)
    corners = read_corner_slack(os.path.join(reports, "6_corner_slack.rpt"))
    drc, density = read_drc(os.path.join(reports, "6_drc.lyrdb"))
    wall, cpu = read_step_times(logs)

    counts = [route["route_drc"], route["antenna_nets"], final["max_slew"], final["max_cap"],
              final["max_fanout"], drc]
    if any(count < 0 or count != int(count) for count in counts):
        raise MeasurementError(f"{work}: a violation count is not a count")

    figures = {"violations": int(sum(counts))}
    for check, metric in (("setup", "setup_ws"), ("hold", "hold_ws")):
        worst = min(corners[corner, check] for corner in CORNERS)
        if abs(worst - final[metric]) > AGREEMENT_NS:
            raise MeasurementError(f"{work}: worst {check} slack {worst} ns of the corners, {final[metric]} ns in the metrics")
        figures[f"{check}_slack_ns"] = worst
        for corner in CORNERS:
            figures[f"{check}_slack_{corner}_ns"] = corners[corner, check]
    figures.update({
        "route_drc": int(route["route_drc"]),
        "antenna_nets": int(route["antenna_nets"]),
        "drv_violations": int(final["max_slew"] + final["max_cap"] + final["max_fanout"]),
        "drc_items": drc,
        "drc_density_items": density,
        "cells": int(final["cells"]),
        "area_um2": final["area"],
        "step_wall_s": wall,
        "step_cpu_s": cpu,
    })
    return figures


def main():
    if len(sys.argv) != 2:
        print("usage: python3 -m dsmeas.flow WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        figures = measure(run_file(sys.argv[1]))
    except MeasurementError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
