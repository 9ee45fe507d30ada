"""Model case file and block figure tests."""

from pathlib import Path

import numpy as np
import pytest

from model.blocks import (ROOT, bench_deck, compression_of, figures, log_errors, one_ui_pulse, pulse_at_code,
                          ramp_threshold, read_transfer, read_wave, rebuilt_step, width_error_ps)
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


def launch_wave():
    """A 400 mV one-UI pulse with 50 ps edges reaching the output 0.3 ns after its launch at 1 ns, on -200 mV."""
    t = np.arange(0, 8.0001, 0.005)
    rise = np.clip((t - 1.275) / 0.05, 0, 1)
    fall = np.clip((t - 1.775) / 0.05, 0, 1)
    return t, -200.0 + 400.0 * (rise - fall)


def flat_transfers(gain, delay_ps=0.0):
    f = np.logspace(7, 10.6, 60)
    reference = np.ones_like(f) + 0j
    other = gain * np.exp(-2j * np.pi * f * delay_ps * 1e-12)
    return {4: (f, reference), 0: (f, other)}


def test_pulse_at_reference_code_starts_at_launch():
    t, v = launch_wave()
    pulse = pulse_at_code(t, v, flat_transfers(1.0), 4)
    assert pulse.size == 700
    assert pulse.max() == pytest.approx(400.0)
    assert np.flatnonzero(pulse > 200)[0] * 10.0 == pytest.approx(310.0, abs=10.0)


def test_pulse_at_other_code_follows_the_transfer_ratio():
    t, v = launch_wave()
    doubled = pulse_at_code(t, v, flat_transfers(2.0), 0)
    assert doubled.max() == pytest.approx(800.0, rel=0.01)

    # a ratio of exp(-j w 100 ps) delays the pulse by 100 ps
    delayed = pulse_at_code(t, v, flat_transfers(1.0, delay_ps=100.0), 0)
    assert np.flatnonzero(delayed > 200)[0] * 10.0 == pytest.approx(410.0, abs=10.0)


def test_garbled_waves_fail(tmp_path):
    (tmp_path / "wave.dat").write_text("time vout\n0 1\n1e-9 x\n")
    with pytest.raises(ValueError):
        read_wave(tmp_path / "wave.dat")
    (tmp_path / "ac.dat").write_text("frequency hre him\n" + "1e7 1 0\n" * 30)
    with pytest.raises(ValueError):
        read_transfer(tmp_path / "ac.dat")
    with pytest.raises(FileNotFoundError):
        read_wave(tmp_path / "nowave.dat")


def test_symbol_width_error_is_found_and_removed():
    # a symbol 20 ps wider than a UI, with 50 ps edges and a 1.5 UI tail
    t = np.arange(0, 7000.0, 5.0)
    for extra in (20.0, -15.0):
        rise = np.clip((t - 300.0) / 50.0, 0, 1)
        fall = np.clip((t - 800.0 - extra) / 50.0, 0, 1)
        tail = 30.0 * np.exp(-np.clip(t - 850.0, 0, None) / 300.0) * (t > 850.0)
        pulse = 400.0 * (rise - fall) + tail - np.interp(t - 500.0 - extra, t, tail, left=0.0)
        assert width_error_ps(pulse, 5.0) == pytest.approx(extra, abs=1.0)
        fixed, found = one_ui_pulse(pulse, 5.0)
        flat = rebuilt_step(fixed, 5.0, 500.0)[-600:]
        assert np.ptp(flat) < 2.0
        assert flat.mean() == pytest.approx(400.0, rel=0.01)


def test_log_errors_pass_failed_measures_only():
    assert log_errors("Error: measure  tq0  when(WHEN) : out of interval\nphase_code0_ui = 0.1\n") == []
    assert log_errors('Error: RHS "a - b" invalid\n') == ['Error: RHS "a - b" invalid']
    assert log_errors("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n") != []
    assert log_errors("Error: Could not find include file x.spice\n") != []
    assert log_errors("dc_gain = 0.9\n") == []


def test_bench_deck_includes(tmp_path):
    channel = str(ROOT / "channel" / "trace12mm.sp")
    deck = bench_deck(ROOT / "benches" / "pulse.sp", tmp_path, tmp_path / "h.spice", tmp_path / "cells.spice",
                      [channel])
    includes = [line.split()[1] for line in deck.read_text().splitlines() if line.startswith(".include")]
    assert includes == [str(tmp_path / "h.spice"), str(tmp_path / "cells.spice"), channel]

    # without a netlist every cell comes from the project, with whole paths
    deck = bench_deck(ROOT / "benches" / "pulse.sp", tmp_path, tmp_path / "h.spice", None)
    includes = [line.split()[1] for line in deck.read_text().splitlines() if line.startswith(".include")]
    assert str(ROOT / "circuits" / "rx" / "ctle.sp") in includes and channel in includes
    assert all(Path(path).is_absolute() for path in includes)


