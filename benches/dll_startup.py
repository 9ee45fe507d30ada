"""DLL start-up from a discharged loop capacitor."""

import argparse
import contextlib
import datetime
import io
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.blocks import bench_deck, corner_header, figures, run_ngspice, set_params  # noqa: E402

BENCH = ROOT / "benches" / "dll_startup.sp"
RUNS = ROOT / "build" / "runs" / "dll_startup"
DOC = ROOT / "doc" / "dll_startup.md"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
JOBS = 4

# reset width search
# ss_cold is searched because the reset charges the loop capacitor slowest there. The final runs check the
# stated width at every corner.
SEARCH_CORNER = "ss_cold"
SEARCH_WIDTHS_NS = (20, 40, 80, 160)
MARGIN = 2
LATCH_STATES = {0: "early", 1: "late"}

# limits of the architecture's delay-locked bias
LOCK_LIMIT_NS = 5000.0
RIPPLE_LIMIT_MV = 2.0

# A true lock puts the replica at half a period, a false lock at 1.5 periods.
PERIOD_PS = 1000.0
HALF_PERIOD_BAND_PS = (PERIOD_PS / 4, 3 * PERIOD_PS / 4)

FIGURES = ("lock_ns", "vctl_final_v", "vctl_ripple_mv", "rep_error_ps", "rep_delay_ps")
NO_LOCK = "dll_startup: no lock within the run"


def progress(text):
    sys.stdout.write(f"dll_startup: {text}\n")
    sys.stdout.flush()


@dataclass
class Run:
    corner: str
    reset_ns: int
    late_start: int
    values: dict = field(default_factory=dict)
    failure: str = ""
    cpu_s: float = 0.0

    @property
    def name(self):
        return f"{self.corner}-reset{self.reset_ns}ns-{LATCH_STATES[self.late_start]}"

    @property
    def key(self):
        return (self.corner, self.reset_ns, self.late_start)

    @property
    def locked(self):
        return not self.failure

    @property
    def ripple_met(self):
        ripple = self.values.get("vctl_ripple_mv")
        return ripple is not None and ripple <= RIPPLE_LIMIT_MV


# One run

def prepare(run, runs):
    """Write the run folder with its corner header and the deck at the run's reset width and latch state."""
    folder = runs / run.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    header = corner_header(run.corner, folder)
    deck = bench_deck(BENCH, folder, header, None)
    try:
        set_params(deck, {"reset_ns": run.reset_ns, "late_start": run.late_start})
    except ValueError as error:
        raise SystemExit(f"dll_startup: {error}") from None
    return deck


def simulate(run, deck):
    """Run ngspice on the deck and judge its figures. Runs in a worker, one ngspice at a time."""
    progress(f"{run.name} running")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Keep the runner's own progress line out, because the workers share stdout and every deck has one name.
    try:
        with contextlib.redirect_stdout(io.StringIO()):
            text = run_ngspice(deck, deck.parent)
    except RuntimeError as error:
        text = ""
        run.failure = str(error)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    run.cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if run.failure:
        return run

    # read what the deck printed
    try:
        echoed = figures(text, ("reset_ns", "late_start"), "dll_startup")
    except ValueError as error:
        run.failure = str(error)
        return run
    if echoed != {"reset_ns": run.reset_ns, "late_start": run.late_start}:
        run.failure = f"the deck ran at {echoed}, not at the width and latch state asked for"
        return run
    missing = []
    for name in FIGURES:
        try:
            run.values.update(figures(text, (name,), "dll_startup"))
        except ValueError:
            missing.append(name)

    # judge the lock
    lock = run.values.get("lock_ns")
    delay = run.values.get("rep_delay_ps")
    if re.search(rf"^{re.escape(NO_LOCK)}\s*$", text, re.MULTILINE):
        run.failure = f"no lock within {LOCK_LIMIT_NS:g} ns of the reset's release"
    elif missing:
        run.failure = f"missing {', '.join(missing)}"
    elif lock > LOCK_LIMIT_NS:
        run.failure = f"lock after {lock:.0f} ns, over {LOCK_LIMIT_NS:g} ns"
    elif not HALF_PERIOD_BAND_PS[0] <= delay <= HALF_PERIOD_BAND_PS[1]:
        run.failure = f"false lock, replica delay {delay:.0f} ps"
    return run


