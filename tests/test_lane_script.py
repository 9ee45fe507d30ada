"""Lane script parsing, assembly and sampling."""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402


# Channel

@pytest.mark.parametrize("environment, name", [
    ({}, "trace12mm.sp"),
    ({"SIGNOFF_CHANNEL_MM": "16.0"}, "trace16mm.sp"),
    ({"SIGNOFF_CHANNEL_MM": "8"}, "trace8mm.sp"),
    ({"SIGNOFF_CHANNEL_SKIN": "1.0"}, "trace12mm_skin.sp"),
    ({"SIGNOFF_CHANNEL_MM": "12", "SIGNOFF_CHANNEL_SKIN": "0"}, "trace12mm.sp"),
])
def test_channel_netlist_known_answer(environment, name):
    assert lane.channel_netlist(environment) == ROOT / "channel" / name


@pytest.mark.parametrize("environment", [
    {"SIGNOFF_CHANNEL_MM": "twelve"},
    {"SIGNOFF_CHANNEL_MM": "12.5"},
    {"SIGNOFF_CHANNEL_MM": "9"},
    {"SIGNOFF_CHANNEL_SKIN": "2"},
    {"SIGNOFF_CHANNEL_MM": "16", "SIGNOFF_CHANNEL_SKIN": "1"},
])
def test_channel_netlist_rejects_garbled_or_missing_choices(environment):
    with pytest.raises(ValueError):
        lane.channel_netlist(environment)


# Codes

def test_codes_known_answer():
    codes = lane.load_codes(CASES / "lane_codes.toml", "tt")
    assert codes["boost"] == 5 and codes["vt"] == 26 and codes["delay"] == 8
    assert codes["trims"] == {"ap": 16, "az": 17, "an": 15, "bp": 0, "bz": 31, "bn": 16}

    levels = lane.code_levels(codes)
    assert [levels[f"bst{bit}"] for bit in (2, 1, 0)] == [1, 0, 1]
    assert [levels[f"vt{bit}"] for bit in (5, 4, 3, 2, 1, 0)] == [0, 1, 1, 0, 1, 0]
    assert [levels[f"delay{bit}"] for bit in (3, 2, 1, 0)] == [1, 0, 0, 0]
    assert [levels[f"trim_az{bit}"] for bit in (4, 3, 2, 1, 0)] == [1, 0, 0, 0, 1]
    assert [levels[f"trim_bz{bit}"] for bit in (4, 3, 2, 1, 0)] == [1, 1, 1, 1, 1]
    assert levels["cal"] == 0 and levels["sel"] == 0


def test_codes_out_of_range_fail():
    with pytest.raises(ValueError, match="vt"):
        lane.load_codes(CASES / "lane_codes_garbled.toml", "tt")


def test_codes_broken_file_fails():
    with pytest.raises(ValueError):
        lane.load_codes(CASES / "lane_codes_broken.toml", "tt")


def test_codes_missing_corner_fails():
    with pytest.raises(ValueError, match="nokit"):
        lane.load_codes(CASES / "lane_codes.toml", "nokit")


def test_project_codes_cover_every_corner():
    for corner in ("behavioural", "tt", "ss_hot", "ss_cold", "ff_cold"):
        lane.load_codes(ROOT / "benches" / "lane_codes.toml", corner)


# Transmit words

def test_word_bits_known_answer():
    stream = [0, 1, 2, 3, 3, 2, 1, 0, 1, 1, 1, 1, 2, 2, 2, 2]
    bits = lane.word_bits(stream)
    assert list(bits["msb_even0"]) == [0, 0]
    assert list(bits["lsb_even0"]) == [0, 1]
    assert list(bits["msb_odd0"]) == [0, 0]
    assert list(bits["lsb_odd0"]) == [1, 1]
    assert list(bits["msb_even1"]) == [1, 0]
    assert list(bits["lsb_odd1"]) == [1, 1]
    assert list(bits["msb_even3"]) == [0, 1]
    assert list(bits["lsb_odd3"]) == [0, 0]


def test_word_bits_rebuild_the_stream():
    rng = np.random.default_rng(7)
    stream = rng.integers(0, 4, 64)
    bits = lane.word_bits(stream)
    rebuilt = np.empty_like(stream)
    for i in range(4):
        rebuilt[2 * i::8] = 2 * bits[f"msb_even{i}"] + bits[f"lsb_even{i}"]
        rebuilt[2 * i + 1::8] = 2 * bits[f"msb_odd{i}"] + bits[f"lsb_odd{i}"]
    assert np.array_equal(rebuilt, stream)


