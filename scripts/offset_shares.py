#!/usr/bin/env python3
"""Share of each device group in the comparator's offset.

Takes the sample folders of one comparator_offset run (signoff sim ... comparator_offset), and for
each group reruns every sample with mm_ok=0 on every kit device outside that group, so the group
keeps its own draws of the same seed. Prints mean, sigma and mean plus three sigma of offset_mv.
"""
import argparse
import concurrent.futures
import pathlib
import re
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from chathresh import shares  # noqa: E402

ORDER = list(shares.GROUPS) + ["all"]


def sample_number(folder):
    match = re.search(r"_sample_(\d+)$", folder.name)
    if not match:
        raise SystemExit(f"offset_shares: {folder} is not a sample folder of a mismatch run")
    return int(match.group(1))


def prepare(run, out, group):
    out.mkdir(parents=True, exist_ok=True)
    spiceinit = run.parents[2] / "spice" / ".spiceinit"
    shutil.copy(spiceinit, out / ".spiceinit")
    kept = {}
    for name in ("run.sp", "cells.spice"):
        text, kept[name] = shares.freeze((run / name).read_text(), group)
        (out / name).write_text(text)
    kept = kept["run.sp"] + kept["cells.spice"]
    shares.check(group, kept)
    return kept


def simulate(out):
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (out / "run.log").write_text(log)
    if result.returncode != 0:
        raise SystemExit(f"offset_shares: ngspice failed, see {out / 'run.log'}")
    try:
        return shares.read_offset(result.stdout)
    except shares.SharesError as error:
        raise SystemExit(f"offset_shares: {out / 'run.log'}: {error}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=pathlib.Path, nargs="+", help="sample folders of one comparator_offset run")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--groups", default=",".join(ORDER))
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2))
    args = parser.parse_args()
    groups = args.groups.split(",")
    for group in groups:
        if group not in ORDER:
            raise SystemExit(f"offset_shares: unknown group {group}, choose from {', '.join(ORDER)}")
    runs = sorted(args.runs, key=sample_number)
    if len(runs) < 2:
        raise SystemExit("offset_shares: two or more samples are needed")

    # COPIES WITH THE OTHER DRAWS HELD
    jobs = {}
    for group in groups:
        for run in runs:
            out = args.out / group / run.name
            try:
                kept = prepare(run, out, group)
            except (OSError, shares.SharesError) as error:
                raise SystemExit(f"offset_shares: {run}: {error}")
            jobs[group, run.name] = out
        cells = sorted({cell for cell, _ in kept})
        if len(kept) > 12:
            print(f"{group}: mismatch kept on {len(kept)} devices of {', '.join(cells)}")
        else:
            print(f"{group}: mismatch kept on {', '.join(f'{cell}.{name}' for cell, name in kept)}")

    # RUNS
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        offsets = dict(zip(jobs, pool.map(simulate, jobs.values())))

    # TABLE
    print(f"{'group':10s} {'samples':>7s} {'mean mV':>8s} {'sigma mV':>8s} {'mean+3s mV':>10s}")
    for group in groups:
        values = [offsets[group, run.name] for run in runs]
        mean, sigma, bound = shares.summary(values)
        print(f"{group:10s} {len(values):7d} {mean:8.3f} {sigma:8.3f} {bound:10.3f}")


if __name__ == "__main__":
    main()
