"""Buffer inner loop in the whole regulator, opened at the feedback device's gate."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "layout"))

import measure  # noqa: E402
from wiring import wiring  # noqa: E402

CELLS = ROOT / "cells"
BLOCKS = ["ldo_ea", "ldo_shaper", "ldo_buffer_open"]

# extracted net names: prefix of the instance path, then the block that holds the net
PREFIXES = [("xbuf_xopen_", "ldo_buffer_open"), ("xea_", "ldo_ea"), ("xsh_", "ldo_shaper"),
            ("xbuf_", "ldo_core_open"), ("", "ldo_core_open")]
SUPPLIES = {"vin", "vss"}
NEEDED = [("ldo_core_open", "na"), ("ldo_buffer_open", "nrep"), ("ldo_buffer_open", "nx"),
          ("ldo_core_open", "vea"), ("ldo_core_open", "vgate"), ("ldo_core_open", "vwell")]

CORE_PORTS = "vin vss vout vref ib_ea ib_buf vgate vwell vss_ref"
DECK_INCLUDE = ".include cells/ldo.spice"


def subckt(text, name, where="netlist"):
    """The text of one subcircuit, from its .subckt line to its .ends line."""
    match = re.search(rf"^\.subckt {name}\s.*?^\.ends\b[^\n]*", text, flags=re.M | re.S | re.I)
    if not match:
        raise measure.MeasureError(f"{where}: no {name} subcircuit")
    return match.group(0)


def core_netlist(path):
    """The ldo_core subcircuit of the netlist that signoff simulates, or an error."""
    return core_netlist_text(Path(path).read_text(), path)


def core_netlist_text(text, where="netlist"):
    return subckt(text, "ldo_core", where)


def placed(name):
    """The block and net of an extracted net name; None for a supply or an unnamed net."""
    if name in SUPPLIES or name.startswith("net_"):
        return None
    for prefix, block in PREFIXES:
        if name.startswith(prefix):
            return block, name[len(prefix):]
    return None


def nodes(block_text):
    """Every node named on a device line of a subcircuit."""
    found = set()
    for line in block_text.splitlines()[1:]:
        fields = line.split()
        if fields and fields[0][0].lower() in "xmrcld":
            found.update(fields[1:])
    return found


def wire(block_text, loads, ground="vss"):
    """A subcircuit with a capacitor to ground on each loaded net."""
    missing = [net for net in loads if net not in nodes(block_text)]
    if missing:
        raise measure.MeasureError(f"extracted wiring on {', '.join(missing)}, which the schematic does not have")
    lines = [f"CWX_{net} {net} {ground} {value * 1e15:.3f}f" for net, value in sorted(loads.items())]
    head, end = block_text.rsplit("\n", 1)
    return head + "\n* extracted wiring\n" + "\n".join(lines) + "\n" + end if lines else block_text


def core_wiring(core_text, folder):
    """Each extracted net's wiring as (block, net): farads.

    Coupling to another net is counted to ground on both sides, which is what
    the inner loop sees where the other side is a supply or a slow node.
    """
    scratch = Path(folder) / "core_wiring.spice"
    scratch.write_text(core_text)
    loads = {}
    for name, value in wiring(str(scratch)).items():
        # the supplies come in pieces where they carry resistance
        where = placed(name.split("__")[0])
        if where:
            loads[where] = loads.get(where, 0.0) + value
    missing = [net for block, net in NEEDED if (block, net) not in loads]
    if missing:
        raise measure.MeasureError(f"no extracted wiring on {', '.join(missing)}")
    return loads


def open_core(core_text):
    """ldo_core with the buffer's inner loop brought out as na and fb."""
    text = re.sub(rf"^\.subckt ldo_core {CORE_PORTS}\s*$", f".subckt ldo_core_open {CORE_PORTS} na fb",
                  core_text, count=1, flags=re.M | re.I)
    text, count = re.subn(r"^(XBUF vin vss vea vgate vwell ib_buf) ldo_buffer\s*$",
                          r"\1 na fb ldo_buffer_open", text, flags=re.M | re.I)
    if not text.lower().startswith(".subckt ldo_core_open") or count != 1:
        raise measure.MeasureError("ldo_core: ports or buffer instance not as expected")
    return re.sub(r"^\.ends\b.*$", ".ends ldo_core_open", text, flags=re.M)


def open_body(cells_text):
    """The regulator's body with the core opened, every line between the leaves kept."""
    text = subckt(cells_text, "ldo_body", "cells/ldo.spice")
    text = re.sub(r"^\.subckt ldo_body vin vss vout vref sense\s*$",
                  ".subckt ldo_body_open vin vss vout vref sense na fb", text, count=1, flags=re.M)
    text, count = re.subn(r"^(XCORE .*) ldo_core\s*$", r"\1 na fb ldo_core_open", text, flags=re.M)
    if not text.startswith(".subckt ldo_body_open") or count != 1:
        raise measure.MeasureError("cells/ldo.spice: ldo_body's ports or core instance not as expected")
    return re.sub(r"^\.ends\b.*$", ".ends ldo_body_open", text, flags=re.M)


def drawn_cells(core_text, folder):
    """The core's blocks from their schematics, each loaded with its extracted wiring."""
    loads = core_wiring(core_text, folder)
    source = "\n".join((CELLS / f"{name}.spice").read_text()
                       for name in ("ldo_ea", "ldo_shaper", "ldo_buffer", "ldo_core"))
    parts = []
    for block in BLOCKS + ["ldo_core_open"]:
        text = open_core(subckt(source, "ldo_core", "cells")) if block == "ldo_core_open" else subckt(source, block, "cells")
        parts.append(wire(text, {net: value for (where, net), value in loads.items() if where == block}))
    return "\n\n".join(parts), loads


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    text = Path(netlist).read_text()
    loads = {}
    try:
        # a schematic core brings its blocks; a drawn one only their wiring
        if re.search(r"^\.subckt ldo_buffer_open ", text, flags=re.M | re.I):
            cells = open_core(core_netlist_text(text, netlist))
        else:
            cells, loads = drawn_cells(core_netlist_text(text, netlist), folder)
        cells += "\n\n" + open_body((CELLS / "ldo.spice").read_text())
    except measure.MeasureError as error:
        print(f"inner: {error}", file=sys.stderr)
        return 1
    Path(folder, "inner_cells.spice").write_text(cells + "\n")

    deck = (ROOT / "benches" / "inner.sp").read_text()
    if DECK_INCLUDE not in deck:
        print(f"inner: benches/inner.sp has no '{DECK_INCLUDE}'", file=sys.stderr)
        return 1
    title, body = deck.split("\n", 1)
    body = body.replace(DECK_INCLUDE, f".include {header}\n.include {netlist}\n.include inner_cells.spice")
    Path(folder, "inner_run.sp").write_text(title + "\n" + body)
    try:
        measure.run_logged(["ngspice", "-b", "inner_run.sp"], folder, "inner_run.log")
    except measure.RunError as error:
        print(f"inner: {error}", file=sys.stderr)
        return 1
    try:
        figures = measure.inner_figures(folder)
    except measure.MeasureError as error:
        print(f"guard: {error}", file=sys.stderr)
        return 1
    for (block, net), value in sorted(loads.items()):
        if (block, net) in NEEDED:
            print(f"wire_{net}_ff = {value * 1e15:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
