"""Datasheet of the lane from a signoff run."""

import argparse
import csv
import datetime
import itertools
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "iwashi.toml"
PENDING = ROOT / "signoff" / "pending"
LANE = ROOT / "circuits" / "lane.sp"
README = ROOT / "README.md"
LOGIC_DOC = ROOT / "doc" / "logic.md"
LOGIC_RTL = ROOT / "rtl" / "iwashi_logic.sv"
OUT = ROOT / "doc" / "datasheet.md"
LANES_PER_GROUP = 8
SUPPLIES = ("vdd_tx", "vdd_rx", "vdd_ck")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# What each bench simulates
VIEWS = {
    "lane": "transistor lane, CTLE extracted",
    "ctle": "transistors, CTLE extracted",
    "model": "model with the logic",
    "slicer": "schematic, mismatch samples",
    "clock": "schematic",
    "dac": "schematic",
    "logic": "RTL against the model",
    "reset": "RTL in Icarus",
    "flow": "routed logic (OpenROAD)",
}

# Figures that the lane bench prints from its model and its clock deck rather than from the transistor lane
FIGURE_VIEWS = {
    "lane.train_us": "model with the logic, in the lane bench",
    "lane.lanes_trained": "model with the logic, in the lane bench",
    "lane.timing_margin_ui": "model with the logic, in the lane bench",
    "lane.mid_phase_error_ui": "schematic clock deck, in the lane bench",
    "lane.trim_span_ps": "schematic clock deck, in the lane bench",
}

# Figures of the lane bench's log beside its rows
LANE_FIGURES = ("opening_at_clock_mv", "lane0_boost", "lane0_vt", "lane0_delay", "cpu_s", "energy_pj_per_bit") + tuple(
    f"energy_{supply}_pj_per_bit" for supply in SUPPLIES)


class DatasheetError(Exception):
    pass


def progress(text):
    print(f"datasheet: {text}", file=sys.stderr, flush=True)


# Configuration

def load_config(path=CONFIG):
    """Corners and rows of the configuration with its included limits."""
    tables = []
    queue = [Path(path)]
    while queue:
        current = queue.pop()
        if not current.is_file():
            raise DatasheetError(f"no configuration {current}")
        with open(current, "rb") as handle:
            table = tomllib.load(handle)
        tables.append(table)
        if "include" in table:
            includes = table["include"] if isinstance(table["include"], list) else [table["include"]]
            queue.extend(ROOT / name for name in includes)
    # Put the included (locked) rows ahead of the configuration's own
    tables.reverse()
    corners = [corner for table in tables for corner in table.get("corner", [])]
    rows = {row["name"]: row for table in tables for row in table.get("spec", [])}
    if not corners or not rows:
        raise DatasheetError(f"{path} and its includes hold no corners or no rows")
    return corners, rows


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return "reported"


# Signoff's run

def read_values(run):
    """Signoff's values by row and corner."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"no {path}: run signoff first")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: unreadable value {line['value']!r} of row {line['row']}") from None
            values.setdefault(line["row"], {}).setdefault(line["where"], []).append(value)
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def read_status(run):
    """Signoff's status of each row, by the row's description."""
    path = Path(run) / "spec" / "table.md"
    if not path.is_file():
        raise DatasheetError(f"no {path}: run signoff first")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise DatasheetError(f"{path} holds no row table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Status" not in header:
        raise DatasheetError(f"{path} has no Status column")
    status = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: unreadable line {line!r}")
        status[cells[0]] = cells[header.index("Status")]
    return status


def read_log_figures(path, names):
    """Figures printed as 'name = number' in a bench's log, each of the given names required."""
    if not Path(path).is_file():
        raise DatasheetError(f"no {path}")
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = re.match(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", line)
        if match:
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path} does not print {', '.join(missing)}")
    return {name: found[name] for name in names}


