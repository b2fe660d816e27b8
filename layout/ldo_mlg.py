"""Draws the minimum-load generator, ldo_mlg."""

import sys
from pathlib import Path

import gdstk

from draw import (CONT, DEV, Drawing, Island, Row, TRACK, TRACK_PITCH, TRUNK, TRUNK_PITCH, VIA, GATE_CONT_LIFT,
                  ISLAND_GAP, centroid, device_table, single, stubs, tap)

# devices: type, drain gate source bulk, fingers, finger width and length (um)
DEVICES = """
XM18  n  ib   ib   vss  vss   5  1  2
XM19  n  na   ib   vss  vss   2  1  2
XM21  p  na   vin  nx   nx    4  1  0.13
XM22  p  ng   ng   nx   nx    4  1  0.13
XM23  p  nx   na   vin  vin   1  1  0.5
XM24  n  ng   vss  vss  vss   1  1  1
XM20  p  nm   ng   vin  nx   30  1  0.13
XM25  n  nm   nm   vss  vss   2  1  4
XM26  n  vout nm   vss  vss  30  1  4
"""

PORTS = "vin vss vout ib".split()
PROBED = "ng nx nm na".split()

GROUP_GAP = 3.5
BAND_GAP = 3.0
PIN = 1.0
MIN_TIE = 4.0

device_table(DEVICES)


def place_band(draw, rows, x0, y0, tracks):
    """Rows side by side on one tap line; every net of the band has its own track level."""
    placed = [row.layout_islands() for row in rows]
    sd_nets, gate_nets = [], []
    for islands in placed:
        for island, dummies in islands:
            for net in island.nets:
                if net not in sd_nets:
                    sd_nets.append(net)
            for index in range(len(island.fingers)):
                if index not in dummies and island.gate_net(index) not in gate_nets:
                    gate_nets.append(island.gate_net(index))
    tallest = max(island.w for islands in placed for island, _ in islands)
    tap_y = y0 + 0.6
    sd_y0 = tap_y + 1.0
    top = sd_y0 + (len(sd_nets) - 1) * TRACK_PITCH + 0.9 + tallest
    gate_y0 = top + GATE_CONT_LIFT + CONT + 1.0
    top_y = gate_y0 + (len(gate_nets) - 1) * TRACK_PITCH + 0.5
    level = {}
    for k, net in enumerate(reversed(sd_nets)):
        level[("below", net)] = sd_y0 + k * TRACK_PITCH
    for k, net in enumerate(gate_nets):
        level[("above", net)] = gate_y0 + k * TRACK_PITCH

    pins = []
    rails = []
    x = x0
    for row, islands in zip(rows, placed):
        start = x
        for island, dummies in islands:
            island.draw(draw, x, top, pins, dummies)
            x += island.width() + ISLAND_GAP
        end = max(x - ISLAND_GAP, start + MIN_TIE)
        rail = {"ptap": "vss", "ntap_nx": "nx", "ntap_vin": "vin"}[row.tap]
        tap(draw, "ptap" if row.tap == "ptap" else "ntap", start, end, tap_y)
        rails.append((rail, start, end))
        if row.tap != "ptap":
            draw.rect("nwell", start - 0.6, tap_y - 0.6, end + 0.6, top_y)
        x = end + GROUP_GAP

    # stubs in Metal1 to the tracks
    spans = stubs(draw, pins, level)
    for (net, ty), xs in spans.items():
        tracks.setdefault(net, []).append(dict(y=ty, lo=min(xs), hi=max(xs), rail=False))
    for net, start, end in rails:
        tracks.setdefault(net, []).append(dict(y=tap_y, lo=start, hi=end, rail=True))
    return x - GROUP_GAP, top_y


