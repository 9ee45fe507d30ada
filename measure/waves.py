"""Waveform tables and crossings."""

from pathlib import Path

import numpy as np


class Table(dict):
    """Columns of a wrdata table by name, with a case-insensitive fallback."""

    def __missing__(self, name):
        folded = {key.lower(): key for key in self.keys()}
        key = folded.get(str(name).lower())
        if key is None:
            known = ", ".join(self.keys())
            raise KeyError(f"no column {name!r} in the table (columns: {known})")
        return dict.__getitem__(self, key)

    def __contains__(self, name):
        if dict.__contains__(self, name):
            return True
        return str(name).lower() in (key.lower() for key in self.keys())

    def get(self, name, default=None):
        try:
            return self[name]
        except KeyError:
            return default


def _find_bad_row(path, text, header_line, width):
    for number, line in enumerate(text[header_line:], header_line + 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} values for {width} columns")
        try:
            [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None


def read_table(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform table at {path}")

    text = path.read_text().splitlines()
    header = next(((number, line.split()) for number, line in enumerate(text, 1) if line.split()), None)
    if header is None:
        raise ValueError(f"{path} is empty")

    # check the header
    header_line, names = header
    if names[0].lower() != "time":
        raise ValueError(
            f"{path}:{header_line}: the header must start with 'time' "
            f"(write it with 'set wr_vecnames' and 'set wr_singlescale'), got {names[0]!r}"
        )
    if any(name.lower() == "time" for name in names[1:]):
        raise ValueError(f"{path}:{header_line}: more than one time column (write it with 'set wr_singlescale')")
    if len(set(name.lower() for name in names)) != len(names):
        raise ValueError(f"{path}:{header_line}: repeated column names {names}")

    # parse the rows
    if sum(1 for line in text[header_line:] if line.strip()) < 2:
        raise ValueError(f"{path} holds fewer than two rows of data")
    try:
        rows = np.loadtxt(text[header_line:], ndmin=2)
    except ValueError:
        rows = None
    if rows is None or rows.shape[1] != len(names):
        _find_bad_row(path, text, header_line, len(names))
        raise ValueError(f"{path}: the rows do not match the {len(names)} columns")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: the table holds nan or inf")

    # check the time column
    steps = np.diff(rows[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise ValueError(f"{path}: time does not increase at data row {bad + 1}")

    return Table((name, rows[:, column].copy()) for column, name in enumerate(names))


def check_record(t, v):
    """Return t and v as float arrays, checked for shape, finite values and rising time."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError(f"time and value arrays differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("the waveform holds nan or inf")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, v


def crossings(t, v, level, direction="both"):
    """Times at which v crosses level, linearly interpolated.

    direction is 'rise', 'fall' or 'both'. A sample that lies exactly on the
    level counts as the crossing of the segment that reaches it.
    """
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"direction must be 'rise', 'fall' or 'both', got {direction!r}")
    t, v = check_record(t, v)
    level = float(level)
    if not np.isfinite(level):
        raise ValueError("the crossing level must be finite")

    above = v - level
    before = above[:-1]
    after = above[1:]
    rising = (before < 0) & (after >= 0)
    falling = (before >= 0) & (after < 0)
    if direction == "rise":
        chosen = rising
    elif direction == "fall":
        chosen = falling
    else:
        chosen = rising | falling

    index = np.flatnonzero(chosen)
    fraction = before[index] / (before[index] - after[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample(t, v, times):
    """Linear interpolation of v at times, which must lie inside the record."""
    t, v = check_record(t, v)
    times = np.asarray(times, dtype=float)
    if not np.all(np.isfinite(times)):
        raise ValueError("sample times must be finite")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError(
            f"sample times {times.min():.4g} to {times.max():.4g} s leave the "
            f"record {t[0]:.4g} to {t[-1]:.4g} s"
        )
    values = np.interp(times, t, v)
    return values if values.ndim else float(values)