def test_bench_deck_takes_a_channel_variant_from_the_cells(tmp_path):
    variant = str(ROOT / "channel" / "trace16mm.sp")
    for bench in ("pulse.sp", "clock.sp"):
        deck = bench_deck(ROOT / "benches" / bench, tmp_path, tmp_path / "h.spice", tmp_path / "cells.spice",
                          [variant])
        includes = [line.split()[1] for line in deck.read_text().splitlines() if line.startswith(".include")]
        assert includes == [str(tmp_path / "h.spice"), str(tmp_path / "cells.spice"), variant]


def ramp_decisions(threshold_mv, flicker_at=None):
    """q of a slicer on the offset ramp: high from the first decision whose input exceeds the threshold."""
    from model.blocks import RAMP_CYCLES, RAMP_MV

    slope = (RAMP_MV[1] - RAMP_MV[0]) / RAMP_CYCLES
    t = np.arange(0, RAMP_CYCLES + 2.0, 0.01)
    q = np.zeros_like(t)
    for k in range(1, RAMP_CYCLES + 1):
        edge = 0.5 + k
        vin = RAMP_MV[0] + slope * (edge - 1.0)
        if vin > threshold_mv or k == flicker_at:
            q[(t >= edge + 0.2) & (t < edge + 1.0)] = 1.8
    return t, q


def test_ramp_threshold_known_answers():
    for threshold in (7.2, -23.0, -85.4):
        t, q = ramp_decisions(threshold)
        assert ramp_threshold(t, q, 1.8) == pytest.approx(threshold, abs=1.0)
    t, q = ramp_decisions(7.2, flicker_at=20)
    with pytest.raises(ValueError):
        ramp_threshold(t, q, 1.8)
    t, q = ramp_decisions(-130.0)
    with pytest.raises(ValueError):
        ramp_threshold(t, q, 1.8)


def test_measure_maps_each_bench_figure(tmp_path, monkeypatch):
    import model.blocks as blocks

    pulse = list(map(float, make_params().pulse_mv[0]))
    clock = {"phase_code0_ui": -0.31, "phase_code4_ui": -0.12, "phase_code8_ui": 0.03, "phase_code12_ui": 0.19,
             "phase_code15_ui": 0.33, "phase_b_code8_ui": 0.05, "duty_clk_pct": 49.0, "duty_clkb_pct": 51.0}
    slicer = {"offset_untrimmed_mv": 1.5, "trim_step_mv": 2.7, "clk_to_q_ps": 210.0}
    dac = {"full_scale_mv": 430.0, "step_mv": 6.8}
    printed = {"clock": clock, "slicer": slicer, "dac": dac}
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    monkeypatch.setattr(blocks, "run_pulse", lambda *args: ([pulse] * 8, [0.01] * 8, 0.8, 1.35))
    started = {}

    def run_block(name, deck, names, *args):
        started[name] = args[-1]
        return {n: printed[name][n] for n in names}
    monkeypatch.setattr(blocks, "run_block", run_block)
    monkeypatch.setattr(blocks, "offset_sigma", lambda *args: 9.5)
    monkeypatch.setattr(blocks, "slicer_aperture", lambda *args: 48.4)
    with pytest.raises(ValueError, match="loop voltage"):
        blocks.measure(tmp_path, header, None, "tt")
    params = blocks.measure(tmp_path, header, None, "tt", loop_voltage=1.0093)
    assert started["clock"] == 1.0093
    assert params.phase_code_ui == {0: -0.31, 4: -0.12, 8: 0.03, 12: 0.19, 15: 0.33}
    assert params.phase_b_code8_ui == 0.05
    assert (params.duty_clk_pct, params.duty_clkb_pct) == (49.0, 51.0)
    assert (params.offset_mv, params.trim_step_mv, params.clk_to_q_ps) == (1.5, 2.7, 210.0)
    assert (params.vt_full_scale_mv, params.vt_step_mv) == (430.0, 6.8)
    assert params.offset_sigma_mv == 9.5
    assert params.aperture_ps == 48.4
    assert params.noise_mv_rms == pytest.approx(np.hypot(0.8, 1.0), abs=1e-3)
    assert params.compression == [0.01] * 8



