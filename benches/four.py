#!/usr/bin/env python3
"""Four channels on one vth: the N = 8 scan on all four, or a 60 pe flash on channel 1 while the others count."""
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))

from chathresh import bench, channels, oplog, settling, wrdata  # noqa: E402

PARENTS = ("spice/dac.spice", "spice/chathresh_core.spice", "benches/lib/channel.sp", "benches/lib/sipm.sp")
FLASH_PE = 60
OVERLOADED = 1


def deck(pe, flash):
    stdcells = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    code = int(np.floor(25.6 * (pe - 0.5) + 0.5)) - 8
    code_src = " ".join(f"code_src{i}" for i in range(9, -1, -1))
    lines = ["chathresh four channels on one vth"] + bench.signoff_includes() + [f".include {stdcells}"]
    lines += [f".include {ROOT / parent}" for parent in PARENTS]
    lines += [".include decoder_cosim.sp", ".include op_reset_four.sp"]
    lines += [
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddl}",
        "vrefsrc vref_src 0 1.2",
        "vclk clk_src 0 pulse(0 {vddl} 50n 1n 1n 49n 100n)",
        "vrst rst_src 0 pwl(0 0 80n 0 81n {vddl})",
        "vfine3 fine_src3 0 {vddl}",
        "vfine2 fine_src2 0 0",
        "vfine1 fine_src1 0 0",
        "vfine0 fine_src0 0 0",
        f"xch vdda vddd 0 vref_src clk_src rst_src {code_src} sig0 vth hit0 0"
        " fine_src3 fine_src2 fine_src1 fine_src0 icmp1 icmp2 icmp3 off channel",
        "chit0 hit0 0 20f",
    ]
    lines += bench.code_sources([(110e-9, code)])
    lines += channels.extra_channels([8, 8, 8])

    # SIPM PULSES
    for channel in range(4):
        if flash and channel == OVERLOADED:
            lines.append(f"xsipm{channel} sig{channel} 0 sipm_source npe={FLASH_PE} tfire=400n npe2=0 tfire2=1")
        else:
            lines.append(f"xsipm{channel} sig{channel} 0 sipm_source npe={pe} tfire=400n npe2={pe - 1} tfire2=700n")

    lines += [
        ".options method=gear reltol=1e-4 rshunt=1e12 gminfactor=3",
        ".control",
        "optran 1 1 1 10n 20u 10u",
        "tran 0.1n 800n 0 2n",
        "let first = (time gt 395n) and (time lt 500n)",
        "let second = (time gt 695n) and (time lt 800n)",
        "let quiet = (time gt 300n) and not (first or second)",
        "let window = first + 2*second + 3*quiet",
        "wrdata four.dat v(hit0) v(hit1) v(hit2) v(hit3) v(vth) window v(vdda)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    pe = bench.integer_parameter("four", "PE", 8, range(2, 41))
    flash = bench.integer_parameter("four", "FLASH", 0, (0, 1))

    cosim = (ROOT / "benches" / "lib" / "decoder_cosim.sp").read_text().replace("$ROOT", str(ROOT))
    (work / "decoder_cosim.sp").write_text(cosim)
    try:
        nodesets = channels.extra_nodesets((ROOT / "benches" / "lib" / "op_reset.sp").read_text())
    except channels.ChannelsError as error:
        raise SystemExit(f"four: {error}")
    (work / "op_reset_four.sp").write_text(nodesets)
    (work / "four.sp").write_text(deck(pe, flash))
    try:
        bench.run_ngspice(work, "four.sp")
        time, (*hits, vth, window, vdda) = wrdata.read(work / "four.dat", 7)
        fallback = oplog.op_fallback(work / "four.log")
        rail = float(np.median(vdda))
        counts = [channels.count_windows(time, hit, window, rail) for hit in hits]
    except (bench.SimulationError, wrdata.BenchDataError, oplog.OpLogError, channels.ChannelsError) as error:
        raise SystemExit(f"four: {error}")

    errors = 0
    for channel, (first, second, stray) in enumerate(counts):
        print(f"fired_{channel} = {first}")
        print(f"fired_minus_1_{channel} = {second}")
        print(f"stray_{channel} = {stray}")
        if flash and channel == OVERLOADED:
            continue
        errors += abs(first - 1) + second + stray

    first = np.nonzero(np.abs(window - 1) < 1e-6)[0]
    start = time[first[0]]
    rest = float(np.mean(vth[(time > start - 20e-9) & (time < start)]))
    print(f"vth_mv = {1e3 * rest:.3f}")
    print(f"kick_mv = {1e3 * settling.excursion(time, vth, start, time[first[-1]], rest):.3f}")
    print(f"op_fallback = {fallback}")
    print(f"errors = {errors}")


if __name__ == "__main__":
    main()
