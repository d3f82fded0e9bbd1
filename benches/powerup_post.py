#!/usr/bin/env python3
"""Hits during power-up and the time from the late reference to a settled threshold."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path.cwd()))

from chathresh import powerdown, startup, wrdata  # noqa: E402

LSB = 1.6 / 1024
TAIL = 1e-6
CODE = 184
TARGET = (CODE + 8) * 1.2 / (64 * 48e3) * 4e3


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        time, (vth, vdda, vref, hit, off) = wrdata.read(work / "powerup.dat", 5)
        edges = powerdown.rising_edges(time, hit, vdda)
        arrival = startup.supplies_final_time(time, [vref])
        delay, final = startup.startup_time(time, vth, [vref], LSB / 2, TAIL)
    except (wrdata.BenchDataError, powerdown.PowerDownError, startup.StartupError) as error:
        raise SystemExit(f"powerup: {error}")
    if abs(final - TARGET) > 0.05 * TARGET:
        raise SystemExit(f"powerup: vth ends at {final:.4f} V, not at code {CODE}")
    before = time < arrival - 1e-6
    print(f"arrival_us = {1e6 * arrival:.3f}")
    print(f"vth_no_ref_mv = {1e3 * float(np.max(np.abs(vth[before]))):.3f}")
    print(f"final_v = {final:.6f}")
    print(f"off_end_v = {float(off[-1]):.3f}")
    print(f"false_hits = {len(edges)}")
    print(f"vref_late_us = {1e6 * delay:.4f}")


if __name__ == "__main__":
    main()
