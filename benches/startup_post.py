#!/usr/bin/env python3
"""Start-up time, final value and the state of the start-up branch."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path.cwd()))

from chathresh import oplog, startup, wrdata  # noqa: E402

LSB = 1.6 / 1024
TAIL = 1e-6
FULL_SCALE = 1031 * 1.2 / (64 * 48e3) * 4e3


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        time, (vth, vdda, vddd, su) = wrdata.read(work / "startup.dat", 4)
        delay, final = startup.startup_time(time, vth, [vdda, vddd], LSB / 2, TAIL)
        fallback = oplog.op_fallback(work / "run.log")
    except (wrdata.BenchDataError, startup.StartupError, oplog.OpLogError) as error:
        raise SystemExit(f"startup: {error}")
    if abs(final - FULL_SCALE) > 0.05 * FULL_SCALE:
        raise SystemExit(f"startup: vth ends at {final:.4f} V, not at code 1023")
    tail = time >= time[-1] - TAIL
    print(f"final_v = {final:.6f}")
    print(f"fs_error_pct = {100 * (final - FULL_SCALE) / FULL_SCALE:.4f}")
    print(f"su_mv = {1e3 * float(np.max(su[tail])):.3f}")
    print(f"op_fallback = {fallback}")
    print(f"startup_us = {1e6 * delay:.4f}")


if __name__ == "__main__":
    main()
