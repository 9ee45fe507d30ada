"""Block benches at the crossed corners."""

import argparse
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS_FILE = ROOT / "signoff" / "iwashi.limits.toml"
RUNS = ROOT / "build" / "runs" / "crossings"
DOC = ROOT / "doc" / "crossings.md"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typical", "low", "high")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str
    about: str

    def __str__(self):
        text = f"{self.process}, {self.vdd:g} V, {self.temp:g} C"
        return text if self.passives == "typical" else f"{text}, res and cap {self.passives}"


@dataclass(frozen=True)
class Bench:
    name: str
    deck: str
    figures: tuple
    post: str = ""
    minutes: int = 30


@dataclass(frozen=True)
class Limit:
    low: float = None
    high: float = None
    magnitude: bool = False
    source: str = ""

    def holds(self, value):
        if value is None or math.isnan(value):
            return False
        if self.magnitude:
            value = abs(value)
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def __str__(self):
        name = "magnitude " if self.magnitude else ""
        if self.low is not None and self.high is not None:
            return f"{name}{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"{name}>= {self.low:g}"
        return f"{name}<= {self.high:g}"


# Crossings that the supply (1.8 V +-5 %) and temperature (-40 to 125 C) ranges allow beyond the locked corners
CROSSINGS = (
    Crossing("ss_cold_rclow", "ss", 1.71, -40, "low", "slow transistors cold with low-resistance poly and cap"),
    Crossing("ff_hot_low", "ff", 1.71, 125, "low", "fast transistors hot at low supply"),
    Crossing("sf_tt", "sf", 1.8, 27, "typical", "slow nfet, fast pfet"),
    Crossing("fs_tt", "fs", 1.8, 27, "typical", "fast nfet, slow pfet"),
    Crossing("sf_hot", "sf", 1.71, 125, "typical", "slow nfet, fast pfet, hot at low supply"),
    Crossing("fs_hot", "fs", 1.71, 125, "typical", "fast nfet, slow pfet, hot at low supply"),
    Crossing("ss_hot_rclow", "ss", 1.71, 125, "low", "slow transistors with low-resistance poly and cap"),
    Crossing("ff_cold_rchigh", "ff", 1.89, -40, "high", "fast transistors with high-resistance poly and cap"),
)

BENCHES = (
    Bench("tx", "benches/tx.sp", (
        "level0_mv", "level1_mv", "level2_mv", "level3_mv", "rlm", "symbol_errors", "zout_up_ohm", "zout_down_ohm",
        "ui_error_b1_ps", "ui_error_b0_ps", "clock_skew_ps", "clock_level_mv", "clk250_delay_ps", "clk125_toggles",
        "p_sst_mw", "p_ser_mw", "p_clk_mw", "p_tx_mw", "crossing_failures")),
    Bench("tx_sst_z", "benches/tx_sst_z.sp", ("voc0", "voc1", "voc2", "voc3", "zout_min_ohm", "zout_max_ohm")),
    Bench("tx_ser4_margin", "benches/tx_ser4_margin.sp", ("setup_margin_ps", "hold_margin_ps")),
    Bench("rx_digital", "benches/rx_digital.sp", (
        "words_checked", "symbols_checked", "symbol_errors", "outputs_unstable_in_window")),
    Bench("ctle", "benches/ctle.sp", (
        "boost_top_db", "boost_low_db", "zero_top_mhz", "pole_degen_ghz", "pole_out_ghz", "rlm", "tail_vds_mv",
        "dc_gain", "out_cm_v"), post="benches/ctle_fit.py"),
    Bench("slicer", "benches/slicer.sp", (
        "offset_trimmed_mv", "offset_untrimmed_mv", "trim_range_mv", "trim_step_mv", "clk_to_q_ps")),
    Bench("clock", "benches/clock.sp", (
        "trim_span_ps", "mid_phase_error_ui", "phase_code0_ui", "phase_code4_ui", "phase_code8_ui", "phase_code12_ui",
        "phase_code15_ui", "phase_b_code8_ui", "duty_clk_pct", "duty_clkb_pct", "clkb_skew_ps", "untracked_ps")),
    Bench("dac", "benches/dac.sp", ("full_scale_mv", "step_mv", "monotonic", "cm_error_mv")),
)

