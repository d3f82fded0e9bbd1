import numpy as np
import pytest

from chathresh import powerdown


def pulse_train(starts, width=20e-9, rail=3.3):
    t = np.linspace(0, 1e-6, 10001)
    hit = np.zeros_like(t)
    for start in starts:
        hit[(t >= start) & (t < start + width)] = rail
    return t, hit, np.full_like(t, rail)


def test_counts_each_pulse_once_at_its_rising_edge():
    t, hit, rail = pulse_train([100e-9, 400e-9, 700e-9])
    edges = powerdown.rising_edges(t, hit, rail)
    assert edges == pytest.approx([100e-9, 400e-9, 700e-9], abs=2e-10)


def test_a_falling_record_has_no_rising_edge():
    t = np.linspace(0, 1e-6, 1001)
    rail = np.full_like(t, 3.0)
    hit = np.where(t < 0.5e-6, 0.0, 3.0)[::-1].copy()
    edges = powerdown.rising_edges(t, hit, rail)
    assert edges == [pytest.approx(0.0)]
    assert powerdown.rising_edges(t, hit[::-1].copy(), rail) == [pytest.approx(0.5e-6, abs=2e-9)]


def test_output_that_follows_a_ramping_rail_counts_once():
    t = np.linspace(0, 10e-6, 10001)
    rail = 3.0 * t / t[-1]
    assert len(powerdown.rising_edges(t, rail.copy(), rail)) == 1
    assert powerdown.rising_edges(t, 0.1 * rail, rail) == []


def test_thresholds_follow_the_rail():
    t = np.linspace(0, 10e-6, 10001)
    rail = np.where(t < 5e-6, 1.2, 3.3)
    hit = np.where((t > 2e-6) & (t < 3e-6), 1.0, 0.0)
    assert len(powerdown.rising_edges(t, hit, rail)) == 1
    late = np.where((t > 7e-6) & (t < 8e-6), 1.0, 0.0)
    assert powerdown.rising_edges(t, late, rail) == []


def test_no_edge_below_the_floor():
    t, hit, rail = pulse_train([100e-9], rail=0.2)
    assert powerdown.rising_edges(t, hit, rail) == []


@pytest.mark.parametrize("bad", ["short", "nan", "thresholds"])
def test_bad_records_fail(bad):
    t, hit, rail = pulse_train([100e-9])
    with pytest.raises(powerdown.PowerDownError):
        if bad == "short":
            powerdown.rising_edges(t[:-1], hit, rail)
        elif bad == "nan":
            hit[5] = np.nan
            powerdown.rising_edges(t, hit, rail)
        else:
            powerdown.rising_edges(t, hit, rail, high=0.3, low=0.7)


def test_window_mean_of_a_ramp_is_its_midpoint():
    t = np.linspace(0, 1e-6, 1001)
    current = 1e-6 + 2e-6 * t / 1e-6
    assert powerdown.window_mean(t, current, 0.2e-6, 0.6e-6) == pytest.approx(1.8e-6, rel=2e-3)
    assert powerdown.window_mean(t, np.full_like(t, 2e-6), 0, 1e-6) == pytest.approx(2e-6)


def test_window_mean_needs_samples_and_order():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(powerdown.PowerDownError):
        powerdown.window_mean(t, t, 0.5e-6, 0.51e-6)
    with pytest.raises(powerdown.PowerDownError):
        powerdown.window_mean(t, t, 0.6e-6, 0.2e-6)


def test_first_crossing_in_each_direction():
    t = np.linspace(0, 2e-6, 2001)
    pd = np.where((t > 0.5e-6) & (t < 1.5e-6), 1.2, 0.0)
    assert powerdown.first_crossing(t, pd, 0.6, 0, rising=True) == pytest.approx(0.5e-6, abs=2e-9)
    assert powerdown.first_crossing(t, pd, 0.6, 0.6e-6, rising=False) == pytest.approx(1.5e-6, abs=2e-9)
    with pytest.raises(powerdown.PowerDownError):
        powerdown.first_crossing(t, pd, 0.6, 1.6e-6, rising=True)
