#!/usr/bin/env python3
"""Package trace ladder fit."""

import argparse
import pathlib
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares, nnls

HERE = pathlib.Path(__file__).resolve().parent
NETLIST = HERE / "trace12mm.sp"

SECTIONS = 24
LENGTH_MM = 12.0
R_DC_PER_MM = 5.0
L_PER_MM = 0.35e-9
C_PER_MM = 0.14e-12
TAN_DELTA = 0.02
REFERENCE_OHM = 50.0

# Loss of the trace alone in dB, 100 ohm differential reference
TARGETS_HZ = np.array([62.5e6, 250e6, 1e9, 2e9])
TARGETS_DB = np.array([4.5, 5.0, 6.0, 7.2])
TARGET_WEIGHTS = np.array([1.0, 1.0, 5.0, 1.0])
TOLERANCE_1G_DB = 0.2

# Branch corners, about a decade apart for the dielectric and a factor of 6 for the skin
SKIN_CORNERS_HZ = np.array([60e6, 400e6, 2.5e9])
DIELECTRIC_CORNERS_HZ = np.array([30e6, 300e6, 3e9])
DIELECTRIC_BAND_HZ = (30e6, 5e9)


# Sweep variants: lengths that keep the 12 mm trace's line per mm, and a skin-dominated 12 mm trace
SECTION_MM = LENGTH_MM / SECTIONS
SWEEP_LENGTHS_MM = (8, 10, 14, 16)
SKIN_R_DC_OHM = 1.0
SKIN_VARIANT_CORNERS_HZ = np.array([5e6, 20e6, 80e6, 320e6, 1.28e9, 5.12e9, 20.48e9])
SKIN_SHAPE_BAND_HZ = (20e6, 5e9)


@dataclass(frozen=True)
class Trace:
    name: str
    length_mm: float
    r_dc_per_mm: float
    skin_corners_hz: tuple
    skin_dominated: bool = False

    @property
    def sections(self):
        return int(round(self.length_mm / SECTION_MM))

    @property
    def netlist_path(self):
        return HERE / f"{self.name}.sp"


NORMAL = Trace("trace12mm", LENGTH_MM, R_DC_PER_MM, tuple(SKIN_CORNERS_HZ))


def variants():
    found = {NORMAL.name: NORMAL}
    for length in SWEEP_LENGTHS_MM:
        found[f"trace{length}mm"] = Trace(f"trace{length}mm", float(length), R_DC_PER_MM, tuple(SKIN_CORNERS_HZ))
    found["trace12mm_skin"] = Trace("trace12mm_skin", LENGTH_MM, SKIN_R_DC_OHM / LENGTH_MM,
                                    tuple(SKIN_VARIANT_CORNERS_HZ), skin_dominated=True)
    return found


def fit_dielectric(trace=NORMAL):
    frequency = np.geomspace(*DIELECTRIC_BAND_HZ, 60)
    total_c = C_PER_MM * trace.length_mm

    # solve branch capacitances for constant loss
    columns = [1.0 / (1.0 + 1j * frequency / corner) for corner in DIELECTRIC_CORNERS_HZ]
    matrix = np.array([column.imag for column in columns]).T
    branch_c, _ = nnls(matrix, -total_c * TAN_DELTA * np.ones_like(frequency))

    # hold the nominal capacitance at 1 GHz
    relaxed = sum(c * (1.0 / (1.0 + 1j * 1e9 / corner)).real for c, corner in zip(branch_c, DIELECTRIC_CORNERS_HZ))
    return total_c - relaxed, branch_c


def section_impedance(frequency, skin_r, trace=NORMAL):
    omega = 2 * np.pi * frequency
    impedance = (trace.r_dc_per_mm * trace.length_mm + 1j * omega * L_PER_MM * trace.length_mm) / trace.sections
    for resistance, corner in zip(skin_r, trace.skin_corners_hz):
        ratio = 1j * frequency / corner
        impedance = impedance + (resistance / trace.sections) * ratio / (1.0 + ratio)
    return impedance


