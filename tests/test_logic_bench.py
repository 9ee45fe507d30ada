"""Logic bench judgement tests."""

import copy
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

LANES = 4
STEP_MV = 2.6


def config(**extra):
    values = {"lanes": LANES, "user_us": 0, "offsets_mv": [[0.0] * 6 for _ in range(LANES)],
              "params": str(ROOT / "tests" / "cases" / "model_tt.json")}
    values.update(extra)
    return values


def result():
    return {
        "train_done": True,
        "train_us": 100.0,
        "lane_ok": [1] * LANES,
        "lane_flag": [0] * LANES,
        "codes": [{"boost": 2, "vt": 20, "delay": 8, "trims": [16] * 6, "cal": False} for _ in range(LANES)],
        "status": [{"reason": 0, "loop": 0, "slip": 0} for _ in range(LANES)],
        "windows": [{"vt_low": 14, "vt_high": 27, "boost": 2} for _ in range(LANES)],
        "loops_seen": [[0, 1, 2, 3, 4, 5, 6] for _ in range(LANES)],
        "sim_us": 10.0,
    }


# Known answers
def test_xorshift_known_answer():
    assert bench.xorshift(1) == 270369


def test_user_sequence_starts_at_lane_seed():
    words = bench.user_sequence(0, 3)
    assert words[0] == 0x9E3779B9 ^ 0x01010101
    assert words[1] == bench.xorshift(words[0])
    assert bench.user_sequence(1, 1)[0] == 0x9E3779B9 ^ 0x02020202


# Trained lanes
def test_trained_result_passes():
    assert bench.judge_trained(config(), result()) == []


def test_flagged_lane_is_a_miss():
    flagged = result()
    flagged["lane_ok"][3] = 0
    flagged["lane_flag"][3] = 1
    misses = bench.judge_trained(config(), flagged)
    assert len(misses) == 1 and "lane 3" in misses[0]


def test_unfinished_training_is_a_miss():
    unfinished = result()
    unfinished["train_done"] = False
    assert any("did not finish" in miss for miss in bench.judge_trained(config(), unfinished))


def test_vt_outside_window_is_a_miss():
    outside = result()
    outside["codes"][1]["vt"] = 27
    misses = bench.judge_trained(config(), outside)
    assert len(misses) == 1 and "lane 1" in misses[0]


def test_fifo_slip_is_a_miss():
    slipped = result()
    slipped["status"][2]["slip"] = 1
    assert any("slipped" in miss for miss in bench.judge_trained(config(), slipped))


# Window widths against the reference run, in both orders
def test_narrower_window_is_a_miss_in_one_order_only():
    wide, narrow = result(), result()
    narrow["windows"][0] = {"vt_low": 18, "vt_high": 24, "boost": 5}
    assert len(bench.compare_windows(narrow, wide)) == 1
    assert bench.compare_windows(wide, narrow) == []


# Outer trims against their offsets
def test_outer_trim_that_cancels_its_offset_passes():
    offsets = config()["offsets_mv"]
    offsets[0][0] = 4 * STEP_MV
    trimmed = result()
    trimmed["codes"][0]["trims"][0] = 12
    assert bench.judge_outer_trims(config(offsets_mv=offsets), trimmed) == []


def test_outer_trim_of_the_wrong_sign_is_a_miss():
    offsets = config()["offsets_mv"]
    offsets[0][0] = 4 * STEP_MV
    wrong = result()
    wrong["codes"][0]["trims"][0] = 20
    misses = bench.judge_outer_trims(config(offsets_mv=offsets), wrong)
    assert len(misses) == 1 and "slicer 0" in misses[0]


# Lanes that must be flagged
def test_silent_lane_that_passed_the_eye_search_is_a_miss():
    silent = result()
    silent["lane_ok"][2] = 0
    silent["lane_flag"][2] = 1
    silent["status"][2]["reason"] = bench.REASON_EMPTY
    silent["loops_seen"][2] = [0, 1, 2]
    assert bench.judge_silent(config(silent_lanes=[2]), silent) == []
    passed = copy.deepcopy(silent)
    passed["loops_seen"][2] = [0, 1, 2, 3, 6]
    passed["status"][2]["reason"] = 5
    assert len(bench.judge_silent(config(silent_lanes=[2]), passed)) == 2


def test_lane_beyond_trim_range_must_be_flagged_for_range():
    flagged = {2: [bench.REASON_RANGE]}
    unflagged = result()
    assert len(bench.judge_flagged_range(config(flagged_lanes=flagged), unflagged)) == 1
    other = result()
    other["lane_ok"][2], other["lane_flag"][2] = 0, 1
    other["status"][2]["reason"] = bench.REASON_EMPTY
    assert len(bench.judge_flagged_range(config(flagged_lanes=flagged), other)) == 1


