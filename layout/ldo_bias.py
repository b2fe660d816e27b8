"""Draws the bias generator, ldo_bias."""

import sys
from pathlib import Path

import gdstk

from draw import (ACTIV_CONT, CONT, DEV, Drawing, Island, Row, TRACK, TRACK_PITCH, TRUNK, TRUNK_PITCH, VIA,
                  GATE_CONT_LIFT, ISLAND_GAP, device_table, rhigh, single, stack_down, stubs, tap)

# devices: type, drain gate source bulk, fingers, finger width and length (um)
DEVICES = """
XM1   p  vp      vp   vin  vin   2  2    8
XM5   p  ib_ea   vp   vin  vin   2  2    8
XM6   p  ib_buf  vp   vin  vin   2  2    8
XM7   p  ib_mlg  vp   vin  vin   2  2    8
XM2   p  vc      vp   rs   rs    8  4    8
XM3   n  na      vn   vss  vss   2  1   40
XM4   n  vn      vn   vss  vss   2  1   40
XM3C  n  vp      vc   na   vss   2  2    8
XM4C  n  vc      vc   vn   vss   2  2    8
XM8   p  x       vp   vin  vin   1  0.5  4
XM9   n  x       vss  vss  vss   1  0.5 10
XM10  p  vc      x    vin  vin   1  0.5  1
"""

# rhigh: ends, width, length and segments (um)
RESISTOR = ("vin", "rs", 0.5, 474.0, 10)

OUTPUTS = ["ib_ea", "ib_buf", "ib_mlg"]
PROBED = "vp vc rs na vn x".split()
RAIL = 1.6

# An island in JOINED starts on the last diffusion of the island before it,
# overlapping it so that both contact columns fall on one.
JOINED = set()
SHARED = 2 * (ACTIV_CONT + CONT / 2)

device_table(DEVICES)


def end_dummy(name, length, side):
    """A short dummy on name's rail at one end of an island, sharing its end diffusion."""
    key = f"DUMMY_{name}_{side}"
    rail = DEV[name]["s"]
    DEV[key] = dict(DEV[name], d=rail, g=rail, s=rail, fingers=1, l=length)
    return Island([key], rail), (0,)


def dummy(name, rail):
    """A one-finger island of name's size with every terminal on rail."""
    key = "DUMMY_" + name
    DEV[key] = dict(DEV[name], d=rail, g=rail, s=rail, fingers=1)
    return Island([key], rail), (0,)


def draw_row(draw, placed, tap_kind, y, tracks):
    """Tap, diffusion tracks, devices and gate tracks from y up; returns the row's width and top."""
    pins = []
    sd_nets, gate_nets = [], []
    for island, dummies in placed:
        for net in island.nets:
            if net not in sd_nets:
                sd_nets.append(net)
        for index in range(len(island.fingers)):
            if index not in dummies and island.gate_net(index) not in gate_nets:
                gate_nets.append(island.gate_net(index))
    tallest = max(island.w for island, _ in placed)
    tap_y = y + 0.6
    sd_y0 = tap_y + 1.0
    top = sd_y0 + (len(sd_nets) - 1) * TRACK_PITCH + 0.9 + tallest
    x = 0.0
    for island, dummies in placed:
        if island in JOINED:
            x -= ISLAND_GAP + SHARED
        island.draw(draw, x, top, pins, dummies)
        x += island.width() + ISLAND_GAP
    width = x - ISLAND_GAP
    gate_y0 = top + GATE_CONT_LIFT + CONT + 1.0
    level = {}
    for k, net in enumerate(reversed(sd_nets)):
        level[("below", net)] = sd_y0 + k * TRACK_PITCH
    for k, net in enumerate(gate_nets):
        level[("above", net)] = gate_y0 + k * TRACK_PITCH

    # stubs in Metal1 to the tracks
    spans = stubs(draw, pins, level)
    for (net, ty), xs in spans.items():
        tracks.setdefault(net, []).append([ty, min(xs), max(xs)])

    # ties along the row
    rail = {"ptap": "vss", "ntap_vin": "vin", "ntap_rs": "rs"}[tap_kind]
    tap(draw, "ptap" if tap_kind == "ptap" else "ntap", 0.0, width, tap_y)
    tracks.setdefault(rail, []).append([tap_y, 0.0, width])
    top_y = gate_y0 + (len(gate_nets) - 1) * TRACK_PITCH + 0.5
    return width, tap_y, top_y


