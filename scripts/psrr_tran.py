#!/usr/bin/env python3
"""Transient check of one point of the psrr sweep.

Takes the folder of one psrr run (signoff sim ... psrr), puts a 20 mV peak sine on vdda in
place of the small-signal source, runs the same netlist in the time domain and prints the
ripple of vth next to the figure of the sweep at that frequency.
"""
import argparse
import pathlib
import re
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from chathresh import psrr, wrdata  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=pathlib.Path, help="folder of one psrr run, with run.sp and psrr.dat")
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--mhz", type=float, default=10.0)
    parser.add_argument("--periods", type=int, default=20)
    args = parser.parse_args()
    frequency = args.mhz * 1e6

    args.out.mkdir(parents=True, exist_ok=True)
    shutil.copy(args.run / "cells.spice", args.out)
    spiceinit = args.run.parents[2] / "spice" / ".spiceinit"
    shutil.copy(spiceinit, args.out / ".spiceinit")
    deck = (args.run / "run.sp").read_text()

    # SINE ON VDDA AND A TRANSIENT IN PLACE OF THE SWEEP
    stop = args.periods / frequency
    step = 1 / frequency / 200
    deck, count = re.subn(r"^vdda vdda 0 dc \{vdd\} ac 1$",
                          f"vdda vdda 0 dc {{vdd}} sin({{vdd}} {psrr.RIPPLE_PEAK} {frequency})", deck, flags=re.M)
    deck, count2 = re.subn(r"^ac dec .*?^wrdata psrr\.dat magnitude$",
                           f"tran {step} {stop} 0 {step}\nwrdata tran.dat v(vth)", deck, flags=re.M | re.S)
    if count != 1 or count2 != 1:
        raise SystemExit("psrr_tran: the run's deck does not have the psrr bench's supply or sweep")
    (args.out / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=args.out, capture_output=True, text=True)
    (args.out / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"psrr_tran: ngspice failed, see {args.out / 'run.log'}")

    try:
        time, (vth,) = wrdata.read(args.out / "tran.dat", 1)
        fitted, raw = psrr.tone_ripple_lsb(time, vth, frequency, periods=args.periods // 4)
        freq, (magnitude,) = wrdata.read(args.run / "psrr.dat", 1)
        small_signal = psrr.ripple_lsb(psrr.magnitude_at(freq, magnitude, frequency))
    except (wrdata.BenchDataError, psrr.PsrrError) as error:
        raise SystemExit(f"psrr_tran: {error}")
    print(f"tran_ripple_lsb = {fitted:.4f}")
    print(f"tran_raw_peak_to_peak_lsb = {raw:.4f}")
    print(f"ac_ripple_lsb = {small_signal:.4f}")


if __name__ == "__main__":
    main()
