import numpy as np
import pytest

from chathresh import settling

TAU = 10e-9
T0 = 50e-9


def step(rising=True, amplitude=1.6):
    t = np.linspace(0, 400e-9, 8001)
    shape = np.where(t < T0, 0.0, 1 - np.exp(-(t - T0) / TAU))
    v = amplitude * shape if rising else amplitude * (1 - shape)
    return t, v


def test_exponential_rising_step():
    t, v = step()
    result = settling.settle_time(t, v, T0, 1.6, 1.6e-3)
    assert result == pytest.approx(TAU * np.log(1000), rel=2e-3)


def test_exponential_falling_step():
    t, v = step(rising=False)
    result = settling.settle_time(t, v, T0, 0.0, 1.6e-3)
    assert result == pytest.approx(TAU * np.log(1000), rel=2e-3)


def test_wrong_final_value_is_not_settled():
    t, v = step()
    with pytest.raises(settling.SettlingError):
        settling.settle_time(t, v, T0, 0.0, 1.6e-3)


def test_ringing_counts_last_exit():
    t = np.linspace(0, 400e-9, 8001)
    v = np.where(t < T0, 0.0, 1 - np.exp(-(t - T0) / (4 * TAU)) * np.cos(2 * np.pi * (t - T0) / 20e-9))
    result = settling.settle_time(t, v, T0, 1.0, 1e-2)
    assert 4 * TAU * np.log(100) - 20e-9 < result <= 4 * TAU * np.log(100)


def test_record_ending_unsettled_is_refused():
    t, v = step()
    with pytest.raises(settling.SettlingError):
        settling.settle_time(t[:1200], v[:1200], T0, 1.6, 1.6e-4)


def test_step_outside_record_is_refused():
    t, v = step()
    with pytest.raises(settling.SettlingError):
        settling.settle_time(t, v, 1e-6, 1.6, 1e-3)


@pytest.mark.parametrize("first,second", [(0.3, -0.1), (-0.1, 0.3), (0.1, -0.3), (-0.3, 0.1)])
def test_excursion_keeps_sign_of_larger_peak(first, second):
    t = np.linspace(0, 100e-9, 1001)
    v = 2.1 + first * np.exp(-((t - 30e-9) / 3e-9) ** 2) + second * np.exp(-((t - 60e-9) / 3e-9) ** 2)
    larger = first if abs(first) > abs(second) else second
    assert settling.excursion(t, v, 0, 100e-9, 2.1) == pytest.approx(larger, abs=1e-3)


def test_wider_band_settles_sooner_by_log_two():
    t, v = step(rising=False)
    half = settling.settle_time(t, v, T0, 0.0, 1.6e-3)
    whole = settling.settle_time(t, v, T0, 0.0, 3.2e-3)
    assert half - whole == pytest.approx(TAU * np.log(2), rel=1e-2)
