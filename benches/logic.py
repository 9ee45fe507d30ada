#!/usr/bin/env python3
"""Logic bench."""

import argparse
import os
import resource
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.logic import sim  # noqa: E402
from benches.logic.system import LOOP_ALIGN  # noqa: E402
from model.emulate import TRIM_CENTRE  # noqa: E402
from model.params import load_case  # noqa: E402

CASE_FILE = ROOT / "tests" / "cases" / "model_tt.json"
LANES = 8
JOBS = 4
OUTER = (0, 2, 3, 5)
TRIM_TOP = 31
ZERO = (1, 4)
WORDS_PER_US = 125
REASON_RANGE, REASON_LOCK, REASON_EMPTY = 3, 2, 4

# Cases that fail today and stay in the bench as listed misses, each with its reason
# failures counts them, failures_unlisted counts every other failure, so a new one cannot hide behind them.
LISTED_MISSES = {
    "start_outside_eye": "lane 0 keeps a VT window one code narrower than in the normal start, because whether 64 "
                         "counted words show an error at the window's edge codes depends on the noise drawn",
}

# the longest runs start first, so that the cases pack into the fewest rounds
START_FIRST = ("local_clock_100ppm", "transmitter_never", "offset_beyond_trim", "deskew_never_locks")
LOOP_EYE = 2


def xorshift(x):
    x ^= (x << 13) & 0xFFFFFFFF
    x ^= x >> 17
    x ^= (x << 5) & 0xFFFFFFFF
    return x


def user_sequence(lane, count):
    """Words that the far die's user generator sends on a lane, as in the bench's wrapper."""
    x = 0x9E3779B9 ^ ((0x01010101 * (lane + 1)) & 0xFFFFFFFF)
    words = []
    for _ in range(count):
        words.append(x)
        x = xorshift(x)
    return words


# Case list
def cases(params, case_path=CASE_FILE):
    trim_range = params.trim_step_mv * TRIM_CENTRE
    listed = []

    def case(name, config, judge):
        listed.append((name, config, judge))

    def base_config(params, seed):
        return sim.normal_config(case_path, params, seed, LANES)

    config = base_config(params, seed=11)
    case("normal_start", config, judge_trained)

    # the zero slicers' trims of the normal start against their drawn offsets
    case("zero_slicer_trims", {"derived_from": "normal_start", **config}, judge_zero_trims)

    # an outer slicer on lane 2 and a zero slicer on lane 6 at twice their trim range
    config = base_config(params, seed=12)
    config["offsets_mv"][2][0] = 2.0 * trim_range
    config["offsets_mv"][6][1] = 2.0 * trim_range
    config["user_us"] = 0
    config["flagged_lanes"] = {2: [REASON_RANGE], 6: [REASON_RANGE, REASON_EMPTY]}
    case("offset_beyond_trim", config, judge_flagged_range)

    # outer slicers of opposite sign on every lane
    config = base_config(params, seed=13)
    outer = 0.6 * trim_range
    for lane, offsets in enumerate(config["offsets_mv"]):
        sign = 1 if lane % 2 == 0 else -1
        offsets[0], offsets[2] = sign * outer, -sign * outer
        offsets[3], offsets[5] = -sign * outer, sign * outer
    case("outer_opposite_sign", config, judge_outer_trims)

    # the eye search starting from a VT code above every eye
    config = base_config(params, seed=11)
    config["near_registers"] = {"vt_start": 62}
    config["compare_with"] = "normal_start"
    case("start_outside_eye", config, judge_trained)

    config = base_config(params, seed=14)
    config["transmit_start_us"] = 40.0
    config["user_us"] = 0
    config["compare_with"] = "normal_start"
    case("transmitter_late", config, judge_late)

    # lane 5's transmitter holds its data at zero while its clock runs
    config = base_config(params, seed=15)
    config["silent_lanes"] = [5]
    config["user_us"] = 0
    case("transmitter_never", config, judge_silent)

    config = base_config(params, seed=16)
    config["deskew_lock_us"] = None
    config["user_us"] = 0
    case("deskew_never_locks", config, judge_no_lock)

    # every receive divider start, half of them in each run
    for half in range(2):
        config = base_config(params, seed=17 + half)
        rng = np.random.default_rng(170 + half)
        config["rotations"] = [int(r) for r in rng.permutation(8) + 8 * half]
        config["user_us"] = 8
        case(f"divider_start_{8 * half}_to_{8 * half + 7}", config, judge_trained)

    # the local clock 100 ppm fast, user words long enough to empty a half-full FIFO read by it
    config = base_config(params, seed=19)
    config["near_ppm"] = 100.0
    config["user_us"] = 170
    case("local_clock_100ppm", config, judge_trained)
    return listed


