"""Loop capacitor presets that the lane takes from the DLL's lock run."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402

LOCK_LOG = """lock_time_ns = 812.5
vctl_final_v = 1.00912
"""


def run_lock(monkeypatch, tmp_path, text):
    monkeypatch.setattr(lane, "run_ngspice", lambda deck, directory, name: text)
    setup = lane.Setup(None, None, [], set(), "tt")
    return lane.loop_voltages(setup, tmp_path)


def test_lock_run_known_answer(monkeypatch, tmp_path):
    presets = run_lock(monkeypatch, tmp_path, LOCK_LOG)
    assert presets == {"xdll.vctl": pytest.approx(1.00912)}
    assert (tmp_path / "dll_lock.sp").is_file()


def test_lock_run_fails_on_a_missing_or_garbled_figure(monkeypatch, tmp_path):
    with pytest.raises(ValueError):
        run_lock(monkeypatch, tmp_path, LOCK_LOG.replace("vctl_final_v = 1.00912\n", ""))
    with pytest.raises(ValueError):
        run_lock(monkeypatch, tmp_path, LOCK_LOG.replace("1.00912", "nan"))
    with pytest.raises(ValueError):
        run_lock(monkeypatch, tmp_path, "")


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
