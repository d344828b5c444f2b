"""usage: python3 doc/plots/phase_noise.py TABLE CORNER

Generator of doc/plots/phase_noise_CORNER.png, the loop model's phase noise at 800 MHz by source, from the table
that `build/model/comring_model noise FIT` prints for that corner's fit. The noise is an estimate and the plot
says so.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

here = Path(__file__).parent


def read(table):
    names = None
    rows = []
    for line in Path(table).read_text().splitlines():
        if line.startswith("# frequency_hz"):
            names = line[1:].split()[1:-1]
        elif line and not line.startswith("#"):
            rows.append([float(word) for word in line.split()])
    if not names or not rows:
        sys.exit(f"{table}: no phase noise table")
    if any(len(row) != len(names) + 1 for row in rows):
        sys.exit(f"{table}: a row does not match the header's {len(names)} columns")
    return names, rows


def draw(table, corner):
    names, rows = read(table)
    frequency = [row[0] for row in rows]
    figure, axes = plt.subplots(figsize=(5.4, 3.8), dpi=100)
    for column, name in enumerate(names, start=1):
        style = {"color": "black", "linewidth": 1.6} if name == "total" else {"linewidth": 1}
        axes.semilogx(frequency, [row[column] for row in rows], label=name, **style)
    axes.axvspan(10e3, 50e6, color="0.93", zorder=0)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"phase noise at 800 MHz, loop model estimate, {corner}", fontsize=10)
    axes.legend(fontsize=7)
    axes.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(here / f"phase_noise_{corner}.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    draw(sys.argv[1], sys.argv[2])
