import numpy as np
import pytest

from chathresh import pulses


def record(*centres, height=3.3, width=5e-9):
    t = np.linspace(0, 500e-9, 5001)
    v = np.zeros_like(t)
    for centre in centres:
        v += height * (np.abs(t - centre) < width / 2)
    return t, v


def test_two_pulses_count_two():
    t, v = record(100e-9, 300e-9)
    assert pulses.count_pulses(t, v, 2.2, 1.1) == 2


def test_no_pulse_counts_zero():
    t, v = record()
    assert pulses.count_pulses(t, v, 2.2, 1.1) == 0


def test_chatter_inside_hysteresis_counts_once():
    t, v = record(100e-9)
    v = v - 1.5 * ((t > 100.5e-9) & (t < 101e-9))
    assert pulses.count_pulses(t, v, 2.2, 1.1) == 1


def test_negative_pulse_is_not_counted():
    t, v = record(100e-9)
    assert pulses.count_pulses(t, -v, 2.2, 1.1) == 0


def test_output_high_from_start_is_not_a_pulse():
    t, v = record(100e-9)
    v[:50] = 3.3
    assert pulses.count_pulses(t, v, 2.2, 1.1) == 1


def test_thresholds_in_wrong_order_are_refused():
    t, v = record(100e-9)
    with pytest.raises(pulses.PulseError):
        pulses.count_pulses(t, v, 1.1, 2.2)


def test_width_of_triangle():
    t = np.linspace(0, 40e-9, 4001)
    v = np.maximum(0, 0.4 * (1 - np.abs(t - 20e-9) / 10e-9))
    assert pulses.width_above(t, v, 0.3) == pytest.approx(5e-9, rel=1e-3)


@pytest.mark.parametrize("threshold,width", [(0.1, 15e-9), (0.3, 5e-9), (0.5, 0.0)])
def test_width_shrinks_as_threshold_rises(threshold, width):
    t = np.linspace(0, 40e-9, 4001)
    v = np.maximum(0, 0.4 * (1 - np.abs(t - 20e-9) / 10e-9))
    assert pulses.width_above(t, v, threshold) == pytest.approx(width, abs=1e-11)
