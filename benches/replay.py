#!/usr/bin/env python3
"""Slicer replay at tight tolerance."""

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from measure import eye, waves, words  # noqa: E402

RELTOL = 1e-4
MAX_STEP = 0.5e-12
DECISION_AFTER = 0.9e-9

# recorded column, replay node
INPUTS = (
    ("ctle_p", "outp"), ("ctle_n", "outn"),
    ("vtp", "vtp"), ("vtn", "vtn"), ("vzp", "vzp"), ("vzn", "vzn"),
    ("clk", "clk"), ("clkb", "clkb"),
)
DECISIONS = ("t0", "t1", "t2")
REPLAYED = re.compile(r"^(xsl_|xsr_|xdec_|cw_t[0-2]b_|cw_b[01]_)")
LANE_INCLUDE = ROOT / "circuits" / "lane.sp"

# The demux is not replayed. Its input, four pass-gate diffusions on each decode output, is this capacitor.
DEMUX_INPUT = "2f"


def progress(message):
    print(f"replay: {message}", file=sys.stderr, flush=True)


# Recorded lane run

def lane_setup(text):
    """Include lines and code levels of a lane deck written by benches/lane.py."""
    includes = []
    params = []
    levels = {}
    options = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".include" and len(fields) == 2:
            if Path(fields[1]).resolve() != LANE_INCLUDE:
                includes.append(line)
        elif keyword in (".param", ".temp"):
            params.append(line)
        elif keyword == ".options":
            options = line
        else:
            match = re.fullmatch(r"v(trim_\w+|cal|sel) (\S+)_source 0 (\{vdd\}|0)", line.strip())
            if match and match.group(1) == match.group(2):
                levels[match.group(1)] = 1 if match.group(3) == "{vdd}" else 0
    if not includes:
        raise ValueError("the lane deck includes no models or cells")
    expected = {f"trim_{name}{bit}" for name in lane.TRIM_NAMES for bit in range(5)} | {"cal", "sel"}
    missing = sorted(expected - set(levels))
    if missing:
        raise ValueError(f"the lane deck sets no level for {', '.join(missing)}")
    return includes, params, {name: levels[name] for name in sorted(expected)}, options


def local_include(line, run):
    """An include of the lane deck, taken from the run folder when the original has gone."""
    path = Path(line.split()[1])
    if not path.is_file() and (run / path.name).is_file():
        return f".include {run / path.name}"
    return line


def replayed_lines(text):
    """Slicer, latch and decode lines of the lane netlist, with the lane's ground as node 0."""
    lines = []
    for line in text.splitlines():
        if REPLAYED.match(line):
            lines.append(" ".join("0" if field == "vss" else field for field in line.split(" ")))
    count = {prefix: sum(line.startswith(prefix) for line in lines) for prefix in ("xsl_", "xsr_", "xdec_")}
    if count != {"xsl_": 6, "xsr_": 6, "xdec_": 2}:
        raise ValueError(f"the lane netlist should hold six slicers, six latches and two decoders, found {count}")
    return lines


def replay_deck(includes, params, levels, blocks, stop, reltol, max_step):
    lines = ["* slicer replay on recorded inputs"] + includes + params

    # supply and recorded inputs
    lines.append("")
    lines.append("vvdd_rx vdd_rx 0 {vdd}")
    ports = " ".join(f"{node} 0" for _, node in INPUTS)
    lines.append(f"arecorded %vd([{ports}]) recorded")
    count = len(INPUTS)
    lines.append(f".model recorded filesource (file=\"replay_inputs.txt\" amploffset=[{' '.join(['0'] * count)}] "
                 f"amplscale=[{' '.join(['1'] * count)}] timeoffset=0 timescale=1 timerelative=false amplstep=false)")

    # codes through the same 1k as in the lane
    for name, level in levels.items():
        lines.append(f"v{name} {name}_source 0 {'{vdd}' if level else 0}")
        lines.append(f"r{name} {name}_source {name} 1k")

    # slicers, latches and decode
    lines.append("")
    lines += blocks
    for name in ("b1_a", "b0_a", "b1_b", "b0_b"):
        lines.append(f"cdemux_{name} {name} 0 {DEMUX_INPUT} $ demux input, four pass-gate diffusions")

    # analysis
    saved = [f"{name}_{phase}" for phase in ("a", "b") for name in DECISIONS]
    saved += [f"sl_{phase}_{slicer}_{side}" for phase in ("a", "b") for slicer in lane.SLICERS for side in "pn"]
    lines.append("")
    lines.append(f".options klu method=gear reltol={reltol:g} abstol=1e-12 vntol=1e-6 chgtol=1e-16 bypass=0")
    lines.append(f".tran {max_step * 1e12:g}p {stop * 1e9:.3f}n 0 {max_step * 1e12:g}p")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("save " + " ".join(f"v({name})" for name in saved))
    lines.append("run")
    lines.append("rusage all")
    lines.append("linearize " + " ".join(f"v({name})" for name in saved))
    for name in saved:
        lines.append(f"let {name} = v({name})")
    lines.append("set wr_vecnames")
    lines.append("set wr_singlescale")
    lines.append("wrdata replay_waves.txt " + " ".join(saved))
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def write_inputs(path, table, stop):
    t = table["time"]
    keep = t <= stop + 10e-12
    columns = [t[keep]] + [table[name][keep] for name, _ in INPUTS]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


