#!/usr/bin/env python3
"""CTLE zero and pole fit from the ctle bench's AC data."""

import os
import sys

import numpy as np
from scipy.optimize import least_squares

RESPONSE_NAME = "ctle_ac.dat"
IMPEDANCE_NAME = "ctle_zout.dat"
FIT_TOP_HZ = 4e9
MIN_POINTS = 20
MAX_RMS = 0.05


class FitError(Exception):
    pass


def read_table(path, vectors):
    """Read an ngspice wrdata file of complex vectors into frequency and a dict of arrays."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from error
    if not lines:
        raise FitError(f"{path} is empty")

    header = lines[0]
    expected = ["frequency"] + [name for name in vectors for _ in range(2)]
    if header != expected:
        raise FitError(f"{path}: header {header} is not {expected}")

    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise FitError(f"{path}: unparsed line ({error})") from error
    if table.ndim != 2 or table.shape[1] != len(expected):
        raise FitError(f"{path}: rows do not all have {len(expected)} columns")
    if len(table) < MIN_POINTS or not np.all(np.isfinite(table)):
        raise FitError(f"{path}: fewer than {MIN_POINTS} finite rows")

    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise FitError(f"{path}: frequency is not positive and rising")
    columns = {name: table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k, name in enumerate(vectors)}
    return frequency, columns


def read_bench(directory):
    frequency, response = read_table(os.path.join(directory, RESPONSE_NAME), ("vg", "vo"))
    impedance_frequency, impedance = read_table(os.path.join(directory, IMPEDANCE_NAME), ("zo",))
    if len(impedance_frequency) != len(frequency) or not np.allclose(impedance_frequency, frequency):
        raise FitError("response and output impedance are not on the same frequencies")
    return frequency, response["vg"], response["vo"], impedance["zo"]


def fit_rational(frequency, response, zeros, poles, guess_hz):
    """Fit gain * prod(1 + s/wz) / prod(1 + s/wp) and return the corner frequencies in Hz."""
    keep = frequency <= FIT_TOP_HZ
    f = frequency[keep]
    h = response[keep]
    if len(f) < MIN_POINTS:
        raise FitError(f"fewer than {MIN_POINTS} points below {FIT_TOP_HZ:.3g} Hz")
    if np.any(h == 0):
        raise FitError("response has a zero sample")
    s = 2j * np.pi * f

    def model(params):
        value = np.full(f.shape, params[0], dtype=complex)
        corners = np.exp(params[1:])
        for corner in corners[:zeros]:
            value *= 1 + s / (2 * np.pi * corner)
        for corner in corners[zeros:]:
            value /= 1 + s / (2 * np.pi * corner)
        return value

    def residual(params):
        ratio = model(params) / h
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    start = np.concatenate([[np.abs(h[0]) * (1.0 if h[0].real >= 0 else -1.0)], np.log(guess_hz)])
    result = least_squares(residual, start, x_scale="jac", max_nfev=2000)
    if not result.success:
        raise FitError(f"fit did not converge: {result.message}")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if rms > MAX_RMS:
        raise FitError(f"fit residual {rms:.3f} is too large for a {zeros}-zero {poles}-pole model")
    return np.exp(result.x[1:]), rms


def fit_ctle(frequency, gate, output, impedance):
    # Fit output pole from the output impedance
    (out_pole_hz,), rms_out = fit_rational(frequency, impedance, 0, 1, [3e9])

    # Fit zero and degeneration pole from the Norton transconductance
    # By Norton's theorem the gate-to-output response is the short-circuit transconductance times the output
    # impedance, so dividing one by the other leaves the tail network's zero and pole alone.
    transconductance = output / gate / impedance
    (zero_hz, degen_pole_hz), rms_degen = fit_rational(frequency, transconductance, 1, 1, [300e6, 2e9])

    if degen_pole_hz <= zero_hz:
        raise FitError("degeneration pole fitted below the zero")
    return {
        "zero_top_mhz": zero_hz / 1e6,
        "pole_degen_ghz": degen_pole_hz / 1e9,
        "pole_out_ghz": out_pole_hz / 1e9,
        "fit_rms_degen": rms_degen,
        "fit_rms_out": rms_out,
    }


def main(argv):
    directory = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    print(f"ctle_fit: reading {RESPONSE_NAME} and {IMPEDANCE_NAME} in {directory}", file=sys.stderr)
    try:
        figures = fit_ctle(*read_bench(directory))
    except FitError as error:
        print(f"ctle_fit: {error}", file=sys.stderr)
        return 1
    for name in ("zero_top_mhz", "pole_degen_ghz", "pole_out_ghz"):
        print(f"{name} = {figures[name]:.4g}")
    print(f"ctle_fit: residuals {figures['fit_rms_degen']:.4f} (transconductance) and "
          f"{figures['fit_rms_out']:.4f} (output impedance)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
