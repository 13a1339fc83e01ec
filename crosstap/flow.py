"""Reads of the OpenROAD flow's reports on the shift register: worst slacks and routing violations."""

import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")
KINDS = ("setup", "hold")

# OpenSTA reports an unconstrained design as a slack of about 1e30.
LARGEST_SLACK_NS = 1e3

SLACK_LINE = re.compile(r"flow_slack\b(.*)$")
VIOLATION_COUNT = re.compile(r"Number of violations\s*=\s*(\S+?)\.?\s*$")
VIOLATION_ENTRY = re.compile(r"violation type:", re.I)


def read_slacks(text):
    """Slacks in ns from the timing script's 'flow_slack CORNER KIND VALUE' lines, keyed by (corner, kind)."""
    slacks = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        fields = match.group(1).split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in KINDS:
            raise ValueError(f"unreadable slack line: {line.strip()!r}")
        key = (fields[0], fields[1])
        if key in slacks:
            raise ValueError(f"{key[0]} {key[1]} slack given twice")
        try:
            value = float(fields[2])
        except ValueError:
            raise ValueError(f"unreadable slack line: {line.strip()!r}") from None
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise ValueError(f"{key[0]} {key[1]} slack {fields[2]} ns: no constrained path")
        slacks[key] = value

    missing = [f"{corner} {kind}" for corner in CORNERS for kind in KINDS if (corner, kind) not in slacks]
    if missing:
        raise ValueError("no slack for " + ", ".join(missing))
    return slacks


def worst_slacks(slacks):
    """Worst setup and worst hold slack over both corners."""
    return (min(slacks[(corner, "setup")] for corner in CORNERS),
            min(slacks[(corner, "hold")] for corner in CORNERS))


def route_violations(route_log, drc_report):
    """Violations left by detailed routing.

    The last 'Number of violations' line of the routing log is the final route. The routing
    report lists each violation that remains, so the two counts must agree.
    """
    counts = []
    for line in route_log.splitlines():
        if "Number of violations" not in line:
            continue
        match = VIOLATION_COUNT.search(line)
        if not match or not match.group(1).isdigit():
            raise ValueError(f"unreadable violation count: {line.strip()!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise ValueError("the routing log gives no violation count")

    listed = sum(1 for line in drc_report.splitlines() if VIOLATION_ENTRY.match(line.strip()))
    if drc_report.strip() and listed == 0:
        raise ValueError("the routing report holds text but no violation entry")
    if listed != counts[-1]:
        raise ValueError(f"the routing log counts {counts[-1]} violations, its report lists {listed}")
    return counts[-1]


def figures(sta_log, route_log, drc_report):
    """The flow bench's three figures from the timing log and the routing log and report."""
    setup, hold = worst_slacks(read_slacks(Path(sta_log).read_text()))
    violations = route_violations(Path(route_log).read_text(), Path(drc_report).read_text())
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations}
