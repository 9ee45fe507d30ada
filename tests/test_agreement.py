"""Model agreement tests."""

import numpy as np
import pytest

from measure.agreement import error_pct, openings


def test_openings_are_upper_less_lower():
    assert list(openings([120.0, 40.0], [20.0, -30.0])) == [100.0, 70.0]


def test_error_is_relative_to_the_transistors():
    # 80 against 100 is 20 %, while 100 against 80 would read 25 %
    error, eye = error_pct([100.0, 80.0, 90.0], [100.0, 100.0, 100.0])
    assert error == pytest.approx(20.0)
    assert eye == 1


def test_worst_eye_found_in_both_orders():
    assert error_pct([90.0, 100.0, 50.0], [100.0, 100.0, 100.0]) == (pytest.approx(50.0), 2)
    assert error_pct([50.0, 100.0, 90.0], [100.0, 100.0, 100.0]) == (pytest.approx(50.0), 0)


def test_model_above_the_transistors_counts_too():
    error, _ = error_pct([130.0, 100.0, 100.0], [100.0, 100.0, 100.0])
    assert error == pytest.approx(30.0)


def test_closed_transistor_eye_fails():
    with pytest.raises(ValueError, match="closed"):
        error_pct([50.0, 60.0, 70.0], [40.0, -5.0, 60.0])


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        error_pct([50.0, 60.0], [40.0, 50.0, 60.0])
    with pytest.raises(ValueError):
        error_pct([], [])
    with pytest.raises(ValueError):
        error_pct([np.nan, 1.0, 1.0], [1.0, 1.0, 1.0])
    with pytest.raises(ValueError):
        openings([1.0, 2.0], [1.0])
