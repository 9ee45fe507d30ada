"""Alignment and Gray bit error tests."""

import numpy as np
import pytest

from measure.prbs import gray_levels, prbs7
from measure.words import align, gray_bit_errors

SENT = np.concatenate(([0, 3, 0, 3], gray_levels(prbs7(254)), [1, 2, 1, 2]))
WINDOW = (4, 131)


def received_with_delay(delay, tail=6):
    return np.concatenate((np.full(delay, -1), SENT, np.full(tail, 2)))


def test_gray_bit_errors_table():
    expected = np.array([[0, 1, 2, 1], [1, 0, 1, 2], [2, 1, 0, 1], [1, 2, 1, 0]])
    for a in range(4):
        for b in range(4):
            assert gray_bit_errors([a], [b]) == expected[a, b]


def test_gray_bit_errors_missing_costs_two():
    assert gray_bit_errors([0, 1, 2], [-1, 1, -1]) == 4
    assert gray_bit_errors([3, 3], [0, 1]) == 3


def test_gray_bit_errors_rejects_garbled():
    with pytest.raises(ValueError):
        gray_bit_errors([0, 1], [0])
    with pytest.raises(ValueError):
        gray_bit_errors([0, 4], [0, 1])
    with pytest.raises(ValueError):
        gray_bit_errors([], [])


@pytest.mark.parametrize("delay", [0, 3, 11])
def test_align_finds_delay(delay):
    result = align(SENT, received_with_delay(delay), WINDOW, 16)
    assert result.delay == delay
    assert result.bit_errors == 0
    assert result.symbol_errors == 0
    assert result.bits_compared == 254
    assert not result.ambiguous
    assert result.runner_up_bit_errors > 50


def test_align_counts_errors_at_best_delay():
    received = received_with_delay(5)
    sent_index = [10, 40, 80]
    received[5 + 10] = {0: 2, 1: 3, 2: 0, 3: 1}[SENT[10]]
    received[5 + 40] = -1
    received[5 + 80] = {0: 1, 1: 0, 2: 3, 3: 2}[SENT[80]]
    result = align(SENT, received, WINDOW, 16)
    assert result.delay == 5
    assert result.bit_errors == 2 + 2 + 1
    assert result.symbol_errors == 3
    assert result.missing_symbols == 1
    assert result.bits_compared == 254 - 2
    assert list(result.error_symbols) == sent_index


def test_align_ignores_symbols_outside_window():
    received = received_with_delay(2)
    received[2 + 0] = -1
    received[2 + 132] = -1
    result = align(SENT, received, WINDOW, 8)
    assert (result.delay, result.bit_errors) == (2, 0)


def test_align_counts_absent_symbols():
    sent = np.array([0, 1, 2, 3, 0, 1, 2, 3, 0, 1])
    received = np.concatenate((np.full(3, 3), sent[:8]))
    result = align(sent, received, (0, 10), 5)
    assert result.delay == 3
    assert result.bit_errors == 2 * 2
    assert result.missing_symbols == 2
    assert result.bits_compared == 2 * 8
    assert list(result.error_symbols) == [8, 9]
    assert result.errors_by_delay[4] > result.bit_errors + 2


def test_align_counts_only_received_symbols_as_compared():
    received = received_with_delay(4)
    received[4 + WINDOW[0] + np.arange(0, 127, 2)] = -1
    result = align(SENT, received, WINDOW, 8)
    assert result.delay == 4
    assert result.missing_symbols == 64
    assert result.bits_compared == 2 * 63
    assert result.bit_errors == 2 * 64


def test_align_reports_tie_as_ambiguous():
    sent = np.array([0, 0, 0, 0, 0, 0])
    received = np.array([0, 0, 0, 0, 0, 0, 0, 0])
    result = align(sent, received, (0, 6), 2)
    assert result.ambiguous
    assert result.delay == 0
    assert result.runner_up_bit_errors == result.bit_errors == 0


def test_align_runner_up_in_both_orders():
    sent = np.array([0, 1, 2, 3, 0, 1, 2, 3])
    received = np.array([0, 1, 2, 3, 0, 1, 2, 3, 2])
    first = align(sent, received, (0, 8), 1)
    assert (first.delay, first.runner_up_delay) == (0, 1)
    shifted = np.concatenate(([2], sent))
    second = align(sent, shifted, (0, 8), 1)
    assert (second.delay, second.runner_up_delay) == (1, 0)
    assert (first.runner_up_bit_errors, second.runner_up_bit_errors) == (8, 9)


def test_align_rejects_uncovered_window():
    with pytest.raises(ValueError):
        align(SENT, SENT[:100], WINDOW, 3)


@pytest.mark.parametrize("window", [(5, 5), (-1, 10), (0, SENT.size + 1)])
def test_align_rejects_bad_window(window):
    with pytest.raises(ValueError):
        align(SENT, received_with_delay(0), window, 3)


@pytest.mark.parametrize("sent, received", [
    ([0, 1, -1, 2], [0, 1, 1, 2]),
    ([0, 1, 5, 2], [0, 1, 1, 2]),
    ([0, 1, 1, 2], [0, 1, 7, 2]),
    ([], []),
])
def test_align_rejects_garbled_levels(sent, received):
    with pytest.raises(ValueError):
        align(sent, received, (0, 1), 0)


def test_align_rejects_negative_delay():
    with pytest.raises(ValueError):
        align(SENT, received_with_delay(0), WINDOW, -1)
