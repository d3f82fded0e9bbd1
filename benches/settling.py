#!/usr/bin/env python3
"""Settling bench: code steps through the decoder, full scale unless told, finals from operating points."""
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))

from chathresh import bench, channels, oplog, settling, wrdata  # noqa: E402

LSB = 1.6 / 1024
PERIOD = 100e-9
UP_EDGE = 150e-9     # clock edge that registers the high code
DOWN_EDGE = 550e-9   # clock edge that registers the low code
STOP = 950e-9
# Reset leaves code 0 in the register, so a low code other than 0 is registered
# at UP_EDGE first and both steps come LEAD later.
LEAD = 400e-9
# Steps grow to MAX_STEP where nothing moves; the edges still get the truncation-error control.
STEP = 0.5e-9
MAX_STEP = 2e-9
FINAL = re.compile(r"^FINAL (\d+) (\S+)\s*$")
PARENTS = ("spice/dac.spice", "spice/chathresh_core.spice", "benches/lib/channel.sp")


def final_deck(vdd, codes):
    lines = ["chathresh settling finals"] + bench.dac_fixture(ROOT, vdd)
    lines += [".options rshunt=1e12 gminfactor=3", ".control"]
    for code in codes:
        lines += [f"alter v{name} dc={value}" for name, value in bench.gate_voltages(code, vdd).items()]
        lines += ["op", f'echo "FINAL {code} $&v(vth)"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def step_deck(schedule, stop, extra):
    stdcells = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    code_src = " ".join(f"code_src{i}" for i in range(9, -1, -1))
    lines = ["chathresh settling steps"] + bench.signoff_includes() + [f".include {stdcells}"]
    lines += [f".include {ROOT / parent}" for parent in PARENTS]
    lines.append(".include decoder_cosim.sp")
    lines.append(".include op_reset_four.sp" if extra else f".include {ROOT / 'benches' / 'lib' / 'op_reset.sp'}")
    lines += [
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddl}",
        "vrefsrc vref_src 0 1.2",
        f"vclk clk_src 0 pulse(0 {{vddl}} {UP_EDGE - PERIOD} 1n 1n {PERIOD / 2 - 1e-9} {PERIOD})",
        "vrst rst_src 0 pwl(0 0 80n 0 81n {vddl})",
        "vsig sig_src 0 0",
        "rsig sig_src sig 50",
        "vfine3 fine_src3 0 {vddl}",
        f"xch vdda vddd 0 vref_src clk_src rst_src {code_src} sig vth hit 0 fine_src3 0 0 0 icmp1 icmp2 icmp3 off channel et=1",
        "chit hit 0 20f",
    ]
    lines += bench.code_sources(schedule)
    if extra:
        lines += [f"vsig{channel} sig{channel} 0 0" for channel in channels.EXTRA]
        lines += channels.extra_channels([8] * len(channels.EXTRA))
    lines += [
        ".options method=gear reltol=1e-4 rshunt=1e12 gminfactor=3",
        # The nodesets of op_reset.sp let Newton converge from the reset state. The
        # supply ramp stays as the last resort, and op_fallback reports its use.
        ".control",
        "optran 1 1 1 10n 20u 10u",
        f"tran {STEP:g} {stop:g} 0 {MAX_STEP:g}",
        "wrdata settling.dat v(vth) v(xch.clk) v(xch.xcore.xdac.s) v(xch.xcore.xdac.d) v(xch.xcore.xdac.vbp)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def edge_time(time, clock, near, level):
    window = np.nonzero((time > near - PERIOD / 4) & (time < near + PERIOD / 4))[0]
    for k in window[:-1]:
        if clock[k] < level <= clock[k + 1]:
            return time[k] + (level - clock[k]) / (clock[k + 1] - clock[k]) * (time[k + 1] - time[k])
    raise SystemExit(f"settling: no clock edge near {near * 1e9:.0f} ns")


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    low = bench.integer_parameter("settling", "CODE_LOW", 0, range(1024))
    high = bench.integer_parameter("settling", "CODE_HIGH", 1023, range(1024))
    extra = bench.integer_parameter("settling", "CHANNELS", 1, (1, 4)) == 4
    if not low < high:
        raise SystemExit(f"settling: code_low {low} must lie below code_high {high}")
    lead = 0.0 if low == 0 else LEAD
    schedule = [(UP_EDGE - 30e-9, low)] if lead else []
    schedule += [(UP_EDGE + lead - 30e-9, high), (DOWN_EDGE + lead - 30e-9, low)]

    (work / "finals.sp").write_text(final_deck(vdd, (high, low)))
    (work / "steps.sp").write_text(step_deck(schedule, STOP + lead, extra))
    if extra:
        try:
            nodesets = channels.extra_nodesets((ROOT / "benches" / "lib" / "op_reset.sp").read_text())
        except channels.ChannelsError as error:
            raise SystemExit(f"settling: {error}")
        (work / "op_reset_four.sp").write_text(nodesets)
    # signoff fills in $ROOT only in its own decks
    cosim = (ROOT / "benches" / "lib" / "decoder_cosim.sp").read_text().replace("$ROOT", str(ROOT))
    (work / "decoder_cosim.sp").write_text(cosim)
    try:
        finals = {}
        for line in bench.run_ngspice(work, "finals.sp").splitlines():
            match = FINAL.match(line)
            if match:
                finals[int(match.group(1))] = float(match.group(2))
        bench.run_ngspice(work, "steps.sp")
        time, (vth, clock, s, d, vbp) = wrdata.read(work / "settling.dat", 5)
        fallback = oplog.op_fallback(work / "steps.log")
    except (bench.SimulationError, wrdata.BenchDataError, oplog.OpLogError) as error:
        raise SystemExit(f"settling: {error}")
    if sorted(finals) != [low, high]:
        raise SystemExit(f"settling: operating points at codes {low} and {high} missing")

    results = {}
    steps = (("up", UP_EDGE + lead, high, DOWN_EDGE + lead), ("down", DOWN_EDGE + lead, low, STOP + lead))
    for label, near, code, stop in steps:
        start = edge_time(time, clock, near, vddl / 2)
        inside = time <= stop
        try:
            results[label] = settling.settle_time(time[inside], vth[inside], start, finals[code], LSB / 2)
            results[f"{label}_1lsb"] = settling.settle_time(time[inside], vth[inside], start, finals[code], LSB)
        except settling.SettlingError as error:
            raise SystemExit(f"settling: {label} step: {error}")
        before = (time > start - 20e-9) & (time < start)
        for name, trace in (("s", s), ("d", d), ("vbp", vbp)):
            rest = float(np.mean(trace[before]))
            results[f"{name}_{label}"] = settling.excursion(time, trace, start, stop, rest)

    print(f"final_{high}_v = {finals[high]:.6f}")
    print(f"final_{low}_mv = {1e3 * finals[low]:.4f}")
    print(f"settle_up_ns = {1e9 * results['up']:.2f}")
    print(f"settle_down_ns = {1e9 * results['down']:.2f}")
    print(f"settle_up_1lsb_ns = {1e9 * results['up_1lsb']:.2f}")
    print(f"settle_down_1lsb_ns = {1e9 * results['down_1lsb']:.2f}")
    for name in ("s", "d", "vbp"):
        for label in ("up", "down"):
            print(f"{name}_excursion_{label}_mv = {1e3 * results[f'{name}_{label}']:.2f}")
    print(f"op_fallback = {fallback}")
    print(f"settle_ns = {1e9 * max(results['up'], results['down']):.2f}")


if __name__ == "__main__":
    main()
