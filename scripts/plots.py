#!/usr/bin/env python3
"""Plots for the datasheet from the run folders of `signoff run signoff/chathresh.toml`."""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from chathresh import wrdata  # noqa: E402

RUN = ROOT / "build" / "signoff" / "chathresh" / "spec"
OUT = ROOT / "doc"


def inl():
    figure, axes = plt.subplots(figsize=(6, 3))
    for sample in sorted((RUN / "linearity").glob("tt_sample_*")):
        data = np.loadtxt(sample / "map.csv", delimiter=",", skiprows=1)
        axes.plot(data[:, 0], data[:, 3], linewidth=0.7, label=sample.name.replace("tt_", ""))
    axes.set_xlabel("code")
    axes.set_ylabel("INL (LSB)")
    axes.set_title("INL on R_L, tt, mismatch samples (extracted array)")
    axes.legend(fontsize=7, ncol=5)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "inl_tt.png", dpi=110)


def scan():
    time, (hit, vth, sig, window, vdda) = wrdata.read(RUN / "scan" / "tt_pe_8" / "scan.dat", 5)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.plot(1e9 * time, 1e3 * sig, label="sig")
    top.plot(1e9 * time, 1e3 * vth, label="vth")
    top.set_ylabel("mV")
    top.set_ylim(-20, 360)
    top.legend(fontsize=8)
    top.set_title("scan at N = 8, tt: threshold 300 mV (extracted array)")
    bottom.plot(1e9 * time, hit)
    bottom.set_ylabel("hit (V)")
    bottom.set_xlabel("time (ns)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
        axes.set_xlim(300, 800)
    figure.tight_layout()
    figure.savefig(OUT / "scan_tt_pe8.png", dpi=110)


def settling():
    time, (vth, clock, s, d, vbp) = wrdata.read(RUN / "settling" / "tt" / "settling.dat", 5)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.plot(1e9 * time, vth)
    top.set_ylabel("vth (V)")
    top.set_title("full-scale steps, tt (extracted array)")
    bottom.plot(1e9 * time, s, label="s")
    bottom.plot(1e9 * time, d, label="d")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=8)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "settling_tt.png", dpi=110)


if __name__ == "__main__":
    inl()
    scan()
    settling()
