"""Lane emulator tests."""

import numpy as np
import pytest

from model.emulate import Codes, LaneEmulator, decode, draw_offsets, pack_word, unpack_word
from model.pulse import cursors, eye_centre_ps, sample_time_ps
from model_params import make_params, trapezoid

CLEAN = Codes(boost=3, vt=21, delay=8, trims=(16,) * 6)


def words_of(levels):
    return [pack_word(levels[k:k + 8]) for k in range(0, len(levels), 8)]


def levels_of(words):
    return [level for word in words for level in unpack_word(word)]


def random_levels(count, seed=5):
    return list(np.random.default_rng(seed).integers(0, 4, count))


def test_word_packing_symbol_zero_in_low_bits():
    assert unpack_word(0b11_10_01_00) == [0, 1, 2, 3, 0, 0, 0, 0]
    assert pack_word([3, 0, 0, 0, 0, 0, 0, 2]) == 0x8003
    with pytest.raises(ValueError):
        unpack_word(1 << 16)
    with pytest.raises(ValueError):
        unpack_word(-1)


def test_decode_table():
    # normal mode: b1 = t1, b0 = t2 or (t0 and not t1)
    assert decode(True, True, True, False) == (True, True)
    assert decode(False, True, True, False) == (True, False)
    assert decode(False, False, True, False) == (False, True)
    assert decode(False, False, False, False) == (False, False)
    assert decode(True, False, True, False) == (False, True)
    assert decode(True, False, False, False) == (False, True)
    assert decode(False, True, False, False) == (True, False)

    # calibration: (t2, t0)
    assert decode(True, False, False, True) == (True, False)
    assert decode(False, True, True, True) == (False, True)


def test_eye_centre_and_cursors_of_trapezoid():
    params = make_params()
    assert eye_centre_ps(params, 0) == pytest.approx(1250.0, abs=0.5)
    first, values, slopes = cursors(params, 0, 1250.0)
    assert first == -2
    main = values[-first]
    assert main == pytest.approx(400.0)
    assert np.allclose(np.delete(values, -first), 0.0)
    assert np.allclose(slopes, 0.0)


def test_phase_from_delay_code():
    params = make_params()
    assert params.phase_ui(2) == pytest.approx(-0.225)
    assert params.phase_ui(14) == pytest.approx(0.15 + 2 * 0.12 / 3)
    assert params.phase_ui(8, phase_b=True) == pytest.approx(0.02)
    assert sample_time_ps(params, 0, 0) == pytest.approx(1250.0 - 150.0, abs=0.5)
    assert sample_time_ps(params, 0, 8, skew_ps=30.0) == pytest.approx(1280.0, abs=0.5)


def test_clean_lane_returns_the_stream_one_word_late():
    params = make_params()
    sent = random_levels(8 * 20)
    lane = LaneEmulator(params, seed=1)
    received = levels_of(lane.words(words_of(sent), CLEAN))
    assert received[:8] == [0] * 8
    assert received[8:] == sent[:-8]


def test_rotation_delays_by_symbols():
    params = make_params()
    sent = random_levels(8 * 20)
    for rotation in (3, 12):
        lane = LaneEmulator(params, seed=1, rotation=rotation)
        received = levels_of(lane.words(words_of(sent), CLEAN))
        assert received[8 + rotation:] == sent[:-8 - rotation]


def test_post_cursor_closes_the_eye_after_an_outer_symbol():
    # 100 mV of first post-cursor at a 400 mV main cursor: level 1 after level 3 reads -66.7 + 50 = -16.7 mV,
    # level 0 after level 3 reads -150 mV and level 3 after level 0 reads 150 mV, all still right at VT 132 mV
    pulse = trapezoid(400.0) + trapezoid(100.0, start_ps=1500.0)
    params = make_params(pulse=pulse)
    sent = [3, 1, 0, 0, 3, 1, 0, 0] * 4
    lane = LaneEmulator(params)
    received = levels_of(lane.words(words_of(sent), CLEAN))
    assert received[8:] == sent[:-8]

    # a post-cursor of 250 mV lifts level 0 after level 3 to -200 + 125 = -75 mV, and pulls level 3 after
    # level 0 down to 75 mV
    pulse = trapezoid(400.0) + trapezoid(250.0, start_ps=1500.0)
    lane = LaneEmulator(make_params(pulse=pulse))
    received = levels_of(lane.words(words_of([3, 0] * 16), CLEAN))
    assert received[9::2] == [1] * 12
    assert received[10::2][:11] == [2] * 11


def test_thresholds_follow_offsets_and_trims():
    params = make_params()
    level2 = words_of([2] * 16)

    # an offset on the zero slicer above +66.7 mV turns level 2 into level 1
    lane = LaneEmulator(params, offsets_mv=(0, 80, 0, 0, 0, 0))
    received = levels_of(lane.words(level2, CLEAN))
    assert received[8::2] == [1] * 4 and received[9::2] == [2] * 4

    # a higher trim raises the threshold: 27 codes of 2.5 mV above centre need more than 66.7 mV
    trims = (16, 16 + 15, 16, 16, 16, 16)
    lane = LaneEmulator(params)
    raised = Codes(boost=3, vt=21, delay=8, trims=trims)
    assert levels_of(lane.words(level2, raised))[8::2] == [2] * 4
    trims = (16, 31, 16, 16, 16, 16)
    lane = LaneEmulator(params, offsets_mv=(0, 30, 0, 0, 0, 0))
    raised = Codes(boost=3, vt=21, delay=8, trims=trims)
    assert levels_of(lane.words(level2, raised))[8::2] == [1] * 4


