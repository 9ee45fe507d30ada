"""Model case file and block figure tests."""

from pathlib import Path

import numpy as np
import pytest

from model.blocks import compression_of, figures, pulse_from_wave
from model.params import load_case, save_case
from model_params import make_params

CASES = Path(__file__).parent / "cases"


def test_written_case_loads():
    params = load_case(CASES / "model_tt.json")
    assert params.corner == "tt"
    assert len(params.pulse_mv) == 8
    assert 150 < max(params.pulse_mv[0]) < 700
    assert set(params.sources) >= {"pulse_mv", "offset_sigma_mv", "noise_mv_rms", "jitter_ps_rms"}


def test_case_round_trip(tmp_path):
    params = make_params(offset_mv=1.5)
    save_case(params, tmp_path / "case.json")
    again = load_case(tmp_path / "case.json")
    assert again == params


@pytest.mark.parametrize("name", ["model_garbled.json", "model_missing_figure.json", "model_seven_codes.json"])
def test_broken_case_fails(name):
    with pytest.raises(ValueError):
        load_case(CASES / name)


def test_missing_case_fails():
    with pytest.raises(FileNotFoundError):
        load_case(CASES / "model_nocase.json")


def test_bad_figures_fail():
    with pytest.raises(ValueError):
        make_params(noise_mv_rms=-1.0)
    with pytest.raises(ValueError):
        make_params(pulse_step_ps=30.0)
    with pytest.raises(ValueError):
        make_params(phase_code_ui={0: 0.0, 8: 0.0, 15: 0.0})
    with pytest.raises(ValueError):
        make_params(vt_full_scale_mv=float("nan"))


def test_figures_read_by_name():
    text = "clock bench: done\nphase_code0_ui = -0.25\nduty_clk_pct = 49.5\n"
    assert figures(text, ["phase_code0_ui", "duty_clk_pct"], "clock") == {"phase_code0_ui": -0.25,
                                                                          "duty_clk_pct": 49.5}
    with pytest.raises(ValueError):
        figures(text, ["phase_code4_ui"], "clock")
    with pytest.raises(ValueError):
        figures("duty_clk_pct = nan\n", ["duty_clk_pct"], "clock")
    with pytest.raises(ValueError):
        figures("duty_clk_pct = 5x\n", ["duty_clk_pct"], "clock")


def test_compression_known_answers():
    assert compression_of([-300.0, -100.0, 100.0, 300.0]) == pytest.approx(0.0)

    # k = 0.1: outer 2 u (0.9), inner 2 (u/3)(1 - 0.1/9)
    u = 300.0
    outer, inner = u * 0.9, u / 3 * (1 - 0.1 / 9)
    assert compression_of([-outer, -inner, inner, outer]) == pytest.approx(0.1)
    with pytest.raises(ValueError):
        compression_of([-300.0, 100.0, -100.0, 300.0])


def test_pulse_from_wave_scales_to_the_dc_span():
    # a 400 mV one-UI pulse launched at 1 ns and reaching the output 0.3 ns later, on -200 mV,
    # then DC levels -200, -66.7, 66.7 and 200 mV
    t = np.arange(0, 15.5001, 0.005)
    v = np.full_like(t, -200.0)
    v[(t >= 1.3) & (t < 1.8)] += 400.0
    v[(t >= 8.0) & (t < 10.5)] = -200 / 3
    v[(t >= 10.5) & (t < 13.0)] = 200 / 3
    v[t >= 13.0] = 200.0
    pulse, k, levels, scale = pulse_from_wave(t, v)
    assert k == pytest.approx(0.0, abs=1e-9)
    assert scale == pytest.approx(1.0, abs=0.01)
    assert pulse.max() == pytest.approx(400.0, rel=0.01)
    assert np.argmax(pulse) * 10.0 == pytest.approx(300.0, abs=10.0)
