"""Channel loss and pulse tests."""

import importlib.util
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from measure import channel

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

TAU = 100e-12
WIDTH = 500e-12
EDGE = 20e-12
START = 100e-12


def rc_grid():
    frequency = np.arange(4001) * 10e6
    return frequency, 1.0 / (1.0 + 2j * np.pi * frequency * TAU)


def rc_ramp(time, begin):
    elapsed = np.clip(time - begin, 0.0, None)
    return (elapsed - TAU * (1.0 - np.exp(-elapsed / TAU))) / EDGE


def rc_pulse(time):
    """Closed-form response of a single-pole RC to the trapezoid pulse."""
    fall = START + WIDTH
    return (rc_ramp(time, START) - rc_ramp(time, START + EDGE)
            - rc_ramp(time, fall) + rc_ramp(time, fall + EDGE))


# Sdd21 from node voltages

def test_sdd21_of_a_resistive_divider():
    # 60 ohm in series per side between 50 ohm source and load: Sdd21 = 100 / 160
    v_outp = np.array([0.5 * 50 / 160])
    v_outn = -v_outp
    response = channel.sdd21(v_outp, v_outn)
    assert response[0] == pytest.approx(0.625, rel=1e-9)
    assert channel.to_db(response)[0] == pytest.approx(-4.0824, abs=1e-3)


def test_sdd21_keeps_the_sign_of_swapped_outputs():
    v_outp = np.array([0.15 - 0.1j])
    response = channel.sdd21(-v_outp, v_outp)
    assert response[0] == pytest.approx(-2 * 0.3 + 2 * 0.2j)


def test_sdd21_scales_with_the_source():
    response = channel.sdd21(np.array([0.25]), np.array([-0.25]), source_diff=2.0)
    assert response[0] == pytest.approx(0.5)


def test_sdd21_rejects_bad_input():
    with pytest.raises(ValueError):
        channel.sdd21(np.array([0.1, 0.2]), np.array([0.1]))
    with pytest.raises(ValueError):
        channel.sdd21(np.array([0.1]), np.array([0.0]), source_diff=0.0)
    with pytest.raises(ValueError):
        channel.sdd21(np.array([np.nan]), np.array([0.0]))
    with pytest.raises(ValueError):
        channel.to_db(np.array([0.0]))


def test_db_at_interpolates_on_log_frequency():
    frequency = np.array([1e8, 1e9, 1e10])
    response = 10 ** (-np.array([1.0, 6.0, 11.0]) / 20)
    assert channel.db_at(frequency, response, 1e9) == pytest.approx(-6.0)
    assert channel.db_at(frequency, response, np.sqrt(1e8 * 1e9)) == pytest.approx(-3.5)
    with pytest.raises(ValueError):
        channel.db_at(frequency, response, 2e10)


# Distributed line

def test_line_sdd21_of_a_matched_lossless_line_is_its_delay():
    frequency = np.array([1e8, 1e9, 3e9])
    omega = 2 * np.pi * frequency
    delay = 84e-12
    response = channel.line_sdd21(1j * omega * 50.0 * delay, 1j * omega * delay / 50.0)
    assert np.abs(response) == pytest.approx(np.ones(3), abs=1e-9)
    assert np.angle(response) == pytest.approx(np.angle(np.exp(-1j * omega * delay)), abs=1e-9)


def test_line_sdd21_of_a_quarter_wave_mismatched_line():
    # 100 ohm quarter wave between 50 ohm ports: Sdd21 = 2 / (j (100/50 + 50/100)) = -0.8j
    omega = 2 * np.pi * 1e9
    delay = 0.25e-9
    response = channel.line_sdd21(1j * omega * 100.0 * delay, 1j * omega * delay / 100.0)
    assert response == pytest.approx(-0.8j, abs=1e-9)


def test_line_sdd21_of_a_series_resistance_and_of_nothing():
    assert channel.line_sdd21(60.0, 0.0)[()] == pytest.approx(0.625)
    assert channel.line_sdd21(0.0, 0.0)[()] == pytest.approx(1.0)
    assert channel.line_sdd21(0.0, 1.0 / 50.0)[()] == pytest.approx(2.0 / 3.0)


def test_line_sdd21_approaches_a_fine_ladder():
    frequency = np.array([1e8, 1e9, 2e9])
    omega = 2 * np.pi * frequency
    series = 60.0 + 1j * omega * 4.2e-9
    shunt = 1e-4 + 1j * omega * 1.68e-12
    sections = 400
    a, b, c, d = (np.ones(3, dtype=complex), np.zeros(3, dtype=complex),
                  np.zeros(3, dtype=complex), np.ones(3, dtype=complex))
    for _ in range(sections):
        b = a * series / sections + b
        d = c * series / sections + d
        a = a + b * shunt / sections
        c = c + d * shunt / sections
    ladder = 2.0 / (a + b / 50.0 + c * 50.0 + d)
    response = channel.line_sdd21(series, shunt)
    assert np.max(np.abs(channel.to_db(response) - channel.to_db(ladder))) < 0.01


