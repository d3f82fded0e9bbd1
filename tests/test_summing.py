import pathlib

import pytest

from chathresh import summing

CASES = pathlib.Path(__file__).parent / "cases"
SPAN = ("rl_scale", "full_scale_v", "inl_lsb", "s_top_v")


def test_figures_from_a_bench_log():
    found = summing.figures((CASES / "summing_span.log").read_text(), SPAN)
    assert found == {"rl_scale": 1.2, "full_scale_v": 1.9312, "inl_lsb": 0.041, "s_top_v": 2.10001}


def test_missing_figure_fails():
    with pytest.raises(summing.SummingError, match="inl_source_delta_lsb"):
        summing.figures((CASES / "summing_span.log").read_text(), SPAN + ("inl_source_delta_lsb",))


def test_garbled_and_repeated_figures_fail():
    with pytest.raises(summing.SummingError):
        summing.figures("inl_lsb = 0.1x\n", ("inl_lsb",))
    with pytest.raises(summing.SummingError):
        summing.figures("inl_lsb = nan\n", ("inl_lsb",))
    with pytest.raises(summing.SummingError):
        summing.figures("inl_lsb = 0.1\ninl_lsb = 0.2\n", ("inl_lsb",))
    with pytest.raises(summing.SummingError):
        summing.figures("", ("inl_lsb",))


POINTS = [(1.0, 1.61, 0.03), (1.1, 1.77, 0.05), (1.2, 1.93, 0.6), (1.3, 2.09, 4.2), (1.4, 2.25, 30.0)]


def test_span_stops_at_the_first_failure_in_either_order():
    for points in (POINTS, POINTS[::-1]):
        held, failed = summing.widest_span(points)
        assert held == (1.2, 1.93, 0.6)
        assert failed == (1.3, 2.09, 4.2)


def test_span_ignores_a_pass_above_a_failure():
    points = POINTS[:3] + [(1.3, 2.09, 1.5), (1.4, 2.25, 0.9)]
    held, failed = summing.widest_span(points)
    assert held[0] == 1.2 and failed[0] == 1.3


def test_span_that_never_fails_is_a_lower_bound():
    held, failed = summing.widest_span(POINTS[:2])
    assert held[0] == 1.1 and failed is None


def test_span_with_no_passing_point_fails():
    with pytest.raises(summing.SummingError):
        summing.widest_span([(1.0, 1.61, 2.0)])
    with pytest.raises(summing.SummingError):
        summing.widest_span([])
    with pytest.raises(summing.SummingError):
        summing.widest_span([(1.0, 1.61, 0.1), (1.0, 1.62, 0.1)])
