"""Hand-made corner figures for the model tests."""

import numpy as np

from model.params import CornerParams

STEP_PS = 10.0
UI_PS = 500.0


def trapezoid(height_mv, start_ps=1000.0, edge_ps=100.0, length=400):
    """One-UI pulse with linear edges centred on start_ps and start_ps + 1 UI."""
    t = np.arange(length) * STEP_PS
    rise = np.clip((t - start_ps + edge_ps / 2) / edge_ps, 0, 1)
    fall = np.clip((t - start_ps - UI_PS + edge_ps / 2) / edge_ps, 0, 1)
    return height_mv * (rise - fall)


def make_params(pulse=None, **changes):
    if pulse is None:
        pulse = trapezoid(400.0)
    figures = dict(
        corner="test",
        pulse_step_ps=STEP_PS,
        pulse_mv=[list(map(float, pulse))] * 8,
        compression=[0.0] * 8,
        phase_code_ui={0: -0.3, 4: -0.15, 8: 0.0, 12: 0.15, 15: 0.27},
        phase_b_code8_ui=0.02,
        vt_full_scale_mv=63 * 6.3,
        vt_step_mv=6.3,
        trim_step_mv=2.5,
        offset_mv=0.0,
        offset_sigma_mv=10.0,
        noise_mv_rms=0.0,
        jitter_ps_rms=0.0,
        clk_to_q_ps=200.0,
        aperture_ps=0.0,
        sources={"all": "hand-made test figures"},
    )
    figures.update(changes)
    return CornerParams(**figures)
