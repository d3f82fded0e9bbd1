#!/usr/bin/env python3
"""Linearity of one DAC variant from build/summing/netlists, composed from 72 operating points."""
import argparse
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))

from chathresh import bench  # noqa: E402
from chathresh import linearity as lin  # noqa: E402

NETLISTS = ROOT / "build" / "summing" / "netlists"


# The variants step through the composition's 72 operating points with op. A DC
# sweep of every code, as the product bench runs, falls back to gmin stepping at
# every point of the plain variant.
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


def parse(log):
    points = {"load": {}, "source": {}, "again": {}}
    lines = log.splitlines()
    for k, line in enumerate(lines):
        if not line.startswith("POINT"):
            continue
        match = POINT.match(line)
        if not match:
            raise SystemExit(f"summing_linearity: unreadable line: {line!r}")
        values = []
        for probe, text in zip(PROBES, lines[k + 1:k + 1 + len(PROBES)]):
            value = VALUE.match(text)
            if not value or value.group(1) != probe:
                raise SystemExit(f"summing_linearity: expected {probe} after {line!r}, got {text!r}")
            values.append(float(value.group(2)))
        if len(values) != len(PROBES):
            raise SystemExit(f"summing_linearity: log ends inside {line!r}")
        points[match.group(1)][int(match.group(2))] = values
    return points


def fixture(variant, vdd, rl_scale):
    """The product fixture with the variant's dac.spice and R_L scale."""
    dac = NETLISTS / variant / "dac.spice"
    if not dac.exists():
        raise SystemExit(f"summing_linearity: {dac} missing; run scripts/summing_variants.py")
    lines = bench.dac_fixture(ROOT, vdd)
    include = f".include {ROOT / 'spice' / 'dac.spice'}"
    if lines.count(include) != 1 or sum(line.startswith("xdac ") for line in lines) != 1:
        raise SystemExit("summing_linearity: the DAC fixture no longer has one dac include and one xdac")
    lines[lines.index(include)] = f".include {dac}"
    return [f"{line} rl_scale={rl_scale:g}" if line.startswith("xdac ") else line for line in lines]


def deck(variant, vdd, rl_scale, with_source):
    lines = ["chathresh linearity variant", f".param rhold={HOLD_OFF}"]
    lines += fixture(variant, vdd, rl_scale)
    lines += ["vhold hold 0 0.1", "rhold vth hold {rhold}"]
    lines += [".options rshunt=1e12 gminfactor=3", ".control"]
    codes = lin.operating_codes()
    lines += ["op"] + sweep("load", codes, vdd)
    if with_source:
        lines += [f"alterparam rhold={HOLD_ON}", "reset"] + sweep("source", codes, vdd)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("variant")
    parser.add_argument("--load-only", action="store_true", help="leave out the 0.1 V source case")
    args = parser.parse_args()

    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    rl_scale = float(os.environ.get("SIGNOFF_RL_SCALE", "1"))
    (work / "linearity.sp").write_text(deck(args.variant, vdd, rl_scale, not args.load_only))
    try:
        points = parse(bench.run_ngspice(work, "linearity.sp"))
    except bench.SimulationError as error:
        raise SystemExit(f"summing_linearity: {error}")

    codes = lin.operating_codes()
    labels = ("load",) if args.load_only else ("load", "source")
    for label in labels:
        missing = [c for c in codes if c not in points[label]]
        if missing:
            raise SystemExit(f"summing_linearity: {label} case lacks codes {missing}")

    load_map = lin.compose(*lin.split_points(np.array([points["load"][c][0] for c in codes])))
    inl_load = lin.inl(load_map)
    s_values = [points["load"][c][2] for c in codes]
    print(f"rl_scale = {rl_scale:g}")
    print(f"zero_scale_mv = {1e3 * load_map[0]:.4f}")
    print(f"full_scale_v = {load_map[-1]:.6f}")
    print(f"s_span_mv = {1e3 * (max(s_values) - min(s_values)):.4f}")
    print(f"s_top_v = {points['load'][lin.TOP_BASE + 8][2]:.6f}")
    print(f"inl_lsb = {lin.worst(inl_load):.4f}")
    print(f"dnl_lsb = {lin.worst(lin.dnl(load_map)):.4f}")
    if not args.load_only:
        source_map = lin.compose(*lin.split_points(np.array([points["source"][c][1] for c in codes])))
        print(f"inl_source_delta_lsb = {lin.worst(lin.inl(source_map) - inl_load):.4f}")


if __name__ == "__main__":
    main()
