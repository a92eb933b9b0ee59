"""Figures of the decoder's ORFS run, read from its route metrics and its finish-stage corner report."""

import json
import re
from pathlib import Path

from .waveform import MeasurementError

PLACE = Path("ihp-sg13g2") / "pa_decoder" / "base"
CORNER_REPORT = "6_finish_corners.rpt"
ROUTE_METRICS = "5_2_route.json"

# Counts that make up the violations figure
ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

RULE = "=" * 74
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")


def sections(text):
    """The report's sections by title, each title being the line between a rule of '=' and one of '-'."""
    lines = text.splitlines()
    found, title, body = {}, None, []
    index = 0
    while index < len(lines):
        if lines[index].strip() == RULE and index + 2 < len(lines) and set(lines[index + 2].strip()) == {"-"}:
            if title is not None:
                found[title] = "\n".join(body)
            title, body = lines[index + 1].strip(), []
            index += 3
            continue
        body.append(lines[index])
        index += 1
    if title is not None:
        found[title] = "\n".join(body)
    return found


def slack_value(text, status):
    """A printed slack in ns. A violated path that rounds to zero reads as minus one printed step."""
    if not re.fullmatch(r"-?\d+\.\d+", text):
        raise MeasurementError(f"cannot read the slack '{text}'")
    value = float(text)
    if status == "MET" and value < 0:
        raise MeasurementError(f"slack {text} is negative but marked MET")
    if status == "VIOLATED":
        if value > 0:
            raise MeasurementError(f"slack {text} is positive but marked VIOLATED")
        if value == 0:
            value = -(10.0 ** -len(text.split(".")[1]))
    return value


def corner_slack(text, delay, corner):
    """Worst slack in ns over every path group of one section (delay max or min) of the corner report."""
    title = f"finish report_checks -path_delay {delay} -corner {corner}"
    body = sections(text).get(title)
    if body is None:
        raise MeasurementError(f"the corner report has no section '{title}'")

    starts = len(re.findall(r"^Startpoint:", body, re.M))
    corners = re.findall(r"^Corner:\s*(\S+)\s*$", body, re.M)
    types = re.findall(r"^Path Type:\s*(\S+)\s*$", body, re.M)
    slacks = [SLACK.match(line) for line in body.splitlines() if "slack (" in line]
    if starts == 0:
        raise MeasurementError(f"'{title}' holds no path")
    if any(match is None for match in slacks):
        raise MeasurementError(f"'{title}' has a slack line that cannot be read")
    if not (starts == len(corners) == len(types) == len(slacks)):
        raise MeasurementError(f"'{title}' has {starts} paths but {len(corners)} corners, {len(types)} path types "
                               f"and {len(slacks)} slacks")
    if set(corners) != {corner} or set(types) != {delay}:
        raise MeasurementError(f"'{title}' reports corners {sorted(set(corners))} and path types {sorted(set(types))}")
    return min(slack_value(match[1], match[2]) for match in slacks)


def route_violations(metrics):
    """Routing DRC errors after detailed routing plus nets that break the antenna rule after it."""
    total = 0
    for key in ROUTE_COUNTS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise MeasurementError(f"route metrics: {key} is {value!r}, not a count")
        total += value
    return total


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror or error})") from None


def read_figures(work):
    """violations, setup_slack_ns (slow) and hold_slack_ns (fast) of the flow run under the folder work."""
    work = Path(work)
    metrics_path = work / "logs" / PLACE / ROUTE_METRICS
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{metrics_path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise MeasurementError(f"{metrics_path}: not a table of metrics")

    report = read_text(work / "reports" / PLACE / CORNER_REPORT)
    return {
        "violations": route_violations(metrics),
        "setup_slack_ns": corner_slack(report, "max", "slow"),
        "hold_slack_ns": corner_slack(report, "min", "fast"),
    }
