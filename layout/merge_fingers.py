"""usage: python3 layout/merge_fingers.py EXTRACTED MERGED

Writes Magic's flat netlist of the pump again with the fingers of each device merged.
Fingers with the same model, gate, bulk, width and length between the same two nets become one
instance with m and mult equal to their count, so the kit's mismatch still scales as for separate
fingers. A dummy with every terminal on one net carries nothing and is left out. Every capacitor stays.
"""
import sys
from collections import OrderedDict

extracted, merged = sys.argv[1:3]
lines = open(extracted).read().replace("\n+", " ").splitlines()

groups = OrderedDict()
kept = []
for line in lines:
    words = line.split()
    if not words or not words[0].upper().startswith("X") or "fet_" not in line:
        kept.append(line)
        continue
    drain, gate, source, bulk, model = words[1:6]
    sizes = dict(word.split("=") for word in words[6:])
    if drain == gate == source == bulk:
        continue
    key = (model, tuple(sorted((drain, source))), gate, bulk, sizes["w"], sizes["l"])
    groups.setdefault(key, []).append((drain, source, sizes))


def number(text):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


devices = []
for k, ((model, _, gate, bulk, width, length), fingers) in enumerate(groups.items()):
    drain, source, _ = fingers[0]
    count = len(fingers)
    totals = dict.fromkeys(("ad", "pd", "as", "ps"), 0.0)
    for finger_drain, _, sizes in fingers:
        turned = finger_drain != drain
        for name in totals:
            side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if turned else name
            totals[name] += number(sizes[side]) / count
    junctions = " ".join(f"{name}={value:.6g}" for name, value in totals.items())
    multiplier = f" m={count} mult={count}" if count > 1 else ""
    devices.append(f"X{k} {drain} {gate} {source} {bulk} {model} {junctions} w={width} l={length}{multiplier}")

with open(merged, "w") as file:
    body = [line for line in kept if not line.startswith(".ends")]
    file.write("\n".join(body[:2] + devices + body[2:] + [".ends"]) + "\n")
