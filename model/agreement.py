"""Peak-distortion patterns placed in the lane's stream."""

from dataclasses import dataclass

import numpy as np

from .pda import worst_pattern_details
from .pulse import SYMBOL_VALUES, compress, cursors, sample_time_ps


@dataclass
class Pattern:
    """Worst-case pattern of one eye, with the two symbols that bound its opening."""

    eye: int
    levels: list
    upper_at: int
    lower_at: int
    phase_b: bool


def eye_patterns(params, codes):
    """Worst-case pattern of each eye at the trained codes, on the phase with the smaller opening."""
    return [Pattern(e, list(d["levels"]), d["upper_at"], d["lower_at"], d["phase_b"])
            for e, d in enumerate(worst_pattern_details(params, codes))]


def sampled_levels(params, codes, stream, indices, phases_b):
    """Model voltage at the slicer input, in mV about the mid level, of stream symbols at their phase.

    v_m = f(sum_j c_j a_(m-j)) over the whole stream sent, with the cursors c_j of the phase that samples
    symbol m and f the level compression. Symbols before the stream count as level 0.
    """
    stream = np.asarray(stream, dtype=int)
    if stream.ndim != 1 or not np.all(np.isin(stream, (0, 1, 2, 3))):
        raise ValueError("the stream must hold levels 0 to 3")
    values_out = []
    for m, phase_b in zip(indices, phases_b):
        if not 0 <= m < stream.size:
            raise ValueError(f"symbol {m} lies outside the stream of {stream.size}")
        t = sample_time_ps(params, codes.boost, codes.delay, bool(phase_b))
        first, values, _ = cursors(params, codes.boost, t)
        dc_outer = 0.5 * values.sum()
        js = np.arange(first, first + values.size)
        sent = np.array([SYMBOL_VALUES[stream[m - j]] if 0 <= m - j < stream.size
                         else SYMBOL_VALUES[0] for j in js])
        values_out.append(float(compress(values @ sent, params, codes.boost, dc_outer)))
    return np.array(values_out)
