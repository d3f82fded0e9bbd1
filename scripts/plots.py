#!/usr/bin/env python3
"""Plots for the datasheet from the run folders of `signoff run signoff/chathresh.toml`."""
import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from chathresh import psrr as supply, wrdata  # noqa: E402

RUN = ROOT / "build" / "signoff" / "chathresh" / "spec"
OUT = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ff_hot")


def worst_sample(corner):
    """Run folder of the sample with the largest INL at a corner."""
    samples = sorted((RUN / "linearity").glob(f"{corner}_sample_*"))
    if not samples:
        raise SystemExit(f"plots: no linearity samples at {corner} under {RUN}")
    worst = {sample: np.max(np.abs(np.loadtxt(sample / "map.csv", delimiter=",", skiprows=1)[:, 3]))
             for sample in samples}
    return max(worst, key=worst.get)


def inl():
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner in CORNERS:
        sample = worst_sample(corner)
        data = np.loadtxt(sample / "map.csv", delimiter=",", skiprows=1)
        label = f"{corner} {sample.name.replace(corner + '_', '')}"
        top.plot(data[:, 0], data[:, 3], linewidth=0.7, label=label)
        lsb = (data[-1, 1] - data[0, 1]) / 1023
        bottom.plot(data[1:, 0], np.diff(data[:, 1]) / lsb - 1, linewidth=0.5, label=label)
    top.set_ylabel("INL (LSB)")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    top.set_title("INL and DNL on R_L, worst mismatch sample of each corner (extracted array)", fontsize=9)
    for axes in (top, bottom):
        axes.legend(fontsize=7, ncol=3)
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "inl_dnl.png", dpi=100)


def threshold_map():
    subprocess.run([sys.executable, str(ROOT / "scripts" / "threshold_map.py"), str(RUN / "model"),
                    str(ROOT / "build" / "threshold_map"), str(OUT / "threshold_map.png"),
                    "--corners", ",".join(CORNERS), "--command", "signoff run signoff/chathresh.toml"],
                   check=True)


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


def psrr(roots=(RUN,)):
    """vth and trip-point ripple against frequency; roots are spec folders that hold psrr/CORNER_code_CODE runs."""
    def order(run):
        corner, code = run.name.split("_code_")
        return (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), float(code))

    runs = sorted({run for root in roots for run in (pathlib.Path(root) / "psrr").glob("*_code_*")}, key=order)
    if not runs:
        raise SystemExit(f"plots: no psrr runs under {', '.join(map(str, roots))}")
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    styles = {"184": "--", "1023": "-"}
    colours = dict(zip(CORNERS, ("C0", "C1", "C2")))
    for run in runs:
        corner, code = run.name.split("_code_")
        code = code.split(".")[0]
        style = dict(linestyle=styles.get(code, ":"), color=colours.get(corner, "k"), linewidth=1)
        freq, (magnitude,) = wrdata.read(run / "psrr.dat", 1)
        left.loglog(freq, supply.ripple_lsb(magnitude), label=f"{corner}, code {code}", **style)
        trip_freq, (pair,) = wrdata.read(run / "pair.dat", 1)
        _, (follower,) = wrdata.read(run / "follower.dat", 1)
        right.loglog(trip_freq, supply.ripple_lsb(pair / follower), **style)
    for axes, title in ((left, "vth"), (right, "trip point referred to sig")):
        axes.axhline(1.0, color="k", linewidth=0.6)
        for frequency in supply.FREQUENCIES:
            axes.axvline(frequency, color="0.6", linewidth=0.5)
        axes.set_xlabel("frequency on vdda (Hz)")
        axes.set_title(f"{title}, 20 mV peak on vdda (extracted array)", fontsize=9)
        axes.grid(alpha=0.3, which="both")
    left.set_ylabel("ripple (LSB peak to peak)")
    left.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(OUT / "psrr.png", dpi=90)


if __name__ == "__main__":
    if sys.argv[1:2] == ["--psrr"]:
        psrr(sys.argv[2:] or (RUN,))
        raise SystemExit
    inl()
    threshold_map()
    scan()
    settling()
    psrr()
