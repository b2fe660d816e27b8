"""Buffer inner loop on the buffer's schematic, loaded with the drawn core's extracted wiring."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "layout"))

import measure  # noqa: E402
from wiring import wiring  # noqa: E402

# buffer nets and their names in the extracted core
NETS = {"na": "xbuf_na", "nrep": "xbuf_xopen_nrep", "nx": "xbuf_xopen_nx",
        "vea": "vea", "vgate": "vgate", "vwell": "vwell"}


def core_netlist(path):
    """The ldo_core subcircuit of the netlist that signoff simulates, or an error."""
    return core_netlist_text(Path(path).read_text(), path)


def core_netlist_text(text, where="netlist"):
    match = re.search(r"^\.subckt ldo_core .*?^\.ends", text, flags=re.M | re.S | re.I)
    if not match:
        raise measure.MeasureError(f"{where}: no ldo_core subcircuit")
    return match.group(0)


def loaded_buffer(core_text, folder):
    """A copy of the buffer cell with each net's extracted wiring to ground.

    Coupling to another net is counted to ground on both sides, which is what
    the inner loop sees where the other side is a supply or a slow node.
    """
    folder = Path(folder)
    scratch = folder / "core_wiring.spice"
    scratch.write_text(core_text)
    total = wiring(str(scratch))
    missing = [name for name in NETS.values() if name not in total]
    if missing:
        raise measure.MeasureError(f"no extracted wiring on {', '.join(missing)}")
    lines = [f"CWX_{net} {net} vss {total[name] * 1e15:.3f}f" for net, name in NETS.items()]
    buffer = (ROOT / "cells" / "ldo_buffer.spice").read_text()
    end = ".ends ldo_buffer_open"
    if end not in buffer:
        raise measure.MeasureError("cells/ldo_buffer.spice: no ldo_buffer_open")
    buffer = buffer.replace(end, "* extracted wiring\n" + "\n".join(lines) + "\n" + end)
    (folder / "buffer_loaded.spice").write_text(buffer)
    return {net: total[name] for net, name in NETS.items()}


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    # a schematic core brings the buffer's own cell; a drawn one only its wiring
    schematic = re.search(r"^\.subckt ldo_buffer_open ", Path(netlist).read_text(), flags=re.M | re.I)
    loads = {}
    if not schematic:
        try:
            loads = loaded_buffer(core_netlist(netlist), folder)
        except measure.MeasureError as error:
            print(f"inner: {error}", file=sys.stderr)
            return 1
    deck = (ROOT / "benches" / "inner.sp").read_text()
    include = ".include cells/ldo_buffer.spice"
    if include not in deck:
        print("inner: benches/inner.sp does not include the buffer", file=sys.stderr)
        return 1
    title, body = deck.split("\n", 1)
    buffer = "" if schematic else "\n.include buffer_loaded.spice"
    body = body.replace(include, f".include {header}\n.include {netlist}{buffer}")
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
    for net, value in loads.items():
        print(f"wire_{net}_ff = {value * 1e15:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
