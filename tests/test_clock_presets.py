"""Loop capacitor presets in the lane and clock decks."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402


def test_every_preset_reaches_the_deck():
    codes = lane.load_codes(ROOT / "tests" / "cases" / "lane_codes.toml", "tt")
    setup = lane.Setup("/nokit/header.spice", "/nokit/cells.spice", [], set(), "tt")
    stream, _ = lane.symbol_stream()
    presets = {"xdll.vctl": 1.1, "xother.vctl": 0.7}
    text = lane.lane_deck(setup, codes, stream, 80e-9, presets, "lane at tt")
    assert ".ic v(xlane.xdll.vctl)=1.1" in text
    assert ".ic v(xlane.xother.vctl)=0.7" in text

    # a bare number is the DLL's loop capacitor alone
    text = lane.lane_deck(setup, codes, stream, 80e-9, 0.9, "lane at tt")
    assert ".ic v(xlane.xdll.vctl)=0.9" in text and "xother.vctl" not in text


def test_lane_ports_carry_the_loop_flags():
    codes = lane.load_codes(ROOT / "tests" / "cases" / "lane_codes.toml", "tt")
    setup = lane.Setup("/nokit/header.spice", "/nokit/cells.spice", [], set(), "tt")
    stream, _ = lane.symbol_stream()
    text = lane.lane_deck(setup, codes, stream, 80e-9, None, "lane at tt")
    xlane = next(line for line in text.split("\n") if line.startswith("xlane "))
    ports = (ROOT / "circuits" / "lane.sp").read_text().split(".subckt lane")[1].split("\n")
    declared = []
    for line in ports[1:]:
        if not line.startswith("+"):
            break
        declared += line[1:].split()
    assert len(xlane.split()) - 2 == len(declared)
    for name in ("cal", "sel", "dll_lock", "clk125_rx"):
        assert xlane.split()[1 + declared.index(name)] == name


def test_clock_deck_takes_the_loop_voltage(tmp_path):
    from model.blocks import bench_deck

    deck = bench_deck(ROOT / "benches" / "clock.sp", tmp_path, tmp_path / "h.spice", tmp_path / "cells.spice",
                      loop_voltage=1.0093)
    text = deck.read_text()
    assert text.count(".ic v(xdll.vctl)=1.0093") == 1
    assert "vstart" not in text and "alterparam" not in text

    # no deck keeps a table of loop voltages
    for bench in ("clock.sp", "dll_lock.sp", "dll_line.sp"):
        body = (ROOT / "benches" / bench).read_text()
        assert "vdd <" not in body and "vdd >" not in body and "sense" not in body
    for voltage in (0, -1.0, float("nan"), "1.0"):
        with pytest.raises(ValueError):
            bench_deck(ROOT / "benches" / "clock.sp", tmp_path, None, None, loop_voltage=voltage)
