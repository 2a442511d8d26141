#!/usr/bin/env python3
# ============================================================================
# figures.py    routing and timing figures of the flow
# ============================================================================
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")


class FigureError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    return path.read_text()


def drc_violations(text):
    """Count the markers of a detailed-router DRC report."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line.startswith((" ", "\t")):
            raise FigureError(f"unexpected line in DRC report: {line.strip()}")
    return count


def section(text, name):
    match = re.search(rf"^== {name}\n(.*?)^== ", text, flags=re.M | re.S)
    if not match:
        raise FigureError(f"no {name} report")
    return match.group(1)


def worst_slack(report, name):
    """Least slack of every path group in a report_checks listing."""
    if "No paths found" in report:
        raise FigureError(f"{name}: a path group is empty")
    slacks = []
    for line in report.splitlines():
        match = SLACK.match(line)
        if match:
            slacks.append(float(match.group(1)))
    if not slacks:
        raise FigureError(f"{name}: no slack in the report")
    return min(slacks)


def figures(folder):
    folder = Path(folder)
    values = {"drc_violations": drc_violations(read(folder / "drc.rpt"))}
    for corner in CORNERS:
        text = read(folder / f"timing_{corner}.log")
        for check in ("setup", "hold"):
            name = f"{check}_slack_{corner}_ns"
            values[name] = worst_slack(section(text, check), name)
    return values


def main():
    if len(sys.argv) != 2:
        print("usage: figures.py FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(sys.argv[1])
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