# Garbled or missing results
def test_missing_user_words_are_a_miss():
    assert bench.judge_trained(config(user_us=4), result()) == ["no user words were checked"]


def test_garbled_result_fails_the_case(monkeypatch):
    monkeypatch.setattr(bench.sim, "run", lambda *args: {"train_done": True})
    name, _, misses, _ = bench.run_one("normal_start", config(), bench.judge_trained, Path("unused"), Path("unused"))
    assert name == "normal_start" and misses and misses[0].startswith("could not run")


def test_simulation_that_cannot_run_fails_the_case(monkeypatch):
    def crash(*args):
        raise RuntimeError("the simulation wrote no result")

    monkeypatch.setattr(bench.sim, "run", crash)
    _, _, misses, _ = bench.run_one("normal_start", config(), bench.judge_trained, Path("unused"), Path("unused"))
    assert misses == ["could not run: the simulation wrote no result"]


@pytest.mark.parametrize("word", [0, 1 << 32])
def test_user_word_outside_the_sequence_is_a_miss(word):
    checked = result()
    checked["user"] = [{"checked": 500, "errors": 0, "dropped": 0, "first": word} for _ in range(LANES)]
    misses = bench.judge_trained(config(user_us=4), checked)
    assert len(misses) == LANES and all("never sent" in miss for miss in misses)


def test_zero_slicer_left_at_mid_code_is_a_miss():
    offsets = config()["offsets_mv"]
    offsets[1][4] = -4 * STEP_MV
    untrimmed = result()
    misses = bench.judge_zero_trims(config(offsets_mv=offsets), untrimmed)
    assert len(misses) == 1 and "lane 1 slicer 4" in misses[0]
    untrimmed["codes"][1]["trims"][4] = 20
    assert bench.judge_zero_trims(config(offsets_mv=offsets), untrimmed) == []


# Lanes whose drawn offsets no trim code can cancel
@pytest.mark.parametrize("offset_steps, flagged, marginal", [(18, {2: [3]}, set()), (-17, {2: [3]}, set()),
                                                              (16, {}, {2}), (-15.5, {}, {2}), (14, {}, set())])
def test_drawn_flags_at_both_ends_of_the_trim_range(offset_steps, flagged, marginal):
    offsets = config()["offsets_mv"]
    offsets[2][3] = offset_steps * STEP_MV
    assert bench.drawn_flags(config(offsets_mv=offsets)) == (flagged, marginal)


def test_lane_beyond_trim_range_must_be_flagged_even_when_others_train():
    offsets = config()["offsets_mv"]
    offsets[3][0] = -18 * STEP_MV
    assert len(bench.judge_trained(config(offsets_mv=offsets), result())) == 1
    flagged = result()
    flagged["lane_ok"][3], flagged["lane_flag"][3] = 0, 1
    flagged["status"][3]["reason"] = bench.REASON_RANGE
    assert bench.judge_trained(config(offsets_mv=offsets), flagged) == []


# Failures outside the listed misses
NAMES = ["normal_start", "start_outside_eye", "transmitter_never"]
LISTED = {"start_outside_eye": "a known miss"}


def test_listed_miss_alone_leaves_no_unlisted_failure():
    assert bench.unlisted_failures(["start_outside_eye"], NAMES, LISTED) == []
    assert bench.unlisted_failures([], NAMES, LISTED) == []


def test_new_failure_is_counted_beside_the_listed_miss_in_both_orders():
    assert bench.unlisted_failures(["start_outside_eye", "transmitter_never"], NAMES, LISTED) == ["transmitter_never"]
    assert bench.unlisted_failures(["transmitter_never", "start_outside_eye"], NAMES, LISTED) == ["transmitter_never"]
    assert bench.unlisted_failures(["normal_start", "transmitter_never"], NAMES, LISTED) == ["normal_start",
                                                                                              "transmitter_never"]


def test_unknown_failed_or_listed_case_is_refused():
    with pytest.raises(ValueError):
        bench.unlisted_failures(["no_such_case"], NAMES, LISTED)
    with pytest.raises(ValueError):
        bench.unlisted_failures([], NAMES, {"stale_case": "gone"})


def test_bench_lists_its_known_miss_with_a_reason():
    assert set(bench.LISTED_MISSES) == {"start_outside_eye"}
    assert all(len(reason.split()) >= 3 for reason in bench.LISTED_MISSES.values())


def test_listed_misses_are_cases_of_the_bench():
    names = [name for name, _, _ in bench.cases(bench.load_case(bench.CASE_FILE), bench.CASE_FILE)]
    assert bench.unlisted_failures(list(bench.LISTED_MISSES), names) == []
