import numpy as np
import pytest

from chathresh import glitch, wrdata

CASES = __import__("pathlib").Path(__file__).parent / "cases"
LSB = 1.5625e-3
T0 = 50e-9


def record(bump=0.0, width=2e-9, step=LSB, tau=8e-9):
    t = np.linspace(0, 300e-9, 30001)
    v = np.where(t < T0, 0.0, step * (1 - np.exp(-(t - T0) / tau)))
    triangle = np.clip(1 - np.abs(t - T0 - width) / width, 0, None)
    return t, 0.8 + v + bump * triangle


def test_clean_step_has_no_glitch():
    t, v = record()
    peak, area = glitch.glitch(t, v, T0, 250e-9, 0.8, 0.8 + LSB)
    assert abs(peak) < 1e-9 and area < 1e-21


def test_triangle_above_band():
    t, v = record(bump=5e-3)
    peak, area = glitch.glitch(t, v, T0, 250e-9, 0.8, 0.8 + LSB)
    # the step adds under 0.4 mV at the apex, which lies inside the band
    assert 5e-3 - LSB < peak < 5e-3
    assert area == pytest.approx(0.5 * 2 * 2e-9 * (5e-3 - LSB), rel=0.25)


def test_dip_is_negative_on_a_falling_step():
    t, v = record(bump=-4e-3, step=-LSB)
    peak, area = glitch.glitch(t, v, T0, 250e-9, 0.8, 0.8 - LSB)
    assert -4e-3 <= peak < -4e-3 + LSB
    assert area > 0


def test_band_is_the_same_in_both_orders():
    t, v = record(bump=3e-3)
    first = glitch.glitch(t, v, T0, 250e-9, 0.8, 0.8 + LSB)
    second = glitch.glitch(t, v, T0, 250e-9, 0.8 + LSB, 0.8)
    assert first == second


def test_doublet_does_not_cancel():
    t, v = record()
    v = v + 3e-3 * np.clip(1 - np.abs(t - 60e-9) / 1e-9, 0, None) - 3e-3 * np.clip(1 - np.abs(t - 64e-9) / 1e-9, 0, None)
    peak, area = glitch.glitch(t, v, T0, 250e-9, 0.8, 0.8 + LSB)
    assert area > 2e-12


def test_settled_levels():
    t, v = record()
    assert glitch.level(t, v, 40e-9, T0) == pytest.approx(0.8)
    assert glitch.level(t, v, 240e-9, 250e-9) == pytest.approx(0.8 + LSB, abs=1e-9)


def test_window_outside_record_fails():
    t, v = record()
    with pytest.raises(glitch.GlitchError):
        glitch.glitch(t, v, T0, 400e-9, 0.8, 0.8 + LSB)
    with pytest.raises(glitch.GlitchError):
        glitch.level(t, v, 400e-9, 410e-9)


def test_broken_records_fail():
    t, v = record()
    with pytest.raises(glitch.GlitchError):
        glitch.glitch(t[::-1], v, T0, 250e-9, 0.8, 0.8 + LSB)
    with pytest.raises(glitch.GlitchError):
        glitch.glitch(t, np.where(t > T0, np.nan, v), T0, 250e-9, 0.8, 0.8 + LSB)
    with pytest.raises(glitch.GlitchError):
        glitch.glitch(t, v[:-1], T0, 250e-9, 0.8, 0.8 + LSB)


def test_garbled_waveform_file_fails():
    with pytest.raises(wrdata.BenchDataError):
        wrdata.read(CASES / "garbled.dat", 3)


def test_larger_excursion_wins_in_either_order():
    t, v = record()
    bump = lambda center: np.clip(1 - np.abs(t - center) / 1e-9, 0, None)  # noqa: E731
    for first, second in ((3e-3, -5e-3), (-5e-3, 3e-3)):
        peak, _ = glitch.glitch(t, v + first * bump(70e-9) + second * bump(80e-9), T0, 250e-9, 0.8, 0.8 + LSB)
        assert -5e-3 - 1e-6 < peak < -5e-3 + LSB
