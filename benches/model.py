#!/usr/bin/env python3
"""Model bench: Verilog-A parameters from the DAC's transistors, then the model's map."""
import json
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))

from chathresh import bench, wrdata  # noqa: E402
from chathresh import linearity as lin  # noqa: E402
from chathresh import model  # noqa: E402

OSDI = ROOT / "build" / "veriloga" / "chathresh.osdi"
VREF = 1.2
C_BENCH = 2e-12
FIT_BAND = 16
UP_EDGE = 20e-9
DOWN_EDGE = 320e-9
STOP = 620e-9
STEP = 0.2e-9
MAX_STEP = 1e-9
GATES = bench.SWEPT_GATES


def sweep_deck(vdd):
    lines = ["chathresh model: transistor sweep"] + bench.dac_fixture(ROOT, vdd, swept=True)
    lines += bench.CODE_SWEEP
    # The sweep converges where a lone operating point at code 1023 may not.
    lines += [".options rshunt=1e12 gminfactor=3 reltol=1e-5", ".control", bench.SWEEP]
    lines += ["wrdata sweep.dat v(vth) v(code) " + " ".join(f"v({name})" for name in GATES)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def step_deck(vdd):
    """Full-scale step up and down on the switch gates, 1 ns edges."""
    lines = ["chathresh model: transistor step"]
    fixture = bench.dac_fixture(ROOT, vdd)
    lines += [line for line in fixture if not line.startswith(("vps_", "vpd_"))]
    low, high = bench.gate_voltages(0, vdd), bench.gate_voltages(1023, vdd)
    for name in low:
        a, b = low[name], high[name]
        lines.append(f"v{name} {name} 0 pwl(0 {a} {UP_EDGE:g} {a} {UP_EDGE + 1e-9:g} {b} "
                     f"{DOWN_EDGE:g} {b} {DOWN_EDGE + 1e-9:g} {a})")
    lines += [".options method=gear reltol=1e-4 rshunt=1e12 gminfactor=3", ".control",
              f"tran {STEP:g} {STOP:g} 0 {MAX_STEP:g}", "wrdata step.dat v(vth)", ".endc", ".end", ""]
    return "\n".join(lines)


def model_deck(vddl, card, analysis):
    lines = ["chathresh model: Verilog-A", card.rstrip(), f"vddd vddd 0 {vddl}", f"vrefsrc vrefin 0 {VREF}",
             "rref vrefin vref 1k", f"cvth vth 0 {C_BENCH:g}"]
    lines.append("nmodel vddd 0 vref vth " + " ".join(f"t{i}" for i in range(62, -1, -1)) + " "
                 + " ".join(f"b{n}" for n in range(3, -1, -1)) + " chathresh_dac")
    # A 1 LSB step is within the default relative tolerance at full scale, and
    # the model's linear equations then stop one iteration early.
    lines.append(".options reltol=1e-6 vntol=1e-9")
    if analysis == "sweep":
        lines += bench.CODE_SWEEP + bench.swept_gates(None, high=vddl)
        lines += [".control", bench.SWEEP, "wrdata model_sweep.dat v(vth)", ".endc", ".end", ""]
    else:
        # every t and b input rises together, then falls together
        pulse = f"pwl(0 0 {UP_EDGE:g} 0 {UP_EDGE + 1e-9:g} {vddl} {DOWN_EDGE:g} {vddl} {DOWN_EDGE + 1e-9:g} 0)"
        nets = [f"t{i}" for i in range(63)] + [f"b{n}" for n in range(4)]
        lines += [f"v{net} {net} 0 {pulse}" for net in nets]
        lines += [".control", f"tran {STEP:g} {STOP:g} 0 {MAX_STEP:g}", "wrdata model_step.dat v(vth)",
                  ".endc", ".end", ""]
    return "\n".join(lines)


def fail(message):
    raise SystemExit(f"model: {message}")


def steps(time, vth, initial, final, band):
    """t50 and settling time into +- band of the up and down steps."""
    results = {}
    for label, start, stop, before, after in (("up", UP_EDGE, DOWN_EDGE, initial, final),
                                               ("down", DOWN_EDGE, STOP, final, initial)):
        inside = time <= stop
        results[label] = model.step_points(time[inside], vth[inside], start, before, after, band)
    return results


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    if not OSDI.is_file():
        fail(f"{OSDI} is missing; make builds it")
    lsb = model.nominal_lsb(VREF)

    # TRANSISTORS
    (work / "sweep.sp").write_text(sweep_deck(vdd))
    (work / "step.sp").write_text(step_deck(vdd))
    try:
        bench.run_ngspice(work, "sweep.sp")
        codes, columns = wrdata.read(work / "sweep.dat", 2 + len(GATES))
        bench.run_ngspice(work, "step.sp")
        time, (vth_step,) = wrdata.read(work / "step.dat", 1)
    except (bench.SimulationError, wrdata.BenchDataError) as error:
        fail(error)
    transistors = columns[0]
    try:
        bench.check_sweep(columns[1], dict(zip(GATES, columns[2:])), vdd)
        params = model.parameters(transistors[lin.operating_codes()], lsb)
        timing = steps(time, vth_step, transistors[0], transistors[-1], FIT_BAND * lsb)
        settled = steps(time, vth_step, transistors[0], transistors[-1], 0.5 * lsb)
    except (bench.SweepError, model.ModelError, lin.LinearityError) as error:
        fail(error)
    # The slower step sets the model. The fit takes the main response down to
    # FIT_BAND, because a small slow tail after it is not modelled. Its time
    # constant is R_L against the bench's 2 pF and the DAC's own c_out.
    slow = max(timing, key=lambda label: timing[label][1])
    t50, t_band = timing[slow]
    transistor_settle = max(entry[1] for entry in settled.values())
    try:
        delay, tau = model.fit_settling(t50, t_band, FIT_BAND * lsb / abs(transistors[-1] - transistors[0]))
    except model.ModelError as error:
        fail(error)
    c_out = tau / model.R_L - C_BENCH
    if c_out < 0:
        fail(f"time constant {1e9 * tau:.2f} ns is under R_L times the bench's {1e12 * C_BENCH:g} pF")

    # MODEL
    card = model.model_card("chathresh_dac", params, delay, c_out)
    (work / "chathresh_dac.model").write_text(card)
    (work / "parameters.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER"), "lsb_v": lsb, "delay_s": delay, "tau_s": tau, "c_out_f": c_out,
         "fitted_to": slow, "t50_s": t50, "t_band_s": t_band, "band_lsb": FIT_BAND, "errors_lsb": params}, indent=1))
    (work / "model_sweep.sp").write_text(model_deck(vddl, card, "sweep"))
    (work / "model_step.sp").write_text(model_deck(vddl, card, "step"))
    try:
        bench.run_ngspice(work, "model_sweep.sp", extra_osdi=[OSDI])
        model_codes, (modelled,) = wrdata.read(work / "model_sweep.dat", 1)
        bench.run_ngspice(work, "model_step.sp", extra_osdi=[OSDI])
        model_time, (model_step,) = wrdata.read(work / "model_step.dat", 1)
    except (bench.SimulationError, wrdata.BenchDataError) as error:
        fail(error)

    try:
        bench.check_sweep(model_codes, {}, vdd)
        # the Verilog-A must compute the equations that its parameters came from
        equations = np.array([model.threshold(code, params, lsb) for code in range(lin.CODES)])
        drift = np.max(np.abs(modelled - equations)) / lsb
        if drift > 1e-3:
            fail(f"Verilog-A map departs from its equations by {drift:.4f} LSB")
        agree = model.agreement(modelled, transistors, model.check_codes(), lsb)
        model_timing = steps(model_time, model_step, modelled[0], modelled[-1], 0.5 * lsb)
        inl, dnl = lin.inl(modelled), lin.dnl(modelled)
    except (bench.SweepError, model.ModelError, lin.LinearityError) as error:
        fail(error)

    np.savetxt(work / "map.csv",
               np.column_stack([np.arange(lin.CODES), transistors, modelled, inl, np.append(0.0, dnl)]),
               delimiter=",", header="code,transistor_v,model_v,model_inl_lsb,model_dnl_lsb", comments="")
    gain = 100 * ((modelled[-1] - modelled[0]) / ((lin.CODES - 1) * lsb) - 1)
    model_settle = max(entry[1] for entry in model_timing.values())
    print(f"inl_lsb = {lin.worst(inl):.4f}")
    print(f"dnl_lsb = {lin.worst(dnl):.4f}")
    print(f"gain_error_pct = {gain:.4f}")
    print(f"agree_lsb = {agree:.5f}")
    print(f"delay_ns = {1e9 * delay:.2f}")
    print(f"tau_ns = {1e9 * tau:.2f}")
    print(f"c_out_pf = {1e12 * c_out:.3f}")
    print(f"transistor_settle_ns = {1e9 * transistor_settle:.2f}")
    print(f"settle_ns = {1e9 * model_settle:.2f}")


if __name__ == "__main__":
    main()
