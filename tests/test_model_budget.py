"""Peak-distortion budget tests."""

import numpy as np
import pytest

from model.budget import budget_rows, print_budget
from model_params import make_params, trapezoid

CURSORS = {-1: 20.0, 0: 400.0, 1: 60.0, 2: -15.0}


def test_budget_of_known_cursors(capsys):
    pulse = sum(trapezoid(height, start_ps=1000.0 + 500.0 * j) for j, height in CURSORS.items())
    params = make_params(pulse=pulse)
    rows = budget_rows(params)
    assert len(rows) == 8
    row = rows[0]
    assert row["main_mv"] == pytest.approx(400.0)
    assert row["pre_mv"] == pytest.approx(20.0) and row["post_mv"] == pytest.approx(60.0)
    assert row["outer_mv"] == pytest.approx(0.5 * 465.0)
    assert row["isi_peak_mv"] == pytest.approx(47.5)
    assert row["heights"] == pytest.approx([400 / 3 - 95] * 3)

    print_budget(params, rows)
    text = capsys.readouterr().out
    assert "pda_height_mv = 38.33" in text
    assert "isi_peak_mv = 47.50" in text
    assert "outer_level_mv = 232.50" in text


def test_budget_picks_the_code_with_the_largest_worst_eye(capsys):
    clean = trapezoid(400.0)
    smeared = clean + trapezoid(90.0, start_ps=1500.0)
    params = make_params(pulse=clean)
    params.pulse_mv = [list(smeared)] * 5 + [list(clean)] + [list(smeared)] * 2
    print_budget(params, budget_rows(params))
    assert "best_boost = 5" in capsys.readouterr().out

    params.pulse_mv = [list(clean)] + [list(smeared)] * 7
    print_budget(params, budget_rows(params))
    assert "best_boost = 0" in capsys.readouterr().out


def _rows(heights):
    """Budget rows of one code with the given eye heights."""
    return [dict(boost=0, outer_mv=250.0, main_mv=400.0, pre_mv=20.0, post_mv=60.0, isi_peak_mv=40.0,
                 phase_ui=0.0, heights=np.array(heights), own_heights=np.array(heights))]


def test_budget_names_the_smallest_eye_in_both_orders(capsys):
    params = make_params(pulse=trapezoid(400.0))
    print_budget(params, _rows([30.0, 20.0, 40.0]))
    assert "pda_worst_eye = 1" in capsys.readouterr().out
    print_budget(params, _rows([10.0, 20.0, 30.0]))
    assert "pda_worst_eye = 0" in capsys.readouterr().out
    print_budget(params, _rows([30.0, 20.0, 10.0]))
    assert "pda_worst_eye = 2" in capsys.readouterr().out


def test_budget_refuses_a_missing_height():
    params = make_params(pulse=trapezoid(400.0))
    with pytest.raises(ValueError):
        print_budget(params, _rows([30.0, np.nan, 40.0]))
    with pytest.raises(ValueError):
        print_budget(params, _rows([30.0, 20.0]))
