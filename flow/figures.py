import json
import re
from pathlib import Path

CORNERS = ("slow", "fast")
KINDS = {"setup": "max", "hold": "min"}
DRC_METRIC = "detailedroute__route__drc_errors"

HEADING = re.compile(r"corner (\w+) (\w+)")
SLACK = re.compile(r"\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*")
CORNER_LINE = re.compile(r"Corner: (\S+)\s*")
PATH_TYPE = re.compile(r"Path Type: (\S+)\s*")


class FigureError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from None


# ROUTING
def route_violations(metrics_path):
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{metrics_path}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise FigureError(f"{metrics_path}: no {DRC_METRIC}")
    count = metrics[DRC_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FigureError(f"{metrics_path}: {DRC_METRIC} is {count!r}")
    return count


# SLACK BY CORNER
def corner_slacks(report_path):
    slacks = {}
    section = None
    for number, line in enumerate(read_text(report_path).splitlines(), 1):
        where = f"{report_path}:{number}"

        if line.startswith("corner "):
            heading = HEADING.fullmatch(line)
            if not heading or heading[1] not in CORNERS or heading[2] not in KINDS:
                raise FigureError(f"{where}: unknown heading {line!r}")
            section = (heading[1], heading[2])
            if section in slacks:
                raise FigureError(f"{where}: {line!r} appears twice")
            slacks[section] = []
            continue

        corner = CORNER_LINE.fullmatch(line)
        path_type = PATH_TYPE.fullmatch(line)
        if (corner or path_type) and section is None:
            raise FigureError(f"{where}: path before any heading")
        if corner and corner[1] != section[0]:
            raise FigureError(f"{where}: corner {corner[1]} under {section[0]}")
        if path_type and path_type[1] != KINDS[section[1]]:
            raise FigureError(f"{where}: {path_type[1]} path under {section[1]}")

        if "slack" not in line:
            continue
        slack = SLACK.fullmatch(line)
        if not slack:
            raise FigureError(f"{where}: unreadable slack line {line!r}")
        if section is None:
            raise FigureError(f"{where}: slack before any heading")
        value = float(slack[1])
        if (slack[2] == "MET") != (value >= 0):
            raise FigureError(f"{where}: {value} marked {slack[2]}")
        slacks[section].append(value)

    worst = {}
    for corner in CORNERS:
        for kind in KINDS:
            values = slacks.get((corner, kind))
            if not values:
                raise FigureError(f"{report_path}: no {kind} slack at corner {corner}")
            worst[corner, kind] = min(values)
    return worst


# FIGURES
def read_figures(reports_dir, logs_dir):
    figures = {"route_violations": route_violations(Path(logs_dir) / "5_2_route.json")}
    slacks = corner_slacks(Path(reports_dir) / "6_corner_slack.rpt")
    for corner in CORNERS:
        for kind in KINDS:
            figures[f"{kind}_slack_{corner}_ns"] = slacks[corner, kind]
    return figures


def format_figures(figures):
    lines = [f"route_violations = {figures['route_violations']}"]
    for corner in CORNERS:
        for kind in KINDS:
            name = f"{kind}_slack_{corner}_ns"
            lines.append(f"{name} = {figures[name]:.4f}")
    return "\n".join(lines)