def test_calibration_mode_passes_outer_slicers():
    params = make_params()
    lane = LaneEmulator(params, offsets_mv=(-5, 0, 5, 5, 0, -5))
    cal = Codes(boost=3, vt=0, delay=8, trims=(16,) * 6, cal=True)
    received = levels_of(lane.words(words_of([3] * 16), cal))

    # phase A: t2 = 1 (threshold -5 mV), t0 = 0 (threshold +5 mV); phase B the other way round
    assert received[0::2] == [2] * 8
    assert received[1::2] == [1] * 8

    # two trim codes up move the p slicer of phase A to +0 mV, three to +2.5 mV, and it reads 0
    trims = (19, 16, 16, 16, 16, 16)
    received = levels_of(lane.words(words_of([3] * 8), Codes(boost=3, vt=0, delay=8, trims=trims, cal=True)))
    assert received[0::2] == [0] * 4


def test_zero_input_with_normal_decode_shows_the_zero_slicers():
    params = make_params()
    lane = LaneEmulator(params, offsets_mv=(-5, 4, 5, 5, -4, -5))
    zero = Codes(boost=3, vt=0, delay=8, trims=(16,) * 6, cal=True, select=False)
    received = levels_of(lane.words(words_of([3] * 16), zero))

    # phase A: t2 = 1, t1 = 0, t0 = 0 decode to level 1; phase B: t2 = 0, t1 = 1, t0 = 1 to level 2
    assert received[0::2] == [1] * 8
    assert received[1::2] == [2] * 8

    # two trim codes down move phase A's zero slicer to -1 mV, so b1 = t1 reads 1
    trims = (16, 14, 16, 16, 16, 16)
    received = levels_of(lane.words(words_of([3] * 8), Codes(boost=3, vt=0, delay=8, trims=trims, cal=True,
                                                             select=False)))
    assert received[0::2] == [3] * 4


def test_select_alone_passes_outer_slicers_on_the_line():
    params = make_params()
    level2 = words_of([2] * 16)

    # level 2 gives t2 = 0, t1 = 1, t0 = 1: normal decode 2, (t2, t0) 1
    received = levels_of(LaneEmulator(params).words(level2, Codes(boost=3, vt=21, delay=8, trims=(16,) * 6,
                                                                    select=True)))
    assert received[8:] == [1] * 8
    received = levels_of(LaneEmulator(params).words(level2, CLEAN))
    assert received[8:] == [2] * 8


def test_select_follows_cal_unless_given():
    base = dict(boost=3, vt=0, delay=8, trims=(16,) * 6)
    assert Codes(**base).decode_select is False
    assert Codes(**base, cal=True).decode_select is True
    assert Codes(**base, cal=True, select=False).decode_select is False
    assert Codes(**base, cal=False, select=True).decode_select is True


def test_noise_is_seeded():
    params = make_params(noise_mv_rms=40.0, jitter_ps_rms=5.0)
    sent = words_of(random_levels(8 * 30))
    first = LaneEmulator(params, seed=7).words(sent, CLEAN)
    again = LaneEmulator(params, seed=7).words(sent, CLEAN)
    other = LaneEmulator(params, seed=8).words(sent, CLEAN)
    assert first == again
    assert first != other


def test_draw_offsets_are_seeded_with_the_slicer_sigma():
    params = make_params(offset_mv=2.0, offset_sigma_mv=10.0)
    offsets = draw_offsets(params, seed=3, lanes=8)
    assert len(offsets) == 8 and all(len(lane) == 6 for lane in offsets)
    assert offsets == draw_offsets(params, seed=3, lanes=8)
    assert offsets != draw_offsets(params, seed=4, lanes=8)
    many = np.array(draw_offsets(params, seed=3, lanes=2000))
    assert many.mean() == pytest.approx(2.0, abs=0.3)
    assert many.std() == pytest.approx(10.0, rel=0.05)


def test_codes_out_of_range_fail():
    for bad in (dict(boost=8), dict(vt=64), dict(delay=-1), dict(trims=(16,) * 5), dict(trims=(32,) + (16,) * 5),
                dict(cal=1), dict(select=1), dict(select="no")):
        figures = dict(boost=0, vt=0, delay=8, trims=(16,) * 6, cal=False)
        figures.update(bad)
        with pytest.raises(ValueError):
            Codes(**figures)
    with pytest.raises(ValueError):
        LaneEmulator(make_params(), rotation=16)
    with pytest.raises(ValueError):
        LaneEmulator(make_params(), offsets_mv=(0.0,) * 5)