def test_line_sdd21_rejects_bad_input():
    with pytest.raises(ValueError):
        channel.line_sdd21(np.array([1.0, 2.0]), np.array([1.0]))
    with pytest.raises(ValueError):
        channel.line_sdd21(np.array([np.nan]), np.array([0.0]))
    with pytest.raises(ValueError):
        channel.line_sdd21(np.array([1.0]), np.array([0.0]), reference=0.0)


# AC tables

def test_read_ac_table():
    table = channel.read_ac_table(CASES / "channel_ac.dat")
    assert np.allclose(table["frequency"], [1e3, 1e9])
    assert np.allclose(table["v(outp)"], [0.15625, 0.15 - 0.1j])
    response = channel.sdd21(table["v(outp)"], table["v(outn)"])
    assert response[0] == pytest.approx(0.625)
    assert response[1] == pytest.approx(0.6 - 0.4j)


@pytest.mark.parametrize("name, error", [
    ("channel_ac_missing.dat", FileNotFoundError),
    ("channel_ac_garbled.dat", ValueError),
    ("channel_ac_unpaired.dat", ValueError),
    ("channel_ac_short_row.dat", ValueError),
])
def test_read_ac_table_rejects(name, error):
    with pytest.raises(error):
        channel.read_ac_table(CASES / name)


# Pulse from the FFT

def test_pulse_of_an_rc_matches_the_closed_form():
    frequency, response = rc_grid()
    time, pulse = channel.pulse_response(frequency, response, width=WIDTH, edge=EDGE, start=START)
    assert time[1] - time[0] == pytest.approx(12.5e-12)
    expected = rc_pulse(time)
    assert np.max(np.abs(pulse - expected)) < 0.005 * expected.max()

    # the output peaks where the input starts to fall
    assert time[np.argmax(pulse)] == pytest.approx(START + WIDTH, abs=15e-12)


def test_pulse_catches_gain_sign_and_shift():
    frequency, response = rc_grid()
    fine = np.arange(0, 3e-9, 1e-12)
    expected = rc_pulse(fine)
    variants = {
        "double": 2 * response,
        "inverted": -response,
        "late by 50 ps": response * np.exp(-2j * np.pi * frequency * 50e-12),
    }
    for label, variant in variants.items():
        time, pulse = channel.pulse_response(frequency, variant, width=WIDTH, edge=EDGE, start=START)
        error = channel.pulse_difference(fine, expected, time, pulse)
        assert error > 0.2, label


def test_pulse_rejects_bad_grids():
    frequency, response = rc_grid()
    with pytest.raises(ValueError):
        channel.pulse_response(frequency + 5e6, response)
    uneven = frequency.copy()
    uneven[100] += 1e6
    with pytest.raises(ValueError):
        channel.pulse_response(uneven, response)
    broken = response.copy()
    broken[3] = np.nan
    with pytest.raises(ValueError):
        channel.pulse_response(frequency, broken)
    with pytest.raises(ValueError):
        channel.pulse_response(frequency[:5], response[:5])


# Worst difference

def test_pulse_difference_takes_the_worst_in_either_order():
    time = np.linspace(0, 1e-9, 101)
    reference = np.sin(np.pi * time / 1e-9)
    for first, second in ((0.1, 0.3), (0.3, 0.1)):
        other = reference.copy()
        other[20] += first
        other[80] -= second
        assert channel.pulse_difference(time, reference, time, other) == pytest.approx(0.3)


def test_pulse_difference_rejects_bad_input():
    time = np.linspace(0, 1e-9, 101)
    reference = np.sin(np.pi * time / 1e-9)
    with pytest.raises(ValueError):
        channel.pulse_difference(time, reference, time + 2e-9, reference)
    with pytest.raises(ValueError):
        channel.pulse_difference(time, reference, time[:50], reference[:50] * 0 + 1)
    with pytest.raises(ValueError):
        channel.pulse_difference(time, np.zeros_like(time), time, reference)
    with pytest.raises(ValueError):
        channel.pulse_difference(time, reference, time[::-1], reference)


# Transistor-free RC in ngspice

