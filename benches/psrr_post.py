#!/usr/bin/env python3
"""Ripple of vth for 20 mV peak on vdda from the small-signal transfer that psrr.sp wrote."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path.cwd()))

from chathresh import psrr, wrdata  # noqa: E402


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        freq, (magnitude,) = wrdata.read(work / "psrr.dat", 1)
        ripples, worst = psrr.worst_ripple(freq, magnitude)
        pair_freq, (pair,) = wrdata.read(work / "pair.dat", 1)
        follower_freq, (follower,) = wrdata.read(work / "follower.dat", 1)
        if not np.array_equal(pair_freq, follower_freq):
            raise psrr.PsrrError("the pair and follower sweeps have different frequencies")
        trips, worst_trip = psrr.worst_trip(pair_freq, pair, follower)
    except (wrdata.BenchDataError, psrr.PsrrError) as error:
        raise SystemExit(f"psrr: {error}")
    for target, ripple in ripples.items():
        print(f"ripple_{psrr.label(target)}_lsb = {ripple:.4f}")
    print(f"rejection_db = {-20 * np.log10(psrr.magnitude_at(freq, magnitude, freq[0])):.2f}")
    print(f"ripple_lsb = {worst:.4f}")
    for target, ripple in trips.items():
        print(f"trip_{psrr.label(target)}_lsb = {ripple:.4f}")
    print(f"trip_lsb = {worst_trip:.4f}")


if __name__ == "__main__":
    main()
