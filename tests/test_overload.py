import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from chathresh import overload

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLASH_AT, SECOND_AT = 400e-9, 600e-9


def record(bumps=(), pulses_at=(450e-9, 610e-9), vth_rest=0.3):
    """A channel record: vth at rest plus (time, volts) bumps, hit pulses of 10 ns."""
    t = np.linspace(300e-9, 700e-9, 8001)
    vth = np.full_like(t, vth_rest)
    for at, size in bumps:
        vth += size * np.exp(-(((t - at) / 3e-9) ** 2))
    hit = np.zeros_like(t)
    for at in pulses_at:
        hit[(t >= at) & (t < at + 10e-9)] = 3.3
    window = np.where(t < FLASH_AT - 5e-9, 3, np.where(t < SECOND_AT - 5e-9, 1, 2)).astype(float)
    return t, vth, hit, window


def test_kick_reads_known_bump():
    t, vth, _, window = record(bumps=[(420e-9, 3e-3)])
    rest, departure = overload.kick(t, vth, window)
    assert rest == pytest.approx(0.3, abs=1e-9)
    assert departure == pytest.approx(3e-3, rel=1e-3)


@pytest.mark.parametrize("first,second,larger", [(2e-3, -5e-3, -5e-3), (-5e-3, 2e-3, -5e-3), (5e-3, -2e-3, 5e-3), (-2e-3, 5e-3, 5e-3)])
def test_kick_keeps_larger_departure_and_its_sign(first, second, larger):
    t, vth, _, window = record(bumps=[(420e-9, first), (480e-9, second)])
    assert overload.kick(t, vth, window)[1] == pytest.approx(larger, rel=1e-3)


def test_kick_ignores_second_flash():
    t, vth, _, window = record(bumps=[(450e-9, 1e-3), (620e-9, 9e-3)])
    assert overload.kick(t, vth, window)[1] == pytest.approx(1e-3, rel=1e-3)


def test_kick_rest_is_taken_before_flash():
    t, vth, _, window = record(bumps=[(450e-9, 2e-3)])
    vth = vth + 0.1 * (t >= FLASH_AT)
    rest, departure = overload.kick(t, vth, window)
    assert rest == pytest.approx(0.3, abs=1e-6)
    assert departure == pytest.approx(0.102, rel=1e-3)


def test_one_firing_a_flash_is_no_error():
    t, _, hit, window = record()
    counts = overload.firings(t, hit, window, 3.3)
    assert counts == (1, 1, 0)
    assert overload.errors(*counts) == 0


@pytest.mark.parametrize("pulses_at,counts,errors", [
    ((450e-9,), (1, 0, 0), 1),
    ((610e-9,), (0, 1, 0), 1),
    ((450e-9, 520e-9, 610e-9), (2, 1, 0), 1),
    ((350e-9, 450e-9, 610e-9), (1, 1, 1), 1),
    ((), (0, 0, 0), 2),
])
def test_wrong_firings_are_counted(pulses_at, counts, errors):
    t, _, hit, window = record(pulses_at=pulses_at)
    found = overload.firings(t, hit, window, 3.3)
    assert found == counts
    assert overload.errors(*found) == errors


def test_window_without_second_flash_is_refused():
    t, vth, _, window = record()
    window[window == 2] = 1
    with pytest.raises(overload.OverloadError):
        overload.kick(t, vth, window)


def test_garbled_window_is_refused():
    t, vth, _, window = record()
    window[100] = 1.5
    with pytest.raises(overload.OverloadError):
        overload.kick(t, vth, window)


def test_non_finite_vth_is_refused():
    t, vth, _, window = record()
    vth[4000] = np.nan
    with pytest.raises(overload.OverloadError):
        overload.kick(t, vth, window)


def test_short_hit_record_is_refused():
    t, _, hit, window = record()
    with pytest.raises(overload.OverloadError):
        overload.firings(t, hit[:-1], window, 3.3)


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "benches/overload_post.py"], cwd=ROOT, env=env, capture_output=True, text=True)


def write_dat(path, t, vectors):
    columns = []
    for vector in vectors:
        columns += [t, vector]
    np.savetxt(path, np.column_stack(columns))


def test_post_prints_figures(tmp_path):
    t, vth, hit, window = record(bumps=[(420e-9, -4e-3)])
    write_dat(tmp_path / "overload.dat", t, [hit, vth, vth * 0, window, np.full_like(t, 3.3)])
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "kick_mv = 4.000" in result.stdout
    assert "kick_signed_mv = -4.000" in result.stdout
    assert "errors = 0" in result.stdout


def test_post_fails_without_data(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "kick_mv" not in result.stdout


def test_post_fails_on_garbled_data(tmp_path):
    (tmp_path / "overload.dat").write_text("1e-9 0.1 1e-9\nnot numbers\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "kick_mv" not in result.stdout
