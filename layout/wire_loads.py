"""Writes cells/ldo.spice with the wire loads between leaves from the macro's extraction."""

import sys
from pathlib import Path

import numpy as np

from wiring import farads, wiring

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
* drawn macro with resistance, {macro}.
* The wire capacitance between leaves is the macro's figure for each net less
* what the leaves' own extractions carry; the part of it that couples to VIN is
* written between vin and the net. The pass feed is the resistance from each pin
* to MP's fingers at equal finger currents, array included, because the pass
* device's own extraction here carries capacitance only. The core's supply lines
* are the resistance from each pin to its transistors at equal currents, less
* the share that the core's own extraction carries; the bias and the generator
* draw under a microampere, so their lines are left out. The reference filter's
* return carries no current and joins the VSS pin.
.subckt ldo vin vss vout vref
XBODY vin vss vout vref sense ldo_body
XRS vout sense Rparasitic r=10
* sense line, own wire to the pin, estimated
.ends ldo

* everything but the sense line, so that a bench can open the loop there
.subckt ldo_body vin vss vout vref sense
XBIAS vin vss ib_ea ib_buf ib_mlg ldo_bias
XCORE core_vin core_vss sense vref ib_ea ib_buf gate_core well_core vss ldo_core
XPASS feed_in vss gate_pass well_pass drain ldo_pass
XMLG vin vss vout ib_mlg ldo_mlg

* pass feed, pin to fingers
XRF vin feed_in Rparasitic r={r_vin:.4f}
XRD drain vout Rparasitic r={r_vout:.4f}

* the core's supply lines
XRCV core_vss vss Rparasitic r={core_vss:.3f}
XRCI vin core_vin Rparasitic r={core_vin:.3f}

* lines between leaves
XRG gate_core gate_pass Rparasitic r=20
XCG gate_pass vss cparasitic c={vgate:.2f}f
XRW well_core well_pass Rparasitic r=20
XCWL well_pass vss cparasitic c={vwell:.2f}f
XCEA ib_ea vss cparasitic c={ib_ea:.2f}f
XCBUF ib_buf vss cparasitic c={ib_buf:.2f}f
XCMLG ib_mlg vss cparasitic c={ib_mlg:.2f}f
XCREF vref vss cparasitic c={VREF:.2f}f
XCS sense vss cparasitic c={VOUT:.2f}f
* the VOUT strap and the sense line, all put on the sense side

* coupling from VIN
XKG vin gate_pass cparasitic c={k_vgate:.2f}f
XKW vin well_pass cparasitic c={k_vwell:.2f}f
XKEA vin ib_ea cparasitic c={k_ib_ea:.2f}f
XKBUF vin ib_buf cparasitic c={k_ib_buf:.2f}f
XKMLG vin ib_mlg cparasitic c={k_ib_mlg:.2f}f
XKREF vin vref cparasitic c={k_VREF:.2f}f
XKS vin sense cparasitic c={k_VOUT:.2f}f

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


def vin_coupling(macro, leaves):
    """Coupling to VIN between leaves, by net: the macro's less the leaves' own."""
    found = {}
    for net, parts in JOINS.items():
        inside = sum(leaves[cell].get(leaf_net, 0.0) for cell, leaf_net in parts)
        between = macro.get(base(net), 0.0) - inside
        if between < -0.5e-15:
            raise ValueError(f"{net}: the macro couples {-between * 1e15:.1f} fF less to VIN than its leaves")
        found[net] = max(between, 0.0)
    return found


def base(node):
    return node.split("__")[0].lower()


def ohms(text):
    scale = {"k": 1e3, "m": 1e-3, "meg": 1e6}
    text = text.lower()
    for suffix in ("meg", "k", "m"):
        if text.endswith(suffix):
            return float(text[:-len(suffix)]) * scale[suffix]
    return float(text)


def pass_fingers(lines):
    """Source and drain nodes of MP's fingers: gate on vgate, one side on vin and the other on vout."""
    ends = {"vin": [], "vout": []}
    for fields in lines:
        if fields[0][0].lower() != "x" or len(fields) < 6 or "pmos" not in fields[5]:
            continue
        drain, gate, source = fields[1], fields[2], fields[3]
        if base(gate) == "vgate" and {base(drain), base(source)} == {"vin", "vout"}:
            for node in (drain, source):
                ends[base(node)].append(node)
    return ends


