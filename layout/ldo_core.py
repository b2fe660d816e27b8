"""Draws the regulator's core (ldo_ea, ldo_shaper, ldo_buffer) as one cell, ldo_core."""

import sys
from pathlib import Path

import gdstk

from draw import (CONT, DEV, Drawing, INNER_DIFF, Island, Row, TRACK, TRACK_PITCH, TRUNK, TRUNK_PITCH, VIA,
                  GATE_CONT_LIFT, ISLAND_GAP, centroid, cmim, common_centroid, device_table, rhigh, single,
                  stack_down, stubs, tap)

# devices: type, drain gate source bulk, fingers, finger width and length (um)
# Every gate runs vertically, the orientation planned for MP's fingers.
DEVICES = """
XMR   n  itail   itail    vss    vss    2   10    2
XMT   n  tail    itail_f  vss    vss    5   10    2
XM1   n  da      vout     tail   vss    4   10    0.35
XM2   n  db      vref     tail   vss    4   10    0.35
XM3   p  da      da       vin    vin   14    1    0.25
XM3X  p  da      db       vin    vin   13    1    0.25
XM4   p  db      db       vin    vin   14    1    0.25
XM4X  p  db      da       vin    vin   13    1    0.25
XM5   p  vea     da       vin    vin   14    1    0.25
XM6   p  dn      db       vin    vin   14    1    0.25
XM7   n  dn      dn       vss    vss    4    3    1
XM8   n  vea     dn       vss    vss    3    3    1
XM34  n  ib_ea   ib_ea    vss    vss    2    1    8
XM35  n  pl      ib_ea    vss    vss    1    1    8
XM36  p  pl      pl       vin    vin    1    1    1
XM37  p  itail   pl       vin    vin    1    1    1
XM29  p  d29     vea      vin    vwell  6    1    0.13
XM30  p  itail   pl       d29    vin  500    1    1
XM31  p  nl      vea      vin    vwell  1    1    0.13
XM32  n  nc      nl       vss    vss    1    1    4
XM33  p  nc      pl       vin    vin    1    1    1
XM38  p  vea     nc       vin    vin    4    1    0.5
XM11  p  nrep    vea      vin    vwell  1    1    0.13
XM12  n  nrep    nrep     vss    vss    3    1    1
XM13  n  na      nrep     vss    vss    1    1    1
XM14  n  vgate   nrep     vss    vss    1    1    1
XM18  n  ib_buf  ib_buf   vss    vss    5    1    2
XM19  n  na      ib_buf   vss    vss    2    1    2
XM15  p  na      vea      vwell  vwell  4    1    0.13
XM16  p  vgate   vgate    vwell  vwell  4    1    0.13
XM17  p  vwell   na       vin    vin    1    1    0.5
XMR1  n  nr1     ib_ea    vss    vss    1    0.3  40
XMR2  p  nr1     nr1      vin    vin    1    2    8
XMR3  p  nr2     nr1      vin    vin    1    1    8
XMR4  n  nr2     nr2      vss    vss    4    2    8
XMREF n  vref    nr2      vss    vss    1    0.3  60
"""

# rhigh: ends, width, length and segments; cap_cmim: top and bottom plate, width, length (um)
RESISTORS = {"XRT": ("itail", "itail_f", 0.5, 300, 10), "XRL": ("nl", "vss", 1, 2.0, 1),
             "XRX": ("nx", "vwell", 2, 29.4, 1)}
CAPACITORS = {"XCF": ("itail_f", "vss", 37, 37), "XCX": ("vin", "nx", 70, 70), "XCC": ("vea", "nc", 2, 2),
              "XCR": ("vref", "vss_ref", 50, 50)}

PORTS = "vin vss vout vref ib_ea ib_buf vgate vwell vss_ref".split()

# The ground carries the amplifier's and the buffer's load-tracking currents, so
# its tracks and trunk are wide and its trunk takes two cuts at every track.
WIDE = {"vss": (0.5, 1.0, 2)}
PIN_ABOVE = 2.0
PROBED = "vea na nrep da db tail dn itail itail_f d29 nl nc pl".split()
COMMON_CENTROID = ["pair", "load quad", "mirror_p", "mirror_n", "follower", "tail mirror", "floor"]

device_table(DEVICES)


def matched(names, rail, group, shared=False):
    """A common-centroid group as islands, end dummies only at its outer ends."""
    parts = common_centroid(names, rail)
    return [Island(fingers, start, dummies=rail, shared=shared, group=group, ends=(k == 0, k == len(parts) - 1))
            for k, (fingers, start) in enumerate(parts)]


