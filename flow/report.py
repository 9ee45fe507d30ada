#!/usr/bin/env python3
# Figures of the lane logic's flow run
import argparse
import json
import math
import re
import sys


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: not a number: {text!r}")
    if not math.isfinite(value):
        raise ReportError(f"{where}: not finite: {text!r}")
    return value


def synth_cells(path):
    text = read(path)
    # Yosys prints the count, then the area where it has Liberty
    counts = re.findall(r"^\s*(\d+)\s+(?:\S+\s+)?cells\s*$", text, re.M)
    if not counts:
        raise ReportError(f"{path}: no cell count")
    return int(counts[0])


def derate_pct(path):
    # Take the smallest margin of any derate, and insist on one early and one late for every delay
    margins = []
    global_sides = set()
    commands = read(path).replace("\\\n", " ").splitlines()
    for line in commands:
        if not line.startswith("set_timing_derate"):
            continue
        where = f"{path}: {line!r}"
        words = line.split()[1:]
        flags = [word for word in words if word.startswith("-")]
        values = [word for word in words if not word.startswith("-")]
        sides = [flag for flag in flags if flag in ("-early", "-late")]
        if len(sides) != 1 or not values:
            raise ReportError(f"{where}: unparsed derate")
        value = number(values[0], where)
        if sides[0] == "-early":
            margins.append((1.0 - value) * 100.0)
        else:
            margins.append((value - 1.0) * 100.0)
        if flags == sides and len(values) == 1:
            global_sides.add(sides[0])
    if global_sides != {"-early", "-late"}:
        raise ReportError(f"{path}: no early and late derate on every delay")
    return min(margins)


def route_violations(metrics_path, drc_path):
    try:
        metrics = json.loads(read(metrics_path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics_path}: not JSON: {error}")
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise ReportError(f"{metrics_path}: no {key}")
    count = metrics[key]
    if not isinstance(count, int) or count < 0:
        raise ReportError(f"{metrics_path}: {key} is not a count: {count!r}")
    markers = sum(1 for line in read(drc_path).splitlines() if line.startswith("violation type:"))
    if markers != count:
        raise ReportError(f"{drc_path}: {markers} markers against {count} in {metrics_path}")
    return count


def worst_slacks(path):
    text = read(path)
    units = re.findall(r"^\s*time\s+(\S+)\s*$", text, re.M)
    if units != ["1ns"]:
        raise ReportError(f"{path}: time unit {units!r}, not 1ns")
    slacks = {}
    for kind, name in (("max", "setup"), ("min", "hold")):
        lines = [line for line in text.splitlines() if line.startswith(f"worst slack {kind}")]
        if len(lines) != 1:
            raise ReportError(f"{path}: {len(lines)} lines of worst slack {kind}")
        words = lines[0].split()
        if len(words) != 4:
            raise ReportError(f"{path}: unparsed line {lines[0]!r}")
        slacks[name] = number(words[3], path)
    return slacks


def cpu_seconds(path):
    # Add up every timed step
    pattern = re.compile(r"^cpu_user_s = (\S+) cpu_system_s = (\S+) wall_s = (\S+)$")
    cpu = wall = 0.0
    steps = 0
    for line_number, line in enumerate(read(path).splitlines(), 1):
        if not line.strip():
            continue
        match = pattern.match(line)
        if not match:
            raise ReportError(f"{path}:{line_number}: unparsed line {line!r}")
        user, system, elapsed = (number(value, f"{path}:{line_number}") for value in match.groups())
        cpu += user + system
        wall += elapsed
        steps += 1
    if steps == 0:
        raise ReportError(f"{path}: no timed step")
    return cpu, wall


def corner_file(text):
    corner, separator, path = text.partition("=")
    if not separator or corner not in ("slow", "fast") or not path:
        raise argparse.ArgumentTypeError(f"expected slow=FILE or fast=FILE, got {text!r}")
    return corner, path


def figures(args):
    slack_files = dict(args.slack)
    if sorted(slack_files) != ["fast", "slow"]:
        raise ReportError("need --slack slow=FILE and --slack fast=FILE")
    result = {}
    for corner in ("slow", "fast"):
        slacks = worst_slacks(slack_files[corner])
        result[f"setup_slack_{corner}_ns"] = round(slacks["setup"], 4)
        result[f"hold_slack_{corner}_ns"] = round(slacks["hold"], 4)
    result["derate_pct"] = round(derate_pct(args.sdc), 3)
    result["route_violations"] = route_violations(args.route_metrics, args.drc)
    result["cells"] = synth_cells(args.synth_stat)
    cpu, wall = cpu_seconds(args.times)
    result["cpu_s"] = round(cpu, 1)
    result["wall_s"] = round(wall, 1)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--synth-stat", required=True)
    parser.add_argument("--sdc", required=True)
    parser.add_argument("--route-metrics", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--slack", type=corner_file, action="append", required=True)
    parser.add_argument("--times", required=True)
    args = parser.parse_args(argv)
    try:
        result = figures(args)
    except ReportError as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
