#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossing corners and writes doc/crossings.rst."""
import argparse
import concurrent.futures
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from chathresh import rst  # noqa: E402

CONFIG = "benches/crossings.toml"
CORNERS = ["ss_cold_hv", "ss_hot_lv", "ff_hot_lv", "ff_cold_hv", "sf_cold", "sf_hot", "fs_cold", "fs_hot",
           "ss_bcs", "ff_wcs"]

# bench, block it stands for, extra arguments
BENCHES = [
    ("loop_bias", "vi_bias and bias_ota", []),
    ("fs_temp", "vi_bias and cell_array", []),
    ("loop_sum", "sum_stage and fc_amp (s)", []),
    ("loop_dump", "sum_stage and fc_amp (d)", []),
    ("drivers", "lvlshift and swdrv", []),
    ("comparator", "comparator", []),
    ("comparator_top", "comparator at full scale", []),
    ("startup", "start-up of the whole channel", ["--at", "order=0"]),
    ("settling", "DAC path with drivers", []),
    ("scan", "whole channel at N = 8", ["--at", "pe=8"]),
]


def run(bench, corner, extra, out):
    folder = out / bench / corner
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(folder)] + extra
    result = subprocess.run(command, capture_output=True, text=True)
    return bench, corner, result.returncode, result.stdout + result.stderr


def summary(text, bench):
    figures, rows = [], []
    for line in text.splitlines():
        if line.startswith(f"{bench} "):
            label, _, values = line[len(bench) + 1:].partition(": ")
            figures.append(f"{label}: {values.strip()}")
        elif line.startswith("row "):
            name, _, verdict = line[4:].partition(", ")
            rows.append((name, verdict))
    return figures, rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.rst")
    parser.add_argument("--benches", nargs="*", help="rerun only these; the others are read from their last logs")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    rerun = set(args.benches) if args.benches is not None else {bench for bench, _, _ in BENCHES}
    jobs = [(bench, corner, extra) for bench, _, extra in BENCHES for corner in CORNERS if bench in rerun]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for bench, corner, code, text in pool.map(lambda job: run(*job, out), jobs):
            (out / f"{bench}.{corner}.code").write_text(f"{code}\n")
            (out / f"{bench}.{corner}.log").write_text(text)
    for bench, _, _ in BENCHES:
        for corner in CORNERS:
            try:
                code = int((out / f"{bench}.{corner}.code").read_text())
                text = (out / f"{bench}.{corner}.log").read_text()
            except (OSError, ValueError) as error:
                raise SystemExit(f"crossings: no result of {bench} at {corner}: {error}")
            results[bench, corner] = (code, text)

    lines = ["Crossings", "=========", "",
             "This file is written by ``make crossings`` (scripts/crossings.py) from one",
             f"``signoff sim {CONFIG} BENCH --corner CORNER --samples 0`` run of each bench at",
             "each crossing corner. cell_array is the extracted array, every other block its",
             "schematic. Every figure and every row verdict below is as signoff printed it,",
             "one line a run (rows pinned to a temperature with ``at`` run there too). The",
             "corners are defined in benches/crossings.toml.", ""]
    misses = []
    for bench, block, extra in BENCHES:
        title = f"{bench} ({block})"
        lines += [title, "-" * len(title), ""]
        if extra:
            lines += [f"Run with ``{' '.join(extra)}``.", ""]
        body = []
        for corner in CORNERS:
            code, text = results[bench, corner]
            figures, rows = summary(text, bench)
            verdicts = "; ".join(f"{name}: {verdict}" for name, verdict in rows) or "no row printed"
            if code != 0 or not rows:
                verdicts = f"signoff sim failed (exit {code}); " + verdicts
            for name, verdict in rows:
                if not verdict.startswith("met"):
                    misses.append(f"{bench} at {corner}, row {name}: {verdict}")
            if code != 0 or not rows:
                misses.append(f"{bench} at {corner}: signoff sim exit {code}, {len(rows)} rows")
            body.append([corner, " | ".join(figures) or "none", verdicts])
        lines += rst.list_table(["corner", "figures", "rows"], body)

    lines += ["Misses", "------", ""]
    lines += [f"- {miss}" for miss in misses] or ["None."]
    pathlib.Path(args.doc).write_text("\n".join(lines) + "\n")
    print(f"{len(misses)} misses; see {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
