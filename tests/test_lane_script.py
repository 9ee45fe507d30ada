"""Lane script parsing and assembly."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402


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
    assert levels["cal"] == 0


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
