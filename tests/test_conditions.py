import numpy as np
import pytest

from chathresh import conditions
from conftest import CASES

GRID = [2 + 0.25 * k for k in range(13)]


def scan_runs():
    return conditions.parse_runs((CASES / "conditions_scan.log").read_text(), "scan")


def test_runs_read_with_their_parameters():
    runs = scan_runs()
    assert len(runs) == 3
    corner, params, figures = runs[1]
    assert corner == "ss_cold"
    assert params == {"lsb_high": 0, "pe": 8, "pole_ns": 3.5, "temp": -40}
    assert figures["above_ns"] == 5.25 and figures["vth_mv"] == 299.97


def test_pinned_run_is_not_taken():
    figures = conditions.select(scan_runs(), "ss_cold", {"pe": 8, "lsb_high": 0, "pole_ns": 3.5, "temp": -40})
    assert figures["vth_mv"] == 299.97


def test_missing_run_is_refused():
    with pytest.raises(conditions.ConditionsError):
        conditions.select(scan_runs(), "ff_hot", {"pe": 8, "lsb_high": 0, "pole_ns": 3.5, "temp": -40})


def test_garbled_line_is_refused():
    with pytest.raises(conditions.ConditionsError):
        conditions.parse_runs((CASES / "conditions_garbled.log").read_text(), "scan")


def test_missing_figure_is_refused():
    with pytest.raises(conditions.ConditionsError):
        conditions.fires_cleanly({"fired_n": 1, "errors": 0})


@pytest.mark.parametrize("fired,silent,errors,clean", [(1, 0, 0, True), (0, 0, 1, False), (1, 1, 1, False),
                                                       (2, 0, 1, False), (1, 0, 1, False)])
def test_clean_firing(fired, silent, errors, clean):
    figures = {"fired_n": fired, "fired_n_minus_1": silent, "errors": errors}
    assert conditions.fires_cleanly(figures) is clean


@pytest.mark.parametrize("edge", [2.0, 2.75, 3.25, 4.5, 5.0])
def test_bisection_finds_edge(edge):
    value, tried = conditions.shortest_passing(GRID, lambda pole: pole >= edge)
    assert value == edge
    assert tried[0] == (5.0, True)
    assert len(tried) <= 6


def test_bisection_with_nothing_passing():
    value, tried = conditions.shortest_passing(GRID, lambda pole: False)
    assert value is None and tried == [(5.0, False)]


def test_bisection_refuses_descending_grid():
    with pytest.raises(conditions.ConditionsError):
        conditions.shortest_passing(GRID[::-1], lambda pole: True)


def test_gain_run_is_found_within_rounding():
    runs = [("tt", {"pe": 8.0, "fegain": 76.32}, {"errors": 0.0})]
    assert conditions.select(runs, "tt", {"pe": 8, "fegain": 76.32}) == {"errors": 0.0}
    with pytest.raises(conditions.ConditionsError):
        conditions.select(runs, "tt", {"pe": 8, "fegain": 76.33})


def test_peak_of_double_exponential():
    t = np.linspace(0, 100e-9, 10001)
    v = 1e-3 * (np.exp(-t / 10e-9) - np.exp(-t / 2e-9))
    assert conditions.pulse_peak(t, v) == pytest.approx(1e-3 * (0.2 ** 0.25 - 0.2 ** 1.25), rel=1e-4)


def test_negative_or_unfinished_pulse_is_refused():
    t = np.linspace(0, 100e-9, 10001)
    v = 1e-3 * (np.exp(-t / 10e-9) - np.exp(-t / 2e-9))
    with pytest.raises(conditions.ConditionsError):
        conditions.pulse_peak(t, -v)
    with pytest.raises(conditions.ConditionsError):
        conditions.pulse_peak(t[:500], v[:500])


@pytest.mark.parametrize("short,long", [(0.6e-3, 0.44e-3), (0.44e-3, 0.6e-3)])
def test_gain_scales_inversely_with_peak(short, long):
    gains = conditions.front_end_gains({2.0: short, 5.0: long}, 5.0, 90.93)
    assert gains[5.0] == 90.93
    assert gains[2.0] == pytest.approx(90.93 * long / short)


def test_gain_without_reference_or_with_empty_pulse_is_refused():
    with pytest.raises(conditions.ConditionsError):
        conditions.front_end_gains({2.0: 0.6e-3}, 5.0, 90.93)
    with pytest.raises(conditions.ConditionsError):
        conditions.front_end_gains({2.0: 0.0, 5.0: 0.44e-3}, 5.0, 90.93)
