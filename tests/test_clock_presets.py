"""Loop capacitor presets that the lane takes from the clock path's lock run."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402

LOCK_LOG = """dll_vctl_v = 1.00912
deskew_vctl_v = 0.85
dcc_fall_v = 1.2
dcc_clk_mean_v = 0.9
dcc_clkb_mean_v = 0.91
"""


def run_lock(monkeypatch, tmp_path, text):
    monkeypatch.setattr(lane, "run_ngspice", lambda deck, directory, name: text)
    setup = lane.Setup(None, None, [], set(), "tt")
    return lane.loop_voltages(setup, tmp_path)


def test_lock_run_known_answer(monkeypatch, tmp_path):
    presets = run_lock(monkeypatch, tmp_path, LOCK_LOG)
    assert presets == {"xdll.vctl": pytest.approx(1.00912), "xdeskew.vctl": pytest.approx(0.85),
                       "fall": pytest.approx(1.2), "xdcc.mp": pytest.approx(0.9), "xdcc.mn": pytest.approx(0.91)}
    assert (tmp_path / "clock_lock.sp").is_file()


def test_lock_run_fails_on_a_missing_or_garbled_figure(monkeypatch, tmp_path):
    with pytest.raises(ValueError):
        run_lock(monkeypatch, tmp_path, LOCK_LOG.replace("dcc_fall_v = 1.2\n", ""))
    with pytest.raises(ValueError):
        run_lock(monkeypatch, tmp_path, LOCK_LOG.replace("0.85", "nan"))
    with pytest.raises(ValueError):
        run_lock(monkeypatch, tmp_path, "")


def test_every_preset_reaches_the_deck():
    codes = lane.load_codes(ROOT / "tests" / "cases" / "lane_codes.toml", "tt")
    setup = lane.Setup("/nokit/header.spice", "/nokit/cells.spice", [], set(), "tt")
    stream, _ = lane.symbol_stream()
    presets = {"xdll.vctl": 1.1, "xdeskew.vctl": 0.7, "fall": 1.3}
    text = lane.lane_deck(setup, codes, stream, 80e-9, presets, "lane at tt")
    assert ".ic v(xlane.xdll.vctl)=1.1" in text
    assert ".ic v(xlane.xdeskew.vctl)=0.7" in text
    assert ".ic v(xlane.fall)=1.3" in text

    # a bare number is the DLL's loop capacitor alone
    text = lane.lane_deck(setup, codes, stream, 80e-9, 0.9, "lane at tt")
    assert ".ic v(xlane.xdll.vctl)=0.9" in text and "xdeskew.vctl" not in text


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
    for name in ("dll_lock", "deskew_lock", "deskew_rail", "clk125_rx"):
        assert xlane.split()[1 + declared.index(name)] == name
