"""usage: python3 doc/pump_compare.py SCHEMATIC_RUN EXTRACTED_RUN

Prints the markdown table of doc/pump_layout.md that sets the schematic pump beside the extracted one.
Each RUN is a build/signoff folder holding the comring and comring_pump runs of one make check.
"""
import csv
import json
import sys
from pathlib import Path

corners = ["tt", "ss", "ff"]


def values(run, config):
    table = {}
    with open(Path(run) / config / "spec" / "values.csv") as file:
        for row in csv.DictReader(file):
            table.setdefault((row["row"], row["where"].split()[0]), []).append(float(row["value"]))
    return table


def fit(run, corner):
    entries = {}
    for line in (Path(run) / "comring" / "spec" / "model" / corner / "comring.fit").read_text().splitlines():
        words = line.split()
        if words and not line.startswith("#"):
            try:
                entries[words[0]] = [float(word) for word in words[1:]]
            except ValueError:
                pass
    return entries


def figures(run, config):
    return json.loads((Path(run) / config / "report.json").read_text())["figures"]


def row(label, unit, read, digits):
    cells = []
    for corner in corners:
        for run in runs:
            try:
                cells.append(f"{read(run, corner):.{digits}f}")
            except (KeyError, FileNotFoundError, IndexError):
                cells.append("not run")
    print(f"| {label} ({unit}) | " + " | ".join(cells) + " |")


runs = sys.argv[1:3]
loop = {run: values(run, "comring") for run in runs}
pump = {run: values(run, "comring_pump") for run in runs}
fits = {(run, corner): fit(run, corner) for run in runs for corner in corners}

print("| quantity | " + " | ".join(f"{corner} {view}" for corner in corners for view in ("schematic", "extracted")) + " |")
print("|---|" + "---|" * 6)
row("pulse-response pole", "MHz", lambda run, corner: fits[run, corner]["pump_pole"][0] / 1e6, 1)
row("up/down match, worst", "%", lambda run, corner: max(pump[run]["pump_current_match", corner]), 2)
row("net charge a cycle, trim 0", "aC", lambda run, corner: fits[run, corner]["pump_net_charge"][0] * 1e18, 0)
row("net charge a cycle, trim 31", "aC", lambda run, corner: fits[run, corner]["pump_net_charge"][-1] * 1e18, 0)
row("static phase error, worst sample", "ps", lambda run, corner: max(loop[run]["static_phase_error", corner]), 1)
row("reference spur", "dBc", lambda run, corner: max(loop[run]["ref_spur", corner]), 1)
row("phase margin, model", "deg", lambda run, corner: min(loop[run]["phase_margin", corner]), 1)
wiring = figures(runs[1], "comring_pump").get("comring_pump.wiring_fF")
area = figures(runs[1], "comring_pump").get("comring_pump.area_um2")
print()
print(f"Extracted wiring capacitance (comring_pump.wiring_fF): {wiring:.0f} fF. Drawn area (comring_pump.area_um2): {area:.0f} µm².")
