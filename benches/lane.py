#!/usr/bin/env python3
"""Lane bench."""

import argparse
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dll_preset  # noqa: E402
from benches.usage import report_cpu  # noqa: E402
from measure import agreement, energy, eye, latency, prbs, waves, words  # noqa: E402

UI = 500e-12
CK_PERIOD = 1e-9
FIRST_CK_EDGE = 0.5e-9
RESET_RELEASE = 0.75e-9
FIRST_LOAD = 4.5e-9
WORD_PERIOD = 4e-9
DATA_CHANGE = 2e-9
FIRST_LAUNCH = FIRST_LOAD + CK_PERIOD
SYMBOLS_PER_WORD = 8
PRBS_SYMBOLS = 127
PREAMBLE = [3, 0, 3, 0, 2, 1, 2, 1]
TAIL = [1]
RECEIVE_SAMPLE = 2.5e-9
RECEIVE_FLUSH = 10e-9
STEP = 1e-12
LANES = 8
TRAIN_SEED = 1
TRAINED_FILE = "trained_codes.json"

BLOCK_FILES = {
    "txdiv": "circuits/tx/txdiv.sp",
    "ser4": "circuits/tx/ser4.sp",
    "mux2": "circuits/tx/mux2.sp",
    "sst": "circuits/tx/sst.sp",
    "clkdrv": "circuits/tx/clkdrv.sp",
    "pad": "circuits/pad/pad.sp",
    "trace12mm": "channel/trace12mm.sp",
    "term": "circuits/rx/term.sp",
    "divider": "circuits/rx/divider.sp",
    "ctle": "circuits/rx/ctle.sp",
    "bias": "circuits/bias/bias.sp",
    "dac": "circuits/rx/dac.sp",
    "slicer": "circuits/rx/slicer.sp",
    "srlatch": "circuits/rx/srlatch.sp",
    "decode": "circuits/rx/decode.sp",
    "demux4": "circuits/rx/demux4.sp",
    "rxdiv": "circuits/rx/rxdiv.sp",
    "clkrx": "circuits/clock/clkrx.sp",
    "c2c": "circuits/clock/c2c.sp",
    "dll": "circuits/clock/dll.sp",
    "trim": "circuits/clock/trim.sp",
    "clkbuf": "circuits/clock/clkbuf.sp",
}
TRIM_NAMES = ("ap", "az", "an", "bp", "bz", "bn")
TX_GROUPS = ("msb_even", "msb_odd", "lsb_even", "lsb_odd")
RX_GROUPS = ("rx_a_msb", "rx_a_lsb", "rx_b_msb", "rx_b_lsb")
SUPPLIES = ("vdd_tx", "vdd_rx", "vdd_ck")
SLICERS = ("n", "z", "p")

ERROR_PATTERNS = (
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"\bfatal\b", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
)


def progress(message):
    print(f"lane: {message}", file=sys.stderr, flush=True)


def channel_netlist(environment):
    """Package trace netlist chosen by signoff's channel_mm and channel_skin parameters, 12 mm and 0 by default."""
    length = environment.get("SIGNOFF_CHANNEL_MM", "12")
    skin = environment.get("SIGNOFF_CHANNEL_SKIN", "0")
    try:
        length_mm = float(length)
        skin_dominated = {0.0: False, 1.0: True}[float(skin)]
    except (ValueError, KeyError):
        raise ValueError(f"channel_mm must be a length in mm and channel_skin 0 or 1, got {length!r} and {skin!r}")
    if not length_mm.is_integer():
        raise ValueError(f"channel_mm must be a whole number of mm, got {length!r}")
    path = ROOT / "channel" / f"trace{int(length_mm)}mm{'_skin' if skin_dominated else ''}.sp"
    if not path.is_file():
        raise ValueError(f"no channel netlist {path.relative_to(ROOT)} for channel_mm {length} and channel_skin {skin}")
    progress(f"channel {path.relative_to(ROOT)}")
    return path


# Codes

def load_codes(path, corner):
    """Return the lane codes of one corner from the codes table."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    if corner not in table:
        raise ValueError(f"{path}: no codes for corner {corner!r}")
    entry = table[corner]
    expected = {"boost": (0, 7), "vt": (0, 63), "delay": (0, 15)}
    codes = {}
    for name, (low, high) in expected.items():
        value = entry.get(name)
        if not isinstance(value, int) or isinstance(value, bool) or not low <= value <= high:
            raise ValueError(f"{path}: [{corner}] {name} must be an integer from {low} to {high}, got {value!r}")
        codes[name] = value
    trims = entry.get("trims")
    if (not isinstance(trims, dict) or set(trims) != set(TRIM_NAMES)
            or not all(isinstance(v, int) and not isinstance(v, bool) and 0 <= v <= 31 for v in trims.values())):
        raise ValueError(f"{path}: [{corner}] trims must give {', '.join(TRIM_NAMES)} as integers from 0 to 31")
    codes["trims"] = {name: trims[name] for name in TRIM_NAMES}
    unknown = set(entry) - set(expected) - {"trims"}
    if unknown:
        raise ValueError(f"{path}: [{corner}] unknown keys {sorted(unknown)}")
    return codes


def code_levels(codes):
    """Map the codes to the lane's code ports as 0 or 1, MSB first."""
    levels = {}
    for bit in range(3):
        levels[f"bst{bit}"] = (codes["boost"] >> bit) & 1
    for bit in range(6):
        levels[f"vt{bit}"] = (codes["vt"] >> bit) & 1
    for bit in range(4):
        levels[f"delay{bit}"] = (codes["delay"] >> bit) & 1
    for name in TRIM_NAMES:
        for bit in range(5):
            levels[f"trim_{name}{bit}"] = (codes["trims"][name] >> bit) & 1
    levels["cal"] = 0
    levels["sel"] = 0
    return levels