def run_identity(run):
    """Commit and date of a run, from the clone that holds it."""
    values = Path(run) / "spec" / "values.csv"
    when = datetime.datetime.fromtimestamp(values.stat().st_mtime, datetime.timezone.utc)
    try:
        commit = subprocess.run(["git", "-C", str(Path(run).resolve()), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise DatasheetError(f"{run} is not inside a git clone, so its commit is unknown") from None
    return commit, when.strftime("%Y-%m-%d %H:%M UTC")


# Pins and registers

def expand(name):
    """Pin names of a pattern such as trim_{a,b}{p,z}[4:0]."""
    parts = re.split(r"(\{[^}]*\}|\[\d+:\d+\])", name)
    choices = []
    for part in parts:
        if part.startswith("{"):
            choices.append(part[1:-1].split(","))
        elif part.startswith("["):
            high, low = map(int, part[1:-1].split(":"))
            step = -1 if high >= low else 1
            choices.append([str(bit) for bit in range(high, low + step, step)])
        else:
            choices.append([part])
    return ["".join(combination) for combination in itertools.product(*choices)]


def markdown_section(path, heading):
    text = Path(path).read_text()
    match = re.search(rf"^## {re.escape(heading)}\n(.*?)(?=^## |\Z)", text, re.S | re.M)
    if not match:
        raise DatasheetError(f"{path} has no section {heading}")
    return match[1]


def table_lines(section, path, heading):
    lines = [line for line in section.splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{path}, {heading}: no table")
    return lines


def pin_table(readme=README, lane=LANE):
    """The README's pin table, checked against the lane subcircuit's ports."""
    lines = table_lines(markdown_section(readme, "Pins of the lane"), readme, "Pins of the lane")
    named = []
    for line in lines[2:]:
        first = line.strip("|").split("|")[0]
        for name in re.findall(r"`([^`]+)`", first):
            named.extend(expand(name))
    text = Path(lane).read_text()
    match = re.search(r"^\.subckt lane\s*\n((?:\+.*\n)+)", text, re.M)
    if not match:
        raise DatasheetError(f"{lane} has no lane subcircuit")
    ports = match[1].replace("+", " ").split()
    if sorted(named) != sorted(ports):
        extra = sorted(set(named) - set(ports))
        absent = sorted(set(ports) - set(named))
        raise DatasheetError(f"the README's pin table and {lane.name} disagree: only in the table {extra}, "
                             f"only in the netlist {absent}")
    return lines


def register_table(doc=LOGIC_DOC, rtl=LOGIC_RTL):
    """The logic page's register map with its notes, checked against the addresses in the RTL."""
    section = markdown_section(doc, "Register map")
    lines = table_lines(section, doc, "Register map")
    addresses = {name: int(value, 16) for name, value in
                 re.findall(r"localparam logic \[7:0\] ADDR_(\w+)\s*=\s*8'h([0-9A-Fa-f]+)", Path(rtl).read_text())}
    if not addresses:
        raise DatasheetError(f"{rtl} defines no register addresses")
    listed = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if re.fullmatch(r"0x[0-9A-Fa-f]+", cells[0]):
            listed[cells[1]] = int(cells[0], 16)
    fixed = {name: value for name, value in addresses.items() if name != "LANE_BASE"}
    if listed != fixed:
        raise DatasheetError(f"the register map of {doc.name} and the addresses of {rtl.name} disagree: "
                             f"{sorted(set(listed.items()) ^ set(fixed.items()))}")
    return section.strip().splitlines()


# Page

def number(value):
    if value is None:
        return ""
    if value == int(value) or abs(value) >= 1e4:
        return f"{value:.0f}"
    return f"{value:.4g}"


def corner_cell(values, row, corner):
    """A row's value at a corner, or the range over its mismatch samples there."""
    found = [value for where, listed in values.get(row, {}).items()
             if where == corner or where.startswith((corner + " ", corner + ","))
             for value in listed]
    if not found:
        return ""
    if len(found) == 1:
        return number(found[0])
    return f"{number(min(found))} to {number(max(found))} ({len(found)} samples)"


def results_table(rows, corners, values, status):
    names = [corner["name"] for corner in corners]
    out = ["| Row | Limit | Unit | " + " | ".join(names) + " | View | Signoff's status |",
           "|---|---|---|" + "---|" * len(names) + "---|---|"]
    for name, row in rows.items():
        bench = row["figure"].split(".")[0]
        if bench not in VIEWS:
            raise DatasheetError(f"row {name} reads bench {bench}, whose view is not described")
        about = row.get("about", name)
        limit = limit_text(row) + (" (stretch)" if row.get("stretch") else "")
        cells = " | ".join(corner_cell(values, name, corner) for corner in names)
        view = FIGURE_VIEWS.get(row["figure"], VIEWS[bench])
        out.append(f"| {about} | {limit} | {row.get('unit', '')} | {cells} | {view} | "
                   f"{status.get(about, 'not in the run')} |")
    return out


def energy_table(lane_logs):
    out = ["| Corner | Transmit | Receive | Clock | Lane total | Clock shared over 8 lanes | Lane with shared clock |",
           "|---|---|---|---|---|---|---|"]
    for corner, figures in lane_logs.items():
        tx, rx, ck = (figures[f"energy_{supply}_pj_per_bit"] for supply in SUPPLIES)
        out.append(f"| {corner} | {tx:.2f} | {rx:.2f} | {ck:.2f} | {figures['energy_pj_per_bit']:.2f} | "
                   f"{ck / LANES_PER_GROUP:.2f} | {tx + rx + ck / LANES_PER_GROUP:.2f} |")
    return out


def lane_table(lane_logs):
    out = ["| Corner | Opening about the trained thresholds where the slicers sample (mV) | Lane 0's codes "
           "(boost, VT, delay) | Bench CPU (s) |", "|---|---|---|---|"]
    for corner, figures in lane_logs.items():
        codes = ", ".join(str(int(figures[f"lane0_{name}"])) for name in ("boost", "vt", "delay"))
        out.append(f"| {corner} | {figures['opening_at_clock_mv']:.1f} | {codes} | {figures['cpu_s']:.0f} |")
    return out


def conditions_table(corners):
    out = ["| Corner | Process | Supply (V) | Temperature (°C) | Resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in corners:
        out.append(f"| {corner['name']} | {corner.get('process', 'tt')} | {corner['vdd']:g} | {corner['temp']:g} | "
                   f"{corner.get('res', 'typical')} |")
    return out


def pending_rows(path=PENDING):
    if not Path(path).is_file():
        raise DatasheetError(f"no {path}")
    out = ["| Item | Reason |", "|---|---|"]
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        key, _, reason = line.partition("  ")
        if not reason.strip():
            raise DatasheetError(f"{path}: row {key!r} gives no reason")
        out.append(f"| `{key.strip()}` | {reason.strip()} |")
    return out


def page(corners, rows, values, status, lane_logs, commit, when):
    volts = [corner["vdd"] for corner in corners]
    temps = [corner["temp"] for corner in corners]
    text = [
        "# iwashi-pam datasheet",
        "",
        f"Generated by `benches/datasheet.py` (`make datasheet`) from the run of `signoff run signoff/iwashi.toml` "
        f"on commit {commit}, finished {when}. Do not edit by hand.",
        "",
        "iwashi-pam is a PAM4 die-to-die lane on SKY130 for chiplets on an organic package. Each differential lane "
        "carries 2 GBd (4 Gb/s) over a 12 mm package trace with a forwarded 1 GHz clock, equalises with one "
        "source-degenerated CTLE and decides with six StrongARM slicers, with no DFE and no clock recovery. One "
        "logic block trains a group of 8 lanes.",
        "",
        "## Operating conditions",
        "",
        f"The lane is specified from {min(volts):g} to {max(volts):g} V and from {min(temps):g} to {max(temps):g} °C. "
        "Every row below is held at the locked corners that it names:",
        "",
        *conditions_table(corners),
        "",
        "## Pins",
        "",
        *pin_table(),
        "",
        "## Registers",
        "",
        *register_table(),
        "",
        "## Training",
        "",
        "Training starts after reset while CONTROL bit 0 is set, and writing 1 to CONTROL bit 1 starts it again "
        "(`doc/logic.md`). The codes that it finds hold for the die temperature and supply at which it ran. The "
        "delay code follows the clock path's untracked delay, which moves with temperature, so restart training "
        "with CONTROL bit 1 after the die temperature moves. At the slow process corner the logic chose delay code "
        "5 at 125 °C and 4 at -40 °C, with boost 1 and VT 19 at both. The transistor lane at -40 °C with the codes "
        "trained at 125 °C, and at 125 °C with those trained at -40 °C, was error-free over 254 bits, which proves "
        "no low error rate (lane decks with the other corner's codes on commit b7f9572, schematic with the CTLE "
        "extracted). These two runs, at the slow corner alone, are all that the project has run of codes kept "
        "across a change of temperature.",
        "",
        "## Results",
        "",
        "Each figure is signoff's, at the corner of its column. The view says what was simulated: the transistor "
        "lane and the CTLE bench simulate the CTLE's Magic extraction (capacitance only) with every other block as "
        "its schematic, the model rows come from the statistical model trained by the logic, and the logic rows "
        "from RTL simulation. Signoff calls every figure of this configuration schematic, because it is of kind "
        "models. A short transistor run proves no low error rate, so the PRBS rows count 254 simulated bits, and "
        "the timing margin is the model's estimate.",
        "",
        *results_table(rows, corners, values, status),
        "",
        "## Energy per bit",
        "",
        "Energy is the charge drawn from each supply over the 127 PRBS symbols of the transistor lane, times vdd, "
        "over 254 bits (pJ/bit). The clock supply feeds the forwarded-clock driver, the clock receiver, converter "
        "and DLL, which a group of 8 lanes shares, and also each lane's delay trim and buffers. The shared column "
        "divides the whole clock supply by 8, so it counts the per-lane trim and buffers at an eighth too and "
        "reads low by up to seven eighths of their share.",
        "",
        *energy_table(lane_logs),
        "",
        "## Lane figures beside the rows",
        "",
        *lane_table(lane_logs),
        "",
        "## Open items",
        "",
        "These items stand in `signoff/pending`, each with its reason. Signoff runs and prints them, and they "
        "gate nothing until they are met.",
        "",
        *pending_rows(),
        "",
    ]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from a signoff run of signoff/iwashi.toml.")
    parser.add_argument("--run", default="build/signoff/iwashi", help="signoff's folder of the run")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        run = Path(args.run)
        corners, rows = load_config()
        values = read_values(run)
        status = read_status(run)
        lane_logs = {}
        for corner in corners:
            log = run / "spec" / "lane" / corner["name"] / "command.log"
            progress(f"reading {log}")
            lane_logs[corner["name"]] = read_log_figures(log, LANE_FIGURES)
        commit, when = run_identity(run)
        text = page(corners, rows, values, status, lane_logs, commit, when)
    except (DatasheetError, OSError, KeyError, ValueError) as problem:
        progress(f"failed: {problem}")
        return 1
    Path(args.out).write_text(text)
    progress(f"wrote {args.out} from the run of {commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
