"""Symbol alignment and Gray bit errors."""

from dataclasses import dataclass, field

import numpy as np

MISSING = -1

# Gray bits (g1, g0) of levels 0..3
_GRAY = np.array([[0, 0], [0, 1], [1, 1], [1, 0]])


@dataclass
class Alignment:
    delay: int
    bit_errors: int
    symbol_errors: int
    bits_compared: int
    missing_symbols: int
    runner_up_delay: int | None
    runner_up_bit_errors: int | None
    ambiguous: bool
    error_symbols: np.ndarray = field(repr=False)
    errors_by_delay: np.ndarray = field(repr=False)


def _levels(values, name, allow_missing):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty one-dimensional sequence")
    allowed = (MISSING, 0, 1, 2, 3) if allow_missing else (0, 1, 2, 3)
    if not np.all(np.isin(values, allowed)):
        bad = values[~np.isin(values, allowed)][0]
        raise ValueError(f"{name} holds {bad!r}, expected one of {allowed}")
    return values.astype(int)


def _symbol_bit_errors(a, b):
    errors = np.full(a.shape, 2, dtype=int)
    present = (a != MISSING) & (b != MISSING)
    errors[present] = np.sum(_GRAY[a[present]] != _GRAY[b[present]], axis=1)
    return errors


def gray_bit_errors(a, b):
    """Gray bits that differ between two level sequences (a missing symbol costs 2)."""
    a = _levels(a, "a", allow_missing=True)
    b = _levels(b, "b", allow_missing=True)
    if a.shape != b.shape:
        raise ValueError(f"sequences differ in length: {a.size} and {b.size}")
    return int(_symbol_bit_errors(a, b).sum())


def align(sent, received, window, max_delay):
    """Find the delay at which received[j] best matches sent[j - delay].

    Only sent symbols in window = (start, stop) are judged. A received symbol
    that is missing (-1) or lies outside the received record costs 2 bit errors
    and is left out of bits_compared, which counts the bits of received symbols.
    """
    sent = _levels(sent, "sent", allow_missing=False)
    received = _levels(received, "received", allow_missing=True)
    start, stop = (int(value) for value in window)
    if not 0 <= start < stop <= sent.size:
        raise ValueError(f"window {window} does not lie inside {sent.size} sent symbols")
    max_delay = int(max_delay)
    if max_delay < 0:
        raise ValueError(f"max_delay must not be negative, got {max_delay}")

    judged = sent[start:stop]
    delays = np.arange(max_delay + 1)
    errors = np.empty(delays.size, dtype=int)
    covering = np.zeros(delays.size, dtype=bool)

    # count errors at every delay
    for delay in delays:
        index = np.arange(start, stop) + delay
        inside = index < received.size
        paired = np.full(judged.size, MISSING)
        paired[inside] = received[index[inside]]
        errors[delay] = _symbol_bit_errors(judged, paired).sum()
        covering[delay] = inside.all()
    if not covering.any():
        raise ValueError(
            f"no delay from 0 to {max_delay} places sent symbols {start} to {stop - 1} "
            f"inside {received.size} received symbols"
        )

    # pick the best and the runner-up
    order = np.argsort(errors, kind="stable")
    best = int(order[0])
    runner_up = int(order[1]) if delays.size > 1 else None

    index = np.arange(start, stop) + best
    inside = index < received.size
    paired = np.full(judged.size, MISSING)
    paired[inside] = received[index[inside]]
    per_symbol = _symbol_bit_errors(judged, paired)

    return Alignment(
        delay=best,
        bit_errors=int(errors[best]),
        symbol_errors=int(np.count_nonzero(per_symbol)),
        bits_compared=2 * int(np.count_nonzero(paired != MISSING)),
        missing_symbols=int(np.count_nonzero(paired == MISSING)),
        runner_up_delay=runner_up,
        runner_up_bit_errors=None if runner_up is None else int(errors[runner_up]),
        ambiguous=bool(runner_up is not None and errors[runner_up] == errors[best]),
        error_symbols=start + np.flatnonzero(per_symbol),
        errors_by_delay=errors,
    )
