"""Writes the core's extraction with its resistance kept only on the supplies."""

import sys
from pathlib import Path

# The supplies carry the amplifier's and the buffer's load-tracking currents, so
# their resistance can decide stability. On the signal nets it moved no figure
# and tripled the run time, so each of those nets is merged into one node, and
# so is the reference filter's return, which carries no current: its resistance
# with 3.7 pF sits near 1 GHz, and kept, it stalled the hold bench's ramp.
KEEP = {"vss", "vin"}

# Only the metal's resistance is kept. Magic also gives well and substrate
# pieces from 1 kOhm to 1e11 Ohm, on which the sub-pA zero-load states lost
# their operating points, and milliohm pieces that add only matrix range; both
# are joined, as in an extraction of capacitance only.
METAL = (0.05, 1e3)


def base(node):
    return node.split("__")[0]


def nodes_of(fields):
    """Indices of the node fields of an element line: two for R and C, all but the model for X."""
    positional = [index for index in range(1, len(fields)) if "=" not in fields[index]]
    if fields[0][0] in "Rr" or fields[0][0] in "Cc":
        return positional[:2]
    return positional[:-1]


def joined_pieces(lines, keep, metal):
    """Each node of the kept nets that a resistor outside the metal's range joins to another, with the node
    that stands for both: the net's own name where it is among them."""
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "Rr" or line.startswith(("*", ".", "+")):
            continue
        a, b = (fields[index] for index in nodes_of(fields))
        if "0" in (a, b) or base(a) not in keep or metal[0] <= ohms(fields[nodes_of(fields)[1] + 1]) < metal[1]:
            continue
        a, b = root(a), root(b)
        if a != b:
            if b == base(b):
                a, b = b, a
            parent[b] = a
    return {node: root(node) for node in parent}


def ohms(text):
    scale = {"k": 1e3, "m": 1e-3, "meg": 1e6, "g": 1e9, "u": 1e-6}
    text = text.lower()
    for suffix in ("meg", "k", "m", "g", "u"):
        if text.endswith(suffix):
            return float(text[:-len(suffix)]) * scale[suffix]
    return float(text)


def reduce(lines, keep=KEEP, metal=METAL):
    """Lines of a netlist with every net outside keep merged into one node named as the net, and the kept
    nets' resistors outside the metal's range joined."""
    joined = joined_pieces(lines, keep, metal)
    out = []
    for line in lines:
        fields = line.split()
        if not fields or line.startswith(("*", ".", "+")):
            out.append(line.rstrip("\n"))
            continue
        kind = fields[0][0].upper()
        if kind not in "RCX":
            raise ValueError(f"unexpected element: {line.strip()}")
        indices = nodes_of(fields)
        ends = [fields[index] for index in indices]
        # Magic ties each floating piece to ground through 1e15 Ohm; such a tie stays
        if kind == "R" and "0" not in ends:
            if base(ends[0]) != base(ends[1]):
                raise ValueError(f"a resistor joins two nets: {line.strip()}")
            ends = [joined.get(end, end) for end in ends]
            if base(ends[0]) in keep and ends[0] != ends[1]:
                out.append(" ".join([fields[0], *ends, *fields[indices[1] + 1:]]))
            continue
        for index in indices:
            if base(fields[index]) not in keep:
                fields[index] = base(fields[index])
            else:
                fields[index] = joined.get(fields[index], fields[index])
        if kind == "C" and fields[indices[0]] == fields[indices[1]]:
            continue
        out.append(" ".join(fields))
    return out


def main(source, target):
    lines = Path(source).read_text().splitlines()
    if not any(line.startswith(".subckt") for line in lines):
        sys.exit(f"supplies: {source} holds no subcircuit")
    try:
        reduced = reduce(lines)
    except ValueError as error:
        sys.exit(f"supplies: {error}")
    kept = sum(1 for line in reduced if line[:1] in "Rr" and base(line.split()[1]) in KEEP)
    if kept == 0:
        sys.exit(f"supplies: {source} carries no resistance on {', '.join(sorted(KEEP))}")
    header = f"* written by layout/supplies.py from {source}: resistance on {', '.join(sorted(KEEP))} only"
    Path(target).write_text("\n".join([header, *reduced]) + "\n")
    print(f"supplies: {kept} resistors kept -> {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: supplies.py EXTRACTION OUT")
    main(sys.argv[1], sys.argv[2])
