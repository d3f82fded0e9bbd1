import os
import subprocess
import sys

import numpy as np
import pytest

from chathresh import psrr, wrdata

FREQ = np.logspace(4, 8, 81)


def write_sweep(path, freq, magnitude):
    np.savetxt(path, np.column_stack([freq, magnitude]))


def test_one_lsb_peak_to_peak():
    # 1.5625 mV peak to peak from 20 mV peak needs |H| = 1.5625 / 40
    assert psrr.ripple_lsb(1.5625 / 40) == pytest.approx(1.0)


def test_capacitive_path_rises_tenfold_a_decade():
    # 1 pF into 4 kOhm: |H| = 2 pi f R C, so 0.251 at 10 MHz and 6.43 LSB
    magnitude = 2 * np.pi * FREQ * 4e3 * 1e-12
    ripples, worst = psrr.worst_ripple(FREQ, magnitude)
    assert ripples[10e6] == pytest.approx(6.434, rel=1e-3)
    assert ripples[1e6] == pytest.approx(0.6434, rel=1e-3)
    assert worst == ripples[10e6]


def test_interpolates_between_points():
    freq = np.array([1e4, 1e5, 1e7, 1e8])
    magnitude = np.array([1e-4, 1e-3, 1e-1, 1.0])
    assert psrr.magnitude_at(freq, magnitude, 1e6) == pytest.approx(1e-2, rel=1e-9)


@pytest.mark.parametrize("peak_at", [1e5, 1e7])
def test_worst_is_found_on_either_side(peak_at):
    magnitude = np.full(FREQ.shape, 1e-3)
    magnitude[np.argmin(abs(FREQ - peak_at))] = 0.05
    ripples, worst = psrr.worst_ripple(FREQ, magnitude)
    assert worst == pytest.approx(psrr.ripple_lsb(0.05))
    assert max(ripples, key=ripples.get) == peak_at


def test_sweep_short_of_10_mhz_is_refused():
    freq = np.logspace(4, 6.5, 30)
    with pytest.raises(psrr.PsrrError):
        psrr.worst_ripple(freq, np.full(freq.shape, 1e-3))


@pytest.mark.parametrize("bad", [0.0, np.nan, -1e-3])
def test_zero_or_missing_magnitude_is_refused(bad):
    magnitude = np.full(FREQ.shape, 1e-3)
    magnitude[40] = bad
    with pytest.raises(psrr.PsrrError):
        psrr.worst_ripple(FREQ, magnitude)


def test_labels():
    assert [psrr.label(f) for f in psrr.FREQUENCIES] == ["100khz", "1mhz", "10mhz"]


def run_post(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    return subprocess.run([sys.executable, "benches/psrr_post.py"], cwd=root, env=env, capture_output=True, text=True)


def write_trip(path, pair, follower):
    write_sweep(path / "pair.dat", FREQ, np.full(FREQ.shape, pair))
    write_sweep(path / "follower.dat", FREQ, np.full(FREQ.shape, follower))


def test_post_prints_the_worst(tmp_path):
    write_sweep(tmp_path / "psrr.dat", FREQ, 2 * np.pi * FREQ * 4e3 * 1e-13)
    write_trip(tmp_path, 0.02, 0.5)
    result = run_post(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["ripple_lsb"]) == pytest.approx(0.6434, rel=1e-3)
    assert float(figures["ripple_100khz_lsb"]) == pytest.approx(0.006434, rel=1e-2)
    assert float(figures["trip_lsb"]) == pytest.approx(1.024, rel=1e-3)
    assert float(figures["trip_10mhz_lsb"]) == pytest.approx(1.024, rel=1e-3)


def test_trip_is_referred_to_sig():
    pair = np.full(FREQ.shape, 0.02)
    _, unity = psrr.worst_trip(FREQ, pair, np.ones_like(FREQ))
    _, half = psrr.worst_trip(FREQ, pair, np.full(FREQ.shape, 0.5))
    assert unity == pytest.approx(0.512, rel=1e-3)
    assert half == pytest.approx(2 * unity, rel=1e-6)


@pytest.mark.parametrize("low_end_worse", [True, False])
def test_worst_trip_on_either_side(low_end_worse):
    pair = np.where(FREQ < 3e5, 0.01, 0.002) if low_end_worse else np.where(FREQ < 3e5, 0.002, 0.01)
    ripples, worst = psrr.worst_trip(FREQ, pair, np.ones_like(FREQ))
    assert worst == pytest.approx(0.256, rel=1e-3)
    assert worst == max(ripples.values())
    assert (ripples[100e3] > ripples[10e6]) == low_end_worse


def test_trip_records_of_different_length_are_refused():
    with pytest.raises(psrr.PsrrError):
        psrr.worst_trip(FREQ, np.full(FREQ.shape, 0.01), np.ones(FREQ.size - 1))


def test_post_fails_without_the_trip_sweeps(tmp_path):
    write_sweep(tmp_path / "psrr.dat", FREQ, 2 * np.pi * FREQ * 4e3 * 1e-13)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "trip_lsb" not in result.stdout


def test_post_fails_without_data(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "ripple_lsb" not in result.stdout


def test_post_fails_on_garbled_data(tmp_path):
    (tmp_path / "psrr.dat").write_text("1e4 1e-3\n1e5 garbled\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "ripple_lsb" not in result.stdout


def test_tone_in_a_drifting_record():
    time = np.linspace(0, 2e-6, 8001)
    lsb = psrr.LSB
    vth = 1.6 + 2e3 * lsb * time + 1.5 * lsb * np.sin(2 * np.pi * 10e6 * time + 0.7)
    fitted, raw = psrr.tone_ripple_lsb(time, vth, 10e6, 5)
    assert fitted == pytest.approx(3.0, rel=1e-3)
    assert raw > fitted


def test_tone_at_another_frequency_is_not_counted():
    time = np.linspace(0, 2e-6, 8001)
    vth = 1.6 + psrr.LSB * np.sin(2 * np.pi * 20e6 * time)
    fitted, _ = psrr.tone_ripple_lsb(time, vth, 10e6, 5)
    assert fitted < 0.05


def test_tone_in_a_short_record_is_refused():
    time = np.linspace(0, 2e-7, 801)
    with pytest.raises(psrr.PsrrError):
        psrr.tone_ripple_lsb(time, np.ones_like(time), 10e6, 5)
