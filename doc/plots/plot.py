"""usage: python3 doc/plots/plot.py OSCILLATOR_LOG LOOP_FOLDER CORNER

Draws tuning_CORNER.png and lock_CORNER.png in doc/plots from run.log of the oscillator bench and the loop
bench's run folder at that corner.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

here = Path(__file__).parent


def tuning(log, corner):
    bands = []
    for line in Path(log).read_text(errors="replace").splitlines():
        found = re.match(r"band (\d+): ([\d.e+-]+) ([\d.e+-]+) ([\d.e+-]+) MHz", line)
        if found:
            bands.append([int(found.group(1))] + [float(value) for value in found.groups()[1:]])
    if len(bands) != 16:
        sys.exit(f"{log}: {len(bands)} bands found, 16 expected")

    window = [0.58, 0.69, 0.80]
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    for code, *frequencies in bands:
        axes.plot(window, frequencies, marker="o", markersize=3, linewidth=1, label=f"{code}" if code % 3 == 0 else None)
    axes.axhspan(500, 800, color="0.9", zorder=0)
    axes.set_xlabel("vctrl / vdd")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"ring tuning by band, schematic, {corner}", fontsize=10)
    axes.legend(title="band", fontsize=7, title_fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(here / f"tuning_{corner}.png")


def trajectory(path):
    edges = []
    for line in Path(path).read_text().splitlines():
        word, time, error = line.split()
        edges.append((float(time) * 1e9, float(error)))
    return edges


def lock(folder, corner):
    folder = Path(folder)
    settling = trajectory(folder / "settle" / "trajectory.txt")
    transistors = trajectory(folder / "closed" / "trajectory.txt")
    if len(settling) < 64 or len(transistors) < 11:
        sys.exit(f"{folder}: {len(settling)} and {len(transistors)} reference edges, 64 and 11 expected")

    control = []
    with open(folder / "settle" / "settle.txt") as record:
        names = record.readline().split()
        column = names.index("v(vctrl)")
        for index, line in enumerate(record):
            if index % 50 == 0:
                fields = line.split()
                control.append((float(fields[0]) * 1e9, float(fields[column])))

    # the transistor run is drawn from the settling run's first edge, so both steps start together
    offset = transistors[0][0] - settling[0][0]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    upper.plot([time for time, _ in settling], [error for _, error in settling], marker=".", markersize=3,
               linewidth=0.8, label="ring and divider behavioural")
    upper.plot([time - offset for time, _ in transistors], [error for _, error in transistors], marker=".",
               markersize=3, linewidth=0.8, label="all transistors")
    upper.axhspan(-50, 50, color="0.9", zorder=0)
    upper.set_ylabel("div − ref (ps)")
    upper.set_title(f"loop lock at N = 8, schematic, {corner}", fontsize=10)
    upper.legend(fontsize=7)
    lower.plot([time for time, _ in control], [value for _, value in control], linewidth=0.8)
    lower.set_ylabel("vctrl, settling run (V)")
    lower.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(here / f"lock_{corner}.png")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    tuning(sys.argv[1], sys.argv[3])
    lock(sys.argv[2], sys.argv[3])
