"""Receive-pad to StrongARM latency."""

from dataclasses import dataclass, field

import numpy as np

from .waves import check_record, crossings


@dataclass
class Latency:
    worst_ps: float
    mean_ps: float
    count: int
    worst_symbol: int
    symbols: np.ndarray = field(repr=False)
    latencies_ps: np.ndarray = field(repr=False)


def _per_symbol(values, count, name):
    values = np.asarray(values, dtype=float)
    if values.shape != (count,):
        raise ValueError(f"{name} needs one value per symbol ({count}), got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds nan or inf")
    return values


def latency(t, pad, pad_starts, levels, pad_levels, edges, sampled, thresholds,
            phases, outputs, ui, vdd, margin=0.035):
    """Latency from the receive-pad crossing to the slicer output, per symbol.

    outputs maps each phase name used in phases to three (outp, outn) pairs,
    one per slicer in the order of thresholds. Times are in seconds and
    voltages in volts. Only symbols that change level and whose sampled
    input lies at least margin from the deciding threshold are counted.
    """
    t, pad = check_record(t, pad)
    levels = np.asarray(levels)
    if levels.ndim != 1 or levels.size < 2 or not np.all(np.isin(levels, (0, 1, 2, 3))):
        raise ValueError("levels must be a sequence of at least two symbols of 0, 1, 2 and 3")
    levels = levels.astype(int)
    count = levels.size
    pad_starts = _per_symbol(pad_starts, count, "pad_starts")
    edges = _per_symbol(edges, count, "edges")
    sampled = _per_symbol(sampled, count, "sampled")
    if len(phases) != count:
        raise ValueError(f"phases needs one entry per symbol ({count}), got {len(phases)}")
    pad_levels = np.asarray(pad_levels, dtype=float)
    if pad_levels.shape != (4,) or not np.all(np.diff(pad_levels) > 0):
        raise ValueError(f"four increasing pad levels are needed, got {pad_levels}")
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (3,) or not np.all(np.diff(thresholds) > 0):
        raise ValueError(f"three increasing thresholds are needed, got {thresholds}")
    ui = float(ui)
    vdd = float(vdd)
    margin = float(margin)
    if not (ui > 0 and vdd > 0 and margin >= 0):
        raise ValueError(f"ui and vdd must be positive and margin not negative, got {ui}, {vdd}, {margin}")

    # check the slicer outputs
    for phase in set(phases):
        if phase not in outputs:
            raise ValueError(f"no slicer outputs for phase {phase!r}")
        if len(outputs[phase]) != 3:
            raise ValueError(f"phase {phase!r} needs three slicers, got {len(outputs[phase])}")
        for pair in outputs[phase]:
            if len(pair) != 2:
                raise ValueError(f"phase {phase!r} needs (outp, outn) for every slicer")
            for wave in pair:
                check_record(t, wave)

    symbols = []
    latencies = []
    for k in range(1, count):
        if levels[k] == levels[k - 1]:
            continue

        # keep symbols clear of their threshold
        slicer = int(np.argmin(np.abs(thresholds - sampled[k])))
        if abs(sampled[k] - thresholds[slicer]) < margin:
            continue

        # find the pad crossing
        midpoint = 0.5 * (pad_levels[levels[k]] + pad_levels[levels[k - 1]])
        direction = "rise" if levels[k] > levels[k - 1] else "fall"
        found = crossings(t, pad, midpoint, direction)
        found = found[np.abs(found - pad_starts[k]) <= 0.5 * ui]
        if found.size == 0:
            raise ValueError(
                f"symbol {k}: the pad does not {direction} through {midpoint * 1e3:.1f} mV "
                f"within 0.5 UI of {pad_starts[k] * 1e12:.1f} ps"
            )
        t_cross = found[0]

        # find the first falling output after the edge
        outp, outn = outputs[phases[k]][slicer]
        falls = np.concatenate((
            crossings(t, outp, 0.5 * vdd, "fall"),
            crossings(t, outn, 0.5 * vdd, "fall"),
        ))
        falls = falls[(falls > edges[k]) & (falls <= edges[k] + ui)]
        if falls.size == 0:
            raise ValueError(
                f"symbol {k}: neither output of slicer {slicer} of phase {phases[k]!r} "
                f"falls through vdd/2 within 1 UI of the edge at {edges[k] * 1e12:.1f} ps"
            )
        t_out = falls.min()

        symbols.append(k)
        latencies.append((t_out - t_cross) * 1e12)

    if not symbols:
        raise ValueError(f"no symbol changes level with its sampled input {margin * 1e3:.0f} mV from threshold")

    latencies = np.array(latencies)
    worst = int(np.argmax(latencies))
    return Latency(
        worst_ps=float(latencies[worst]),
        mean_ps=float(latencies.mean()),
        count=len(symbols),
        worst_symbol=symbols[worst],
        symbols=np.array(symbols),
        latencies_ps=latencies,
    )