# Block budgets of the architecture, held at every crossing
# Power budgets are stated at the typical corner only, so the power figures are printed and not judged here.
SST = "architecture, Blocks, SST driver"
BUDGETS = {
    "tx.rlm": [Limit(low=0.95, source=SST)],
    "tx.symbol_errors": [Limit(high=0, source="transmitter bench, levels decided at the receive pads")],
    "tx.zout_up_ohm": [Limit(42.5, 57.5, source=SST)],
    "tx.zout_down_ohm": [Limit(42.5, 57.5, source=SST)],
    "tx.ui_error_b1_ps": [Limit(high=10, magnitude=True, source="architecture, Blocks, TX half-rate mux")],
    "tx.ui_error_b0_ps": [Limit(high=10, magnitude=True, source="architecture, Blocks, TX half-rate mux")],
    "tx.crossing_failures": [Limit(high=0, source="transmitter bench, every mux edge found")],
    "tx_sst_z.zout_min_ohm": [Limit(42.5, 57.5, source=SST)],
    "tx_sst_z.zout_max_ohm": [Limit(42.5, 57.5, source=SST)],
    "tx_ser4_margin.setup_margin_ps": [Limit(low=150, source="architecture, Blocks, TX 4:1 serialiser")],
    "tx_ser4_margin.hold_margin_ps": [Limit(low=150, source="architecture, Blocks, TX 4:1 serialiser")],
    "rx_digital.symbol_errors": [Limit(high=0, source="decision path bench, every symbol decoded")],
    "rx_digital.outputs_unstable_in_window": [Limit(high=0, source="decision path bench, outputs settled")],
    "ctle.tail_vds_mv": [Limit(low=150, source="architecture, Blocks, CTLE")],
    "ctle.out_cm_v": [Limit(1.25, 1.50, source="architecture, Blocks, CTLE")],
    "ctle.dc_gain": [Limit(0.7, 1.0, source="architecture, Levels, common mode and headroom")],
    "slicer.clk_to_q_ps": [Limit(high=250, source="architecture, Blocks, Slicer")],
    "clock.phase_code8_ui": [Limit(high=0.1, magnitude=True, source="architecture, Blocks, Delay trim")],
    "clock.phase_b_code8_ui": [Limit(high=0.1, magnitude=True, source="architecture, Blocks, Delay trim")],
    "clock.duty_clk_pct": [Limit(49, 51, source="architecture, Blocks, Duty-cycle corrector")],
    "clock.duty_clkb_pct": [Limit(49, 51, source="architecture, Blocks, Duty-cycle corrector")],
    "clock.clkb_skew_ps": [Limit(high=5, magnitude=True, source="architecture, Blocks, Clock buffers")],
    "dac.full_scale_mv": [Limit(low=400, source="architecture, Blocks, Threshold DAC")],
    "dac.monotonic": [Limit(low=1, source="architecture, Blocks, Threshold DAC")],
    "dac.cm_error_mv": [Limit(high=5, magnitude=True, source="architecture, Blocks, Threshold DAC")],
}

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit|could not find a valid modelname")
FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class RunError(Exception):
    pass