def section_admittance(frequency, base_c, branch_c, trace=NORMAL):
    omega = 2 * np.pi * frequency
    admittance = 1j * omega * base_c / trace.sections
    for capacitance, corner in zip(branch_c, DIELECTRIC_CORNERS_HZ):
        admittance = admittance + 1j * omega * (capacitance / trace.sections) / (1.0 + 1j * frequency / corner)
    return admittance


def ladder_sdd21(frequency, skin_r, base_c, branch_c, trace=NORMAL):
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    series = section_impedance(frequency, skin_r, trace)
    shunt = section_admittance(frequency, base_c, branch_c, trace)
    a = np.ones_like(frequency, dtype=complex)
    b = np.zeros_like(a)
    c = np.zeros_like(a)
    d = np.ones_like(a)

    # cascade series arm then shunt arm, section by section
    for _ in range(trace.sections):
        b = a * series + b
        d = c * series + d
        a = a + b * shunt
        c = c + d * shunt
    return 2.0 / (a + b / REFERENCE_OHM + c * REFERENCE_OHM + d)


def fit_skin(base_c, branch_c):
    def residual(skin_r):
        loss = -20 * np.log10(np.abs(ladder_sdd21(TARGETS_HZ, skin_r, base_c, branch_c)))
        return (loss - TARGETS_DB) * TARGET_WEIGHTS

    result = least_squares(residual, x0=[20.0, 20.0, 20.0], bounds=(0.0, 1e4), xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise RuntimeError(f"skin fit did not converge: {result.message}")
    return result.x


def skin_variant_resistances(trace, base_c, branch_c, target_db=-6.0):
    """Skin branches whose series resistance grows as sqrt(f), scaled to the target loss at 1 GHz."""
    from scipy.optimize import brentq

    # shape the branches to sqrt(f), each point weighted by its own size
    frequency = np.geomspace(*SKIN_SHAPE_BAND_HZ, 80)
    corners = np.asarray(trace.skin_corners_hz)
    ratio = (frequency[:, None] / corners[None, :]) ** 2
    columns = ratio / (1.0 + ratio) / np.sqrt(frequency)[:, None]
    shape, _ = nnls(columns, np.ones_like(frequency))

    # scale to the loss at 1 GHz
    def loss_error(scale):
        return 20 * np.log10(np.abs(ladder_sdd21([1e9], scale * shape, base_c, branch_c, trace)[0])) - target_db

    scale = brentq(loss_error, 1e-9, 1e-2, xtol=1e-15)
    return scale * shape


def netlist(skin_r, base_c, branch_c, trace=NORMAL):
    section_r = trace.r_dc_per_mm * trace.length_mm / trace.sections
    section_l = L_PER_MM * trace.length_mm / trace.sections
    section = f"{trace.name}_section"
    top = "trace12mm" if trace == NORMAL else trace.name
    if trace == NORMAL:
        title = ["* 12 mm package trace"]
    elif trace.skin_dominated:
        title = [f"* Skin-dominated 12 mm package trace, {SKIN_R_DC_OHM:g} ohm DC a conductor, for the sweep"]
    else:
        title = [f"* {trace.length_mm:g} mm package trace with the 12 mm trace's line per mm, for the sweep"]
    lines = title + [
        "* generated by channel/fit.py; edit the fit, not this file",
        "",
        f"* one {SECTION_MM:g} mm section of one conductor, referenced to ground",
        f".subckt {section} a b",
        f"r1 a s0 {section_r:.6g}  $ {trace.r_dc_per_mm:.4g} ohm/mm DC",
        f"l1 s0 s1 {section_l:.6g}  $ 0.35 nH/mm, the inductance above the skin corners",
    ]

    # skin branches
    if trace.skin_dominated:
        lines.append("* parallel R-L steps that add series resistance as sqrt(f), scaled to -6 dB at 1 GHz")
    else:
        lines.append("* parallel R-L steps that add series resistance near sqrt(f), fitted to the loss targets")
    for k, (resistance, corner) in enumerate(zip(skin_r, trace.skin_corners_hz)):
        branch_r = resistance / trace.sections
        branch_l = branch_r / (2 * np.pi * corner)
        tail = "b" if k == len(skin_r) - 1 else f"s{k + 2}"
        lines.append(f"rs{k + 1} s{k + 1} {tail} {branch_r:.6g}  $ corner {corner / 1e6:.0f} MHz")
        lines.append(f"ls{k + 1} s{k + 1} {tail} {branch_l:.6g}")

    # dielectric branches
    lines.append("* series R-C relaxations a decade apart that hold tan delta near 0.02 from 30 MHz to 5 GHz")
    lines.append(f"c1 b 0 {base_c / trace.sections:.6g}  $ with the branches, 0.14 pF/mm at 1 GHz")
    for k, (capacitance, corner) in enumerate(zip(branch_c, DIELECTRIC_CORNERS_HZ)):
        branch_cap = capacitance / trace.sections
        branch_res = 1.0 / (2 * np.pi * corner * branch_cap)
        lines.append(f"rd{k + 1} b d{k + 1} {branch_res:.6g}  $ corner {corner / 1e6:.0f} MHz")
        lines.append(f"cd{k + 1} d{k + 1} 0 {branch_cap:.6g}")
    lines += [f".ends {section}", ""]

    # two uncoupled ladders, so the odd mode is the 50 ohm line
    lines.append(f".subckt {top} inp inn outp outn")
    for side in ("p", "n"):
        for index in range(1, trace.sections + 1):
            start = f"in{side}" if index == 1 else f"{side}{index - 1}"
            end = f"out{side}" if index == trace.sections else f"{side}{index}"
            lines.append(f"x{side}{index} {start} {end} {section}")
    lines += [f".ends {top}", ""]

    # The lane and the benches instantiate the package trace as trace12mm, so a variant answers to that name
    # and drops in where its file replaces channel/trace12mm.sp.
    if trace != NORMAL:
        lines += ["* the lane's and the benches' name for the package trace",
                  ".subckt trace12mm inp inn outp outn",
                  f"xline inp inn outp outn {top}",
                  ".ends trace12mm", ""]
    return "\n".join(lines)


def fit_trace(trace=NORMAL):
    """Skin resistances and dielectric of a trace: fitted for 12 mm, scaled by length for the others."""
    base_c, branch_c = fit_dielectric(trace)
    if trace.skin_dominated:
        return skin_variant_resistances(trace, base_c, branch_c), base_c, branch_c
    normal_c, normal_branches = fit_dielectric()
    skin_r = fit_skin(normal_c, normal_branches) * (trace.length_mm / LENGTH_MM)
    return skin_r, base_c, branch_c


def main():
    parser = argparse.ArgumentParser(description="Fit the trace12mm ladder or one of its sweep variants and write its netlist.")
    parser.add_argument("--variant", choices=sorted(variants()), default=NORMAL.name)
    parser.add_argument("--output", type=pathlib.Path, help="netlist to write (default channel/VARIANT.sp)")
    args = parser.parse_args()
    trace = variants()[args.variant]
    output = args.output or trace.netlist_path

    # fit dielectric then skin branches
    skin_r, base_c, branch_c = fit_trace(trace)
    print(f"fit.py: {trace.name}, {trace.length_mm:g} mm in {trace.sections} sections", flush=True)
    print(f"fit.py: dielectric C0 = {base_c * 1e12:.4f} pF, branches "
          + ", ".join(f"{c * 1e15:.1f} fF" for c in branch_c), flush=True)
    print("fit.py: skin branches " + ", ".join(f"{r:.2f} ohm" for r in skin_r), flush=True)

    # report the fitted loss
    frequency = np.concatenate(([1e3], TARGETS_HZ))
    loss = -20 * np.log10(np.abs(ladder_sdd21(frequency, skin_r, base_c, branch_c, trace)))
    for f, value in zip(frequency, loss):
        print(f"fit.py: Sdd21 at {f / 1e6:9.4g} MHz = {-value:.3f} dB", flush=True)
    if trace.length_mm == LENGTH_MM and abs(loss[TARGETS_HZ.tolist().index(1e9) + 1] - 6.0) > TOLERANCE_1G_DB:
        sys.exit("fit.py: loss at 1 GHz is outside 6.0 +-0.2 dB")

    output.write_text(netlist(skin_r, base_c, branch_c, trace))
    print(f"fit.py: wrote {output}", flush=True)


if __name__ == "__main__":
    main()