def test_word_bits_reject_a_partial_word():
    with pytest.raises(ValueError):
        lane.word_bits([0, 1, 2])
    with pytest.raises(ValueError):
        lane.word_bits([0, 1, 2, 3, 4, 0, 1, 2])


def test_data_pwl_changes_two_ns_after_the_loading_edge():
    text = lane.data_pwl([0, 1, 1, 0], "{vdd}")
    assert text == "pwl(0 0 6475.0p 0 6525.0p {vdd} 14475.0p {vdd} 14525.0p 0)"


def test_symbol_stream_holds_the_prbs_window():
    stream, window = lane.symbol_stream()
    assert window[1] - window[0] == 127
    assert stream.size % 8 == 0
    assert list(stream[:window[0]]) == lane.PREAMBLE


# Receive words

def _received_bits(stream, order):
    words = np.asarray(stream).reshape(-1, 8)
    first, second = order
    picked = {first: words[:, 0::2], second: words[:, 1::2]}
    bits = {}
    for phase in ("a", "b"):
        for i in range(4):
            bits[f"rx_{phase}_msb{i}"] = picked[phase][:, i] >> 1
            bits[f"rx_{phase}_lsb{i}"] = picked[phase][:, i] & 1
    return bits


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_received_symbols_known_answer(order):
    stream = np.array([0, 1, 2, 3, 3, 2, 1, 0, 2, 0, 3, 1, 1, 3, 0, 2])
    bits = _received_bits(stream, order)
    assert np.array_equal(lane.received_symbols(bits, order), stream)
    other = "ba" if order == "ab" else "ab"
    assert not np.array_equal(lane.received_symbols(bits, other), stream)


def test_received_symbols_mark_unknown_bits():
    stream = np.array([0, 1, 2, 3, 3, 2, 1, 0])
    bits = _received_bits(stream, "ab")
    bits["rx_b_lsb2"] = np.array([-1])
    received = lane.received_symbols(bits, "ab")
    assert received[5] == -1
    assert np.array_equal(np.delete(received, 5), np.delete(stream, 5))


def test_received_symbols_reject_garbled_input():
    bits = _received_bits(np.zeros(8, dtype=int), "ab")
    del bits["rx_a_msb3"]
    with pytest.raises(ValueError, match="rx_a_msb3"):
        lane.received_symbols(bits, "ab")
    bits = _received_bits(np.zeros(8, dtype=int), "ab")
    bits["rx_a_msb0"] = np.array([2])
    with pytest.raises(ValueError):
        lane.received_symbols(bits, "ab")
    with pytest.raises(ValueError):
        lane.received_symbols(_received_bits(np.zeros(8, dtype=int), "ab"), "aa")


def test_logic_value_bands():
    values = lane.logic_value([0.0, 0.5, 0.9, 1.3, 1.8], 1.8)
    assert list(values) == [0, 0, -1, 1, 1]


@pytest.mark.parametrize("swap", [False, True])
def test_best_alignment_keeps_the_fewer_errors_in_both_orders(swap):
    stream, window = lane.symbol_stream()
    delay = 5
    clean = np.concatenate((np.zeros(delay, dtype=int), stream, np.zeros(3, dtype=int)))
    noisy = clean.copy()
    noisy[delay + window[0] + np.array([3, 40, 90])] ^= 1
    received = {"ab": noisy, "ba": clean} if swap else {"ab": clean, "ba": noisy}
    order, results = lane.best_alignment(stream, received, window)
    assert order == ("ba" if swap else "ab")
    assert results[order].bit_errors == 0
    assert results[order].delay == delay
    assert results["ab" if swap else "ba"].bit_errors == 3


def test_best_alignment_fails_on_a_short_record():
    stream, window = lane.symbol_stream()
    with pytest.raises(ValueError):
        lane.best_alignment(stream, {"ab": stream[:100]}, window)


# ngspice logs

def test_log_errors_pass_a_clean_log():
    text = (CASES / "lane_ngspice_ok.log").read_text()
    assert lane.log_errors(text) == []
    assert lane.parse_figure(text, "vctl_final_v") == pytest.approx(0.61234)


def test_log_errors_catch_an_aborted_run():
    text = (CASES / "lane_ngspice_failed.log").read_text()
    assert len(lane.log_errors(text)) == 2


def test_parse_figure_fails_on_garbled_or_missing_value():
    text = (CASES / "lane_ngspice_garbled.log").read_text()
    with pytest.raises(ValueError):
        lane.parse_figure(text, "vctl_final_v")
    with pytest.raises(ValueError):
        lane.parse_figure("", "vctl_final_v")


