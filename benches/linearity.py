#!/usr/bin/env python3
"""Linearity bench: 72 operating points on R_L, then with vth held at 0.1 V."""
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))

from chathresh import bench  # noqa: E402
from chathresh import linearity as lin  # noqa: E402

RECHECK = (0, 496, 1016)
HOLD_OFF = "1e12"
HOLD_ON = "1e-3"
POINT = re.compile(r"^POINT (load|source|again) (\d+)\s*$")
PROBES = ("v(vth)", "i(vhold)", "v(xdac.s)", "v(xdac.d)")
VALUE = re.compile(r"^(\S+) = (\S+)\s*$")


def sweep(label, codes, vdd):
    lines, previous = [], None
    for code in codes:
        levels = bench.gate_voltages(code, vdd)
        for name, value in levels.items():
            if previous is None or previous[name] != value:
                lines.append(f"alter v{name} dc={value}")
        previous = levels
        # print gives numdgt digits, where echo gives six
        lines += ["op", f'echo "POINT {label} {code}"', "print " + " ".join(PROBES)]
    return lines


def deck(vdd):
    lines = ["chathresh linearity", f".param rhold={HOLD_OFF}"] + bench.dac_fixture(ROOT, vdd)
    lines += ["vhold hold 0 0.1", "rhold vth hold {rhold}"]
    # The self-heating network of rppd leaves inner nodes nearly floating, and
    # one operating point in the 0.1 V case failed without this shunt.
    lines += [".options rshunt=1e12 gminfactor=3", ".control"]
    codes = lin.operating_codes()
    lines += ["op"] + sweep("load", codes, vdd)
    lines += [f"alterparam rhold={HOLD_ON}", "reset"] + sweep("source", codes, vdd)
    lines += [f"alterparam rhold={HOLD_OFF}", "reset"] + sweep("again", RECHECK, vdd)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(log):
    points = {"load": {}, "source": {}, "again": {}}
    lines = log.splitlines()
    for k, line in enumerate(lines):
        if not line.startswith("POINT"):
            continue
        match = POINT.match(line)
        if not match:
            raise SystemExit(f"linearity: unreadable line: {line!r}")
        values = []
        for probe, text in zip(PROBES, lines[k + 1:k + 1 + len(PROBES)]):
            value = VALUE.match(text)
            if not value or value.group(1) != probe:
                raise SystemExit(f"linearity: expected {probe} after {line!r}, got {text!r}")
            values.append(float(value.group(2)))
        if len(values) != len(PROBES):
            raise SystemExit(f"linearity: log ends inside {line!r}")
        points[match.group(1)][int(match.group(2))] = values
    return points


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    (work / "linearity.sp").write_text(deck(vdd))
    try:
        points = parse(bench.run_ngspice(work, "linearity.sp"))
    except bench.SimulationError as error:
        raise SystemExit(f"linearity: {error}")

    codes = lin.operating_codes()
    for label, wanted in (("load", codes), ("source", codes), ("again", RECHECK)):
        missing = [c for c in wanted if c not in points[label]]
        if missing:
            raise SystemExit(f"linearity: {label} case lacks codes {missing}")

    # the draws must survive alterparam and reset, or the two maps come from different samples
    for code in RECHECK:
        first, again = points["load"][code][0], points["again"][code][0]
        if abs(first - again) > 1e-9:
            raise SystemExit(f"linearity: code {code} moved from {first} to {again} V across alterparam")

    load = np.array([points["load"][c][0] for c in codes])
    # the DAC current beyond R_L's 25 uA flows into the 0.1 V source
    source = np.array([points["source"][c][1] for c in codes])
    load_map = lin.compose(*lin.split_points(load))
    source_map = lin.compose(*lin.split_points(source))
    inl_load = lin.inl(load_map)
    inl_source = lin.inl(source_map)
    dnl_load = lin.dnl(load_map)
    np.savetxt(work / "map.csv", np.column_stack([np.arange(1024), load_map, source_map, inl_load, inl_source]),
               delimiter=",", header="code,vth_v,hold_a,inl_lsb,inl_source_lsb", comments="")

    s_values = [points["load"][c][2] for c in codes]
    print(f"zero_scale_mv = {1e3 * load_map[0]:.4f}")
    print(f"full_scale_v = {load_map[-1]:.6f}")
    print(f"s_span_mv = {1e3 * (max(s_values) - min(s_values)):.4f}")
    print(f"inl_lsb = {lin.worst(inl_load):.4f}")
    print(f"dnl_lsb = {lin.worst(dnl_load):.4f}")
    print(f"inl_source_delta_lsb = {lin.worst(inl_source - inl_load):.4f}")


if __name__ == "__main__":
    main()
