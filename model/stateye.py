"""Statistical eye with Gaussian noise and jitter."""

import argparse
from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr

from .pulse import SYMBOL_VALUES, compress, cursors, eye_centre_ps, sample_time_ps

BIN_MV = 0.25
PHASE_STEP_PS = 5.0
JITTER_NODES = 57
JITTER_SPAN = 7.0
TARGET_ERROR_RATIO = 1e-12


def isi_distribution(values, first):
    """Voltages and probabilities of sum_(j != 0) c_j a_j for equally likely levels, on a BIN_MV grid."""
    probability = np.array([1.0])
    low = 0.0
    for j, c in enumerate(values):
        if j == -first:
            continue
        offsets = np.round(c * SYMBOL_VALUES / BIN_MV).astype(int)
        shift = offsets.min()
        kernel = np.zeros(offsets.max() - shift + 1)
        np.add.at(kernel, offsets - shift, 0.25)
        probability = np.convolve(probability, kernel)
        low += shift * BIN_MV
    voltages = low + BIN_MV * np.arange(probability.size)
    keep = probability > 0
    return voltages[keep], probability[keep]


def error_ratio_at(params, boost, t_ps, thresholds, noise_mv):
    """Chance that a random symbol is misjudged at each of the three thresholds, at one instant and noise."""
    first, values, _ = cursors(params, boost, t_ps)
    main = values[-first]
    dc_outer = 0.5 * values.sum()
    isi, probability = isi_distribution(values, first)
    ratios = np.empty(3)
    for e in range(3):
        upper = compress(main * SYMBOL_VALUES[e + 1] + isi, params, boost, dc_outer)
        lower = compress(main * SYMBOL_VALUES[e] + isi, params, boost, dc_outer)
        if noise_mv > 0:
            below = ndtr((thresholds[e] - upper) / noise_mv)
            above = ndtr((lower - thresholds[e]) / noise_mv)
        else:
            below = (upper <= thresholds[e]).astype(float)
            above = (lower >= thresholds[e]).astype(float)
        ratios[e] = 0.25 * (probability @ below + probability @ above)
    return ratios


def jittered_error_ratio(params, boost, t_ps, thresholds):
    """Error ratio averaged over a Gaussian sampling instant of the corner's jitter."""
    sigma = params.jitter_ps_rms
    if sigma == 0:
        return error_ratio_at(params, boost, t_ps, thresholds, params.noise_mv_rms)
    offsets = np.linspace(-JITTER_SPAN, JITTER_SPAN, JITTER_NODES)
    weights = np.exp(-offsets ** 2 / 2)
    weights /= weights.sum()
    return sum(w * error_ratio_at(params, boost, t_ps + sigma * x, thresholds, params.noise_mv_rms)
               for w, x in zip(weights, offsets))


@dataclass
class Bathtub:
    times_ps: np.ndarray
    ratios: np.ndarray
    sampled_ps: tuple
    margins_ui: np.ndarray
    widths_ui: np.ndarray
    noise_mv_rms: float
    jitter_ps_rms: float

    @property
    def timing_margin_ui(self):
        return float(self.margins_ui.min())


def window(passing, index):
    """First and last index of the run of passing entries that holds index, or None where index fails."""
    passing = np.asarray(passing)
    if passing.ndim != 1 or passing.dtype != bool:
        raise ValueError("window needs a row of booleans")
    if not 0 <= index < passing.size:
        raise ValueError(f"index {index} is outside a row of {passing.size}")
    if not passing[index]:
        return None
    low = index
    while low > 0 and passing[low - 1]:
        low -= 1
    high = index
    while high < passing.size - 1 and passing[high + 1]:
        high += 1
    return low, high


def _open_span(times, open_phases, t):
    """Distance from t to the nearest closed phase, and the width of the open run holding t."""
    run = window(np.asarray(open_phases, dtype=bool), int(np.argmin(np.abs(times - t))))
    if run is None:
        return 0.0, 0.0
    left, right = run
    return min(t - times[left], times[right] - t), times[right] - times[left]


