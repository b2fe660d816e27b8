"""Places the four drawn leaves and joins them into the macro, ldo."""

import math
import sys
from pathlib import Path

import gdstk

from draw import Drawing, stack_down

BUILD = Path("build/layout")

# leaves: origin, rotation, mirror about the y axis (um)
# The core is mirrored so that its gate, well and reference pins face the pass
# device; the pass device is turned so that its gate and well pins face the core.
PLACE = {
    "ldo_mlg": ((10.0, 0.0), 0.0, False),
    "ldo_bias": ((10.0, 33.0), 0.0, False),
    "ldo_core": ((115.0, 108.0), 0.0, True),
    "ldo_pass": ((149.0, 132.0), math.pi, False),
}

# core pins at its bottom edge, local x (layout/ldo_core.py prints and returns them)
CORE_PIN_Y = -2.0

# channel between the bias and the core: one Metal4 level a net
LEVEL = {"vref": 104.8, "vwell": 103.8, "vgate": 102.8, "vout": 101.8, "vin": 100.8,
         "pass_vss": 99.8, "vss": 98.8, "ib_ea": 97.8, "ib_buf": 96.8}
LINE = 0.5

# straps on TopMetal1
VSS_X = (0.0, 5.0)
VIN_X = (176.0, 182.0)
VOUT_X = (128.0, 133.0)
STRAP_BOTTOM = 0.0


def place(lib, name):
    cell = gdstk.read_gds(str(BUILD / f"{name}.gds")).top_level()[0]
    lib.add(cell)
    origin, rotation, mirror = PLACE[name]
    if mirror:
        return cell, gdstk.Reference(cell, origin, rotation=math.pi, x_reflection=True)
    return cell, gdstk.Reference(cell, origin, rotation=rotation)


def at(reference, x, y):
    """A leaf's local point in the macro."""
    ox, oy = reference.origin
    if reference.x_reflection:
        y = -y
    c, s = math.cos(reference.rotation), math.sin(reference.rotation)
    return ox + c * x - s * y, oy + s * x + c * y


