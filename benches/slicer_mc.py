"""Slicer offset over mismatch."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "runs" / "slicer-mc"
DOC = ROOT / "doc" / "slicer_mc.md"
PLOT = ROOT / "doc" / "slicer_mc.png"
LIMITS = ROOT / "signoff" / "iwashi.limits.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
ROWS = ("slicer_offset", "slicer_offset_sigma", "slicer_trim_range")
FIGURES = ("offset_untrimmed_mv", "offset_trimmed_mv", "trim_code", "trim_range_mv", "trim_step_mv", "clk_to_q_ps")
STAMP_KEYS = ("commit", "tree", "started")
BIN_MV = 2.0
RESOLUTION_MV = 0.01

# The bench bisects the code 16 threshold within 100 mV of zero, so a sample near that edge is read short.
SEARCH_EDGE_MV = 99.0

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>.+)_sample_(?P<index>[0-9]+)$")
WHERE_SAMPLE = re.compile(r"^(?P<corner>\S+) sample (?P<index>[0-9]+)$")


class ReadError(Exception):
    pass


def progress(text):
    sys.stdout.write(f"slicer_mc: {text}\n")
    sys.stdout.flush()


@dataclass
class Sample:
    index: int
    figures: dict

    def __getitem__(self, name):
        return self.figures[name]


@dataclass
class Corner:
    name: str
    samples: list
    verdicts: dict


# Statistics

def mean(values):
    if not values:
        raise ReadError("no values to average")
    return math.fsum(values) / len(values)


def sigma(values):
    """Sample standard deviation, with n - 1 as signoff's sigma statistic."""
    if len(values) < 2:
        raise ReadError("a sigma needs two values or more")
    centre = mean(values)
    return math.sqrt(math.fsum((value - centre) ** 2 for value in values) / (len(values) - 1))


def worst_magnitude(values):
    """Index and value of the largest magnitude, the first one on a tie."""
    if not values:
        raise ReadError("no values to search")
    index = max(range(len(values)), key=lambda position: (abs(values[position]), -position))
    return index, values[index]


def smallest(values):
    if not values:
        raise ReadError("no values to search")
    index = min(range(len(values)), key=lambda position: (values[position], position))
    return index, values[index]


def distinct(values, resolution):
    """Number of different values once rounded to the resolution."""
    return len({round(value / resolution) for value in values})


def histogram(values, width):
    """Bin edges on multiples of width and the count in each bin, lower edge included."""
    if not values:
        raise ReadError("no values to bin")
    if not width > 0:
        raise ReadError(f"bin width {width} is not positive")
    low = math.floor(min(values) / width)
    high = math.floor(max(values) / width)
    counts = [0] * (high - low + 1)
    for value in values:
        counts[math.floor(value / width) - low] += 1
    edges = [(low + step) * width for step in range(len(counts) + 1)]
    return edges, counts


# Reading the runs

def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReadError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReadError(f"{where}: {text} is not finite")
    return value


