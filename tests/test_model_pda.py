"""Peak-distortion tests."""

import numpy as np
import pytest

from model.emulate import Codes
from model.pda import (best_codes, best_phase_heights, eye_at, inner_heights, worst_eye, worst_pattern, worst_pattern_details,
                       worst_patterns)
from model.pulse import SYMBOL_VALUES, cursors
from model_params import make_params, trapezoid

# main cursor 400 mV, first post-cursor 60 mV, first pre-cursor 20 mV, second post-cursor -15 mV
CURSORS = {-1: 20.0, 0: 400.0, 1: 60.0, 2: -15.0}
CENTRE_PS = 1250.0


def cursor_pulse(values=CURSORS):
    return sum(trapezoid(height, start_ps=1000.0 + 500.0 * j) for j, height in values.items())


def test_cursors_of_the_test_pulse():
    params = make_params(pulse=cursor_pulse())
    first, values, _ = cursors(params, 0, CENTRE_PS)
    found = {first + k: v for k, v in enumerate(values) if abs(v) > 1e-9}
    assert found == pytest.approx(CURSORS)


def test_known_cursors_give_hand_computed_height():
    # 400/3 - (20 + 60 + 15) = 38.33 mV in every eye without compression
    params = make_params(pulse=cursor_pulse())
    eye = eye_at(params, 0, CENTRE_PS, thresholds=(-133.33, 0.0, 133.33))
    assert eye.heights == pytest.approx([400 / 3 - 95] * 3)

    # level 1 pushed up reads -400/6 + 47.5, level 2 pushed down reads 400/6 - 47.5
    assert eye.lower[1] == pytest.approx(-400 / 6 + 47.5)
    assert eye.upper[1] == pytest.approx(400 / 6 - 47.5)
    assert eye.margins[1] == pytest.approx(400 / 6 - 47.5)

    # the upper eye about +133.33 mV: level 3 low at 200 - 47.5, level 2 high at 66.7 + 47.5
    assert eye.margins[2] == pytest.approx(min(200 - 47.5 - 133.33, 133.33 - 400 / 6 - 47.5))


def test_symmetric_pulse_gives_equal_outer_eyes_under_compression():
    params = make_params(pulse=cursor_pulse(), compression=[0.05] * 8)
    eye = eye_at(params, 0, CENTRE_PS)
    assert eye.heights[0] == pytest.approx(eye.heights[2])
    assert eye.heights[1] > eye.heights[0]


def test_worst_eye_in_both_orders():
    squeezed = eye_at(make_params(pulse=cursor_pulse(), compression=[0.05] * 8), 0, CENTRE_PS).heights
    expanded = eye_at(make_params(pulse=cursor_pulse(), compression=[-0.05] * 8), 0, CENTRE_PS).heights
    assert worst_eye(squeezed) in (0, 2)
    assert worst_eye(expanded) == 1
    assert worst_eye([30.0, 20.0, 40.0]) == 1
    assert worst_eye([40.0, 20.0, 30.0]) == 1
    assert worst_eye([10.0, 20.0, 30.0]) == 0
    assert worst_eye([30.0, 20.0, 10.0]) == 2
    with pytest.raises(ValueError):
        worst_eye([1.0, 2.0])


def test_worst_pattern_reaches_the_pda_height():
    params = make_params(pulse=cursor_pulse())
    first, values, _ = cursors(params, 0, CENTRE_PS)
    for eye in range(3):
        levels, opening, upper_at, lower_at = worst_pattern(values, first, eye)
        assert len(levels) == 12
        assert levels[upper_at] == eye + 1 and levels[lower_at] == eye
        assert opening == pytest.approx(400 / 3 - 95)

        # replay the pattern by superposition and check both main symbols
        a = SYMBOL_VALUES[levels]
        def sampled(m):
            return sum(CURSORS.get(m - q, 0.0) * a[q] for q in range(12))
        assert sampled(upper_at) == pytest.approx(400 * SYMBOL_VALUES[eye + 1] - 47.5)
        assert sampled(lower_at) == pytest.approx(400 * SYMBOL_VALUES[eye] + 47.5)


def test_trained_codes_and_patterns():
    params = make_params(pulse=cursor_pulse())
    codes = Codes(boost=0, vt=21, delay=8, trims=(16,) * 6)
    result = inner_heights(params, codes)
    assert result["heights_mv"] == pytest.approx([400 / 3 - 95] * 3, abs=0.5)
    patterns = worst_patterns(params, codes)
    assert len(patterns) == 3 and all(len(p) == 12 and set(p) <= {0, 1, 2, 3} for p in patterns)
    for eye, detail in enumerate(worst_pattern_details(params, codes)):
        assert detail["levels"] == patterns[eye]
        assert detail["levels"][detail["upper_at"]] == eye + 1
        assert detail["levels"][detail["lower_at"]] == eye
        assert detail["opening_mv"] == pytest.approx(400 / 3 - 95, abs=0.5)


def test_best_phase_is_at_the_flat_top():
    params = make_params(pulse=cursor_pulse())
    heights, times = best_phase_heights(params, 0)
    assert heights == pytest.approx([400 / 3 - 95] * 3)
    assert np.all((times >= 1050.0) & (times <= 1450.0))


def test_best_codes_centre_vt_on_the_outer_eyes():
    # outer eye centres at +-(400/3) mV, 21.2 steps of 6.3 mV
    params = make_params(pulse=cursor_pulse())
    codes = best_codes(params)
    assert codes.vt == 21
    assert inner_heights(params, codes)["margins_mv"].min() > 0


def test_emulator_errs_on_the_worst_pattern_exactly_when_the_margin_is_negative():
    from model.emulate import LaneEmulator, pack_word, unpack_word

    # main 400 mV; post-cursors of 40 and 30 mV leave 66.7 - 35 mV about zero, 80 and 70 mV leave 66.7 - 75
    for post, closed in ((40.0, False), (80.0, True)):
        params = make_params(pulse=cursor_pulse({0: 400.0, 1: post, 2: post - 10.0}))
        codes = Codes(boost=0, vt=21, delay=8, trims=(16,) * 6)
        assert (inner_heights(params, codes)["margins_mv"][1] < 0) == closed
        pattern = worst_patterns(params, codes)[1]
        sent = (pattern + pattern[:4]) * 4
        lane = LaneEmulator(params)
        received = [lvl for w in lane.words([pack_word(sent[k:k + 8]) for k in range(0, len(sent), 8)], codes)
                    for lvl in unpack_word(w)]
        errors = sum(a != b for a, b in zip(sent[:-8], received[8:]))
        assert (errors > 0) == closed
