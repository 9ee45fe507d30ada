"""Crossed-corner runner tests."""

import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

SECTION = """.lib {name}
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_{name}.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include continuous/models_fet.spice
.include rescap/res_typical__cap_typical.spice
.endl {name}
"""


@pytest.fixture
def kit(tmp_path):
    folder = tmp_path / "combined"
    (folder / "continuous").mkdir(parents=True)
    (folder / "rescap").mkdir()
    (folder / "sky130.lib.spice").write_text("".join(SECTION.format(name=name) for name in ("tt", "ss", "ff")))
    for process in ("tt", "ss", "ff"):
        (folder / "continuous" / f"parameters_fet_{process}.spice").write_text("")
    for passive in ("nom", "low", "high"):
        (folder / "continuous" / f"parameters_res_{passive}.spice").write_text("")
        (folder / "continuous" / f"parameters_cap_{passive}.spice").write_text("")
    (folder / "continuous" / "models_fet.spice").write_text("")
    for passive in ("typical", "low", "high"):
        (folder / "rescap" / f"res_{passive}__cap_{passive}.spice").write_text("")
    return folder


def test_header_swaps_passive_corner(kit):
    crossing = crossings.Crossing("slow_low", "ss", 1.71, 125, "low", "")
    text = "\n".join(crossings.header(crossing, kit))
    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_low.spice" in text and "parameters_cap_low.spice" in text
    assert "res_low__cap_low.spice" in text
    assert "_nom" not in text and "typical" not in text
    assert ".temp 125" in text and ".param vdd=1.71" in text


def test_header_keeps_typical_passives(kit):
    text = "\n".join(crossings.header(crossings.Crossing("fast_high", "ff", 1.89, -40, "typical", ""), kit))
    assert "parameters_fet_ff.spice" in text and "parameters_res_nom.spice" in text
    assert ".temp -40" in text


def test_header_refuses_unknown_process_and_missing_kit(kit, tmp_path):
    with pytest.raises(crossings.RunError):
        crossings.header(crossings.Crossing("bad", "xx", 1.8, 27, "typical", ""), kit)
    with pytest.raises(crossings.RunError):
        crossings.header(crossings.Crossing("tt", "tt", 1.8, 27, "typical", ""), tmp_path / "nokit")


def test_header_refuses_missing_passive_file(kit):
    (kit / "rescap" / "res_high__cap_high.spice").unlink()
    with pytest.raises(crossings.RunError):
        crossings.header(crossings.Crossing("high", "ss", 1.71, -40, "high", ""), kit)


def test_read_figures_known_answers():
    text = "boost_top_db = 6.5\ntpad                =  1.25e-09 at=  3e-09\nrlm = 0.97\nrlm = 0.96\n"
    figures = crossings.read_figures(text)
    assert figures["boost_top_db"] == 6.5
    assert figures["tpad"] == pytest.approx(1.25e-9)
    assert figures["rlm"] == 0.96


def test_read_figures_marks_garbled_and_failed_as_nan():
    figures = crossings.read_figures("rlm = abc\nmeas tran tq when v(q)=0.9 failed!\nerror: measure  tclk  :\n")
    assert math.isnan(figures["rlm"])
    assert math.isnan(figures["tq"]) and math.isnan(figures["tclk"])


def test_limit_magnitude_in_both_signs():
    limit = crossings.Limit(high=10, magnitude=True)
    assert limit.holds(-8) and limit.holds(8)
    assert not limit.holds(-12) and not limit.holds(12)
    assert not limit.holds(math.nan) and not limit.holds(None)


def test_limit_window_and_one_sided():
    window = crossings.Limit(42.5, 57.5)
    assert window.holds(50) and not window.holds(41) and not window.holds(60)
    assert crossings.Limit(low=6).holds(6.1) and not crossings.Limit(low=6).holds(-6.1)
    assert crossings.Limit(high=2).holds(1.9) and not crossings.Limit(high=2).holds(2.1)


def test_judge_fails_missing_and_unrun():
    bench = crossings.Bench("ctle", "benches/ctle.sp", ("boost_top_db", "boost_low_db", "zero_top_mhz"))
    limits = {"ctle.boost_top_db": [crossings.Limit(low=6)], "ctle.boost_low_db": [crossings.Limit(high=2)]}
    rows = crossings.judge(bench, {"boost_top_db": 5.0, "zero_top_mhz": 330.0}, "", limits)
    assert [row[3] for row in rows] == ["miss", "fail: not printed", "reported"]
    rows = crossings.judge(bench, {"boost_top_db": 7.0, "boost_low_db": 1.0}, "", limits)
    assert [row[3] for row in rows[:2]] == ["pass", "pass"]
    rows = crossings.judge(bench, {}, "ngspice exit code 1", limits)
    assert all(row[3].startswith("fail") for row in rows)