def build(path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell("ldo_core")
    draw = Drawing(cell)

    # matched groups in common centroid, interdigitated mirrors
    pair = centroid(["XM1"], ["XM2"], "tail")
    quad = matched(["XM3", "XM3X", "XM4", "XM4X"], "vin", "load quad", shared=True)
    mirror_p = matched(["XM5", "XM6"], "vin", "mirror_p")
    mirror_n = matched(["XM8", "XM7"], "vss", "mirror_n")
    follower = centroid(["XM15"], ["XM16"], "vwell")
    tail_mirror = matched(["XMR", "XMT"], "vss", "tail mirror")
    floor = matched(["XM18", "XM19"], "vss", "floor")
    line = centroid(["XM36"], ["XM37"], "vin")

    shaper_line = centroid(["XM34"], ["XM35"], "vss")

    # replicas of MP in its finger width and orientation, inner fingers of their row
    replicas = Island(["XM11"] * DEV["XM11"]["fingers"] + ["XM29"] * DEV["XM29"]["fingers"]
                      + ["XM31"] * DEV["XM31"]["fingers"], "nrep", dummies="vin", shared=True, group="replicas")
    sink_mirror = Island(["XM13", "XM14"], "na", dummies="vss", shared=True, group="sink mirror")
    buffer_diode = Island(["XM12"] * DEV["XM12"]["fingers"], "nrep", dummies="vss")

    # the cap device folded over rows of equal finger counts
    folds = 10
    per_fold = DEV["XM30"]["fingers"] // folds
    assert per_fold * folds == DEV["XM30"]["fingers"]
    cap_rows = [Row(f"cap{k}", [Island(["XM30"] * per_fold, "itail", dummies="vin")], "ntap_vin")
                for k in range(folds)]

    rows = cap_rows + [
        Row("line", [Island(*line, dummies="vin"), single("XM33"), single("XMR2"),
                     single("XMR3")], "ntap_vin"),
        Row("shaper", [Island(*shaper_line, dummies="vss"), single("XM32")], "ptap"),
        Row("tail", [single("XMR4"), *tail_mirror], "ptap"),
        Row("reference", [single("XMREF")], "ptap"),
        Row("pair", [Island(*pair, dummies="vss", shared=True, group="pair"), single("XMR1")], "ptap"),
        Row("loads", quad, "ntap_vin"),
        Row("mirrors", [*mirror_p, single("XM17"), single("XM38")], "ntap_vin"),
        Row("replicas", [replicas, Island(*follower, dummies="vwell", group="follower")], "ntap_vwell"),
        Row("sinks", [*mirror_n, sink_mirror, buffer_diode, *floor], "ptap"),
    ]

    # every finger of the table placed once
    count = {}
    for row in rows:
        for island in row.islands:
            for name in island.fingers:
                count[name] = count.get(name, 0) + 1
    for name, dev in DEV.items():
        if name.startswith("DUMMY_"):
            continue
        if count.get(name, 0) != dev["fingers"]:
            raise ValueError(f"{name}: {count.get(name, 0)} fingers placed, {dev['fingers']} in the table")

    # place rows bottom up: tap, diffusion tracks, devices, gate tracks
    tracks = {}
    groups = {}
    y = 0.0
    wells = []
    row_boxes = []
    for row in rows:
        placed = row.layout_islands()
        pins = []
        sd_nets, gate_nets = [], []
        for island, dummies in placed:
            for net in island.nets:
                if net not in sd_nets:
                    sd_nets.append(net)
            for index in range(len(island.fingers)):
                if index not in dummies and island.gate_net(index) not in gate_nets:
                    gate_nets.append(island.gate_net(index))
        sd_nets.sort(key=lambda n: n not in ("vea", "na"))
        gate_nets.sort(key=lambda n: n not in ("vea", "na"))
        tallest = max(island.w for island, _ in placed)
        tap_y = y + 0.6
        sd_y0 = tap_y + 1.0
        top = sd_y0 + (len(sd_nets) - 1) * TRACK_PITCH + 0.9 + tallest
        x = 0.0
        for island, dummies in placed:
            island.draw(draw, x, top, pins, dummies)
            if island.group:
                groups.setdefault(island.group, []).append(island)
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
        rail = {"ptap": "vss", "ntap_vin": "vin", "ntap_vwell": "vwell"}[row.tap]
        tap(draw, "ptap" if row.tap == "ptap" else "ntap", 0.0, width, tap_y)
        tracks.setdefault(rail, []).append([tap_y, 0.0, width])
        top_y = gate_y0 + (len(gate_nets) - 1) * TRACK_PITCH + 0.5
        if row.tap != "ptap":
            if wells and wells[-1][0] == row.tap and wells[-1][2] == len(row_boxes) - 1:
                wells[-1][1].append((tap_y - 0.6, top_y))
                wells[-1][2] = len(row_boxes)
            else:
                wells.append([row.tap, [(tap_y - 0.6, top_y)], len(row_boxes)])
        row_boxes.append((row.name, 0.0, y, width, top_y))
        y = top_y + (3.0 if row.tap != rows[min(rows.index(row) + 1, len(rows) - 1)].tap else 0.8)

    array_width = max(b[3] for b in row_boxes)

    # n-wells
    for key, spans, _ in wells:
        y0 = min(s[0] for s in spans)
        y1 = max(s[1] for s in spans)
        widths = [b[3] for b in row_boxes if b[2] >= y0 - 1e-6 and b[4] <= y1 + 1e-6]
        draw.rect("nwell", -0.6, y0, max(widths) + 0.6, y1)

    # resistors beside the narrow rows, clear of every n-well; capacitors over the array
    remote = []
    narrow = row_boxes[row_boxes.index([b for b in row_boxes if b[0] == "reference"][0]) + 1:]
    res_x = max(box[3] for box in narrow) + 8.0
    res_y = narrow[0][2] + 4.0
    res_a, res_b, width, length, segments = RESISTORS["XRT"]
    ends = rhigh(draw, res_x, res_y, width, length, segments)

    # second end lowered, so that the two Metal4 lines stay apart
    ex, ey = ends[1]
    draw.rect("m1", ex - 0.2, ey - 1.8, ex + 0.2, ey)
    remote += [(res_a, ends[0], "m1"), (res_b, (ex, ey - 1.6), "m1")]

    # limit's sense resistor beside it
    sense_a, sense_b, sense_w, sense_l, sense_n = RESISTORS["XRL"]
    sense_x = res_x + segments * (width + 2.0) + 2.0
    # raised clear of the filter resistor's Metal4 leads
    ends = rhigh(draw, sense_x, res_y + 3.0, sense_w, sense_l, sense_n)
    remote += [(sense_a, ends[0], "m1"), (sense_b, ends[1], "m1")]

    # well cap over the cap device's rows, its plate on nx joined to the series
    # resistor beside them on Metal5
    cap_top = row_boxes[folds - 1][4]
    well_cap = CAPACITORS["XCX"]
    top_tab, _ = cmim(draw, 4.0, 3.0, *well_cap[2:])
    remote.append((well_cap[0], top_tab, "m5"))
    well_a, well_b, well_w, well_l, well_n = RESISTORS["XRX"]
    well_x = max(box[3] for box in row_boxes[:folds]) + 6.0
    ends = rhigh(draw, well_x, 6.0, well_w, well_l, well_n)
    head_x, head_y = ends[0]
    stack_down(draw, head_x, head_y, to="m1", top="m5")
    draw.rect("m5", 4.0 + well_cap[2], head_y - 0.5, head_x + 0.3, head_y + 0.5)
    remote.append((well_b, ends[1], "m1"))
    assert 3.0 + well_cap[3] < cap_top

    # reference filter over the middle rows, its plate's tab beside the pair;
    # tail filter over the narrow rows
    reference_cap = CAPACITORS["XCR"]
    pair_box = [box for box in row_boxes if box[0] == "pair"][0]
    top_tab, bottom_tab = cmim(draw, 4.0, pair_box[2] + 2.0 - reference_cap[3], *reference_cap[2:])
    remote += [(reference_cap[0], top_tab, "m5"), (reference_cap[1], bottom_tab, "m5")]
    filter_cap = CAPACITORS["XCF"]
    top_y = row_boxes[-1][4]
    top_tab, bottom_tab = cmim(draw, 4.0, top_y - filter_cap[3] - 1.0, *filter_cap[2:])
    remote += [(filter_cap[0], top_tab, "m5"), (filter_cap[1], bottom_tab, "m5")]

    # the limit's Miller cap beside the mirrors row, which holds the pull-up
    miller_cap = CAPACITORS["XCC"]
    mirrors_box = [box for box in row_boxes if box[0] == "mirrors"][0]
    top_tab, bottom_tab = cmim(draw, 4.0 + filter_cap[2] + 8.0, mirrors_box[2] + 2.0, *miller_cap[2:])
    remote += [(miller_cap[0], top_tab, "m5"), (miller_cap[1], bottom_tab, "m5")]

    # trunks in Metal3, one column a net
    crossings = []
    pin_y = row_boxes[-1][4] + PIN_ABOVE
    columns = {}
    trunk_x = {}
    keep_clear = [island.box for name in ("pair", "load quad") for island in groups[name]]
    remote_only = {p[0] for p in remote if p[0] in PORTS and p[0] not in tracks}
    for net in sorted(set(tracks) | remote_only, key=lambda n: (n not in ("vea", "na"), n)):
        ys = [t[0] for t in tracks.get(net, [])] + [p[1][1] for p in remote if p[0] == net]
        if len(ys) < 2 and net not in PORTS:
            continue
        y0, y1 = min(ys) - 0.3, max(ys) + 0.3
        if net in PORTS:
            # ports run on to the top edge, where the macro joins them; the
            # gate and well lines leave from the rows next to it
            y1 = pin_y
        xs = sorted((t[1] + t[2]) / 2 for t in tracks[net]) if net in tracks else [p[1][0] for p in remote
                                                                                 if p[0] == net]
        want = xs[len(xs) // 2]
        best = None
        for k in range(-400, 400):
            column = round(want / TRUNK_PITCH) + k
            cx = column * TRUNK_PITCH
            if cx < -20 or cx > res_x - 2.0:
                continue
            if any(bx0 - 0.5 < cx < bx1 + 0.5 and y0 < by1 and y1 > by0 for bx0, by0, bx1, by1 in keep_clear):
                continue
            if all(y1 + 0.5 < a or y0 - 0.5 > b for a, b in columns.get(column, [])):
                if best is None or abs(cx - want) < abs(best * TRUNK_PITCH - want):
                    best = column
        columns.setdefault(best, []).append((y0, y1))
        best = best * TRUNK_PITCH
        trunk_x[net] = best
        half = WIDE[net][1] / 2 if net in WIDE else TRUNK / 2
        draw.rect("m3", best - half, y0, best + half, y1)
        crossings.append((net, best - half, y0, best + half, y1))

    # tracks in Metal2, out to the trunk
    for net, entries in tracks.items():
        width, _, cuts = WIDE.get(net, (TRACK, TRUNK, 1))
        for ty, lo, hi in entries:
            if net in trunk_x:
                spread = (cuts - 1) / 2 * 0.42
                lo, hi = min(lo, trunk_x[net] - spread), max(hi, trunk_x[net] + spread)
                for k in range(cuts):
                    draw.box("via2", trunk_x[net] + (k - (cuts - 1) / 2) * 0.42, ty, VIA, VIA)
            lo, hi = lo - 0.3, hi + 0.3
            if hi - lo < 1.0:
                lo, hi = (lo + hi) / 2 - 0.5, (lo + hi) / 2 + 0.5
            draw.rect("m2", lo, ty - width / 2, hi, ty + width / 2)

    # remote pins in Metal4 to the trunk
    for net, (px, py), layer in remote:
        stack_down(draw, px, py, to="m4", top=layer)
        tx = trunk_x[net]
        draw.rect("m4", min(px, tx) - 0.2, py - 0.2, max(px, tx) + 0.2, py + 0.2)
        crossings.append((net, min(px, tx) - 0.2, py - 0.2, max(px, tx) + 0.2, py + 0.2))
        draw.via("m3", tx, py)

    # ports on Metal3 at the bottom edge, probed nets on their Metal2 tracks
    pins = {}
    for net in PORTS:
        draw.label("m3", net, trunk_x[net], pin_y - 0.3)
        pins[net] = trunk_x[net]
    for net in PROBED:
        ty, lo, hi = tracks[net][0]
        draw.label("m2", net, (lo + hi) / 2, ty)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(path)
    for name, islands in groups.items():
        print(finger_map(name, islands, crossings))
    return cell.bounding_box(), pins


def finger_map(name, islands, crossings):
    """One matched group: its fingers left to right (D a dummy, | a diffusion break), the finger pitch, each
    device's centroid, and what crosses it."""
    labels, centres = [], {}
    for island in islands:
        labels += (["|"] if labels else []) + ["D" if finger.startswith("DUMMY_") else finger.removeprefix("XM")
                                               for finger in island.fingers]
        for finger, x in zip(island.fingers, island.gate_x):
            if not finger.startswith("DUMMY_"):
                centres.setdefault(finger, []).append(x)
    x0 = min(island.box[0] for island in islands)
    x1 = max(island.box[2] for island in islands)
    y0 = min(island.box[1] for island in islands)
    y1 = max(island.box[3] for island in islands)
    over = sorted({net for net, a, b, c, d in crossings if a < x1 and c > x0 and b < y1 and d > y0})
    pitch = islands[0].l + INNER_DIFF
    where = " ".join(f"{finger}={sum(xs) / len(xs) - x0:.3f}" for finger, xs in centres.items())
    return (f"group {name}: {' '.join(labels)} | pitch {pitch:.3f} | centroid {where} | "
            f"crossed by {' '.join(over) or 'none'}")

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ldo_core.gds"
    ((x0, y0), (x1, y1)), pins = build(out)
    print(f"ldo_core {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2 -> {out}")
