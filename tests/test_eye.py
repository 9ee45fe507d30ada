"""Eye measurement tests."""

import numpy as np
import pytest

from measure.eye import _longest_open_run, best_delay, eye

UI = 500e-12
STEP = UI / 600
THRESHOLDS = [0.5, 1.5, 2.5]


def de_bruijn_levels():
    """Every run of three levels exactly once, then the first two again to close the circle."""
    sequence = []
    word = [0] * 4

    def extend(t, p):
        if t > 3:
            if 3 % p == 0:
                sequence.extend(word[1:p + 1])
        else:
            word[t] = word[t - p]
            extend(t + 1, p)
            for level in range(word[t - p] + 1, 4):
                word[t] = level
                extend(t + 1, t)

    extend(1, 1)
    return np.array(sequence + sequence[:2])


LEVELS = de_bruijn_levels()


def ramp_wave(levels, volts=(0.0, 1.0, 2.0, 3.0), t_first=0.0, centre=0.5, scale=1.0):
    """Linear transitions lasting 1 UI between symbol values placed at centre UI into each symbol."""
    padded = np.concatenate(([levels[-1]], levels, [levels[0]]))
    knots = t_first + (np.arange(padded.size) - 1 + centre) * UI
    values = scale * np.asarray(volts)[padded]
    t = np.linspace(knots[0], knots[-1], 40 * (padded.size - 1) + 1)
    return t, np.interp(t, knots, values)


def test_levels_hold_every_triple():
    triples = {tuple(LEVELS[k:k + 3]) for k in range(LEVELS.size - 2)}
    assert len(triples) == 64


def test_worked_case_fixed_threshold_width():
    t, v = ramp_wave(LEVELS)
    result = eye(t, v, 0.0, UI, LEVELS, THRESHOLDS, STEP)
    assert result.phase == pytest.approx(0.5 * UI, abs=STEP)
    assert np.allclose(result.heights, [1.0, 1.0, 1.0], atol=0.01)
    assert np.allclose(result.widths, [1 / 3, 1 / 2, 1 / 3], atol=0.005)
    assert result.worst_width == pytest.approx(1 / 3, abs=0.005)
    assert result.worst_height == pytest.approx(1.0, abs=0.01)
    start, stop = result.width_spans[2]
    assert start / UI == pytest.approx(0.5 - 1 / 6, abs=0.005)
    assert stop / UI == pytest.approx(0.5 + 1 / 6, abs=0.005)


def test_phase_follows_a_later_waveform():
    t, v = ramp_wave(LEVELS, centre=0.7)
    result = eye(t, v, 0.0, UI, LEVELS, THRESHOLDS, STEP)
    assert result.phase / UI == pytest.approx(0.7, abs=0.005)
    assert np.allclose(result.widths, [1 / 3, 1 / 2, 1 / 3], atol=0.005)


def test_open_run_picks_the_longest_in_both_orders():
    runs = np.array([True, True, False, False, True, True, True])
    assert _longest_open_run(runs) == (4, 3)
    assert _longest_open_run(runs[::-1]) == (0, 3)
    assert _longest_open_run(np.ones(4, dtype=bool)) == (0, 4)
    assert _longest_open_run(np.zeros(4, dtype=bool)) == (0, 0)


def test_eye_split_by_the_window_edge_reads_whole():
    t, v = ramp_wave(LEVELS, centre=0.0, t_first=-UI)
    result = eye(t, v, 0.0, UI, LEVELS[1:-1], THRESHOLDS, STEP)
    assert result.phase == pytest.approx(0.0, abs=STEP)
    assert np.allclose(result.widths, [1 / 3, 1 / 2, 1 / 3], atol=0.005)


def test_common_phase_balances_eyes_with_different_centres():
    padded = np.concatenate(([LEVELS[-1]], LEVELS, [LEVELS[0]]))
    centres = np.array([0.5, 0.5, 0.5, 0.3])[padded]
    knots = (np.arange(padded.size) - 1 + centres) * UI
    t = np.linspace(knots[0], knots[-1], 20000)
    v = np.interp(t, knots, padded.astype(float))
    result = eye(t, v, 0.0, UI, LEVELS, THRESHOLDS, STEP)

    def worst_at(phase):
        folded = np.interp(np.arange(LEVELS.size) * UI + phase, t, v)
        return min(folded[LEVELS > e].min() - folded[LEVELS <= e].max() for e in range(3))

    assert 0.35 < result.phase / UI < 0.45
    assert result.worst_height == pytest.approx(worst_at(result.phase), abs=1e-9)
    assert result.worst_height > worst_at(0.5 * UI) + 0.1
    assert result.worst_height > worst_at(0.3 * UI) + 0.1


def test_heights_scale_with_the_signal():
    t, v = ramp_wave(LEVELS, scale=0.1)
    thresholds = [0.05, 0.15, 0.25]
    result = eye(t, v, 0.0, UI, LEVELS, thresholds, STEP)
    assert np.allclose(result.heights, [0.1, 0.1, 0.1], atol=0.001)


def test_worst_eye_in_both_orders():
    t, v = ramp_wave(LEVELS, volts=(0.0, 1.0, 2.4, 3.0))
    upper_small = eye(t, v, 0.0, UI, LEVELS, [0.5, 1.7, 2.7], STEP)
    assert np.allclose(upper_small.heights, [1.0, 1.4, 0.6], atol=0.01)
    assert upper_small.worst_height_eye == 2
    assert upper_small.worst_height == pytest.approx(0.6, abs=0.01)

    t, v = ramp_wave(LEVELS, volts=(0.0, 0.6, 2.0, 3.0))
    lower_small = eye(t, v, 0.0, UI, LEVELS, [0.3, 1.3, 2.5], STEP)
    assert np.allclose(lower_small.heights, [0.6, 1.4, 1.0], atol=0.01)
    assert lower_small.worst_height_eye == 0
    assert lower_small.worst_height == pytest.approx(0.6, abs=0.01)