# Judges: each returns a list of misses
def _user_misses(config, result, lanes):
    misses = []
    users = result.get("user")
    if users is None:
        return ["no user words were checked"]
    expected = config["user_us"] * WORDS_PER_US
    words = user_sequence_cache(lanes, int(result["sim_us"] * WORDS_PER_US) + 1000)
    for lane in lanes:
        user = users[lane]
        if user["checked"] < 0.95 * expected:
            misses.append(f"lane {lane} checked {user['checked']} user words of about {expected}")
        if user["errors"] or user["dropped"]:
            misses.append(f"lane {lane} has {user['errors']} wrong and {user['dropped']} missing user words")
        if user["first"] not in words[lane]:
            misses.append(f"lane {lane}'s first user word {user['first']:#010x} was never sent on it")
    return misses


_SEQUENCES = {}


def user_sequence_cache(lanes, count):
    return {lane: set(_SEQUENCES.setdefault((lane, count), user_sequence(lane, count))) for lane in lanes}


def drawn_flags(config):
    """Lanes whose drawn offsets lie beyond a slicer's trim range, and lanes within a step of its ends.

    Trim codes 0 to 31 cancel offsets from -15 to +16 steps. A lane beyond that by more than a step must be
    flagged (for range when an outer slicer is out), and one within a step of either end may go either way.
    """
    step = load_case(config["params"]).trim_step_mv
    flags, marginal = {}, set()
    for lane, offsets in enumerate(config["offsets_mv"]):
        for slicer, offset in enumerate(offsets):
            excess = max(offset - TRIM_CENTRE * step, -(TRIM_TOP - TRIM_CENTRE) * step - offset)
            if excess > step:
                reasons = [REASON_RANGE] if slicer in OUTER else [REASON_RANGE, REASON_EMPTY]
                flags[lane] = sorted(set(flags.get(lane, reasons)) & set(reasons))
            elif excess > -step:
                marginal.add(lane)
    return flags, marginal - set(flags)


def _expected_trained(config, lanes):
    flags, marginal = drawn_flags(config)
    return [lane for lane in lanes if lane not in flags and lane not in marginal], flags


def _flag_misses(result, flags):
    misses = []
    for lane, reasons in flags.items():
        if not result["lane_flag"][lane] or result["lane_ok"][lane]:
            misses.append(f"lane {lane} with a slicer beyond trim range was not flagged")
        elif result["status"][lane]["reason"] not in reasons:
            misses.append(f"lane {lane} was flagged for reason {result['status'][lane]['reason']}, not {reasons}")
    return misses


def _trained_misses(result, lanes):
    misses = []
    if not result["train_done"]:
        misses.append("training did not finish")
    for lane in lanes:
        status = result["status"][lane]
        if not result["lane_ok"][lane] or result["lane_flag"][lane]:
            misses.append(f"lane {lane} not trained (flag {result['lane_flag'][lane]}, reason {status['reason']}, "
                          f"loop {status['loop']})")
        elif status["slip"]:
            misses.append(f"lane {lane}'s receive FIFO slipped")
        else:
            codes, window = result["codes"][lane], result["windows"][lane]
            if not window["vt_low"] < codes["vt"] < window["vt_high"]:
                misses.append(f"lane {lane} runs at VT code {codes['vt']}, not inside its window "
                              f"{window['vt_low']} to {window['vt_high']}")
    return misses


def compare_windows(result, reference):
    """Misses where a lane's chosen eye window is narrower than the same lane's in the reference run."""
    misses = []
    for lane, (window, other) in enumerate(zip(result["windows"], reference["windows"])):
        if not (result["lane_ok"][lane] and reference["lane_ok"][lane]):
            continue
        width = window["vt_high"] - window["vt_low"]
        other_width = other["vt_high"] - other["vt_low"]
        if width < other_width - 1:
            misses.append(f"lane {lane} kept a VT window of {width} codes at boost {window['boost']}, against "
                          f"{other_width} at boost {other['boost']} in the reference run")
    return misses


