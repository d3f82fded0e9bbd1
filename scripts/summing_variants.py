#!/usr/bin/env python3
"""Write the DAC variants that `make summing` compares, under build/summing/netlists."""
import argparse
import pathlib
import re
import sys

VARIANTS = ("summing", "plain", "summing_nocasc", "plain_nocasc")
RL_UNIT = re.compile(r"^(xrl\d+ .* rppd w=2e-6) l=30\.6e-6 (.*)$")
CG_S = re.compile(r"^xcgs vth gs s s sg13_hv_pmos .*$")
CASCODE = re.compile(r"^(XMC\S+) (\S+) vbc (\S+) vdda sg13_hv_pmos .*$")


class VariantError(RuntimeError):
    pass


def replace_once(lines, pattern, make, what):
    hits = [k for k, line in enumerate(lines) if pattern.match(line)]
    if len(hits) != 1:
        raise VariantError(f"expected one {what}, found {len(hits)}")
    lines[hits[0]] = make(pattern.match(lines[hits[0]]))
    return lines


def sum_stage(text, plain):
    lines = text.splitlines()
    if not lines[0].startswith(".subckt sum_stage ") or not lines[0].endswith("params: et=0"):
        raise VariantError("sum_stage header changed")
    lines[0] += " rl_scale=1"

    # R_L units stretched together, so the load stays four equal rppd units
    units = 0
    for k, line in enumerate(lines):
        match = RL_UNIT.match(line)
        if match:
            lines[k] = f"{match.group(1)} l={{30.6e-6*rl_scale}} {match.group(2)}"
            units += 1
    if units != 4:
        raise VariantError(f"expected four R_L units, found {units}")

    if plain:
        # the s amplifier stays, driving gs into nothing
        replace_once(lines, CG_S, lambda match: "vcgs_short s vth 0", "CG_S")
    return "\n".join(lines) + "\n"


def cell_array(text):
    lines = text.splitlines()
    heads = [k for k, line in enumerate(lines) if line.startswith(".subckt cell_array ")]
    if len(heads) != 1:
        raise VariantError("cell_array schematic has no single .subckt line")
    lines[heads[0]] = lines[heads[0]].replace(".subckt cell_array ", ".subckt cell_array_nocasc ", 1)

    shorted = 0
    for k, line in enumerate(lines):
        match = CASCODE.match(line)
        if match:
            name = re.sub(r"\W", "", match.group(1)[1:])
            lines[k] = f"v{name} {match.group(2)} {match.group(3)} 0"
            shorted += 1
    # 63 thermometer cells, 4 binary cells and the two keep-alive cells
    if shorted != 69:
        raise VariantError(f"expected 69 cascode devices, found {shorted}")
    return "\n".join(lines) + "\n"


def dac(text, root, folder, nocasc):
    lines = []
    for line in text.splitlines():
        if line == ".include spice/vi_bias.spice":
            line = f".include {root / 'spice' / 'vi_bias.spice'}"
        elif line == ".include spice/sum_stage.spice":
            line = f".include {folder / 'sum_stage.spice'}"
            if nocasc:
                lines.append(line)
                line = f".include {folder / 'cell_array_nocasc.spice'}"
        elif line == "+ params: et=0":
            line += " rl_scale=1"
        elif line.startswith("xsum ") and line.endswith(" sum_stage et={et}"):
            line += " rl_scale={rl_scale}"
        elif nocasc and line == "+ cell_array":
            line = "+ cell_array_nocasc"
        lines.append(line)
    text = "\n".join(lines) + "\n"
    for needed in (str(root / "spice" / "vi_bias.spice"), str(folder / "sum_stage.spice"), "rl_scale={rl_scale}",
                   "params: et=0 rl_scale=1"):
        if needed not in text:
            raise VariantError(f"dac.spice changed: no {needed!r} in the variant")
    if nocasc and "+ cell_array_nocasc" not in text:
        raise VariantError("dac.spice changed: the array instance was not found")
    return text


def write(root, out):
    sum_text = (root / "spice" / "sum_stage.spice").read_text()
    dac_text = (root / "spice" / "dac.spice").read_text()
    array_path = root / "build" / "xschem" / "cell_array.spice"
    array_text = array_path.read_text() if array_path.exists() else None
    for name in VARIANTS:
        nocasc = name.endswith("_nocasc")
        folder = out / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "sum_stage.spice").write_text(sum_stage(sum_text, name.startswith("plain")))
        (folder / "dac.spice").write_text(dac(dac_text, root, folder, nocasc))
        if nocasc:
            if array_text is None:
                raise VariantError(f"{array_path} missing; run make netlists")
            (folder / "cell_array_nocasc.spice").write_text(cell_array(array_text))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/summing/netlists"))
    args = parser.parse_args()
    root = pathlib.Path.cwd()
    try:
        write(root, root / args.out)
    except VariantError as error:
        sys.exit(f"summing_variants: {error}")


if __name__ == "__main__":
    main()
