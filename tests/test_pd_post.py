import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
TARGET = 192 * 1.2 / (64 * 48e3) * 4e3


def write_record(folder, settle=True, idda=-2e-6, hits=(15.52e-6,)):
    t = np.linspace(0, 16e-6, 16001)
    pd = np.where((t < 0.5e-6) | ((t > 4e-6) & (t < 9e-6)), 1.2, 0.0)
    tau = 0.4e-6 if settle else 40e-6
    vth = np.where(t < 9e-6, 0.0, TARGET * (1 - np.exp(-(t - 9e-6) / tau)))
    hit = np.zeros_like(t)
    for start in hits:
        hit[(t >= start) & (t < start + 20e-9)] = 3.3
    down = ((t > 8e-6) & (t < 8.9e-6)).astype(float)
    sig = np.where((t > 15.5e-6) & (t < 15.52e-6), 0.32, 0.0)
    columns = [vth, hit, pd, np.full_like(t, idda), np.full_like(t, -1e-8), down, sig, np.full_like(t, 3.3)]
    data = np.column_stack([c for column in columns for c in (t, column)])
    np.savetxt(folder / "pd.dat", data)


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "pd_post.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if " = " in line)


def test_known_currents_wake_and_count(tmp_path):
    write_record(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert float(found["idd_a_ua"]) == pytest.approx(2.0, rel=1e-3)
    assert float(found["wake_us"]) == pytest.approx(0.4 * np.log(TARGET / (1.6 / 2048)), rel=2e-2)
    assert found["false_hits"] == "0" and found["errors"] == "0"


def test_hit_during_power_down_counts_as_an_error(tmp_path):
    write_record(tmp_path, hits=(7.05e-6, 15.52e-6))
    found = figures(run_post(tmp_path).stdout)
    assert found["false_hits"] == "1" and found["errors"] == "1"
    write_record(tmp_path, hits=())
    found = figures(run_post(tmp_path).stdout)
    assert found["fired_after"] == "0" and found["errors"] == "1"


def test_unsettled_wake_leaves_its_figure_out(tmp_path):
    write_record(tmp_path, settle=False, idda=-40e-6)
    result = run_post(tmp_path)
    found = figures(result.stdout)
    assert float(found["idd_a_ua"]) == pytest.approx(40.0, rel=1e-3)
    assert "wake_us" not in found
    assert "wake_us not measured" in result.stderr


def test_missing_or_garbled_record_fails(tmp_path):
    assert run_post(tmp_path).returncode != 0
    (tmp_path / "pd.dat").write_text("0 1\nnot numbers\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and "idd_a_ua" not in result.stdout


def test_post_times_follow_the_deck():
    deck = (ROOT / "benches" / "pd.sp").read_text()
    post = (ROOT / "benches" / "pd_post.py").read_text()
    wake = float(re.search(r"^\.param tup = ([\d.]+)u$", deck, re.M).group(1)) * 1e-6
    flash = float(re.search(r"tfire2=([\d.]+)u", deck).group(1)) * 1e-6
    assert float(re.search(r"^WAKE = (\S+)$", post, re.M).group(1)) == pytest.approx(wake)
    assert float(re.search(r"^FLASH = (\S+)$", post, re.M).group(1)) == pytest.approx(flash)
