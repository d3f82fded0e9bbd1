#!/usr/bin/env python3
"""doc/margins.rst from the run folders of the margins bench."""
import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from chathresh import margins  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=pathlib.Path, help="folder that holds one run folder per corner and code")
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--codes", required=True)
    parser.add_argument("--command", required=True, help="the signoff command line that made the runs")
    args = parser.parse_args()
    codes = [int(code) for code in args.codes.split(",")]

    table = {}
    excluded = {}
    for corner in args.corners.split(","):
        runs = {}
        for code in codes:
            pattern = re.compile(rf"^{re.escape(corner)}_code_{code}(\.0)?$")
            found = [path for path in args.runs.iterdir() if pattern.match(path.name)]
            if len(found) != 1:
                raise SystemExit(f"margins: {len(found)} run folders for {corner} at code {code} in {args.runs}")
            try:
                devices = margins.parse_show((found[0] / "run.log").read_text(errors="replace"))
                runs[code] = margins.block_margins(devices)
            except (OSError, margins.MarginError) as error:
                raise SystemExit(f"margins: {found[0].name}: {error}")
            excluded.update(runs[code][1])
        table[corner] = margins.worst_over_codes(runs)
    args.output.write_text(margins.render_rst(table, excluded, args.command))


if __name__ == "__main__":
    main()
