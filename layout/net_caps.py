import re
import sys
from collections import Counter

SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9}


def femtofarads(text):
    number, suffix = re.match(r"([-+0-9.eE]+)([a-zA-Z]*)", text).groups()
    return float(number) * SCALE.get(suffix[:1].lower(), 1e15)


def net_caps(netlist):
    # every capacitor counts in full on both of its nets, coupling included
    totals = Counter()
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if len(words) < 4 or not words[0].upper().startswith("C"):
                continue
            value = femtofarads(words[3])
            totals[words[1]] += value
            totals[words[2]] += value
    return totals


if __name__ == "__main__":
    totals = net_caps(sys.argv[1])
    values = []
    for net in sys.argv[2:]:
        values.append(totals[net])
        print(f"{net} = {totals[net]:.2f}")
    if len(values) > 1:
        mean = sum(values) / len(values)
        print(f"spread_percent = {100 * (max(values) - min(values)) / mean:.2f}")
