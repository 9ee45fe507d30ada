"""PRBS7 and Gray-coded PAM4 levels."""

import numpy as np


def prbs7(count, state=0x7F):
    """Return `count` bits of the PRBS7 sequence x^7 + x^6 + 1 (period 127).

    Each output bit is the new bit shifted into the register, so that
    bit[n] = bit[n - 6] xor bit[n - 7].
    """
    count = int(count)
    if count < 0:
        raise ValueError(f"bit count must not be negative, got {count}")
    state = int(state)
    if not 0 < state <= 0x7F:
        raise ValueError(f"PRBS7 state must be 1 to 0x7F, got {state:#x}")

    bits = np.empty(count, dtype=int)
    for n in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[n] = new
    return bits


def _as_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise ValueError("bits must be a one-dimensional sequence")
    if bits.size and not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    return bits.astype(int)


def _as_levels(levels):
    levels = np.asarray(levels)
    if levels.ndim != 1:
        raise ValueError("levels must be a one-dimensional sequence")
    if levels.size and not np.all(np.isin(levels, (0, 1, 2, 3))):
        raise ValueError("levels must be 0, 1, 2 or 3")
    return levels.astype(int)


def gray_levels(bits):
    """Map Gray bit pairs (g1 = bits[2k], g0 = bits[2k + 1]) to levels 0..3."""
    bits = _as_bits(bits)
    if bits.size % 2:
        raise ValueError(f"Gray bits come in pairs, got {bits.size} bits")

    g1 = bits[0::2]
    g0 = bits[1::2]
    b1 = g1
    b0 = g1 ^ g0
    return 2 * b1 + b0


def level_bits(levels):
    """Split levels 0..3 into their binary bits (b1, b0)."""
    levels = _as_levels(levels)
    return levels >> 1, levels & 1


def gray_bits(levels):
    """Return the Gray bit stream of levels, the inverse of gray_levels."""
    b1, b0 = level_bits(levels)
    bits = np.empty(2 * b1.size, dtype=int)
    bits[0::2] = b1
    bits[1::2] = b1 ^ b0
    return bits