def to_top(draw, x, y, lowest):
    """Cuts and pads from a lower metal up to TopMetal1 at one point."""
    if lowest != "m5":
        stack_down(draw, x, y, to=lowest, top="m5")
    draw.box("m5", x, y, 1.0, 1.0)
    draw.box("topvia1", x, y, 0.42, 0.42)
    draw.box("tm1", x, y, 1.8, 1.8)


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
    core_pins = {label.text: label.origin[0] for label in lib["ldo_core"].labels if label.layer == 30}

    # core pins down to their channel levels on Metal3, then along on Metal4
    def from_core(net):
        x, y = at(refs["ldo_core"], core_pins[net], CORE_PIN_Y + 0.2)
        vline(draw, "m3", x, y, LEVEL[net], width=0.24)
        draw.via("m3", x, LEVEL[net])
        return x

    # VSS strap on the left: generator bar, bias rail, core pin, pass ring
    draw.rect("m3", 1.5, 0.0, 9.0, 1.0)
    draw.rect("m3", 1.5, 0.0, 3.5, 2.0)
    to_top(draw, 2.5, 1.0, "m3")
    bias_vss_y = at(refs["ldo_bias"], 0.0, -0.08)[1]
    draw.rect("m2", 1.5, bias_vss_y - 0.8, 10.5, bias_vss_y + 0.8)
    to_top(draw, 2.5, bias_vss_y, "m2")
    x = from_core("vss")
    hline(draw, "m4", LEVEL["vss"], x, 2.5)
    to_top(draw, 2.5, LEVEL["vss"], "m4")
    ring = at(refs["ldo_pass"], 18.84, -3.45)
    draw.rect("m2", ring[0] - 1.0, ring[1] - 0.5, 158.5, ring[1] + 0.5)
    stack_down(draw, 158.0, ring[1], to="m2", top="m3")
    vline(draw, "m3", 158.0, ring[1], LEVEL["pass_vss"], width=0.4)
    draw.via("m3", 158.0, LEVEL["pass_vss"])
    hline(draw, "m4", LEVEL["pass_vss"], 158.0, 2.5)
    to_top(draw, 2.5, LEVEL["pass_vss"], "m4")
    draw.rect("tm1", VSS_X[0], STRAP_BOTTOM, VSS_X[1], LEVEL["vref"] + 1.0)

    # VIN strap on the right: pass spine, generator bar, bias rail, core pin
    spine_vin = at(refs["ldo_pass"], -2.9, 7.95)
    draw.rect("tm1", spine_vin[0] - 2.0, spine_vin[1] - 6.0, VIN_X[1], spine_vin[1] + 6.0)
    for dy in (-4.0, 0.0, 4.0):
        draw.box("topvia1", spine_vin[0], spine_vin[1] + dy, 0.42, 0.42)
    mlg_vin_y = at(refs["ldo_mlg"], 0.0, 24.52)[1]
    draw.rect("m3", 155.0, mlg_vin_y - 0.5, 180.0, mlg_vin_y + 0.5)
    draw.rect("m3", 178.0, mlg_vin_y - 1.0, 180.0, mlg_vin_y + 1.0)
    to_top(draw, 179.0, mlg_vin_y, "m3")
    bias_vin_y = at(refs["ldo_bias"], 0.0, 60.76)[1]
    draw.rect("m2", 170.0, bias_vin_y - 0.8, 180.0, bias_vin_y + 0.8)
    to_top(draw, 179.0, bias_vin_y, "m2")
    x = from_core("vin")
    hline(draw, "m4", LEVEL["vin"], x, 179.0)
    to_top(draw, 179.0, LEVEL["vin"], "m4")
    draw.rect("tm1", VIN_X[0], mlg_vin_y - 1.0, VIN_X[1], spine_vin[1] + 6.0)

    # VOUT strap from the pass spine down to the generator; the sense line
    # leaves the core on its own and meets the strap at the pin
    spine_out = at(refs["ldo_pass"], 18.5, 7.95)
    for dy in (-4.0, 0.0, 4.0):
        draw.box("topvia1", spine_out[0], spine_out[1] + dy, 0.42, 0.42)
    mlg_out = at(refs["ldo_mlg"], 150.32, 4.38)
    draw.rect("tm1", VOUT_X[0], mlg_out[1] - 2.0, VOUT_X[1], spine_out[1] + 6.0)
    draw.rect("tm1", VOUT_X[0], mlg_out[1] - 2.0, 164.0, mlg_out[1] + 2.0)
    draw.rect("m3", mlg_out[0], mlg_out[1] - 0.5, 164.0, mlg_out[1] + 0.5)
    to_top(draw, 163.0, mlg_out[1], "m3")
    x = from_core("vout")
    pin_x = (VOUT_X[0] + VOUT_X[1]) / 2
    hline(draw, "m4", LEVEL["vout"], x, pin_x)
    to_top(draw, pin_x, LEVEL["vout"], "m4")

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
    x = from_core("vref")
    hline(draw, "m4", LEVEL["vref"], x, VIN_X[1] + 3.0)

    # bias outputs: the amplifier's and the buffer's up the left side, the
    # generator's down to its pin
    for net, column in (("ib_ea", 6.0), ("ib_buf", 7.0)):
        local_y = {"ib_ea": 40.28, "ib_buf": 38.68}[net]
        bx, by = at(refs["ldo_bias"], -0.6, local_y)
        hline(draw, "m2", by, column, bx + 0.3, width=0.24)
        draw.via("m2", column, by)
        vline(draw, "m3", column, by, LEVEL[net], width=0.24)
        draw.via("m3", column, LEVEL[net])
        x = from_core(net)
        hline(draw, "m4", LEVEL[net], column, x)
    bx, by = at(refs["ldo_bias"], -0.6, 37.88)
    mlg_ib = at(refs["ldo_mlg"], -1.1, 17.24)
    hline(draw, "m2", by, 8.0, bx + 0.3, width=0.24)
    draw.via("m2", 8.0, by)
    vline(draw, "m3", 8.0, by, mlg_ib[1], width=0.24)
    hline(draw, "m3", mlg_ib[1], 8.0, mlg_ib[0], width=0.4)

    # pins
    draw.label("tm1", "VSS", 2.5, 50.0)
    draw.label("tm1", "VIN", (VIN_X[0] + VIN_X[1]) / 2, 60.0)
    draw.label("tm1", "VOUT", pin_x, LEVEL["vout"])
    draw.label("m4", "VREF", VIN_X[1] + 2.8, LEVEL["vref"])

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(path)
    return top.bounding_box()


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ldo.gds"
    (x0, y0), (x1, y1) = build(out)
    print(f"ldo {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2 -> {out}")
