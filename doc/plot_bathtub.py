#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^instant_measured_ps\s*=\s*(\S+)\s*$", re.MULTILINE)


def read_bathtub(path):
    lines = Path(path).read_text().splitlines()
    marks = {}
    for line in lines:
        if line.startswith("# ") and len(line.split()) == 3:
            _, name, value = line.split()
            marks[name] = float(value)
    table = np.loadtxt([line for line in lines if line and line[0] in "-0123456789"])
    if table.ndim != 2 or table.shape[1] != 6 or "predicted_instant_ps" not in marks:
        raise SystemExit(f"{path} is not a bathtub table of the model bench")
    return lines[0].lstrip("# "), marks, table


def lane_instant(folder):
    """The lane's measured sampling instant from the held pulse's peak, from the lane bench's output."""
    text = (Path(folder) / "command.log").read_text()
    found = FIGURE.search(text)
    if not found:
        raise SystemExit(f"{folder}/command.log holds no instant_measured_ps")
    return float(found.group(1))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the model bench's bathtub as a PNG.")
    parser.add_argument("model", help="the model bench's run folder at one corner (holds bathtub.txt)")
    parser.add_argument("--lane", help="the lane bench's run folder at the same corner, to mark its instant")
    parser.add_argument("--run", required=True, help="the run that made the table, named in the title")
    parser.add_argument("--output", default=str(ROOT / "doc" / "bathtub.png"))
    options = parser.parse_args(arguments)
    title, marks, table = read_bathtub(Path(options.model) / "bathtub.txt")
    phase = table[:, 0]
    figure, axis = plt.subplots(figsize=(7, 4.2), dpi=100)
    for slicer in range(4):
        axis.semilogy(phase, np.maximum(table[:, 1 + slicer], 1e-40), linewidth=0.7, alpha=0.5,
                      label=f"slicer {slicer}")
    axis.semilogy(phase, np.maximum(table[:, 5], 1e-40), color="black", linewidth=1.4, label="worst slicer")
    locked = {name[len("locked_"):-len("ppm_ps")]: value for name, value in marks.items() if name.startswith("locked_")}
    for offset, value in locked.items():
        axis.axvline(value, color="tab:green", linestyle="--", linewidth=0.8,
                     label=f"locked phase, {', '.join(f'{int(k):+d}' for k in locked)} ppm" if offset == next(iter(locked))
                     else None)
    axis.axvline(marks["predicted_instant_ps"], color="tab:blue", linestyle=":", label="model's instant at the code")
    if options.lane:
        axis.axvline(lane_instant(options.lane), color="tab:red", linestyle="-.", label="lane's measured instant")
    axis.axhline(1e-12, color="grey", linewidth=0.6)
    axis.set_ylim(1e-40, 1)
    axis.set_xlabel("slice 0 sampling phase from the held pulse's peak (ps)")
    axis.set_ylabel("BER at the data threshold")
    axis.grid(True, which="major", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title(f"{title.split(':')[0]} bathtub, model estimate, {options.run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(options.output)
    plt.close(figure)


if __name__ == "__main__":
    sys.exit(main())
