#!/usr/bin/env python3
"""Supply currents in power-down, wake-up time and every hit edge of the power-down bench."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path.cwd()))

from chathresh import powerdown, settling, startup, wrdata  # noqa: E402

LSB = 1.6 / 1024
CODE = 184
TARGET = (CODE + 8) * 1.2 / (64 * 48e3) * 4e3
WAKE = 9e-6
FLASH = 15.5e-6


def wake_time(time, vth, pd):
    """Time from pd falling until vth stays within 0.5 LSB of the value it settles to at code 184."""
    rail = float(np.max(pd))
    fall = powerdown.first_crossing(time, pd, rail / 2, WAKE - 1e-6, rising=False)
    quiet = time < FLASH - 100e-9
    final = startup.final_value(time[quiet], vth[quiet], 1e-6, LSB / 4)
    if abs(final - TARGET) > 0.05 * TARGET:
        raise powerdown.PowerDownError(f"vth settles at {final:.4f} V, not at code {CODE}")
    return fall, final, settling.settle_time(time[quiet], vth[quiet], fall, final, LSB / 2)


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        time, (vth, hit, pd, idda, iddd, down, sig, vdda) = wrdata.read(work / "pd.dat", 8)
        inside = np.nonzero(down > 0.5)[0]
        if inside.size < 10:
            raise powerdown.PowerDownError("the power-down window holds too few samples")
        start, stop = time[inside[0]], time[inside[-1]]
        current_a = -powerdown.window_mean(time, idda, start, stop)
        current_d = -powerdown.window_mean(time, iddd, start, stop)
        edges = powerdown.rising_edges(time, hit, vdda)
    except (wrdata.BenchDataError, powerdown.PowerDownError) as error:
        raise SystemExit(f"pd: {error}")
    if np.max(sig) < 0.2:
        raise SystemExit("pd: the flashes did not reach sig")
    before = [t for t in edges if t < FLASH - 100e-9]
    after = [t for t in edges if t >= FLASH - 100e-9]
    print(f"idd_a_ua = {1e6 * current_a:.4f}")
    print(f"idd_d_ua = {1e6 * current_d:.4f}")
    print(f"false_hits = {len(before)}")
    print(f"fired_after = {len(after)}")
    print(f"errors = {len(before) + abs(len(after) - 1)}")

    # A wake that does not settle leaves wake_us out, so that its row fails
    # while the currents above still stand for their own rows.
    try:
        fall, final, wake = wake_time(time, vth, pd)
    except (powerdown.PowerDownError, startup.StartupError, settling.SettlingError) as error:
        print(f"pd: wake_us not measured: {error}", file=sys.stderr)
        return
    print(f"pd_fall_us = {1e6 * fall:.4f}")
    print(f"final_v = {final:.6f}")
    print(f"wake_us = {1e6 * wake:.4f}")


if __name__ == "__main__":
    main()
