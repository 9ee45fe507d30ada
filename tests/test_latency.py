"""Pad-to-slicer latency tests."""

import numpy as np
import pytest

from measure.latency import latency

UI = 500e-12
VDD = 1.8
PAD_LEVELS = np.array([-0.56, -0.19, 0.19, 0.56])
INPUT_LEVELS = np.array([-0.25, -0.083, 0.083, 0.25])
THRESHOLDS = np.array([-0.167, 0.0, 0.167])
LEVELS = np.array([0, 3, 1, 1, 2, 0, 3, 2, 1, 0, 2, 3])
SAMPLE_AFTER = 300e-12
PAD_RAMP = 40e-12
OTHER_SLICER_DELAY = 100e-12


def lane(levels=LEVELS, sampled=None, delays=None, winner_delay=None):
    """Pad ramps that cross their midpoint 20 ps after each start, and slicers that fall at known delays."""
    count = levels.size
    starts = 1e-9 + np.arange(count) * UI
    edges = starts + SAMPLE_AFTER
    phases = ["A" if k % 2 == 0 else "B" for k in range(count)]
    if sampled is None:
        sampled = INPUT_LEVELS[levels]
    if delays is None:
        delays = np.full(count, 200e-12)
    t = np.arange(0.0, starts[-1] + 3 * UI, 1e-12)

    # pad waveform
    knots = [0.0]
    values = [PAD_LEVELS[levels[0]]]
    for k in range(1, count):
        knots += [starts[k], starts[k] + PAD_RAMP]
        values += [PAD_LEVELS[levels[k - 1]], PAD_LEVELS[levels[k]]]
    pad = np.interp(t, knots, values)

    # slicer outputs
    outputs = {}
    for phase in ("A", "B"):
        slicers = []
        for slicer, threshold in enumerate(THRESHOLDS):
            pair = []
            for falls_when_above in (False, True):
                knots = [0.0]
                values = [VDD]
                for k in range(count):
                    if phases[k] != phase:
                        continue
                    nearest = int(np.argmin(np.abs(THRESHOLDS - sampled[k])))
                    delay = delays[k] if slicer == nearest else OTHER_SLICER_DELAY
                    if (sampled[k] > threshold) != falls_when_above:
                        if winner_delay is None:
                            continue
                        delay = winner_delay
                    fall = edges[k] + delay
                    knots += [fall - 10e-12, fall + 10e-12, edges[k] + UI, edges[k] + UI + 20e-12]
                    values += [VDD, 0.0, 0.0, VDD]
                pair.append(np.interp(t, knots, values))
            slicers.append((pair[0], pair[1]))
        outputs[phase] = slicers

    return dict(t=t, pad=pad, pad_starts=starts, levels=levels, pad_levels=PAD_LEVELS,
                edges=edges, sampled=np.asarray(sampled, dtype=float), thresholds=THRESHOLDS,
                phases=phases, outputs=outputs, ui=UI, vdd=VDD)


def changed(levels):
    return np.flatnonzero(levels[1:] != levels[:-1]) + 1


def test_known_latency():
    result = latency(**lane())
    expected = (SAMPLE_AFTER - 20e-12 + 200e-12) * 1e12
    assert result.count == changed(LEVELS).size
    assert list(result.symbols) == list(changed(LEVELS))
    assert result.worst_ps == pytest.approx(expected, abs=0.5)
    assert result.mean_ps == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("slow", [1, 11])
def test_worst_in_both_orders(slow):
    delays = np.full(LEVELS.size, 200e-12)
    delays[slow] = 260e-12
    delays[6] = 150e-12
    result = latency(**lane(delays=delays))
    assert result.worst_symbol == slow
    assert result.worst_ps == pytest.approx(540.0, abs=0.5)
    expected_mean = (480.0 * (result.count - 2) + 540.0 + 430.0) / result.count
    assert result.mean_ps == pytest.approx(expected_mean, abs=0.5)


def test_margin_excludes_symbols_near_threshold():
    sampled = INPUT_LEVELS[LEVELS].copy()
    sampled[4] = 0.030
    delays = np.full(LEVELS.size, 200e-12)
    delays[4] = 260e-12
    result = latency(**lane(sampled=sampled, delays=delays))
    assert 4 not in result.symbols
    assert result.count == changed(LEVELS).size - 1
    assert result.worst_ps == pytest.approx(480.0, abs=0.5)

    result = latency(**lane(sampled=sampled, delays=delays), margin=0.025)
    assert result.worst_symbol == 4
    assert result.worst_ps == pytest.approx(540.0, abs=0.5)


def test_uses_the_deciding_slicer():
    result = latency(**lane(delays=np.full(LEVELS.size, 180e-12)))
    assert result.worst_ps == pytest.approx(460.0, abs=0.5)
    assert result.worst_ps > (SAMPLE_AFTER - 20e-12 + OTHER_SLICER_DELAY) * 1e12 + 50


def test_takes_the_first_output_to_fall():
    result = latency(**lane(winner_delay=420e-12))
    assert result.worst_ps == pytest.approx(480.0, abs=0.5)


def test_missing_pad_crossing_raises():
    case = lane()
    flat = (case["t"] > case["pad_starts"][5] - 0.6 * UI) & (case["t"] < case["pad_starts"][5] + 0.6 * UI)
    case["pad"][flat] = PAD_LEVELS[2]
    with pytest.raises(ValueError):
        latency(**case)


def test_reversed_pad_polarity_raises():
    case = lane()
    case["pad"] = -case["pad"]
    with pytest.raises(ValueError):
        latency(**case)


def test_missing_output_fall_raises():
    case = lane()
    case["outputs"]["B"] = [(np.full_like(case["t"], VDD), np.full_like(case["t"], VDD))] * 3
    with pytest.raises(ValueError):
        latency(**case)


def test_no_qualifying_symbol_raises():
    with pytest.raises(ValueError):
        latency(**lane(levels=np.array([2, 2, 2, 2])))
    with pytest.raises(ValueError):
        latency(**lane(sampled=np.full(LEVELS.size, 0.01)))


@pytest.mark.parametrize("change", [
    ("pad_levels", PAD_LEVELS[::-1]),
    ("pad_levels", PAD_LEVELS[:3]),
    ("thresholds", THRESHOLDS[::-1]),
    ("edges", np.zeros(3)),
    ("sampled", np.full(LEVELS.size, np.nan)),
    ("phases", ["A"] * LEVELS.size),
    ("phases", ["A", "C"] * (LEVELS.size // 2)),
    ("levels", np.where(LEVELS == 3, 4, LEVELS)),
])
def test_garbled_input_raises(change):
    case = lane()
    name, value = change
    case[name] = value
    if name == "phases" and "C" not in value:
        del case["outputs"]["B"]
        case["outputs"]["A"] = case["outputs"]["A"][:2]
    with pytest.raises(ValueError):
        latency(**case)
