"""Writes the core's extraction with its resistance kept only on the supplies."""

import sys
from pathlib import Path

# The supplies carry the amplifier's and the buffer's load-tracking currents, so
# their resistance can decide stability. On the signal nets it moved no figure
# and tripled the run time, so each of those nets is merged into one node.
KEEP = {"vss", "vin", "vss_ref"}


def base(node):
    return node.split("__")[0]


def nodes_of(fields):
    """Indices of the node fields of an element line: two for R and C, all but the model for X."""
    positional = [index for index in range(1, len(fields)) if "=" not in fields[index]]
    if fields[0][0] in "Rr" or fields[0][0] in "Cc":
        return positional[:2]
    return positional[:-1]


def reduce(lines, keep=KEEP):
    """Lines of a netlist with every net outside keep merged into one node named as the net."""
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
            if base(ends[0]) in keep:
                out.append(line.rstrip("\n"))
            continue
        for index in indices:
            if base(fields[index]) not in keep:
                fields[index] = base(fields[index])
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
