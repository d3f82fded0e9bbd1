#!/usr/bin/env python3
"""Linearity bench: all 1024 codes on R_L, then with vth held at 0.1 V."""
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))

from chathresh import bench, wrdata  # noqa: E402
from chathresh import linearity as lin  # noqa: E402

HOLD_OFF = "1e12"
HOLD_ON = "1e-3"
GATES = bench.SWEPT_GATES
PROBES = ["v(vth)", "i(vhold)", "v(xdac.s)", "v(code)"]


def deck(vdd):
    lines = ["chathresh linearity", f".param rhold={HOLD_OFF}"] + bench.dac_fixture(ROOT, vdd, swept=True)
    lines += bench.CODE_SWEEP + ["vhold hold 0 0.1", "rhold vth hold {rhold}"]
    # The self-heating network of rppd leaves inner nodes nearly floating, and
    # one operating point in the 0.1 V case failed without this shunt.
    lines += [".options rshunt=1e12 gminfactor=3 reltol=1e-5", ".control"]
    # The third sweep repeats the first, to show that every draw survived.
    sweep = bench.SWEEP
    lines += [sweep, "wrdata load.dat " + " ".join(PROBES + [f"v({name})" for name in GATES])]
    lines += [f"alterparam rhold={HOLD_ON}", "reset", sweep, "wrdata source.dat " + " ".join(PROBES)]
    lines += [f"alterparam rhold={HOLD_OFF}", "reset", sweep, "wrdata again.dat v(vth)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    (work / "linearity.sp").write_text(deck(vdd))
    try:
        bench.run_ngspice(work, "linearity.sp")
        _, load_columns = wrdata.read(work / "load.dat", len(PROBES) + len(GATES))
        _, source_columns = wrdata.read(work / "source.dat", len(PROBES))
        _, (again,) = wrdata.read(work / "again.dat", 1)
    except (bench.SimulationError, wrdata.BenchDataError) as error:
        raise SystemExit(f"linearity: {error}")

    try:
        bench.check_sweep(load_columns[3], dict(zip(GATES, load_columns[len(PROBES):])), vdd)
        bench.check_sweep(source_columns[3], {}, vdd)
    except bench.SweepError as error:
        raise SystemExit(f"linearity: {error}")
    load_map = load_columns[0]
    # the draws must survive alterparam and reset, or the two maps come from different samples
    moved = np.max(np.abs(again - load_map)) if again.shape == load_map.shape else np.inf
    if moved > 1e-9:
        raise SystemExit(f"linearity: the map moved by up to {moved} V across alterparam")

    # the DAC current beyond R_L's 25 uA flows into the 0.1 V source
    source_map = source_columns[1]
    try:
        inl_load = lin.inl(load_map)
        inl_source = lin.inl(source_map)
        dnl_load = lin.dnl(load_map)
    except lin.LinearityError as error:
        raise SystemExit(f"linearity: {error}")
    np.savetxt(work / "map.csv", np.column_stack([np.arange(1024), load_map, source_map, inl_load, inl_source]),
               delimiter=",", header="code,vth_v,hold_a,inl_lsb,inl_source_lsb", comments="")

    s_values = load_columns[2]
    print(f"zero_scale_mv = {1e3 * load_map[0]:.4f}")
    print(f"full_scale_v = {load_map[-1]:.6f}")
    print(f"s_span_mv = {1e3 * (max(s_values) - min(s_values)):.4f}")
    print(f"inl_lsb = {lin.worst(inl_load):.4f}")
    print(f"dnl_lsb = {lin.worst(dnl_load):.4f}")
    print(f"inl_source_delta_lsb = {lin.worst(inl_source - inl_load):.4f}")


if __name__ == "__main__":
    main()