def bathtub(params, codes, target=TARGET_ERROR_RATIO):
    """Error ratio of each eye against sampling instant, and the timing margin of the trained phases.

    The margin is the distance from each phase's sampling instant to the nearest instant where the error
    ratio exceeds target, the worst over the three eyes and both phases, and zero where the trained instant
    is itself closed.
    """
    vt = params.vt_mv(codes.vt)
    thresholds = np.array([-vt, 0.0, vt])
    centre = eye_centre_ps(params, codes.boost)
    times = centre + np.arange(-params.ui_ps / 2, params.ui_ps / 2 + 1e-9, PHASE_STEP_PS)
    ratios = np.array([jittered_error_ratio(params, codes.boost, t, thresholds) for t in times])
    sampled = tuple(sample_time_ps(params, codes.boost, codes.delay, phase_b) for phase_b in (False, True))
    margins = np.full(3, np.inf)
    widths = np.full(3, np.inf)
    for e in range(3):
        open_phases = ratios[:, e] <= target
        for t in sampled:
            margin, width = _open_span(times, open_phases, t)
            margins[e] = min(margins[e], margin / params.ui_ps)
            widths[e] = min(widths[e], width / params.ui_ps)
    return Bathtub(times, ratios, sampled, margins, widths, params.noise_mv_rms, params.jitter_ps_rms)


def plot(tub, params, codes, path, run):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    centre = eye_centre_ps(params, codes.boost)
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for e, name in enumerate(("lower", "middle", "upper")):
        axes.semilogy((tub.times_ps - centre) / params.ui_ps, np.maximum(tub.ratios[:, e], 1e-30), label=name)
    for t in tub.sampled_ps:
        axes.axvline((t - centre) / params.ui_ps, color="grey", linestyle=":")
    axes.axhline(TARGET_ERROR_RATIO, color="black", linewidth=0.8)
    axes.set_ylim(1e-30, 1)
    axes.set_xlabel("sampling instant from the eye centre (UI)")
    axes.set_ylabel("symbol error ratio")
    axes.set_title(f"Model bathtub at {run}", fontsize=8)
    axes.text(0.02, 0.03, f"noise {tub.noise_mv_rms:g} mV rms, jitter {tub.jitter_ps_rms:g} ps rms, "
                          f"boost {codes.boost}, VT code {codes.vt}, delay {codes.delay}",
              transform=axes.transAxes, fontsize=7)
    axes.legend(fontsize=7, loc="center right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    from .emulate import Codes
    from .params import load_case
    from .pda import best_codes, inner_heights

    parser = argparse.ArgumentParser(description="Statistical eye and timing margin of a model case.")
    parser.add_argument("--case", required=True, help="model case file")
    parser.add_argument("--plot", help="write the bathtub to this PNG")
    parser.add_argument("--codes", help="boost,vt,delay to evaluate, such as training found (default: the codes "
                                        "of the largest peak-distortion margin)")
    parser.add_argument("--codes-from", default="", help="where the codes came from, for the plot")
    args = parser.parse_args(argv)
    params = load_case(args.case)
    if args.codes:
        try:
            boost, vt, delay = (int(x) for x in args.codes.split(","))
        except ValueError:
            raise SystemExit(f"stateye: --codes takes boost,vt,delay, got {args.codes!r}") from None
        codes = Codes(boost, vt, delay, (16,) * 6)
        print(f"stateye: {params.corner}, given codes: boost {boost}, VT {vt}, delay {delay}", flush=True)
    else:
        codes = best_codes(params)
        print(f"stateye: {params.corner}, codes of the largest peak-distortion margin: boost {codes.boost}, "
              f"VT {codes.vt}, delay {codes.delay}", flush=True)
    margins = inner_heights(params, codes)["margins_mv"]
    print("stateye: peak-distortion margins about the thresholds " + " ".join(f"{m:.1f}" for m in margins)
          + " mV (lower, middle, upper)", flush=True)
    tub = bathtub(params, codes)
    print(f"stateye: assumed noise {tub.noise_mv_rms:.2f} mV rms and random jitter {tub.jitter_ps_rms:.2f} ps rms")
    print("stateye: open width at 1e-12 " + " ".join(f"{w:.3f}" for w in tub.widths_ui) + " UI")
    print(f"timing_margin_ui = {tub.timing_margin_ui:.4f}")
    if args.plot:
        source = params.sources.get("pulse_mv", "pulse source not stated").split(",")[0]
        codes_from = f"\ncodes {args.codes_from}" if args.codes_from else ""
        plot(tub, params, codes, args.plot, f"{params.corner}, case {args.case}\npulse from {source}{codes_from}")
        print(f"stateye: wrote {args.plot}")
    return tub


if __name__ == "__main__":
    main()