# Symbol stream

def symbol_stream(patterns=()):
    """Preamble, 127 Gray-coded PRBS7 symbols, the given patterns and tail, with the PRBS window.

    The tail is repeated up to a whole word. The patterns follow the PRBS window directly, in order.
    """
    prbs_levels = prbs.gray_levels(prbs.prbs7(2 * PRBS_SYMBOLS))
    parts = [np.asarray(PREAMBLE), prbs_levels]
    for pattern in patterns:
        pattern = np.asarray(pattern, dtype=int)
        if pattern.ndim != 1 or pattern.size == 0 or not np.all(np.isin(pattern, (0, 1, 2, 3))):
            raise ValueError("a pattern must be levels 0 to 3")
        parts.append(pattern)
    body = np.concatenate(parts).astype(int)
    short = -(body.size + len(TAIL)) % SYMBOLS_PER_WORD
    stream = np.concatenate((body, np.resize(TAIL, len(TAIL) + short))).astype(int)
    return stream, (len(PREAMBLE), len(PREAMBLE) + PRBS_SYMBOLS)


def word_bits(stream):
    """Bits of the 16 transmit inputs for every word, keyed by port name."""
    stream = np.asarray(stream, dtype=int)
    if stream.ndim != 1 or stream.size % SYMBOLS_PER_WORD or not np.all(np.isin(stream, (0, 1, 2, 3))):
        raise ValueError("the stream must be whole words of levels 0 to 3")
    symbols = stream.reshape(-1, SYMBOLS_PER_WORD)
    even = symbols[:, 0::2]
    odd = symbols[:, 1::2]
    bits = {}
    for i in range(4):
        bits[f"msb_even{i}"] = even[:, i] >> 1
        bits[f"msb_odd{i}"] = odd[:, i] >> 1
        bits[f"lsb_even{i}"] = even[:, i] & 1
        bits[f"lsb_odd{i}"] = odd[:, i] & 1
    return bits


def data_pwl(values, vdd_text):
    """PWL text that holds each word's bit and changes 2 ns after its loading edge."""
    points = [f"0 {vdd_text if values[0] else 0}"]
    for n in range(1, len(values)):
        if values[n] == values[n - 1]:
            continue
        change = FIRST_LOAD + (n - 1) * WORD_PERIOD + DATA_CHANGE
        old = vdd_text if values[n - 1] else 0
        new = vdd_text if values[n] else 0
        points.append(f"{(change - 25e-12) * 1e12:.1f}p {old} {(change + 25e-12) * 1e12:.1f}p {new}")
    return "pwl(" + " ".join(points) + ")"


# Received stream

def received_symbols(bits, order):
    """Levels from sampled demux words, phase A and B interleaved in the given order.

    bits maps each receive port to its sampled values (1, 0 or -1 where the
    voltage was neither). A symbol with an unknown bit is -1.
    """
    if order not in ("ab", "ba"):
        raise ValueError(f"interleave order must be 'ab' or 'ba', got {order!r}")
    names = [f"{group}{i}" for group in RX_GROUPS for i in range(4)]
    missing = [name for name in names if name not in bits]
    if missing:
        raise ValueError(f"no samples for {', '.join(missing)}")
    counts = {len(bits[name]) for name in names}
    if len(counts) != 1:
        raise ValueError("the receive ports hold different numbers of samples")
    count = counts.pop()
    levels = {}
    for phase in ("a", "b"):
        for i in range(4):
            msb = np.asarray(bits[f"rx_{phase}_msb{i}"], dtype=int)
            lsb = np.asarray(bits[f"rx_{phase}_lsb{i}"], dtype=int)
            if not (np.all(np.isin(msb, (-1, 0, 1))) and np.all(np.isin(lsb, (-1, 0, 1)))):
                raise ValueError("sampled bits must be 1, 0 or -1")
            level = 2 * msb + lsb
            level[(msb < 0) | (lsb < 0)] = words.MISSING
            levels[phase, i] = level
    first, second = order
    stream = np.empty(count * SYMBOLS_PER_WORD, dtype=int)
    for i in range(4):
        stream[2 * i::SYMBOLS_PER_WORD] = levels[first, i]
        stream[2 * i + 1::SYMBOLS_PER_WORD] = levels[second, i]
    return stream


def logic_value(voltage, vdd):
    """1 above 70 % of vdd, 0 below 30 %, else -1."""
    voltage = np.asarray(voltage, dtype=float)
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd must be positive, got {vdd}")
    if not np.all(np.isfinite(voltage)):
        raise ValueError("the sampled voltages hold nan or inf")
    value = np.full(voltage.shape, -1, dtype=int)
    value[voltage > 0.7 * vdd] = 1
    value[voltage < 0.3 * vdd] = 0
    return value


