"""Draws the pass device MP as one cell, ldo_pass."""

import json
import sys
from pathlib import Path

import gdstk

from draw import ACTIV_CONT, CONT, END_DIFF, INNER_DIFF, LAYER, POLY_END, VIA, Drawing

# MP: 300 fingers of 1 um at 0.13 um, in mirrored pairs of rows that share a gate bar
FINGERS = 300
ROWS = 10
WIDTH = 1.0
LENGTH = 0.13
PER_ROW = FINGERS // ROWS
PITCH = LENGTH + INNER_DIFF

# gate bar between the two rows of a pair
BAR_GAP = 0.20
BAR = 0.30
PAIR_GAP = 0.60
ROW_B = WIDTH + 2 * BAR_GAP + BAR
PAIR_PITCH = ROW_B + WIDTH + PAIR_GAP

# Straps are sized for a 28.4 mA short against the limits of the SG13G2 Process
# Specification, section 2.15, which hold for 11 years at 105 C and so at 85 C:
# Metal1 0.36 mA below 0.36 um, Metal2 0.6 mA below 0.3 um, Metal2 to Metal5
# 2 mA/um, 0.3 mA a contact and 0.4 mA a via.

# Each strip has three contacts and two Via1 on 0.21 um of Metal1, and a Metal2
# column of the same width. At the short a strip carries 0.19 mA, a contact 63 uA,
# a Via1 95 uA and a Via2 0.12 mA.
STRIP = 0.21
VIA_STEP = 0.41

# Metal3 to Metal5 stripes, one a row, alternately VIN (row A) and VOUT (row B).
# A stripe carries a fifth of the short, 5.7 mA, in three layers of 1.35 um (8.1 mA).
STRIPE_GAP = 0.30
VIA_ARRAY_PITCH = 0.48

# spines at the cell's sides: three layers of 5 um carry 30 mA
SPINE = 5.0
SPINE_GAP = 0.40

# Shares of a net's current in the feed. An inner strip serves two fingers. A
# stripe takes its own row, half of each neighbouring row of the other kind
# (they lie almost midway between two stripes) and all of an outer row, so at
# most 2.5 rows of ten; its via2 under one strip take 2.5 strips. The three
# metals of a stripe or a spine share its current evenly.
STRIP_SHARE = 2 / FINGERS
STRIPE_SHARE = 2.5 / ROWS

# ties: n-well ring on vwell inside the well, substrate ring on vss outside
RING_IN = 1.56
TAP = 0.44
WELL_OVER_TAP = 0.30
SUB_GAP = 0.50
EDGE = 1.8

GATE_SPINE = 0.30


def strip_x(k):
    return ACTIV_CONT + CONT / 2 + k * PITCH


def gate_x(k):
    return END_DIFF + k * PITCH


def strip_net(k):
    return "vin" if k % 2 == 0 else "vout"


def via_array(draw, cut, x0, y0, x1, y1, pitch_x=VIA_ARRAY_PITCH, pitch_y=VIA_STEP, margin=0.1):
    """Cuts of one layer over a rectangle, centred, at least margin inside it."""
    nx = int((x1 - x0 - 2 * margin - VIA) / pitch_x + 1e-6) + 1
    ny = int((y1 - y0 - 2 * margin - VIA) / pitch_y + 1e-6) + 1
    sx = (x0 + x1) / 2 - ((nx - 1) * pitch_x) / 2
    sy = (y0 + y1) / 2 - ((ny - 1) * pitch_y) / 2
    for i in range(nx):
        for j in range(ny):
            draw.box(cut, sx + i * pitch_x, sy + j * pitch_y, VIA, VIA)
    return nx * ny


def ring(draw, x0, y0, x1, y1, implant=None):
    """A tie ring of width TAP whose inner edge is the box given, with Metal1 over its contacts."""
    t = TAP
    sides = [(x0 - t, y0 - t, x1 + t, y0), (x0 - t, y1, x1 + t, y1 + t),
             (x0 - t, y0 - t, x0, y1 + t), (x1, y0 - t, x1 + t, y1 + t)]
    for sx0, sy0, sx1, sy1 in sides:
        draw.rect("activ", sx0, sy0, sx1, sy1)
        draw.rect("m1", sx0 + 0.04, sy0 + 0.04, sx1 - 0.04, sy1 - 0.04)
        if implant:
            draw.rect(implant, sx0 - 0.1, sy0 - 0.1, sx1 + 0.1, sy1 + 0.1)
    draw.contacts_row(y0 - t / 2, x0 - t + ACTIV_CONT, x1 + t - ACTIV_CONT)
    draw.contacts_row(y1 + t / 2, x0 - t + ACTIV_CONT, x1 + t - ACTIV_CONT)
    for cx in (x0 - t / 2, x1 + t / 2):
        draw.contacts_column(cx, y0 + 0.1, y1 - 0.1)


