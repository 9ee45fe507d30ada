"""Pulse response, eye centre and cursors."""

import numpy as np

# symbol value a = L/3 - 1/2 of level index L, so that v = sum_j c_j a_(m-j)
SYMBOL_VALUES = np.array([-0.5, -1 / 6, 1 / 6, 0.5])


def pulse_of(params, boost):
    if not (isinstance(boost, int) and 0 <= boost <= 7):
        raise ValueError(f"boost code must be an integer 0 to 7, got {boost!r}")
    return np.asarray(params.pulse_mv[boost], dtype=float)


def step_response(params, boost):
    """Response to a lasting step from level 0 to level 3, s(t) = sum_k p(t - kT)."""
    pulse = pulse_of(params, boost)
    per_ui = int(round(params.ui_ps / params.pulse_step_ps))
    step = np.zeros_like(pulse)
    for shift in range(0, pulse.size, per_ui):
        step[shift:] += pulse[:pulse.size - shift]
    return step


def eye_centre_ps(params, boost):
    """Half a UI after the step's 50 % crossing, as the clock bench takes the eye centre."""
    step = step_response(params, boost)
    half = 0.5 * step[-1]
    above = np.flatnonzero(step >= half)
    if step[-1] <= 0 or above.size == 0 or above[0] == 0:
        raise ValueError(f"the step response at boost code {boost} has no rising 50 % crossing")
    i = above[0]
    fraction = (half - step[i - 1]) / (step[i] - step[i - 1])
    return (i - 1 + fraction) * params.pulse_step_ps + params.ui_ps / 2


def sample_time_ps(params, boost, delay, phase_b=False, skew_ps=0.0):
    """Sampling instant after the launch of the sampled symbol.

    The clock bench gives the phase against the eye centre at its own boost code, and the clock path does not
    move with the boost code, so the centre of that code is the reference.
    """
    centre = eye_centre_ps(params, params.phase_boost_code)
    return centre + params.phase_ui(delay, phase_b) * params.ui_ps + skew_ps


def cursors(params, boost, t_ps):
    """Cursors c_j = p(t + jT) over the pulse's span, as (j of the first, values, slopes in mV/ps).

    Negative j are symbols launched after the sampled one.
    """
    pulse = pulse_of(params, boost)
    grid = np.arange(pulse.size) * params.pulse_step_ps
    ui = params.ui_ps
    first = int(np.ceil(-t_ps / ui))
    last = int(np.floor((grid[-1] - t_ps) / ui))
    if last < first:
        raise ValueError(f"sampling instant {t_ps} ps lies outside the pulse")
    times = t_ps + np.arange(first, last + 1) * ui
    slope = np.gradient(pulse, params.pulse_step_ps)
    values = np.interp(times, grid, pulse)
    slopes = np.interp(times, grid, slope)
    return first, values, slopes


def compress(u, params, boost, dc_outer):
    """Level compression v = u (1 - k (u/u_dc)^2), so a DC outer level falls short by the fraction k."""
    k = params.compression[boost]
    return u * (1 - k * (u / dc_outer) ** 2)
