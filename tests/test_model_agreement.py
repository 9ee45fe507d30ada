"""Tests of the peak-distortion patterns placed in the lane's stream."""

import numpy as np
import pytest

from model.agreement import eye_patterns, sampled_levels
from model.emulate import Codes
from model_params import STEP_PS, UI_PS, make_params

CODES = Codes(boost=0, vt=20, delay=8, trims=(16,) * 6)


def two_cursor_pulse(main_mv, post_mv):
    """Flat main cursor over its UI and a flat first post-cursor over the next, no edges."""
    t = np.arange(400) * STEP_PS
    pulse = np.zeros_like(t)
    pulse[(t >= 1000) & (t < 1000 + UI_PS)] = main_mv
    pulse[(t >= 1000 + UI_PS) & (t < 1000 + 2 * UI_PS)] = post_mv
    return pulse


def test_sampled_level_sums_main_and_post_cursor():
    params = make_params(two_cursor_pulse(300.0, 60.0))
    stream = [0, 3, 3, 0, 0]

    # symbol 2 of level 3 after a level 3: 300 * 0.5 + 60 * 0.5
    # symbol 3 of level 0 after a level 3: 300 * (-0.5) + 60 * 0.5
    got = sampled_levels(params, CODES, stream, [2, 3], [False, False])
    assert got == pytest.approx([180.0, -120.0], abs=1e-6)


def test_sampled_level_before_the_stream_is_level_zero():
    params = make_params(two_cursor_pulse(300.0, 60.0))
    got = sampled_levels(params, CODES, [3], [0], [False])
    assert got == pytest.approx([150.0 - 30.0], abs=1e-6)


def test_patterns_bound_each_eye_with_its_two_levels():
    params = make_params(two_cursor_pulse(300.0, 60.0))
    patterns = eye_patterns(params, CODES)
    assert [p.eye for p in patterns] == [0, 1, 2]
    for p in patterns:
        assert len(p.levels) <= 12
        assert p.levels[p.upper_at] == p.eye + 1
        assert p.levels[p.lower_at] == p.eye

        # the post-cursor pulls the upper symbol down and the lower one up
        if p.upper_at > 0:
            assert p.levels[p.upper_at - 1] == 0
        if p.lower_at > 0:
            assert p.levels[p.lower_at - 1] == 3


def test_worst_pattern_opening_matches_hand_value():
    params = make_params(two_cursor_pulse(300.0, 60.0))
    for p in eye_patterns(params, CODES):
        stream = list(p.levels)
        upper, lower = sampled_levels(params, CODES, stream, [p.upper_at, p.lower_at], [p.phase_b] * 2)

        # one level step is 100 mV, less the post-cursor's full swing of 60 mV
        if p.upper_at > 0 and p.lower_at > 0:
            assert upper - lower == pytest.approx(100.0 - 60.0, abs=1e-6)


def test_symbol_outside_the_stream_fails():
    params = make_params(two_cursor_pulse(300.0, 60.0))
    with pytest.raises(ValueError):
        sampled_levels(params, CODES, [0, 1], [2], [False])
    with pytest.raises(ValueError):
        sampled_levels(params, CODES, [0, 4], [1], [False])
