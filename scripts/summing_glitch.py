#!/usr/bin/env python3
"""Glitch on vth of one DAC variant while the switch gates change code, from PWL gate sources."""
import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))

from chathresh import bench, glitch, settling, wrdata  # noqa: E402

sys.path.insert(0, str(ROOT / "scripts"))
from summing_linearity import fixture  # noqa: E402

LSB = 1.6 / 1024
EDGE = 1e-9          # switch-driver output edge
START_CODE = 511
STEPS = ((50e-9, 512, "carry_up"), (350e-9, 513, "small_up"), (650e-9, 512, "small_down"),
         (950e-9, 511, "carry_down"))
STOP = 1250e-9
SETTLED = 10e-9      # mean of the last 10 ns before each edge
STEP = 0.05e-9
MAX_STEP = 0.5e-9


def gate_sources(vdd):
    schedule = [(0.0, START_CODE)] + [(time, code) for time, code, _ in STEPS]
    levels = [(time, bench.gate_voltages(code, vdd)) for time, code in schedule]
    lines = {}
    for name in levels[0][1]:
        values = [(time, gates[name]) for time, gates in levels]
        if all(value == values[0][1] for _, value in values):
            lines[name] = f"v{name} {name} 0 {values[0][1]:g}"
            continue
        points = [f"0 {values[0][1]:g}"]
        for (_, old), (time, new) in zip(values, values[1:]):
            points += [f"{time:.12g} {old:g}", f"{time + EDGE:.12g} {new:g}"]
        lines[name] = f"v{name} {name} 0 pwl({' '.join(points)})"
    return lines


def deck(variant, vdd):
    sources = gate_sources(vdd)
    lines = ["chathresh glitch variant"]
    for line in fixture(variant, vdd, 1.0):
        name = line.split()[0][1:] if line.startswith("v") else None
        lines.append(sources.pop(name) if name in sources else line)
    if sources:
        raise SystemExit(f"summing_glitch: fixture lacks gate sources {sorted(sources)}")
    lines += [
        ".options method=gear reltol=1e-4 rshunt=1e12 gminfactor=3",
        ".control",
        "save v(vth) v(xdac.s) v(xdac.d)",
        f"tran {STEP:g} {STOP:g} 0 {MAX_STEP:g}",
        "wrdata glitch.dat v(vth) v(xdac.s) v(xdac.d)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("variant")
    args = parser.parse_args()

    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    (work / "glitch.sp").write_text(deck(args.variant, vdd))
    try:
        bench.run_ngspice(work, "glitch.sp")
        time, (vth, s, d) = wrdata.read(work / "glitch.dat", 3)
    except (bench.SimulationError, wrdata.BenchDataError) as error:
        raise SystemExit(f"summing_glitch: {error}")

    edges = [start for start, _, _ in STEPS] + [STOP]
    codes = [START_CODE] + [code for _, code, _ in STEPS]
    try:
        # a wrong gate pattern still steps by one LSB, so each settled level is checked against its code
        for code, edge in zip(codes, edges):
            settled = glitch.level(time, vth, edge - SETTLED, edge)
            if abs(settled - (code + 8) * LSB) > 5 * LSB:
                raise SystemExit(f"summing_glitch: vth settles at {settled:.4f} V, not at code {code}")
        for (start, code, label), stop in zip(STEPS, edges[1:]):
            before = glitch.level(time, vth, start - SETTLED, start)
            after = glitch.level(time, vth, stop - SETTLED, stop)
            peak, area = glitch.glitch(time, vth, start, stop - SETTLED, before, after)
            rest_s = glitch.level(time, s, start - SETTLED, start)
            rest_d = glitch.level(time, d, start - SETTLED, start)
            print(f"{label}_from = {codes[edges.index(start)]}")
            print(f"{label}_to = {code}")
            print(f"{label}_step_lsb = {(after - before) / LSB:.4f}")
            print(f"{label}_peak_mv = {1e3 * peak:.4f}")
            print(f"{label}_area_lsb_ns = {1e9 * area / LSB:.4f}")
            print(f"{label}_s_excursion_mv = {1e3 * settling.excursion(time, s, start, stop, rest_s):.4f}")
            print(f"{label}_d_excursion_mv = {1e3 * settling.excursion(time, d, start, stop, rest_d):.4f}")
    except (glitch.GlitchError, settling.SettlingError) as error:
        raise SystemExit(f"summing_glitch: {error}")


if __name__ == "__main__":
    main()
