"""Pass device's drop at 5 mA on its extraction, beside its own schematic in the same deck."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

SCHEMATIC = ROOT / "cells" / "ldo_pass.spice"

# The well sits 0.3 V below VIN, as the buffer holds it near 5 mA.
DECK = """* ldo_pass drop at 5 mA, extraction and schematic
.include {header}
.include {netlist}
.include ldo_pass_schematic.spice

VIN vin 0 1.0
VGATE vgate 0 0.15
VWELL vwell 0 0.7
XEXT vin 0 vgate vwell vout_ext ldo_pass
XSCH vin 0 vgate vwell vout_sch ldo_pass_schematic
IEXT vout_ext 0 5m
ISCH vout_sch 0 5m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vsd_ext = v(vin) - v(vout_ext)
let vsd_sch = v(vin) - v(vout_sch)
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
        Path(folder, "pass_run.sp").write_text(DECK.format(header=header, netlist=netlist))
        measure.run_logged(["ngspice", "-b", "pass_run.sp"], folder, "pass_run.log")
        values = figures(folder)
    except measure.MeasureError as error:
        print(f"pass: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