def build(path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell("ldo_mlg")
    draw = Drawing(cell)

    # output mirror, diode pair in the middle
    mirror = centroid(["XM25"], ["XM26"], "vss")
    floor = centroid(["XM18"], ["XM19"], "vss")
    follower = centroid(["XM21"], ["XM22"], "nx")

    # replica in MP's finger, vin at both ends for the dummies
    replica = Island(["XM20"] * DEV["XM20"]["fingers"], "vin", dummies="vin")

    bands = [
        [Row("mirror", [Island(*mirror, dummies="vss")], "ptap")],
        [Row("floor", [Island(*floor, dummies="vss"), single("XM24")], "ptap"),
         Row("replicas", [replica, Island(*follower, dummies="nx")], "ntap_nx"),
         Row("feedback", [single("XM23")], "ntap_vin")],
    ]

    # every finger of the table placed once
    count = {}
    for band in bands:
        for row in band:
            for island in row.islands:
                for name in island.fingers:
                    count[name] = count.get(name, 0) + 1
    for name, dev in DEV.items():
        if not name.startswith("DUMMY_") and count.get(name, 0) != dev["fingers"]:
            raise ValueError(f"{name}: {count.get(name, 0)} fingers placed, {dev['fingers']} in the table")

    tracks = {}
    y = 0.0
    right = 0.0
    band_tops = []
    for band in bands:
        width, top_y = place_band(draw, band, 0.0, y, tracks)
        right = max(right, width)
        band_tops.append(top_y)
        y = top_y + BAND_GAP

    # edge pins: vss along the bottom, vin along the top, vout on the right, ib on the left
    left_edge = -PIN - 0.6
    right_edge = right + PIN + 0.6
    vss_rail = [t for t in tracks["vss"] if t["rail"]][0]
    vss_bar = (vss_rail["y"] - 0.6, vss_rail["y"] + 0.4)
    draw.rect("m3", left_edge, vss_bar[0], right_edge, vss_bar[1])
    x = 1.0
    while x < right - 0.5:
        draw.box("via2", x, vss_rail["y"], VIA, VIA)
        x += 4.0
    vin_bar = (band_tops[-1] + 0.3, band_tops[-1] + 0.3 + PIN)
    draw.rect("m3", left_edge, vin_bar[0], right_edge, vin_bar[1])
    vout_track = [t for t in tracks["vout"] if not t["rail"]][0]
    vout_bar = (vss_bar[1] + 0.6, band_tops[0])
    draw.rect("m3", right_edge - PIN, vout_bar[0], right_edge, vout_bar[1])
    vout_track["hi"] = right_edge - PIN / 2
    draw.box("via2", right_edge - PIN / 2, vout_track["y"], VIA, VIA)
    ib_track = [t for t in tracks["ib"] if not t["rail"]][0]
    ib_bar = (band_tops[0] + BAND_GAP + 0.6, band_tops[1])
    draw.rect("m3", left_edge, ib_bar[0], left_edge + PIN, ib_bar[1])
    ib_track["lo"] = left_edge + PIN / 2
    draw.box("via2", left_edge + PIN / 2, ib_track["y"], VIA, VIA)

    # trunks in Metal3, one column a net, clear of the edge pins and within every rail they join
    columns = {}
    trunk_x = {}
    for net in sorted(tracks, key=lambda n: (n != "nm", n)):
        ys = [t["y"] for t in tracks[net]]
        if net == "vin":
            ys.append(vin_bar[0])
        if net == "vss":
            ys.append(vss_bar[1])
        if len(set(ys)) < 2:
            continue
        y0, y1 = min(ys) - 0.3, max(ys) + 0.3
        lo, hi = left_edge + PIN + 1.0, right_edge - PIN - 1.0
        for t in tracks[net]:
            if t["rail"] and t["y"] > band_tops[0]:
                lo, hi = max(lo, t["lo"] + 0.3), min(hi, t["hi"] - 0.3)
        centres = sorted((t["lo"] + t["hi"]) / 2 for t in tracks[net] if not t["rail"])
        want = min(max(centres[len(centres) // 2], lo), hi)
        best = None
        for k in range(-400, 400):
            column = round(want / TRUNK_PITCH) + k
            cx = column * TRUNK_PITCH
            if cx < lo or cx > hi:
                continue
            if all(y1 + 0.5 < a or y0 - 0.5 > b for a, b in columns.get(column, [])):
                if best is None or abs(cx - want) < abs(best * TRUNK_PITCH - want):
                    best = column
        if best is None:
            raise ValueError(f"no column for the {net} trunk")
        columns.setdefault(best, []).append((y0, y1))
        trunk_x[net] = best * TRUNK_PITCH
        draw.rect("m3", trunk_x[net] - TRUNK / 2, y0, trunk_x[net] + TRUNK / 2, y1)

    # tracks in Metal2, out to the trunk
    for net, entries in tracks.items():
        for t in entries:
            lo, hi = t["lo"], t["hi"]
            if net in trunk_x:
                lo, hi = min(lo, trunk_x[net]), max(hi, trunk_x[net])
                draw.box("via2", trunk_x[net], t["y"], VIA, VIA)
            if t["rail"]:
                draw.rect("m2", lo, t["y"] - TRACK / 2, hi, t["y"] + TRACK / 2)
                continue
            lo, hi = lo - 0.3, hi + 0.3
            if hi - lo < 1.0:
                lo, hi = (lo + hi) / 2 - 0.5, (lo + hi) / 2 + 0.5
            draw.rect("m2", lo, t["y"] - TRACK / 2, hi, t["y"] + TRACK / 2)

    # labels
    draw.label("m3", "vss", right / 2, sum(vss_bar) / 2)
    draw.label("m3", "vin", right / 2, sum(vin_bar) / 2)
    draw.label("m3", "vout", right_edge - PIN / 2, sum(vout_bar) / 2)
    draw.label("m3", "ib", left_edge + PIN / 2, sum(ib_bar) / 2)
    for net in PROBED:
        t = [t for t in tracks[net] if not t["rail"]][0]
        draw.label("m2", net, (t["lo"] + t["hi"]) / 2, t["y"])

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(path)
    return cell.bounding_box()


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ldo_mlg.gds"
    (x0, y0), (x1, y1) = build(out)
    print(f"ldo_mlg {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2 -> {out}")
