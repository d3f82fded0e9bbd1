import pytest
from conftest import CASES

from chathresh import flow

FLOW = CASES / "flow"


def read(name):
    return (FLOW / name).read_text()


# timing_*.rpt are flow/timing.tcl's reports and route_clean.log is part of
# the router's log, all from one run of make flow; the other cases are edited
# from them or written by hand.
def test_routed_reports_known_answer():
    assert flow.corner_slacks(read("timing_slow.rpt"), "slow") == (4.5297, 0.36)
    assert flow.corner_slacks(read("timing_fast.rpt"), "fast") == (4.8049, 0.1512)
    setup, hold = flow.worst_slacks({"slow": read("timing_slow.rpt"), "fast": read("timing_fast.rpt")})
    assert setup == 4.5297 and hold == 0.1512


@pytest.mark.parametrize("worse", ["slow_worse", "fast_worse"])
def test_worst_corner_wins_in_either_order(worse):
    reports = {corner: read(f"{worse}_{corner}.rpt") for corner in ("slow", "fast")}
    assert flow.worst_slacks(reports) == (2.5, 0.2)


def test_negative_slack_keeps_its_sign():
    assert flow.corner_slacks(read("negative.rpt"), "slow") == (-0.042, -0.013)


def test_report_of_another_corner_fails():
    with pytest.raises(flow.FlowReportError, match="corner"):
        flow.corner_slacks(read("timing_fast.rpt"), "slow")


@pytest.mark.parametrize("name", ["missing_hold.rpt", "garbled_setup.rpt"])
def test_missing_or_garbled_slack_fails(name):
    with pytest.raises(flow.FlowReportError):
        flow.corner_slacks(read(name), "slow")


def test_no_timed_path_fails():
    with pytest.raises(flow.FlowReportError, match="no path"):
        flow.corner_slacks(read("no_paths.rpt"), "fast")


def test_route_violations_last_iteration():
    assert flow.route_violations(read("route_clean.log")) == 0
    assert flow.route_violations(read("route_left.log")) == 4


@pytest.mark.parametrize("name", ["route_cut.log", "route_garbled.log"])
def test_unfinished_or_garbled_route_fails(name):
    with pytest.raises(flow.FlowReportError):
        flow.route_violations(read(name))


def test_main_prints_three_figures(capsys):
    status = flow.main(["--corner", "slow", str(FLOW / "timing_slow.rpt"),
                        "--corner", "fast", str(FLOW / "timing_fast.rpt"),
                        "--route", str(FLOW / "route_left.log")])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 4.5297", "hold_slack_ns = 0.1512", "route_violations = 4"]


def test_main_prints_no_figure_from_a_missing_report(capsys):
    status = flow.main(["--corner", "slow", str(FLOW / "timing_slow.rpt"),
                        "--corner", "fast", str(FLOW / "absent.rpt"),
                        "--route", str(FLOW / "route_clean.log")])
    assert status == 1
    assert capsys.readouterr().out.splitlines() == ["route_violations = 0"]
