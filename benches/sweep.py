#!/usr/bin/env python3
"""Sweep page and margin scan."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import margin_scan  # noqa: E402
from model.params import load_case  # noqa: E402

RECORD_KEYS = ("point", "bench", "at", "commit", "changed_files", "started", "finished", "exit")
MODEL_FIGURES = ("train_us", "lanes_trained", "timing_margin_ui", "cpu_s")
LANE_FIGURES = ("bits_compared", "bit_errors", "eye_height_mv", "eye_width_ui", "opening_at_clock_mv",
                "latency_ps", "energy_pj_per_bit", "energy_vdd_tx_pj_per_bit", "energy_vdd_rx_pj_per_bit",
                "energy_vdd_ck_pj_per_bit", "pda_error_pct")
CLOCK_CODES = (0, 4, 8, 12, 15)
CHANNEL_FIGURES = ("sdd21_dc_db", "sdd21_62m_db", "sdd21_250m_db", "sdd21_1g_db", "sdd21_2g_db", "line_error_db",
                   "pulse_error_pct", "ladder_pulse_error_pct")
NOMINAL = {"vdd": 1.8, "temp": 27.0, "channel_mm": 12.0, "channel_skin": 0.0}
RANGES = (("Supply", "vdd", "V"), ("Temperature", "temp", "°C"), ("Channel length", "channel_mm", "mm"),
          ("Skin-dominated 12 mm trace", "channel_skin", ""))
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def progress(text):
    print(f"sweep: {text}", flush=True)


class Problems(list):
    """What the page could not read, written into the page and failing the generator."""


# Reading the runs

def read_record(path):
    """Key and value lines that make sweep wrote beside a point's run folder."""
    if not path.is_file():
        raise ValueError(f"{path} is missing: the point was not run")
    record = {}
    for line in path.read_text().splitlines():
        key, separator, value = line.partition(" = ")
        if not separator or key not in RECORD_KEYS:
            raise ValueError(f"{path}: unparsed line {line!r}")
        record[key] = value.strip()
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    if not re.fullmatch(r"[0-9a-f]{40}", record["commit"]) or not record["exit"].isdigit():
        raise ValueError(f"{path}: garbled commit or exit status")
    return record


def parse_at(text):
    """Parameter and value of a point's --at, or None for the nominal point."""
    if not text:
        return None
    name, separator, value = text.partition("=")
    if not separator or name not in NOMINAL or not NUMBER.match(value):
        raise ValueError(f"unknown sweep parameter {text!r}")
    return name, float(value)


def figures_of(text, source):
    """Every `name = number` line that a bench printed. A figure line whose value is no number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if not NUMBER.match(value):
            raise ValueError(f"{source}: unparsed figure line {line.strip()!r}")
        found[name] = value
    return found


def one_line(pattern, text, source, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{source}: {len(found)} lines of {what}, expected one")
    return found[0]


def signoff_rows(path):
    """Rows of signoff's spec/table.md as (row, worst, unit, status)."""
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3 or not lines[0].startswith("| Row | Limit | Worst |"):
        raise ValueError(f"{path}: not signoff's table")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8:
            raise ValueError(f"{path}: unparsed row {line!r}")
        rows.append({"row": cells[0], "limit": cells[1], "worst": cells[2], "unit": cells[3], "status": cells[7]})
    return rows