# Decisions

def decisions_at(t, table, phases, edges, vdd):
    """Latch outputs t0, t1, t2 of each symbol's phase, DECISION_AFTER its sampling edge, as 1, 0 or -1."""
    edges = np.asarray(edges, dtype=float)
    if len(phases) != edges.size:
        raise ValueError(f"{len(phases)} phases for {edges.size} edges")
    if not set(phases) <= {"a", "b"}:
        raise ValueError(f"phases must be 'a' or 'b', got {sorted(set(phases))}")
    found = np.empty((edges.size, 3), dtype=int)
    for phase in ("a", "b"):
        picked = np.array([p == phase for p in phases], dtype=bool)
        if not picked.any():
            continue
        for column, name in enumerate(DECISIONS):
            values = waves.sample(t, table[f"{name}_{phase}"], edges[picked] + DECISION_AFTER)
            found[picked, column] = lane.logic_value(values, vdd)
    return found


def thermometer_levels(decisions):
    """Level 0 to 3 from (t0, t1, t2), or -1 when a bit is unknown or the code is no thermometer."""
    decisions = np.asarray(decisions)
    if decisions.ndim != 2 or decisions.shape[1] != 3 or not np.all(np.isin(decisions, (-1, 0, 1))):
        raise ValueError("decisions must be rows of three values of 1, 0 or -1")
    level = decisions.sum(axis=1)
    valid = np.all(decisions >= 0, axis=1) & np.all(np.diff(decisions, axis=1) <= 0, axis=1)
    return np.where(valid, level, words.MISSING)


def compare_decisions(lane_decisions, replay_decisions):
    """Counts of decisions that agree, differ, and are unresolved in either run."""
    lane_decisions = np.asarray(lane_decisions)
    replay_decisions = np.asarray(replay_decisions)
    if lane_decisions.shape != replay_decisions.shape or lane_decisions.size == 0:
        raise ValueError(f"decision arrays differ in shape: {lane_decisions.shape} and {replay_decisions.shape}")
    unresolved = (lane_decisions < 0) | (replay_decisions < 0)
    differ = ~unresolved & (lane_decisions != replay_decisions)
    return {
        "compared": int(lane_decisions.size),
        "differ": int(np.count_nonzero(differ)),
        "unresolved": int(np.count_nonzero(unresolved)),
        "where": np.argwhere(differ | unresolved),
    }


def slicer_delays(t, table, phases, edges, vdd, ui):
    """Time from each sampling edge to the first output of each of its slicers falling through vdd/2, in s."""
    edges = np.asarray(edges, dtype=float)
    delays = np.full((edges.size, 3), np.nan)
    for k, (phase, edge) in enumerate(zip(phases, edges)):
        for column, slicer in enumerate(lane.SLICERS):
            falls = np.concatenate([waves.crossings(t, table[f"sl_{phase}_{slicer}_{side}"], 0.5 * vdd, "fall")
                                    for side in "pn"])
            falls = falls[(falls > edge) & (falls <= edge + ui)]
            if falls.size:
                delays[k, column] = falls.min() - edge
    return delays


# Main

def arguments():
    parser = argparse.ArgumentParser(description="Replay the slicers on a lane run's recorded inputs.")
    parser.add_argument("--run", required=True, help="lane run folder holding lane.sp and lane_waves.txt")
    parser.add_argument("--dir", required=True, help="replay folder")
    parser.add_argument("--reltol", type=float, default=RELTOL)
    parser.add_argument("--step", type=float, default=MAX_STEP, help="largest time step in s")
    parser.add_argument("--stop", type=float, help="end of the replay in s (default the last PRBS decision)")
    parser.add_argument("--measure-only", action="store_true", help="compare the replay already in --dir")
    return parser.parse_args()