def build(path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell("ldo_bias")
    draw = Drawing(cell)

    # mirrors in drain pairs, the reference among the outputs
    mirror = Island(["XM5", "XM5", "XM1", "XM1", "XM6", "XM6", "XM7", "XM7"], "vin", dummies="vin")
    diode = Island(["XM2"] * 8, "rs", dummies="rs")

    # The sinks' end dummies are 1 um long, not 40 um, which would add 80 um to the
    # cell's width; they still share the outer vss diffusions.
    sinks = Island(["XM3", "XM3", "XM4", "XM4"], "vss")
    sink_row = [end_dummy("XM3", 1.0, "left"), (sinks, ()), end_dummy("XM4", 1.0, "right")]
    JOINED.update({sinks, sink_row[2][0]})

    # the cascodes have different sources, so they stand apart between two dummies
    cascodes = [dummy("XM3C", "vss"), (Island(["XM3C"] * 2, "na"), ()), (Island(["XM4C"] * 2, "vn"), ()),
                dummy("XM4C", "vss"), (single("XM9"), ())]

    rows = [
        ("sinks", sink_row, "ptap"),
        ("cascodes", cascodes, "ptap"),
        ("diode", Row("diode", [diode], "ntap_rs").layout_islands(), "ntap_rs"),
        ("mirror", Row("mirror", [mirror, single("XM8"), single("XM10")], "ntap_vin").layout_islands(), "ntap_vin"),
    ]

    # every finger of the table placed once
    count = {}
    for _, placed, _ in rows:
        for island, _ in placed:
            for name in island.fingers:
                count[name] = count.get(name, 0) + 1
    for name, dev in DEV.items():
        if not name.startswith("DUMMY_") and count.get(name, 0) != dev["fingers"]:
            raise ValueError(f"{name}: {count.get(name, 0)} fingers placed, {dev['fingers']} in the table")

    # rows bottom up
    tracks = {}
    boxes = {}
    y = 0.0
    for k, (name, placed, tap_kind) in enumerate(rows):
        width, tap_y, top_y = draw_row(draw, placed, tap_kind, y, tracks)
        boxes[name] = (width, tap_y, top_y)
        if tap_kind != "ptap":
            draw.rect("nwell", -0.6, tap_y - 0.6, width + 0.6, top_y)
        following = rows[min(k + 1, len(rows) - 1)][2]
        y = top_y + (0.8 if following == tap_kind else 3.0)

    # resistor right of the upper rows, dummy segments on vss at both ends
    res_a, res_b, res_w, res_l, segments = RESISTOR
    pitch = res_w + 2.0
    upper = max(boxes[name][0] for name in ("cascodes", "diode", "mirror")) + 0.6
    res_x = upper + 6.0 + pitch
    res_y = boxes["cascodes"][1] + 2.0
    ends = rhigh(draw, res_x, res_y, res_w, res_l, segments)
    seg = res_l / segments
    remote = []
    for x0 in (res_x - pitch, res_x + segments * pitch):
        bottom, top = rhigh(draw, x0, res_y, res_w, seg, 1)
        side = x0 - 0.8 if x0 < res_x else x0 + res_w + 0.5
        draw.rect("m1", side, bottom[1] - 0.13, side + 0.3, top[1] + 0.13)
        for _, hy in (bottom, top):
            draw.rect("m1", min(side, x0 + 0.02), hy - 0.13, max(side + 0.3, x0 + res_w - 0.02), hy + 0.13)
        remote.append(("vss", top, "m1"))

    # ends lowered apart, so that their Metal4 leads stay apart
    (ax, ay), (bx, by) = ends
    draw.rect("m1", ax - 0.2, ay - 1.2, ax + 0.2, ay)
    draw.rect("m1", bx - 0.2, by - 2.4, bx + 0.2, by)
    remote += [(res_a, (ax, ay - 1.0), "m1"), (res_b, (bx, by - 2.2), "m1")]

    # the top rail's height, joined to the vin trunk
    top_edge = max(boxes["mirror"][2], res_y + seg + 1.0) + 1.0
    vin_rail = top_edge + RAIL / 2
    tracks["vin"].append([vin_rail, None, None])
    vss_rail = boxes["sinks"][1] - RAIL / 2 + TRACK / 2

    # trunks in Metal3, one column a net
    columns = {}
    trunk_x = {}
    for net in sorted(tracks):
        ys = [t[0] for t in tracks[net]] + [p[1][1] for p in remote if p[0] == net]
        if len(ys) < 2:
            continue
        y0, y1 = min(ys) - 0.3, max(ys) + 0.3
        xs = sorted((t[1] + t[2]) / 2 for t in tracks[net] if t[1] is not None)
        want = xs[len(xs) // 2]
        best = None
        for k in range(-400, 400):
            column = round(want / TRUNK_PITCH) + k
            cx = column * TRUNK_PITCH
            if cx < 1.0 or cx > upper - 1.0:
                continue
            if all(y1 + 0.5 < a or y0 - 0.5 > b for a, b in columns.get(column, [])):
                if best is None or abs(cx - want) < abs(best * TRUNK_PITCH - want):
                    best = column
        columns.setdefault(best, []).append((y0, y1))
        trunk_x[net] = best * TRUNK_PITCH
        draw.rect("m3", trunk_x[net] - TRUNK / 2, y0, trunk_x[net] + TRUNK / 2, y1)

    # tracks in Metal2, out to the trunk
    for net, entries in tracks.items():
        for ty, lo, hi in entries:
            if net in trunk_x:
                draw.box("via2", trunk_x[net], ty, VIA, VIA)
            if lo is None or net in OUTPUTS:
                continue
            if net in trunk_x:
                lo, hi = min(lo, trunk_x[net]), max(hi, trunk_x[net])
            lo, hi = lo - 0.3, hi + 0.3
            if hi - lo < 1.0:
                lo, hi = (lo + hi) / 2 - 0.5, (lo + hi) / 2 + 0.5
            draw.rect("m2", lo, ty - TRACK / 2, hi, ty + TRACK / 2)

    # remote pins in Metal4 to the trunk
    for net, (px, py), layer in remote:
        stack_down(draw, px, py, to="m4", top=layer)
        tx = trunk_x[net]
        draw.rect("m4", min(px, tx) - 0.2, py - 0.2, max(px, tx) + 0.2, py + 0.2)
        draw.via("m3", tx, py)

    # rails and outputs out to the cell's edges
    (left, _), (right, _) = cell.bounding_box()
    draw.rect("m2", left, vss_rail - RAIL / 2, right, vss_rail + RAIL / 2)
    draw.rect("m2", left, vin_rail - RAIL / 2, right, vin_rail + RAIL / 2)
    for net in OUTPUTS:
        (ty, lo, hi), = tracks[net]
        draw.rect("m2", left, ty - TRACK / 2, hi + 0.3, ty + TRACK / 2)

    # labels: rails, outputs at the left edge, inner nets on a track
    draw.label("m2", "vss", (left + right) / 2, vss_rail)
    draw.label("m2", "vin", (left + right) / 2, vin_rail)
    for net in OUTPUTS:
        draw.label("m2", net, left + 0.2, tracks[net][0][0])
    for net in PROBED:
        ty, lo, hi = tracks[net][0]
        draw.label("m2", net, (lo + hi) / 2, ty)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(path)
    return cell.bounding_box()


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ldo_bias.gds"
    (x0, y0), (x1, y1) = build(out)
    print(f"ldo_bias {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2 -> {out}")
