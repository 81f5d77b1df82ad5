"""Figures of the routed sequencer, from the OpenROAD flow's own reports (flow/run.sh).

    python3 -m rutile_wake.flow_report DRC_REPORT ROUTE_LOG SLOW_FIGURES FAST_FIGURES

DRC_REPORT is the detailed router's -output_drc report (5_route_drc.rpt), ROUTE_LOG its log
(5_2_route.log), whose last "Number of violations = N." must agree with the report. The
figure files are written by flow/sta.tcl: the slow session gives setup_slack_ns,
unrouted_nets and antenna_violations, the fast one hold_slack_ns. Prints, as "name = number":
drc_violations, unrouted_nets, antenna_violations, violations (their sum), setup_slack_ns,
hold_slack_ns. Anything missing, repeated or unread raises MeasurementError (exit 1).
"""
import re
import sys

from rutile_wake import MeasurementError

_VIOLATION = re.compile(r"violation type: \S.*")
_SOURCES = re.compile(r"\s+srcs:.*")
_NUM = r"\s*-?\d+(?:\.\d+)?\s*"
_BBOX = re.compile(rf"\s+bbox = \({_NUM},{_NUM}\) - \({_NUM},{_NUM}\) on Layer \S+")
_ROUTER = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
_FIGURE = re.compile(r"([a-z_]+) = (-?\d+(?:\.\d+)?)")

SLOW = ("setup_slack_ns", "unrouted_nets", "antenna_violations")
FAST = ("hold_slack_ns",)
COUNTS = ("unrouted_nets", "antenna_violations")


def drc_count(text):
    """Violations in a detailed router's DRC report: one 'violation type:' line each."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if _VIOLATION.fullmatch(line):
            count += 1
        elif not (line.strip() == "" or _SOURCES.fullmatch(line) or _BBOX.fullmatch(line)):
            raise MeasurementError(f"DRC report line {number} unread: {line!r}")
    return count


def router_count(text):
    """The detailed router's last count of violations, from its log."""
    found = _ROUTER.findall(text)
    if not found:
        raise MeasurementError("route log: no 'Number of violations' line")
    return int(found[-1])


def read_figures(text, names):
    """The 'name = number' lines of a figure file: exactly the names asked, once each."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = _FIGURE.fullmatch(line.strip())
        if not match:
            raise MeasurementError(f"figure line {number} unread: {line!r}")
        name, value = match.groups()
        if name not in names or name in figures:
            raise MeasurementError(f"figure {name} unexpected or repeated")
        figures[name] = float(value)
    missing = [n for n in names if n not in figures]
    if missing:
        raise MeasurementError(f"figures missing: {', '.join(missing)}")
    for name in COUNTS:
        if name in figures and (figures[name] < 0 or figures[name] != int(figures[name])):
            raise MeasurementError(f"{name} is not a count: {figures[name]}")
    return figures


def figures(drc_report, route_log, slow, fast):
    """All figures of one run, in print order."""
    drc = drc_count(drc_report)
    routed = router_count(route_log)
    if drc != routed:
        raise MeasurementError(f"DRC report lists {drc} violations, the router's log {routed}")
    s = read_figures(slow, SLOW)
    f = read_figures(fast, FAST)
    unrouted, antenna = int(s["unrouted_nets"]), int(s["antenna_violations"])
    return [
        ("drc_violations", drc),
        ("unrouted_nets", unrouted),
        ("antenna_violations", antenna),
        ("violations", drc + unrouted + antenna),
        ("setup_slack_ns", s["setup_slack_ns"]),
        ("hold_slack_ns", f["hold_slack_ns"]),
    ]


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    texts = []
    for path in argv:
        with open(path) as handle:
            texts.append(handle.read())
    for name, value in figures(*texts):
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, MeasurementError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        sys.exit(1)
