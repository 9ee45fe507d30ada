"""Margin scan over VT and delay codes."""

from pathlib import Path

import numpy as np
import pytest

from model import margin_scan
from model.params import load_case

ROOT = Path(__file__).resolve().parent.parent


def grid_scan(ratio, margin=None, trained=(12, 7)):
    ratio = np.asarray(ratio, dtype=float)
    vt_codes = np.arange(10, 10 + ratio.shape[0])
    delay_codes = np.arange(5, 5 + ratio.shape[1])
    margin = np.zeros_like(ratio) if margin is None else margin
    return margin_scan.Scan(1, vt_codes, delay_codes, margin, ratio, trained[0], trained[1], 1.5, 2.0)


# Windows

def test_window_known_answer():
    passing = np.array([False, True, True, True, False, True])
    assert margin_scan.window(passing, 2) == (1, 3)
    assert margin_scan.window(passing, 5) == (5, 5)
    assert margin_scan.window(passing, 0) is None


def test_window_reaches_both_edges():
    assert margin_scan.window(np.ones(4, dtype=bool), 1) == (0, 3)


@pytest.mark.parametrize("passing, index", [
    (np.array([1, 0, 1]), 0),
    (np.ones((2, 2), dtype=bool), 0),
    (np.ones(3, dtype=bool), 3),
    (np.ones(3, dtype=bool), -1),
])
def test_window_rejects_garbled_input(passing, index):
    with pytest.raises(ValueError):
        margin_scan.window(passing, index)


# Statistics

def test_statistics_known_answer():
    # VT codes 10 to 14 (rows), delay codes 5 to 9 (columns), trained at VT 12 and delay 7
    ratio = np.full((5, 5), 1e-3)
    ratio[1:4, 1:5] = 1e-20
    margin = np.arange(25, dtype=float).reshape(5, 5) - 5
    found = margin_scan.statistics(grid_scan(ratio, margin))
    assert found["vt_window"] == (11, 13)
    assert found["delay_window"] == (6, 9)
    assert not found["vt_open_below"] and not found["vt_open_above"]
    assert not found["delay_open_below"] and found["delay_open_above"]
    assert found["margin_mv"] == 7.0
    assert found["error_ratio"] == 1e-20
    assert found["passing"] == 12 and found["points"] == 25
    assert found["worst_margin_mv"] == -5.0 and found["best_margin_mv"] == 19.0


def test_statistics_take_the_ratio_not_the_margin_as_failure():
    # unequal ratios about the target in both orders along the VT axis
    ratio = np.full((5, 5), 1e-20)
    ratio[0, 2] = 2e-12
    ratio[4, 2] = 0.5e-12
    found = margin_scan.statistics(grid_scan(ratio))
    assert found["vt_window"] == (11, 14)
    ratio = ratio[::-1]
    found = margin_scan.statistics(grid_scan(ratio))
    assert found["vt_window"] == (10, 13)


def test_statistics_of_a_failing_trained_point():
    ratio = np.full((5, 5), 1e-20)
    ratio[2, 2] = 1e-6
    found = margin_scan.statistics(grid_scan(ratio))
    assert found["vt_window"] is None and found["delay_window"] is None
    assert found["passing"] == 24


@pytest.mark.parametrize("change", ["shape", "nan", "ratio", "trained", "order"])
def test_scan_rejects_garbled_input(change):
    ratio = np.full((5, 5), 1e-20)
    margin = np.zeros((5, 5))
    vt_codes, delay_codes, trained = np.arange(10, 15), np.arange(5, 10), (12, 7)
    if change == "shape":
        margin = np.zeros((5, 4))
    elif change == "nan":
        ratio[1, 1] = np.nan
    elif change == "ratio":
        ratio[1, 1] = 1.5
    elif change == "trained":
        trained = (20, 7)
    elif change == "order":
        vt_codes = vt_codes[::-1]
    with pytest.raises(ValueError):
        margin_scan.Scan(1, vt_codes, delay_codes, margin, ratio, trained[0], trained[1], 1.5, 2.0)


# Scan on the written typical-corner case

def test_scan_of_the_typical_case():
    params = load_case(ROOT / "tests" / "cases" / "model_tt.json")
    print("scanning the model case of tt at boost 1 over VT 15 to 19 and every delay code", flush=True)
    scan = margin_scan.run(params, 1, 17, 7, vt_span=2)
    assert scan.vt_codes.tolist() == [15, 16, 17, 18, 19]
    assert scan.delay_codes.tolist() == list(range(16))
    found = margin_scan.statistics(scan)
    assert found["margin_mv"] > 0 and found["error_ratio"] < 1e-12

    # above the best code each VT step takes one DAC step off the upper side
    step = params.vt_full_scale_mv / 63
    column = 7
    assert scan.margin_mv[3, column] - scan.margin_mv[4, column] == pytest.approx(step, rel=0.05)
    assert scan.margin_mv[2, column] > scan.margin_mv[4, column]

    # a VT threshold far above the outer level fails at every delay code
    far = margin_scan.run(params, 1, 60, 7, vt_span=0)
    assert far.failed.all() and (far.margin_mv < 0).all()