def read_log(path):
    """The bench's figures from one run log, each printed exactly once."""
    if not path.is_file():
        raise ReadError(f"{path}: no run log")
    text = path.read_text(errors="replace")
    if "no figures printed" in text:
        raise ReadError(f"{path}: the bench printed no figures (a decision, impedance or timing measure failed)")
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name = match.group(1)
        if name in figures:
            raise ReadError(f"{path}: {name} printed twice")
        figures[name] = parse_number(match.group(2), f"{path}: {name}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ReadError(f"{path}: {', '.join(missing)} not printed")
    return figures


def read_samples(folder, corner, count):
    """Every sample's figures, 1 to count, and no other sample folder."""
    runs = folder / "spec" / "slicer"
    if not runs.is_dir():
        raise ReadError(f"{runs}: no slicer runs")
    found = set()
    for path in runs.iterdir():
        match = SAMPLE_FOLDER.match(path.name)
        if match and match.group("corner") == corner:
            found.add(int(match.group("index")))
    expected = set(range(1, count + 1))
    if found != expected:
        missing = sorted(expected - found)
        extra = sorted(found - expected)
        raise ReadError(f"{runs}: samples missing {missing[:10]}, unexpected {extra[:10]} (expected 1 to {count})")
    return [Sample(index, read_log(runs / f"{corner}_sample_{index}" / "run.log")) for index in sorted(found)]


def check_values(folder, corner, samples):
    """Compare signoff's per-sample slicer_offset values with the run logs."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise ReadError(f"{path}: no values from signoff")
    values = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("row") != "slicer_offset":
                continue
            match = WHERE_SAMPLE.match(row.get("where") or "")
            if not match or match.group("corner") != corner:
                continue
            values[int(match.group("index"))] = parse_number(row.get("value") or "", f"{path}: {row.get('where')}")
    if set(values) != {sample.index for sample in samples}:
        raise ReadError(f"{path}: slicer_offset holds {len(values)} samples at {corner}, the logs {len(samples)}")
    for sample in samples:
        logged = sample["offset_trimmed_mv"]
        if abs(values[sample.index] - logged) > 1e-4 * max(1.0, abs(logged)):
            raise ReadError(f"{path}: {corner} sample {sample.index} is {values[sample.index]}, its log {logged}")


def read_verdicts(folder, abouts):
    """signoff's table rows for the slicer rows, as printed."""
    path = folder / "spec" / "table.md"
    if not path.is_file():
        raise ReadError(f"{path}: no table from signoff")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("| Row |"):
        raise ReadError(f"{path}: no table header")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    verdicts = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise ReadError(f"{path}: row '{line}' has {len(cells)} cells, the header {len(header)}")
        entry = dict(zip(header, cells))
        for name, about in abouts.items():
            if entry["Row"] == about:
                verdicts[name] = entry
    missing = [name for name in abouts if name not in verdicts]
    if missing:
        raise ReadError(f"{path}: no row for {', '.join(missing)}")
    return verdicts


def read_stamp(path):
    if not path.is_file():
        raise ReadError(f"{path}: no record of the run's commit and start")
    stamp = {}
    for line in path.read_text().splitlines():
        key, equals, value = line.partition(" = ")
        if not equals or key not in STAMP_KEYS or key in stamp or not value.strip():
            raise ReadError(f"{path}: unreadable line '{line}'")
        stamp[key] = value.strip()
    if set(stamp) != set(STAMP_KEYS):
        raise ReadError(f"{path}: needs {', '.join(STAMP_KEYS)}")
    return stamp


def read_limits(path):
    with open(path, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise ReadError(f"{path}: no row {', '.join(missing)}")
    return rows


def sample_counts(text, names):
    """Samples expected at each corner, from one count or CORNER=COUNT pairs."""
    if "=" not in text:
        pairs = [(name, text) for name in names]
    else:
        pairs = [item.partition("=")[::2] for item in text.split(",")]
    counts = {}
    for name, count in pairs:
        if not count.isdigit() or int(count) < 2 or name in counts:
            raise ReadError(f"--samples: '{text}' is not a count of 2 or more for each corner")
        counts[name] = int(count)
    if set(counts) != set(names):
        raise ReadError(f"--samples: '{text}' does not give a count for each of {', '.join(names)}")
    return counts


def read_corner(runs, corner, count, abouts):
    folder = runs / corner
    if not folder.is_dir():
        raise ReadError(f"{folder}: no run at {corner}")
    samples = read_samples(folder, corner, count)
    check_values(folder, corner, samples)
    return Corner(corner, samples, read_verdicts(folder, abouts))


# Figures of a corner

def flags(sample, offset_max, range_min):
    reasons = []
    if abs(sample["offset_untrimmed_mv"]) > sample["trim_range_mv"]:
        reasons.append("offset before trim beyond its trim range")
    if abs(sample["offset_untrimmed_mv"]) >= SEARCH_EDGE_MV:
        reasons.append("offset before trim at the edge of the bench's search")
    if sample["trim_range_mv"] < range_min:
        reasons.append(f"trim range under {range_min:g} mV")
    if sample["offset_trimmed_mv"] > offset_max:
        reasons.append(f"offset after trim over {offset_max:g} mV")
    return reasons


def summary(corner, offset_max, range_min):
    before = [sample["offset_untrimmed_mv"] for sample in corner.samples]
    after = [sample["offset_trimmed_mv"] for sample in corner.samples]
    ranges = [sample["trim_range_mv"] for sample in corner.samples]
    worst_index, worst = worst_magnitude(after)
    narrow_index, narrow = smallest(ranges)
    flagged = [(sample, flags(sample, offset_max, range_min)) for sample in corner.samples]
    return {
        "samples": len(corner.samples),
        "mean": mean(before),
        "sigma": sigma(before),
        "worst": abs(worst),
        "worst_sample": corner.samples[worst_index].index,
        "range": narrow,
        "range_sample": corner.samples[narrow_index].index,
        "beyond": sum(1 for sample in corner.samples
                      if abs(sample["offset_untrimmed_mv"]) > sample["trim_range_mv"]),
        "flagged": [(sample, reasons) for sample, reasons in flagged if reasons],
        "distinct": (distinct(before, RESOLUTION_MV), distinct(after, RESOLUTION_MV)),
        "step": mean([sample["trim_step_mv"] for sample in corner.samples]),
        "clk_to_q": (min(sample["clk_to_q_ps"] for sample in corner.samples),
                     max(sample["clk_to_q_ps"] for sample in corner.samples)),
    }


# Page and plot

def plot(corners, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(1, len(corners), figsize=(2.6 * len(corners) + 0.6, 2.8), sharex=True, sharey=True,
                                   squeeze=False)
    for axis, corner in zip(axes[0], corners):
        for name, label, colour in (("offset_untrimmed_mv", "before trim", "tab:gray"),
                                    ("offset_trimmed_mv", "after trim, magnitude", "tab:blue")):
            values = [sample[name] for sample in corner.samples]
            edges, counts = histogram(values, BIN_MV)
            axis.stairs(counts, edges, fill=True, alpha=0.6, color=colour, label=label)
        axis.set_title(f"{corner.name}, {len(corner.samples)} samples", fontsize=9)
        axis.set_xlabel("offset (mV)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0][0].set_ylabel("samples", fontsize=8)
    axes[0][0].legend(fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def page(corners, stamp, limits, not_run):
    offset_max = limits["slicer_offset"]["max"]
    range_min = limits["slicer_trim_range"]["min"]
    figures = {corner.name: summary(corner, offset_max, range_min) for corner in corners}
    counts = ", ".join(f"{corner.name} {len(corner.samples)}" for corner in corners)
    tree = "" if stamp["tree"] == "clean" else " (with changes not committed)"
    lines = [
        "# Slicer offset over mismatch",
        "",
        f"Generated by benches/slicer_mc.py (`make slicer-mc`) from the `signoff sim` runs of the slicer bench "
        f"started {stamp['started']} on commit {stamp['commit']}{tree}. Do not edit by hand.",
        "Every figure comes from a schematic simulation in ngspice with the kit's mismatch models, one mismatch "
        "sample a run of benches/slicer.sp. signoff calls these figures schematic. The CTLE at rest beside the "
        "slicer is its Magic extraction, and every other block is its schematic. "
        f"Samples read: {counts}.",
        "",
        "The bench finds the slicer's input threshold by bisection at trim code 16 (the offset before trim), sets "
        "the trim with the input shorted in five steps, and finds the threshold again at the code found (the "
        "offset after trim, a magnitude) and at codes 0 and 31. The trim range is the smaller of the two spans "
        "from the code 16 threshold to the end codes. The sigma is taken with n - 1, as signoff's sigma statistic.",
        "",
        "| Corner | Samples | Mean before trim (mV) | Sigma before trim (mV) | Worst offset after trim (mV) "
        "| Smallest trim range (mV) | Beyond the trim range | Trim step, mean (mV) "
        "| Distinct offsets before / after trim | Clock to output (ps) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        result = figures[corner.name]
        lines.append(
            f"| {corner.name} | {result['samples']} | {result['mean']:.2f} | {result['sigma']:.2f} "
            f"| {result['worst']:.2f} (sample {result['worst_sample']}) "
            f"| {result['range']:.1f} (sample {result['range_sample']}) | {result['beyond']} "
            f"| {result['step']:.2f} | {result['distinct'][0]} / {result['distinct'][1]} "
            f"| {result['clk_to_q'][0]:.0f} to {result['clk_to_q'][1]:.0f} |")
    lines += [
        "",
        "The offsets are read to 0.01 mV when the distinct ones are counted. A bisection of a smoothly spread "
        "threshold gives nearly as many distinct offsets as samples, so a small count shows that the bench's "
        "searches end on the same few points. Sample n runs with ngspice's seed n at every corner.",
    ]
    if not_run:
        lines += ["", f"Not run here: {', '.join(not_run)}."]

    lines += [
        "",
        "## Verdicts",
        "",
        "The verdicts are signoff's, quoted from the table that each corner's run printed. The row "
        "slicer_trim_range has no samples, so signoff judges it on the run without mismatch, and the smallest "
        "sample above is reported beside it.",
        "",
        "| Corner | Row | Limit | Worst | Unit | Where | Status |",
        "|---|---|---|---|---|---|---|",
    ]
    # Quote signoff's rows
    for corner in corners:
        for name in ROWS:
            entry = corner.verdicts[name]
            lines.append(f"| {corner.name} | {name} | {entry['Limit']} | {entry['Worst']} | {entry['Unit']} "
                         f"| {entry['Where']} | {entry['Status']} |")

    lines += ["", "## Flagged samples", ""]
    flagged = [(corner.name, sample, reasons) for corner in corners
               for sample, reasons in figures[corner.name]["flagged"]]
    lines.append(
        f"A sample is listed here when its offset before trim exceeds its trim range or reaches {SEARCH_EDGE_MV:g} mV "
        f"(the edge of the bench's search), its trim range is under {range_min:g} mV, or its offset after trim is over "
        f"{offset_max:g} mV. The trim range is the smaller direction, so a sample beyond it may still trim in the "
        "other direction, as its offset after trim shows.")
    lines.append("")
    if flagged:
        lines += ["| Corner | Sample | Before trim (mV) | After trim (mV) | Trim code | Trim range (mV) | Reason |",
                  "|---|---|---|---|---|---|---|"]
        for corner, sample, reasons in flagged:
            lines.append(f"| {corner} | {sample.index} | {sample['offset_untrimmed_mv']:.2f} "
                         f"| {sample['offset_trimmed_mv']:.2f} | {sample['trim_code']:.0f} "
                         f"| {sample['trim_range_mv']:.1f} | {'; '.join(reasons)} |")
    else:
        lines.append("No sample was flagged.")

    lines += ["", "## Histogram", "",
              f"Offset before and after trim at each corner, in {BIN_MV:g} mV bins.", "",
              "![Slicer offset before and after trim](slicer_mc.png)", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners to read, with commas")
    parser.add_argument("--samples", default="200",
                        help="samples expected at every corner, or at each as CORNER=COUNT with commas")
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--plot", type=Path, default=PLOT)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    arguments = parser.parse_args(argv)

    names = [name for name in arguments.corners.split(",") if name]
    unknown = [name for name in names if name not in CORNERS]
    if unknown or not names:
        parser.error(f"corners must be among {', '.join(CORNERS)}")
    try:
        counts = sample_counts(arguments.samples, names)
    except ReadError as error:
        parser.error(str(error))
    # Read every corner before writing anything
    try:
        limits = read_limits(arguments.limits)
        abouts = {name: limits[name]["about"] for name in ROWS}
        stamp = read_stamp(arguments.runs / "stamp.txt")
        corners = []
        for name in names:
            progress(f"reading {counts[name]} samples at {name}")
            corners.append(read_corner(arguments.runs, name, counts[name], abouts))
        text = page(corners, stamp, limits, [name for name in CORNERS if name not in names])
    except ReadError as error:
        progress(f"failed: {error}")
        return 1

    # Write the page and the histogram
    arguments.doc.write_text(text)
    progress(f"wrote {arguments.doc}")
    plot(corners, arguments.plot)
    progress(f"wrote {arguments.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
