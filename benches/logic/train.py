"""Training of a group of lanes on the model at a corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.logic import sim  # noqa: E402
from model.params import load_case, save_case  # noqa: E402

TRIM_NAMES = ("ap", "az", "an", "bp", "bz", "bn")


def train(params, seed, lanes=8, lane0_offsets_mv=None, run_dir=None):
    """Run the normal start on CornerParams and return what training found.

    train_us runs from the release of reset to every lane trained or flagged, in simulated time, and is None
    when training had not ended by the bench's limit. trace holds the codes that the model applied to every
    received word, one row a lane, 4 ns a word.
    """
    if run_dir is None:
        raise ValueError("train needs a run folder")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    # write the corner's parameters where the simulation reads them
    case_path = run_dir / "params.json"
    save_case(params, case_path, note=f"training run at {params.corner}, seed {seed}")
    from model.emulate import draw_offsets

    offsets = draw_offsets(params, seed, lanes)
    if lane0_offsets_mv is not None:
        if len(lane0_offsets_mv) != len(TRIM_NAMES):
            raise ValueError(f"lane0_offsets_mv needs six values ({' '.join(TRIM_NAMES)}), got {lane0_offsets_mv!r}")
        offsets[0] = tuple(float(x) for x in lane0_offsets_mv)
    config = sim.normal_config(case_path, params, seed, lanes, offsets)
    config["user_us"] = 0
    config["trace"] = True

    build_dir = sim.build(run_dir / "build", lanes=lanes)
    result = sim.run(config, run_dir / "normal_start", build_dir)

    with np.load(result["trace"]) as stored:
        trace = {name: stored[name] for name in stored.files}
    codes = [
        {"boost": c["boost"], "vt": c["vt"], "delay": c["delay"], **dict(zip(TRIM_NAMES, c["trims"]))}
        for c in result["codes"]
    ]
    return {
        "corner": params.corner,
        "seed": seed,
        "train_us": result["train_us"],
        "train_done": result["train_done"],
        "lanes_trained": int(sum(ok and not flag for ok, flag in zip(result["lane_ok"], result["lane_flag"]))),
        "lane_flag": result["lane_flag"],
        "codes": codes,
        "offsets_mv": config["offsets_mv"],
        "trace": trace,
        "cpu_s": result["cpu_s"],
    }


def plot(result, title, path):
    """VT, delay and boost codes of each lane against time."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trace = result["trace"]
    words = trace["vt"].shape[1]
    time_us = np.arange(words) * float(trace["word_ns"]) / 1000
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5), dpi=80)
    for name, axis in zip(("vt", "delay", "boost"), axes):
        for lane in range(trace[name].shape[0]):
            axis.step(time_us, trace[name][lane], where="post", linewidth=0.8, label=f"lane {lane}")
        axis.set_ylabel(f"{name} code")
        axis.grid(alpha=0.3)
    axes[0].legend(ncol=4, fontsize=7, loc="upper right")
    axes[-1].set_xlabel("time from reset (us)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Train 8 lanes on the model and plot their codes.")
    parser.add_argument("--case", required=True, help="model case at the corner")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--lanes", type=int, default=8)
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--plot", help="write the code trace here")
    args = parser.parse_args()

    params = load_case(args.case)
    print(f"training {args.lanes} lanes on {args.case} at {params.corner}, seed {args.seed}", flush=True)
    result = train(params, args.seed, args.lanes, run_dir=args.dir)
    for lane, codes in enumerate(result["codes"]):
        state = "flagged" if result["lane_flag"][lane] else "trained"
        trims = " ".join(f"{name} {codes[name]}" for name in TRIM_NAMES)
        print(f"lane {lane}: {state}, boost {codes['boost']}, vt {codes['vt']}, delay {codes['delay']}, {trims}")
    train_us = result["train_us"]
    print(f"train_us = {train_us:.1f}" if train_us is not None else "training did not end")
    print(f"lanes_trained = {result['lanes_trained']}")
    if args.plot:
        took = f"{train_us:.1f} us" if train_us is not None else "not finished"
        title = (f"make train: codes of the logic trained on the model, {Path(args.case).name} ({params.corner}), "
                 f"seed {args.seed}\n{result['lanes_trained']} of {args.lanes} lanes trained, {took}")
        plot(result, title, args.plot)
        print(f"wrote {args.plot}")
    return 0 if train_us is not None else 1


if __name__ == "__main__":
    sys.exit(main())
