"""Route violations and worst slack read from the reports of the OpenROAD flow."""

import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STAGE = "sky130hd/trim_search/base"

TITLE = re.compile(r"^corner (\S+) (\S+)$")
HEADER = re.compile(r"^Group\s+Slack$")
RULE = re.compile(r"^-{10,}$")
ROW = re.compile(r"^(\S+)\s+(-?\d+\.\d+)$")


class FlowError(ValueError):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    try:
        return path.read_text()
    except UnicodeDecodeError:
        raise FlowError(f"{path}: not a text file") from None


def corner_slacks(report):
    """Worst slack in ns of each (corner, check) in the report that the flow writes after its final report.

    Each block is a title line 'corner NAME CHECK' and OpenSTA's slack_only table of path groups."""
    slacks = {}
    block = None
    for number, raw in enumerate(read_text(report).splitlines(), start=1):
        line = raw.strip()
        where = f"{report}:{number}"
        if not line:
            continue
        title = TITLE.match(line)
        if title:
            block = title.groups()
            if block[0] not in CORNERS or block[1] not in CHECKS:
                raise FlowError(f"{where}: unknown corner or check in '{line}'")
            if block in slacks:
                raise FlowError(f"{where}: {' '.join(block)} appears twice")
            slacks[block] = []
            continue
        if block is None:
            raise FlowError(f"{where}: '{line}' before the first corner")
        if HEADER.match(line) or RULE.match(line):
            continue
        row = ROW.match(line)
        if not row:
            raise FlowError(f"{where}: cannot read '{line}'")
        slacks[block].append(float(row.group(2)))
    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            groups = slacks.get((corner, check))
            if not groups:
                raise FlowError(f"{report}: no {check} slack at corner {corner}")
            worst[corner, check] = min(groups)
    return worst


def worst_slacks(report):
    """Worst setup and hold slack over the corners."""
    slacks = corner_slacks(report)
    return {check: min(slacks[corner, check] for corner in CORNERS) for check in CHECKS}


def route_violations(metrics, drc_report):
    """Violations left by detailed routing; its metric and its report must agree."""
    try:
        data = json.loads(read_text(metrics))
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics}: {error}") from None
    count = data.get("detailedroute__route__drc_errors") if isinstance(data, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"{metrics}: no count detailedroute__route__drc_errors")
    listed = len(re.findall(r"^violation type:", read_text(drc_report), re.MULTILINE))
    if listed != count:
        raise FlowError(f"{drc_report}: {listed} violations listed, the route metric says {count}")
    return count


def figures(work):
    work = Path(work)
    slacks = worst_slacks(work / "reports" / STAGE / "6_corner_slack.rpt")
    return {
        "route_violations": route_violations(work / "logs" / STAGE / "5_2_route.json",
                                             work / "reports" / STAGE / "5_route_drc.rpt"),
        "setup_slack_ns": slacks["setup"],
        "hold_slack_ns": slacks["hold"],
    }


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.flow WORK_HOME", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
