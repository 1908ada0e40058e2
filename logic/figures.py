"""Sequencer figures from the bench logs and the flow's reports."""

import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FigureError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from error


def count(text, name, source):
    """The one whole number printed as 'name = N'."""
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FigureError(f"{source}: expected one '{name} = N' line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise FigureError(f"{source}: '{name} = {found[0]}' is not a count")
    return int(found[0])


def bench_figures(bench_log, reset_log):
    return {
        "failures": count(read_text(bench_log), "failures", bench_log),
        "unknown_outputs": count(read_text(reset_log), "unknown_outputs", reset_log),
    }


def corner_slacks(text, source):
    """Setup and hold slack in ns from one corner's timing log."""
    slacks = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^corner \w+ {kind} slack (\S+) ns\s*$", text, re.M)
        if len(found) != 1:
            raise FigureError(f"{source}: expected one {kind} slack line, found {len(found)}")
        if not re.fullmatch(NUMBER, found[0]):
            raise FigureError(f"{source}: {kind} slack '{found[0]}' is not a number")
        value = float(found[0])
        if abs(value) > 1e6:
            raise FigureError(f"{source}: {kind} slack {found[0]} means no constrained path")
        slacks[kind] = value
    return slacks


def route_violations(text, source):
    """Violations listed in the detailed router's DRC report."""
    listed = len(re.findall(r"^\s*violation type:", text, re.M))
    stray = [line for line in text.splitlines()
             if line.strip() and not re.match(r"\s*(violation type:|srcs:|bbox|comment:|\()", line)]
    if stray:
        raise FigureError(f"{source}: unread line '{stray[0].strip()}'")
    return listed


def flow_figures(slow_log, fast_log, drc_report):
    corners = [corner_slacks(read_text(path), path) for path in (slow_log, fast_log)]
    return {
        "setup_slack_ns": min(corner["setup"] for corner in corners),
        "hold_slack_ns": min(corner["hold"] for corner in corners),
        "route_violations": route_violations(read_text(drc_report), drc_report),
    }


def main(arguments):
    if len(arguments) == 3 and arguments[0] == "bench":
        figures = bench_figures(*arguments[1:])
    elif len(arguments) == 4 and arguments[0] == "flow":
        figures = flow_figures(*arguments[1:])
    else:
        print("usage: figures.py bench BENCH_LOG RESET_LOG | flow SLOW_LOG FAST_LOG DRC_REPORT", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except FigureError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        sys.exit(1)