def judge_trained(config, result, skip=()):
    lanes, flags = _expected_trained(config, [l for l in range(config["lanes"]) if l not in skip])
    misses = _trained_misses(result, lanes) + _flag_misses(result, {l: r for l, r in flags.items() if l not in skip})
    if not misses and config["user_us"] > 0:
        misses += _user_misses(config, result, lanes)
    return misses


def judge_flagged_range(config, result):
    flagged = {int(lane): reasons for lane, reasons in config["flagged_lanes"].items()}
    return judge_trained(config, result, skip=flagged) + _flag_misses(result, flagged)


def _trim_misses(config, result, slicers):
    misses = []
    step = load_case(config["params"]).trim_step_mv
    lanes, _ = _expected_trained(config, range(config["lanes"]))
    for lane in lanes:
        codes = result["codes"][lane]
        for slicer in slicers:
            residual = config["offsets_mv"][lane][slicer] + (codes["trims"][slicer] - TRIM_CENTRE) * step
            if abs(residual) > 1.5 * step:
                misses.append(f"lane {lane} slicer {slicer} left {residual:+.1f} mV after trim code "
                              f"{codes['trims'][slicer]}")
    return misses


def judge_outer_trims(config, result):
    return judge_trained(config, result) + _trim_misses(config, result, OUTER)


def judge_zero_trims(config, result):
    return _trim_misses(config, result, ZERO)


def judge_late(config, result):
    misses = judge_trained(config, result)
    if result["train_us"] is not None and result["train_us"] < config["transmit_start_us"]:
        misses.append(f"training ended at {result['train_us']:.1f} us, before the transmitter started")
    return misses


def judge_silent(config, result):
    silent = config["silent_lanes"]
    misses = judge_trained(config, result, skip=silent)
    for lane in silent:
        if not result["lane_flag"][lane] or result["lane_ok"][lane]:
            misses.append(f"lane {lane} with a transmitter at zero was not flagged")
        if max(result["loops_seen"][lane], default=0) > LOOP_EYE:
            misses.append(f"lane {lane} with a transmitter at zero passed the eye search "
                          f"(loops seen {result['loops_seen'][lane]})")
        if result["status"][lane]["reason"] != REASON_EMPTY:
            misses.append(f"lane {lane} was flagged for reason {result['status'][lane]['reason']}, not an empty eye")
    return misses


def judge_no_lock(config, result):
    misses = []
    if not result["train_done"]:
        misses.append("training did not end without the deskew lock")
    for lane in range(config["lanes"]):
        if result["lane_ok"][lane] or not result["lane_flag"][lane]:
            misses.append(f"lane {lane} was not flagged without the deskew lock")
        elif result["status"][lane]["reason"] != REASON_LOCK:
            misses.append(f"lane {lane} was flagged for reason {result['status'][lane]['reason']}, not lock")
        if result["loops_seen"][lane] != [0]:
            misses.append(f"lane {lane} ran loops {result['loops_seen'][lane]} without the deskew lock")
    return misses


def unlisted_failures(failed, names, listed=LISTED_MISSES):
    """Failed cases that are not listed misses. Every failed and every listed case must be a case of the bench."""
    unknown = sorted((set(failed) | set(listed)) - set(names))
    if unknown:
        raise ValueError(f"no such cases in the bench: {unknown}")
    return [name for name in dict.fromkeys(failed) if name not in listed]


