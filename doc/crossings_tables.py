"""usage: python3 doc/crossings_tables.py [FOLDER]

Prints the results tables of doc/crossings.md from the summaries that benches/crossings.sh leaves in FOLDER
(build/crossings): one table a crossing, with every row that signoff judged and the figures that no row holds.
"""
import re
import sys
from pathlib import Path

crossings = ["slow_cold", "fast_hot", "ss_lowrc", "ff_highrc"]
benches = ["oscillator", "startup", "quadrature", "coldtap", "divider", "pfd_pump", "idle", "pump", "regulator",
           "model"]
# figures without a row here, with the reason
unjudged = {
    "pfd_pump": (["static_phase_error_ps", "capture_offset_ps", "pole_mhz"], "nominal, the row takes samples"),
    "quadrature": (["spacing_error_deg"], "nominal, the stretch row takes samples"),
    "oscillator": (["band_step_max_pct"], "no row"),
}
# the regulator's figures that the plan budgets
regulator_figures = [("psrr_db_1mhz", "46 dB"), ("noise_nv_rthz", "8 nV/√Hz"),
                     ("phase_margin_light_deg", "60°"), ("phase_margin_heavy_deg", "60°"),
                     ("bandwidth_light_mhz", "60 MHz"), ("bandwidth_heavy_mhz", "60 MHz")]
row_pattern = re.compile(r"^row (\w+), (met|missed)(?: on the schematic)?: ([-+0-9.e]+) ?(\S*) \(([^)]*)\)")


def summary(folder, crossing, bench):
    path = folder / crossing / f"{bench}.summary"
    if not path.exists():
        sys.exit(f"{path} is missing; run sh benches/crossings.sh first")
    lines = path.read_text().splitlines()
    header = re.match(r"^== \S+ \S+ \(exit (\d+), (\d+) cpu seconds\)$", lines[0])
    if not header:
        sys.exit(f"{path}: no header line")
    return lines[1:], int(header.group(2))


def figures(lines):
    found = {}
    for line in lines:
        for name, value in re.findall(r"(\w+)=([-+0-9.e]+)", line):
            found.setdefault(name, value)
    return found


def table(folder, crossing):
    print(f"| Bench | Row or figure | Limit | Result | Status |")
    print("|---|---|---|---|---|")
    seconds = {}
    for bench in benches:
        lines, cpu = summary(folder, crossing, bench)
        seconds[bench] = cpu
        if bench == "regulator":
            found = {}
            for line in lines:
                match = re.match(r"^(\w+) *= *([-+0-9.eE]+)$", line)
                if match:
                    found.setdefault(match.group(1), float(match.group(2)))
            for name, budget in regulator_figures:
                if name not in found:
                    sys.exit(f"{crossing}: regulator figure {name} is missing")
                print(f"| regulator | {name} | {budget} | {found[name]:.4g} | plan's budget, no row |")
            continue
        seen = set()
        for line in lines:
            match = row_pattern.match(line)
            if not match or match.group(1) in seen:
                continue
            name, status, value, unit, limit = match.groups()
            # a row held at -40 C and 1.71 V repeats its plain row at a crossing that sets both
            if name.endswith("_cold") and name[:-5] in seen:
                continue
            seen.add(name)
            print(f"| {bench} | {name} | {limit} | {float(value):.4g} {unit} | {status} |".replace("  |", " |"))
        found = figures(lines)
        names, reason = unjudged.get(bench, ([], ""))
        for name in names:
            if name in found:
                print(f"| {bench} | {name} | none | {float(found[name]):.4g} | {reason} |")
    print()
    print("CPU seconds: " + ", ".join(f"{bench} {cpu}" for bench, cpu in seconds.items()) + ".")


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/crossings")
    for crossing in crossings:
        print(f"### {crossing}")
        print()
        table(folder, crossing)
        print()


main()