def test_block_bench_without_a_figure_fails(tmp_path, monkeypatch):
    import model.blocks as blocks

    text = "".join(f"{name} = 0.1\n" for name in blocks.CLOCK_FIGURES if name != "phase_code12_ui")
    monkeypatch.setattr(blocks, "run_ngspice", lambda deck, folder: text)
    with pytest.raises(ValueError, match="phase_code12_ui"):
        blocks.run_block("clock", "clock.sp", blocks.CLOCK_FIGURES, tmp_path, None, None, [])


def aperture_steps(instant_ps, vdd=1.8, step_ps=1.0):
    """Aperture bench waves of an ideal slicer that samples instant_ps after its clock edge."""
    import model.blocks as blocks

    t = np.arange(0.0, (blocks.APERTURE_FIRST_NS + blocks.APERTURE_CYCLES) * 1e3, step_ps) / 1e3
    vclk = np.zeros_like(t)
    vin = np.full_like(t, -0.05)
    q = np.zeros_like(t)
    for k in range(blocks.APERTURE_CYCLES):
        source = blocks.APERTURE_FIRST_NS + k
        edge = source + 0.1  # clock buffer delay
        vclk[(t >= edge) & (t < source + 0.55)] = vdd
        step = edge - 0.1 + (-60 + 4 * k) / 1e3
        vin[(t >= step) & (t < source + 0.5)] = 0.05
        decided = step < edge + instant_ps / 1e3
        q[(t >= edge + 0.2) & (t < source + 0.9)] = vdd if decided else 0.0
    return t, q, vin, vclk


@pytest.mark.parametrize("instant_ps", [-18.0, 51.0, 70.0])
def test_aperture_of_an_ideal_slicer(instant_ps):
    import model.blocks as blocks

    t, q, vin, vclk = aperture_steps(instant_ps)
    assert blocks.aperture_from_steps(t, q, vin, vclk, 1.8) == pytest.approx(instant_ps, abs=2.5)


def test_aperture_about_a_threshold_off_zero():
    import model.blocks as blocks

    t, q, vin, vclk = aperture_steps(33.0)
    shifted = vin - 0.06
    assert blocks.aperture_from_steps(t, q, shifted, vclk, 1.8, threshold_mv=-60.0) == pytest.approx(33.0, abs=2.5)
    with pytest.raises(ValueError):
        blocks.aperture_from_steps(t, q, shifted, vclk, 1.8)


def test_aperture_beyond_the_steps_fails():
    import model.blocks as blocks

    t, q, vin, vclk = aperture_steps(300.0)
    with pytest.raises(ValueError):
        blocks.aperture_from_steps(t, q, vin, vclk, 1.8)


def test_sampling_instant_moves_with_the_aperture():
    from model.pulse import sample_time_ps

    early = make_params(aperture_ps=0.0)
    late = make_params(aperture_ps=37.0)
    assert sample_time_ps(late, 0, 8) - sample_time_ps(early, 0, 8) == pytest.approx(37.0)


def test_set_params_replaces_each_named_line_once(tmp_path):
    from model.blocks import set_params

    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.param cm = 1.35\n.param release_ns = {reset_ns + 0.05}\n.param reset_ns = 160\n")
    set_params(deck, {"cm": "1.2800", "reset_ns": 80})
    assert deck.read_text().splitlines()[1:] == [".param cm = 1.2800", ".param release_ns = {reset_ns + 0.05}",
                                                  ".param reset_ns = 80"]
    with pytest.raises(ValueError):
        set_params(deck, {"threshold_mv": 0})


def test_clock_rows_from_the_phases():
    params = make_params(phase_code_ui={0: -0.31, 4: -0.12, 8: 0.03, 12: 0.19, 15: 0.33}, phase_b_code8_ui=-0.07)
    assert params.mid_phase_error_ui() == pytest.approx(0.07)
    assert params.trim_span_ps() == pytest.approx(0.64 * 500)


def test_mid_phase_takes_the_worse_phase_in_either_order():
    early_b = make_params(phase_code_ui={0: -0.3, 4: -0.1, 8: 0.02, 12: 0.2, 15: 0.3}, phase_b_code8_ui=-0.09)
    early_a = make_params(phase_code_ui={0: -0.3, 4: -0.1, 8: -0.09, 12: 0.2, 15: 0.3}, phase_b_code8_ui=0.02)
    assert early_b.mid_phase_error_ui() == pytest.approx(0.09)
    assert early_a.mid_phase_error_ui() == pytest.approx(0.09)
