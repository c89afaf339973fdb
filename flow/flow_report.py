# SAR logic flow figures

import argparse
import re
import sys

CORNERS = ("slow", "slow_hot", "fast")

ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
SLACK = re.compile(r"^(setup|hold)_slack (\S+) = (\S+)\s*$")
PROBLEMS = re.compile(r"^constraint_problems = (\d+)\s*$")
AREA = re.compile(r"^Design area ([0-9.]+) um\^2 ")
CELLS = re.compile(r"^logic_cell_count = (\d+)\s*$")


class ReportError(Exception):
    pass


def route_violations(text):
    """Violations left by the last pass of the detailed router."""
    if ROUTE_DONE not in text:
        raise ReportError("the detailed router did not finish")
    counts = []
    for line in text.splitlines():
        match = ROUTE_COUNT.match(line)
        if match:
            counts.append(int(match.group(1)))
        elif "Number of violations" in line and "DRT-0199" in line:
            raise ReportError(f"unreadable violation count: {line.strip()}")
    if not counts:
        raise ReportError("no violation count in the route log")
    return counts[-1]


def timing(text):
    """Setup and hold slack of every corner, cell count and area."""
    slack = {"setup": {}, "hold": {}}
    problems = None
    area = None
    cells = None
    for line in text.splitlines():
        if line.startswith(("setup_slack", "hold_slack")):
            match = SLACK.match(line)
            if not match:
                raise ReportError(f"unreadable slack line: {line.strip()}")
            check, corner, value = match.groups()
            if corner not in CORNERS:
                raise ReportError(f"slack of an unknown corner: {line.strip()}")
            if corner in slack[check]:
                raise ReportError(f"{check} slack of {corner} given twice")
            try:
                slack[check][corner] = float(value)
            except ValueError:
                raise ReportError(f"unreadable slack value: {line.strip()}") from None
            if slack[check][corner] != slack[check][corner] or abs(slack[check][corner]) > 1e6:
                raise ReportError(f"no path timed: {line.strip()}")
        elif line.startswith("constraint_problems"):
            match = PROBLEMS.match(line)
            if not match:
                raise ReportError(f"unreadable constraint check: {line.strip()}")
            problems = int(match.group(1))
        elif line.startswith("logic_cell_count"):
            match = CELLS.match(line)
            if not match:
                raise ReportError(f"unreadable cell count: {line.strip()}")
            cells = int(match.group(1))
        elif line.startswith("Design area"):
            match = AREA.match(line)
            if not match:
                raise ReportError(f"unreadable area: {line.strip()}")
            area = float(match.group(1))
    for check in slack:
        missing = [corner for corner in CORNERS if corner not in slack[check]]
        if missing:
            raise ReportError(f"no {check} slack for {', '.join(missing)}")
    if problems is None:
        raise ReportError("no constraint check in the timing log")
    if problems:
        raise ReportError(f"check_setup found {problems} constraint problems")
    if cells is None or area is None:
        raise ReportError("no cell count or area in the timing log")
    return slack, cells, area


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--slack-log", required=True)
    args = parser.parse_args()
    try:
        with open(args.route_log) as handle:
            violations = route_violations(handle.read())
        with open(args.slack_log) as handle:
            slack, cells, area = timing(handle.read())
    except (OSError, ReportError) as error:
        print(f"flow: {error}")
        return 1

    for corner in CORNERS:
        print(f"flow: {corner}: setup slack {slack['setup'][corner]:.3f} ns, "
              f"hold slack {slack['hold'][corner]:.3f} ns")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(slack['setup'].values()):.4f}")
    print(f"hold_slack_ns = {min(slack['hold'].values()):.4f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