def run_all(runs, folder, jobs):
    """Run every listed run, at most jobs at once, and return them as they were listed."""
    decks = {run.key: prepare(run, folder) for run in runs}
    done = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(simulate, run, decks[run.key]) for run in runs]
        for future in as_completed(futures):
            run = future.result()
            done.append(run)
            verdict = "locked" if run.locked else f"FAIL ({run.failure})"
            shown = ", ".join(f"{name} {run.values[name]:.4g}" for name in FIGURES if name in run.values)
            progress(f"{run.name}: {verdict}, {shown}, {run.cpu_s:.0f} CPU s ({len(done)} of {len(runs)} done)")
    order = [run.key for run in runs]
    return sorted(done, key=lambda run: order.index(run.key))


# Reset width

def shortest_width(search):
    """Shortest searched width at which every latch state locks, and locks again at every longer width."""
    works = {width: all(run.locked for run in search if run.reset_ns == width) for width in SEARCH_WIDTHS_NS}
    shortest = None
    for width in reversed(SEARCH_WIDTHS_NS):
        if not works[width]:
            break
        shortest = width
    return shortest


# Results page

def number(run, name, digits):
    value = run.values.get(name)
    return "missing" if value is None else f"{value:.{digits}f}"


def table(runs):
    lines = ["| Corner | Latch at power-up | Reset (ns) | Lock (ns) | Final vctl (V) | Ripple (mV) | "
             "Replica error (ps) | Replica delay (ps) | CPU (s) | Verdict |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for run in runs:
        verdict = "locked" if run.locked else f"fails: {run.failure}"
        if run.locked and not run.ripple_met:
            verdict += f", ripple over {RIPPLE_LIMIT_MV:g} mV"
        lines.append(f"| {run.corner} | {LATCH_STATES[run.late_start]} | {run.reset_ns} | {number(run, 'lock_ns', 0)} | "
                     f"{number(run, 'vctl_final_v', 3)} | {number(run, 'vctl_ripple_mv', 2)} | "
                     f"{number(run, 'rep_error_ps', 1)} | {number(run, 'rep_delay_ps', 0)} | {run.cpu_s:.0f} | "
                     f"{verdict} |")
    return lines


def page(search, final, shortest, stated, tree, started, folder):
    settle = re.search(r"^\.param settle_ns = (\S+)$", BENCH.read_text(), re.MULTILINE)
    settle_ns = settle.group(1) if settle else "(not found)"
    lines = [
        "# DLL start-up",
        "",
        f"Generated by benches/dll_startup.py (`make dll-startup`) in the run of {started:%Y-%m-%d %H:%M} UTC on "
        f"tree commit {tree}. Do not edit by hand.",
        "Every figure comes from a schematic simulation in ngspice of benches/dll_startup.sp (no layout, no "
        f"model), and each run's deck and log are in its folder under {folder}, named after the corner, reset "
        "width and latch state in the tables below.",
        "",
        "The bench holds rst high for the reset width with the loop capacitor at 0 V, then releases it with the "
        "clock running. While rst is high, the reset device charges the capacitor toward vdd and the pump is off. "
        "The decision latch has no reset, and the replica makes no edges with a discharged capacitor, so the "
        "latch keeps its power-up state until the replica switches. Every run is therefore made twice, with the "
        "latch starting early (the pump pulls the capacitor down) and late (the pump lifts it from the slow side, "
        "where the false lock at 1.5 periods lies).",
        "",
        f"Lock time is taken from the reset's release to lock's rising half-supply crossing, and the loop must "
        f"lock within {LOCK_LIMIT_NS / 1000:g} µs. A run stops {settle_ns} ns after lock, or "
        f"{LOCK_LIMIT_NS / 1000:g} µs and {settle_ns} ns after the release without one. The final control "
        "voltage and its ripple (peak to peak) are read over the last 10 ns, the replica error is the replica's "
        "rising edge against ckb's, as in the DLL lock bench, and the replica delay is the sum of the four "
        "stage delays from ck. A replica delay outside "
        f"{HALF_PERIOD_BAND_PS[0]:.0f} to {HALF_PERIOD_BAND_PS[1]:.0f} ps is a false lock and fails. The "
        f"ripple is held to {RIPPLE_LIMIT_MV:g} mV in the tables, but a ripple miss alone does not fail "
        "`make dll-startup`. A lock later than the limit, a false lock or a missing figure does. CPU is the "
        "user and system time of the run's ngspice.",
        "",
        "## Reset width",
        "",
    ]
    if shortest is None:
        lines += [f"No searched width up to {SEARCH_WIDTHS_NS[-1]} ns started the loop at {SEARCH_CORNER} in both "
                  f"latch states, so no minimum reset width can be stated. The corners below were run at "
                  f"{stated} ns to record how they fail."]
    else:
        lines += [f"The shortest searched width at which {SEARCH_CORNER} locks in both latch states, and at every "
                  f"longer width, is {shortest} ns. Because the searched widths double, the true minimum lies "
                  f"above half of it, so the stated minimum of {stated} ns ({MARGIN} times {shortest} ns) is at "
                  f"least {MARGIN} times the minimum at {SEARCH_CORNER}. This leaves room for mismatch and for "
                  "the crossed corners, neither of which was run here. Hold rst_rx, which resets the DLL in the "
                  f"lane, high for at least {stated} ns once vdd_ck is up."]
    stuck = [run for run in search if not run.locked and "vctl_final_v" in run.values]
    locked = [run for run in search if run.locked and "vctl_final_v" in run.values]
    if stuck and locked:
        low = min(run.values["vctl_final_v"] for run in stuck)
        high = max(run.values["vctl_final_v"] for run in stuck)
        lock = min(run.values["vctl_final_v"] for run in locked)
        lines += ["", f"The runs that fail end with vctl between {low:.2f} and {high:.2f} V, while the loop locks "
                      f"at {lock:.2f} V. The replica makes no rising edge at the end of these runs, which is why "
                      "their replica figures are missing, so the detector takes no decision that could move the "
                      "capacitor from where the reset and the latch's power-up state left it."]
    lines += ["", f"Search at {SEARCH_CORNER}:", ""] + table(search)
    lines += ["", "## Corners", "", f"Every sign-off corner at the stated reset width of {stated} ns:", ""]
    lines += table(final)
    misses = [run for run in final if not run.locked]
    ripple = [run for run in final if run.locked and not run.ripple_met]
    lines += [""]
    reused = [run for run in final if any(run is searched for searched in search)]
    if reused:
        lines += [f"The {', '.join(sorted({run.corner for run in reused}))} rows are the search's runs at that width, "
                  "which used the same deck."]
    if misses:
        lines += [f"{len(misses)} of {len(final)} runs did not lock as required: "
                  + ", ".join(f"{run.name} ({run.failure})" for run in misses) + "."]
    else:
        lines += [f"Every corner locks in both latch states within {LOCK_LIMIT_NS / 1000:g} µs."]
    if ripple:
        worst = max(run.values["vctl_ripple_mv"] for run in ripple)
        lines += [f"The ripple misses the {RIPPLE_LIMIT_MV:g} mV limit in {len(ripple)} of {len(final)} runs, with up "
                  f"to {worst:.2f} mV. This stays unmet."]
    return "\n".join(lines) + "\n"


# Main

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once (default {JOBS})")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the run folders")
    parser.add_argument("--out", type=Path, default=DOC, help="results page to write")
    arguments = parser.parse_args(argv)
    started = datetime.datetime.now(datetime.timezone.utc)
    tree = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() or "unknown"
    arguments.runs.mkdir(parents=True, exist_ok=True)

    # search the reset width at the worst corner
    progress(f"searching the reset width at {SEARCH_CORNER} over {', '.join(map(str, SEARCH_WIDTHS_NS))} ns")
    search = run_all([Run(SEARCH_CORNER, width, state) for width in SEARCH_WIDTHS_NS for state in LATCH_STATES],
                     arguments.runs, arguments.jobs)
    shortest = shortest_width(search)
    stated = MARGIN * shortest if shortest else SEARCH_WIDTHS_NS[-1]
    if shortest:
        progress(f"shortest working width {shortest} ns, stated width {stated} ns")
    else:
        progress(f"no searched width starts the loop at {SEARCH_CORNER}, corners run at {stated} ns")

    # run every corner at the stated width
    # A search run with the same corner, width and latch state is the same deck, so it is taken as it is.
    searched = {run.key: run for run in search}
    listed = [Run(corner, stated, state) for corner in CORNERS for state in LATCH_STATES]
    fresh = run_all([run for run in listed if run.key not in searched], arguments.runs, arguments.jobs)
    ran = {run.key: run for run in fresh}
    final = [searched.get(run.key) or ran[run.key] for run in listed]

    # write the page
    folder = arguments.runs.resolve()
    shown = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    arguments.out.write_text(page(search, final, shortest, stated, tree, started, shown))
    progress(f"wrote {arguments.out}")

    for run in final:
        for name in FIGURES:
            if name in run.values:
                print(f"{run.name}.{name} = {run.values[name]:.6g}")
        print(f"{run.name}.cpu_s = {run.cpu_s:.1f}")
    failed = [run for run in final if not run.locked]
    if shortest is None or failed:
        progress(f"FAIL, {len(failed)} of {len(final)} runs did not lock as required"
                 + ("" if shortest else f", and no searched width starts the loop at {SEARCH_CORNER}"))
        return 1
    progress(f"pass, every corner locks within {LOCK_LIMIT_NS:g} ns at a reset of {stated} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
