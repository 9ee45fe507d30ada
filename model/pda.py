"""Peak distortion of the three PAM4 eyes."""

from dataclasses import dataclass

import numpy as np

from .pulse import SYMBOL_VALUES, compress, cursors, eye_centre_ps, sample_time_ps

EYES = ("lower", "middle", "upper")
PATTERN_UI = 12
PHASE_STEP_PS = 5.0


@dataclass
class PdaEye:
    """Eye e lies between levels e and e+1 and is decided at thresholds[e]."""

    t_ps: float
    upper: np.ndarray
    lower: np.ndarray
    thresholds: np.ndarray

    @property
    def heights(self):
        return self.upper - self.lower

    @property
    def margins(self):
        """Worst distance from the threshold, negative where the threshold lies outside the opening."""
        return np.minimum(self.upper - self.thresholds, self.thresholds - self.lower)


def thresholds_mv(params, codes):
    vt = params.vt_mv(codes.vt)
    return np.array([-vt, 0.0, vt])


def eye_at(params, boost, t_ps, thresholds=(0.0, 0.0, 0.0)):
    """Worst case of each eye at one sampling instant.

    With main cursor c0 and the others c_j, the lowest level e+1 is c0 a_(e+1) - sum|c_j|/2 and the highest
    level e is c0 a_e + sum|c_j|/2, each taken through the level compression, which keeps their order.
    """
    first, values, _ = cursors(params, boost, t_ps)
    main = values[-first]
    isi = np.abs(np.delete(values, -first)).sum()
    dc_outer = 0.5 * values.sum()
    upper = compress(main * SYMBOL_VALUES[1:] - isi / 2, params, boost, dc_outer)
    lower = compress(main * SYMBOL_VALUES[:-1] + isi / 2, params, boost, dc_outer)
    return PdaEye(t_ps, upper, lower, np.asarray(thresholds, dtype=float))


def trained_eyes(params, codes):
    """Eyes at the sampling instants of phase A and phase B at the trained codes."""
    return [eye_at(params, codes.boost, sample_time_ps(params, codes.boost, codes.delay, phase_b),
                   thresholds_mv(params, codes)) for phase_b in (False, True)]


def inner_heights(params, codes):
    """Opening of each eye and its margin about the trained threshold, the worse of the two phases, in mV."""
    eyes = trained_eyes(params, codes)
    heights = np.min([eye.heights for eye in eyes], axis=0)
    margins = np.min([eye.margins for eye in eyes], axis=0)
    return {"heights_mv": heights, "margins_mv": margins}


def best_phase_heights(params, boost):
    """Height of each eye at its own best sampling instant within a UI of the eye centre, and that instant."""
    centre = eye_centre_ps(params, boost)
    times = centre + np.arange(-params.ui_ps / 2, params.ui_ps / 2 + 1e-9, PHASE_STEP_PS)
    heights = np.array([eye_at(params, boost, t).heights for t in times])
    best = np.argmax(heights, axis=0)
    return heights[best, range(len(EYES))], times[best]


def worst_eye(heights):
    """Index of the smallest eye."""
    heights = np.asarray(heights, dtype=float)
    if heights.shape != (len(EYES),) or not np.all(np.isfinite(heights)):
        raise ValueError(f"three finite eye heights are needed, got {heights}")
    return int(np.argmin(heights))


# Worst-case patterns

def _cursor(values, first, j):
    index = j - first
    return values[index] if 0 <= index < values.size else 0.0


def _pattern_closure(values, first, eye, upper_at, lower_at):
    """Pattern that pushes level e+1 at upper_at down and level e at lower_at up, and the opening left.

    Every other symbol q takes the outer level of the sign of c(lower_at - q) - c(upper_at - q).
    """
    a = np.empty(PATTERN_UI)
    for q in range(PATTERN_UI):
        push = _cursor(values, first, lower_at - q) - _cursor(values, first, upper_at - q)
        a[q] = 0.5 if push > 0 else -0.5
    a[upper_at] = SYMBOL_VALUES[eye + 1]
    a[lower_at] = SYMBOL_VALUES[eye]

    def sampled(m):
        return sum(_cursor(values, first, m - q) * a[q] for q in range(PATTERN_UI))

    levels = [int(np.argmin(np.abs(SYMBOL_VALUES - x))) for x in a]
    return levels, sampled(upper_at) - sampled(lower_at)


def worst_pattern(values, first, eye):
    """Pattern of PATTERN_UI symbols with the smallest opening of one eye, symbols outside it counted as zero."""
    best = None
    for upper_at in range(PATTERN_UI):
        for lower_at in range(PATTERN_UI):
            if lower_at == upper_at:
                continue
            levels, opening = _pattern_closure(values, first, eye, upper_at, lower_at)
            if best is None or opening < best[1] - 1e-9:
                best = (levels, opening, upper_at, lower_at)
    return best


def worst_pattern_details(params, codes):
    """Worst-case pattern of each eye (lower, middle, upper) with its two decided symbols and opening.

    Each pattern is built on the cursors of the phase with the smaller opening of that eye.
    """
    eyes = trained_eyes(params, codes)
    details = []
    for e in range(len(EYES)):
        phase_b = bool(eyes[1].heights[e] < eyes[0].heights[e])
        t = sample_time_ps(params, codes.boost, codes.delay, phase_b)
        first, values, _ = cursors(params, codes.boost, t)
        levels, opening, upper_at, lower_at = worst_pattern(values, first, e)
        details.append(dict(eye=EYES[e], levels=levels, upper_at=upper_at, lower_at=lower_at,
                            opening_mv=float(opening), phase_b=phase_b))
    return details


def worst_patterns(params, codes):
    """Worst-case symbol levels of each eye (lower, middle, upper), PATTERN_UI symbols each."""
    return [detail["levels"] for detail in worst_pattern_details(params, codes)]


def best_codes(params, trims=(16,) * 6):
    """Boost, VT and delay codes with the largest worst margin about the thresholds, as training aims for.

    VT is set at the mean centre of the two outer eyes at each boost and delay code, and a delay code counts
    the worst margin over itself and both neighbouring codes at that VT, so that the choice keeps clear of the
    eye's edges in time.
    """
    from .emulate import Codes

    best = None
    for boost in range(8):
        for delay in range(1, 15):
            eyes = trained_eyes(params, Codes(boost, 0, delay, tuple(trims)))
            centres = [0.5 * (eye.upper[2] + eye.lower[2] - eye.upper[0] - eye.lower[0]) / 2 for eye in eyes]
            vt = int(np.clip(round(np.mean(centres) / (params.vt_full_scale_mv / 63)), 0, 63))
            margin = min(inner_heights(params, Codes(boost, vt, d, tuple(trims)))["margins_mv"].min()
                         for d in (delay - 1, delay, delay + 1))
            if best is None or margin > best[0] + 1e-9:
                best = (margin, Codes(boost, vt, delay, tuple(trims)))
    return best[1]
