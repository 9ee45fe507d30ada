"""PAM4 eye at the slicer input."""

from dataclasses import dataclass, field

import numpy as np

from .waves import check_record


@dataclass
class Eye:
    phase: float
    heights: np.ndarray
    widths: np.ndarray
    worst_height: float
    worst_width: float
    worst_height_eye: int
    worst_width_eye: int
    width_spans: list
    t_first: float
    ui: float
    thresholds: np.ndarray
    phases: np.ndarray = field(repr=False)
    upper: np.ndarray = field(repr=False)
    lower: np.ndarray = field(repr=False)


def _phase_grid(ui, step):
    ui = float(ui)
    step = float(step)
    if not (np.isfinite(ui) and ui > 0):
        raise ValueError(f"the unit interval must be positive, got {ui}")
    if not (np.isfinite(step) and 0 < step <= ui / 4):
        raise ValueError(f"the phase step must be positive and at most ui/4, got {step}")
    count = int(round(ui / step))
    if abs(count * step - ui) > 1e-6 * ui:
        raise ValueError(f"the phase step {step} does not divide the unit interval {ui}")
    return np.arange(count) * (ui / count)


def _longest_open_run(open_phases):
    """Longest run of True, as (first index, length)."""
    if not open_phases.any():
        return 0, 0
    edges = np.diff(np.concatenate(([0], open_phases.astype(int), [0])))
    starts = np.flatnonzero(edges == 1)
    stops = np.flatnonzero(edges == -1)
    lengths = stops - starts
    best = int(np.argmax(lengths))
    return int(starts[best]), int(lengths[best])


def _bounds(folded, levels):
    """Upper and lower bound of each eye at every phase of a fold."""
    upper = np.empty((3, folded.shape[1]))
    lower = np.empty((3, folded.shape[1]))
    for e in range(3):
        above = levels > e
        if not above.any() or above.all():
            raise ValueError(f"eye {e} needs symbols on both sides, levels hold {np.unique(levels)}")
        upper[e] = folded[above].min(axis=0)
        lower[e] = folded[~above].max(axis=0)
    return upper, lower


def eye(t, v, t_first, ui, levels, thresholds, step):
    """Fold v at t_first + k*ui + phase and measure the three PAM4 eyes.

    Heights are taken at the one phase that maximises the smallest height.
    Widths are the longest run of phases over which each eye stays open
    across its own fixed threshold, in UI, at most one UI.
    """
    t, v = check_record(t, v)
    levels = np.asarray(levels)
    if levels.ndim != 1 or levels.size == 0 or not np.all(np.isin(levels, (0, 1, 2, 3))):
        raise ValueError("levels must be a non-empty sequence of 0, 1, 2 and 3")
    levels = levels.astype(int)
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (3,) or not np.all(np.diff(thresholds) > 0):
        raise ValueError(f"three increasing thresholds are needed, got {thresholds}")
    phases = _phase_grid(ui, step)
    ui = float(ui)
    t_first = float(t_first)

    # fold the record
    starts = t_first + np.arange(levels.size) * ui
    times = starts[:, None] + phases[None, :]
    if times[0, 0] < t[0] or times[-1, -1] > t[-1]:
        raise ValueError(
            f"symbols from {times[0, 0]:.4g} to {times[-1, -1]:.4g} s leave the "
            f"record {t[0]:.4g} to {t[-1]:.4g} s"
        )
    folded = np.interp(times, t, v)

    # bound each eye from above and below
    upper, lower = _bounds(folded, levels)

    # measure heights at the common phase
    openings = upper - lower
    best = int(np.argmax(openings.min(axis=0)))
    heights = openings[:, best].copy()

    # measure widths along fixed thresholds
    # The phases run from half a UI before the window to half a UI after it, each
    # sample labelled by the symbol it decides, so that an open span that crosses
    # the window's edge is not cut in two. Symbols whose wider fold leaves the
    # record are left out of the widths alone.
    half = phases.size // 2
    wide = np.arange(-half, phases.size + half) * (ui / phases.size)
    inside = (starts + wide[0] >= t[0]) & (starts + wide[-1] <= t[-1])
    wide_upper, wide_lower = _bounds(np.interp(starts[inside, None] + wide[None, :], t, v), levels[inside])
    widths = np.empty(3)
    spans = []
    for e in range(3):
        open_phases = (wide_upper[e] > thresholds[e]) & (wide_lower[e] < thresholds[e])
        first, length = _longest_open_run(open_phases)
        length = min(length, phases.size)
        widths[e] = length / phases.size
        spans.append(None if length == 0 else (wide[first], wide[first] + length * ui / phases.size))

    worst_height_eye = int(np.argmin(heights))
    worst_width_eye = int(np.argmin(widths))
    return Eye(
        phase=float(phases[best]),
        heights=heights,
        widths=widths,
        worst_height=float(heights[worst_height_eye]),
        worst_width=float(widths[worst_width_eye]),
        worst_height_eye=worst_height_eye,
        worst_width_eye=worst_width_eye,
        width_spans=spans,
        t_first=t_first,
        ui=ui,
        thresholds=thresholds,
        phases=phases,
        upper=upper,
        lower=lower,
    )


@dataclass
class DelayChoice:
    delay: int
    t_first: float
    eye: Eye
    worst_heights: dict
    skipped: list


def best_delay(t, v, t0, ui, levels, thresholds, delays, step):
    """Pick the whole-symbol delay from the transmitter to the slicer input.

    Each delay d folds the record from t0 + d*ui, and the delay with the
    largest worst height wins. A delay whose fold leaves the record is
    skipped and listed. The returned eye is folded again from t_first so
    that its sampling phase sits mid-window.
    """
    t, v = check_record(t, v)
    delays = [int(delay) for delay in delays]
    if not delays:
        raise ValueError("no delays to try")
    phases = _phase_grid(ui, step)

    # fold at every delay
    eyes = {}
    skipped = []
    for delay in delays:
        start = t0 + delay * ui
        stop = start + (len(levels) - 1) * ui + phases[-1]
        if start < t[0] or stop > t[-1]:
            skipped.append(delay)
            continue
        eyes[delay] = eye(t, v, start, ui, levels, thresholds, step)
    if not eyes:
        raise ValueError(f"every delay in {delays} folds outside the record")

    # require an open eye somewhere
    opened = [delay for delay, result in eyes.items() if np.max(result.upper - result.lower) > 0]
    if not opened:
        raise ValueError(f"no delay in {delays} opens any eye")
    chosen = max(opened, key=lambda delay: eyes[delay].worst_height)

    # Fold again with the sampling phase mid-window, because an eye near the
    # window's edge is split between two symbols' labels and its width reads short.
    result = eyes[chosen]
    for _ in range(2):
        offset = result.phase - phases[phases.size // 2]
        if offset == 0:
            break
        start = result.t_first + offset
        stop = start + (len(levels) - 1) * ui + phases[-1]
        if start < t[0] or stop > t[-1]:
            break
        result = eye(t, v, start, ui, levels, thresholds, step)

    return DelayChoice(
        delay=chosen,
        t_first=result.t_first,
        eye=result,
        worst_heights={delay: result.worst_height for delay, result in eyes.items()},
        skipped=skipped,
    )
