"""Slack and routing figures of the decoder's OpenROAD flow."""
import argparse
import math
import pathlib
import re
import sys

CORNER = re.compile(r"^corner (\S+)$", re.M)
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.M)
ROUTE_START = "[INFO DRT-0194] Start detail routing."
ROUTE_END = "[INFO DRT-0198] Complete detail routing."
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$", re.M)


class FlowReportError(ValueError):
    pass


def corner_slacks(text, corner):
    """Worst setup and hold slack (ns) from the timing report of one corner."""
    named = CORNER.findall(text)
    if named != [corner]:
        raise FlowReportError(f"report names corner {named}, not [{corner!r}]")
    found = {}
    for side, value in WORST_SLACK.findall(text):
        if side in found:
            raise FlowReportError(f"{corner}: worst {side} slack reported twice")
        try:
            found[side] = float(value)
        except ValueError:
            raise FlowReportError(f"{corner}: worst {side} slack {value!r} is no number") from None
        if not math.isfinite(found[side]):
            raise FlowReportError(f"{corner}: worst {side} slack is {value}, so no path was timed")
    for side in ("max", "min"):
        if side not in found:
            raise FlowReportError(f"{corner}: no worst {side} slack in the report")
    return found["max"], found["min"]


def worst_slacks(reports):
    """Worst setup and hold slack over {corner: report text}."""
    slacks = [corner_slacks(text, corner) for corner, text in reports.items()]
    if not slacks:
        raise FlowReportError("no corner reports")
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def route_violations(text):
    """Violations left by the detailed router, from its log."""
    start = text.rfind(ROUTE_START)
    if start < 0:
        raise FlowReportError("the route log holds no detailed routing")
    end = text.find(ROUTE_END, start)
    if end < 0:
        raise FlowReportError("detailed routing did not complete")
    counts = VIOLATIONS.findall(text, start, end)
    if not counts:
        raise FlowReportError("the route log gives no violation count")
    if not counts[-1].isdigit():
        raise FlowReportError(f"violation count {counts[-1]!r} is no number")
    return int(counts[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs=2, action="append", metavar=("NAME", "REPORT"), required=True)
    parser.add_argument("--route", type=pathlib.Path, required=True)
    args = parser.parse_args(argv)

    failed = False
    try:
        reports = {name: pathlib.Path(path).read_text(errors="replace") for name, path in args.corner}
        if len(reports) != len(args.corner):
            raise FlowReportError("a corner is named twice")
        setup, hold = worst_slacks(reports)
    except (OSError, FlowReportError) as error:
        print(f"flow: timing: {error}", file=sys.stderr)
        failed = True
    else:
        print(f"setup_slack_ns = {setup:.4f}")
        print(f"hold_slack_ns = {hold:.4f}")

    try:
        violations = route_violations(args.route.read_text(errors="replace"))
    except (OSError, FlowReportError) as error:
        print(f"flow: route: {error}", file=sys.stderr)
        failed = True
    else:
        print(f"route_violations = {violations}")

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