def feed_resistance(resistors, pin, sinks):
    """Pin to sinks of equal current: the resistance that dissipates the same power as the network."""
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)} | set(sinks) | {pin})
    index = {node: k for k, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, value in resistors:
        if value <= 0:
            raise ValueError(f"resistor {a} {b} of {value} Ohm")
        i, j = index[a], index[b]
        conductance[i, i] += 1 / value
        conductance[j, j] += 1 / value
        conductance[i, j] -= 1 / value
        conductance[j, i] -= 1 / value
    current = np.zeros(len(nodes))
    for node in sinks:
        current[index[node]] -= 1 / len(sinks)
    keep = [k for k in range(len(nodes)) if k != index[pin]]
    reduced = conductance[np.ix_(keep, keep)]
    if np.linalg.matrix_rank(reduced) < len(keep):
        raise ValueError(f"{pin}: a sink is not joined to the pin")
    voltage = np.zeros(len(nodes))
    voltage[keep] = np.linalg.solve(reduced, current[keep])
    return float(current @ voltage)


def feed(path, pins):
    """VIN and VOUT resistance from each pin to MP's fingers in an extraction with resistance."""
    lines = [line.split() for line in open(path) if line.strip() and not line.startswith("*")]
    ends = pass_fingers(lines)
    found = {}
    for net, pin in pins.items():
        if not ends[net]:
            raise ValueError(f"no finger of MP on {net}")
        resistors = [(fields[1], fields[2], ohms(fields[3])) for fields in lines
                     if fields[0][0].lower() == "r" and base(fields[1]) == net and base(fields[2]) == net]
        if not resistors:
            raise ValueError(f"{net}: the extraction carries no resistance")
        found[net] = feed_resistance(resistors, pin, ends[net])
    return found


# the core's net names in the macro begin with its instance's name
CORE_PREFIX = "xcore_"
SUPPLIES = ("vss", "vin")


def elements(path):
    return [line.split() for line in open(path) if line.strip() and not line.startswith(("*", "."))]


def supply_ends(lines, net, inside):
    """Where the core's transistors meet a supply: each source or drain on net of a transistor that
    touches one of the core's own nets (inside)."""
    ends = []
    for fields in lines:
        if fields[0][0].lower() != "x":
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        model, nodes = nodes[-1], nodes[:-1]
        if "mos" not in model or not any(inside(base(node)) for node in nodes):
            continue
        drain, gate, source = nodes[:3]
        if {base(drain), base(gate), base(source)} <= set(SUPPLIES):
            continue
        ends += [node for node in (drain, source) if base(node) == net]
    return ends


def network_resistance(lines, net, pin, ends):
    """Pin to the ends at equal currents over a net's resistors; zero where the net carries none."""
    resistors = [(fields[1], fields[2], ohms(fields[3])) for fields in lines
                 if fields[0][0].lower() == "r" and base(fields[1]) == net and base(fields[2]) == net]
    if not resistors:
        return 0.0
    return feed_resistance(resistors, pin, ends)


def supply_lines(macro_path, core_path, ports):
    """The core's supply lines: the macro's resistance from each pin to the core's transistors, less the
    core's own."""
    macro, core = elements(macro_path), elements(core_path)
    found = {}
    for net in SUPPLIES:
        outer = supply_ends(macro, net, lambda node: node.startswith(CORE_PREFIX))
        own = supply_ends(core, net, lambda node: node not in ports)
        if not outer or len(outer) != len(own):
            raise ValueError(f"ldo_core {net}: {len(outer)} ends in the macro against {len(own)} in the core")
        value = network_resistance(macro, net, net.upper(), outer) - network_resistance(core, net, net, own)
        if value < 0:
            raise ValueError(f"ldo_core {net}: the core's own share is {-value:.3f} Ohm above the macro's")
        found[f"core_{net}"] = value
    return found


def subckt_ports(path):
    for line in open(path):
        if line.lower().startswith(".subckt"):
            return set(line.split()[2:])
    raise ValueError(f"{path}: no subcircuit")


def couplings(path, net):
    """Capacitance between one net and every other, by net, from an extraction."""
    pairs = {}
    for line in open(path):
        fields = line.split()
        if len(fields) >= 4 and fields[0][0].lower() == "c":
            a, b = base(fields[1]), base(fields[2])
            if net in (a, b) and a != b:
                other = b if a == net else a
                pairs[other] = pairs.get(other, 0.0) + farads(fields[3])
    return pairs


def main(out):
    macro_path = SIGNOFF / "ldo_macro" / "netlists" / "ldo.spice"
    paths = {cell: SIGNOFF / cell / "netlists" / f"{cell}.spice"
             for cell in {cell for parts in JOINS.values() for cell, _ in parts}}
    missing = [str(path) for path in [macro_path, *paths.values()] if not path.is_file()]
    if missing:
        sys.exit(f"wire_loads: run signoff on the leaves and the macro first; missing {', '.join(missing)}")
    try:
        loads = between_leaves(wiring(str(macro_path)), {cell: wiring(str(path)) for cell, path in paths.items()})
        coupled = vin_coupling(couplings(macro_path, "vin"),
                               {cell: couplings(path, "vin") for cell, path in paths.items()})
        resistance = feed(macro_path, {"vin": "VIN", "vout": "VOUT"})
        lines = supply_lines(macro_path, paths["ldo_core"], subckt_ports(paths["ldo_core"]))
    except KeyError as error:
        sys.exit(f"wire_loads: no net {error} in an extraction")
    except ValueError as error:
        sys.exit(f"wire_loads: {error}")
    values = {net: (loads[net] - coupled[net]) * 1e15 for net in loads}
    values.update({f"k_{net}": value * 1e15 for net, value in coupled.items()})
    values.update(lines)
    text = TEMPLATE.format(macro=macro_path.relative_to(ROOT), r_vin=resistance["vin"], r_vout=resistance["vout"],
                           **values)
    Path(out).write_text(text)
    for net in loads:
        print(f"{net:8s} {values[net]:7.2f} fF to vss, {values['k_' + net]:6.2f} fF to vin")
    for net, value in resistance.items():
        print(f"feed {net:5s} {value:.4f} Ohm")
    for line, value in lines.items():
        print(f"line {line:13s} {value:.3f} Ohm")

if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "cells" / "ldo.spice")
