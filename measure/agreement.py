"""Agreement of the model's eye openings with the transistor lane's."""

import numpy as np


def openings(upper_mv, lower_mv):
    """Opening of each eye from the sampled voltages of its upper and lower bounding symbols."""
    upper = np.asarray(upper_mv, dtype=float)
    lower = np.asarray(lower_mv, dtype=float)
    if upper.shape != lower.shape or upper.ndim != 1 or upper.size == 0:
        raise ValueError("upper and lower samples must be equal-length lists")
    if not (np.all(np.isfinite(upper)) and np.all(np.isfinite(lower))):
        raise ValueError("a sample is not finite")
    return upper - lower


def error_pct(model_mv, transistor_mv):
    """Largest |model - transistor| / transistor over the eyes, in percent, and the eye that gives it.

    A transistor eye that is closed has no relative error, so it fails.
    """
    model = np.asarray(model_mv, dtype=float)
    transistor = np.asarray(transistor_mv, dtype=float)
    if model.shape != transistor.shape or model.ndim != 1 or model.size == 0:
        raise ValueError("the model and the transistors must give one opening for each eye")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise ValueError("an opening is not finite")
    if np.any(transistor <= 0):
        closed = [int(e) for e in np.flatnonzero(transistor <= 0)]
        raise ValueError(f"the transistor eye {closed} is closed on its worst-case pattern")
    errors = np.abs(model - transistor) / transistor * 100
    worst = int(np.argmax(errors))
    return float(errors[worst]), worst
