#!/usr/bin/env python3
"""Trim bench: trip point at sig at every fine code, at codes 184, 5 and 1023."""
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))

from chathresh import bench, wrdata  # noqa: E402
from chathresh import trim  # noqa: E402

CODES = (trim.SEARCH_CODE,) + trim.END_CODES
COARSE_FINES = (1, trim.MID, trim.FINE_CODES - 1)
COARSE_SPAN = 30e-3
COARSE_STEP = 0.25e-3
WINDOWS = (2.5e-3, 10e-3)  # the second catches a trip that the first missed
HITS = ("hit", "hit1", "hit2", "hit3")


def deck(vdd, sweeps, channels=1):
    """sweeps: [Sweep], each written to its name.dat.

    sig sits at vth + dv + centre + (fine - 8) slope, so that one nested DC sweep
    walks dv through a window around each fine code's expected trip point.
    """
    lines = ["chathresh trim", *bench.signoff_includes(), f".include {ROOT / 'spice' / 'vi_bias.spice'}"]
    lines += [
        "vdda vdda 0 {vdd}",
        "vss vss 0 0",
        # bias chain as in the channel
        "vrefs vrefs 0 1.2",
        "rref vrefs vref 1k",
        "xbias vdda vss vref vbp vbc icmp vdda vdda vdda gate gate 0 vdda off icmp1 icmp2 icmp3 vi_bias",
        # vth through the DAC's output resistance
        "vset vset 0 0.3",
        "rdac vset inn 4k",
        "cvth inn 0 2p",
        "vdv dv 0 0",
        "vcentre centre 0 0",
        f"vslope slope 0 {trim.STEP_V}",
        "vfine fine 0 8",
        f"bsig inp 0 v = v(vset) + v(dv) + v(centre) + (v(fine) - {trim.MID}) * v(slope)",
    ]
    for k in range(4):
        # the small offsets keep floor() off its steps at integer codes
        bit = f"(floor(v(fine)/{2 ** k} + 1e-3) - 2*floor(v(fine)/{2 ** (k + 1)} + 1e-3))"
        lines += [f"bf{k} f{k} 0 v = {vdd}*{bit}", f"bf{k}b f{k}b 0 v = {vdd}*(1 - {bit})"]
    lines += ["xdut vdda vss inp inn icmp hit vss f3 f2 f1 f0 f3b f2b f1b f0b comparator", "chit hit 0 20f"]

    # more channels on the same vth, each biased from its own spare sink
    for channel in range(1, channels):
        lines += [f"xdut{channel} vdda vss inp inn icmp{channel} hit{channel} vss f3 f2 f1 f0 f3b f2b f1b f0b"
                  " comparator", f"chit{channel} hit{channel} 0 20f"]
    saved = " ".join(f"v({name})" for name in HITS[:channels])
    lines += [".options method=gear", f".save {saved}", ".control"]
    for sweep in sweeps:
        lines += [f"alter vset dc = {trim.threshold(sweep.code):.9g}", f"alter vcentre dc = {sweep.centre:.9g}",
                  f"alter vslope dc = {sweep.slope:.9g}"]
        inner = f"dc vdv {sweep.start:.9g} {sweep.stop:.9g} {sweep.step:.9g}"
        if len(sweep.fines) == 1:
            lines += [f"alter vfine dc = {sweep.fines[0]}", inner]
        else:
            lines.append(f"{inner} vfine {sweep.fines[0]} {sweep.fines[-1]} {sweep.fines[1] - sweep.fines[0]}")
        lines += [f"wrdata {sweep.name}.dat {saved}", "destroy $curplot"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


class Sweep:
    def __init__(self, name, code, fines, centre, slope, start, stop, step):
        self.name, self.code, self.fines = name, code, list(fines)
        self.centre, self.slope = centre, slope
        self.start, self.stop, self.step = start, stop, step

    def rising(self):
        return self.step > 0

    def offset(self, fine):
        """sig - vth at dv = 0 for one fine code."""
        return self.centre + (fine - trim.MID) * self.slope


def simulate(work, vdd, sweeps, label, channels=1):
    """Run the sweeps; return {(sweep name, fine): (sig - vth, [hit of each channel])}."""
    (work / f"{label}.sp").write_text(deck(vdd, sweeps, channels))
    bench.run_ngspice(work, f"{label}.sp")
    result = {}
    for sweep in sweeps:
        scale, hits = wrdata.read(work / f"{sweep.name}.dat", channels)
        points = int(round(abs(sweep.stop - sweep.start) / abs(sweep.step))) + 1
        if scale.size != points * len(sweep.fines):
            raise wrdata.BenchDataError(f"{sweep.name}.dat: {scale.size} points, expected {points * len(sweep.fines)}")
        try:
            blocks = [trim.split(scale, hit, len(sweep.fines)) for hit in hits]
        except trim.TrimError as error:
            raise wrdata.BenchDataError(f"{sweep.name}.dat: {error}") from None
        for index, fine in enumerate(sweep.fines):
            inner = blocks[0][index][0]
            result[(sweep.name, fine)] = (inner + sweep.offset(fine), [block[index][1] for block in blocks])
    return result


def equalise(work, vdd, channels):
    """Trim every channel on one vth at code 184 and print their spread."""
    half = vdd / 2
    code = trim.SEARCH_CODE

    # COARSE TRIP POINTS OF EVERY CHANNEL
    coarse = Sweep("coarse", code, COARSE_FINES, 0.0, trim.STEP_V, -COARSE_SPAN, COARSE_SPAN, COARSE_STEP)
    try:
        data = simulate(work, vdd, [coarse], "trim_coarse", channels)
    except (bench.SimulationError, wrdata.BenchDataError) as error:
        raise SystemExit(f"trim: {error}")
    centres, slopes = [], []
    for channel in range(channels):
        known = []
        for fine in COARSE_FINES:
            scale, hits = data[("coarse", fine)]
            found = trim.crossing(scale, hits[channel], half, rising=True)
            if found is None:
                raise SystemExit(f"trim: channel {channel} has no trip point within {1e3 * COARSE_SPAN:g} mV at fine {fine}")
            known.append(found)
        centres.append(known[1])
        slopes.append((known[-1] - known[0]) / (COARSE_FINES[-1] - COARSE_FINES[0]))

    # FINE TRIP POINTS IN ONE WINDOW THAT HOLDS EVERY CHANNEL
    centre, slope = float(np.mean(centres)), float(np.mean(slopes))
    reach = max(abs(c - centre) + trim.MID * abs(k - slope) for c, k in zip(centres, slopes))
    resolution = trim.RESOLUTION_V
    # a whole number of steps, so that ngspice's sweep ends on the window's edge
    window = np.ceil((reach + WINDOWS[0]) / resolution) * resolution
    sweeps = [Sweep("rise", code, range(trim.FINE_CODES), centre, slope, -window, window, resolution),
              Sweep("fall", code, range(trim.FINE_CODES), centre, slope, window, -window, -resolution)]
    try:
        data = simulate(work, vdd, sweeps, "trim_fine", channels)
    except (bench.SimulationError, wrdata.BenchDataError) as error:
        raise SystemExit(f"trim: {error}")
    curves = []
    for channel in range(channels):
        trips = {}
        for sweep in sweeps:
            for fine in sweep.fines:
                scale, hits = data[(sweep.name, fine)]
                value = trim.crossing(scale, hits[channel], half, sweep.rising())
                if value is None:
                    raise SystemExit(f"trim: channel {channel} has no {sweep.name} trip point at fine {fine}")
                trips[(fine, sweep.rising())] = value
        try:
            curves.append(trim.trip_curve([trips[(fine, True)] for fine in range(trim.FINE_CODES)],
                                          [trips[(fine, False)] for fine in range(trim.FINE_CODES)]))
        except trim.TrimError as error:
            raise SystemExit(f"trim: channel {channel}: {error}")

    # FIGURES
    try:
        trims, trimmed, largest, ratio = trim.spread(curves)
    except trim.TrimError as error:
        raise SystemExit(f"trim: {error}")
    np.savetxt(work / "trips_four.csv", np.column_stack([np.arange(trim.FINE_CODES)] + [1e3 * c for c in curves]),
               delimiter=",", header="fine," + ",".join(f"trip_{k}_mv" for k in range(channels)), comments="")
    for channel in range(channels):
        print(f"offset_{channel}_mv = {1e3 * curves[channel][trim.MID]:.4f}")
        print(f"trim_code_{channel} = {trims[channel]}")
        print(f"trimmed_{channel}_mv = {1e3 * trimmed[channel]:.4f}")
    print(f"largest_step_mv = {1e3 * largest:.4f}")
    print(f"spread_mv = {1e3 * (max(trimmed) - min(trimmed)):.4f}")
    print(f"equalised_spread_ratio = {ratio:.4f}")


def measure(work, vdd, codes=CODES):
    """Trip point at sig minus vth at every fine code: {code: 16 points}."""
    half = vdd / 2

    # COARSE TRIP POINTS AT FINE 1, 8 AND 15
    coarse = [Sweep(f"coarse_{code}", code, COARSE_FINES, 0.0, trim.STEP_V, -COARSE_SPAN, COARSE_SPAN, COARSE_STEP)
              for code in codes]
    try:
        data = simulate(work, vdd, coarse, "trim_coarse")
    except (bench.SimulationError, wrdata.BenchDataError) as error:
        raise SystemExit(f"trim: {error}")
    lines = {}
    for code in codes:
        known = []
        for fine in COARSE_FINES:
            scale, (hit,) = data[(f"coarse_{code}", fine)]
            found = trim.crossing(scale, hit, half, rising=True)
            if found is None:
                raise SystemExit(f"trim: no trip point within {1e3 * COARSE_SPAN:g} mV at code {code}, fine {fine}")
            known.append(found)
        slope = (known[-1] - known[0]) / (COARSE_FINES[-1] - COARSE_FINES[0])
        lines[code] = (known[1], slope)

    # FINE TRIP POINTS, BOTH DIRECTIONS
    # Each code is one nested sweep a direction. A fine code whose window holds no
    # crossing is run again alone in a wider window; a second miss ends the run.
    found = {}
    resolution = trim.RESOLUTION_V
    sweeps = []
    for code in codes:
        centre, slope = lines[code]
        window = WINDOWS[0]
        sweeps.append(Sweep(f"rise_{code}", code, range(trim.FINE_CODES), centre, slope, -window, window, resolution))
        sweeps.append(Sweep(f"fall_{code}", code, range(trim.FINE_CODES), centre, slope, window, -window, -resolution))
    for attempt in range(len(WINDOWS)):
        try:
            data = simulate(work, vdd, sweeps, f"trim_fine{attempt}")
        except (bench.SimulationError, wrdata.BenchDataError) as error:
            raise SystemExit(f"trim: {error}")
        missed = []
        for sweep in sweeps:
            for fine in sweep.fines:
                scale, (hit,) = data[(sweep.name, fine)]
                value = trim.crossing(scale, hit, half, sweep.rising())
                found[(sweep.code, fine, sweep.rising())] = value
                if value is None:
                    missed.append((sweep, fine))
        if not missed or attempt + 1 == len(WINDOWS):
            break
        window = WINDOWS[attempt + 1]
        sweeps = [Sweep(f"{sweep.name}_{fine}", sweep.code, [fine], sweep.offset(fine), 0.0,
                        -window if sweep.rising() else window, window if sweep.rising() else -window,
                        resolution if sweep.rising() else -resolution) for sweep, fine in missed]
    missing = [key for key, value in found.items() if value is None]
    if missing:
        code, fine, rising = missing[0]
        raise SystemExit(f"trim: no {'rising' if rising else 'falling'} trip point at code {code}, fine {fine}")

    try:
        return {code: trim.trip_curve([found[(code, fine, True)] for fine in range(trim.FINE_CODES)],
                                      [found[(code, fine, False)] for fine in range(trim.FINE_CODES)])
                for code in codes}
    except trim.TrimError as error:
        raise SystemExit(f"trim: {error}")


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    channels = bench.integer_parameter("trim", "CHANNELS", 1, (1, len(HITS)))
    if channels > 1:
        equalise(work, vdd, channels)
        return

    # FIGURES
    curves = measure(work, vdd)
    try:
        result = trim.figures(curves)
    except trim.TrimError as error:
        raise SystemExit(f"trim: {error}")
    np.savetxt(work / "trips.csv", np.column_stack([np.arange(trim.FINE_CODES)] + [1e3 * curves[code] for code in CODES]),
               delimiter=",", header="fine," + ",".join(f"trip_{code}_mv" for code in CODES), comments="")
    for name, value in result.items():
        print(f"{name} = {value}" if name == "trim_code" else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
