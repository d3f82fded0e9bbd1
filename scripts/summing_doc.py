#!/usr/bin/env python3
"""doc/summing_node.rst from the run folders of `make summing`."""
import argparse
import pathlib
import re
import shlex
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from chathresh import summing  # noqa: E402

VARIANTS = ("summing", "plain")
LINEARITY = ("inl_lsb", "inl_source_delta_lsb", "full_scale_v")
SPAN = ("rl_scale", "full_scale_v", "inl_lsb", "s_span_mv")
S_HELD_MV = 5
SUPPLY = ("code_512_lsb_per_v", "code_1023_lsb_per_v")
GLITCH_STEPS = ("carry_up", "carry_down", "small_up", "small_down")
GLITCH = tuple(f"{step}_{name}" for step in GLITCH_STEPS
               for name in ("from", "to", "step_lsb", "peak_mv", "area_lsb_ns", "s_excursion_mv"))


def read(folder, names):
    log = folder / "command.log"
    try:
        return summing.figures(log.read_text(errors="replace"), names)
    except OSError as error:
        raise SystemExit(f"summing_doc: {error}")
    except summing.SummingError as error:
        raise SystemExit(f"summing_doc: {log}: {error}")


def runs_of(commands):
    """Run folders of every bench named in the signoff command lines, with the command's index."""
    found = {}
    for index, command in enumerate(commands):
        words = shlex.split(command)
        if words[:3] != ["signoff", "sim", "benches/summing.toml"] or "--out" not in words:
            raise SystemExit(f"summing_doc: not a variant run with --out: {command}")
        out = ROOT / words[words.index("--out") + 1]
        benches = []
        for word in words[3:]:
            if word.startswith("-"):
                break
            benches.append(word)
        for bench in benches:
            folder = out / "spec" / bench
            if not folder.is_dir():
                raise SystemExit(f"summing_doc: {folder} missing")
            for run in sorted(folder.iterdir()):
                found.setdefault(bench, []).append((run, index))
    return found


def one_run(found, bench, corner):
    runs = [(run, index) for run, index in found.get(bench, []) if run.name == corner]
    if len(runs) != 1:
        raise SystemExit(f"summing_doc: {len(runs)} runs of {bench} at {corner}")
    return runs[0]


