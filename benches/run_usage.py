#!/usr/bin/env python3
"""Check that a deck bench's run printed its simulator's CPU time and peak memory."""

import os
import re
import sys
from pathlib import Path

FIGURES = ("cpu_s", "peak_mb")


def read_usage(text):
    """cpu_s and peak_mb from a run log, each printed exactly once as a positive number."""
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{len(found)} lines of {name}, one expected")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"{name} = {found[0]!r} is not a number") from None
        if not value > 0 or value == float("inf"):
            raise ValueError(f"{name} = {found[0]} is not a positive figure")
        values[name] = value
    failed = re.findall(r"^ngspice_usage: failed: .*$", text, re.MULTILINE)
    if failed:
        raise ValueError(failed[0])
    return values


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    values = read_usage(log.read_text(errors="replace"))
    print(f"run_usage: ngspice took {values['cpu_s']:g} CPU seconds and {values['peak_mb']:g} MB at most")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as problem:
        print(f"run_usage: failed: {problem}", file=sys.stderr)
        sys.exit(1)
