#!/usr/bin/env python3
"""Kick on vth after a 60 pe flash, and the firings around it."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path.cwd()))

from chathresh import overload, pulses, wrdata  # noqa: E402


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        time, (hit, vth, sig, window, vdda) = wrdata.read(work / "overload.dat", 5)
        rest, departure = overload.kick(time, vth, window)
        flash, second, quiet = overload.firings(time, hit, window, float(np.median(vdda)))
    except (wrdata.BenchDataError, overload.OverloadError, pulses.PulseError) as error:
        raise SystemExit(f"overload: {error}")

    print(f"fired_flash = {flash}")
    print(f"fired_second = {second}")
    print(f"fired_quiet = {quiet}")
    print(f"vth_mv = {1e3 * rest:.3f}")
    print(f"sig_peak_mv = {1e3 * float(np.max(sig[window == overload.FLASH])):.1f}")
    print(f"kick_signed_mv = {1e3 * departure:.3f}")
    print(f"kick_mv = {1e3 * abs(departure):.3f}")
    print(f"errors = {overload.errors(flash, second, quiet)}")


if __name__ == "__main__":
    main()
