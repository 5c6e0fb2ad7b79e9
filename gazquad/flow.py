# ----------------------------------------------------------------------------
# flow.py         slack, route and power figures from the flow's reports
# ----------------------------------------------------------------------------
import re
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

RULE = re.compile(r"^=+$")
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
SLACK_ROW = re.compile(rf"^(\S.*?)\s+({NUMBER})$")
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%$")
VIOLATION = re.compile(r"^violation type:", re.MULTILINE)
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.?\s*$", re.MULTILINE)


class FlowReportError(RuntimeError):
    pass


def report_paths(work, platform="sky130hd", design="gazquad_ctrl", variant="base"):
    """The reports and logs of one flow run under its WORK_HOME."""
    work = Path(work)
    reports = work / "reports" / platform / design / variant
    logs = work / "logs" / platform / design / variant
    return dict(corners=reports / "6_corners.rpt", final=reports / "6_finish.rpt",
                route=reports / "5_route_drc.rpt", route_log=logs / "5_2_route.log")


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from None


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------
def sections(text):
    """Titled sections between the ruled lines that the flow's reports use."""
    lines = text.splitlines()
    found = {}
    index = 0
    while index < len(lines):
        if RULE.match(lines[index].strip()) and index + 2 < len(lines) \
                and set(lines[index + 2].strip()) == {"-"}:
            title = lines[index + 1].strip()
            end = index + 3
            while end < len(lines) and not RULE.match(lines[end].strip()):
                end += 1
            if title in found:
                raise FlowReportError(f"section '{title}' appears twice")
            found[title] = lines[index + 3:end]
            index = end
        else:
            index += 1
    return found


def section(found, title, path):
    if title not in found:
        raise FlowReportError(f"{path}: no section '{title}'")
    return found[title]


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
def group_slacks(lines, where):
    """Rows of one slack_only table, path group to slack in ns."""
    body = [line.rstrip() for line in lines]
    try:
        start = next(k for k, line in enumerate(body) if line.split()[:2] == ["Group", "Slack"])
    except StopIteration:
        raise FlowReportError(f"{where}: no slack table") from None
    if start + 1 >= len(body) or set(body[start + 1].strip()) != {"-"}:
        raise FlowReportError(f"{where}: slack table has no rule under its heading")

    slacks = {}
    for line in body[start + 2:]:
        if not line.strip():
            break
        match = SLACK_ROW.match(line)
        if not match:
            raise FlowReportError(f"{where}: unreadable slack row '{line.strip()}'")
        slacks[match.group(1)] = float(match.group(2))
    if not slacks:
        raise FlowReportError(f"{where}: slack table is empty")
    return slacks


def corner_slacks(text, path="6_corners.rpt"):
    """Worst setup and hold slack at each corner, over every path group."""
    found = sections(text)
    figures = {}
    for corner in CORNERS:
        for check in CHECKS:
            where = f"{path}: corner {corner} {check}"
            slacks = group_slacks(section(found, f"corner {corner} {check}", path), where)
            figures[f"{check}_slack_{corner}_ns"] = min(slacks.values())
    return figures


# ----------------------------------------------------------------------------
# Route
# ----------------------------------------------------------------------------
def route_violations(drc_text, log_text):
    """Violations after detailed routing: the DRC report's entries, which must
    agree with the router's last count in its log."""
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise FlowReportError("route log has no violation count")
    listed = len(VIOLATION.findall(drc_text))
    if drc_text.strip() and listed == 0:
        raise FlowReportError("route DRC report has text but no violation entry")
    if listed != int(counts[-1]):
        raise FlowReportError(f"route DRC report lists {listed} violations, "
                              f"the router's log {counts[-1]}")
    return listed


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------
def corner_power(text, path="6_finish.rpt"):
    """Total power at each corner in uW, from the final report_power tables."""
    lines = section(sections(text), "finish report_power", path)
    totals = {}
    corner = None
    for line in lines:
        stripped = line.strip()
        if stripped.startswith("Corner:"):
            corner = stripped.split(":", 1)[1].strip()
            continue
        match = POWER_TOTAL.match(stripped)
        if match:
            if corner is None or corner in totals:
                raise FlowReportError(f"{path}: power total outside one corner's table")
            totals[corner] = float(match.group(4)) * 1e6
    missing = [corner for corner in CORNERS if corner not in totals]
    if missing:
        raise FlowReportError(f"{path}: no power total at {', '.join(missing)}")
    return {f"power_{corner}_uw": totals[corner] for corner in CORNERS}


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------
def figures(work):
    paths = report_paths(work)
    result = corner_slacks(read_text(paths["corners"]), paths["corners"])
    result["route_violations"] = route_violations(read_text(paths["route"]),
                                                  read_text(paths["route_log"]))
    result.update(corner_power(read_text(paths["final"]), paths["final"]))
    return result
