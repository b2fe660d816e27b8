"""Pass device's drop at 5 mA pin to pin on its extraction, beside its own schematic in the same deck."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "layout"))

import measure  # noqa: E402
import wire_loads  # noqa: E402

SCHEMATIC = ROOT / "cells" / "ldo_pass.spice"

# The well sits 0.3 V below VIN, as the buffer holds it near 5 mA. The macro's
# straps from each pin to the pass spines carry only resistance, so they stand
# as one resistor a side: the macro's pin-to-finger resistance less the pass
# cell's own, each from its extraction with resistance.
DECK = """* ldo_pass drop at 5 mA pin to pin, extraction and schematic
.include {header}
.include {netlist}
.include ldo_pass_schematic.spice

VIN vin_pin 0 1.0
VGATE vgate 0 0.15
VWELL vwell 0 0.7
RTOPIN vin_pin vin_ext {top_vin:.6g}
XEXT vin_ext 0 vgate vwell vout_ext ldo_pass
RTOPOUT vout_ext vout_pin {top_vout:.6g}
IEXT vout_pin 0 5m
XSCH vin_pin 0 vgate vwell vout_sch ldo_pass_schematic
ISCH vout_sch 0 5m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vsd_ext = v(vin_pin) - v(vout_pin)
let vsd_sch = v(vin_pin) - v(vout_sch)
wrdata pass_op vsd_ext vsd_sch
.endc
.end
"""


def renamed_schematic(text):
    """The cell's schematic as ldo_pass_schematic, so that it can sit beside the extraction."""
    head = re.compile(r"^\.subckt\s+ldo_pass\b", re.M | re.I)
    tail = re.compile(r"^\.ends\s+ldo_pass\b", re.M | re.I)
    if len(head.findall(text)) != 1 or len(tail.findall(text)) != 1:
        raise measure.MeasureError("cells/ldo_pass.spice: no single ldo_pass subcircuit")
    text = head.sub(".subckt ldo_pass_schematic", text)
    return tail.sub(".ends ldo_pass_schematic", text)


def subcircuit(text, name):
    """One subcircuit of a netlist, from its .subckt line to its .ends."""
    found = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text, re.M | re.I | re.S)
    if not found:
        raise measure.MeasureError(f"no subcircuit {name} in the netlist")
    return found.group(0) + "\n"


def netlist_text(path):
    """A netlist with its .include files in place."""
    lines = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            lines.append(netlist_text(Path(path).parent / fields[1].strip("'\"")))
        else:
            lines.append(line)
    return "\n".join(lines)


def top_feed(folder, text):
    """Resistance of the macro's straps a side: its pin to MP's fingers less the pass cell's spine to them."""
    found = {}
    for cell, pins in (("ldo", {"vin": "VIN", "vout": "VOUT"}), ("ldo_pass", {"vin": "vin", "vout": "vout"})):
        path = Path(folder, f"feed_{cell}.spice")
        path.write_text(subcircuit(text, cell))
        try:
            found[cell] = wire_loads.feed(path, pins)
        except ValueError as error:
            raise measure.MeasureError(f"{cell}: {error}")
    top = {net: found["ldo"][net] - found["ldo_pass"][net] for net in ("vin", "vout")}
    for net, value in top.items():
        if value < -1e-3:
            raise measure.MeasureError(f"{net}: the macro's feed is {-value * 1e3:.1f} mOhm below the pass cell's")
    return {net: max(value, 1e-6) for net, value in top.items()}


def figures(folder):
    """Drop of the extraction, and its excess over the schematic's, in mV."""
    table = measure.read_table(os.path.join(folder, "pass_op"), ["vsd_ext", "vsd_sch"])
    extracted = measure.scalar(table, "vsd_ext")
    schematic = measure.scalar(table, "vsd_sch")
    for name, value in (("extraction", extracted), ("schematic", schematic)):
        if not 0 < value < 1.0:
            raise measure.MeasureError(f"{name}: V_SD {value:.3f} V, not a conducting pass device")
    return {"vsd_mv": extracted * 1e3, "vsd_schematic_mv": schematic * 1e3,
            "vsd_wiring_mv": (extracted - schematic) * 1e3}


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        Path(folder, "ldo_pass_schematic.spice").write_text(renamed_schematic(SCHEMATIC.read_text()))
        top = top_feed(folder, netlist_text(netlist))
        Path(folder, "pass_run.sp").write_text(DECK.format(header=header, netlist=netlist, top_vin=top["vin"],
                                                           top_vout=top["vout"]))
        measure.run_logged(["ngspice", "-b", "pass_run.sp"], folder, "pass_run.log")
        values = figures(folder)
        values["top_feed_mohm"] = (top["vin"] + top["vout"]) * 1e3
    except measure.MeasureError as error:
        print(f"pass: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
