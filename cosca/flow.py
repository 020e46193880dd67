"""Prints the routed sequencer's figures from the flow's reports: python3 -m cosca.flow REPORTS_DIR."""

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
TIMING_REPORT = "6_corners.rpt"
DRC_REPORT = "5_route_drc.rpt"

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$")
RULE = re.compile(r"^(=+|-+)$")


class ReportError(Exception):
    pass


def read(folder: Path, name: str) -> str:
    path = folder / name
    if not path.is_file():
        raise ReportError(f"no {path}")
    return path.read_text()


def sections(text: str) -> dict:
    """Splits a report into the sections that its ruled title blocks open."""
    lines = text.split("\n")
    found, title, index = {}, None, 0
    while index < len(lines):
        line = lines[index].strip()
        if line.startswith("====") and RULE.match(line):
            if index + 2 >= len(lines) or not lines[index + 2].strip().startswith("----"):
                raise ReportError(f"line {index + 1}: a ruled title block without its title")
            title = lines[index + 1].strip()
            if title in found:
                raise ReportError(f"section '{title}' appears twice")
            found[title] = []
            index += 3
            continue
        if title is not None:
            found[title].append(lines[index])
        index += 1
    return found


def number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not a finite number")
    return value


def worst_slack(lines: list, where: str) -> float:
    slacks, paths = [], 0
    for line in lines:
        if line.startswith("Startpoint:"):
            paths += 1
        if "slack" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise ReportError(f"{where}: unreadable slack line '{line.strip()}'")
        slacks.append(number(match.group(1), where))
    if not slacks:
        raise ReportError(f"{where}: no path")
    if len(slacks) != paths:
        raise ReportError(f"{where}: {paths} paths but {len(slacks)} slacks")
    return min(slacks)


def corner_slacks(text: str) -> dict:
    """Worst slack of each check at each corner, keyed (check, corner)."""
    found = sections(text)
    slacks = {}
    for corner in CORNERS:
        for check, delay in CHECKS.items():
            title = f"{corner} report_checks -path_delay {delay}"
            if title not in found:
                raise ReportError(f"no section '{title}'")
            slacks[check, corner] = worst_slack(found[title], title)
    return slacks


def drc_violations(text: str) -> int:
    """Markers in the detailed router's report: one 'violation type' line each, its details indented."""
    count = 0
    for row, line in enumerate(text.split("\n"), 1):
        if not line.strip():
            continue
        if line.lstrip().startswith("violation type:"):
            count += 1
        elif not line[0].isspace() or count == 0:
            raise ReportError(f"{DRC_REPORT} line {row}: unreadable '{line.strip()}'")
    return count


def figures(folder: Path) -> dict:
    slacks = corner_slacks(read(folder, TIMING_REPORT))
    result = {"route_violations": drc_violations(read(folder, DRC_REPORT))}
    for check in CHECKS:
        result[f"{check}_slack_ns"] = min(slacks[check, corner] for corner in CORNERS)
    for (check, corner), slack in slacks.items():
        result[f"{check}_slack_{corner}_ns"] = slack
    return result


def main(arguments: list) -> int:
    if len(arguments) != 1:
        print("usage: python3 -m cosca.flow REPORTS_DIR", file=sys.stderr)
        return 2
    try:
        found = figures(Path(arguments[0]))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
