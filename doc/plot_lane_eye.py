#!/usr/bin/env python3
"""Draws doc/lane_eye.png from a lane run's waveforms.

Usage: plot_lane_eye.py RUN_FOLDER [OUTPUT]. RUN_FOLDER is the lane bench's
run folder at tt (it holds lane.raw and lane_window.txt, whose last field is
the pattern time at which the lane's own time starts).
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lane import measure, spice  # noqa: E402

UI = 800e-12


def main(folder, output):
    folder = Path(folder)
    data = spice.read_raw(folder / "lane.raw")
    fields = (folder / "lane_window.txt").read_text().split()
    if len(fields) != 8:
        raise SystemExit(f"{folder / 'lane_window.txt'} is not a window record of this bench")
    _, _, vdd, origin, delay = (float(x) for x in fields[:5])
    first, count = int(fields[5]), int(fields[6])
    t = data["time"] + float(fields[7])
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.4), dpi=100, sharex=True, sharey=True)
    for n, axis in enumerate(axes.flat):
        summer = (data[f"v(xlane.sum{n}_p)"] - data[f"v(xlane.sum{n}_n)"]) * 1e3
        edges, labels = measure.labelled_edges(t, data[f"v(xlane.sck{n})"], data[f"v(xlane.xth.trk{n})"], vdd / 2,
                                               origin, delay, UI)
        edges = edges[(labels >= first) & (labels < first + count)]
        for edge in edges:
            keep = (t > edge - 1.2 * UI) & (t < edge + 0.4 * UI)
            axis.plot((t[keep] - edge) * 1e12, summer[keep], color="tab:blue", linewidth=0.4, alpha=0.35)
        axis.plot(np.zeros_like(edges), np.interp(edges, t, summer), ".", color="tab:red", markersize=2)
        axis.axvline(0, color="grey", linestyle=":")
        axis.set_title(f"summer {n} at slicer {n} clock", fontsize=9)
        axis.grid(True, alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("time from slicer clock (ps)")
    for axis in axes[:, 0]:
        axis.set_ylabel("differential (mV)")
    figure.suptitle(f"Transistor lane at {folder.name}, summer outputs over the compared window (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else ROOT / "doc" / "lane_eye.png")
