#!/usr/bin/env python3
"""Forwarded-clock bench."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dll_preset  # noqa: E402
from benches.usage import report_cpu  # noqa: E402
from model.blocks import corner_header, run_block  # noqa: E402

FIGURES = (
    "trim_span_ps", "code0_delay_ps", "mid_delay_ps", "code15_delay_ps", "spread_ps", "untracked_ps",
    "data_delay_ps", "mid_phase_offset_ui", "mid_phase_error_ui", "phase_code0_ui", "phase_code4_ui",
    "phase_code8_ui", "phase_code12_ui", "phase_code15_ui", "phase_b_code8_ui", "duty_clk_pct", "duty_clkb_pct",
    "clkb_skew_ps", "clkb_phase_error_ps", "vctl_v", "clock_power_mw",
)


def progress(text):
    print(f"clock: {text}", file=sys.stderr, flush=True)


def main():
    parser = argparse.ArgumentParser(description="Lock the DLL at the corner and run the forwarded-clock deck.")
    parser.add_argument("--corner", default="tt", help="corner outside signoff (default tt)")
    parser.add_argument("--dir", help="run folder outside signoff")
    args = parser.parse_args()
    if "SIGNOFF_NETLIST" in os.environ:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        directory = Path(os.environ["SIGNOFF_DIR"])
    else:
        if args.dir is None:
            raise SystemExit("clock: --dir is required outside signoff")
        directory = Path(args.dir).resolve()
        directory.mkdir(parents=True, exist_ok=True)
        corner = args.corner
        header, netlist = corner_header(corner, directory), None
    progress(f"corner {corner}, run folder {directory}")

    # DLL's loop voltage at its lock point
    preset = dll_preset.find(directory / "dll_preset", header, netlist)
    dll_preset.report(preset)

    # clock lane and data front end from that voltage
    values = run_block("clock", "clock.sp", FIGURES, directory, header, netlist, [], preset.settled_v)
    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")
    progress(f"the loop voltage averaged {values['vctl_v']:.4f} V over the code walk, "
             f"{(values['vctl_v'] - preset.settled_v) * 1e3:+.1f} mV from its preset")
    report_cpu()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, KeyError) as problem:
        progress(f"failed: {problem}")
        sys.exit(1)
