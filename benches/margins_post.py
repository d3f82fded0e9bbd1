#!/usr/bin/env python3
"""Smallest saturation margin of each block, from the show tables of the margins bench."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path.cwd()))

from chathresh import margins  # noqa: E402


def main():
    log = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        worst, _ = margins.block_margins(margins.parse_show(log.read_text(errors="replace")))
    except (OSError, margins.MarginError) as error:
        raise SystemExit(f"margins: {error}")
    for block, _ in margins.BLOCKS:
        value, path = worst[block]
        print(f"# {block}: {path}")
        print(f"{block.lower()}_mv = {1e3 * value:.1f}")


if __name__ == "__main__":
    main()
