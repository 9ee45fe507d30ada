#!/usr/bin/env python3
# Figures of the lane logic's hierarchical flow run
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


DESIGNS = ("block", "top")
CORNERS = ("slow", "fast")
STAGES = ("synthesis", "floorplan", "place", "cts", "global_route", "detailed_route", "finish", "abstract",
          "timing")


def synth_cells(path):
    text = read(path)
    # Yosys prints the count, then the area where it has Liberty
    counts = re.findall(r"^\s*(\d+)\s+(?:\S+\s+)?cells\s*$", text, re.M)
    if not counts:
        raise ReportError(f"{path}: no cell count")
    return int(counts[0])


def instances(path, cell):
    counts = re.findall(rf"^\s*(\d+)\s+(?:\S+\s+)?{re.escape(cell)}\s*$", read(path), re.M)
    if len(counts) != 1 or int(counts[0]) < 1:
        raise ReportError(f"{path}: {len(counts)} counts of {cell}")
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


def drc_violations(metrics_path, drc_path):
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


def antenna_violations(path):
    lines = [line for line in read(path).splitlines() if line.startswith("antenna violations")]
    if len(lines) != 1:
        raise ReportError(f"{path}: {len(lines)} lines of antenna violations")
    match = re.fullmatch(r"antenna violations (\d+)\s*", lines[0])
    if not match:
        raise ReportError(f"{path}: unparsed line {lines[0]!r}")
    return int(match.group(1))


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


def step_times(path):
    # Add up the timed steps by design and stage, and keep the largest resident size
    pattern = re.compile(r"^design = (\S+) stage = (\S+) cpu_user_s = (\S+) cpu_system_s = (\S+) "
                         r"wall_s = (\S+) peak_kb = (\S+)$")
    cpu = {}
    wall = peak_kb = 0.0
    for line_number, line in enumerate(read(path).splitlines(), 1):
        if not line.strip():
            continue
        where = f"{path}:{line_number}"
        match = pattern.match(line)
        if not match:
            raise ReportError(f"{where}: unparsed line {line!r}")
        design, stage = match.group(1, 2)
        if design not in DESIGNS or stage not in STAGES:
            raise ReportError(f"{where}: unknown step {design} {stage}")
        user, system, elapsed, resident = (number(value, where) for value in match.group(3, 4, 5, 6))
        cpu[design, stage] = cpu.get((design, stage), 0.0) + user + system
        wall += elapsed
        peak_kb = max(peak_kb, resident)
    missing = [stage for stage in STAGES if not any(key[1] == stage for key in cpu)]
    if missing:
        raise ReportError(f"{path}: no timed step of {', '.join(missing)}")
    return cpu, wall, peak_kb


def corner_file(text):
    corner, separator, path = text.partition("=")
    if not separator or corner not in CORNERS or not path:
        raise argparse.ArgumentTypeError(f"expected slow=FILE or fast=FILE, got {text!r}")
    return corner, path


def design_figures(args, design):
    option = lambda name: getattr(args, f"{design}_{name}")
    slack_files = dict(option("slack"))
    if sorted(slack_files) != sorted(CORNERS):
        raise ReportError(f"need --{design}-slack slow=FILE and --{design}-slack fast=FILE")
    result = {}
    for corner in CORNERS:
        slacks = worst_slacks(slack_files[corner])
        result[f"setup_slack_{corner}_ns"] = slacks["setup"]
        result[f"hold_slack_{corner}_ns"] = slacks["hold"]
    result["derate_pct"] = derate_pct(option("sdc"))
    result["antenna_violations"] = antenna_violations(option("antenna"))
    drc = drc_violations(option("route_metrics"), option("drc"))
    result["route_violations"] = drc + result["antenna_violations"]
    result["cells"] = synth_cells(option("synth_stat"))
    return result


def rounded(name, value):
    if name.endswith("_ns"):
        return round(value, 4)
    if name.endswith("_pct"):
        return round(value, 3)
    return value


def figures(args):
    own = {design: design_figures(args, design) for design in DESIGNS}

    # Take the worse of the block's run and the top's
    result = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            name = f"{check}_slack_{corner}_ns"
            result[name] = min(own[design][name] for design in DESIGNS)
    result["derate_pct"] = min(own[design]["derate_pct"] for design in DESIGNS)
    result["route_violations"] = max(own[design]["route_violations"] for design in DESIGNS)

    # Print each design's own figures beside them
    for design in DESIGNS:
        for name, value in own[design].items():
            result[f"{design}_{name}"] = value

    # Count the cells with the top's lane blocks replaced by their contents
    lanes = instances(args.top_synth_stat, args.block_name)
    result["lanes"] = lanes
    result["cells"] = own["top"]["cells"] - lanes + lanes * own["block"]["cells"]

    cpu, wall, peak_kb = step_times(args.times)
    for stage in STAGES:
        result[f"cpu_{stage}_s"] = round(sum(cpu.get((design, stage), 0.0) for design in DESIGNS), 1)
    for design in DESIGNS:
        result[f"{design}_cpu_s"] = round(sum(cpu.get((design, stage), 0.0) for stage in STAGES), 1)
    result["cpu_s"] = round(sum(cpu.values()), 1)
    result["wall_s"] = round(wall, 1)
    result["peak_mb"] = round(peak_kb / 1024.0, 1)
    return {name: rounded(name, value) for name, value in result.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the lane logic's hierarchical flow run")
    parser.add_argument("--block-name", required=True)
    for design in DESIGNS:
        parser.add_argument(f"--{design}-synth-stat", required=True)
        parser.add_argument(f"--{design}-sdc", required=True)
        parser.add_argument(f"--{design}-route-metrics", required=True)
        parser.add_argument(f"--{design}-drc", required=True)
        parser.add_argument(f"--{design}-antenna", required=True)
        parser.add_argument(f"--{design}-slack", type=corner_file, action="append", required=True)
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
