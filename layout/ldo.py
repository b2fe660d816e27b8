"""Places the four drawn leaves and joins them into the macro, ldo."""

import json
import math
import sys
from pathlib import Path

import gdstk

from draw import Drawing, stack_down

BUILD = Path("build/layout")

# floorplan (um): the bias along the bottom, a routing channel above it, the
# core over the channel with the pass device to its right and the minimum-load
# generator standing beside them. The core and the pass device are turned so
# that the core's pins, at its top edge, and the pass device's gate and well
# pins face the channel and each other.
CHANNEL = 63.5
LINE = 0.5

# one Metal4 level a net in the channel, bottom up, with its width. The core's
# ground is wide because it carries the amplifier's and the buffer's currents;
# the reference filter's return has its own line, which carries none, so that
# the filter holds the amplifier's input against the VSS pin itself.
WIDTH = {"vss": 2.0}
LEVEL = {}
_y = CHANNEL + 0.8 - LINE / 2
for _net in ["ib_mlg", "ib_buf", "ib_ea", "vss", "vss_ref", "pass_vss", "vin", "vout", "vgate", "vwell", "vref"]:
    LEVEL[_net] = _y + WIDTH.get(_net, LINE) / 2
    _y += WIDTH.get(_net, LINE) + 0.5
CORE_Y = LEVEL["vref"] + 0.7
PLACE = {
    "ldo_bias": ((10.0, 1.0), 0.0),
    "ldo_core": ((115.0, None), math.pi),
    "ldo_pass": ((149.0, CORE_Y + 26.0), math.pi),
    "ldo_mlg": ((150.0, CORE_Y + 186.0), -math.pi / 2),
}

# the pass cell's spines in its own um: x0, x1, y0, y1
PASS_SPINE = {"vin": (-5.4, -0.4, -4.1, 20.0), "vout": (16.0, 21.0, -4.1, 20.0)}

# straps on TopMetal1
VSS_X = (0.0, 5.0)
VIN_X = (177.0, 183.0)
VOUT_X = (125.5, 133.5)

# the kit's current limits, 11 years at 105 C: mA a cut or mA/um
LIMIT = {"Contact": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "Metal1": 1.0,
         "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0}
LOAD = 5.0
SHORT = 28.4

# bias outputs: local height at the bias's left edge, and the column each climbs
BIAS_OUT = {"ib_ea": (40.28, 6.0), "ib_buf": (38.68, 7.0), "ib_mlg": (37.88, 8.0)}


def core_pins(cell):
    """The core's ports on Metal3 at its top edge: x of each, and the edge."""
    labels = [label for label in cell.labels if label.layer == 30]
    return {label.text: label.origin[0] for label in labels}, max(label.origin[1] for label in labels) + 0.3


def place(lib, name):
    cell = gdstk.read_gds(str(BUILD / f"{name}.gds")).top_level()[0]
    lib.add(cell)
    (x, y), rotation = PLACE[name]
    if y is None:
        y = CORE_Y + core_pins(cell)[1]
    return cell, gdstk.Reference(cell, (x, y), rotation=rotation)


def at(reference, x, y):
    """A leaf's local point in the macro."""
    ox, oy = reference.origin
    c, s = math.cos(reference.rotation), math.sin(reference.rotation)
    return ox + c * x - s * y, oy + s * x + c * y


def cut_array(draw, cut, x0, y0, x1, y1, size, pitch, inset):
    """Cuts of one kind filling a box, inset from its edges."""
    nx = int((x1 - x0 - 2 * inset - size) / pitch + 1e-6) + 1
    ny = int((y1 - y0 - 2 * inset - size) / pitch + 1e-6) + 1
    sx = (x0 + x1) / 2 - (nx - 1) * pitch / 2
    sy = (y0 + y1) / 2 - (ny - 1) * pitch / 2
    for i in range(nx):
        for j in range(ny):
            draw.box(cut, sx + i * pitch, sy + j * pitch, size, size)
    return nx * ny


def to_top(draw, x, y, lowest):
    """Cuts and pads from a lower metal up to TopMetal1 at one point."""
    stack_down(draw, x, y, to=lowest, top="m5")
    draw.box("m5", x, y, 1.0, 1.0)
    draw.box("topvia1", x, y, 0.42, 0.42)
    draw.box("tm1", x, y, 1.8, 1.8)


def topvia_array(draw, x0, y0, x1, y1):
    """TopVia1 over a Metal5 box, 0.1 um inside it, with TopMetal1 0.42 um round the cuts; the count and that box."""
    size, pitch = 0.42, 0.84
    nx = int((x1 - x0 - 0.2 - size) / pitch + 1e-6) + 1
    ny = int((y1 - y0 - 0.2 - size) / pitch + 1e-6) + 1
    sx = (x0 + x1) / 2 - (nx - 1) * pitch / 2
    sy = (y0 + y1) / 2 - (ny - 1) * pitch / 2
    for i in range(nx):
        for j in range(ny):
            draw.box("topvia1", sx + i * pitch, sy + j * pitch, size, size)
    edge = size / 2 + 0.42
    box = (sx - edge, sy - edge, sx + (nx - 1) * pitch + edge, sy + (ny - 1) * pitch + edge)
    draw.rect("tm1", *box)
    return nx * ny, box


def spine_box(reference, x0, x1, y0, y1):
    """A pass spine's box in the macro."""
    (ax, ay), (bx, by) = at(reference, x0, y0), at(reference, x1, y1)
    return min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)