def test_ngspice_rc_pulse_matches_the_fft(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(f"""* rc pulse
vs s 0 dc 0 ac 1 pulse(0 1 {START} {EDGE} {EDGE} {WIDTH - EDGE} 1)
r1 s o 1k
c1 o 0 {TAU / 1e3}
.control
set wr_singlescale
set wr_vecnames
ac lin 4001 1 {1 + 4000 * 10e6:.12g}
wrdata ac.dat v(o)
tran 1p 3n 0 1p
wrdata tran.dat v(o)
.endc
.end
""")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    table = channel.read_ac_table(tmp_path / "ac.dat")
    time, pulse = channel.pulse_response(table["frequency"], table["v(o)"], width=WIDTH, edge=EDGE, start=START)
    transient = np.loadtxt(tmp_path / "tran.dat", skiprows=1)
    assert channel.pulse_difference(time, pulse, transient[:, 0], transient[:, 1]) < 0.01


# Generated netlist

def test_trace_netlist_is_current():
    spec = importlib.util.spec_from_file_location("channel_fit", ROOT / "channel" / "fit.py")
    fit = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(fit)
    base_c, branch_c = fit.fit_dielectric()
    skin_r = fit.fit_skin(base_c, branch_c)
    assert fit.netlist(skin_r, base_c, branch_c) == (ROOT / "channel" / "trace12mm.sp").read_text()


def load_fit():
    spec = importlib.util.spec_from_file_location("channel_fit", ROOT / "channel" / "fit.py")
    fit = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(fit)
    return fit


def test_sweep_variant_netlists_are_current():
    fit = load_fit()
    for name, trace in fit.variants().items():
        print(f"refitting {name}", flush=True)
        assert fit.netlist(*fit.fit_trace(trace), trace) == trace.netlist_path.read_text(), name


def test_length_variants_keep_the_line_per_mm():
    fit = load_fit()
    frequency = np.array([1e3, 1e9])
    normal = fit.section_impedance(frequency, fit.fit_trace()[0])
    for length in (8, 16):
        trace = fit.variants()[f"trace{length}mm"]
        assert trace.sections == 2 * length
        skin_r, base_c, branch_c = fit.fit_trace(trace)
        assert fit.section_impedance(frequency, skin_r, trace) == pytest.approx(normal, rel=1e-9)
        assert (fit.section_impedance(frequency[:1], skin_r, trace).real * trace.sections)[0] == pytest.approx(5.0 * length)
    short = fit.ladder_sdd21([1e9], *fit.fit_trace(fit.variants()["trace8mm"]), fit.variants()["trace8mm"])
    long = fit.ladder_sdd21([1e9], *fit.fit_trace(fit.variants()["trace16mm"]), fit.variants()["trace16mm"])
    assert abs(long[0]) < abs(short[0])


def test_skin_variant_known_answer():
    fit = load_fit()
    trace = fit.variants()["trace12mm_skin"]
    skin_r, base_c, branch_c = fit.fit_trace(trace)
    assert np.all(skin_r > 0)

    # 1 ohm a conductor at DC, and series resistance that doubles from 250 MHz to 1 GHz
    series = fit.section_impedance(np.array([1e3, 250e6, 1e9]), skin_r, trace).real * trace.sections
    assert series[0] == pytest.approx(1.0, rel=1e-3)
    assert (series[2] - 1.0) / (series[1] - 1.0) == pytest.approx(2.0, rel=0.05)
    loss = 20 * np.log10(np.abs(fit.ladder_sdd21([1e3, 1e9], skin_r, base_c, branch_c, trace)))
    assert loss[0] > -0.2
    assert loss[1] == pytest.approx(-6.0, abs=0.05)


# Ladder netlist against the distributed line, in ngspice

def test_ladder_follows_the_distributed_line(tmp_path):
    print("running benches/channel_check.py on channel/trace12mm.sp", flush=True)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "channel_check.py"), "--dir", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, re.MULTILINE)}
    assert figures["line_error_db"] <= 0.2
    assert figures["pulse_error_pct"] <= 5.0
    assert figures["ladder_pulse_error_pct"] <= 5.0
    assert figures["sdd21_1g_db"] == pytest.approx(-6.0, abs=0.2)
    assert figures["line_sdd21_1g_db"] == pytest.approx(figures["sdd21_1g_db"], abs=0.2)


def test_ladder_with_a_wrong_inductance_fails_the_line_check(tmp_path):
    text = (ROOT / "channel" / "trace12mm.sp").read_text()
    assert "l1 s0 s1 1.75e-10" in text
    broken = tmp_path / "trace12mm.sp"
    broken.write_text("* deliberate test bug: each section's inductance is doubled, so the ladder no longer follows the line\n"
                      + text.replace("l1 s0 s1 1.75e-10", "l1 s0 s1 3.5e-10"))
    print("running benches/channel_check.py on a ladder with doubled inductance", flush=True)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "channel_check.py"), "--dir", str(tmp_path / "run"),
                             "--trace", str(broken)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "differs from the distributed line" in result.stdout
    assert "differs from the FFT of the line" in result.stdout
