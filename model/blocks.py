"""Model parameters from the block benches at a corner."""

import argparse
import json
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure import waves

from .params import BOOST_CODES, PHASE_CODES, CornerParams, save_case

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CHANNELS = ROOT / "channel"
PULSE_STEP_PS = 10.0
UI_PS = 500.0

# pattern and reference code of benches/pulse.sp
LAUNCH_NS = 1.0
PULSE_END_NS = 8.0
REFERENCE_CODE = 4
SETTLED_NS = 0.2
LEVEL_FIGURES = [f"level{level}_mv" for level in range(4)]
PULSE_FIGURES = LEVEL_FIGURES + ["level0_cm_v", "ctle_noise_mv"]

# assumed where no bench gives them
SLICER_NOISE_MV_RMS = 1.0
JITTER_PS_RMS = 2.0


def progress(text):
    print(f"model: {text}", flush=True)


# Decks and ngspice

def bench_deck(bench, directory, header, netlist, cells=(), loop_voltage=None):
    """Write a run copy of a bench deck behind the corner header and the netlist.

    With a netlist, the bench's own includes of circuits/ are dropped, because the netlist holds each cell in
    the view being signed off. Other includes (the channel) are kept with absolute paths, unless a channel
    netlist is among the cells, which then replaces the bench's own. A loop voltage presets the DLL's loop
    capacitor (xdll.vctl), found at the same corner by benches/dll_preset.py.
    """
    body = Path(bench).read_text().splitlines()
    if not body:
        raise ValueError(f"{bench} is empty")
    lines = [body[0]]
    if header:
        lines.append(f".include {Path(header).resolve()}")
    if netlist:
        lines.append(f".include {Path(netlist).resolve()}")
    given = [Path(path).resolve() for path in cells]
    channel_given = any(CHANNELS in path.parents for path in given)
    lines += [f".include {path}" for path in given]
    if loop_voltage is not None:
        if not (isinstance(loop_voltage, (int, float)) and math.isfinite(loop_voltage) and loop_voltage > 0):
            raise ValueError(f"the DLL's loop voltage must be a positive number of volts, got {loop_voltage!r}")
        lines.append(f".ic v(xdll.vctl)={loop_voltage:.6g}")
    for line in body[1:]:
        # signoff writes the project's root for $ROOT in its own runs of a deck
        line = line.replace("$ROOT", str(ROOT))
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include":
            path = Path(fields[1])
            if not path.is_absolute():
                base = ROOT if (ROOT / path).exists() and not fields[1].startswith("..") else Path(bench).parent
                path = (base / path).resolve()
            if netlist and ROOT / "circuits" in path.parents or path in given:
                continue
            if channel_given and CHANNELS in path.parents:
                continue
            line = f".include {path}"
        lines.append(line)
    deck = Path(directory) / Path(bench).name
    deck.write_text("\n".join(lines) + "\n")
    return deck


def set_params(deck, values):
    """Set each `.param NAME = value` line of a run copy of a deck, which must hold exactly one for each name."""
    deck = Path(deck)
    text = deck.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"^\.param {re.escape(name)} = \S+$", f".param {name} = {value}", text,
                              flags=re.MULTILINE)
        if count != 1:
            raise ValueError(f"{deck} must set .param {name} exactly once, found {count}")
    deck.write_text(text)
    return deck


ERROR_LINE = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                        r"timestep too small|no such command|unable to open input file|could not find include file|"
                        r"could not find a valid modelname|unknown subckt|^too (few|many) parameters for subcircuit",
                        re.IGNORECASE)
FAILED_MEASURE = re.compile(r"^\s*error: measure\s+\S+", re.IGNORECASE)


def log_errors(text):
    """Lines of an ngspice log that void its figures.

    A failed measure alone is not among them, because searches expect some to fail, but every figure read
    must still be printed.
    """
    return [line.strip()[:200] for line in text.splitlines()
            if ERROR_LINE.search(line) and not FAILED_MEASURE.match(line)]


