#!/usr/bin/env python3
"""Model bench: Verilog-A parameters from the DAC's transistors, then the model's map."""
import importlib.util
import json
import os

# one thread for numpy and scipy, as for ngspice
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))

from chathresh import bench, wrdata  # noqa: E402
from chathresh import linearity as lin  # noqa: E402
from chathresh import model  # noqa: E402
from chathresh import trim  # noqa: E402

OSDI = ROOT / "build" / "veriloga" / "chathresh.osdi"
VREF = 1.2
C_BENCH = 2e-12
FIT_BAND = 16
TAIL_SPAN = 1.25
UP_EDGE = 20e-9
DOWN_EDGE = 320e-9
STOP = 620e-9
STEP = 0.2e-9
MAX_STEP = 1e-9
LOGIC_EDGE = 100e-12  # edge of the decoder's output bridges
LOGIC_NETS = [f"t{i}" for i in range(63)] + [f"b{n}" for n in range(4)]
GATES = bench.SWEPT_GATES
FINE_CODE = trim.SEARCH_CODE  # where the fine steps are measured and compared


def sweep_deck(vdd):
    lines = ["chathresh model: transistor sweep"] + bench.dac_fixture(ROOT, vdd, swept=True)
    lines += bench.CODE_SWEEP
    # The sweep converges where a lone operating point at code 1023 may not.
    lines += [".options rshunt=1e12 gminfactor=3 reltol=1e-5", ".control", bench.SWEEP]
    lines += ["wrdata sweep.dat v(vth) v(code) " + " ".join(f"v({name})" for name in GATES)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def core_ports():
    """Port order of chathresh_core as its netlist declares it."""
    text = (ROOT / "spice" / "chathresh_core.spice").read_text()
    match = re.search(r"^\.subckt\s+chathresh_core\s+(.*?)(?=^[^+])", text, re.M | re.S)
    if not match:
        fail("no .subckt chathresh_core in spice/chathresh_core.spice")
    words = match.group(1).replace("\n+", " ").split()
    return [word for word in words if "=" not in word and word != "params:"]


def core_instance():
    nets = {"vdda": "vdda", "vddd": "vddd", "vss": "0", "vref": "vref", "sig": "sig", "vth": "vth", "hit": "hit",
            "pd": "0"}
    nets.update({f"t[{i}]": f"t{i}" for i in range(63)})
    nets.update({f"b[{n}]": f"b{n}" for n in range(4)})
    nets.update({f"f[{n}]": f"f{n}" for n in range(4)})
    nets.update({name: name for name in ("icmp1", "icmp2", "icmp3", "off")})
    ports = core_ports()
    unknown = [port for port in ports if port not in nets]
    if unknown or not set(nets) - {"pd"} <= set(ports):
        fail(f"chathresh_core ports not understood: {' '.join(unknown) or 'some missing'}")
    return "xcore " + " ".join(nets[port] for port in ports) + " chathresh_core et=1"


def logic_steps(vddl):
    """PWL of the decoder's register outputs: every t and b rises at UP_EDGE and falls at DOWN_EDGE."""
    return (f"pwl(0 0 {UP_EDGE:g} 0 {UP_EDGE + LOGIC_EDGE:g} {vddl} "
            f"{DOWN_EDGE:g} {vddl} {DOWN_EDGE + LOGIC_EDGE:g} 0)")


def step_deck(vdd, vddl):
    """Full-scale step up and down through the level shifters and switch drivers of chathresh_core."""
    stdcells = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    lines = ["chathresh model: transistor step"] + bench.signoff_includes() + [f".include {stdcells}"]
    lines += [f".include {ROOT / 'spice' / name}" for name in ("dac.spice", "chathresh_core.spice")]
    lines += [f"vdda vdda 0 {vdd}", f"vddd vddd 0 {vddl}", "vrefsrc vrefin 0 1.2", "rref vrefin vref 1k",
              core_instance(), "vsig sig_src 0 0", "rsig sig_src sig 50", "cvth vth 0 2p", "chit hit 0 20f"]
    # fine 8 on the comparator's trim, held as the register holds it
    lines += [f"vf{n} f{n} 0 {vddl if n == 3 else 0}" for n in range(4)]
    # The register bits reach the shifters through the kit buffers, as in the decoder's co-simulation.
    for net in LOGIC_NETS:
        lines.append(f"vr_{net} r_{net} 0 {logic_steps(vddl)}")
        lines.append(f"xbuf_{net} {net} r_{net} vddd 0 sg13g2_buf_1")
    lines += [".options method=gear reltol=1e-4 rshunt=1e12 gminfactor=3", ".control",
              f"tran {STEP:g} {STOP:g} 0 {MAX_STEP:g}", "wrdata step.dat v(vth)", ".endc", ".end", ""]
    return "\n".join(lines)


def model_deck(vddl, card, analysis):
    lines = ["chathresh model: Verilog-A", card.rstrip(), f"vddd vddd 0 {vddl}", f"vrefsrc vrefin 0 {VREF}",
             "rref vrefin vref 1k", f"cvth vth 0 {C_BENCH:g}"]
    lines.append("nmodel vddd 0 vref vth " + " ".join(f"t{i}" for i in range(62, -1, -1)) + " "
                 + " ".join(f"b{n}" for n in range(3, -1, -1)) + " f3 f2 f1 f0 trip chathresh_dac")
    # fine code 8, which leaves the trip point on vth
    lines += [f"vf3 f3 0 {vddl}", "vf2 f2 0 0", "vf1 f1 0 0", "vf0 f0 0 0"]
    # A 1 LSB step is within the default relative tolerance at full scale, and
    # the model's linear equations then stop one iteration early.
    lines.append(".options reltol=1e-6 vntol=1e-9")
    if analysis == "sweep":
        lines += bench.CODE_SWEEP + bench.swept_gates(None, high=vddl)
        lines += [".control", bench.SWEEP, "wrdata model_sweep.dat v(vth)", ".endc", ".end", ""]
    else:
        lines += [f"v{net} {net} 0 {logic_steps(vddl)}" for net in LOGIC_NETS]
        lines += [".control", f"tran {STEP:g} {STOP:g} 0 {MAX_STEP:g}", "wrdata model_step.dat v(vth)",
                  ".endc", ".end", ""]
    return "\n".join(lines)


def fine_deck(vddl, card, code):
    """The model at one code with the fine code swept from 0 to 15 on net fine."""
    t, b = bench.code_bits(code)
    lines = ["chathresh model: fine code", card.rstrip(), f"vddd vddd 0 {vddl}", f"vrefsrc vrefin 0 {VREF}",
             "rref vrefin vref 1k", f"cvth vth 0 {C_BENCH:g}"]
    lines.append("nmodel vddd 0 vref vth " + " ".join(f"t{i}" for i in range(62, -1, -1)) + " "
                 + " ".join(f"b{n}" for n in range(3, -1, -1)) + " f3 f2 f1 f0 trip chathresh_dac")
    lines += [f"vt{i} t{i} 0 {vddl * t[i]}" for i in range(63)] + [f"vb{n} b{n} 0 {vddl * b[n]}" for n in range(4)]
    lines.append("vfine fine 0 0")
    for k in range(4):
        # the small offsets keep floor() off its steps at integer codes
        lines.append(f"bf{k} f{k} 0 v = {vddl}*(floor(v(fine)/{2 ** k} + 1e-3) - 2*floor(v(fine)/{2 ** (k + 1)} + 1e-3))")
    lines += [".options reltol=1e-6 vntol=1e-9", ".control", "dc vfine 0 15 1", "wrdata model_fine.dat v(trip) v(vth)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def trim_bench():
    """benches/trim.py, whose measure() gives the comparator's trip points at every fine code."""
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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


def tail_record(time, vth, label, transistors, lsb, settle):
    """Time from the edge and error in LSB, positive beyond the final value, of one step.

    The record ends TAIL_SPAN times the settling time after the edge, because the
    last few tenths of an LSB decay more slowly and would pull the fit off the
    0.5 LSB crossing.
    """
    start, final, sign = (UP_EDGE, transistors[-1], 1.0) if label == "up" else (DOWN_EDGE, transistors[0], -1.0)
    inside = (time >= start) & (time <= start + TAIL_SPAN * settle)
    return time[inside] - start, sign * (vth[inside] - final) / lsb


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    if not OSDI.is_file():
        fail(f"{OSDI} is missing; make builds it")
    lsb = model.nominal_lsb(VREF)

    # TRANSISTORS
    (work / "sweep.sp").write_text(sweep_deck(vdd))
    (work / "step.sp").write_text(step_deck(vdd, vddl))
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
    # The slower step sets the main part of the model: its delay and time
    # constant come from half the step and the entry into FIT_BAND, and the
    # time constant is R_L against the bench's 2 pF and the DAC's own c_out.
    slow = max(timing, key=lambda label: timing[label][1])
    t50, t_band = timing[slow]
    step_lsb = abs(transistors[-1] - transistors[0]) / lsb
    try:
        delay, tau = model.fit_settling(t50, t_band, FIT_BAND / step_lsb)
        tails = {label: model.fit_tail(*tail_record(time, vth_step, label, transistors, lsb, settled[label][1]),
                                      step_lsb, delay, tau)
                 for label in ("up", "down")}
    except model.ModelError as error:
        fail(error)
    c_out = tau / model.R_L - C_BENCH
    if c_out < 0:
        fail(f"time constant {1e9 * tau:.2f} ns is under R_L times the bench's {1e12 * C_BENCH:g} pF")

    # FINE STEPS OF THE COMPARATOR AT SIG
    shifts = trim_bench().measure(work, vdd, codes=(FINE_CODE,))[FINE_CODE]
    shifts = shifts - shifts[trim.MID]
    fine_steps = {f"s{k}": step / lsb for k, step in enumerate(np.diff(shifts), start=1)}
    (work / "fine_steps.json").write_text(json.dumps({"code": FINE_CODE, "steps_lsb": fine_steps}, indent=1))

    # MODEL
    card = model.model_card("chathresh_dac", {**params, **fine_steps}, delay, c_out, tails)
    (work / "chathresh_dac.model").write_text(card)
    (work / "parameters.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER"), "lsb_v": lsb, "delay_s": delay, "tau_s": tau, "c_out_f": c_out,
         "fitted_to": slow, "t50_s": t50, "t_band_s": t_band, "band_lsb": FIT_BAND,
         "tails": {label: dict(zip(("share", "period_s", "q"), values)) for label, values in tails.items()},
         "errors_lsb": params}, indent=1))
    (work / "model_sweep.sp").write_text(model_deck(vddl, card, "sweep"))
    (work / "model_step.sp").write_text(model_deck(vddl, card, "step"))
    (work / "model_fine.sp").write_text(fine_deck(vddl, card, FINE_CODE))
    try:
        bench.run_ngspice(work, "model_fine.sp", extra_osdi=[OSDI])
        fines, (model_trip, model_vth) = wrdata.read(work / "model_fine.dat", 2)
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
        settle_error = model.settle_error_pct({label: entry[1] for label, entry in model_timing.items()},
                                              {label: entry[1] for label, entry in settled.items()})
        inl, dnl = lin.inl(modelled), lin.dnl(modelled)
    except (bench.SweepError, model.ModelError, lin.LinearityError) as error:
        fail(error)

    np.savetxt(work / "map.csv",
               np.column_stack([np.arange(lin.CODES), transistors, modelled, inl, np.append(0.0, dnl)]),
               delimiter=",", header="code,transistor_v,model_v,model_inl_lsb,model_dnl_lsb", comments="")
    gain = 100 * ((modelled[-1] - modelled[0]) / ((lin.CODES - 1) * lsb) - 1)
    print(f"inl_lsb = {lin.worst(inl):.4f}")
    print(f"dnl_lsb = {lin.worst(dnl):.4f}")
    print(f"gain_error_pct = {gain:.4f}")
    print(f"agree_lsb = {agree:.5f}")
    print(f"delay_ns = {1e9 * delay:.2f}")
    print(f"tau_ns = {1e9 * tau:.2f}")
    print(f"c_out_pf = {1e12 * c_out:.3f}")
    for label in ("up", "down"):
        share, period, q = tails[label]
        print(f"tail_{label}_lsb = {share * step_lsb:.3f}")
        print(f"tail_period_{label}_ns = {1e9 * period:.2f}")
        print(f"tail_q_{label} = {q:.3f}")
    for label in ("up", "down"):
        print(f"transistor_settle_{label}_ns = {1e9 * settled[label][1]:.2f}")
        print(f"settle_{label}_ns = {1e9 * model_timing[label][1]:.2f}")
    print(f"transistor_settle_ns = {1e9 * max(entry[1] for entry in settled.values()):.2f}")
    print(f"settle_ns = {1e9 * max(entry[1] for entry in model_timing.values()):.2f}")
    print(f"settle_error_pct = {settle_error:.2f}")
    try:
        fine_error = model.fine_agreement(fines, model_trip - model_vth, shifts)
    except model.ModelError as error:
        fail(error)
    print(f"fine_agree_mv = {1e3 * fine_error:.6f}")


if __name__ == "__main__":
    main()
