"""Statistical eye tests."""

import numpy as np
import pytest
from scipy.special import ndtr

from model.emulate import Codes
from model.pulse import cursors
from model.stateye import bathtub, error_ratio_at, isi_distribution, jittered_error_ratio
from model_params import make_params, trapezoid

CODES = Codes(boost=0, vt=21, delay=8, trims=(16,) * 6)


def test_isi_distribution_of_one_and_two_cursors():
    voltages, probability = isi_distribution(np.array([400.0, 60.0]), 0)
    assert voltages == pytest.approx([-30.0, -10.0, 10.0, 30.0])
    assert probability == pytest.approx([0.25] * 4)
    voltages, probability = isi_distribution(np.array([12.0, 400.0, 60.0]), -1)
    assert probability.sum() == pytest.approx(1.0)
    assert voltages.min() == pytest.approx(-36.0) and voltages.max() == pytest.approx(36.0)
    assert probability.size == 16


def test_error_ratio_without_isi_is_the_gaussian_tail():
    params = make_params()
    ratios = error_ratio_at(params, 0, 1250.0, np.array([-400 / 3, 0.0, 400 / 3]), 30.0)
    assert ratios == pytest.approx([0.5 * ndtr(-200 / 3 / 30)] * 3, rel=1e-6)


def test_error_ratio_with_a_post_cursor():
    params = make_params(pulse=trapezoid(400.0) + trapezoid(60.0, start_ps=1500.0))
    first, values, _ = cursors(params, 0, 1250.0)
    assert values[-first + 1] == pytest.approx(60.0)
    ratios = error_ratio_at(params, 0, 1250.0, np.array([-400 / 3, 0.0, 400 / 3]), 20.0)
    isi = 60.0 * np.array([-0.5, -1 / 6, 1 / 6, 0.5])
    middle = 0.25 * (np.mean(ndtr(-(400 / 6 + isi) / 20.0)) + np.mean(ndtr((-400 / 6 + isi) / 20.0)))
    assert ratios[1] == pytest.approx(middle, rel=1e-6)


def test_jitter_averages_over_instants():
    params = make_params(noise_mv_rms=30.0, jitter_ps_rms=0.0)
    thresholds = np.array([-400 / 3, 0.0, 400 / 3])
    flat = jittered_error_ratio(params, 0, 1250.0, thresholds)
    jittered = jittered_error_ratio(make_params(noise_mv_rms=30.0, jitter_ps_rms=20.0), 0, 1250.0, thresholds)
    assert jittered == pytest.approx(flat, rel=1e-6)
    near_edge = jittered_error_ratio(make_params(noise_mv_rms=30.0, jitter_ps_rms=20.0), 0, 1070.0, thresholds)
    assert np.all(near_edge > jittered)


def test_middle_eye_width_of_a_trapezoid():
    # edges of 100 ps: the middle eye is open where main/3 exceeds the neighbour, 1025 to 1475 ps
    tub = bathtub(make_params(), CODES)
    assert tub.widths_ui[1] == pytest.approx(0.89, abs=0.015)
    # phase B samples 10 ps late, 210 ps before the last open instant on the 5 ps grid
    assert tub.margins_ui[1] == pytest.approx(0.42, abs=0.01)
    assert tub.timing_margin_ui <= tub.margins_ui[1]
    assert tub.noise_mv_rms == 0.0 and tub.jitter_ps_rms == 0.0


def test_command_line_states_its_assumptions(tmp_path, capsys):
    from model.params import save_case
    from model.stateye import main

    save_case(make_params(noise_mv_rms=1.5, jitter_ps_rms=2.0), tmp_path / "case.json")
    main(["--case", str(tmp_path / "case.json"), "--codes", "0,21,8"])
    text = capsys.readouterr().out
    assert "assumed noise 1.50 mV rms and random jitter 2.00 ps rms" in text
    # the outer eyes are open over 0.8 UI about the centre, and phase B samples 0.02 UI late
    margin = float(text.split("timing_margin_ui = ")[1].split()[0])
    assert margin == pytest.approx(0.38, abs=0.011)
    with pytest.raises(SystemExit):
        main(["--case", str(tmp_path / "case.json"), "--codes", "0,21"])