def read_point(runs, name, problems):
    """Everything the page needs from one point; what cannot be read goes into problems."""
    point = {"name": name, "figures": {}, "rows": [], "failed": None}
    try:
        record = read_record(runs / f"{name}.txt")
    except ValueError as problem:
        problems.append(str(problem))
        point["failed"] = "not run"
        return point
    point.update(record=record, bench=record["bench"], at=parse_at(record["at"]))

    # the page takes the clock bench's rows from signoff's table and its CPU time from its log
    if record["bench"] == "clock":
        try:
            point["rows"] = signoff_rows(runs / name / "spec" / "table.md")
        except ValueError as problem:
            problems.append(str(problem))
            point["failed"] = f"signoff sim exited {record['exit']} and left no table"
        cells = sorted((runs / name / "spec" / "clock").glob("*/cells.spice"))
        point["extracted"] = extracted_cells(cells[0]) if cells else []
        logs = sorted((runs / name / "spec" / "clock").glob("*/command.log"))
        if len(logs) == 1:
            try:
                point["figures"] = figures_of(logs[0].read_text(), logs[0])
            except ValueError as problem:
                problems.append(str(problem))
        if point["rows"] and not all(row["worst"] for row in point["rows"]):
            reason = re.findall(r"^clock: (failed: .*)$", logs[0].read_text(), re.MULTILINE) if len(logs) == 1 else []
            shown = ", ".join(str(shown_path(log)) for log in logs)
            point["failed"] = f"{reason[-1]} ({shown})" if reason else f"the bench failed ({shown})"
        return point

    logs = sorted((runs / name / "spec" / record["bench"]).glob("*/command.log"))
    if len(logs) != 1:
        problems.append(f"{name}: {len(logs)} command logs in {runs / name}, expected one")
        point["failed"] = f"signoff sim exited {record['exit']} and left no command log"
        return point
    log = logs[0]
    folder = log.parent
    point["folder"] = folder
    text = log.read_text()
    try:
        point["figures"] = figures_of(text, log)
        point["rows"] = signoff_rows(runs / name / "spec" / "table.md")
    except ValueError as problem:
        problems.append(str(problem))

    # check that the run is the point it claims to be
    expected = dict(NOMINAL)
    if point["at"]:
        expected[point["at"][0]] = point["at"][1]
    header = (folder / "header.spice").read_text() if (folder / "header.spice").is_file() else ""
    try:
        vdd = float(one_line(r"^\.param vdd=(\S+)$", header, folder / "header.spice", "vdd"))
        temp = float(one_line(r"^\.temp (\S+)$", header, folder / "header.spice", "temperature"))
        channel = one_line(r"^lane: channel channel/(\S+)\.sp$", text, log, "the channel")
        want = f"trace{expected['channel_mm']:g}mm" + ("_skin" if expected["channel_skin"] else "")
        if vdd != expected["vdd"] or temp != expected["temp"] or channel != want:
            raise ValueError(f"{name}: ran at {vdd} V, {temp} C on {channel}, not at {expected['vdd']} V, "
                             f"{expected['temp']} C on {want}")
        point["channel"] = channel
        codes = one_line(r"^lane: codes boost (\d+), vt (\d+), delay (\d+),", text, log, "trained codes")
        point["codes"] = tuple(int(code) for code in codes)
        noise = one_line(r"assumes ([0-9.]+) mV rms noise and ([0-9.]+) ps rms random jitter", text, log,
                         "the model's noise and jitter")
        point["noise_jitter"] = noise
    except ValueError as problem:
        problems.append(str(problem))

    # the view: the lane's netlist says which cells came from an extraction
    point["extracted"] = extracted_cells(folder / "cells.spice")
    if record["bench"] == "lane":
        split = [point["figures"].get(f"energy_vdd_{supply}_pj_per_bit") for supply in ("tx", "rx", "ck")]
        point["energy_split"] = split if all(split) else None

    # what a failed run left
    wanted = MODEL_FIGURES + (LANE_FIGURES if record["bench"] == "lane" else ())
    missing = [figure for figure in wanted if figure not in point["figures"]]
    if missing:
        problems.append(f"{name}: no {', '.join(missing)} in {log}")
        reason = re.findall(r"^lane: (failed: .*|no \w+.*)$", text, re.MULTILINE)
        point["failed"] = "; ".join(reason) if reason else f"signoff sim exited {record['exit']}"
    return point


def extracted_cells(cells):
    if not cells.is_file():
        return []
    return sorted(set(re.findall(r"^\* (\w+), extracted by Magic$", cells.read_text(), re.MULTILINE)))


def read_channel(runs, variant, problems):
    log = runs / "channel" / f"{variant}.log"
    if not log.is_file():
        problems.append(f"{log} is missing: the channel check of {variant} was not run")
        return None
    text = log.read_text()
    try:
        found = figures_of(text, log)
        status = one_line(r"^exit = (\d+)$", text, log, "the exit status")
    except ValueError as problem:
        problems.append(str(problem))
        return None
    missing = [figure for figure in CHANNEL_FIGURES if figure not in found]
    if missing:
        problems.append(f"{log}: no {', '.join(missing)}")
    found["verdict"] = "pass" if status == "0" and "channel_check: pass" in text else "fail"
    found["failures"] = re.findall(r"^channel_check: FAIL (.*)$", text, re.MULTILINE)
    return found


# Margin scan

