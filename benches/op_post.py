#!/usr/bin/env python3
"""Prints op_fallback from the ngspice log of a whole-channel deck."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path.cwd()))

from chathresh import oplog  # noqa: E402


def main():
    try:
        fallback = oplog.op_fallback(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log")
    except oplog.OpLogError as error:
        raise SystemExit(f"op_post: {error}")
    print(f"op_fallback = {fallback}")


if __name__ == "__main__":
    main()