def best_alignment(sent, received_by_order, window):
    """Align each interleave order against the sent stream and keep the fewer bit errors."""
    results = {}
    for order, received in received_by_order.items():
        max_delay = received.size - window[1]
        if max_delay < 0:
            raise ValueError(f"{received.size} received symbols cannot hold the sent window {window}")
        results[order] = words.align(sent, received, window, max_delay)
    best = min(results, key=lambda order: (results[order].bit_errors, order))
    return best, results


# ngspice

def log_errors(text):
    """Lines of an ngspice log that report an error."""
    return [line for line in text.splitlines() if any(pattern.search(line) for pattern in ERROR_PATTERNS)]


def parse_figure(text, name):
    """The last value printed as 'name = number'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not found:
        raise ValueError(f"no '{name} = ...' line")
    value = float(found[-1])
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def run_ngspice(deck, directory, name):
    log = directory / f"{name}.log"
    progress(f"running ngspice on {deck.name}")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory, stdout=handle,
                              stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    errors = log_errors(text)
    if done.returncode != 0 or errors:
        shown = "; ".join(errors[:5]) if errors else f"exit code {done.returncode}"
        raise RuntimeError(f"ngspice failed on {deck.name} ({shown}), see {log}")
    return text


class Setup:
    """What to include: header, cells and which blocks stay behavioural."""

    def __init__(self, header, netlist, cells, behavioural, corner):
        self.header = header
        self.netlist = netlist
        self.cells = cells
        self.behavioural = behavioural
        self.corner = corner

    @property
    def extracted(self):
        """Cells that signoff took from their layout's extraction."""
        if not self.netlist or not Path(self.netlist).is_file():
            return []
        found = re.findall(r"^\* (\w+), extracted by ", Path(self.netlist).read_text(), flags=re.MULTILINE)
        return sorted(set(found))

    @property
    def view(self):
        if not self.behavioural:
            extracted = self.extracted
            return f"schematic, {' and '.join(extracted)} extracted" if extracted else "schematic"
        if len(self.behavioural) == len(BLOCK_FILES):
            return "behavioural"
        return f"schematic with {len(self.behavioural)} behavioural blocks"

    @property
    def transistor_blocks(self):
        return [block for block in BLOCK_FILES if block not in self.behavioural]

    def include_lines(self):
        lines = []
        if self.header:
            lines.append(f".include {self.header}")
        if self.netlist:
            lines.append(f".include {self.netlist}")
        for path in self.cells:
            lines.append(f".include {path}")
        for block in BLOCK_FILES:
            if block in self.behavioural:
                lines.append(f".include {ROOT / 'benches' / 'behavioural' / (block + '.sp')}")
        if not self.netlist:
            lines.append(f".include {ROOT / 'circuits' / 'route.sp'}")
        lines.append(f".include {ROOT / 'circuits' / 'lane.sp'}")
        return lines


