"""Peak-distortion budget of the three eyes at a corner."""

import argparse
from pathlib import Path

import numpy as np

from .blocks import PULSE_STEP_PS, ROOT, UI_PS, corner_header, progress, run_pulse, total_noise
from .pda import EYES, best_phase_heights, eye_at, worst_eye
from .params import CornerParams
from .pulse import cursors, eye_centre_ps

# figures that the pulse bench does not give, needed only to build the parameters
PLACEHOLDERS = dict(
    phase_code_ui={0: 0.0, 4: 0.0, 8: 0.0, 12: 0.0, 15: 0.0},
    phase_b_code8_ui=0.0,
    vt_full_scale_mv=1.0,
    vt_step_mv=1.0,
    trim_step_mv=1.0,
    offset_mv=0.0,
    offset_sigma_mv=0.0,
    jitter_ps_rms=0.0,
    clk_to_q_ps=1.0,
    aperture_ps=0.0,
)


def common_phase(params, boost):
    """Instant that maximises the smallest of the three heights, within half a UI of the eye centre."""
    centre = eye_centre_ps(params, boost)
    times = centre + np.arange(-params.ui_ps / 2, params.ui_ps / 2 + 1e-9, 5.0)
    worst = [eye_at(params, boost, t).heights.min() for t in times]
    return float(times[int(np.argmax(worst))])


def budget_rows(params):
    """One row a boost code: outer level, cursors and heights at the common best instant."""
    rows = []
    for boost in range(8):
        t = common_phase(params, boost)
        first, values, _ = cursors(params, boost, t)
        main = values[-first]
        isi = np.abs(np.delete(values, -first)).sum()
        eye = eye_at(params, boost, t)
        own, _ = best_phase_heights(params, boost)
        rows.append(dict(
            boost=boost,
            outer_mv=0.5 * values.sum() * (1 - params.compression[boost]),
            main_mv=main,
            pre_mv=_cursor(values, first, -1),
            post_mv=_cursor(values, first, 1),
            isi_peak_mv=isi / 2,
            phase_ui=(t - eye_centre_ps(params, boost)) / params.ui_ps,
            heights=eye.heights,
            own_heights=own,
        ))
    return rows


def _cursor(values, first, j):
    index = j - first
    return float(values[index]) if 0 <= index < values.size else 0.0


def print_budget(params, rows):
    print(f"Peak-distortion budget at {params.corner}, noise {params.noise_mv_rms:.2f} mV rms "
          f"(not in the heights)")
    print("boost  outer  main   pre1   post1  ISI peak  phase   lower  middle  upper   own best phase (mV)")
    for row in rows:
        heights = " ".join(f"{h:6.1f}" for h in row["heights"])
        own = " ".join(f"{h:6.1f}" for h in row["own_heights"])
        print(f"{row['boost']:5d} {row['outer_mv']:6.1f} {row['main_mv']:6.1f} {row['pre_mv']:6.1f} "
              f"{row['post_mv']:6.1f} {row['isi_peak_mv']:8.1f} {row['phase_ui']:+6.2f}  {heights}   {own}")
    best = max(rows, key=lambda row: row["heights"].min())
    worst = worst_eye(best["heights"])
    print(f"best_boost = {best['boost']}")
    print(f"pda_height_mv = {best['heights'].min():.2f}")
    print(f"pda_worst_eye = {worst}")
    print(f"isi_peak_mv = {best['isi_peak_mv']:.2f}")
    print(f"outer_level_mv = {best['outer_mv']:.2f}")
    print(f"The {EYES[worst]} eye is the smallest at boost {best['boost']}.")
    print(f"Against the architecture's budgets: outer level {best['outer_mv']:.1f} mV (200 to 300), residual ISI "
          f"{best['isi_peak_mv']:.1f} mV peak per eye (at most 40), noise {params.noise_mv_rms:.2f} mV rms (1.5), "
          f"eye height {best['heights'].min():.1f} mV (at least 70 at the slow corners, target 90).")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the peak-distortion budget of the three eyes.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--header", help="corner header (default: built from the corner table)")
    parser.add_argument("--netlist", help="netlist holding every transistor cell")
    parser.add_argument("--dir", help="run folder (default build/runs/model/budget_CORNER)")
    args = parser.parse_args(argv)
    directory = Path(args.dir or ROOT / "build" / "runs" / "model" / f"budget_{args.corner}").resolve()
    directory.mkdir(parents=True, exist_ok=True)
    header = args.header or corner_header(args.corner, directory)
    progress(f"pulse bench at {args.corner} in {directory}")
    pulses, compression, ctle_noise, _ = run_pulse(directory, header, args.netlist, [])
    params = CornerParams(corner=args.corner, pulse_step_ps=PULSE_STEP_PS, pulse_mv=pulses, compression=compression,
                          noise_mv_rms=total_noise(ctle_noise), ui_ps=UI_PS, **PLACEHOLDERS)
    print_budget(params, budget_rows(params))


if __name__ == "__main__":
    main()
