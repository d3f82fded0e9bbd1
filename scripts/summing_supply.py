#!/usr/bin/env python3
"""DC supply sensitivity of vth for one DAC variant: operating points 50 mV either side of the corner's vdda."""
import argparse
import os
import pathlib
import re
import sys

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))

from chathresh import bench  # noqa: E402

sys.path.insert(0, str(ROOT / "scripts"))
from summing_linearity import fixture  # noqa: E402

LSB = 1.6 / 1024
STEP = 0.05
CODES = (0, 512, 1023)
POINT = re.compile(r"^SUPPLY (\d+) (-?1)\s*$")
VALUE = re.compile(r"^v\(vth\) = (\S+)\s*$")


def deck(variant, vdd):
    lines = ["chathresh supply variant"] + fixture(variant, vdd, 1.0)
    lines += [".options rshunt=1e12 gminfactor=3", ".control"]
    for code in CODES:
        for sign in (-1, 1):
            level = vdd + sign * STEP
            # the off gates follow vdda, as the switch drivers' outputs do
            lines.append(f"alter vdda dc={level:g}")
            lines += [f"alter v{name} dc={value:g}" for name, value in bench.gate_voltages(code, level).items()]
            # print follows numdgt, where echo gives six digits
            lines += ["op", f'echo "SUPPLY {code} {sign}"', "print v(vth)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("variant")
    args = parser.parse_args()

    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    (work / "supply.sp").write_text(deck(args.variant, vdd))
    try:
        log = bench.run_ngspice(work, "supply.sp")
    except bench.SimulationError as error:
        raise SystemExit(f"summing_supply: {error}")

    points = {}
    lines = log.splitlines()
    for line, following in zip(lines, lines[1:]):
        match = POINT.match(line)
        if match:
            value = VALUE.match(following)
            if not value:
                raise SystemExit(f"summing_supply: expected v(vth) after {line!r}, got {following!r}")
            points[(int(match.group(1)), int(match.group(2)))] = float(value.group(1))
    missing = [(code, sign) for code in CODES for sign in (-1, 1) if (code, sign) not in points]
    if missing:
        raise SystemExit(f"summing_supply: operating points missing: {missing}")
    for code in CODES:
        slope = (points[(code, 1)] - points[(code, -1)]) / (2 * STEP)
        print(f"code_{code}_lsb_per_v = {slope / LSB:.4f}")


if __name__ == "__main__":
    main()