def build(path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell("ldo_pass")
    draw = Drawing(cell)
    assert PER_ROW * ROWS == FINGERS and PER_ROW % 2 == 0 and ROWS % 2 == 0

    width = 2 * END_DIFF + PER_ROW * LENGTH + (PER_ROW - 1) * INNER_DIFF
    pairs = ROWS // 2
    height = (pairs - 1) * PAIR_PITCH + ROW_B + WIDTH
    rows = []
    for p in range(pairs):
        base = p * PAIR_PITCH
        rows += [base, base + ROW_B]

    # diffusion, implant, gates
    for y in rows:
        draw.rect("activ", 0, y, width, y + WIDTH)
    draw.rect("psd", -0.3, -0.3, width + 0.3, height + 0.3)
    gate_lines = []
    for p in range(pairs):
        base = p * PAIR_PITCH
        bar0 = base + WIDTH + BAR_GAP
        for k in range(PER_ROW):
            draw.rect("poly", gate_x(k), base - POLY_END, gate_x(k) + LENGTH, base + ROW_B + WIDTH + POLY_END)
        # the bar runs past the end gates to enclose their contacts
        over = CONT / 2 + ACTIV_CONT - LENGTH / 2 + 0.005
        draw.rect("poly", gate_x(0) - over, bar0, gate_x(PER_ROW - 1) + LENGTH + over, bar0 + BAR)
        cy = bar0 + BAR / 2
        for k in range(PER_ROW):
            draw.box("cont", gate_x(k) + LENGTH / 2, cy, CONT, CONT)
        gate_lines.append(cy)

    # source and drain strips with their Via1 and Metal2 columns
    stripe_y = []
    for base in rows[::2]:
        middle = base + WIDTH + BAR_GAP + BAR / 2
        stripe_y.append((base - PAIR_GAP / 2 + STRIPE_GAP / 2, middle - STRIPE_GAP / 2))
        stripe_y.append((middle + STRIPE_GAP / 2, base + ROW_B + WIDTH + PAIR_GAP / 2 - STRIPE_GAP / 2))
    column_y0, column_y1 = stripe_y[0][0], stripe_y[-1][1]
    for k in range(PER_ROW + 1):
        cx = strip_x(k)
        for y in rows:
            draw.contacts_column(cx, y + ACTIV_CONT, y + WIDTH - ACTIV_CONT)
            draw.rect("m1", cx - STRIP / 2, y + 0.03, cx + STRIP / 2, y + WIDTH - 0.03)
            for sign in (-1, 1):
                draw.box("via1", cx, y + WIDTH / 2 + sign * VIA_STEP / 2, VIA, VIA)
        draw.rect("m2", cx - STRIP / 2, column_y0, cx + STRIP / 2, column_y1)
    strip_cuts = {name: count_inside(cell, name, strip_x(2) - STRIP / 2, rows[2], strip_x(2) + STRIP / 2,
                                     rows[2] + WIDTH) for name in ("cont", "via1")}

    # rings, n-well
    ring(draw, -RING_IN, -RING_IN, width + RING_IN, height + RING_IN)
    well = RING_IN + TAP + WELL_OVER_TAP
    draw.rect("nwell", -well, -well, width + well, height + well)
    sub = well + SUB_GAP
    ring(draw, -sub, -sub, width + sub, height + sub, implant="psd")
    bottom, top = -well - EDGE, height + well + EDGE

    # gate lines to a spine on the left, out on Metal2 at the top
    spine_x = -0.85
    for cy in gate_lines:
        draw.rect("m1", spine_x - GATE_SPINE / 2, cy - 0.13, gate_x(PER_ROW - 1) + LENGTH / 2 + CONT / 2 + 0.05, cy + 0.13)
    draw.rect("m1", spine_x - GATE_SPINE / 2, gate_lines[0] - 0.13, spine_x + GATE_SPINE / 2, height + 0.7)
    draw.box("via1", spine_x, height + 0.5, VIA, VIA)
    draw.rect("m2", spine_x - GATE_SPINE / 2, height + 0.3, spine_x + GATE_SPINE / 2, top)
    draw.label("m2", "vgate", spine_x, top - 0.2)

    # well line from the ring's top side
    well_x = width - 1.0
    ring_top = height + RING_IN + TAP / 2
    draw.box("via1", well_x, ring_top, VIA, VIA)
    draw.rect("m2", well_x - 0.15, ring_top - 0.2, well_x + 0.15, top)
    draw.label("m2", "vwell", well_x, top - 0.2)

    # substrate ring's bottom side on Metal2, to the cell's bottom edge
    sub_bottom = -sub - TAP / 2
    x = -sub - TAP + 0.3
    while x < width + sub + TAP - 0.3:
        draw.box("via1", x, sub_bottom, VIA, VIA)
        x += 0.5
    draw.rect("m2", -sub - TAP, bottom, width + sub + TAP, -sub)
    draw.label("m2", "vss", width / 2, (bottom - sub) / 2)

    # stripes and spines, Metal3 to Metal5
    left = (-SPINE_GAP - SPINE, -SPINE_GAP)
    right = (width + SPINE_GAP, width + SPINE_GAP + SPINE)
    via2 = {"vin": 0, "vout": 0}
    crossing = {}
    for index, (y0, y1) in enumerate(stripe_y):
        net = "vin" if index % 2 == 0 else "vout"
        x0, x1 = (left[0], width + 0.1) if net == "vin" else (-0.1, right[1])
        for layer in ("m3", "m4", "m5"):
            draw.rect(layer, x0, y0, x1, y1)
        vx0, vx1 = (left[1] + 0.2, x1) if net == "vin" else (x0, right[0] - 0.2)
        for cut in ("via3", "via4"):
            via_array(draw, cut, vx0, y0, vx1, y1)
        for k in range(PER_ROW + 1):
            if strip_net(k) == net:
                cuts = via_array(draw, "via2", strip_x(k) - STRIP / 2, y0, strip_x(k) + STRIP / 2, y1, margin=0.01)
                via2[net] += cuts
                crossing[net] = min(crossing.get(net, cuts), cuts)
    spine_cuts = {}
    for x0, x1, net in ((*left, "vin"), (*right, "vout")):
        for layer in ("m3", "m4", "m5"):
            draw.rect(layer, x0, bottom, x1, top)
        for cut in ("via3", "via4"):
            spine_cuts[cut] = via_array(draw, cut, x0, bottom, x1, top)
        # The rc extraction puts the port where the label is, so the drop is
        # measured from the middle of each spine.
        draw.label("m5", net, (x0 + x1) / 2, height / 2)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(path)
    well_box = (2 * well + width, 2 * well + height)
    stripe = round(min(y1 - y0 for y0, y1 in stripe_y), 3)
    feed = {net: feed_rows(strip_cuts, crossing[net], stripe, spine_cuts) for net in ("vin", "vout")}
    Path(path).with_suffix(".feed.json").write_text(json.dumps(feed) + "\n")
    return cell.bounding_box(), well_box, via2


def count_inside(cell, layer, x0, y0, x1, y1):
    lay, datatype = LAYER[layer]
    count = 0
    for polygon in cell.polygons:
        (px0, py0), (px1, py1) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) == (lay, datatype) and px0 >= x0 - 1e-6 and px1 <= x1 + 1e-6 \
                and py0 >= y0 - 1e-6 and py1 <= y1 + 1e-6:
            count += 1
    return count


