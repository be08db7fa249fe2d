# ============================================================================
# ctrl_reports.py  figures of the trim register's flow reports
# ============================================================================
"""Usage: python3 -m mfe.ctrl_reports DRC_REPORT TIMING_LOG [TIMING_LOG ...]

Reads the DRC report of the detailed router and the log of each one-corner
timing session (logic/flow/timing.tcl), and prints violations,
setup_slack_ns and hold_slack_ns as ``name = value``. A report that is
missing or can't be read exits non-zero with no figure printed.
"""
import math
import re
import sys
from pathlib import Path


class ReportError(Exception):
    """A report that is missing, incomplete or can't be read."""


WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
ANTENNA = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.M)
UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.\n((?:[ \t]+\S+\n)*)", re.M)
PARTIAL = re.compile(r"^Found (\d+) partially unannotated drivers\.", re.M)
FLOATING = re.compile(r"^floating output (\S+)\s*$", re.M)
VIOLATED = re.compile(r"\(VIOLATED\)\s*$", re.M)
ERROR = re.compile(r"^\[ERROR ", re.M)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is {text}, so no path was timed")
    return value


def route_violations(text):
    """Entries of a DRC report of the detailed router; clean is an empty file."""
    count = len(DRC_ENTRY.findall(text))
    if count == 0 and text.strip():
        raise ReportError("the DRC report is not empty but lists no violation")
    return count


def one(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise ReportError(f"{len(found)} lines of {what}, expected one")
    return found[0]


def corner_figures(text):
    """Slacks and violations of the log of one timing session."""
    errors = ERROR.findall(text)
    if errors:
        raise ReportError(f"the session reported {len(errors)} errors")

    slacks = {}
    for kind, value in WORST_SLACK.findall(text):
        if kind in slacks:
            raise ReportError(f"two lines of worst {kind} slack")
        slacks[kind] = number(value, f"worst {kind} slack")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise ReportError(f"no line of worst {kind} slack")

    count, names = one(UNANNOTATED, text, "unannotated drivers")
    missing = set(names.split()) - set(FLOATING.findall(text))
    if len(names.split()) != int(count) or missing:
        raise ReportError(f"drivers without parasitics: {' '.join(sorted(missing)) or count}")
    if int(one(PARTIAL, text, "partially unannotated drivers")) != 0:
        raise ReportError("drivers with part of their parasitics missing")

    return {
        "setup": slacks["max"],
        "hold": slacks["min"],
        "electrical": len(VIOLATED.findall(text)),
        "antenna": int(one(ANTENNA, text, "antenna net violations")),
    }


def summarize(drc_text, corner_texts):
    """Figures over every corner: worst slacks and a count of violations.

    corner_texts maps a name of each timing log, used in errors, to its text.
    """
    if not corner_texts:
        raise ReportError("no timing log")
    corners = []
    for name, text in corner_texts.items():
        try:
            corners.append(corner_figures(text))
        except ReportError as error:
            raise ReportError(f"{name}: {error}") from None
    try:
        drc = route_violations(drc_text)
    except ReportError as error:
        raise ReportError(f"DRC report: {error}") from None
    violations = (drc
                  + sum(corner["electrical"] for corner in corners)
                  + max(corner["antenna"] for corner in corners))
    return {
        "violations": violations,
        "setup_slack_ns": min(corner["setup"] for corner in corners),
        "hold_slack_ns": min(corner["hold"] for corner in corners),
    }


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        figures = summarize(read(argv[1]), {path: read(path) for path in argv[2:]})
    except ReportError as error:
        print(f"ctrl_reports: {error}", file=sys.stderr)
        return 1
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
