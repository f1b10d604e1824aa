"""Readers of the flow's router and timing reports"""

import math
import re

VIOLATION = re.compile(r"^\s*violation type:", re.M)
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.M)
ROUTER_DONE = "[INFO DRT-0198] Complete detail routing."
UNITS = re.compile(r"^\s*time 1([pn])s\s*$", re.M)
CORNER = re.compile(r"^timing: corner (\w+)\s*$", re.M)
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
UNCONSTRAINED = re.compile(r"^Warning: There (?:is|are) (\d+) unconstrained endpoints?\.\s*$")
ENDPOINT = re.compile(r"^(\S+) \((output|input|\w+)\)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+) \((MET|VIOLATED)\)\s*$")
GROUP = re.compile(r"^max_delay/setup group (\w+)\s*$")
SYNCHRONISER = re.compile(r"(?:^|\.)u_\w+_sync\.")
SCALE = {"p": 1.0, "n": 1000.0}


class FlowReportError(ValueError):
    pass


def route_violations(report, log):
    """Violations left by the detailed router, from its DRC report, checked against its log"""
    if report is None:
        raise FlowReportError("the detailed router wrote no DRC report")
    if not log or ROUTER_DONE not in log:
        raise FlowReportError("the detailed router's log does not show it finished")
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise FlowReportError("the detailed router's log gives no violation count")
    listed = len(VIOLATION.findall(report))
    if report.strip() and listed == 0:
        raise FlowReportError("the DRC report holds text but no violation")
    if listed != int(counts[-1]):
        raise FlowReportError(f"the DRC report lists {listed} violations, the router's last iteration {counts[-1]}")
    return listed


def section(text, title):
    """Lines between 'timing: TITLE' and the next 'timing:' marker"""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == f"timing: {title}"]
    if len(starts) != 1:
        raise FlowReportError(f"the timing log has {len(starts)} sections '{title}', not one")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("timing:"):
            return body
        body.append(line)
    raise FlowReportError(f"the timing log's section '{title}' never ends")


def timing_results(text, corner):
    """Worst setup and hold slack in ps and the unconstrained endpoints of one corner's OpenSTA log"""
    if not text:
        raise FlowReportError("the timing log is empty")
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    if errors:
        raise FlowReportError(f"OpenSTA reported: {errors[0]}")
    if "timing: end" not in text:
        raise FlowReportError("the timing log stops before its end (crash or time-out)")
    corners = CORNER.findall(text)
    if corners != [corner]:
        raise FlowReportError(f"the timing log is for corner {corners}, not {corner}")
    units = UNITS.findall(text)
    if len(units) != 1:
        raise FlowReportError("the timing log gives no time unit")

    slacks = {}
    for line in section(text, "worst slack"):
        match = SLACK.match(line)
        if match:
            kind, value = match.groups()
            if kind in slacks:
                raise FlowReportError(f"worst {kind} slack given twice")
            try:
                slacks[kind] = float(value) * SCALE[units[0]]
            except ValueError:
                slacks[kind] = math.nan
            if not math.isfinite(slacks[kind]):
                raise FlowReportError(f"worst {kind} slack '{value}' is not a finite number (no path timed)")
        elif line.strip():
            raise FlowReportError(f"unread line in the worst slack section '{line}'")
    if set(slacks) != {"max", "min"}:
        raise FlowReportError("the timing log lacks the worst setup or hold slack")

    count, named = 0, []
    for line in section(text, "unconstrained endpoints"):
        match = UNCONSTRAINED.match(line)
        if match:
            if count:
                raise FlowReportError("unconstrained endpoints counted twice")
            count = int(match.group(1))
        elif line.startswith("  ") and line.strip():
            named.append(line.strip())
        elif line.strip():
            raise FlowReportError(f"unread line in the unconstrained section '{line}'")
    if count != len(named):
        raise FlowReportError(f"{count} unconstrained endpoints counted, {len(named)} named")
    return {"setup_slack_ps": slacks["max"], "hold_slack_ps": slacks["min"], "unconstrained_endpoints": count,
            "unconstrained": named}


def crossings(text, clocked_outputs):
    """Endpoints of paths between the two clocks that no named synchroniser takes, from OpenSTA's
    endpoint tables with the clock groups lifted; output ports count only if the register port reads them"""
    body = section(text, "crossings")
    groups, found, bypass = 0, [], []
    for line in body:
        if GROUP.match(line):
            groups += 1
            continue
        match = ENDPOINT.match(line)
        if match:
            found.append(match.group(1))
            continue
        if line.strip() and line.strip() != "No paths found." \
                and not re.match(r"^\s*(Required|Endpoint|-+)\b|^-+$", line):
            raise FlowReportError(f"unread line in the crossing section '{line}'")
    if groups == 0 or not found:
        raise FlowReportError("the crossing section lists no path between the clocks")
    for endpoint in found:
        if "/" in endpoint:
            if not SYNCHRONISER.search(endpoint.rsplit("/", 1)[0]):
                bypass.append(endpoint)
        elif re.sub(r"\[\d+\]$", "", endpoint) in clocked_outputs:
            bypass.append(endpoint)
    return {"crossing_endpoints": len(found), "unsynchronised": sorted(set(bypass))}


def figures(violations, corners):
    """The bench's figures from the router's count and each corner's timing and crossings: slack for
    each corner, and the most unconstrained endpoints and unsynchronised crossings of any corner"""
    if not corners:
        raise FlowReportError("no corner was timed")
    found = {"route_violations": violations}
    for corner, (timed, _) in corners.items():
        found[f"setup_slack_{corner}_ps"] = timed["setup_slack_ps"]
        found[f"hold_slack_{corner}_ps"] = timed["hold_slack_ps"]
    found["unconstrained_endpoints"] = max(timed["unconstrained_endpoints"] for timed, _ in corners.values())
    found["unsynchronised_crossings"] = max(len(crossed["unsynchronised"]) for _, crossed in corners.values())
    return found
