"""Bisection of the DLL's lock point and the logs it reads."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dll_preset  # noqa: E402

LINE_LOG = """vctl_forced_v       =  1.009300e+00 from=  1.000000e-09 to=  5.000000e-09
vctl_forced_v = 1.009300e+00
line_switched = 1
line_error_ps = -2.00000e-01
"""

SLOW_LOG = """Error: measure  trep  when(WHEN) : out of interval
vctl_forced_v = 5.400000e-01
line_switched = 0
"""

LOCK_LOG = """locked = 1.000000e+00
lock_ns = 1.335018e+01
vctl_final_v = 1.009205e+00
vctl_drift_mv = 3.300000e-02
vctl_ripple_mv = 4.328000e+00
rep_error_ps = -2.38500e+01
"""


def line(lock_v, slope_ps_per_v, switches_above=None):
    """Replica error of an ideal line against the loop voltage, +inf where it does not switch."""
    calls = []

    def error_at(voltage):
        calls.append(voltage)
        if switches_above is not None and voltage < switches_above:
            return math.inf
        return slope_ps_per_v * (voltage - lock_v)
    return error_at, calls


def test_known_answer_within_a_count_of_steps():
    error_at, calls = line(1.0093, -2000.0)
    found = dll_preset.bisect(error_at, 0.54, 1.62, 10)
    assert found == pytest.approx(1.0093, abs=1e-6)
    assert len(calls) == 12


def test_monotonic_in_both_directions():
    for slope in (-2000.0, 350.0):
        error_at, _ = line(0.87, slope)
        assert dll_preset.bisect(error_at, 0.5, 1.7, 10) == pytest.approx(0.87, abs=1e-6)


def test_a_line_that_does_not_switch_reads_as_late():
    error_at, _ = line(1.12, -2000.0, switches_above=0.95)
    assert dll_preset.bisect(error_at, 0.51, 1.54, 11) == pytest.approx(1.12, abs=1e-6)


def test_a_crossing_never_found_fails():
    for lock_v in (0.3, 1.8):
        error_at, _ = line(lock_v, -2000.0)
        with pytest.raises(ValueError, match="no lock point"):
            dll_preset.bisect(error_at, 0.54, 1.62, 10)
    error_at, _ = line(0.9, -2000.0, switches_above=2.0)
    with pytest.raises(ValueError, match="no lock point"):
        dll_preset.bisect(error_at, 0.54, 1.62, 10)
    with pytest.raises(ValueError):
        dll_preset.bisect(lambda voltage: math.nan, 0.54, 1.62, 10)
    with pytest.raises(ValueError):
        dll_preset.bisect(lambda voltage: voltage - 1.0, 1.62, 0.54, 10)


def test_line_log_known_answers():
    assert dll_preset.line_error(LINE_LOG, 1.0093) == pytest.approx(-0.2)
    assert dll_preset.line_error(SLOW_LOG, 0.54) == math.inf


def test_a_garbled_line_log_fails():
    garbled = [
        "",
        LINE_LOG.replace("line_error_ps = -2.00000e-01\n", ""),
        LINE_LOG.replace("-2.00000e-01", "nan"),
        LINE_LOG.replace("-2.00000e-01", "-2.0e-01x"),
        LINE_LOG.replace("line_switched = 1", "line_switched = 0.5"),
        LINE_LOG + "line_error_ps = 3.1\n",
        LINE_LOG + "Error: measure  tref  when(WHEN) : out of interval\n",
        SLOW_LOG.replace("Error: measure  trep", "Error: measure  tref"),
    ]
    for text in garbled:
        with pytest.raises(ValueError):
            dll_preset.line_error(text, 1.0093)

    # the deck must have run at the voltage asked for
    with pytest.raises(ValueError, match="not at"):
        dll_preset.line_error(LINE_LOG, 1.0)


def test_closed_loop_check():
    values = dll_preset.settled(LOCK_LOG)
    assert values["vctl_final_v"] == pytest.approx(1.009205)
    for text in (LOCK_LOG.replace("locked = 1.000000e+00", "locked = 0"),
                 LOCK_LOG.replace("vctl_drift_mv = 3.300000e-02", "vctl_drift_mv = -1.5"),
                 LOCK_LOG + "Error: measure  lock_at  when(WHEN) : out of interval\n"):
        with pytest.raises(RuntimeError):
            dll_preset.settled(text)
    with pytest.raises(ValueError):
        dll_preset.settled(LOCK_LOG.replace("vctl_final_v = 1.009205e+00\n", ""))