def main():
    args = arguments()
    run = Path(args.run).resolve()
    directory = Path(args.dir).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    progress(f"lane run {run}")

    # recorded lane
    deck_text = (run / "lane.sp").read_text()
    includes, params, levels, options = lane_setup(deck_text)
    includes = [local_include(line, run) for line in includes]
    progress(f"lane options: {options}")
    table = waves.read_table(run / "lane_waves.txt")
    t = table["time"]
    vdd = float(np.median(table["vdd"]))

    # sampling edges of the PRBS symbols, found as the lane finds them
    stream, window = lane.symbol_stream()
    prbs_levels = stream[window[0]:window[1]]
    thresholds = np.array([
        np.median(table["vtn"] - table["vtp"]),
        np.median(table["vzp"] - table["vzn"]),
        np.median(table["vtp"] - table["vtn"]),
    ])
    ctle = table["ctle_p"] - table["ctle_n"]
    choice = eye.best_delay(t, ctle, lane.FIRST_LAUNCH + window[0] * lane.UI, lane.UI, prbs_levels, thresholds,
                            range(0, 6), lane.STEP)
    starts = choice.t_first + np.arange(prbs_levels.size) * lane.UI
    edges, phases = lane.sampling_edges(t, table, starts + lane.open_centre(choice.eye), vdd)
    sampled = waves.sample(t, ctle, edges)
    margins = np.abs(sampled[:, None] - thresholds[None, :])
    progress(f"{edges.size} PRBS symbols sampled from {edges[0] * 1e9:.3f} to {edges[-1] * 1e9:.3f} ns, "
             f"thresholds " + ", ".join(f"{value * 1e3:.1f}" for value in thresholds) + " mV")

    # replay
    stop = args.stop or float(edges[-1] + DECISION_AFTER + 0.05e-9)
    if stop > t[-1]:
        raise ValueError(f"the replay would end at {stop * 1e9:.3f} ns, after the record's {t[-1] * 1e9:.3f} ns")
    if not args.measure_only:
        blocks = replayed_lines(LANE_INCLUDE.read_text())
        if LANE_INCLUDE.stat().st_mtime > (run / "lane.sp").stat().st_mtime:
            progress(f"note: {LANE_INCLUDE.relative_to(ROOT)} changed after the lane ran, and the replay takes "
                     "its slicer, latch and decode lines from the file as it is now")
        write_inputs(directory / "replay_inputs.txt", table, stop)
        deck = directory / "replay.sp"
        deck.write_text(replay_deck(includes, params, levels, blocks, stop, args.reltol, args.step))
        progress(f"reltol {args.reltol:g}, largest step {args.step * 1e12:g} ps, 0 to {stop * 1e9:.3f} ns")
        text = lane.run_ngspice(deck, directory, "replay")
        lane.report_effort(text)
    replay = waves.read_table(directory / "replay_waves.txt")
    if replay["time"][-1] < edges[-1] + DECISION_AFTER:
        raise ValueError("the replay ends before the last PRBS decision")

    # compare decisions
    lane_decisions = decisions_at(t, table, phases, edges, vdd)
    replay_decisions = decisions_at(replay["time"], replay, phases, edges, vdd)
    result = compare_decisions(lane_decisions, replay_decisions)
    for k, column in result["where"]:
        progress(f"PRBS symbol {k} ({phases[k].upper()}), {DECISIONS[column]}: lane {lane_decisions[k, column]}, "
                 f"replay {replay_decisions[k, column]}, input {margins[k, column] * 1e3:.1f} mV from its threshold")
    progress(f"smallest input distance from a threshold {margins.min() * 1e3:.1f} mV, at PRBS symbol "
             f"{int(np.argmin(margins.min(axis=1)))}")

    # compare each run's levels with the sent symbols
    for name, found in (("lane", lane_decisions), ("replay", replay_decisions)):
        received = thermometer_levels(found)
        errors = words.gray_bit_errors(prbs_levels, received)
        progress(f"{name} decisions: {errors} bit errors against the sent PRBS at the lane's sampling edges, "
                 f"{np.count_nonzero(received == words.MISSING)} symbols unresolved")
        if name == "replay":
            print(f"replay_bit_errors = {errors}")

    # compare slicer delays
    lane_delays = slicer_delays(t, table, phases, edges, vdd, lane.UI)
    replay_delays = slicer_delays(replay["time"], replay, phases, edges, vdd, lane.UI)
    both = np.isfinite(lane_delays) & np.isfinite(replay_delays)
    if not both.any():
        raise ValueError("no slicer output falls after its edge in both runs")
    shift = (replay_delays - lane_delays)[both] * 1e12
    progress(f"slicer edge to output over {np.count_nonzero(both)} decisions: lane mean "
             f"{np.mean(lane_delays[both]) * 1e12:.1f} ps, replay mean {np.mean(replay_delays[both]) * 1e12:.1f} ps")
    print(f"decisions_compared = {result['compared']}")
    print(f"decisions_differing = {result['differ']}")
    print(f"decisions_unresolved = {result['unresolved']}")
    print(f"slicer_delay_shift_mean_ps = {np.mean(shift):.2f}")
    print(f"slicer_delay_shift_worst_ps = {shift[np.argmax(np.abs(shift))]:.2f}")

    if not args.measure_only:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    if result["differ"] or result["unresolved"]:
        progress("the replay's decisions differ from the lane's")
        return 1
    progress("every decision of the replay matches the lane's")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, KeyError) as problem:
        progress(f"failed: {problem}")
        sys.exit(1)
