"""Eye diagram figure."""

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .waves import check_record  # noqa: E402

_COLOURS = ("tab:blue", "tab:green", "tab:orange", "tab:red")


def plot_eye(path, result, t, v, t_first, ui, levels, title):
    """Write a PNG of the folded eye over 2 UI with thresholds and sampling phase.

    Each trace runs from half a UI before its symbol to 1.5 UI after, so the
    symbol's own unit interval sits in the middle of the figure.
    """
    t, v = check_record(t, v)
    levels = np.asarray(levels, dtype=int)
    ui = float(ui)
    points = 200
    offsets = np.linspace(-0.5 * ui, 1.5 * ui, points)

    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)

    # draw one trace per symbol
    drawn = 0
    for k, level in enumerate(levels):
        times = t_first + k * ui + offsets
        if times[0] < t[0] or times[-1] > t[-1]:
            continue
        axes.plot((offsets + 0.5 * ui) / ui, np.interp(times, t, v) * 1e3,
                  color=_COLOURS[level], linewidth=0.6, alpha=0.5)
        drawn += 1
    if drawn == 0:
        plt.close(figure)
        raise ValueError("no symbol of the eye lies inside the record")

    # mark thresholds, widths and the sampling phase
    for e, threshold in enumerate(result.thresholds):
        axes.axhline(threshold * 1e3, color="black", linewidth=0.8, linestyle="--")
        span = result.width_spans[e]
        if span is not None:
            for shift in (0.5, 1.5):
                first = span[0] / ui + shift
                last = span[1] / ui + shift
                axes.plot([first, min(last, 2.0)], [threshold * 1e3] * 2, color="black", linewidth=2.5)
                if last > 2.0:
                    axes.plot([0.0, last - 2.0], [threshold * 1e3] * 2, color="black", linewidth=2.5)
    sampling = result.phase / ui + 0.5
    axes.axvline(sampling, color="purple", linewidth=1.0)

    axes.set_xlim(0.0, 2.0)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("differential voltage (mV)")
    heights = ", ".join(f"{height * 1e3:.0f}" for height in result.heights)
    widths = ", ".join(f"{width:.2f}" for width in result.widths)
    axes.set_title(f"{title}\nheights {heights} mV, widths {widths} UI", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