def run_one(name, config, judge, run_root, build_dir):
    started = time.time()
    try:
        result = sim.run(config, run_root / name, build_dir)
        misses = judge(config, result)
        if any(result["glitches"]):
            misses.append(f"the model's words were not played once each on every lane: {result['glitches']}")
    except Exception as error:  # a case that can't run fails
        return name, {"cpu_s": 0.0}, [f"could not run: {error}"], time.time() - started
    return name, result, misses, time.time() - started


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("IWASHI_LOGIC_JOBS", JOBS)),
                        help=f"cases at once (default {JOBS}, or IWASHI_LOGIC_JOBS)")
    parser.add_argument("--only", nargs="*", help="run these cases alone")
    parser.add_argument("--dir", help="run folder")
    parser.add_argument("--strict", action="store_true", help="exit 1 when any case fails")
    args = parser.parse_args()

    run_root = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "logic" / "bench")
    run_root = run_root.resolve()
    run_root.mkdir(parents=True, exist_ok=True)
    # take the model case once, so that every case runs on the same parameters
    case_copy = run_root / "model_case.json"
    shutil.copyfile(CASE_FILE, case_copy)
    params = load_case(case_copy)
    listed = cases(params, case_copy)
    names = [name for name, _, _ in listed]
    unlisted_failures([], names)
    if args.only:
        unknown = set(args.only) - {name for name, _, _ in listed}
        if unknown:
            parser.error(f"unknown cases {sorted(unknown)}")
        listed = [item for item in listed if item[0] in args.only]

    # build once
    print(f"building the two-die simulation in {run_root / 'build'}", flush=True)
    sim.build(run_root / "build")

    # run the cases, at most JOBS at once
    failed = []
    peak_mb = 0.0
    print(f"running {len(listed)} cases, {args.jobs} at once, model case {CASE_FILE.relative_to(ROOT)}", flush=True)
    results = {}
    waiting = {}

    def report(name, result, misses, wall):
        trained = sum(result.get("lane_ok", []))
        took = "" if result.get("train_us") is None else f", training {result['train_us']:.1f} us"
        spent = f" ({result.get('cpu_s', 0.0):.0f} CPU s, {wall:.0f} s)" if wall else ""
        if misses:
            failed.append(name)
            note = f" (listed miss: {LISTED_MISSES[name]})" if name in LISTED_MISSES else ""
            print(f"case {name}: FAIL, {trained} lanes trained{took}{spent}{note}", flush=True)
            for miss in misses:
                print(f"    {miss}", flush=True)
        else:
            print(f"case {name}: pass, {trained} lanes trained{took}{spent}", flush=True)

    configs = {name: config for name, config, _ in listed}
    judges = {name: judge for name, _, judge in listed}
    derived = [name for name, config, _ in listed if config.get("derived_from")]
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        runs = sorted((item for item in listed if item[0] not in derived),
                      key=lambda item: START_FIRST.index(item[0]) if item[0] in START_FIRST else len(START_FIRST))
        futures = [pool.submit(run_one, name, config, judge, run_root, run_root / "build")
                   for name, config, judge in runs]
        for future in as_completed(futures):
            name, result, misses, wall = future.result()
            peak_mb = max(peak_mb, result.get("peak_mb", 0.0))
            results[name] = result
            waiting[name] = (result, misses, wall)

            # report each case once the run it is compared with has ended
            for pending in list(waiting):
                reference = configs[pending].get("compare_with")
                if reference and reference in configs and reference not in results:
                    continue
                result, misses, wall = waiting.pop(pending)
                if reference and not misses:
                    if "windows" in results.get(reference, {}):
                        misses = compare_windows(result, results[reference])
                    else:
                        misses = [f"the reference case {reference} did not run"]
                report(pending, result, misses, wall)

            # judge the cases that read another case's run
            for pending in list(derived):
                source = configs[pending]["derived_from"]
                if source not in results:
                    continue
                derived.remove(pending)
                try:
                    misses = judges[pending](configs[pending], results[source])
                except Exception as error:  # a check that can't run fails
                    misses = [f"could not judge the run of {source}: {error}"]
                report(pending, results[source], misses, 0.0)

    for pending in derived:
        failed.append(pending)
        print(f"case {pending}: FAIL, the run of {configs[pending]['derived_from']} is not in this bench")

    # Count the bench's own CPU time and its children's, the build and every worker and simulator included
    cpu = sum(usage.ru_utime + usage.ru_stime
              for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))
    print(f"cpu_s = {cpu:.0f}")
    print(f"peak_mb = {peak_mb:.0f}")
    unlisted = unlisted_failures(failed, names)
    print(f"cases = {len(listed)}")
    print(f"failures = {len(failed)}")
    print(f"failures_unlisted = {len(unlisted)}")
    return 1 if args.strict and failed else 0


if __name__ == "__main__":
    sys.exit(main())
