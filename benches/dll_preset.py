#!/usr/bin/env python3
"""DLL loop voltage at its lock point."""

import argparse
import math
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.blocks import bench_deck, corner_header, failed_measures, run_ngspice, set_params, supply_of  # noqa: E402

LINE_BENCH = ROOT / "benches" / "dll_line.sp"
LOCK_BENCH = ROOT / "benches" / "dll_lock.sp"
LOOP_NODE = "xdll.vctl"

# bracket and steps of the bisection
# The lock points of the locked corners lie between 0.49 and 0.66 of vdd, and the line does not switch at
# all near the nfet's threshold, which the bisection reads as a late line.
BRACKET = (0.3, 0.9)
STEPS = 10

# closed-loop check
SETTLED_DRIFT_MV = 1.0
FORCED_TOLERANCE_V = 1e-6


def progress(text):
    print(f"dll_preset: {text}", file=sys.stderr, flush=True)


@dataclass
class Preset:
    bisected_v: float
    settled_v: float
    drift_mv: float
    ripple_mv: float
    lock_ns: float
    rep_error_ps: float
    cpu_s: float
    runs: int


# Bisection

def bisect(error_at, low, high, steps):
    """Voltage between low and high at which error_at crosses zero, after a count of halvings.

    error_at may fall or rise with the voltage and may return an infinity where the line does not switch.
    The crossing is interpolated between the last two bounds where both errors are finite.
    """
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise ValueError(f"the bracket must be two finite voltages in order, got {low} and {high}")
    if steps < 1:
        raise ValueError(f"the bisection needs at least one step, got {steps}")
    error_low, error_high = error_at(low), error_at(high)
    for value in (error_low, error_high):
        if math.isnan(value):
            raise ValueError("the line error is not a number")
    if error_low == 0:
        return low
    if error_high == 0:
        return high
    if (error_low > 0) == (error_high > 0):
        raise ValueError(f"no lock point between {low:.4f} and {high:.4f} V: the line error is "
                         f"{error_low:+.1f} and {error_high:+.1f} ps at the two ends")

    # halve the bracket, keeping the crossing inside it
    for _ in range(steps):
        middle = 0.5 * (low + high)
        error = error_at(middle)
        if math.isnan(error):
            raise ValueError("the line error is not a number")
        if error == 0:
            return middle
        if (error > 0) == (error_low > 0):
            low, error_low = middle, error
        else:
            high, error_high = middle, error
    if not (math.isfinite(error_low) and math.isfinite(error_high)):
        return 0.5 * (low + high)
    return low + (high - low) * error_low / (error_low - error_high)


# Decks and logs

def figure(text, name):
    """The one value printed as `name = number`, failing on a missing, repeated or unreadable figure."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(set(found)) != 1:
        raise ValueError(f"{len(found)} lines of {name} with {len(set(found))} values, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} = {value}")
    return value


def line_error(text, forced_v):
    """Replica edge after the reference edge at the detector, in ps, or +inf where the line did not switch."""
    measured = figure(text, "vctl_forced_v")
    if abs(measured - forced_v) > FORCED_TOLERANCE_V:
        raise ValueError(f"the line ran at {measured:.6f} V, not at the {forced_v:.6f} V asked for")
    switched = figure(text, "line_switched")
    failed = set(failed_measures(text))
    if switched == 0:
        if failed != {"trep"}:
            raise ValueError(f"the line did not switch, but the failed measures are {sorted(failed)}")
        return math.inf
    if switched != 1:
        raise ValueError(f"line_switched = {switched:g}, 0 or 1 expected")
    if failed:
        raise ValueError(f"measures {', '.join(sorted(failed))} failed")
    return figure(text, "line_error_ps")


def settled(text):
    """Figures of the closed-loop run, failing unless the loop locked and held its voltage."""
    failed = failed_measures(text)
    if failed:
        raise RuntimeError(f"the closed-loop run's measures {', '.join(failed)} failed")
    values = {name: figure(text, name) for name in ("locked", "lock_ns", "vctl_final_v", "vctl_drift_mv",
                                                    "vctl_ripple_mv", "rep_error_ps")}
    if values["locked"] != 1:
        raise RuntimeError("the closed loop did not set its lock flag from the bisected voltage")
    if abs(values["vctl_drift_mv"]) > SETTLED_DRIFT_MV:
        raise RuntimeError(f"the loop voltage's mean moved {values['vctl_drift_mv']:+.3f} mV over the last 20 ns, "
                           f"more than {SETTLED_DRIFT_MV} mV")
    return values


def find(directory, header, netlist=None, cells=()):
    """Bisect the line's lock point at the corner, then settle the closed loop from it."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    vdd = supply_of(header)
    runs = []

    # open-loop line at a forced loop voltage
    def error_at(voltage):
        folder = directory / f"line{len(runs):02d}"
        folder.mkdir(parents=True, exist_ok=True)
        deck = bench_deck(LINE_BENCH, folder, header, netlist, cells)
        set_params(deck, {"vctl": f"{voltage:.6f}"})
        text = run_ngspice(deck, folder)
        error = line_error(text, round(voltage, 6))
        runs.append((voltage, error))
        progress(f"line at {voltage:.4f} V: replica {error:+.1f} ps from the reference edge")
        return error

    bisected = bisect(error_at, BRACKET[0] * vdd, BRACKET[1] * vdd, STEPS)
    progress(f"bisected lock point {bisected:.4f} V after {len(runs)} line runs")

    # closed loop from the bisected voltage
    folder = directory / "lock"
    folder.mkdir(parents=True, exist_ok=True)
    deck = bench_deck(LOCK_BENCH, folder, header, netlist, cells)
    set_params(deck, {"vstart": f"{bisected:.6f}"})
    values = settled(run_ngspice(deck, folder))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    preset = Preset(bisected, values["vctl_final_v"], values["vctl_drift_mv"], values["vctl_ripple_mv"],
                    values["lock_ns"], values["rep_error_ps"], cpu, len(runs) + 1)
    progress(f"closed loop locked {preset.lock_ns:.1f} ns after reset and settled at {preset.settled_v:.4f} V "
             f"({(preset.settled_v - preset.bisected_v) * 1e3:+.1f} mV from the bisected point), its mean moving "
             f"{preset.drift_mv:+.3f} mV and dithering {preset.ripple_mv:.2f} mV peak to peak over the last "
             f"20 ns, replica {preset.rep_error_ps:+.1f} ps from ckb")
    return preset


def report(preset):
    """Print the preset's figures."""
    print(f"dll_bisected_v = {preset.bisected_v:.4f}")
    print(f"dll_settled_v = {preset.settled_v:.4f}")
    print(f"dll_preset_cpu_s = {preset.cpu_s:.1f}")


def main():
    parser = argparse.ArgumentParser(description="Find the DLL's loop voltage at its lock point at a corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--header", help="corner header (default: built from the corner table)")
    parser.add_argument("--netlist", help="netlist holding every transistor cell")
    parser.add_argument("--dir", required=True, help="run folder")
    args = parser.parse_args()
    directory = Path(args.dir).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    header = args.header or corner_header(args.corner, directory)
    report(find(directory, header, args.netlist))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as problem:
        progress(f"failed: {problem}")
        sys.exit(1)
