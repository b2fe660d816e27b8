"""Wiring capacitance of each net in an extracted netlist, coupling counted on both sides."""

import sys
from collections import defaultdict

SUFFIX = {"f": 1e-15, "a": 1e-18, "p": 1e-12}


def farads(text):
    text = text.lower().rstrip("f") if text.lower().endswith("ff") else text.lower()
    if text[-1] in SUFFIX:
        return float(text[:-1]) * SUFFIX[text[-1]]
    return float(text)


def wiring(path):
    total = defaultdict(float)
    for line in open(path):
        fields = line.split()
        if len(fields) >= 4 and fields[0][0].lower() == "c":
            value = farads(fields[3])
            total[fields[1]] += value
            total[fields[2]] += value
    return total


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ldo_core/netlists/ldo_core.spice"
    nets = sys.argv[2:]
    total = wiring(path)
    for net in nets or sorted(total, key=total.get, reverse=True):
        print(f"{net:12s} {total.get(net, 0.0) * 1e15:7.2f} fF")