def test_log_errors():
    good = "Doing analysis at TEMP = 125.000000 and TNOM = 27\nrlm = 0.97\n"
    assert crossings.log_errors(good, 125) == []
    assert crossings.log_errors(good, -40)
    assert crossings.log_errors("rlm = 0.97\n", 125)
    assert crossings.log_errors("Error: no such vector vx\n" + good, 125)
    assert crossings.log_errors("doAnalyses: TRAN:  Timestep too small\n" + good, 125)


def test_deck_lines_resolve_includes(tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "circuits" / "a.sp").write_text(".subckt a x\n.ends a\n")
    (tmp_path / "benches" / "one.sp").write_text("* title\n.include ../circuits/a.sp\nr1 x 0 1k\n.end\n")
    (tmp_path / "benches" / "two.sp").write_text("* title\n.include circuits/a.sp\n.end\n")
    one = list(crossings.deck_lines(tmp_path / "benches" / "one.sp", tmp_path))
    two = list(crossings.deck_lines(tmp_path / "benches" / "two.sp", tmp_path))
    assert ".subckt a x" in one and "r1 x 0 1k" in one and "* title" not in one and ".end" not in one
    assert ".subckt a x" in two
    (tmp_path / "benches" / "three.sp").write_text("* title\n.include circuits/none.sp\n")
    with pytest.raises(crossings.RunError):
        list(crossings.deck_lines(tmp_path / "benches" / "three.sp", tmp_path))


def test_spec_limits_from_locked_rows():
    limits = crossings.spec_limits()
    assert limits["ctle.boost_top_db"][0].low == 6
    assert limits["ctle.boost_low_db"][0].high == 2
    assert "ctle.zero_top_mhz" not in limits
    assert "slicer.offset_untrimmed_mv" not in limits


def test_table_counts_failed_bench(tmp_path):
    crossing = crossings.Crossing("fs_tt", "fs", 1.8, 27, "typical", "skewed")
    bench = crossings.Bench("dac", "benches/dac.sp", ("full_scale_mv", "step_mv"))
    rows = crossings.judge(bench, {}, "the deck benches/dac.sp is missing", {"dac.full_scale_mv": [crossings.Limit(low=400)]})
    text, counts = crossings.table([(crossing, bench, rows, "this pass")], "a test")
    assert counts == {"pass": 0, "miss": 0, "fail": 2}
    assert "the deck benches/dac.sp is missing" in text and "Generated by benches/crossings.py" in text


def test_table_rows_keep_six_cells():
    crossing = crossings.Crossing("sf_tt", "sf", 1.8, 27, "typical", "skewed")
    bench = crossings.Bench("tx", "benches/tx.sp", ("ui_error_b1_ps", "rlm"))
    limits = {"tx.ui_error_b1_ps": [crossings.Limit(high=10, magnitude=True)]}
    rows = crossings.judge(bench, {}, "ngspice: a | b", limits)
    text, _ = crossings.table([(crossing, bench, rows, "this pass")], "a test")
    figures = text.split("## Figures")[1]
    figure_rows = [line for line in figures.split("\n") if line.startswith("| sf_tt | tx |")]
    assert figure_rows and all(line.count("|") == 7 for line in figure_rows)


def test_stored_result_needs_same_deck(kit, tmp_path):
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    (root / "benches" / "one.sp").write_text("* title\nr1 a 0 1k\n.end\n")
    bench = crossings.Bench("one", "benches/one.sp", ("gain_db",))
    crossing = crossings.Crossing("fs_tt", "tt", 1.8, 27, "typical", "")
    runs = tmp_path / "runs"
    folder = runs / "fs_tt" / "one"
    folder.mkdir(parents=True)
    deck = crossings.build_deck(bench, crossing, kit, root)
    result = {"digest": crossings.digest(deck, bench, root), "finished": "then", "figures": {"gain_db": 3.0}, "failure": ""}
    (folder / "result.json").write_text(crossings.json.dumps(result))
    assert crossings.stored(bench, crossing, kit, runs, root)["figures"] == {"gain_db": 3.0}
    (root / "benches" / "one.sp").write_text("* title\nr1 a 0 2k\n.end\n")
    assert crossings.stored(bench, crossing, kit, runs, root) is None
    (root / "benches" / "one.sp").write_text("* title\nr1 a 0 1k\n.end\n")
    (folder / "result.json").write_text(crossings.json.dumps(result | {"failure": "ngspice exit code 1"}))
    assert crossings.stored(bench, crossing, kit, runs, root)["failure"] == "ngspice exit code 1"
    (folder / "result.json").write_text("{garbled")
    assert crossings.stored(bench, crossing, kit, runs, root) is None