def rows(commands):
    found = runs_of(commands)
    table = []

    for group, label, source in (("lin_{}", "cascoded cells", "extracted array"),
                                 ("lin_{}_nocasc", "cascodes shorted", "schematic array")):
        for corner in ("tt", "ff_hot"):
            runs = {v: one_run(found, group.format(v), corner) for v in VARIANTS}
            figures = {v: read(runs[v][0], LINEARITY) for v in VARIANTS}
            index = {runs[v][1] for v in VARIANTS}.pop()
            table.append((f"{label}, INL (LSB)", corner, [figures[v]["inl_lsb"] for v in VARIANTS], source, index))
            table.append((f"{label}, 0.1 V source delta (LSB)", corner,
                          [figures[v]["inl_source_delta_lsb"] for v in VARIANTS], source, index))

    hot = r"ss_cold_rl_scale_[0-9.]+_temp_125(\.0)?"
    span_corners = [("ss_cold", r"ss_cold_rl_scale_[0-9.]+")]
    if any(re.fullmatch(hot, run.name) for v in VARIANTS for run, _ in found.get(f"span_{v}", [])):
        span_corners.append(("ss, 3.0 V, 125 C", hot))
    for corner, pattern in span_corners:
        spans, curves, indices = {}, {}, set()
        for variant in VARIANTS:
            runs = [(run, index) for run, index in found.get(f"span_{variant}", []) if re.fullmatch(pattern, run.name)]
            if not runs:
                raise SystemExit(f"summing_doc: no span runs of {variant} at {corner}")
            indices |= {index for _, index in runs}
            points = [read(run, SPAN) for run, _ in runs]
            curves[variant] = {f["rl_scale"]: f for f in points}
            try:
                spans[variant] = summing.widest_span([(f["rl_scale"], f["full_scale_v"], f["inl_lsb"]) for f in points])
            except summing.SummingError as error:
                raise SystemExit(f"summing_doc: span_{variant} at {corner}: {error}")
            if variant == "summing":
                moved = [f["rl_scale"] for f in points if f["s_span_mv"] > S_HELD_MV]
                released = f"{min(moved):g}" if moved else "none run"
        index = ", ".join(str(k + 1) for k in sorted(indices))
        if set(curves["summing"]) != set(curves["plain"]):
            raise SystemExit(f"summing_doc: the variants ran different R_L scales at {corner}")
        for scale in sorted(curves["summing"]):
            full_scale = curves["summing"][scale]["full_scale_v"]
            table.append((f"R_L x {scale:g}, full scale {full_scale:.2f} V, INL (LSB)", corner,
                          [curves[v][scale]["inl_lsb"] for v in VARIANTS], "extracted array", index))
        table.append(("widest full scale with INL within 1 LSB (V)", corner,
                      [("at least " if spans[v][1] is None else "") + f"{spans[v][0][1]:.3f}" for v in VARIANTS],
                      "extracted array", index))
        table.append(("INL there (LSB)", corner, [spans[v][0][2] for v in VARIANTS], "extracted array", index))
        table.append(("next R_L step: full scale (V), INL (LSB)", corner,
                      ["none run" if spans[v][1] is None else f"{spans[v][1][1]:.3f}, {spans[v][1][2]:.3g}"
                       for v in VARIANTS], "extracted array", index))
        table.append((f"smallest R_L scale at which s moves by over {S_HELD_MV:g} mV", corner,
                      [released, "s is vth"], "extracted array", index))

    for step in GLITCH_STEPS:
        runs = {v: one_run(found, f"glitch_{v}", "tt") for v in VARIANTS}
        figures = {v: read(runs[v][0], GLITCH) for v in VARIANTS}
        index = {runs[v][1] for v in VARIANTS}.pop()
        codes = {(int(figures[v][f"{step}_from"]), int(figures[v][f"{step}_to"])) for v in VARIANTS}
        if len(codes) != 1:
            raise SystemExit(f"summing_doc: the variants stepped {step} between different codes")
        (start, end), = codes
        for name, figure in (("peak_mv", "glitch peak on vth (mV)"), ("area_lsb_ns", "glitch area on vth (LSB ns)"),
                             ("s_excursion_mv", "excursion of s (mV)")):
            table.append((f"code {start} to {end}, {figure}", "tt", [figures[v][f"{step}_{name}"] for v in VARIANTS],
                          "extracted array", index))

    for label, suffix, source in (("cascoded cells", "", "extracted array"),
                                  ("cascodes shorted", "_nocasc", "schematic array")):
        for corner in ("tt", "ss_cold"):
            runs = {v: one_run(found, f"supply_{v}{suffix}", corner) for v in VARIANTS}
            figures = {v: read(runs[v][0], SUPPLY) for v in VARIANTS}
            index = {runs[v][1] for v in VARIANTS}.pop()
            for code in (512, 1023):
                table.append((f"{label}, vth against vdda at code {code} (LSB/V)", corner,
                              [figures[v][f"code_{code}_lsb_per_v"] for v in VARIANTS], source, index))
    return table


def cell(value):
    return value if isinstance(value, str) else f"{value:.4g}"


def render(table, commands):
    lines = [
        "Summing node against a plain current-steering DAC",
        "=================================================",
        "",
        "Generated by ``make summing`` (scripts/summing_doc.py) from the runs below. Do not edit.",
        "The plain variant is a copy of sum_stage.spice with CG_S replaced by a short from s to vth,",
        "made by scripts/summing_variants.py in build/summing/netlists. Every run is nominal (no",
        "mismatch samples).",
        "",
        "Runs:",
        "",
    ]
    lines += [f"{k + 1}. ``{command}``" for k, command in enumerate(commands)]
    lines += [
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - figure",
        "     - corner",
        "     - summing node",
        "     - plain",
        "     - netlist",
        "     - run",
    ]
    for figure, corner, values, source, command in table:
        lines += [f"   * - {figure}", f"     - {corner}"]
        lines += [f"     - {cell(value)}" for value in values]
        lines += [f"     - {source}", f"     - {command if isinstance(command, str) else command + 1}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("commands", nargs="+", help="the signoff command lines that made the runs")
    args = parser.parse_args()
    args.output.write_text(render(rows(args.commands), args.commands))


if __name__ == "__main__":
    main()
