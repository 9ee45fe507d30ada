"""Channel loss and pulse response."""

from pathlib import Path

import numpy as np


def read_ac_table(path):
    """Read an ngspice wrdata file of an AC analysis into complex columns by name.

    The file must be written with wr_vecnames and wr_singlescale, so that its
    header starts with 'frequency' and each vector takes two columns (real and
    imaginary part) under the same name.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no AC table at {path}")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if len(lines) < 3:
        raise ValueError(f"{path} holds fewer than two rows of data")

    # check the header
    header_line, names = lines[0]
    if names[0].lower() != "frequency":
        raise ValueError(f"{path}:{header_line}: the header must start with 'frequency', got {names[0]!r}")
    vectors = names[1:]
    if len(vectors) % 2 or any(vectors[k] != vectors[k + 1] for k in range(0, len(vectors), 2)):
        raise ValueError(f"{path}:{header_line}: expected each vector as a real and imaginary pair, got {vectors}")

    # parse the rows
    data = np.empty((len(lines) - 1, len(names)))
    for row, (number, fields) in enumerate(lines[1:]):
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} values for {len(names)} columns")
        try:
            data[row] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: the table holds nan or inf")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: frequency does not increase")

    table = {"frequency": data[:, 0]}
    for k in range(0, len(vectors), 2):
        table[vectors[k].lower()] = data[:, k + 1] + 1j * data[:, k + 2]
    return table


def sdd21(v_outp, v_outn, source_diff=1.0):
    """Sdd21 from the output node voltages of a bench driven differentially.

    The bench drives each conductor from a source in series with the reference
    impedance and loads each output with it, so Sdd21 is twice the differential
    output over the differential open-circuit source voltage.
    """
    v_outp = np.asarray(v_outp)
    v_outn = np.asarray(v_outn)
    if v_outp.shape != v_outn.shape or v_outp.size == 0:
        raise ValueError(f"output vectors differ in shape or are empty: {v_outp.shape} and {v_outn.shape}")
    if not source_diff:
        raise ValueError("the differential source voltage must not be zero")
    response = 2.0 * (v_outp - v_outn) / source_diff
    if not np.all(np.isfinite(response)):
        raise ValueError("Sdd21 holds nan or inf")
    return response


def line_sdd21(series, shunt, reference=50.0):
    """Sdd21 of a uniform line from its whole series impedance and shunt admittance.

    series and shunt are one conductor's per-length impedance and admittance
    times the length, for a pair of uncoupled conductors, so the differential
    reference is twice reference. The ABCD terms are written with sinh(g)/g,
    where g = sqrt(series * shunt), so the line stays finite at DC.
    """
    series = np.asarray(series, dtype=complex)
    shunt = np.asarray(shunt, dtype=complex)
    if series.shape != shunt.shape or series.size == 0:
        raise ValueError(f"series and shunt differ in shape or are empty: {series.shape} and {shunt.shape}")
    if not (np.all(np.isfinite(series)) and np.all(np.isfinite(shunt))):
        raise ValueError("the line's immittances hold nan or inf")
    if not (np.isfinite(reference) and reference > 0):
        raise ValueError(f"the reference impedance must be positive, got {reference}")

    # cascade terms of the whole line
    g = np.sqrt(series * shunt)
    small = np.abs(g) < 1e-6
    ratio = np.where(small, 1.0 + g * g / 6.0, np.sinh(np.where(small, 1.0, g)) / np.where(small, 1.0, g))
    a = np.cosh(g)
    b = series * ratio
    c = shunt * ratio
    return 2.0 / (2.0 * a + b / reference + c * reference)


def to_db(response):
    magnitude = np.abs(np.asarray(response))
    if np.any(magnitude <= 0):
        raise ValueError("a zero response has no value in dB")
    return 20.0 * np.log10(magnitude)


def db_at(frequency, response, at):
    """Sdd21 in dB at the frequency at, interpolated on a log frequency axis."""
    frequency = np.asarray(frequency, dtype=float)
    if at < frequency[0] or at > frequency[-1]:
        raise ValueError(f"{at:.4g} Hz lies outside the data ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    return float(np.interp(np.log(at), np.log(frequency), to_db(response)))


def trapezoid_spectrum(frequency, width, edge, start):
    """Fourier transform of a unit pulse with linear edges.

    width is taken at 50 %, edge is the 0 to 100 % time of each edge and start
    is the time at which the rising edge begins, as in an ngspice PULSE source.
    """
    frequency = np.asarray(frequency, dtype=float)
    centre = start + edge / 2.0 + width / 2.0
    return width * np.sinc(frequency * width) * np.sinc(frequency * edge) * np.exp(-2j * np.pi * frequency * centre)


def trapezoid(time, width, edge, start):
    """The same pulse in time."""
    time = np.asarray(time, dtype=float)
    rise = np.clip((time - start) / edge, 0.0, 1.0)
    fall = np.clip((time - start - width) / edge, 0.0, 1.0)
    return rise - fall


def pulse_response(frequency, response, width=500e-12, edge=20e-12, start=100e-12):
    """Pulse response from a transfer function by an inverse FFT.

    frequency must be a uniform grid from (nearly) zero, f_k = k * df, and the
    first point stands for DC. Returns the time grid, which spans 1/df in steps
    of 1/(2 f_max), and the response to the unit pulse of trapezoid().
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 8:
        raise ValueError("frequency and response must be matching 1-d arrays of at least 8 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError("the transfer function holds nan or inf")

    # check the grid is uniform from DC
    step = (frequency[-1] - frequency[0]) / (frequency.size - 1)
    if step <= 0:
        raise ValueError("frequency does not increase")
    grid = np.arange(frequency.size) * step
    if frequency[0] > 1e-3 * step or np.max(np.abs(frequency - grid - frequency[0])) > 1e-6 * step:
        raise ValueError("the FFT needs a uniform frequency grid that starts at DC (f_k = k * df)")

    # multiply by the pulse spectrum and invert
    spectrum = response * trapezoid_spectrum(grid, width, edge, start)
    spectrum[0] = spectrum[0].real
    spectrum[-1] = spectrum[-1].real
    points = 2 * (frequency.size - 1)
    values = np.fft.irfft(spectrum * step * points, n=points)
    time = np.arange(points) / (points * step)
    return time, values


def pulse_difference(time, reference, other_time, other):
    """Worst difference of other from reference, as a share of the reference's peak.

    other is interpolated onto the reference's time points that lie inside its
    own record. Both records must overlap the reference's peak.
    """
    time = np.asarray(time, dtype=float)
    reference = np.asarray(reference, dtype=float)
    other_time = np.asarray(other_time, dtype=float)
    other = np.asarray(other, dtype=float)
    if time.shape != reference.shape or other_time.shape != other.shape or time.size < 2 or other.size < 2:
        raise ValueError("each pulse needs matching time and value arrays of at least two points")
    if not all(np.all(np.isfinite(array)) for array in (time, reference, other_time, other)):
        raise ValueError("a pulse holds nan or inf")
    if np.any(np.diff(other_time) <= 0):
        raise ValueError("the compared pulse's time does not increase")

    inside = (time >= other_time[0]) & (time <= other_time[-1])
    if inside.sum() < 2:
        raise ValueError("the two pulses do not overlap in time")
    peak_index = int(np.argmax(np.abs(reference)))
    if not inside[peak_index]:
        raise ValueError("the compared pulse does not cover the reference's peak")
    peak = abs(reference[peak_index])
    if peak == 0:
        raise ValueError("the reference pulse is zero")
    difference = np.abs(np.interp(time[inside], other_time, other) - reference[inside])
    return float(difference.max() / peak)