def scan_base(point, plot, problems):
    folder = point.get("folder")
    if folder is None or not (folder / "trained_params.json").is_file() or "codes" not in point:
        problems.append(f"{point['name']}: no trained model case for the margin scan")
        return None, None
    params = load_case(folder / "trained_params.json")
    boost, vt, delay = point["codes"]
    progress(f"margin scan at boost {boost} about VT {vt} and delay {delay} on {folder / 'trained_params.json'}")
    scan = margin_scan.run(params, boost, vt, delay, progress=progress)
    draw_scan(scan, plot, point)
    return scan, margin_scan.statistics(scan)


def draw_scan(scan, path, point):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.8), dpi=100)
    limit = float(np.max(np.abs(scan.margin_mv)))
    image = axes.pcolormesh(scan.delay_codes, scan.vt_codes, scan.margin_mv, cmap="RdYlGn", vmin=-limit,
                            vmax=limit, shading="nearest")
    bar = figure.colorbar(image, ax=axes)
    bar.set_label("peak-distortion margin, worst eye and phase (mV)")
    rows, columns = np.nonzero(scan.failed)
    axes.plot(scan.delay_codes[columns], scan.vt_codes[rows], "kx", markersize=4,
              label=f"estimated error ratio above {scan.target:g}")
    axes.plot([scan.trained_delay], [scan.trained_vt], "b*", markersize=12, label="trained codes")
    axes.set_xlabel("delay code")
    axes.set_ylabel("VT code")
    commit = point["record"]["commit"][:7]
    axes.set_title(f"Model margin at tt, boost {scan.boost}, run {point['name']} of {commit} "
                   f"({point['record']['started'][:10]})\nnoise {scan.noise_mv_rms:g} mV rms, jitter "
                   f"{scan.jitter_ps_rms:g} ps rms, generated by benches/sweep.py", fontsize=8)
    axes.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.14), ncol=2, frameon=False)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Description": "generated by benches/sweep.py (make sweep)"})
    plt.close(figure)
    progress(f"wrote {path}")


# Page

def value(point, name):
    return point["figures"].get(name, "missing")


def point_label(point):
    if point.get("at") is None:
        return "1.8 V, 27 °C, 12 mm" if "record" in point else point["name"]
    name, number = point["at"]
    for _, key, unit in RANGES:
        if key == name:
            return "skin-dominated 12 mm" if key == "channel_skin" else f"{number:g} {unit}"
    return point["name"]


def view_of(point):
    if point.get("bench") != "lane":
        return "model"
    extracted = point.get("extracted") or []
    return "schematic lane, " + (" and ".join(f"{cell.upper()} extracted" for cell in extracted)
                                 or "no cell extracted")


def missed_rows(point):
    return [f"{row['row']} ({row['worst'] + ' ' + row['unit'] if row['worst'] else 'no figure'}, {row['status']})"
            for row in point["rows"]
            if not row["status"].startswith("met ")]