def hline(draw, layer, y, x0, x1, width=LINE):
    draw.rect(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vline(draw, layer, x, y0, y1, width=LINE):
    draw.rect(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def build(path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = lib.new_cell("ldo")
    draw = Drawing(top)
    refs = {}
    for name in PLACE:
        _, refs[name] = place(lib, name)
        top.add(refs[name])
    pins, pin_y = core_pins(lib["ldo_core"])

    # core pins down to their channel levels on Metal3, then along on Metal4
    def from_core(net):
        x, y = at(refs["ldo_core"], pins[net], pin_y - 0.2)
        if net not in WIDTH:
            vline(draw, "m3", x, y, LEVEL[net], width=0.24)
            draw.via("m3", x, LEVEL[net])
            return x
        half = WIDTH[net] / 2
        draw.rect("m3", x - 0.5, LEVEL[net] - half, x + 0.5, y)
        draw.rect("m4", x - 0.5, LEVEL[net] - half, x + 0.5, LEVEL[net] + half)
        cut_array(draw, "via3", x - 0.5, LEVEL[net] - half, x + 0.5, LEVEL[net] + half, 0.19, 0.42, 0.1)
        return x

    # VSS strap on the left: bias rail, core pin, and the pass ring, which
    # also takes the generator's bar
    bias_vss_y = at(refs["ldo_bias"], 0.0, -0.08)[1]
    draw.rect("m2", 1.5, bias_vss_y - 0.8, 10.5, bias_vss_y + 0.8)
    to_top(draw, 2.5, bias_vss_y, "m2")
    x = from_core("vss")
    hline(draw, "m4", LEVEL["vss"], x, 2.5, width=WIDTH["vss"])
    wide = (1.5, LEVEL["vss"] - WIDTH["vss"] / 2, 3.5, LEVEL["vss"] + WIDTH["vss"] / 2)
    draw.rect("m5", *wide)
    cut_array(draw, "via4", *wide, 0.19, 0.5, 0.1)
    topvia_array(draw, *wide)
    x = from_core("vss_ref")
    hline(draw, "m4", LEVEL["vss_ref"], x, 2.5)
    to_top(draw, 2.5, LEVEL["vss_ref"], "m4")
    ring = at(refs["ldo_pass"], 18.84, -3.45)
    draw.rect("m2", ring[0] - 1.0, ring[1] - 0.5, 158.5, ring[1] + 0.5)
    stack_down(draw, 158.0, ring[1], to="m2", top="m3")
    vline(draw, "m3", 158.0, ring[1], LEVEL["pass_vss"], width=0.4)
    draw.via("m3", 158.0, LEVEL["pass_vss"])
    hline(draw, "m4", LEVEL["pass_vss"], 158.0, 2.5)
    to_top(draw, 2.5, LEVEL["pass_vss"], "m4")
    bar_x, bar_end = at(refs["ldo_mlg"], 150.0, 0.5)
    vline(draw, "m3", bar_x, bar_end, bar_end - 3.0, width=1.0)
    hline(draw, "m3", bar_end - 3.0, bar_x, 158.0, width=1.0)
    vline(draw, "m3", 158.0, bar_end - 3.0, ring[1], width=0.4)
    draw.rect("tm1", VSS_X[0], 0.0, VSS_X[1], LEVEL["vref"] + 1.0)

    # VIN strap on the right: pass spine, generator bar, bias rail, core pin
    vin_box = spine_box(refs["ldo_pass"], *PASS_SPINE["vin"])
    cuts, tm1 = topvia_array(draw, *vin_box)
    draw.rect("tm1", tm1[0], tm1[1], VIN_X[1], tm1[3])
    feed = {"VIN": {"TopVia1": cuts, "TopMetal1": min(VIN_X[1] - VIN_X[0], tm1[3] - tm1[1])}, "VOUT": {}}
    mlg_vin = at(refs["ldo_mlg"], 74.61, 24.52)
    draw.rect("m3", mlg_vin[0], mlg_vin[1] - 1.0, 181.0, mlg_vin[1] + 1.0)
    to_top(draw, 180.0, mlg_vin[1], "m3")
    bias_vin_y = at(refs["ldo_bias"], 0.0, 60.76)[1]
    draw.rect("m2", 170.0, bias_vin_y - 0.8, 181.0, bias_vin_y + 0.8)
    to_top(draw, 180.0, bias_vin_y, "m2")
    x = from_core("vin")
    hline(draw, "m4", LEVEL["vin"], x, 180.0)
    to_top(draw, 180.0, LEVEL["vin"], "m4")
    draw.rect("tm1", VIN_X[0], bias_vin_y - 1.0, VIN_X[1], mlg_vin[1] + 1.0)

    # VOUT strap from the pass spine down to the pin, and over to the
    # generator; the sense line leaves the core on its own and meets the strap
    # at the pin
    vout_box = spine_box(refs["ldo_pass"], *PASS_SPINE["vout"])
    vout_cuts, vout_tm1 = topvia_array(draw, *vout_box)
    feed["VOUT"] = {"TopVia1": vout_cuts, "TopMetal1": VOUT_X[1] - VOUT_X[0]}
    mlg_out = at(refs["ldo_mlg"], 150.32, 4.38)
    x = from_core("vout")
    pin_x = (VOUT_X[0] + VOUT_X[1]) / 2
    hline(draw, "m4", LEVEL["vout"], x, pin_x)
    to_top(draw, pin_x, LEVEL["vout"], "m4")
    draw.rect("tm1", VOUT_X[0], LEVEL["vout"] - 1.0, VOUT_X[1], mlg_out[1] + 0.9)
    to_top(draw, mlg_out[0], mlg_out[1], "m3")
    draw.rect("tm1", VOUT_X[0], mlg_out[1] - 0.9, mlg_out[0] + 0.9, mlg_out[1] + 0.9)

    # gate and well lines, short, clear of the VIN strap
    for net, local_x in (("vgate", -0.85), ("vwell", 14.6)):
        px, py = at(refs["ldo_pass"], local_x, 20.0)
        x = from_core(net)
        hline(draw, "m4", LEVEL[net], x, px)
        draw.via("m3", px, LEVEL[net])
        below = py - 2.0
        vline(draw, "m3", px, LEVEL[net], below, width=0.24)
        draw.via("m2", px, below)
        vline(draw, "m2", px, below, py + 0.5, width=0.3)

    # reference out to the right edge
    vref_x = from_core("vref")
    hline(draw, "m4", LEVEL["vref"], vref_x, VIN_X[1] + 3.0)

    # bias outputs up the left side into the channel
    for net, (local_y, column) in BIAS_OUT.items():
        bx, by = at(refs["ldo_bias"], -0.6, local_y)
        hline(draw, "m2", by, column, bx + 0.3, width=0.24)
        draw.via("m2", column, by)
        vline(draw, "m3", column, by, LEVEL[net], width=0.24)
        draw.via("m3", column, LEVEL[net])
    for net in ("ib_ea", "ib_buf"):
        hline(draw, "m4", LEVEL[net], BIAS_OUT[net][1], from_core(net))

    # the generator's bias up beside the core and over to its pin
    ib_x, ib_y = at(refs["ldo_mlg"], -1.1, 17.24)
    climb = 124.0
    hline(draw, "m4", LEVEL["ib_mlg"], BIAS_OUT["ib_mlg"][1], climb)
    draw.via("m3", climb, LEVEL["ib_mlg"])
    vline(draw, "m3", climb, LEVEL["ib_mlg"], ib_y + 2.0, width=0.24)
    hline(draw, "m3", ib_y + 2.0, climb, ib_x, width=0.4)
    vline(draw, "m3", ib_x, ib_y + 2.0, ib_y, width=0.4)

    # pins
    draw.pin("tm1", "VSS", 2.5, 30.0, (VSS_X[0], 0.0, VSS_X[1], LEVEL["vref"] + 1.0))
    draw.pin("tm1", "VIN", (VIN_X[0] + VIN_X[1]) / 2, (vin_box[1] + vin_box[3]) / 2,
             (VIN_X[0], bias_vin_y - 1.0, VIN_X[1], mlg_vin[1] + 1.0))
    draw.pin("m4", "VREF", VIN_X[1] + 2.8, LEVEL["vref"],
             (vref_x - LINE / 2, LEVEL["vref"] - LINE / 2, VIN_X[1] + 3.0 + LINE / 2, LEVEL["vref"] + LINE / 2))

    # The VOUT pin is the strap below the pass spine, where the sense line
    # joins, so that the load is drawn from the point that the loop regulates.
    draw.pin("tm1", "VOUT", pin_x, LEVEL["vout"], (VOUT_X[0], LEVEL["vout"] - 1.0, VOUT_X[1], vout_tm1[1] - 0.5))

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(path)
    return top.bounding_box(), feed


def feed_lines(top, leaf):
    """Each layer of the VIN and VOUT paths: cuts or narrowest width, current at the load and the short."""
    lines = []
    for net in ("VIN", "VOUT"):
        rows = [("TopMetal1", "strap", "um", top[net]["TopMetal1"], 1.0),
                ("TopVia1", "spine", "cuts", top[net]["TopVia1"], 1.0)]
        for layer, part, unit, amount, share in rows + [tuple(row) for row in leaf[net.lower()]]:
            per = "mA a cut" if unit == "cuts" else "mA/um"
            amount_text = f"{amount:d} cuts" if unit == "cuts" else f"{amount:.2f} um"
            load, short = (LOAD * share / amount, SHORT * share / amount)
            lines.append(f"feed {net} {layer} {part} {amount_text} share {share:.4f}: {load:.3f} {per} at "
                         f"{LOAD:g} mA, {short:.3f} at {SHORT:g} mA, limit {LIMIT[layer]:g}")
    return lines


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ldo.gds"
    ((x0, y0), (x1, y1)), feed = build(out)
    print(f"ldo {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2 -> {out}")
    leaf = json.loads((BUILD / "ldo_pass.feed.json").read_text())
    print("\n".join(feed_lines(feed, leaf)))
