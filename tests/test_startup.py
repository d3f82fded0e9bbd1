import numpy as np
import pytest

from chathresh import startup

LSB = 1.5625e-3
RAMP = 10e-6
TAU = 1e-6


def record(delay=2e-6, ramp=RAMP, stop=30e-6, final=1.611):
    t = np.linspace(0, stop, 30001)
    rail = 3.3 * np.clip(t / ramp, 0, 1)
    logic = 1.2 * np.clip(t / ramp, 0, 1)
    begin = ramp + delay
    vth = np.where(t < begin, 0.0, final * (1 - np.exp(-(t - begin) / TAU)))
    return t, vth, [rail, logic]


def test_known_delay_and_time_constant():
    t, vth, rails = record()
    result, final = startup.startup_time(t, vth, rails, LSB / 2, 1e-6)
    expected = 2e-6 + TAU * np.log(1.611 / (LSB / 2))
    assert result == pytest.approx(expected, rel=2e-3)
    assert final == pytest.approx(1.611, abs=1e-6)


def test_later_rail_sets_the_start():
    t, vth, (rail, logic) = record()
    late_logic = 1.2 * np.clip((t - 5e-6) / RAMP, 0, 1)
    first, _ = startup.startup_time(t, vth, [rail, late_logic], LSB / 2, 1e-6)
    second, _ = startup.startup_time(t, vth, [late_logic, rail], LSB / 2, 1e-6)
    plain, _ = startup.startup_time(t, vth, [rail, logic], LSB / 2, 1e-6)
    assert first == pytest.approx(second)
    assert first == pytest.approx(plain - 5e-6, rel=1e-3)


def test_supply_time_of_a_ramp():
    t = np.linspace(0, 20e-6, 20001)
    rail = 3.0 * np.clip((t - 2e-6) / RAMP, 0, 1)
    assert startup.supplies_final_time(t, [rail]) == pytest.approx(2e-6 + 0.999 * RAMP, abs=2e-9)


def test_output_still_moving_fails():
    t, vth, rails = record(delay=15e-6)
    with pytest.raises(startup.StartupError):
        startup.startup_time(t, vth, rails, LSB / 2, 1e-6)


def test_dead_rail_fails():
    t, vth, (rail, _) = record()
    with pytest.raises(startup.StartupError):
        startup.startup_time(t, vth, [rail, np.zeros_like(t)], LSB / 2, 1e-6)


def test_rail_that_never_ramps_fails():
    t, vth, (rail, _) = record()
    with pytest.raises(startup.StartupError):
        startup.supplies_final_time(t, [rail, np.full_like(t, 1.2)])


def test_short_record_fails():
    with pytest.raises(startup.StartupError):
        startup.startup_time([0.0, 1.0], [0.0, 1.0], [[0.0, 1.0]], LSB / 2, 1e-6)
