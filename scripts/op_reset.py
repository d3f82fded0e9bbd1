#!/usr/bin/env python3
"""Writes benches/lib/op_reset.sp from the initial transient solutions of two whole-channel logs.

usage: scripts/op_reset.py LOW_LOG LOW_VDD HIGH_LOG HIGH_VDD
"""
import pathlib
import sys

OUT = pathlib.Path("benches/lib/op_reset.sp")
# sources, bench inputs and the decoder's own nodes, which the stimulus sets
SKIP = ("vdda", "vddd", "vref_src", "clk_src", "rst_src", "sig_src", "sig", "hit")
SKIP_PREFIX = ("code_src", "fine_src", "xch.code", "xch.fine", "xch.clk", "xch.rst_n", "xch.pd", "xch.vref",
               "xch.xdec.")
# supplies at which a block of values is written, and the bands that pick them
SUPPLIES = ((3.0, ".if (vdd < 3.15)"), (3.3, ".elseif (vdd < 3.45)"), (3.6, ".else"))
HEADER = """\
* Operating point of the whole channel after reset (code 0), as nodesets on the
* instance xch, written by scripts/op_reset.py. Newton starts from here instead
* of falling back to ngspice's transient operating point. The values come from
* two converged points at the ends of the supply range: a node that followed
* vdda between them keeps its mean offset from vdda, any other node its mean.
* Values are plain numbers, one block for each supply, because ngspice ignores
* a nodeset on a node that does not exist (a drawn block renames its inner
* nodes) but stops on one whose value is an expression.
"""


def solution(path):
    values, inside = {}, False
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        if "Initial Transient Solution" in line:
            inside = True
            continue
        words = line.split()
        if inside and len(words) == 2 and not words[0].endswith("#branch"):
            try:
                values[words[0]] = float(words[1])
            except ValueError:
                continue
    if not values:
        raise SystemExit(f"op_reset: no initial transient solution in {path}")
    return values


def main():
    if len(sys.argv) != 5:
        raise SystemExit(__doc__)
    low, low_vdd = solution(sys.argv[1]), float(sys.argv[2])
    high, high_vdd = solution(sys.argv[3]), float(sys.argv[4])
    nodes = [node for node in sorted(set(low) & set(high))
             if not (node in SKIP or node.startswith(SKIP_PREFIX) or node.endswith(".dt") or "#" in node)]
    lines = []
    for vdd, condition in SUPPLIES:
        lines.append(condition)
        for node in nodes:
            a, b = low[node], high[node]
            if abs(b - a - (high_vdd - low_vdd)) < abs(b - a):
                value = vdd - 0.5 * ((low_vdd - a) + (high_vdd - b))
            else:
                value = 0.5 * (a + b)
            lines.append(f".nodeset v({node})={value:.3f}" if abs(value) >= 1e-3 else f".nodeset v({node})=0")
    lines.append(".endif")
    OUT.write_text(HEADER + "\n".join(lines) + "\n")
    print(f"{OUT}: {len(nodes)} nodes")


if __name__ == "__main__":
    main()
