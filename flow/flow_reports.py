import re

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
SECTION = re.compile(r"corner (\S+) (\S+)")
GROUP_HEADER = re.compile(r"Group\s+Slack")
RULE = re.compile(r"-+")
GROUP = re.compile(r"(\S+)\s+(-?\d+(?:\.\d+)?)")


class ReportError(Exception):
    pass


def route_violations(text):
    """Violations left after the detailed router's last pass."""
    counts = []
    for line in text.splitlines():
        if "Number of violations" not in line:
            continue
        match = VIOLATIONS.fullmatch(line.strip())
        if not match:
            raise ReportError(f"unparsed violation count: {line.strip()!r}")
        counts.append(int(match[1]))
    if not counts:
        raise ReportError("the router's log holds no violation count")
    return counts[-1]


def corner_slacks(text):
    """{(corner, check): worst slack in ns} from the report that corners.tcl writes."""
    groups = {}
    section = None
    for line in text.splitlines():
        line = line.strip()
        if not line or GROUP_HEADER.fullmatch(line) or RULE.fullmatch(line):
            continue
        match = SECTION.fullmatch(line)
        if match:
            section = (match[1], match[2])
            if section[1] not in CHECKS:
                raise ReportError(f"unknown check in {line!r}")
            if section in groups:
                raise ReportError(f"{line!r} appears twice")
            groups[section] = []
            continue
        match = GROUP.fullmatch(line)
        if not match or section is None:
            raise ReportError(f"unparsed line in the slack report: {line!r}")
        groups[section].append(float(match[2]))
    slacks = {}
    for corner in CORNERS:
        for check in CHECKS:
            if not groups.get((corner, check)):
                raise ReportError(f"no {check} slack at the {corner} corner")
            slacks[corner, check] = min(groups[corner, check])
    return slacks


def worst(slacks, check):
    """The worse slack of the slow and fast corners."""
    return min(slacks[corner, check] for corner in CORNERS)


def figures(route_log, corner_report):
    """Every figure that the bench prints, in order. A missing file raises ReportError."""
    texts = []
    for path in (route_log, corner_report):
        try:
            texts.append(path.read_text())
        except OSError as error:
            raise ReportError(f"{path}: {error.strerror}") from error
    violations = route_violations(texts[0])
    slacks = corner_slacks(texts[1])
    found = {"route_violations": violations,
             "setup_slack_ns": worst(slacks, "setup"),
             "hold_slack_ns": worst(slacks, "hold")}
    for corner in CORNERS:
        for check in CHECKS:
            found[f"{check}_slack_{corner}_ns"] = slacks[corner, check]
    return found
