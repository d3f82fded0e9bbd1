#!/usr/bin/env python3
"""Counts comparator firings in the two pulse windows of the scan bench."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path.cwd()))

from chathresh import oplog, pulses, settling, wrdata  # noqa: E402


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        time, (hit, vth, sig, window, vdda) = wrdata.read(work / "scan.dat", 5)
        fallback = oplog.op_fallback(work / "run.log")
    except (wrdata.BenchDataError, oplog.OpLogError) as error:
        raise SystemExit(f"scan: {error}")
    rail = float(np.median(vdda))
    high, low = 0.7 * rail, 0.3 * rail

    counts = []
    for label in (1, 2):
        inside = window == label
        if np.count_nonzero(inside) < 10:
            raise SystemExit(f"scan: pulse window {label} holds no samples")
        counts.append(pulses.count_pulses(time[inside], hit[inside], high, low))
    stray = pulses.count_pulses(time[window == 3], hit[window == 3], high, low)

    first = np.nonzero(window == 1)[0]
    start = time[first[0]]
    rest = float(np.mean(vth[(time > start - 20e-9) & (time < start)]))
    kick = settling.excursion(time, vth, start, time[first[-1]], rest)

    errors = int(counts[0] != 1) + int(counts[1] != 0) + int(stray != 0)
    print(f"fired_n = {counts[0]}")
    print(f"fired_n_minus_1 = {counts[1]}")
    print(f"vth_mv = {1e3 * rest:.3f}")
    print(f"sig_peak_mv = {1e3 * float(np.max(sig[window == 1])):.2f}")
    print(f"above_ns = {1e9 * pulses.width_above(time[first], sig[first], rest):.3f}")
    print(f"kick_mv = {1e3 * kick:.3f}")
    print(f"op_fallback = {fallback}")
    print(f"errors = {errors}")


if __name__ == "__main__":
    main()
