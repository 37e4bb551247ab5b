"""Figures of the routed control logic from the reports of OpenROAD-flow-scripts."""

import json
import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")
DELAYS = ("max", "min")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

# where ORFS puts a design's files under its work folder
PLATFORM_DESIGN = Path("sky130hd") / "pa_ctrl" / "base"
ROUTE_METRICS = Path("logs") / PLATFORM_DESIGN / "5_2_route.json"
CORNER_SLACK = Path("reports") / PLATFORM_DESIGN / "6_corner_slack.rpt"
FINAL_DATABASE = Path("results") / PLATFORM_DESIGN / "6_final.odb"


class ReportError(ValueError):
    pass


def route_violations(text):
    """Detailed-routing DRC violations plus nets that break the antenna rule."""
    # The route step writes the antenna metrics once for each check. JSON keeps the last
    # of a repeated key, which is the final check.
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON ({error})")
    if not isinstance(metrics, dict):
        raise ReportError("route metrics are not a JSON object")
    total = 0
    for key in ROUTE_KEYS:
        if key not in metrics:
            raise ReportError(f"no {key} in the route metrics")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"garbled {key}: {value!r}")
        total += value
    return total


def group_slacks(text):
    """Worst slack of each path group, by corner and path delay (max for setup, min for hold).

    Reads the blocks that flow/corner_slack.tcl writes: a 'Corner:' and a 'Path delay:' line,
    then the slack_only table of report_checks.
    """
    sections = {}
    corner = delay = None
    in_table = False
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            in_table = False
            continue
        match = re.fullmatch(r"Corner:\s*(\S+)", stripped)
        if match:
            corner, delay, in_table = match.group(1), None, False
            continue
        match = re.fullmatch(r"Path delay:\s*(max|min)", stripped)
        if match and corner is not None:
            delay = match.group(1)
            if (corner, delay) in sections:
                raise ReportError(f"line {number}: {corner} {delay} given twice")
            sections[(corner, delay)] = {}
            in_table = False
            continue
        if delay is None:
            raise ReportError(f"line {number}: unexpected '{stripped}'")
        if re.fullmatch(r"Group\s+Slack", stripped):
            continue
        if re.fullmatch(r"-+", stripped):
            in_table = True
            continue
        match = re.fullmatch(r"(\S+)\s+(-?[0-9]+(?:\.[0-9]+)?)", stripped)
        if not in_table or not match:
            raise ReportError(f"line {number}: garbled '{stripped}'")
        sections[(corner, delay)][match.group(1)] = float(match.group(2))
    return sections


def corner_slacks(text, corners=CORNERS):
    """Worst of setup and hold slack at each corner, in ns."""
    sections = group_slacks(text)
    worst = {}
    for corner in corners:
        slacks = []
        for delay in DELAYS:
            groups = sections.get((corner, delay))
            if not groups:
                raise ReportError(f"no {delay} path slack at the {corner} corner")
            slacks.extend(groups.values())
        worst[corner] = min(slacks)
        if not math.isfinite(worst[corner]):
            raise ReportError(f"slack at the {corner} corner is not finite")
    return worst


def read_figures(work):
    """The bench's figures from a finished flow under the folder work."""
    work = Path(work)
    for name in (ROUTE_METRICS, CORNER_SLACK, FINAL_DATABASE):
        if not (work / name).is_file():
            raise ReportError(f"missing {work / name}")
    slacks = corner_slacks((work / CORNER_SLACK).read_text())
    return {
        "violations": route_violations((work / ROUTE_METRICS).read_text()),
        "slow_slack_ns": slacks["slow"],
        "fast_slack_ns": slacks["fast"],
    }