def feed_rows(strip_cuts, crossing, stripe, spine_cuts):
    """Each layer from the spine to the fingers: cuts or narrowest width, and its share of the current."""
    rows = [("Contact", "strip", "cuts", strip_cuts["cont"], STRIP_SHARE),
            ("Metal1", "strip", "um", STRIP, STRIP_SHARE),
            ("Via1", "strip", "cuts", strip_cuts["via1"], STRIP_SHARE),
            ("Metal2", "column", "um", STRIP, STRIP_SHARE),
            ("Via2", "crossing", "cuts", crossing, 2.5 * STRIP_SHARE)]
    rows += [(layer, "stripe", "um", stripe, STRIPE_SHARE / 3) for layer in ("Metal3", "Metal4", "Metal5")]
    rows += [(layer, "spine", "um", SPINE, 1 / 3) for layer in ("Metal3", "Metal4", "Metal5")]
    rows += [("Via3", "spine", "cuts", spine_cuts["via3"], 1 / 3), ("Via4", "spine", "cuts", spine_cuts["via4"], 2 / 3)]
    return rows


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ldo_pass.gds"
    ((x0, y0), (x1, y1)), (well_w, well_h), via2 = build(out)
    print(f"ldo_pass {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2 -> {out}")
    print(f"n-well on vwell {well_w:.2f} x {well_h:.2f} um, {well_w * well_h:.1f} um2, "
          f"perimeter {2 * (well_w + well_h):.1f} um")
    print(f"Via2 under the stripes: {via2['vin']} on vin, {via2['vout']} on vout")
