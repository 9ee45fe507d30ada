"""PRBS7 and Gray level tests."""

import numpy as np
import pytest

from measure.prbs import gray_bits, gray_levels, level_bits, prbs7


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    period = bits[:127]
    assert np.array_equal(bits[127:254], period)
    assert np.array_equal(bits[254:], period)
    assert period.sum() == 64
    for shift in range(1, 127):
        assert not np.array_equal(np.roll(period, shift), period)


def test_prbs7_recurrence_is_x7_x6():
    bits = prbs7(300)
    n = np.arange(7, 300)
    assert np.array_equal(bits[n], bits[n - 6] ^ bits[n - 7])
    assert not np.array_equal(bits[n], bits[n - 1] ^ bits[n - 7])


def test_prbs7_first_bits_from_all_ones():
    assert list(prbs7(10)) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0]
    assert list(prbs7(8, state=0x01)) == [0, 0, 0, 0, 0, 1, 1, 0]


def test_prbs7_longest_runs():
    period = prbs7(127)
    doubled = np.concatenate((period, period))
    runs = {0: 0, 1: 0}
    length = 1
    for previous, bit in zip(doubled[:-1], doubled[1:]):
        length = length + 1 if bit == previous else 1
        runs[int(bit)] = max(runs[int(bit)], length)
    assert runs == {0: 6, 1: 7}


@pytest.mark.parametrize("state", [0, 0x80, -1])
def test_prbs7_rejects_bad_state(state):
    with pytest.raises(ValueError):
        prbs7(10, state=state)


def test_prbs7_rejects_negative_count():
    with pytest.raises(ValueError):
        prbs7(-1)


def test_gray_levels_known_pairs():
    bits = [0, 0, 0, 1, 1, 1, 1, 0]
    assert list(gray_levels(bits)) == [0, 1, 2, 3]


def test_gray_levels_takes_g1_first():
    assert list(gray_levels([1, 0])) == [3]
    assert list(gray_levels([0, 1])) == [1]


def test_level_bits_split():
    b1, b0 = level_bits([0, 1, 2, 3])
    assert list(b1) == [0, 0, 1, 1]
    assert list(b0) == [0, 1, 0, 1]


def test_gray_bits_inverts_gray_levels():
    bits = prbs7(254)
    levels = gray_levels(bits)
    assert levels.size == 127
    assert np.array_equal(gray_bits(levels), bits)
    assert set(np.unique(levels)) == {0, 1, 2, 3}


def test_adjacent_levels_differ_in_one_gray_bit():
    bits = gray_bits([0, 1, 2, 3]).reshape(4, 2)
    for low in range(3):
        assert np.sum(bits[low] != bits[low + 1]) == 1


def test_gray_levels_rejects_odd_length():
    with pytest.raises(ValueError):
        gray_levels([1, 0, 1])


@pytest.mark.parametrize("bits", [[0, 2], [0.5, 1], [[0, 1], [1, 0]]])
def test_gray_levels_rejects_garbled_bits(bits):
    with pytest.raises(ValueError):
        gray_levels(bits)


@pytest.mark.parametrize("levels", [[0, 4], [-1, 2], [1.5]])
def test_level_bits_rejects_garbled_levels(levels):
    with pytest.raises(ValueError):
        level_bits(levels)
    with pytest.raises(ValueError):
        gray_bits(levels)