def test_report_effort_reads_rusage(capsys):
    lane.report_effort("Subckt and Param expansion time = 149.16\nTotal analysis time (seconds) = 175.675\n"
                       "Transient timepoints = 2012\n")
    assert "expansion 149.16, analysis 175.675, time points 2012" in capsys.readouterr().err


# Logic levels

def test_logic_value_band_edges():
    values = lane.logic_value([0.53, 0.55, 1.25, 1.27], 1.8)
    assert list(values) == [0, -1, -1, 1]


def test_logic_value_rejects_garbled_input():
    with pytest.raises(ValueError):
        lane.logic_value([0.0, np.nan], 1.8)
    with pytest.raises(ValueError):
        lane.logic_value([0.0, 1.8], 0.0)


def test_received_symbols_reject_unequal_records():
    bits = _received_bits(np.zeros(16, dtype=int), "ab")
    bits["rx_b_lsb1"] = bits["rx_b_lsb1"][:1]
    with pytest.raises(ValueError, match="different numbers"):
        lane.received_symbols(bits, "ab")


# Alignment of the received stream

def test_best_alignment_counts_only_received_symbols():
    stream, window = lane.symbol_stream()
    received = np.concatenate((np.zeros(3, dtype=int), stream, np.full(16, -1)))
    received[3 + window[0] + np.array([0, 50, 126])] = -1
    order, results = lane.best_alignment(stream, {"ab": received}, window)
    assert order == "ab"
    assert results["ab"].delay == 3
    assert results["ab"].bits_compared == 2 * 124
    assert results["ab"].bit_errors == 2 * 3


def test_best_alignment_rejects_garbled_symbols():
    stream, window = lane.symbol_stream()
    received = np.concatenate((stream, np.zeros(8, dtype=int)))
    received[20] = 5
    with pytest.raises(ValueError):
        lane.best_alignment(stream, {"ab": received}, window)


# Clock edges and symbol phase

def _clock(t, first_rise, vdd, edge=30e-12):
    """Square wave of 1 ns period whose rising edge crosses vdd/2 at first_rise + k ns."""
    phase = np.mod(t - first_rise + edge / 2, lane.CK_PERIOD)
    rise = np.clip(phase / edge, 0.0, 1.0)
    fall = np.clip((phase - lane.CK_PERIOD / 2) / edge, 0.0, 1.0)
    return vdd * (rise - fall)


def _clock_table(clk_rise, clkb_rise, vdd=1.8):
    t = np.arange(100e-12, 4.2e-9, 1e-12)
    return t, {"clk": _clock(t, clk_rise, vdd), "clkb": _clock(t, clkb_rise, vdd)}


@pytest.mark.parametrize("swap", [False, True])
def test_sampling_edges_pick_the_nearest_clock_in_both_orders(swap):
    t, table = _clock_table(0.5e-9, 1.0e-9)
    if swap:
        table = {"clk": table["clkb"], "clkb": table["clk"]}
    centres = np.array([0.52e-9, 1.07e-9, 1.41e-9, 2.05e-9])
    edges, phases = lane.sampling_edges(t, table, centres, 1.8)
    assert edges == pytest.approx([0.5e-9, 1.0e-9, 1.5e-9, 2.0e-9], abs=0.5e-12)
    expected = ["a", "b", "a", "b"]
    if swap:
        expected = ["b" if phase == "a" else "a" for phase in expected]
    assert phases == expected


def test_sampling_edges_fail_without_a_clock_edge():
    t, table = _clock_table(0.5e-9, 1.0e-9)
    table["clkb"] = np.zeros_like(t)
    with pytest.raises(ValueError, match="never rises"):
        lane.sampling_edges(t, table, np.array([1.0e-9]), 1.8)
    t, table = _clock_table(0.5e-9, 1.0e-9)
    with pytest.raises(ValueError, match="symbol 1"):
        lane.sampling_edges(t, table, np.array([2.0e-9, 6.0e-9]), 1.8)


def _crossing_wave(crossings):
    """A waveform that crosses zero at the given times, alternately up and down."""
    crossings = np.asarray(crossings)
    middles = 0.5 * (crossings[:-1] + crossings[1:])
    knots = np.sort(np.concatenate((crossings, middles)))
    values = np.zeros(knots.size)
    values[1::2] = np.where(np.arange(middles.size) % 2 == 0, 1.0, -1.0)
    t = np.sort(np.concatenate((np.arange(knots[0], knots[-1], 1e-12), knots)))
    t = np.unique(t)
    return t, np.interp(t, knots, values)