def spec_limits(path=LIMITS_FILE):
    """Limits of the specification's rows, by figure. Stretch rows and statistics gate nothing, so they are left out."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    limits = {}
    for row in table.get("spec", []):
        if row.get("stretch") or "statistic" in row or ("min" not in row and "max" not in row):
            continue
        limit = Limit(row.get("min"), row.get("max"), source=f"specification row {row['name']}")
        limits.setdefault(row["figure"], []).append(limit)
    return limits


def all_limits(path=LIMITS_FILE):
    limits = spec_limits(path)
    for figure, extra in BUDGETS.items():
        limits.setdefault(figure, []).extend(extra)
    return limits


def kit_lines(crossing, kit):
    """The kit's model cards for the crossing's process, with its resistor and capacitor corners swapped in."""
    if crossing.process not in PROCESSES:
        raise RunError(f"crossing {crossing.name}: process {crossing.process} is none of {', '.join(PROCESSES)}")
    if crossing.passives not in PASSIVES:
        raise RunError(f"crossing {crossing.name}: res and cap {crossing.passives} is none of {', '.join(PASSIVES)}")
    library = Path(kit) / "sky130.lib.spice"
    if not library.is_file():
        raise RunError(f"no model library at {library}")
    section = re.search(rf"^\.lib {crossing.process}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not section:
        raise RunError(f"{library} has no section {crossing.process}")
    lines = []
    for line in section[1].split("\n"):
        words = line.split()
        if line.startswith(".include "):
            lines.append(f".include {library.parent / words[1].strip(chr(34) + chr(39))}")
        elif line.startswith(".lib "):
            raise RunError(f"section {crossing.process} of {library} calls another section")
        elif line.startswith("."):
            lines.append(line)
    text = "\n".join(lines)

    # Swap the passive corners in, because the kit pairs them with typical transistors only
    if crossing.passives != "typical":
        if "res_nom" not in text or "res_typical__cap_typical" not in text:
            raise RunError(f"section {crossing.process} of {library} names no passive corner to replace")
        passive = crossing.passives
        text = text.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
        text = text.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
    for path in re.findall(r"(?m)^\.include (\S+)", text):
        if not Path(path).is_file():
            raise RunError(f"the kit has no {path}")
    return text.split("\n")


def header(crossing, kit):
    lines = kit_lines(crossing, kit)
    return lines + [".option seed=1", f".temp {crossing.temp:g}", f".param vdd={crossing.vdd:g}"]


def deck_lines(path, root=ROOT, parents=()):
    """The deck with the project's files read in, less its title and .end."""
    lines = path.read_text(errors="replace").split("\n")
    if not parents:
        lines = lines[1:]
    for line in lines:
        match = re.match(r"""\s*\.(inc\w*|lib)\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            if line.strip().lower() != ".end":
                yield line
            continue
        if match[1].lower() == "lib":
            raise RunError(f"{path}: '{line.strip()}': a bench deck loads no models of its own")
        name = match[2]
        other = path.parent / name if (path.parent / name).is_file() else root / name
        if not other.is_file():
            raise RunError(f"{path}: the included file {name} is missing")
        if other.resolve() in parents:
            raise RunError(f"{path}: {name} includes itself")
        yield f"* from {other.relative_to(root) if other.resolve().is_relative_to(root) else other}"
        yield from deck_lines(other, root, (*parents, path.resolve()))


def build_deck(bench, crossing, kit, root=ROOT):
    deck = root / bench.deck
    if not deck.is_file():
        raise RunError(f"the deck {bench.deck} is missing")
    lines = [f"* {bench.name} at crossing {crossing.name}: {crossing}", *header(crossing, kit), *deck_lines(deck, root)]

    # Set the crossing's supply and the kit's switches again, because the last .param wins
    lines.append(f".param vdd={crossing.vdd:g}")
    lines += [line for line in kit_lines(crossing, kit) if line.startswith(".param")]
    return "\n".join(lines) + "\n.end\n"


def read_figures(text):
    """Figures printed as 'name = number', the last of each name. A name printed with no number is nan."""
    figures = {}
    for match in filter(None, map(VALUE.match, text.split("\n"))):
        number = re.fullmatch(rf"({NUMBER})(,-?0\.0*e\+00)?", match[2])
        figures[match[1].lower()] = float(number[1]) if number else math.nan
    for name in failed_measures(text):
        figures[name] = math.nan
    return figures


def failed_measures(text):
    names = [(match[1] or match[2]).lower() for match in map(FAILED_MEASURE.match, text.split("\n")) if match]
    return list(dict.fromkeys(names + re.findall(r"(?m)^(\w+) *= +failed *$", text)))


def log_errors(text, temp):
    """Lines of an ngspice log that void its figures."""
    errors = [line.strip()[:160] for line in text.split("\n") if ERROR.search(line) and not FAILED_MEASURE.match(line)]
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if not temperatures:
        errors.append("no analysis ran")
    elif any(abs(value - temp) > 0.01 for value in temperatures):
        errors.append(f"analysis ran at {sorted(temperatures)} C, not {temp:g} C")
    return errors


def spice_init(folder, root=ROOT):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa",
             f"setcs sourcepath = ( $sourcepath '{root}' )"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def digest(deck_text, bench, root=ROOT):
    """Fingerprint of what decides a run: the whole deck with every circuit read in, and the post script."""
    post = (root / bench.post).read_text() if bench.post and (root / bench.post).is_file() else bench.post
    return hashlib.sha256((deck_text + "\n" + post).encode()).hexdigest()


def stored(bench, crossing, kit, runs=RUNS, root=ROOT):
    """An earlier run's result, failed or not, whose deck and post script equal today's, or None."""
    try:
        result = json.loads((runs / crossing.name / bench.name / "result.json").read_text())
        same = result["digest"] == digest(build_deck(bench, crossing, kit, root), bench, root)
    except (OSError, ValueError, KeyError, RunError):
        return None
    return result if same else None


def run_bench(bench, crossing, kit, runs=RUNS, root=ROOT):
    """Figures of one bench at one crossing, and the reason it failed to run ('' when it ran)."""
    folder = runs / crossing.name / bench.name
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        if old.is_file():
            old.unlink()
    try:
        deck = build_deck(bench, crossing, kit, root)
    except RunError as error:
        return {}, str(error)
    (folder / "run.sp").write_text(deck)
    figures, failure = simulate(bench, crossing, folder, runs, root)

    # Keep the result with the deck's fingerprint for a later pass
    result = {"bench": bench.name, "crossing": crossing.name, "digest": digest(deck, bench, root),
              "finished": f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC",
              "figures": figures, "failure": failure}
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return figures, failure


def simulate(bench, crossing, folder, runs, root):
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spice_init(runs / "spice", root)))
    environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": crossing.name, "SIGNOFF_PROCESS": crossing.process,
                    "SIGNOFF_VDD": f"{crossing.vdd:g}", "SIGNOFF_TEMP": f"{crossing.temp:g}", "SIGNOFF_SEED": "0"}

    # Run the deck in its folder
    # The log is written as ngspice goes, so that a run cut at its time limit leaves what it printed.
    log = folder / "run.log"
    try:
        with open(log, "w") as handle:
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                  stdout=handle, stderr=subprocess.STDOUT, text=True, timeout=60 * bench.minutes)
    except FileNotFoundError as error:
        return {}, f"cannot start ngspice: {error}"
    except subprocess.TimeoutExpired:
        return {}, f"ngspice ran past {bench.minutes} minutes"
    text = log.read_text(errors="replace")
    errors = log_errors(text, crossing.temp)
    if done.returncode != 0:
        errors.append(f"ngspice exit code {done.returncode}")
    if errors:
        return {}, "; ".join(dict.fromkeys(errors[:2]))
    figures = read_figures(text)

    # Run the post script on what the deck wrote
    if bench.post:
        done = subprocess.run([sys.executable, bench.post], cwd=root, env=environment, capture_output=True, text=True)
        (folder / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            last = (done.stderr.strip().split("\n") or ["no message"])[-1]
            return figures, f"{bench.post} failed: {last}"
        figures |= read_figures(done.stdout)
    return figures, ""


def judge(bench, figures, failure, limits):
    """Rows of (figure, value, limit text, verdict) for one run."""
    rows = []
    for name in bench.figures:
        found = limits.get(f"{bench.name}.{name}", [])
        limit = "; ".join(str(item) for item in found) or "reported"
        if failure:
            rows.append((name, None, limit, "fail: " + failure))
            continue
        value = figures.get(name)
        if value is None:
            rows.append((name, None, limit, "fail: not printed"))
        elif math.isnan(value):
            rows.append((name, value, limit, "fail: measure found nothing"))
        elif not found:
            rows.append((name, value, limit, "reported"))
        else:
            rows.append((name, value, limit, "pass" if all(item.holds(value) for item in found) else "miss"))
    return rows


def cell(text):
    return str(text).replace("|", "/").replace("\n", " ")


def row_line(crossing, bench, name, value, limit, verdict):
    shown = "" if value is None else f"{value:.4g}"
    return "| " + " | ".join(cell(part) for part in (crossing.name, bench.name, name, shown, limit, verdict)) + " |"


def table(results, run_name, folder="build/runs/crossings"):
    """The Markdown page. Each result is (crossing, bench, rows, run), where run says which pass made the figures."""
    lines = [
        "# Crossed corners",
        "",
        f"Generated by benches/crossings.py (`make crossings`) in the run of {run_name}. Do not edit by hand.",
        "Every figure comes from a schematic simulation in ngspice (no layout, no model), at the nominal mismatch sample,",
        f"and each run's deck and log are in the run folder CROSSING/BENCH under {folder}.",
        "",
        "The locked corners stand in the sign-off configuration. The crossings below are run once, outside CI, at the",
        "supply and temperature ends that the specification's ranges allow. Each limit is the specification's row for",
        "the figure or the block's budget in the architecture, and it is held here at every crossing, including rows",
        "that the specification states at the slow corner alone. A bench that failed to run fails each of its figures.",
        "",
        "## Crossings",
        "",
        "| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors | Purpose |",
        "|---|---|---|---|---|---|",
    ]
    crossings = list(dict.fromkeys(result[0] for result in results))
    for crossing in crossings:
        lines.append(f"| {crossing.name} | {crossing.process} | {crossing.vdd:g} | {crossing.temp:g} | "
                     f"{crossing.passives} | {crossing.about} |")
    counts = {"pass": 0, "miss": 0, "fail": 0}
    body = ["", "## Figures", "", "| Crossing | Bench | Figure | Value | Limit | Verdict |", "|---|---|---|---|---|---|"]
    for crossing, bench, rows, _ in results:
        for name, value, limit, verdict in rows:
            body.append(row_line(crossing, bench, name, value, limit, verdict))
            key = verdict.split(":")[0]
            if key in counts:
                counts[key] += 1
    lines += ["", "## Summary", "",
              f"{counts['pass']} figures meet their limits, {counts['miss']} miss them and {counts['fail']} were not "
              f"measured. Figures without a limit are printed as reported."]
    misses = [(crossing, bench, row) for crossing, bench, rows, _ in results for row in rows
              if row[3] not in ("pass", "reported")]
    if misses:
        lines += ["", "| Crossing | Bench | Figure | Value | Limit | Verdict |", "|---|---|---|---|---|---|"]
        for crossing, bench, row in misses:
            lines.append(row_line(crossing, bench, *row))
    lines += ["", "## Runs", "", "| Crossing | Bench | Run |", "|---|---|---|"]
    lines += [f"| {crossing.name} | {bench.name} | {cell(run)} |" for crossing, bench, _, run in results]
    return "\n".join(lines + body) + "\n", counts


def choose(names, known, what):
    if not names:
        return list(known)
    chosen = []
    for name in names:
        match = [item for item in known if item.name == name]
        if not match:
            raise SystemExit(f"crossings: no {what} {name}; choose from {', '.join(item.name for item in known)}")
        chosen += match
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", default=[], help="run this bench only (repeatable)")
    parser.add_argument("--crossing", action="append", default=[], help="run at this crossing only (repeatable)")
    parser.add_argument("--reuse", action="store_true",
                        help="take an earlier run's figures where its deck, circuits and post script are unchanged")
    parser.add_argument("--reuse-only", action="store_true",
                        help="run nothing, and write the page from earlier runs whose deck and circuits are unchanged")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the run folders")
    parser.add_argument("--out", type=Path, help="table to write (doc/crossings.md for a whole run)")
    parser.add_argument("--tree", help="name of the tree that is run, where git cannot tell it (an exported commit)")
    arguments = parser.parse_args(argv)
    benches = choose(arguments.bench, BENCHES, "bench")
    crossings = choose(arguments.crossing, CROSSINGS, "crossing")
    whole = not arguments.bench and not arguments.crossing
    subset = "-".join([*arguments.bench, *arguments.crossing])
    out = arguments.out or (DOC if whole else arguments.runs / f"crossings-{subset}.md")
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined"
    limits = all_limits()

    # Run each bench at each crossing, one ngspice at a time
    # A page for doc lists every pair, and a pair left out of this pass fails there.
    started = datetime.datetime.now(datetime.timezone.utc)
    tree = arguments.tree or subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                                            text=True).stdout.strip()
    full = whole or arguments.out is not None
    listed = [(crossing, bench) for crossing in (CROSSINGS if full else crossings) for bench in (BENCHES if full else benches)]
    results = []
    for crossing, bench in listed:
        if crossing not in crossings or bench not in benches:
            rows = judge(bench, {}, "not run in this pass", limits)
            results.append((crossing, bench, rows, "not run in this pass"))
            continue
        earlier = stored(bench, crossing, kit, arguments.runs) if arguments.reuse or arguments.reuse_only else None
        if earlier and (arguments.reuse_only or not earlier["failure"]):
            figures, failure = earlier["figures"], earlier["failure"]
            run = f"earlier pass of {earlier['finished']}, with the same deck and circuits"
            print(f"crossings: {bench.name} at {crossing.name}: figures of {earlier['finished']} reused", flush=True)
        elif arguments.reuse_only:
            figures, failure = {}, "not run with the deck and circuits as they stand"
            run = "no run with the deck and circuits as they stand"
        else:
            print(f"crossings: {bench.name} at {crossing.name} ({crossing})", flush=True)
            begun = datetime.datetime.now(datetime.timezone.utc)
            figures, failure = run_bench(bench, crossing, kit, arguments.runs)
            seconds = (datetime.datetime.now(datetime.timezone.utc) - begun).total_seconds()
            run = f"this pass, {begun:%H:%M} UTC, {seconds:.0f} s"
        figures = {name: math.nan if value is None else value for name, value in figures.items()}
        rows = judge(bench, figures, failure, limits)
        results.append((crossing, bench, rows, run))
        verdicts = [row[3].split(":")[0] for row in rows]
        print(f"crossings: {bench.name} at {crossing.name}: {verdicts.count('pass')} pass, "
              f"{verdicts.count('miss')} miss, {verdicts.count('fail')} fail" + (f" ({failure})" if failure else ""),
              flush=True)

    # Write the table
    run_name = f"{started:%Y-%m-%d %H:%M} UTC on tree {tree or 'unknown'}"
    if not whole:
        run_name += f", benches {', '.join(bench.name for bench in benches)} at {', '.join(c.name for c in crossings)}"
    folder, project = arguments.runs.resolve(), out.resolve().parent.parent if arguments.out else ROOT
    text, counts = table(results, run_name, folder.relative_to(project) if folder.is_relative_to(project) else folder)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"crossings: {counts['pass']} pass, {counts['miss']} miss, {counts['fail']} fail; table in {out}")
    return 1 if counts["miss"] or counts["fail"] else 0


if __name__ == "__main__":
    sys.exit(main())
