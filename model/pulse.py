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


def alternating_response(params, boost):
    """Response to levels 3, 0, 3, 0 ..., w(t) = sum_k (-1)^k p(t - kT) / 2, over the pulse's span."""
    pulse = pulse_of(params, boost)
    per_ui = int(round(params.ui_ps / params.pulse_step_ps))
    wave = np.zeros(pulse.size)
    for k, shift in enumerate(range(-pulse.size // per_ui * per_ui, pulse.size, per_ui)):
        sign = 0.5 if (shift // per_ui) % 2 == 0 else -0.5
        if shift >= 0:
            wave[shift:] += sign * pulse[:pulse.size - shift]
        else:
            wave[:shift] += sign * pulse[-shift:]
    return wave


def eye_centre_ps(params, boost):
    """Half a UI after the data crossing, as the clock bench takes the eye centre.

    The clock bench sends alternating outer levels, so the crossing is the zero crossing of that pattern
    nearest to the 50 % point of the step into the symbol.
    """
    step = step_response(params, boost)
    half = 0.5 * step[-1]
    above = np.flatnonzero(step >= half)
    if step[-1] <= 0 or above.size == 0 or above[0] == 0:
        raise ValueError(f"the step response at boost code {boost} has no rising 50 % crossing")
    i = above[0]
    coarse = (i - 1 + (half - step[i - 1]) / (step[i] - step[i - 1])) * params.pulse_step_ps

    wave = alternating_response(params, boost)
    signs = np.signbit(wave)
    crossings = np.flatnonzero(signs[1:] != signs[:-1])
    if crossings.size == 0:
        raise ValueError(f"the alternating pattern at boost code {boost} never crosses zero")
    times = (crossings + wave[crossings] / (wave[crossings] - wave[crossings + 1])) * params.pulse_step_ps
    crossing = times[np.argmin(np.abs(times - coarse))]
    if abs(crossing - coarse) > params.ui_ps / 2:
        raise ValueError(f"no crossing of the alternating pattern near the step at boost code {boost}")
    return float(crossing) + params.ui_ps / 2


def sample_time_ps(params, boost, delay, phase_b=False, skew_ps=0.0):
    """Sampling instant after the launch of the sampled symbol.

    The clock bench gives the phase of the clock's edge at the slicer pin against the eye centre at its own
    boost code, and the clock path does not move with the boost code, so the centre of that code is the
    reference. The slicer samples its input the aperture delay after that edge.
    """
    centre = eye_centre_ps(params, params.phase_boost_code)
    return centre + params.phase_ui(delay, phase_b) * params.ui_ps + params.aperture_ps + skew_ps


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