def test_boundary_phase_known_answer():
    crossings = 1e-9 + 123e-12 + np.arange(20) * lane.UI
    t, v = _crossing_wave(crossings)
    starts = 1.2e-9 + np.arange(16) * lane.UI
    assert lane.boundary_phase(t, v, starts) == pytest.approx(123e-12, abs=0.5e-12)


def test_boundary_phase_averages_across_the_wrap():
    # Boundaries 30 ps early and 10 ps late of a whole UI average to 10 ps early, not to mid-UI.
    offsets = np.where(np.arange(20) % 2 == 0, -30e-12, 10e-12)
    crossings = 1e-9 + np.arange(20) * lane.UI + offsets
    t, v = _crossing_wave(crossings)
    starts = 1.2e-9 + np.arange(16) * lane.UI
    assert lane.boundary_phase(t, v, starts) == pytest.approx(lane.UI - 10e-12, abs=1e-12)


def test_boundary_phase_fails_on_too_few_crossings():
    crossings = 1e-9 + np.arange(5) * lane.UI
    t, v = _crossing_wave(crossings)
    with pytest.raises(ValueError, match="too few"):
        lane.boundary_phase(t, v, 1.2e-9 + np.arange(4) * lane.UI)


def test_open_centre_known_answer():
    found = SimpleNamespace(width_spans=[(100e-12, 300e-12), None, (150e-12, 350e-12)])
    assert lane.open_centre(found) == pytest.approx(225e-12)
    found = SimpleNamespace(width_spans=[(150e-12, 350e-12), (100e-12, 300e-12), (-50e-12, 450e-12)])
    assert lane.open_centre(found) == pytest.approx(650e-12 / 3)


def test_open_centre_fails_when_every_eye_is_closed():
    with pytest.raises(ValueError, match="closed"):
        lane.open_centre(SimpleNamespace(width_spans=[None, None, None]))


# Opening about the thresholds

LEVEL_VOLTS = np.array([-0.3, -0.05, 0.08, 0.3])
THRESHOLDS = np.array([-0.1, 0.0, 0.1])


def test_threshold_openings_known_answer():
    levels = np.array([0, 1, 2, 3, 3, 2, 1, 0])
    openings, above, below = lane.threshold_openings(LEVEL_VOLTS[levels], levels, THRESHOLDS)
    assert above == pytest.approx([0.05, 0.08, 0.2])
    assert below == pytest.approx([0.2, 0.05, 0.02])
    assert openings == pytest.approx([0.1, 0.1, 0.04])


def test_threshold_openings_take_the_worse_side_in_both_orders():
    # Mirror the levels about zero, so the side that limits each eye swaps.
    levels = np.array([0, 1, 2, 3, 3, 2, 1, 0])
    mirrored = 3 - levels
    openings, above, below = lane.threshold_openings(-LEVEL_VOLTS[levels], mirrored, -THRESHOLDS[::-1])
    assert above == pytest.approx([0.02, 0.05, 0.2])
    assert below == pytest.approx([0.2, 0.08, 0.05])
    assert openings == pytest.approx([0.04, 0.1, 0.1])


def test_threshold_openings_go_negative_on_a_wrong_symbol():
    levels = np.array([0, 1, 2, 3, 2])
    sampled = LEVEL_VOLTS[levels]
    sampled[-1] = -0.02
    openings, above, _ = lane.threshold_openings(sampled, levels, THRESHOLDS)
    assert above[1] == pytest.approx(-0.02)
    assert openings[1] == pytest.approx(-0.04)


@pytest.mark.parametrize("sampled, levels, thresholds", [
    ([0.1, np.nan, 0.2, 0.3], [0, 1, 2, 3], THRESHOLDS),
    ([0.1, 0.2, 0.3], [0, 1, 2, 3], THRESHOLDS),
    ([0.1, 0.2, 0.3, 0.4], [0, 1, 2, 4], THRESHOLDS),
    ([0.1, 0.2, 0.3, 0.4], [0, 1, 2, 3], [0.1, 0.0, -0.1]),
    ([0.1, 0.2, 0.3, 0.4], [0, 1, 1, 1], THRESHOLDS),
    ([], [], THRESHOLDS),
])
def test_threshold_openings_reject_garbled_input(sampled, levels, thresholds):
    with pytest.raises(ValueError):
        lane.threshold_openings(sampled, levels, thresholds)