def run_ngspice(deck, directory):
    deck = Path(deck)
    log = Path(directory) / (deck.stem + ".log")
    progress(f"running ngspice on {deck.name}")

    # one thread a run, and the kit's HSPICE compatibility, as signoff starts ngspice
    (Path(directory) / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=handle,
                              stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    errors = log_errors(text)
    if done.returncode != 0 or errors:
        shown = "; ".join(errors[:5]) if errors else f"exit code {done.returncode}"
        raise RuntimeError(f"ngspice failed on {deck.name} ({shown}), see {log}")
    return text


def figures(text, names, bench):
    """Read 'name = number' figures, failing on any that is missing, repeated or not finite."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise ValueError(f"{bench} bench printed no {name}")
        if len(set(found)) > 1:
            raise ValueError(f"{bench} bench printed {name} {len(found)} times with different values")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"{bench} bench printed {name} = {found[0]!r}, not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{bench} bench printed {name} = {value}")
        values[name] = value
    return values


# Pulse response

def read_columns(path, columns, minimum_rows):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} was not written")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable ({error})") from None
    if data.shape[1] != columns or data.shape[0] < minimum_rows or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected {columns} finite columns and at least {minimum_rows} rows")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise ValueError(f"{path}: the first column must rise")
    return data


def read_wave(path):
    data = read_columns(path, 2, 100)
    t, v = data[:, 0] * 1e9, data[:, 1]
    if t[0] > 0.5 or t[-1] < PULSE_END_NS - 1e-3:
        raise ValueError(f"{path}: the wave must span 0.5 to {PULSE_END_NS} ns")
    return t, v


def read_transfer(path):
    data = read_columns(path, 3, 20)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def settled(t, v, end_ns):
    window = (t >= end_ns - SETTLED_NS) & (t <= end_ns)
    return float(v[window].mean())


def compression_of(levels):
    """Compression k from the DC levels, where v = u (1 - k (u/u_dc)^2).

    The outer span is 2 u_dc (1 - k) and the inner 2 (u_dc/3)(1 - k/9), so their ratio r gives
    k = (1 - 3r) / (1/9 - 3r).
    """
    y0, y1, y2, y3 = levels
    if not (y0 < y1 < y2 < y3):
        raise ValueError(f"DC levels {levels} are not in order")
    ratio = (y2 - y1) / (y3 - y0)
    return (1 - 3 * ratio) / (1 / 9 - 3 * ratio)


def _interpolate_transfer(f, h, freqs):
    """Complex transfer at freqs, linear in log f, held at the ends of the sweep."""
    x = np.log10(np.clip(freqs, f[0], f[-1]))
    return np.interp(x, np.log10(f), h.real) + 1j * np.interp(x, np.log10(f), h.imag)


def rebuilt_step(pulse, fine_ps, period_ps):
    """s(t) = sum_k p(t - k period), on the pulse's grid."""
    t = np.arange(pulse.size) * fine_ps
    step = np.zeros_like(pulse)
    for k in range(int(t[-1] // period_ps) + 1):
        step += np.interp(t - k * period_ps, t, pulse, left=0.0)
    return step


def width_error_ps(pulse, fine_ps, span_ps=60.0):
    """Amount by which the measured symbol is wider than a UI.

    A symbol whose falling edge lags its rising edge by d is a pulse of width T + d, and only the steps rebuilt
    with that period settle flat, so d is the period that leaves the least ripple in the last 3 UI.
    """
    tail = pulse.size - int(round(3 * UI_PS / fine_ps))
    trials = np.arange(-span_ps, span_ps + 0.01, 1.0)
    ripple = [np.ptp(rebuilt_step(pulse, fine_ps, UI_PS + d)[tail:]) for d in trials]
    best = int(np.argmin(ripple))
    if best in (0, trials.size - 1):
        raise ValueError(f"the symbol's width error lies beyond {span_ps} ps")
    return float(trials[best])


def one_ui_pulse(pulse, fine_ps):
    """Pulse of one UI, p(t) = s(t + d/2) - s(t + d/2 - T), from a measured symbol of width T + d.

    Superposed, it gives every run of equal symbols its DC level at every phase. Each edge of the symbol moves
    by d/2, so rising and falling edges keep their mean timing.
    """
    d = width_error_ps(pulse, fine_ps)
    step = rebuilt_step(pulse, fine_ps, UI_PS + d)
    t = np.arange(pulse.size) * fine_ps
    shifted = np.interp(t + d / 2, t, step, left=0.0)
    delayed = np.interp(t + d / 2 - UI_PS, t, step, left=0.0)
    return shifted - delayed, d


def pulse_at_code(t, v, transfers, code, reference=REFERENCE_CODE, step_ps=PULSE_STEP_PS):
    """Pulse at a boost code from the transient pulse at the reference code.

    p_b = IFFT(FFT(p_ref) H_b/H_ref), where H is the small-signal transfer from the driver's output to the
    slicer input. The time grid starts at the symbol's launch.
    """
    baseline = settled(t, v, LAUNCH_NS - 0.01)
    fine_ps = 5.0
    grid = LAUNCH_NS + np.arange(0, (PULSE_END_NS - LAUNCH_NS) * 1e3, fine_ps) * 1e-3
    pulse, _ = one_ui_pulse(np.interp(grid, t, v) - baseline, fine_ps)
    if code != reference:
        f, h = transfers[code]
        f_ref, h_ref = transfers[reference]
        if f.shape != f_ref.shape or not np.allclose(f, f_ref):
            raise ValueError(f"AC sweeps of codes {code} and {reference} differ")
        padded = 4 * pulse.size
        freqs = np.fft.rfftfreq(padded, d=fine_ps * 1e-12)
        ratio = _interpolate_transfer(f, h / h_ref, freqs)
        pulse = np.fft.irfft(np.fft.rfft(pulse, padded) * ratio, padded)[:pulse.size]
    keep = int(round(step_ps / fine_ps))
    return pulse[::keep]


def pulse_responses(directory, levels, reference=REFERENCE_CODE):
    """Pulses of every boost code, scaled to their linear part, and the compression."""
    t, v = read_wave(Path(directory) / "pulse_tran.dat")
    transfers = {code: read_transfer(Path(directory) / f"ac_code{code}.dat") for code in range(BOOST_CODES)}
    k = compression_of(levels)
    per_ui = int(round(UI_PS / PULSE_STEP_PS))
    pulses, report = [], []
    for code in range(BOOST_CODES):
        pulse = pulse_at_code(t, v, transfers, code, reference)

        # scale to the linear part, so that the cursors' DC sum less k gives the measured outer span
        whole = pulse.size // per_ui * per_ui
        step_final = pulse[:whole].reshape(-1, per_ui).sum(axis=0).mean()
        scale = (levels[3] - levels[0]) / ((1 - k) * step_final)
        pulses.append([round(float(x), 4) for x in pulse * scale])
        report.append((code, scale, float((pulse * scale).max())))
    return pulses, [round(k, 5)] * BOOST_CODES, report


# Block benches

def run_pulse(directory, header, netlist, cells):
    deck = bench_deck(BENCHES / "pulse.sp", directory, header, netlist, cells)
    text = run_ngspice(deck, directory)
    found = figures(text, PULSE_FIGURES, "pulse")
    pulses, compression = pulses_with_report(directory, [found[name] for name in LEVEL_FIGURES])
    return pulses, compression, found["ctle_noise_mv"], found["level0_cm_v"]


def total_noise(ctle_noise_mv):
    """Front-end noise from .noise and the slicer's own, assumed, added in power."""
    noise = math.hypot(ctle_noise_mv, SLICER_NOISE_MV_RMS)
    progress(f"noise at the slicer input {noise:.2f} mV rms: front end {ctle_noise_mv:.2f} mV from .noise at "
             f"boost code 7, slicer {SLICER_NOISE_MV_RMS} mV assumed")
    return noise


def pulses_with_report(directory, levels):
    pulses, compression, report = pulse_responses(directory, levels)
    shown = " ".join(f"{level:.1f}" for level in levels)
    progress(f"DC levels {shown} mV, compression {compression[0]:.4f}")
    t, v = read_wave(Path(directory) / "pulse_tran.dat")
    grid = LAUNCH_NS + np.arange(0, (PULSE_END_NS - LAUNCH_NS) * 1e3, 5.0) * 1e-3
    width = width_error_ps(np.interp(grid, t, v) - settled(t, v, LAUNCH_NS - 0.01), 5.0)
    progress(f"a symbol of level 3 reaches the slicer {width:+.0f} ps wider than a UI, which the model's "
             f"one-UI pulse spreads evenly over its two edges")
    for code, scale, peak in report:
        progress(f"boost {code}: pulse peak {peak:.1f} mV, scaled by {scale:.4f} to the DC span")
    return pulses, compression


def failed_measures(text):
    """Names of the measures that an ngspice log reports as failed."""
    return [line.split()[2] for line in text.splitlines() if FAILED_MEASURE.match(line)]


def run_block(name, deck_name, names, directory, header, netlist, cells, loop_voltage=None):
    folder = Path(directory) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = bench_deck(BENCHES / deck_name, folder, header, netlist, cells, loop_voltage)
    text = run_ngspice(deck, folder)

    # Refuse a run with a failed measure, because ngspice then keeps the measure's old value in later lines
    failed = failed_measures(text)
    if failed:
        raise RuntimeError(f"{name} bench: measure {', '.join(failed)} failed, so its figures are void "
                           f"(see {folder / (Path(deck).stem + '.log')})")
    values = figures(text, names, name)
    progress(f"{name} bench: " + ", ".join(f"{key} = {value:g}" for key, value in values.items()))
    return values


CLOCK_FIGURES = [f"phase_code{code}_ui" for code in PHASE_CODES] + ["phase_b_code8_ui", "duty_clk_pct",
                                                                     "duty_clkb_pct"]
SLICER_FIGURES = ["offset_untrimmed_mv", "trim_step_mv", "clk_to_q_ps"]
DAC_FIGURES = ["full_scale_mv", "step_mv"]


def mismatch_header(header, seed, directory):
    """Copy of the corner header with device mismatch on and its own seed."""
    text = Path(header).read_text()
    switch = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", re.MULTILINE | re.IGNORECASE)
    seeding = re.compile(r"^\.option\s+seed\s*=\s*\d+\s*$", re.MULTILINE | re.IGNORECASE)
    if not switch.search(text) or not seeding.search(text):
        raise ValueError(f"{header} sets no MC_MM_SWITCH=0 or no seed to replace")
    text = switch.sub(".param MC_MM_SWITCH=1", text)
    text = seeding.sub(f".option seed={seed}", text)
    path = Path(directory) / f"header_seed{seed}.spice"
    path.write_text(text)
    return path


# pattern of benches/slicer_offset.sp
RAMP_START_NS = 1.0
RAMP_MV = (-120.0, 120.0)
RAMP_CYCLES = 120
FIRST_EDGE_NS = 0.5
DECIDED_NS = 0.45


def ramp_threshold(t_ns, q, vdd):
    """Input at which the slicer's decisions turn from 0 to 1 along the ramp, in mV."""
    edges = FIRST_EDGE_NS + np.arange(1, RAMP_CYCLES + 1)
    decisions = np.interp(edges + DECIDED_NS, t_ns, q) > vdd / 2
    inputs = np.interp(edges, [RAMP_START_NS, RAMP_START_NS + RAMP_CYCLES], RAMP_MV)
    flips = np.flatnonzero(decisions[1:] != decisions[:-1])
    if flips.size != 1 or decisions[0] or not decisions[-1]:
        raise ValueError(f"the slicer's decisions along the ramp do not turn once from 0 to 1 ({flips.size} turns)")
    return float(0.5 * (inputs[flips[0]] + inputs[flips[0] + 1]))


def slicer_threshold(folder, header, netlist, cells, cm_v, vdd, benches=BENCHES):
    """Run the offset ramp once and return the slicer's threshold in mV."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = bench_deck(Path(benches) / "slicer_offset.sp", folder, header, netlist, cells)
    set_params(deck, {"cm": f"{cm_v:.4f}"})
    run_ngspice(deck, folder)
    data = read_columns(folder / "slicer_ramp.dat", 2, 1000)
    return ramp_threshold(data[:, 0] * 1e9, data[:, 1], vdd)


def offset_sigma(directory, header, netlist, cells, samples, cm_v, vdd):
    """Sample sigma of the slicer's threshold over seeded mismatch runs of the offset ramp."""
    if samples < 2:
        raise ValueError("the offset sigma needs at least two mismatch samples")
    offsets = []
    for seed in range(1, samples + 1):
        folder = Path(directory) / f"slicer_seed{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        offsets.append(slicer_threshold(folder, mismatch_header(header, seed, folder), netlist, cells, cm_v, vdd))
    sigma = float(np.std(offsets, ddof=1))
    progress(f"slicer thresholds of {samples} mismatch samples at {cm_v:.3f} V: "
             + " ".join(f"{x:.1f}" for x in offsets) + f" mV, sigma {sigma:.2f} mV")
    return sigma


# pattern of benches/slicer_aperture.sp
APERTURE_FIRST_NS = 1.2
APERTURE_CYCLES = 61


def aperture_from_steps(t_ns, q, vin, vclk, vdd, threshold_mv=0.0):
    """Sampling instant after the clock's half-supply crossing, in ps, from the aperture bench's steps.

    In cycle k the input crosses the slicer's threshold at its pins a little later than in cycle k - 1. The slicer decides 1
    while the crossing comes before the instant at which it samples, and 0 once it comes after. The instant is
    taken half way between the last crossing decided 1 and the first decided 0, each against its own clock edge.
    """
    delays, decisions = [], []
    for k in range(APERTURE_CYCLES):
        source_edge = APERTURE_FIRST_NS + k
        window = (t_ns >= source_edge - 0.5) & (t_ns < source_edge + 0.5)
        edges = waves.crossings(t_ns[window], vclk[window], vdd / 2, "rise")
        steps = waves.crossings(t_ns[window], vin[window], threshold_mv * 1e-3, "rise")
        if edges.size != 1 or steps.size != 1:
            raise ValueError(f"aperture bench cycle {k}: {edges.size} clock edges and {steps.size} input steps, "
                             "one of each expected")
        delays.append((steps[0] - edges[0]) * 1e3)
        decisions.append(np.interp(edges[0] + DECIDED_NS, t_ns, q) > vdd / 2)
    decisions = np.array(decisions)
    flips = np.flatnonzero(decisions[1:] != decisions[:-1])
    if flips.size != 1 or not decisions[0] or decisions[-1]:
        raise ValueError(f"the slicer's decisions over the aperture steps do not turn once from 1 to 0 "
                         f"({flips.size} turns)")
    return float(0.5 * (delays[flips[0]] + delays[flips[0] + 1]))


def slicer_aperture(folder, header, netlist, cells, cm_v, vdd, threshold_mv=0.0, benches=BENCHES):
    """Run the aperture bench once and return the slicer's sampling instant after its clock edge, in ps.

    The input steps about the slicer's own threshold (its untrimmed offset), so that a slicer far off zero is
    still measured.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = bench_deck(Path(benches) / "slicer_aperture.sp", folder, header, netlist, cells)
    set_params(deck, {"cm": f"{cm_v:.4f}", "threshold_mv": f"{threshold_mv:.3f}"})
    run_ngspice(deck, folder)
    data = read_columns(folder / "slicer_aperture.dat", 4, 10000)
    aperture = aperture_from_steps(data[:, 0] * 1e9, data[:, 1], data[:, 2], data[:, 3], vdd, threshold_mv)
    progress(f"slicer aperture bench at {cm_v:.3f} V about a threshold of {threshold_mv:.2f} mV: samples "
             f"{aperture:.1f} ps after the clock edge at its pin")
    return aperture


def supply_of(header):
    """vdd of a corner header."""
    found = re.findall(r"^\.param\s+vdd\s*=\s*([0-9.]+)\s*$", Path(header).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{header} sets vdd {len(found)} times")
    return float(found[0])


def measure(run_dir, header, netlist, corner, cells=(), mismatch_samples=6, loop_voltage=None):
    """Run the block benches at the corner and return its CornerParams.

    loop_voltage is the DLL's loop voltage at its lock point at the same corner, which the clock deck starts from.
    """
    if loop_voltage is None:
        raise ValueError("the clock deck needs the DLL's loop voltage at the corner (benches/dll_preset.py)")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    progress(f"block benches at {corner} in {run_dir}")
    pulses, compression, ctle_noise, cm_v = run_pulse(run_dir, header, netlist, cells)
    clock = run_block("clock", "clock.sp", CLOCK_FIGURES, run_dir, header, netlist, cells, loop_voltage)
    slicer = run_block("slicer", "slicer.sp", SLICER_FIGURES, run_dir, header, netlist, cells)
    dac = run_block("dac", "dac.sp", DAC_FIGURES, run_dir, header, netlist, cells)
    sigma = offset_sigma(run_dir, header, netlist, cells, mismatch_samples, cm_v, supply_of(header))
    aperture = slicer_aperture(run_dir / "aperture", header, netlist, cells, cm_v, supply_of(header),
                               slicer["offset_untrimmed_mv"])
    noise = total_noise(ctle_noise)
    progress(f"assumed random jitter {JITTER_PS_RMS} ps rms")
    run = f"block benches at {corner}, {run_dir}"
    return CornerParams(
        corner=corner,
        pulse_step_ps=PULSE_STEP_PS,
        pulse_mv=pulses,
        compression=compression,
        phase_code_ui={code: clock[f"phase_code{code}_ui"] for code in PHASE_CODES},
        phase_b_code8_ui=clock["phase_b_code8_ui"],
        phase_boost_code=4,
        vt_full_scale_mv=dac["full_scale_mv"],
        vt_step_mv=dac["step_mv"],
        trim_step_mv=slicer["trim_step_mv"],
        offset_mv=slicer["offset_untrimmed_mv"],
        offset_sigma_mv=sigma,
        noise_mv_rms=round(noise, 3),
        jitter_ps_rms=JITTER_PS_RMS,
        clk_to_q_ps=slicer["clk_to_q_ps"],
        aperture_ps=round(aperture, 2),
        duty_clk_pct=clock["duty_clk_pct"],
        duty_clkb_pct=clock["duty_clkb_pct"],
        ui_ps=UI_PS,
        sources={
            "pulse_mv": f"benches/pulse.sp, transient at boost code {REFERENCE_CODE} and the AC transfer ratio "
                        f"for the other codes, {run}",
            "compression": f"benches/pulse.sp DC levels, {run}",
            "phase_code_ui": f"benches/clock.sp, {run}",
            "trim_step_mv": f"benches/slicer.sp, nominal, {run}",
            "offset_mv": f"benches/slicer.sp offset_untrimmed_mv, nominal, {run}",
            "aperture_ps": f"benches/slicer_aperture.sp at the CTLE's output common mode, nominal, {run}",
            "offset_sigma_mv": f"benches/slicer_offset.sp at the CTLE's output common mode, {mismatch_samples} "
                               f"mismatch samples, seeds 1 to {mismatch_samples}, {run}",
            "vt_full_scale_mv": f"benches/dac.sp, {run}",
            "noise_mv_rms": f"benches/pulse.sp .noise of the front end at boost code 7 ({ctle_noise:.2f} mV), "
                            f"added in power to an assumed {SLICER_NOISE_MV_RMS} mV of slicer noise, {run}",
            "jitter_ps_rms": "assumed, the architecture's random-jitter budget",
        },
    )


# Command line

def corner_header(corner, directory):
    """Corner header as signoff writes it, from the corner table of the locked limits."""
    import tomllib

    limits = tomllib.loads((ROOT / "signoff" / "iwashi.limits.toml").read_text())
    table = {entry["name"]: entry for entry in limits.get("corner", [])}
    if corner not in table:
        raise SystemExit(f"model: no corner {corner!r} in the limits, only {sorted(table)}")
    entry = table[corner]
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    if not pdk.exists():
        raise SystemExit(f"model: no SKY130 models at {pdk}")
    process, res, cap = entry["process"], entry.get("res", "typical"), entry.get("cap", "typical")
    nominal = {"typical": "nom"}
    lines = [f"* {corner}"]
    lines += [f".param {name}" for name in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                            "process_mc_factor=1", "mismatch_factor=1")]
    continuous = pdk / "continuous"
    lines += [f".include {continuous / name}" for name in (
        f"parameters_fet_{process}.spice", f"parameters_res_{nominal.get(res, res)}.spice",
        f"parameters_cap_{nominal.get(cap, cap)}.spice", "models_global.spice", "models_fet.spice",
        "models_bjt.spice", "models_diodes.spice", "models_resistors.spice", "models_capacitors.spice")]
    lines += [f".include {pdk / 'corners' / (process + '.spice')}",
              f".include {pdk / 'corners' / process / 'specialized_cells.spice'}",
              f".include {pdk / 'rescap' / f'res_{res}__cap_{cap}.spice'}",
              f".include {pdk / 'rescap' / f'res_{res}__cap_{cap}__lin.spice'}",
              ".option seed=1", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    for line in lines:
        fields = line.split()
        if fields[0] == ".include" and not Path(fields[1]).exists():
            raise SystemExit(f"model: the corner header needs {fields[1]}, which is missing")
    header = Path(directory) / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    return header


def typed_case(directory, typed_path, corner, circuits="the working tree"):
    """Parameters from pulse waves already in a run folder and figures typed in from a file.

    The typed file is a JSON object of CornerParams figures with a "sources" entry for each, and is used
    where the block benches that give those figures have not been run.
    """
    typed = json.loads(Path(typed_path).read_text())
    if not isinstance(typed, dict) or not isinstance(typed.get("sources"), dict):
        raise ValueError(f"{typed_path}: a JSON object of figures with their sources is needed")
    log = Path(directory) / "pulse.log"
    if not log.exists():
        raise FileNotFoundError(f"{log} holds no pulse bench run")
    found = figures(log.read_text(errors="replace"), PULSE_FIGURES, "pulse")
    pulses, compression = pulses_with_report(directory, [found[name] for name in LEVEL_FIGURES])
    noise = total_noise(found["ctle_noise_mv"])
    figures_in = dict(typed)
    figures_in["phase_code_ui"] = {int(code): value for code, value in typed["phase_code_ui"].items()}
    sources = dict(typed["sources"])
    run = Path(directory).resolve()
    run = run.relative_to(ROOT) if ROOT in run.parents else run
    sources["pulse_mv"] = (f"benches/pulse.sp at {corner} on the schematic of {circuits}, run in {run}: transient "
                           f"at boost code {REFERENCE_CODE}, other codes through the AC transfer ratio")
    sources["compression"] = f"benches/pulse.sp DC levels at {corner} on the schematic of {circuits}, run in {run}"
    sources["noise_mv_rms"] = (f"benches/pulse.sp .noise of the front end at boost code 7 "
                               f"({found['ctle_noise_mv']:.2f} mV) at {corner} on {circuits}, added in power to an "
                               f"assumed "
                               f"{SLICER_NOISE_MV_RMS} mV of slicer noise")
    figures_in.update(corner=corner, pulse_step_ps=PULSE_STEP_PS, pulse_mv=pulses, compression=compression,
                      noise_mv_rms=round(noise, 3), ui_ps=UI_PS, sources=sources)
    return CornerParams(**figures_in)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the model's parameters at a corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--header", help="corner header (default: built from the corner table)")
    parser.add_argument("--netlist", help="netlist holding every transistor cell")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--case", help="write the parameters to this case file")
    parser.add_argument("--mismatch-samples", type=int, default=6)
    parser.add_argument("--typed", help="read the pulse waves already in --dir and take every other figure "
                                        "from this JSON file")
    parser.add_argument("--circuits", default="the working tree", help="what the waves were simulated on")
    args = parser.parse_args(argv)
    directory = Path(args.dir).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    if args.typed:
        params = typed_case(directory, args.typed, args.corner, args.circuits)
    else:
        from benches import dll_preset

        header = args.header or corner_header(args.corner, directory)
        preset = dll_preset.find(directory / "dll_preset", header, args.netlist)
        params = measure(directory, header, args.netlist, args.corner, mismatch_samples=args.mismatch_samples,
                         loop_voltage=preset.settled_v)
    if args.case:
        how = f"pulse waves and typed figures of {args.typed}" if args.typed else "block benches"
        save_case(params, args.case, note=f"written by model/blocks.py at {args.corner} from {how}")
        progress(f"wrote {args.case}")
    return params


if __name__ == "__main__":
    main()
