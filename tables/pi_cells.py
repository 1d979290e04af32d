#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "blocks" / "pi.sp"
CORNERS = ("tt", "slow", "fast")
CELLS = 32
STEP = 25.0  # ps
QUADRANT = CELLS * STEP
PERIOD = 3.2e-9


def read_widths(text):
    widths = {}
    for match in re.finditer(r"^Xcell_i(\d+) .* w=([0-9.]+)", text, re.M):
        widths[int(match.group(1))] = float(match.group(2))
    if sorted(widths) != list(range(CELLS)):
        sys.exit("pi_cells: no Xcell_i0 to Xcell_i31 in the netlist")
    return np.array([widths[k] for k in range(CELLS)])


def read_codes(path):
    # The pi_phase log lists the oi and oq crossing of every code it reads, codes 2 to 130 in turn.
    text = path.read_text()
    oi = [float(v) for v in re.findall(r"^toi\s*=\s*(\S+)", text, re.M)]
    oq = [float(v) for v in re.findall(r"^toq\s*=\s*(\S+)", text, re.M)]
    if len(oi) != 129 or len(oq) != 129 or min(oi + oq) <= 0:
        sys.exit(f"pi_cells: {path} does not hold 129 oi and oq crossings")
    index = np.arange(129)
    codes = index + 2
    return codes, (np.array(oi) - index * PERIOD) * 1e12, (np.array(oq) - index * PERIOD) * 1e12


def quadrant_curve(codes, oi, oq):
    # Every quadrant and both interpolators follow one curve of phase against the Y fraction,
    # because oq at code n is the I interpolator at n + 32 and the weights are symmetric.
    samples = [[] for _ in range(CELLS)]
    for code, ti, tq in zip(codes[:-1], oi[:-1], oq[:-1]):
        place = code % CELLS
        turn = (code // CELLS) * QUADRANT
        samples[place].append(ti - turn)
        samples[place].append(tq - turn - QUADRANT)
    curve = np.array([np.mean(s) for s in samples])
    return np.append(curve, curve[0] + QUADRANT) - curve[0]


def figures(phase):
    # DNL and INL of a 128-code sweep as the pi_phase bench takes them
    steps = np.diff(phase) / STEP - 1
    error = (phase[:-1] - phase[0] - np.arange(128) * STEP) / STEP
    error -= error.mean()
    return np.abs(steps).max(), np.abs(error).max()


def sweep(curve, fractions):
    quadrant = curve(fractions)
    return np.concatenate([quadrant[:-1] + q * QUADRANT for q in range(4)] + [[quadrant[0] + 4 * QUADRANT]])


def main():
    parser = argparse.ArgumentParser(description="Refit the pi current cells to pi_phase sweeps at every corner.")
    parser.add_argument("runs", nargs=3, metavar="RUN", help="pi_phase run folders at tt, slow and fast")
    parser.add_argument("--write", action="store_true", help="rewrite the cell widths in blocks/pi.sp")
    args = parser.parse_args()

    text = BLOCK.read_text()
    total = read_widths(text).sum()

    curves = []
    for corner, run in zip(CORNERS, args.runs):
        folder = Path(run) / "spec" / "pi_phase" / corner
        # the cells as the run simulated them, which need not be the present ones
        widths = read_widths((folder / "cells.spice").read_text())
        if not np.allclose(widths, widths[::-1]):
            sys.exit(f"pi_cells: the cells of the {corner} run are not symmetric")
        fractions = np.concatenate([[0.0], np.cumsum(widths)]) / widths.sum()
        codes, oi, oq = read_codes(folder / "run.log")
        curve = PchipInterpolator(fractions, quadrant_curve(codes, oi, oq))
        curves.append(curve)
        dnl, inl = figures(sweep(curve, fractions))
        spacing = np.mean(oq - oi) - QUADRANT
        print(f"{corner}: cells of the run, DNL {dnl:.2f} LSB, INL {inl:.2f} LSB (quadrant mean), oq - oi - 800 ps {spacing:+.2f} ps")

    # Invert the mean of the corners' curves for 32 equal steps, then make it symmetric.
    grid = np.linspace(0, 1, 2001)
    mean = np.mean([curve(grid) for curve in curves], axis=0)
    best = np.interp(np.linspace(mean[0], mean[-1], CELLS + 1), mean, grid)
    best = (best + 1 - best[::-1]) / 2
    for corner, curve in zip(CORNERS, curves):
        dnl, inl = figures(sweep(curve, best))
        print(f"{corner}: refitted cells DNL {dnl:.2f} LSB, INL {inl:.2f} LSB (predicted)")

    half = np.round(np.diff(best)[:CELLS // 2] * total, 3)
    new = np.concatenate([half, half[::-1]])
    print("widths:", " ".join(f"{w:.3f}" for w in new))
    if args.write:
        for k, width in enumerate(new):
            for side in ("i", "q"):
                text, count = re.subn(rf"^(Xcell_{side}{k} .* w=)[0-9.]+", rf"\g<1>{width:.3f}", text, flags=re.M)
                if count != 1:
                    sys.exit(f"pi_cells: no single Xcell_{side}{k} in blocks/pi.sp")
        BLOCK.write_text(text)


if __name__ == "__main__":
    main()
