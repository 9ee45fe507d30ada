"""Margin scan over VT and delay codes."""

from dataclasses import dataclass

import numpy as np

from .pda import eye_at
from .pulse import sample_time_ps
from .stateye import TARGET_ERROR_RATIO, jittered_error_ratio, window

VT_SPAN = 12


@dataclass
class Scan:
    """Model figures on a grid of VT codes (rows) and delay codes (columns) at one boost code.

    margin_mv is the peak-distortion margin about the thresholds, the worst of the three eyes and both phases,
    negative where a threshold lies outside its worst-case opening. error_ratio is the estimated symbol error
    ratio, the worst of the three eyes and both phases, with the model's noise and jitter.
    """

    boost: int
    vt_codes: np.ndarray
    delay_codes: np.ndarray
    margin_mv: np.ndarray
    error_ratio: np.ndarray
    trained_vt: int
    trained_delay: int
    noise_mv_rms: float
    jitter_ps_rms: float
    target: float = TARGET_ERROR_RATIO

    def __post_init__(self):
        self.vt_codes = np.asarray(self.vt_codes)
        self.delay_codes = np.asarray(self.delay_codes)
        self.margin_mv = np.asarray(self.margin_mv, dtype=float)
        self.error_ratio = np.asarray(self.error_ratio, dtype=float)
        shape = (self.vt_codes.size, self.delay_codes.size)
        if self.vt_codes.ndim != 1 or self.delay_codes.ndim != 1 or 0 in shape:
            raise ValueError("the scan needs one row of VT codes and one row of delay codes")
        for name in ("vt_codes", "delay_codes"):
            codes = getattr(self, name)
            if not np.all(np.diff(codes) == 1):
                raise ValueError(f"{name} must be consecutive and rising, got {codes.tolist()}")
        for name in ("margin_mv", "error_ratio"):
            grid = getattr(self, name)
            if grid.shape != shape or not np.all(np.isfinite(grid)):
                raise ValueError(f"{name} must be a finite {shape[0]} by {shape[1]} grid")
        if np.any(self.error_ratio < 0) or np.any(self.error_ratio > 1):
            raise ValueError("error ratios must lie from 0 to 1")
        if self.trained_vt not in self.vt_codes or self.trained_delay not in self.delay_codes:
            raise ValueError(f"the trained codes VT {self.trained_vt} and delay {self.trained_delay} are not on the grid")

    @property
    def failed(self):
        """Codes whose estimated error ratio exceeds the target."""
        return self.error_ratio > self.target

    @property
    def trained_index(self):
        return (int(np.flatnonzero(self.vt_codes == self.trained_vt)[0]),
                int(np.flatnonzero(self.delay_codes == self.trained_delay)[0]))


def statistics(scan):
    """Windows through the trained codes, the margin there and the count of passing codes."""
    row, column = scan.trained_index
    passing = ~scan.failed
    vt_window = window(passing[:, column], row)
    delay_window = window(passing[row, :], column)

    def codes(found, axis):
        return None if found is None else (int(axis[found[0]]), int(axis[found[1]]))

    vt_range = codes(vt_window, scan.vt_codes)
    delay_range = codes(delay_window, scan.delay_codes)
    return {
        "margin_mv": float(scan.margin_mv[row, column]),
        "error_ratio": float(scan.error_ratio[row, column]),
        "vt_window": vt_range,
        "delay_window": delay_range,
        # a window that reaches the grid's edge is open on that side, and its distance is a lower bound
        "vt_open_below": vt_range is not None and vt_window[0] == 0,
        "vt_open_above": vt_range is not None and vt_window[1] == scan.vt_codes.size - 1,
        "delay_open_below": delay_range is not None and delay_window[0] == 0,
        "delay_open_above": delay_range is not None and delay_window[1] == scan.delay_codes.size - 1,
        "passing": int(passing.sum()),
        "points": int(passing.size),
        "worst_margin_mv": float(scan.margin_mv.min()),
        "best_margin_mv": float(scan.margin_mv.max()),
    }


def run(params, boost, trained_vt, trained_delay, vt_span=VT_SPAN, progress=None):
    """Scan the model at one boost code over VT codes within vt_span of the trained one and every delay code."""
    vt_codes = np.arange(max(0, trained_vt - vt_span), min(63, trained_vt + vt_span) + 1)
    delay_codes = np.arange(16)
    margin = np.empty((vt_codes.size, delay_codes.size))
    ratio = np.empty_like(margin)
    for j, delay in enumerate(delay_codes):
        instants = [sample_time_ps(params, boost, int(delay), phase_b) for phase_b in (False, True)]
        for i, vt in enumerate(vt_codes):
            thresholds = np.array([-1.0, 0.0, 1.0]) * params.vt_mv(int(vt))
            margin[i, j] = min(eye_at(params, boost, t, thresholds).margins.min() for t in instants)
            ratio[i, j] = max(jittered_error_ratio(params, boost, t, thresholds).max() for t in instants)
        if progress:
            progress(f"delay code {delay} scanned over VT codes {vt_codes[0]} to {vt_codes[-1]}")
    return Scan(boost, vt_codes, delay_codes, margin, ratio, trained_vt, trained_delay,
                params.noise_mv_rms, params.jitter_ps_rms)
