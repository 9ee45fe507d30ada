#!/usr/bin/env python3
"""Clock path start-up at one corner."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from crossings import Bench, Crossing, run_bench  # noqa: E402

CORNERS = {
    "tt": Crossing("tt", "tt", 1.8, 27, "typical", "typical"),
    "ss_hot": Crossing("ss_hot", "ss", 1.71, 125, "high", "slow, hot"),
    "ss_cold": Crossing("ss_cold", "ss", 1.71, -40, "high", "slow, cold"),
    "ff_cold": Crossing("ff_cold", "ff", 1.89, -40, "low", "fast, cold"),
}
FIGURES = ("vctl_at_release", "dll_lock_us", "deskew_lock_us", "deskew_after_dll_us", "dcc_settle_us",
           "deskew_rail_end")
STARTUP = Bench("startup", "benches/startup.sp", FIGURES, minutes=240)


def main():
    parser = argparse.ArgumentParser(description="Start every clock loop from a discharged capacitor.")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--runs", default=str(ROOT / "build" / "runs" / "startup"))
    arguments = parser.parse_args()
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined"

    # run the deck at the corner
    corner = CORNERS[arguments.corner]
    print(f"startup: {corner}, 3 us from a 20 ns reset", flush=True)
    figures, failure = run_bench(STARTUP, corner, kit, Path(arguments.runs))
    if failure:
        print(f"startup: {failure}", file=sys.stderr)
        return 1

    # report every figure, and fail on one that is missing
    missing = [name for name in FIGURES if not figures.get(name, float("nan")) == figures.get(name)]
    for name in FIGURES:
        if name not in missing:
            print(f"{name} = {figures[name]:g}")
    if missing:
        print(f"startup: no {', '.join(missing)} (a loop that did not lock within 3 us)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
