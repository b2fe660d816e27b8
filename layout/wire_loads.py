"""Writes cells/ldo.spice with the wire loads between leaves from the macro's extraction."""

import sys
from pathlib import Path

from wiring import wiring

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "build" / "signoff"

# net of the macro: the leaves' own nets that it joins
JOINS = {
    "vgate": [("ldo_core", "vgate"), ("ldo_pass", "vgate")],
    "vwell": [("ldo_core", "vwell"), ("ldo_pass", "vwell")],
    "ib_ea": [("ldo_core", "ib_ea"), ("ldo_bias", "ib_ea")],
    "ib_buf": [("ldo_core", "ib_buf"), ("ldo_bias", "ib_buf")],
    "ib_mlg": [("ldo_bias", "ib_mlg"), ("ldo_mlg", "ib")],
    "VREF": [("ldo_core", "vref")],
    "VOUT": [("ldo_core", "vout"), ("ldo_pass", "vout"), ("ldo_mlg", "vout")],
}

TEMPLATE = """\
* ldo: written by layout/wire_loads.py (make wires) from the extraction of the
* drawn macro, {macro}. The wire capacitance between leaves
* is the macro's figure for each net less what the leaves' own extractions carry.
* The extraction gives no resistance, so the line resistances are estimates.
.subckt ldo vin vss vout vref
XBODY vin vss vout vref sense ldo_body
XRS vout sense Rparasitic r=10
* sense line, own wire to the pin
.ends ldo

* everything but the sense line, so that a bench can open the loop there
.subckt ldo_body vin vss vout vref sense
XBIAS vin vss ib_ea ib_buf ib_mlg ldo_bias
XCORE vin vss sense vref ib_ea ib_buf gate_core well_core ldo_core
XPASS vin vss gate_pass well_pass drain ldo_pass
XMLG vin vss vout ib_mlg ldo_mlg

* lines between leaves, wiring from the macro's extraction
XRG gate_core gate_pass Rparasitic r=20
XCG gate_pass vss cparasitic c={vgate:.1f}f
XRW well_core well_pass Rparasitic r=20
XCWL well_pass vss cparasitic c={vwell:.1f}f
XCEA ib_ea vss cparasitic c={ib_ea:.1f}f
XCBUF ib_buf vss cparasitic c={ib_buf:.1f}f
XCMLG ib_mlg vss cparasitic c={ib_mlg:.1f}f
XCREF vref vss cparasitic c={VREF:.1f}f
XCS sense vss cparasitic c={VOUT:.1f}f
* the VOUT strap and the sense line, all put on the sense side
XRD drain vout Rparasitic r=0.05
* pass spine to the pin, estimated

* n-wells to substrate, which the extraction leaves out
XCWC well_core vss cparasitic c=30f
* core: 160 um2 and 51 um of edge
XCWP well_pass vss cparasitic c=55f
* pass: 414 um2 and 81 um of edge, the kit's ddnwpsub junction at 0.7 V
* (73 fF at 0 V)
.ends ldo_body
"""


def net_total(totals, net):
    """A net's wiring, with the pieces that a resistance extraction splits it into."""
    pieces = [value for name, value in totals.items() if name == net or name.startswith(net + "__")]
    if not pieces:
        raise KeyError(net)
    return sum(pieces)


def between_leaves(macro, leaves):
    loads = {}
    for net, parts in JOINS.items():
        inside = sum(net_total(leaves[cell], leaf_net) for cell, leaf_net in parts)
        between = net_total(macro, net) - inside
        if between < -0.5e-15:
            raise ValueError(f"{net}: the macro carries {-between * 1e15:.1f} fF less than its leaves")
        loads[net] = max(between, 0.0)
    return loads


def main(out):
    macro_path = SIGNOFF / "ldo_macro" / "netlists" / "ldo.spice"
    paths = {cell: SIGNOFF / cell / "netlists" / f"{cell}.spice"
             for cell in {cell for parts in JOINS.values() for cell, _ in parts}}
    missing = [str(path) for path in [macro_path, *paths.values()] if not path.is_file()]
    if missing:
        sys.exit(f"wire_loads: run signoff on the leaves and the macro first; missing {', '.join(missing)}")
    try:
        loads = between_leaves(wiring(str(macro_path)), {cell: wiring(str(path)) for cell, path in paths.items()})
    except KeyError as error:
        sys.exit(f"wire_loads: no net {error} in an extraction")
    except ValueError as error:
        sys.exit(f"wire_loads: {error}")
    text = TEMPLATE.format(macro=macro_path.relative_to(ROOT), **{net: value * 1e15 for net, value in loads.items()})
    Path(out).write_text(text)
    for net, value in loads.items():
        print(f"{net:8s} {value * 1e15:7.1f} fF")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "cells" / "ldo.spice")