def test_narrow_width_in_both_orders():
    t, v = ramp_wave(LEVELS)
    low_threshold = eye(t, v, 0.0, UI, LEVELS, [0.5, 1.5, 2.2], STEP)
    high_threshold = eye(t, v, 0.0, UI, LEVELS, [0.8, 1.5, 2.5], STEP)
    assert low_threshold.worst_width_eye == 0
    assert high_threshold.worst_width_eye == 2
    assert low_threshold.widths[2] == pytest.approx(0.4, abs=0.005)
    assert high_threshold.widths[0] == pytest.approx(0.4, abs=0.005)


def test_inverted_signal_closes_every_eye():
    t, v = ramp_wave(LEVELS)
    result = eye(t, 3.0 - v, 0.0, UI, LEVELS, THRESHOLDS, STEP)
    assert result.worst_height < -0.9
    assert np.all(result.widths == 0.0)


def test_eye_rejects_garbled_input():
    t, v = ramp_wave(LEVELS)
    with pytest.raises(ValueError):
        eye(t, v, 0.0, UI, LEVELS, [1.5, 0.5, 2.5], STEP)
    with pytest.raises(ValueError):
        eye(t, v, 0.0, UI, LEVELS, [0.5, 1.5], STEP)
    with pytest.raises(ValueError):
        eye(t, v, 0.0, UI, np.where(LEVELS == 3, 4, LEVELS), THRESHOLDS, STEP)
    with pytest.raises(ValueError):
        eye(t, v, 0.0, UI, LEVELS, THRESHOLDS, UI / 7.5)
    with pytest.raises(ValueError):
        eye(t, v, 0.0, UI, LEVELS, THRESHOLDS, 0.0)
    with pytest.raises(ValueError):
        eye(t, v, 2 * UI, UI, LEVELS, THRESHOLDS, STEP)
    with pytest.raises(ValueError):
        eye(t, v, 0.0, UI, np.minimum(LEVELS, 1), THRESHOLDS, STEP)
    with pytest.raises(ValueError):
        eye(t, v[:-1], 0.0, UI, LEVELS, THRESHOLDS, STEP)


@pytest.mark.parametrize("delay", [1, 4])
def test_best_delay_finds_symbol_delay(delay):
    t, v = ramp_wave(LEVELS[:60], t_first=delay * UI)
    t = np.concatenate(([-UI], t, [t[-1] + 8 * UI]))
    v = np.concatenate(([v[0]], v, [v[-1]]))
    result = best_delay(t, v, 0.0, UI, LEVELS[:60], THRESHOLDS, range(6), UI / 50)
    assert result.delay == delay
    assert result.eye.worst_height == pytest.approx(1.0, abs=0.02)
    others = [height for other, height in result.worst_heights.items() if other != delay]
    assert max(others) < 0


def test_best_delay_lists_skipped_delays():
    t, v = ramp_wave(LEVELS[:60], t_first=UI)
    result = best_delay(t, v, 0.0, UI, LEVELS[:60], THRESHOLDS, range(-1, 6), UI / 50)
    assert result.delay == 1
    assert -1 in result.skipped and 5 in result.skipped


def test_best_delay_centres_a_split_eye():
    t, v = ramp_wave(LEVELS[:60], t_first=2 * UI, centre=0.0)
    result = best_delay(t, v, 0.0, UI, LEVELS[:60], THRESHOLDS, range(5), UI / 60)
    assert result.delay == 2
    assert result.t_first == pytest.approx(1.5 * UI, abs=UI / 60)
    assert result.eye.phase == pytest.approx(0.5 * UI, abs=UI / 60)
    assert np.allclose(result.eye.widths, [1 / 3, 1 / 2, 1 / 3], atol=0.02)
    assert result.eye.worst_height == pytest.approx(1.0, abs=0.01)


def test_best_delay_rejects_flat_record():
    t = np.linspace(0.0, 80 * UI, 801)
    with pytest.raises(ValueError):
        best_delay(t, np.zeros_like(t), 0.0, UI, LEVELS[:60], THRESHOLDS, range(4), UI / 50)
    with pytest.raises(ValueError):
        best_delay(t, np.zeros_like(t), 0.0, UI, LEVELS[:60], THRESHOLDS, [40], UI / 50)
    with pytest.raises(ValueError):
        best_delay(t, np.zeros_like(t), 0.0, UI, LEVELS[:60], THRESHOLDS, [], UI / 50)


def test_plot_eye_writes_png(tmp_path):
    import matplotlib.image

    from measure.plot import plot_eye

    t, v = ramp_wave(LEVELS)
    result = eye(t, v, 0.0, UI, LEVELS, THRESHOLDS, STEP)
    path = tmp_path / "eye.png"
    plot_eye(path, result, t, v, 0.0, UI, LEVELS, "ramp test")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert matplotlib.image.imread(path).shape[:2] == (450, 700)
    with pytest.raises(FileNotFoundError):
        plot_eye(tmp_path / "absent" / "eye.png", result, t, v, 0.0, UI, LEVELS, "ramp test")