def report_effort(text):
    """Print where ngspice spent its time, from its rusage lines."""
    names = {
        "Subckt and Param expansion time": "expansion",
        "Total analysis time (seconds)": "analysis",
        "Transient timepoints": "time points",
    }
    found = []
    for label, name in names.items():
        match = re.search(rf"^{re.escape(label)}\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
        if match:
            found.append(f"{name} {float(match.group(1)):g}")
    if found:
        progress("ngspice " + ", ".join(found))


LOOP_NODE = "xdll.vctl"


def lane_deck(setup, codes, stream, stop, presets, title):
    lines = [f"* {title}"]
    lines += setup.include_lines()
    if not setup.header:
        lines += [".param vdd=1.8", ".temp 27"]

    # supplies and clocks
    lines.append("")
    for supply in SUPPLIES:
        lines.append(f"v{supply} {supply} 0 {{vdd}}")
    edge = 30e-12
    start = (FIRST_CK_EDGE - edge / 2) * 1e12
    lines.append(f"vck ck_source 0 pulse(0 {{vdd}} {start:.1f}p 30p 30p 470p 1n)")
    lines.append(f"vckb ckb_source 0 pulse({{vdd}} 0 {start:.1f}p 30p 30p 470p 1n)")
    lines.append("rck ck_source ck 100")
    lines.append("rckb ckb_source ckb 100")

    # resets
    # rst_rx falls at 0.2 ns, as in the DLL's closed-loop run of benches/dll_preset.py, because the DLL's reset
    # pulls its loop capacitor toward vdd and the capacitor starts at its locked voltage.
    release = RESET_RELEASE * 1e12
    lines.append(f"vrst_tx rst_tx_source 0 pwl(0 {{vdd}} {release - 15:.1f}p {{vdd}} {release + 15:.1f}p 0)")
    lines.append("vrst_rx rst_rx_source 0 pwl(0 {vdd} 200p {vdd} 250p 0)")
    for name in ("rst_tx", "rst_rx"):
        lines.append(f"r{name} {name}_source {name} 1k")

    # codes
    for port, level in code_levels(codes).items():
        lines.append(f"v{port} {port}_source 0 {'{vdd}' if level else 0}")
        lines.append(f"r{port} {port}_source {port} 1k")

    # data words
    for port, values in word_bits(stream).items():
        lines.append(f"v{port} {port}_source 0 {data_pwl(values, '{vdd}')}")
        lines.append(f"r{port} {port}_source {port} 1k")

    # lane
    ports = [f"{group}{i}" for group in TX_GROUPS for i in (3, 2, 1, 0)]
    ports += ["ck", "ckb", "rst_tx", "rst_rx", "bst2", "bst1", "bst0"]
    ports += [f"vt{i}" for i in range(5, -1, -1)] + [f"delay{i}" for i in range(3, -1, -1)]
    ports += [f"trim_{name}{i}" for name in TRIM_NAMES for i in range(4, -1, -1)]
    ports += ["cal", "sel"] + [f"{group}{i}" for group in RX_GROUPS for i in (3, 2, 1, 0)]
    ports += ["clk250", "clk250_tx", "dll_lock", "clk125_rx"]
    ports += ["vdd_tx", "vdd_rx", "vdd_ck", "0"]
    lines.append("")
    lines.append("xlane " + " ".join(ports) + " lane")
    for name in ("clk250", "clk250_tx", "dll_lock", "clk125_rx"):
        lines.append(f"cload_{name} {name} 0 10f")
    for group in RX_GROUPS:
        for i in range(4):
            lines.append(f"cload_{group}{i} {group}{i} 0 5f")
    # a bare number presets the DLL's loop capacitor alone
    if isinstance(presets, (int, float)):
        presets = {LOOP_NODE: presets}
    for node, voltage in (presets or {}).items():
        lines.append(f".ic v(xlane.{node})={voltage:.6g}")

    # analysis
    lines.append("")
    # Device bypass stays off. With it on, gmin stepping at ff_cold reports an operating point that is no DC
    # solution (the DAC at 1 mV), and the references drift for 40 ns. XSPICE lowers trtol to 1 for every device,
    # which triples a behavioural run, so it is held at 10.
    lines.append(".options klu method=gear reltol=1e-2 trtol=10 abstol=1e-9 vntol=1e-4 chgtol=1e-14 bypass=0 xtrtol=10")
    lines.append(f".tran {STEP * 1e12:.0f}p {stop * 1e9:.3f}n 0 20p")

    # waveforms
    saved = {
        "pad_p": "v(xlane.pad_rxp)", "pad_n": "v(xlane.pad_rxn)",
        "ctle_p": "v(xlane.outp)", "ctle_n": "v(xlane.outn)",
        "vtp": "v(xlane.vtp)", "vtn": "v(xlane.vtn)", "vzp": "v(xlane.vzp)", "vzn": "v(xlane.vzn)",
        "clk": "v(xlane.clk)", "clkb": "v(xlane.clkb)", "clk250": "v(clk250)", "vdd": "v(vdd_rx)",
    }
    for phase in ("a", "b"):
        for slicer in SLICERS:
            saved[f"sl_{phase}_{slicer}_p"] = f"v(xlane.sl_{phase}_{slicer}_p)"
            saved[f"sl_{phase}_{slicer}_n"] = f"v(xlane.sl_{phase}_{slicer}_n)"
    for phase in ("a", "b"):
        for name in ("t2", "t1", "t0", "b1", "b0"):
            saved[f"{name}_{phase}"] = f"v(xlane.{name}_{phase})"
    for group in RX_GROUPS:
        for i in range(4):
            saved[f"{group}{i}"] = f"v({group}{i})"
    for supply in SUPPLIES:
        saved[f"i_{supply}"] = f"i(v{supply})"

    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("save " + " ".join(saved.values()))
    lines.append("run")
    lines.append("rusage all")
    lines.append("linearize " + " ".join(saved.values()))
    for name, vector in saved.items():
        lines.append(f"let {name} = {vector}")
    lines.append("set wr_vecnames")
    lines.append("set wr_singlescale")
    lines.append("wrdata lane_waves.txt " + " ".join(saved))
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# Model and training

class Trained:
    """What training on the model found for the lane whose offsets are the transistors' own."""

    def __init__(self, params, codes, patterns):
        self.params = params
        self.codes = codes
        self.patterns = patterns

    @property
    def model_codes(self):
        from model.emulate import Codes

        trims = tuple(self.codes["trims"][name] for name in TRIM_NAMES)
        return Codes(self.codes["boost"], self.codes["vt"], self.codes["delay"], trims)


def train_on_model(setup, directory, loop_voltage):
    """Measure the blocks at the corner, train the group of lanes on the model and print the model's figures."""
    from benches.logic.train import train
    from model import agreement as model_agreement
    from model import blocks, stateye

    params = blocks.measure(directory / "blocks", setup.header, setup.netlist, setup.corner, cells=setup.cells,
                            loop_voltage=loop_voltage)

    # clock rows from the clock deck that the model reads
    print(f"mid_phase_error_ui = {params.mid_phase_error_ui():.4f}")
    print(f"trim_span_ps = {params.trim_span_ps():.1f}")

    # The lane's own slicers carry no mismatch, so lane 0 gets the nominal offset of the slicer bench on
    # all six, and the other lanes draw theirs from the measured sigma.
    own = (params.offset_mv,) * len(TRIM_NAMES)
    progress(f"training {LANES} lanes on the model at {setup.corner}, seed {TRAIN_SEED}, lane 0 with the "
             f"transistors' offset of {params.offset_mv:.2f} mV")
    result = train(params, seed=TRAIN_SEED, lanes=LANES, lane0_offsets_mv=own, run_dir=directory / "train")
    for lane, found in enumerate(result["codes"]):
        state = "flagged" if result["lane_flag"][lane] else "trained"
        progress(f"lane {lane} {state}: boost {found['boost']}, vt {found['vt']}, delay {found['delay']}, trims "
                 + " ".join(f"{name} {found[name]}" for name in TRIM_NAMES)
                 + ", offsets " + " ".join(f"{x:.1f}" for x in result["offsets_mv"][lane]) + " mV")
    if result["train_us"] is None:
        raise RuntimeError("training did not end within the logic bench's limit")
    print(f"train_us = {result['train_us']:.2f}")
    print(f"lanes_trained = {result['lanes_trained']}")

    first = result["codes"][0]
    codes = {"boost": first["boost"], "vt": first["vt"], "delay": first["delay"],
             "trims": {name: first[name] for name in TRIM_NAMES}}
    for name in ("boost", "vt", "delay"):
        print(f"lane0_{name} = {first[name]}")
    trained = Trained(params, codes, [])

    # timing margin at lane 0's codes
    tub = stateye.bathtub(params, trained.model_codes)
    progress(f"timing margin at an estimated BER of 1e-12 assumes {tub.noise_mv_rms:.2f} mV rms noise and "
             f"{tub.jitter_ps_rms:.2f} ps rms random jitter; open widths "
             + " ".join(f"{w:.3f}" for w in tub.widths_ui) + " UI")
    print(f"timing_margin_ui = {tub.timing_margin_ui:.4f}")

    trained.patterns = model_agreement.eye_patterns(params, trained.model_codes)
    for pattern in trained.patterns:
        progress(f"worst-case pattern of eye {pattern.eye}: {''.join(map(str, pattern.levels))}, "
                 f"bounded by symbols {pattern.upper_at} and {pattern.lower_at}")
    return trained


def save_trained(trained, directory):
    """Keep the corner's model case and the codes found, so that --measure-only can read them back."""
    from model.params import save_case

    save_case(trained.params, Path(directory) / "trained_params.json", note="model case of the lane run")
    (Path(directory) / TRAINED_FILE).write_text(json.dumps(trained.codes, indent=1) + "\n")


def load_trained(directory):
    from model import agreement as model_agreement
    from model.params import load_case

    params = load_case(Path(directory) / "trained_params.json")
    codes = json.loads((Path(directory) / TRAINED_FILE).read_text())
    if set(codes) != {"boost", "vt", "delay", "trims"} or set(codes["trims"]) != set(TRIM_NAMES):
        raise ValueError(f"{Path(directory) / TRAINED_FILE} does not hold the lane's codes")
    trained = Trained(params, codes, [])
    trained.patterns = model_agreement.eye_patterns(params, trained.model_codes)
    return trained


def model_agreement(t, ctle, table, trained, stream, first_index, pattern_starts, t_first, centre, vdd):
    """Inner-eye opening of each worst-case pattern from peak distortion against the transistors'."""
    from model import agreement as model_agreement

    model_mv, transistor_mv = [], []
    for pattern, start in zip(trained.patterns, pattern_starts):
        indices = np.array([start + pattern.upper_at, start + pattern.lower_at])
        centres = t_first + (indices - first_index) * UI + centre
        edges, phases = sampling_edges(t, table, centres, vdd)
        measured = waves.sample(t, ctle, edges + trained.params.aperture_ps * 1e-12) * 1e3
        predicted = model_agreement.sampled_levels(trained.params, trained.model_codes, stream, indices,
                                                   [phase == "b" for phase in phases])
        model_mv.append(predicted[0] - predicted[1])
        transistor_mv.append(measured[0] - measured[1])
        progress(f"eye {pattern.eye} on its pattern: model {model_mv[-1]:.1f} mV, transistors "
                 f"{transistor_mv[-1]:.1f} mV (phases {'/'.join(phases).upper()})")
    return agreement.error_pct(model_mv, transistor_mv)


# Measurements

def analyse(table, stream, window, setup, plot, trained=None):
    t = table["time"]
    vdd = float(np.median(table["vdd"]))
    prbs_levels = stream[window[0]:window[1]]

    # reconstruct the received stream
    rising = waves.crossings(t, table["clk250"], 0.5 * vdd, "rise")
    times = rising + RECEIVE_SAMPLE
    times = times[times <= t[-1]]
    if times.size == 0:
        raise ValueError("the receive clk250 never rises")
    progress(f"sampling {times.size} receive words")
    bits = {}
    for group in RX_GROUPS:
        for i in range(4):
            bits[f"{group}{i}"] = logic_value(waves.sample(t, table[f"{group}{i}"], times), vdd)
    # Pad the record with two missing words, so that a record that ends early shows as missing symbols
    # at the right delay rather than as a wrong alignment.
    padding = np.full(2 * SYMBOLS_PER_WORD, words.MISSING)
    received = {order: np.concatenate((received_symbols(bits, order), padding)) for order in ("ab", "ba")}
    order, results = best_alignment(stream, received, window)
    for name, result in results.items():
        progress(f"interleave {name}: delay {result.delay} symbols, {result.bit_errors} bit errors, "
                 f"{result.missing_symbols} symbols missing, "
                 f"runner-up delay {result.runner_up_delay} with {result.runner_up_bit_errors}")
    result = results[order]
    if result.ambiguous:
        progress("the alignment is ambiguous")
    if result.bit_errors:
        progress(f"symbols in error: {list(result.error_symbols)}")
    progress(f"{result.bits_compared // 2} of {window[1] - window[0]} PRBS symbols received and judged")
    print(f"bits_compared = {result.bits_compared}")
    print(f"bit_errors = {result.bit_errors}")

    # thresholds from the DAC
    thresholds = np.array([
        np.median(table["vtn"] - table["vtp"]),
        np.median(table["vzp"] - table["vzn"]),
        np.median(table["vtp"] - table["vtn"]),
    ])
    progress("thresholds " + ", ".join(f"{value * 1e3:.1f}" for value in thresholds) + " mV")

    # the slicers sample their input the aperture delay after the clock's edge
    if trained is None:
        aperture = 0.0
        progress("no aperture delay without the model's parameters: the slicers are taken to sample at the edge")
    else:
        aperture = trained.params.aperture_ps * 1e-12
        progress(f"the slicers sample {trained.params.aperture_ps:.1f} ps after the clock's edge (aperture bench)")

    # eye at the slicer input
    ctle = table["ctle_p"] - table["ctle_n"]
    t0 = FIRST_LAUNCH + window[0] * UI
    choice = None
    try:
        choice = eye.best_delay(t, ctle, t0, UI, prbs_levels, thresholds, range(0, 6), STEP)
        found = choice.eye
        progress(f"eye at {choice.delay} UI after launch, heights "
                 + ", ".join(f"{h * 1e3:.1f}" for h in found.heights) + " mV, widths "
                 + ", ".join(f"{w:.3f}" for w in found.widths) + " UI")
        print(f"eye_height_mv = {found.worst_height * 1e3:.2f}")
        print(f"eye_width_ui = {found.worst_width:.3f}")
        starts = choice.t_first + np.arange(len(prbs_levels)) * UI
        edges, _ = sampling_edges(t, table, starts + open_centre(found), vdd)
        offset = np.mean(edges + aperture - starts - found.phase) / UI
        spans = ", ".join("closed" if span is None else f"{(span[0] - found.phase) / UI:+.2f} to {(span[1] - found.phase) / UI:+.2f}"
                          for span in found.width_spans)
        progress(f"the slicers sample {offset:+.3f} UI from the eye's best phase; open spans about it {spans} UI")
    except ValueError as problem:
        progress(f"no eye figures: {problem}")

    if choice is not None:
        # opening about each threshold where the clock samples
        try:
            starts = choice.t_first + np.arange(len(prbs_levels)) * UI
            edges, phases = sampling_edges(t, table, starts + open_centre(choice.eye), vdd)
            sampled = waves.sample(t, ctle, edges + aperture)
            openings, above, below = threshold_openings(sampled, prbs_levels, thresholds)
            for e in range(3):
                progress(f"eye {e} at the clock: opening {openings[e] * 1e3:.1f} mV, "
                         f"{above[e] * 1e3:.1f} mV above and {below[e] * 1e3:.1f} mV below "
                         f"its threshold of {thresholds[e] * 1e3:.1f} mV")
            phases = np.array(phases)
            for phase in ("a", "b"):
                picked = phases == phase
                by_phase, _, _ = threshold_openings(sampled[picked], prbs_levels[picked], thresholds)
                progress(f"phase {phase.upper()} at the clock over {np.count_nonzero(picked)} symbols: openings "
                         + ", ".join(f"{value * 1e3:.1f}" for value in by_phase) + " mV")
            print(f"opening_at_clock_mv = {openings.min() * 1e3:.2f}")
        except ValueError as problem:
            progress(f"no opening_at_clock_mv: {problem}")

    if choice is not None:
        # latency from the receive pad
        try:
            figure = lane_latency(t, table, choice, prbs_levels, thresholds, vdd)
            progress(f"latency over {figure.count} symbols, mean {figure.mean_ps:.1f} ps")
            print(f"latency_ps = {figure.worst_ps:.1f}")
        except ValueError as problem:
            progress(f"no latency figure: {problem}")

        # energy over the PRBS symbols
        if setup.behavioural:
            progress("no energy figure: behavioural blocks draw no supply current ("
                     + ", ".join(sorted(setup.behavioural)) + ")")
        else:
            start = choice.t_first
            stop = start + PRBS_SYMBOLS * UI
            currents = {supply: table[f"i_{supply}"] for supply in SUPPLIES}
            split = energy.energy_by_supply(t, currents, vdd, start, stop, 2 * PRBS_SYMBOLS)
            for supply, value in split.items():
                print(f"energy_{supply}_pj_per_bit = {value:.2f}")
            print(f"energy_pj_per_bit = {sum(split.values()):.2f}")

        if plot:
            from measure import plot as eye_plot
            eye_plot.plot_eye(plot, choice.eye, t, ctle, choice.t_first, UI, prbs_levels,
                              f"slicer input, lane bench at {setup.corner}, {setup.view}, 127 PRBS7 symbols")
            progress(f"eye plot written to {plot}")

    # model agreement on the worst-case patterns
    if trained is None or not trained.patterns:
        progress("no pda_error_pct: this lane ran without the model's worst-case patterns")
    elif choice is None:
        progress("no pda_error_pct: the PRBS eye gave no sampling phase")
    else:
        try:
            starts = [window[1] + sum(len(p.levels) for p in trained.patterns[:k]) for k in range(len(trained.patterns))]
            error, worst = model_agreement(t, ctle, table, trained, stream, window[0], starts, choice.t_first,
                                           open_centre(choice.eye), vdd)
            progress(f"model agreement worst at eye {worst}")
            print(f"pda_error_pct = {error:.2f}")
        except ValueError as problem:
            progress(f"no pda_error_pct: {problem}")


def boundary_phase(t, v, starts):
    """Time of the symbol boundaries modulo UI, from the mid-level crossings."""
    found = waves.crossings(t, v, 0.0, "both")
    found = found[(found > starts[0] - UI) & (found < starts[-1] + UI)]
    if found.size < 8:
        raise ValueError("too few mid-level crossings to find the symbol boundaries")
    return np.mod(np.angle(np.mean(np.exp(2j * np.pi * found / UI))) / (2 * np.pi) * UI, UI)


def open_centre(found):
    """Offset of the middle of the eyes' open spans from the start of the fold window."""
    middles = [0.5 * (span[0] + span[1]) for span in found.width_spans if span is not None]
    if not middles:
        raise ValueError("every eye is closed along its threshold")
    return float(np.mean(middles))


def sampling_edges(t, table, centres, vdd):
    """The clk or clkb rising edge that samples each symbol, nearest the middle of its open span."""
    edges_a = waves.crossings(t, table["clk"], 0.5 * vdd, "rise")
    edges_b = waves.crossings(t, table["clkb"], 0.5 * vdd, "rise")
    if edges_a.size == 0 or edges_b.size == 0:
        raise ValueError("clk or clkb never rises")
    edges = np.empty(centres.size)
    phases = []
    for k, centre in enumerate(centres):
        nearest_a = edges_a[np.argmin(np.abs(edges_a - centre))]
        nearest_b = edges_b[np.argmin(np.abs(edges_b - centre))]
        if abs(nearest_a - centre) <= abs(nearest_b - centre):
            edges[k], phase = nearest_a, "a"
        else:
            edges[k], phase = nearest_b, "b"
        if abs(edges[k] - centre) > 0.5 * UI:
            raise ValueError(f"symbol {k}: no sampling edge within 0.5 UI of {centre * 1e12:.1f} ps")
        phases.append(phase)
    return edges, phases


def threshold_openings(sampled, levels, thresholds):
    """Opening of each eye about its own threshold, from voltages sampled at the clock's edges.

    Returns the openings and the margins above and below each threshold. An
    opening is twice the smaller margin, negative when a symbol lies on the wrong side.
    """
    sampled = np.asarray(sampled, dtype=float)
    levels = np.asarray(levels)
    thresholds = np.asarray(thresholds, dtype=float)
    if sampled.ndim != 1 or sampled.shape != levels.shape or sampled.size == 0:
        raise ValueError(f"sampled voltages and levels differ in shape: {sampled.shape} and {levels.shape}")
    if not np.all(np.isfinite(sampled)):
        raise ValueError("the sampled voltages hold nan or inf")
    if not np.all(np.isin(levels, (0, 1, 2, 3))):
        raise ValueError("levels must be 0, 1, 2 or 3")
    if thresholds.shape != (3,) or not np.all(np.isfinite(thresholds)) or not np.all(np.diff(thresholds) > 0):
        raise ValueError(f"three increasing thresholds are needed, got {thresholds}")
    above = np.empty(3)
    below = np.empty(3)
    for e in range(3):
        high = levels > e
        if not high.any() or high.all():
            raise ValueError(f"eye {e} needs symbols on both sides")
        above[e] = sampled[high].min() - thresholds[e]
        below[e] = thresholds[e] - sampled[~high].max()
    return 2 * np.minimum(above, below), above, below


def lane_latency(t, table, choice, levels, thresholds, vdd):
    ctle = table["ctle_p"] - table["ctle_n"]
    pad = table["pad_p"] - table["pad_n"]
    count = len(levels)
    starts = choice.t_first + np.arange(count) * UI

    edges, phases = sampling_edges(t, table, starts + open_centre(choice.eye), vdd)
    sampled = waves.sample(t, ctle, edges)

    # symbol boundaries at the pad, matched to the sent levels
    pad_phase = boundary_phase(t, pad, starts)
    on_grid = starts - np.mod(starts - pad_phase, UI)
    best = None
    for lag in range(-1, 4):
        candidate = on_grid - lag * UI
        if candidate[0] < t[0]:
            continue
        values = waves.sample(t, pad, candidate + 0.5 * UI)
        score = np.corrcoef(values, levels)[0, 1]
        if best is None or score > best[0]:
            best = (score, candidate, values)
    if best is None or best[0] < 0.9:
        raise ValueError("the pad waveform does not follow the sent levels")
    _, pad_starts, pad_values = best
    pad_levels = np.array([np.mean(pad_values[levels == level]) for level in range(4)])

    outputs = {phase: [(table[f"sl_{phase}_{slicer}_p"], table[f"sl_{phase}_{slicer}_n"]) for slicer in SLICERS]
               for phase in ("a", "b")}
    return latency.latency(t, pad, pad_starts, levels, pad_levels, edges, sampled, thresholds,
                           phases, outputs, UI, vdd)


# Main

def arguments():
    parser = argparse.ArgumentParser(description="Train the lanes on the model, run the lane and compare the PRBS.")
    parser.add_argument("--bench", choices=("model", "lane"), default="lane",
                        help="model: block benches, model and training only; lane: then the transistor lane")
    parser.add_argument("--view", choices=("transistor", "behavioural"), default="transistor")
    parser.add_argument("--header", help="corner header with models, .temp and vdd")
    parser.add_argument("--netlist", help="netlist holding every transistor cell")
    parser.add_argument("--cells", nargs="*", default=[],
                        help="cell files that replace the project's file of the same block")
    parser.add_argument("--behavioural", default="", help="comma-separated blocks kept behavioural")
    parser.add_argument("--corner", help="corner name for the codes (default tt)")
    parser.add_argument("--codes", default=str(ROOT / "benches" / "lane_codes.toml"),
                        help="hand-set codes, for the behavioural view only")
    parser.add_argument("--dir", help="run folder")
    parser.add_argument("--plot", help="write the eye plot to this PNG")
    parser.add_argument("--measure-only", action="store_true",
                        help="measure the waveforms already in --dir without simulating")
    return parser.parse_args()


def main():
    args = arguments()
    signoff = "SIGNOFF_NETLIST" in os.environ
    if signoff:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        # the channel is the package's model, not a cell of the IP
        cells = [str(channel_netlist(os.environ))]
        behavioural = set()
        corner = os.environ["SIGNOFF_CORNER"]
        directory = Path(os.environ["SIGNOFF_DIR"])
        if args.plot is None:
            args.plot = os.environ.get("IWASHI_PLOT") or str(directory / "lane_eye.png")
    else:
        if args.dir is None:
            raise SystemExit("lane: --dir is required outside signoff")
        directory = Path(args.dir).resolve()
        if args.view == "behavioural":
            header, netlist, cells = None, None, []
            behavioural = set(BLOCK_FILES)
            corner = args.corner or "behavioural"
        else:
            if not args.header:
                raise SystemExit("lane: the transistor view needs --header")
            header, netlist = args.header, args.netlist
            behavioural = {name for name in args.behavioural.split(",") if name}
            unknown = behavioural - set(BLOCK_FILES)
            if unknown:
                raise SystemExit(f"lane: unknown blocks {sorted(unknown)}")
            corner = args.corner or "tt"

            # take each transistor block from the project unless a cell file is given for it
            chosen = {} if netlist else {block: ROOT / path for block, path in BLOCK_FILES.items()}
            for path in args.cells:
                block = Path(path).stem
                if block not in BLOCK_FILES:
                    raise SystemExit(f"lane: {path} is not a lane block")
                chosen[block] = Path(path).resolve()
            cells = [str(path) for block, path in chosen.items() if block not in behavioural]
    directory.mkdir(parents=True, exist_ok=True)
    setup = Setup(header, netlist, cells, behavioural, corner)
    progress(f"corner {corner}, transistor blocks: {', '.join(setup.transistor_blocks) or 'none'}")

    # DLL's loop voltage at its lock point, once for every deck of this run
    preset = None
    if not args.measure_only and "dll" not in behavioural:
        preset = dll_preset.find(directory / "dll_preset", setup.header, setup.netlist, setup.cells)
        dll_preset.report(preset)

    # codes from training on the model, or hand-set for the behavioural view
    trained = None
    if setup.behavioural:
        if args.bench == "model":
            raise SystemExit("lane: the model bench needs the transistor blocks")
        codes = load_codes(args.codes, corner)
        progress(f"hand-set codes of {args.codes}")
    elif args.measure_only:
        trained = load_trained(directory)
        codes = trained.codes
        progress(f"codes that training found, read back from {directory / TRAINED_FILE}")
    else:
        trained = train_on_model(setup, directory, preset.settled_v)
        save_trained(trained, directory)
        codes = trained.codes
    progress(f"codes boost {codes['boost']}, vt {codes['vt']}, delay {codes['delay']}, trims "
             + ", ".join(f"{k} {v}" for k, v in codes["trims"].items()))
    if args.bench == "model":
        report_cpu()
        return 0

    patterns = [p.levels for p in trained.patterns] if trained else []
    stream, window = symbol_stream(patterns)
    if args.measure_only:
        progress(f"measuring the waveforms in {directory} without simulating")
    else:
        # DLL at the lock point that the model's clock deck started from
        presets = None
        if "dll" not in behavioural:
            presets = {LOOP_NODE: preset.settled_v}
            progress(f"loop capacitor {LOOP_NODE} starts at {preset.settled_v:.4f} V")

        # build and run the lane
        last_launch = FIRST_LAUNCH + (window[1] + sum(map(len, patterns)) - 1) * UI
        stop = last_launch + RECEIVE_FLUSH
        deck = directory / "lane.sp"
        deck.write_text(lane_deck(setup, codes, stream, stop, presets, f"iwashi-pam lane at {corner}"))
        progress(f"{stream.size} symbols, PRBS symbols {window[0]} to {window[1] - 1}, {stop * 1e9:.1f} ns")
        text = run_ngspice(deck, directory, "lane")
        report_effort(text)

    # measure
    table = waves.read_table(directory / "lane_waves.txt")
    analyse(table, stream, window, setup, args.plot, trained)

    if args.measure_only:
        progress("no cpu_s: nothing was simulated")
        return 0
    report_cpu()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, KeyError) as problem:
        progress(f"failed: {problem}")
        sys.exit(1)