def write_page(path, points, channels, scan, statistics, problems, runs):
    commits = [commit[:7] for commit in commits_in_order(points)]
    dates = sorted(p["record"][key] for p in points if "record" in p for key in ("started", "finished"))
    span = f"{dates[0]} to {dates[-1]}" if dates else "no run"
    lines = [
        "# Sweep of supply, temperature and channel",
        "",
        f"Generated by benches/sweep.py (`make sweep`) from the runs in {shown_path(runs)}, on "
        f"{'commits' if len(commits) > 1 else 'commit'} {', '.join(commits) or 'none'}, from {span}. "
        "Do not edit by hand.",
        "",
        "Every point runs at the typical process through `signoff sim signoff/iwashi.toml BENCH --corner tt`, "
        "with one of the supply, the temperature or the channel moved from 1.8 V, 27 °C and the 12 mm trace. "
        "The typical process is kept so that each figure moves with the swept quantity alone, and the locked "
        "slow and fast corners already cover the process. At every point the block benches are run on the "
        f"schematic ({extraction_note(points)}), the model is built from them, and 8 lanes are trained on it "
        "under cocotb (bench `model`). At the ends of each range and on the skin-dominated trace, the bench "
        "`lane` goes on to the transistor lane at lane 0's trained codes, which carries 127 PRBS7 symbols "
        "(254 bits) and so proves no low error rate. The timing margin is the model's estimate at an error "
        "ratio of 1e-12 with the noise and jitter stated beside it.",
        "",
        "You can run one point again by removing its record, such as `build/sweep/lane_temp_125.txt`, and "
        "running `make sweep`, which takes the other points from their records.",
        "",
        "## Channels",
        "",
        "The length variants keep the 12 mm trace's line per mm (0.5 mm sections). The skin-dominated trace "
        "has 1 Ω of DC resistance a conductor, and seven R-L branches carry its series resistance as √f up to "
        "-6 dB at 1 GHz. Each ladder is checked by `benches/channel_check.py --variant NAME` against the "
        "distributed line that it lumps (Sdd21 within 0.2 dB to 2 GHz, the transient pulse within 5 % of an "
        "FFT of the line's Sdd21), and the 12 mm traces against -6.0 ±0.2 dB at 1 GHz.",
        "",
        "| Trace | DC (dB) | 62.5 MHz (dB) | 250 MHz (dB) | 1 GHz (dB) | 2 GHz (dB) | Ladder against line (dB) "
        "| Pulse against FFT (%) | Check |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for variant, found in channels.items():
        if found is None:
            lines.append(f"| {variant} | missing | missing | missing | missing | missing | missing | missing | not run |")
            continue
        get = lambda name: found.get(name, "missing")  # noqa: E731
        verdict = found["verdict"] + ("" if not found["failures"] else ": " + "; ".join(found["failures"]))
        lines.append(f"| {variant} | {get('sdd21_dc_db')} | {get('sdd21_62m_db')} | {get('sdd21_250m_db')} | "
                     f"{get('sdd21_1g_db')} | {get('sdd21_2g_db')} | {get('line_error_db')} | "
                     f"{get('pulse_error_pct')} | {verdict} |")

    # model at every point
    lines += [
        "",
        "## Training and the model at every point",
        "",
        "The codes are lane 0's (boost, VT, delay). The CPU time is the whole bench's, the transistor lane "
        "included where it ran.",
        "",
        "| Range | Point | Bench | Codes | Training (µs) | Lanes trained | Timing margin (UI) | Noise and jitter "
        "assumed (mV rms, ps rms) | CPU (s) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for title, point in ordered(points):
        if point.get("bench") == "clock":
            continue
        codes = ", ".join(map(str, point["codes"])) if "codes" in point else "missing"
        assumed = ", ".join(point["noise_jitter"]) if "noise_jitter" in point else "missing"
        lines.append(f"| {title} | {point_label(point)} | {point.get('bench', 'not run')} | {codes} | "
                     f"{value(point, 'train_us')} | {value(point, 'lanes_trained')} | "
                     f"{value(point, 'timing_margin_ui')} | {assumed} | {value(point, 'cpu_s')} |")

    # transistor lane at the ends
    lines += [
        "",
        "## Transistor lane at the ends",
        "",
        "The figures are those of the lane bench (README, Lane bench). Energy is split as transmit, receive "
        "and clock supply.",
        "",
        "| Range | Point | Bit errors (bits) | Eye height (mV) | Eye width (UI) | Opening at the clock (mV) "
        "| Latency (ps) | Energy (pJ/bit) | Energy split (pJ/bit) | Model agreement (%) | View |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for title, point in ordered(points):
        if point.get("bench") != "lane" and not point["name"].startswith("lane_"):
            continue
        split = " / ".join(point["energy_split"]) if point.get("energy_split") else "missing"
        lines.append(f"| {title} | {point_label(point)} | {value(point, 'bit_errors')} "
                     f"({value(point, 'bits_compared')}) | {value(point, 'eye_height_mv')} | "
                     f"{value(point, 'eye_width_ui')} | {value(point, 'opening_at_clock_mv')} | "
                     f"{value(point, 'latency_ps')} | {value(point, 'energy_pj_per_bit')} | {split} | "
                     f"{value(point, 'pda_error_pct')} | {view_of(point)} |")

    # clock bench at the supply and temperature ends
    clocks = [(title, point) for title, point in ordered(points) if point.get("bench") == "clock"]
    if clocks:
        lines += [
            "",
            "## Clock bench",
            "",
            "The model takes its sampling phase at each delay code from the clock deck (`benches/clock.sp`), so "
            "the clock bench (`benches/clock.py`) is run on its own at the nominal point and at the supply and "
            "temperature ends. It starts the DLL at the lock point that it bisects at that point, and its deck "
            "keeps the 12 mm trace. A figure that signoff could not measure is marked so.",
            "",
            "| Range | Point | Row | Worst | Unit | signoff's status |",
            "|---|---|---|---|---|---|",
        ]
        for title, point in clocks:
            if not point["rows"]:
                lines.append(f"| {title} | {point_label(point)} | no table | | | {point['failed']} |")
            for row in point["rows"]:
                lines.append(f"| {title} | {point_label(point)} | {row['row']} | {row['worst'] or 'none'} | "
                             f"{row['unit']} | {row['status']} |")

        # the deck's own figures, as the bench printed them
        lines += [
            "",
            "The bench's own figures: the trim span, the mid-code phase error (worse of clk and clkb), and the "
            "sampling phase of clk against the eye centre at each delay code that the deck reads, with clkb's at "
            "code 8 (UI, positive when late).",
            "",
            "| Range | Point | Trim span (ps) | Mid-code phase error (UI) | "
            + " | ".join(f"Code {code} (UI)" for code in CLOCK_CODES) + " | clkb, code 8 (UI) |",
            "|---|---|---|---|" + "---|" * (len(CLOCK_CODES) + 1),
        ]
        for title, point in clocks:
            names = (["trim_span_ps", "mid_phase_error_ui"] + [f"phase_code{code}_ui" for code in CLOCK_CODES]
                     + ["phase_b_code8_ui"])
            lines.append(f"| {title} | {point_label(point)} | "
                         + " | ".join(value(point, name) for name in names) + " |")

    # signoff's verdicts
    lines += [
        "",
        "## Rows missed",
        "",
        "signoff judges each row of the bench at each point against the specification's limit, including rows "
        "that the specification states at the slow corners alone. These are the rows that it did not mark met. "
        "The training and timing-margin rows belong to the bench `model`, so signoff judges them at the "
        "model points alone, and the lane points print those figures unjudged. signoff calls every status "
        "schematic because the configuration is of kind models, while the CTLE that it simulates is the "
        "extraction named in the View column.",
        "",
        "| Point | Rows not met (worst figure, status) |",
        "|---|---|",
    ]
    for _, point in ordered(points):
        if point["failed"] and point.get("bench") == "clock":
            lines.append(f"| {point['name']} | {'; '.join(missed_rows(point))}, because {point['failed']} |")
        elif point["failed"]:
            lines.append(f"| {point['name']} | run failed: {point['failed']} |")
        else:
            lines.append(f"| {point['name']} | {'; '.join(missed_rows(point)) or 'none'} |")

    # margin scan
    lines += ["", "## Margin scan", ""]
    if scan is None:
        lines.append("The margin scan did not run, because the nominal point left no trained model case.")
    else:
        def window(found, open_below, open_above):
            if found is None:
                return "none, the trained codes fail"
            low = f"{found[0]}" + (" (grid edge)" if open_below else "")
            high = f"{found[1]}" + (" (grid edge)" if open_above else "")
            return f"{low} to {high}"

        lines += [
            "![Model margin over VT and delay code](margin_scan.png)",
            "",
            f"The model case of the nominal point ({scan_source(points)}) is scanned at the trained boost code "
            f"{scan.boost} over VT codes {scan.vt_codes[0]} to {scan.vt_codes[-1]} and every delay code, with "
            f"{scan.noise_mv_rms:g} mV rms of noise and {scan.jitter_ps_rms:g} ps rms of random jitter. The "
            "colour is the peak-distortion margin about the thresholds, the worst of the three eyes and both "
            "clock phases, and a cross marks codes whose estimated symbol error ratio exceeds 1e-12 "
            "(`model/margin_scan.py`).",
            "",
            "| Figure | Value |",
            "|---|---|",
            f"| Trained codes (VT, delay) | {scan.trained_vt}, {scan.trained_delay} |",
            f"| Margin at the trained codes (mV) | {statistics['margin_mv']:.1f} |",
            f"| Estimated error ratio there | {statistics['error_ratio']:.1e} |",
            f"| VT codes passing at the trained delay | "
            f"{window(statistics['vt_window'], statistics['vt_open_below'], statistics['vt_open_above'])} |",
            f"| Delay codes passing at the trained VT | "
            f"{window(statistics['delay_window'], statistics['delay_open_below'], statistics['delay_open_above'])} |",
            f"| Codes passing | {statistics['passing']} of {statistics['points']} |",
            f"| Margin over the grid (mV) | {statistics['worst_margin_mv']:.1f} to {statistics['best_margin_mv']:.1f} |",
        ]

    # runs
    lines += [
        "",
        "## Runs",
        "",
        "| Point | Command | Commit | Started | Finished | Exit |",
        "|---|---|---|---|---|---|",
    ]
    for _, point in ordered(points):
        if "record" not in point:
            lines.append(f"| {point['name']} | not run | | | | |")
            continue
        record = point["record"]
        at = f" --at {record['at']}" if record["at"] else ""
        count = record["changed_files"]
        commit = record["commit"][:7] + ("" if count == "0" else
                                         f", {count} tracked {'file' if count == '1' else 'files'} not committed")
        lines.append(f"| {point['name']} | `signoff sim signoff/iwashi.toml {record['bench']} --corner tt{at}` | "
                     f"{commit} | {record['started']} | {record['finished']} | {record['exit']} |")
    total = sum(float(p["figures"]["cpu_s"]) for p in points if "cpu_s" in p["figures"])
    lines += ["", f"The lane, model and clock benches took {total:.0f} CPU seconds in all, as each printed its own. "
              "The channel checks print no CPU time."]
    full = commits_in_order(points)
    if len(full) > 1:
        lines += ["", commits_note(full)]

    if problems:
        lines += ["", "## Not read", "", "The generator could not read these, so it failed:", ""]
        lines += [f"- {problem}" for problem in problems]
    Path(path).write_text("\n".join(lines) + "\n")
    progress(f"wrote {path}")


def commits_in_order(points):
    """Commits of the runs in the order of their first start."""
    first = {}
    for point in points:
        if "record" in point:
            record = point["record"]
            first[record["commit"]] = min(first.get(record["commit"], record["started"]), record["started"])
    return sorted(first, key=first.get)


def commits_note(commits):
    """Which files differ between the commits that the points ran on."""
    import subprocess

    changed = set()
    for first, second in zip(commits, commits[1:]):
        result = subprocess.run(["git", "diff", "--name-only", first, second], cwd=ROOT, capture_output=True,
                                text=True)
        if result.returncode != 0:
            raise ValueError(f"git diff {first[:7]} {second[:7]} failed: {result.stderr.strip()}")
        changed.update(result.stdout.split())
    short = ", ".join(commit[:7] for commit in commits)
    return (f"The points ran on commits {short}, which differ only in these files: "
            + ", ".join(f"`{name}`" for name in sorted(changed)) + ".")


def shown_path(path):
    try:
        return path.relative_to(ROOT)
    except ValueError:
        return path


def extraction_note(points):
    run = [p for p in points if "record" in p]
    if not run:
        return "no point was run"
    if all("ctle" in p.get("extracted", []) for p in run):
        return "the CTLE on its Magic extraction, capacitance only, at every point"
    without = [p["name"] for p in run if "ctle" not in p.get("extracted", [])]
    return "the CTLE on its extraction except at " + ", ".join(without)


def scan_source(points):
    for point in points:
        if point["name"] == "lane_base" and "record" in point:
            return f"run lane_base of {point['record']['commit'][:7]}"
    return "no run"


def ordered(points):
    """Points grouped by range, nominal first, each range in rising order."""
    nominal = [p for p in points if p.get("at") is None and "record" in p]
    result = [("Nominal", p) for p in nominal]
    for title, key, _ in RANGES:
        chosen = [p for p in points if p.get("at") and p["at"][0] == key]
        result += [(title, p) for p in sorted(chosen, key=lambda p: p["at"][1])]
    shown = {id(p) for _, p in result}
    result += [("Not run", p) for p in points if id(p) not in shown]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the sweep page and the margin scan from the runs of make sweep.")
    parser.add_argument("--runs", type=Path, required=True, help="folder of the point records and runs")
    parser.add_argument("--points", nargs="+", required=True, help="point names, as make sweep gives them")
    parser.add_argument("--channels", nargs="+", default=["trace12mm", "trace8mm", "trace10mm", "trace14mm",
                                                          "trace16mm", "trace12mm_skin"])
    parser.add_argument("--page", type=Path, default=ROOT / "doc" / "sweep.md")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "margin_scan.png")
    args = parser.parse_args(argv)
    runs = args.runs.resolve()

    problems = Problems()
    points = []
    for name in args.points:
        progress(f"reading {name}")
        points.append(read_point(runs, name, problems))
    channels = {variant: read_channel(runs, variant, problems) for variant in args.channels}

    base = [p for p in points if p["name"] == "lane_base"]
    if not base:
        problems.append("no point lane_base, so no margin scan")
        scan, statistics = None, None
    else:
        scan, statistics = scan_base(base[0], args.plot, problems)

    write_page(args.page, points, channels, scan, statistics, problems, runs)
    for problem in problems:
        progress(f"not read: {problem}")
    if problems:
        progress(f"FAIL: {len(problems)} things not read, written into {args.page}")
        return 1
    progress("every figure read")
    return 0


if __name__ == "__main__":
    sys.exit(main())
