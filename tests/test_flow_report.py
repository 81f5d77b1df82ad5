"""The flow's figures: DRC report and router log, the STA figure files, and refusals."""

import subprocess
import sys

import pytest

from rutile_wake import MeasurementError
from rutile_wake.flow_report import drc_count, figures, read_figures, router_count

REPORT = (
    "violation type: Short\n"
    "\tsrcs: net:_05_ net:clknet_0_clk\n"
    "\tbbox = ( 31.2, 40.74 ) - ( 31.44, 40.96 ) on Layer Metal2\n"
    "violation type: Metal1.Spacing\n"
    "\tsrcs: inst:_20_\n"
    "\tbbox = ( 12, 3.78 ) - ( 12.3, 4.1 ) on Layer Metal1\n"
    "violation type: Cut.Spacing\n"
    "\tsrcs: net:a\n"
    "\tbbox = ( -0.1, 0.2 ) - ( 0.1, 0.4 ) on Layer Via1\n"
)
LOG = ("[INFO DRT-0199]   Number of violations = 17.\n"
       "    Completing 100% with 3 violations.\n"
       "[INFO DRT-0199]   Number of violations = 3.\n")
SLOW = "setup_slack_ns = 4.155\nunrouted_nets = 1\nantenna_violations = 2\n"
FAST = "hold_slack_ns = -0.135\n"


def test_drc_report_counts_each_violation():
    assert drc_count(REPORT) == 3
    assert drc_count("") == 0


def test_drc_report_with_an_unknown_line_fails():
    with pytest.raises(MeasurementError):
        drc_count(REPORT + "Total violations: 3\n")
    with pytest.raises(MeasurementError):
        drc_count("detailed_route crashed\n")


def test_router_log_gives_its_last_count():
    assert router_count(LOG) == 3
    with pytest.raises(MeasurementError):
        router_count("[INFO DRT-0198] Complete detail routing.\n")


def test_all_figures_sum_and_keep_their_sign():
    got = dict(figures(REPORT, LOG, SLOW, FAST))
    assert got == {"drc_violations": 3, "unrouted_nets": 1, "antenna_violations": 2,
                   "violations": 6, "setup_slack_ns": 4.155, "hold_slack_ns": -0.135}


def test_report_and_log_that_disagree_fail():
    with pytest.raises(MeasurementError):
        figures(REPORT, LOG.replace("= 3.", "= 0."), SLOW, FAST)
    with pytest.raises(MeasurementError):
        figures("", LOG, SLOW, FAST)


def test_figure_files_missing_repeated_swapped_or_garbled_fail():
    names = ("setup_slack_ns", "unrouted_nets", "antenna_violations")
    with pytest.raises(MeasurementError):
        read_figures("setup_slack_ns = 4.1\nunrouted_nets = 0\n", names)
    with pytest.raises(MeasurementError):
        read_figures(SLOW + "unrouted_nets = 0\n", names)
    with pytest.raises(MeasurementError):
        figures(REPORT, LOG, FAST, SLOW)
    with pytest.raises(MeasurementError):
        read_figures(SLOW.replace("4.155", "nan"), names)
    with pytest.raises(MeasurementError):
        read_figures(SLOW.replace("= 2", "= 1.5"), names)


def test_command_prints_figures_and_fails_on_a_missing_file(tmp_path):
    paths = []
    for name, text in (("drc.rpt", ""), ("route.log", LOG.replace("= 3.", "= 0.")),
                       ("slow.fig", SLOW), ("fast.fig", FAST)):
        (tmp_path / name).write_text(text)
        paths.append(str(tmp_path / name))
    run = subprocess.run([sys.executable, "-m", "rutile_wake.flow_report", *paths],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "violations = 3\n" in run.stdout and "hold_slack_ns = -0.135\n" in run.stdout
    paths[0] = str(tmp_path / "absent.rpt")
    run = subprocess.run([sys.executable, "-m", "rutile_wake.flow_report", *paths],
                         capture_output=True, text=True)
    assert run.returncode != 0 and run.stdout == ""
