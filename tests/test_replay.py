"""Slicer replay parsing and comparison."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import replay  # noqa: E402


# Recorded lane deck

def _code(levels, name):
    return sum(levels[f"trim_{name}{bit}"] << bit for bit in range(5))


def test_lane_setup_known_answer():
    includes, params, levels, options = replay.lane_setup((CASES / "replay_lane.sp").read_text())
    assert includes == [".include /nokit/header.spice", ".include /nokit/cells.spice",
                        ".include /nokit/channel/trace12mm.sp"]
    assert params == []
    assert {name: _code(levels, name) for name in lane.TRIM_NAMES} == {
        "ap": 18, "az": 17, "an": 0, "bp": 31, "bz": 16, "bn": 8}
    assert levels["cal"] == 0 and levels["sel"] == 0
    assert "reltol=1e-2" in options


def test_lane_setup_reads_what_the_lane_writes():
    codes = lane.load_codes(CASES / "lane_codes.toml", "tt")
    setup = lane.Setup("/nokit/header.spice", "/nokit/cells.spice", [], set(), "tt")
    stream, _ = lane.symbol_stream()
    text = lane.lane_deck(setup, codes, stream, 80e-9, 0.9, "lane at tt")
    includes, _, levels, _ = replay.lane_setup(text)
    assert includes[:2] == [".include /nokit/header.spice", ".include /nokit/cells.spice"]
    assert not any(line.endswith("circuits/lane.sp") for line in includes)
    assert {name: _code(levels, name) for name in lane.TRIM_NAMES} == codes["trims"]


def test_lane_setup_fails_on_a_missing_trim_or_include():
    text = (CASES / "replay_lane.sp").read_text()
    with pytest.raises(ValueError, match="trim_bn3"):
        replay.lane_setup(text.replace("vtrim_bn3 trim_bn3_source 0 {vdd}\n", ""))
    with pytest.raises(ValueError, match="sel"):
        replay.lane_setup(text.replace("vsel sel_source 0 0\n", ""))
    with pytest.raises(ValueError, match="includes no"):
        replay.lane_setup("\n".join(line for line in text.splitlines() if not line.startswith(".include")))


def test_replayed_lines_take_the_deciding_blocks_of_the_lane():
    lines = replay.replayed_lines((ROOT / "circuits" / "lane.sp").read_text())
    assert sum(line.startswith("xsl_") for line in lines) == 6
    assert sum(line.startswith("cw_b") for line in lines) == 4
    assert all(" vss" not in line for line in lines)
    slicer = next(line for line in lines if line.startswith("xsl_b_n"))
    assert slicer.split()[1:6] == ["outp", "outn", "vtn", "vtp", "clkb"]
    assert slicer.split()[-2:] == ["0", "slicer"]


def test_replayed_lines_fail_on_a_missing_slicer():
    text = (ROOT / "circuits" / "lane.sp").read_text()
    broken = "\n".join(line for line in text.splitlines() if not line.startswith("xsl_a_z"))
    with pytest.raises(ValueError, match="six slicers"):
        replay.replayed_lines(broken)


def test_replay_deck_runs_tight():
    text = replay.replay_deck([".include /nokit/header.spice"], [], {"cal": 0, "trim_ap4": 1}, ["xsl_a_p x"],
                              74e-9, 1e-4, 0.5e-12)
    assert ".options klu method=gear reltol=0.0001 " in text
    assert ".tran 0.5p 74.000n 0 0.5p" in text
    assert "bypass=0" in text
    assert "vtrim_ap4 trim_ap4_source 0 {vdd}" in text and "vcal cal_source 0 0" in text


# Decisions

def _latch_table():
    """Latch outputs that hold each decision for 1 ns from 0.5 ns after its clock edge."""
    t = np.arange(0, 6e-9, 1e-12)
    table = {"time": t}
    patterns = {
        "a": {"t0": [1, 1, 0, 1, 1], "t1": [1, 0, 0, 1, 0], "t2": [0, 0, 0, 1, 0]},
        "b": {"t0": [0, 1, 1, 1, 0], "t1": [0, 1, 0, 1, 0], "t2": [0, 1, 0, 0, 0]},
    }
    offsets = {"a": 0.0, "b": 0.5e-9}
    for phase, outputs in patterns.items():
        for name, bits in outputs.items():
            index = np.clip(np.floor((t - offsets[phase] - 0.5e-9) / 1e-9).astype(int), 0, 4)
            table[f"{name}_{phase}"] = 1.8 * np.array(bits)[index]
    return t, table


def test_decisions_at_known_answer():
    t, table = _latch_table()
    edges = np.array([0.0, 0.5e-9, 1.0e-9, 1.5e-9, 3.0e-9])
    phases = ["a", "b", "a", "b", "a"]
    found = replay.decisions_at(t, table, phases, edges, 1.8)
    assert found.tolist() == [[1, 1, 0], [0, 0, 0], [1, 0, 0], [1, 1, 1], [1, 1, 1]]


def test_decisions_at_mark_a_mid_rail_output_unresolved():
    t, table = _latch_table()
    table["t1_a"] = np.full(t.size, 0.9)
    found = replay.decisions_at(t, table, ["a", "b"], np.array([1.0e-9, 1.5e-9]), 1.8)
    assert found.tolist() == [[1, -1, 0], [1, 1, 1]]


def test_decisions_at_reject_garbled_input():
    t, table = _latch_table()
    with pytest.raises(ValueError):
        replay.decisions_at(t, table, ["a", "c"], np.array([0.0, 1e-9]), 1.8)
    with pytest.raises(ValueError):
        replay.decisions_at(t, table, ["a"], np.array([0.0, 1e-9]), 1.8)
    with pytest.raises(ValueError):
        replay.decisions_at(t, table, ["a"], np.array([5.5e-9]), 1.8)
    del table["t2_b"]
    with pytest.raises(KeyError):
        replay.decisions_at(t, table, ["b"], np.array([0.5e-9]), 1.8)


def test_thermometer_levels_known_answer():
    decisions = [[0, 0, 0], [1, 0, 0], [1, 1, 0], [1, 1, 1], [0, 1, 0], [1, -1, 0], [0, 0, 1]]
    assert replay.thermometer_levels(decisions).tolist() == [0, 1, 2, 3, -1, -1, -1]


def test_thermometer_levels_reject_garbled_input():
    with pytest.raises(ValueError):
        replay.thermometer_levels([[0, 1]])
    with pytest.raises(ValueError):
        replay.thermometer_levels([[0, 1, 2]])


@pytest.mark.parametrize("swap", [False, True])
def test_compare_decisions_in_both_orders(swap):
    first = np.array([[1, 1, 0], [1, 0, 0], [0, 0, 0]])
    second = np.array([[1, 1, 1], [1, -1, 0], [0, 0, 0]])
    if swap:
        first, second = second, first
    result = replay.compare_decisions(first, second)
    assert (result["compared"], result["differ"], result["unresolved"]) == (9, 1, 1)
    assert result["where"].tolist() == [[0, 2], [1, 1]]


def test_compare_decisions_reject_unequal_shapes():
    with pytest.raises(ValueError):
        replay.compare_decisions(np.zeros((3, 3)), np.zeros((2, 3)))


# Slicer delay

def test_slicer_delays_known_answer():
    t = np.arange(0, 3e-9, 1e-12)
    table = {}
    for phase in ("a", "b"):
        for slicer in lane.SLICERS:
            table[f"sl_{phase}_{slicer}_p"] = np.full(t.size, 1.8)
            table[f"sl_{phase}_{slicer}_n"] = np.full(t.size, 1.8)
    # phase A's zero slicer drops outn 140 ps after its edge, phase B's +VT slicer outp 210 ps after its own
    table["sl_a_z_n"] = np.where(t > 1.14e-9, 0.0, 1.8)
    table["sl_b_p_p"] = np.where(t > 1.71e-9, 0.0, 1.8)
    delays = replay.slicer_delays(t, table, ["a", "b"], np.array([1.0e-9, 1.5e-9]), 1.8, 500e-12)
    assert delays[0, 1] == pytest.approx(140e-12, abs=1e-12)
    assert delays[1, 2] == pytest.approx(210e-12, abs=1e-12)
    assert np.isnan(delays[0, 0]) and np.isnan(delays[1, 1])


def test_local_include_falls_back_to_the_run_folder(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    line = ".include /nokit/gone/header.spice"
    assert replay.local_include(line, tmp_path) == f".include {tmp_path / 'header.spice'}"
    assert replay.local_include(".include /nokit/gone/cells.spice", tmp_path) == ".include /nokit/gone/cells.spice"
