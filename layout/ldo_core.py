"""Draws the regulator's core (ldo_ea, ldo_shaper, ldo_buffer) as one cell, ldo_core."""

import sys
from pathlib import Path

import gdstk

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
              "XCR": ("vref", "vss", 50, 50)}

PORTS = "vin vss vout vref ib_ea ib_buf vgate vwell".split()
PROBED = "vea na nrep da db tail dn itail itail_f d29 nl nc pl".split()

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "m1": (8, 0), "m2": (10, 0),
    "psd": (14, 0), "via1": (19, 0), "sal": (28, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0),
    "mim": (36, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "extb": (111, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "polyres": (128, 0), "vmim": (129, 0),
}

# rule values (um)
CONT = 0.16
CONT_PITCH = 0.34
ACTIV_CONT = 0.07
CONT_GATE = 0.11
END_DIFF = ACTIV_CONT + CONT + CONT_GATE
INNER_DIFF = CONT_GATE + CONT + CONT_GATE
POLY_END = 0.18
GATE_CONT_LIFT = 0.40
TRACK = 0.24
TRACK_PITCH = 0.8
TRUNK = 0.24
TRUNK_PITCH = 1.0
VIA = 0.19
ISLAND_GAP = 0.6
GRID = 0.005


def device_table():
    table = {}
    for line in DEVICES.strip().splitlines():
        name, kind, drain, gate, source, bulk, fingers, width, length = line.split()
        table[name] = dict(kind=kind, d=drain, g=gate, s=source, b=bulk,
                           fingers=int(fingers), w=float(width), l=float(length))
    return table


DEV = device_table()


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        lay, dt = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))), layer=lay, datatype=dt))

    def box(self, layer, cx, cy, width, height):
        self.rect(layer, cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)

    def label(self, layer, text, x, y):
        lay, _ = LAYER[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=lay, texttype=25))

    # via from metal n to n+1 with enclosing pads
    def via(self, lower, cx, cy, pad=0.4):
        cut = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4"}[lower]
        upper = {"m1": "m2", "m2": "m3", "m3": "m4", "m4": "m5"}[lower]
        self.box(cut, cx, cy, VIA, VIA)
        self.box(lower, cx, cy, pad, pad)
        self.box(upper, cx, cy, pad, pad)

    def contacts_column(self, cx, y0, y1):
        count = max(1, int((y1 - y0 - CONT) / CONT_PITCH + 1e-6) + 1)
        span = (count - 1) * CONT_PITCH + CONT
        start = (y0 + y1) / 2 - span / 2
        for k in range(count):
            self.rect("cont", cx - CONT / 2, start + k * CONT_PITCH, cx + CONT / 2, start + k * CONT_PITCH + CONT)
        return start, start + span

    def contacts_row(self, y, x0, x1, pitch=0.5):
        count = max(1, int((x1 - x0 - CONT) / pitch + 1e-6) + 1)
        span = (count - 1) * pitch + CONT
        start = (x0 + x1) / 2 - span / 2
        for k in range(count):
            self.rect("cont", start + k * pitch, y - CONT / 2, start + k * pitch + CONT, y + CONT / 2)


class Pin:
    """A point on Metal1 that a stub joins to its net's track in the row's channel."""

    def __init__(self, net, x, y, side):
        self.net, self.x, self.y, self.side = net, x, y, side


# fingers in order, each oriented so that it shares diffusion with the one before
def chain(fingers, start):
    nets = [start]
    for name in fingers:
        dev = DEV[name]
        left = nets[-1]
        if left == dev["s"]:
            nets.append(dev["d"])
        elif left == dev["d"]:
            nets.append(dev["s"])
        else:
            raise ValueError(f"{name} cannot follow diffusion {left}")
    return nets


# pairs of fingers share a drain: ABBA for equal counts, else the fewer spread evenly
def abba(units_a, units_b):
    if len(units_a) == len(units_b):
        order = []
        for k in range(len(units_a)):
            order += [units_a[k], units_b[k]] if k % 2 == 0 else [units_b[k], units_a[k]]
    else:
        few, many = sorted((units_a, units_b), key=len)
        total = len(few) + len(many)
        slots = {round((k + 0.5) * total / len(few) - 0.5) for k in range(len(few))}
        few_left, many_left = list(few), list(many)
        order = [few_left.pop(0) if k in slots else many_left.pop(0) for k in range(total)]
    return [name for unit in order for name in unit]


def units(*names):
    fingers = []
    pools = [[name] * DEV[name]["fingers"] for name in names]
    while any(pools):
        for pool in pools:
            if pool:
                fingers.append(pool.pop())
    pairs = [fingers[k:k + 2] for k in range(0, len(fingers) - 1, 2)]
    half = fingers[-1:] if len(fingers) % 2 else []
    return pairs, half


def centroid(side_a, side_b, rail):
    """Drain pairs of two sides in ABBA, odd fingers at the ends; returns fingers and first diffusion."""
    units_a, half_a = units(*side_a)
    units_b, half_b = units(*side_b)
    fingers = turn_units(half_a + abba(units_a, units_b) + half_b, len(half_a))
    return fingers, DEV[half_a[0]]["d"] if half_a else rail


def single(name):
    dev = DEV[name]
    return Island([name] * dev["fingers"], dev["d"])


def turn_units(fingers, start):
    """Turns each drain pair so that its first gate matches the finger before it."""
    out = fingers[:start]
    k = start
    while k + 1 < len(fingers):
        pair = fingers[k:k + 2]
        if out and DEV[pair[1]]["g"] == DEV[out[-1]]["g"]:
            pair = pair[::-1]
        out += pair
        k += 2
    return out + fingers[k:]


class Island:
    """One diffusion with its gates: fingers left to right, diffusion nets in between."""

    def __init__(self, fingers, start, dummies=None):
        self.fingers = list(fingers)
        self.nets = chain(self.fingers, start)
        first = DEV[self.fingers[0]]
        self.kind, self.w, self.l, self.bulk = first["kind"], first["w"], first["l"], first["b"]
        self.rail = dummies
        for name in self.fingers:
            dev = DEV[name]
            assert (dev["kind"], dev["w"], dev["l"]) == (self.kind, self.w, self.l), name

    def width(self):
        n = len(self.fingers)
        return 2 * END_DIFF + n * self.l + (n - 1) * INNER_DIFF

    def gate_net(self, index):
        return DEV[self.fingers[index]]["g"]

    def draw(self, draw, x0, top, pins, dummy_gates=()):
        bottom = top - self.w
        draw.rect("activ", x0, bottom, x0 + self.width(), top)
        if self.kind == "p":
            draw.rect("psd", x0 - 0.3, bottom - 0.3, x0 + self.width() + 0.3, top + 0.3)
        xs = []
        x = x0 + END_DIFF
        for index in range(len(self.fingers)):
            xs.append(x)
            x += self.l + INNER_DIFF
        diff_x = [x0 + ACTIV_CONT + CONT / 2]
        diff_x += [gx + self.l + CONT_GATE + CONT / 2 for gx in xs]
        diff_x[-1] = x0 + self.width() - ACTIV_CONT - CONT / 2

        # source and drain contacts
        straps = []
        for cx, net in zip(diff_x, self.nets):
            c0, c1 = draw.contacts_column(cx, bottom + ACTIV_CONT, top - ACTIV_CONT)
            draw.rect("m1", cx - CONT / 2, c0 - 0.05, cx + CONT / 2, c1 + 0.05)
            straps.append((cx, c1 + 0.05))
            pins.append(Pin(net, cx, c0 - 0.05, "below"))

        # gates and their contacts
        pad_y = top + GATE_CONT_LIFT + CONT / 2
        for index, gx in enumerate(xs):
            cx = gx + self.l / 2
            pad = max(self.l, CONT + 2 * ACTIV_CONT)
            draw.rect("poly", gx, bottom - POLY_END, gx + self.l, pad_y)
            draw.box("poly", cx, pad_y, pad, CONT + 2 * ACTIV_CONT)
            draw.box("cont", cx, pad_y, CONT, CONT)
            draw.box("m1", cx, pad_y, max(0.30, min(pad, 0.5)), 0.32)
            if index in dummy_gates:
                # dummy gate to its outer diffusion
                outer = 0 if index == 0 else len(xs)
                sx, stop = straps[outer]
                draw.rect("m1", sx - CONT / 2, stop - 0.1, sx + CONT / 2, pad_y + 0.16)
                draw.rect("m1", min(sx, cx), pad_y - 0.16, max(sx, cx), pad_y + 0.16)
            elif index > 0 and index - 1 not in dummy_gates and self.gate_net(index - 1) == self.gate_net(index):
                # neighbours on one gate net share a stub
                draw.rect("m1", xs[index - 1] + self.l / 2, pad_y - 0.16, cx, pad_y + 0.16)
            else:
                pins.append(Pin(self.gate_net(index), cx, pad_y + 0.16, "above"))
        return bottom


class Row:
    """Islands side by side with tracks below for diffusions and above for gates."""

    def __init__(self, name, islands, tap):
        self.name, self.islands, self.tap = name, islands, tap

    def layout_islands(self):
        # end dummies: shared where the end diffusion is the rail, else an island of their own
        placed = []
        for island in self.islands:
            if not island.rail:
                placed.append((island, ()))
                continue
            rail = island.rail
            fingers = list(island.fingers)
            dummy = "DUMMY_" + island.fingers[0]
            DEV[dummy] = dict(DEV[island.fingers[0]], d=rail, g=rail, s=rail, fingers=1)
            left_shared = island.nets[0] == rail
            right_shared = island.nets[-1] == rail
            if not left_shared:
                placed.append((Island([dummy], rail), (0,)))
            core = ([dummy] if left_shared else []) + fingers + ([dummy] if right_shared else [])
            new = Island(core, rail if left_shared else island.nets[0])
            dummies = ((0,) if left_shared else ()) + ((len(core) - 1,) if right_shared else ())
            placed.append((new, dummies))
            if not right_shared:
                placed.append((Island([dummy], rail), (0,)))
        return placed


def tap(draw, kind, x0, x1, y):
    draw.rect("activ", x0, y - 0.22, x1, y + 0.22)
    if kind == "ptap":
        draw.rect("psd", x0 - 0.1, y - 0.32, x1 + 0.1, y + 0.32)
    draw.contacts_row(y, x0 + 0.07, x1 - 0.07)
    draw.rect("m1", x0, y - 0.18, x1, y + 0.18)
    x = x0 + 0.3
    while x < x1 - 0.3:
        draw.box("via1", x, y, VIA, VIA)
        x += 2.0
    draw.rect("m2", x0, y - TRACK / 2, x1, y + TRACK / 2)


def rhigh(draw, x0, y0, width, length, segments):
    """Straight segments side by side, joined head to head in Metal1; returns both end heads."""
    seg = length / segments
    pitch = width + 2.0
    heads = []
    for k in range(segments):
        x = x0 + k * pitch
        draw.rect("polyres", x, y0, x + width, y0 + seg)
        draw.rect("sal", x - 0.2, y0, x + width + 0.2, y0 + seg)
        draw.rect("extb", x - 0.2, y0, x + width + 0.2, y0 + seg)
        for layer in ("psd", "nsd"):
            draw.rect(layer, x - 0.18, y0, x + width + 0.18, y0 + seg)
        draw.rect("poly", x, y0 - 0.43, x + width, y0 + seg + 0.43)
        for base, sign in ((y0, -1), (y0 + seg, 1)):
            outer = base + sign * 0.61
            far = base - sign * 0.18
            for layer in ("psd", "nsd", "extb"):
                draw.rect(layer, x - 0.18, far, x + width + 0.18, outer)
            draw.rect("cont", x + 0.07, base + sign * 0.20, x + width - 0.07, base + sign * 0.36)
            draw.rect("m1", x + 0.02, base + sign * 0.15, x + width - 0.02, base + sign * 0.41)
        heads.append((x + width / 2, y0 - 0.28, x + width / 2, y0 + seg + 0.28))
    ends = [(heads[0][0], heads[0][1])]
    for k in range(segments - 1):
        top = k % 2 == 0
        ya = heads[k][3] if top else heads[k][1]
        draw.rect("m1", heads[k][0] - width / 2 + 0.02, ya - 0.13, heads[k + 1][0] + width / 2 - 0.02, ya + 0.13)
    last = heads[-1]
    ends.append((last[0], last[3] if segments % 2 else last[1]))
    return ends


def cmim(draw, x0, y0, width, length):
    """Plates from layers; returns the tabs of the top and bottom plates on Metal5."""
    draw.rect("mim", x0, y0, x0 + width, y0 + length)
    draw.rect("m5", x0 - 0.6, y0 - 0.6, x0 + width + 0.6, y0 + length + 0.6)
    draw.rect("tm1", x0 - 0.04, y0 - 0.04, x0 + width + 0.04, y0 + length + 0.04)
    nx = int((width - 2 * 0.38 - 0.42) / 1.26) + 1
    ny = int((length - 2 * 0.38 - 0.42) / 1.26) + 1
    sx = x0 + width / 2 - ((nx - 1) * 1.26 + 0.42) / 2
    sy = y0 + length / 2 - ((ny - 1) * 1.26 + 0.42) / 2
    for i in range(nx):
        for j in range(ny):
            draw.rect("vmim", sx + i * 1.26, sy + j * 1.26, sx + i * 1.26 + 0.42, sy + j * 1.26 + 0.42)

    # bottom plate tab, on the far side where the plate is too short for both
    if length >= 8.0:
        bottom_tab = (x0 - 2.0, y0 + 2.0)
        draw.rect("m5", x0 - 3.0, y0 + 1.0, x0, y0 + 3.0)
    else:
        bottom_tab = (x0 + width + 2.0, y0 + length / 2)
        draw.rect("m5", x0 + width, y0 + length / 2 - 1.0, x0 + width + 3.0, y0 + length / 2 + 1.0)

    # top plate out to its own Metal5 pad
    top_tab = (x0 - 3.0, y0 + length - 2.0)
    draw.rect("tm1", x0 - 4.5, y0 + length - 3.5, x0 + 2.0, y0 + length - 0.5)
    draw.rect("m5", x0 - 4.5, y0 + length - 3.5, x0 - 1.6, y0 + length - 0.5)
    draw.box("topvia1", top_tab[0], top_tab[1], 0.42, 0.42)
    return top_tab, bottom_tab


def stack_down(draw, x, y, to="m4", top="m5"):
    """Vias from Metal5 (or a Metal1 head) down or up to Metal4 at one point."""
    order = ["m1", "m2", "m3", "m4", "m5"]
    a, b = sorted((order.index(to), order.index(top)))
    for k in range(a, b):
        draw.via(order[k], x, y)


def build(path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell("ldo_core")
    draw = Drawing(cell)

    # matched groups in common centroid, interdigitated mirrors
    pair = centroid(["XM1"], ["XM2"], "tail")
    quad = centroid(["XM3", "XM3X"], ["XM4", "XM4X"], "vin")
    mirror_p = centroid(["XM5"], ["XM6"], "vin")
    mirror_n = centroid(["XM8"], ["XM7"], "vss")
    follower = centroid(["XM15"], ["XM16"], "vwell")
    tail_mirror = centroid(["XMR"], ["XMT"], "vss")
    floor = centroid(["XM18"], ["XM19"], "vss")
    line = centroid(["XM36"], ["XM37"], "vin")

    shaper_line = centroid(["XM34"], ["XM35"], "vss")

    # replicas of MP in its finger width and orientation
    replicas = Island(["XM11"] * DEV["XM11"]["fingers"] + ["XM29"] * DEV["XM29"]["fingers"]
                      + ["XM31"] * DEV["XM31"]["fingers"], "nrep", dummies="vin")
    buffer_mirror = Island(["XM13"] * DEV["XM13"]["fingers"] + ["XM12"] * DEV["XM12"]["fingers"], "na", dummies="vss")

    # the cap device folded over rows of equal finger counts
    folds = 5
    per_fold = DEV["XM30"]["fingers"] // folds
    assert per_fold * folds == DEV["XM30"]["fingers"]
    cap_rows = [Row(f"cap{k}", [Island(["XM30"] * per_fold, "itail", dummies="vin")], "ntap_vin")
                for k in range(folds)]

    rows = cap_rows + [
        Row("line", [Island(*line, dummies="vin"), single("XM33"), single("XM38"), single("XMR2"),
                     single("XMR3")], "ntap_vin"),
        Row("shaper", [Island(*shaper_line, dummies="vss"), single("XM32"), single("XMR4"),
                       Island(*tail_mirror, dummies="vss")], "ptap"),
        Row("reference", [single("XMREF"), single("XMR1")], "ptap"),
        Row("pair", [Island(*pair, dummies="vss")], "ptap"),
        Row("loads", [Island(*quad, dummies="vin")], "ntap_vin"),
        Row("mirrors", [Island(*mirror_p, dummies="vin"), single("XM17")], "ntap_vin"),
        Row("replicas", [replicas, Island(*follower, dummies="vwell")], "ntap_vwell"),
        Row("sinks", [Island(*mirror_n, dummies="vss"), buffer_mirror, single("XM14"),
                      Island(*floor, dummies="vss")], "ptap"),
    ]

    # every finger of the table placed once
    count = {}
    for row in rows:
        for island in row.islands:
            for name in island.fingers:
                count[name] = count.get(name, 0) + 1
    for name, dev in DEV.items():
        if count.get(name, 0) != dev["fingers"]:
            raise ValueError(f"{name}: {count.get(name, 0)} fingers placed, {dev['fingers']} in the table")

    # place rows bottom up: tap, diffusion tracks, devices, gate tracks
    tracks = {}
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
            x += island.width() + ISLAND_GAP
        width = x - ISLAND_GAP
        gate_y0 = top + GATE_CONT_LIFT + CONT + 1.0
        level = {}
        for k, net in enumerate(reversed(sd_nets)):
            level[("below", net)] = sd_y0 + k * TRACK_PITCH
        for k, net in enumerate(gate_nets):
            level[("above", net)] = gate_y0 + k * TRACK_PITCH

        # stubs in Metal1 to the tracks
        spans = {}
        for pin in pins:
            ty = level[(pin.side, pin.net)]
            draw.rect("m1", pin.x - CONT / 2, min(pin.y, ty), pin.x + CONT / 2, max(pin.y, ty))
            draw.box("m1", pin.x, ty, VIA + 0.02, VIA + 0.1)
            draw.box("via1", pin.x, ty, VIA, VIA)
            spans.setdefault((pin.net, ty), []).append(pin.x)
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

    # filter resistor beside the narrow rows, capacitors right of the array
    remote = []
    # above the cap device's n-well, which also holds the line row: an rhigh over
    # the well takes VIN as its bulk
    line_box = [box for box in row_boxes if box[0] == "line"][0]
    res_x = max(box[3] for box in row_boxes[folds:]) + 6.0
    res_y = line_box[4] + 4.0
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

    x_cap = max(array_width, sense_x + sense_n * (sense_w + 2.0)) + 12.0
    filter_cap = CAPACITORS["XCF"]
    top_tab, bottom_tab = cmim(draw, x_cap, 1.0, *filter_cap[2:])
    remote += [(filter_cap[0], top_tab, "m5"), (filter_cap[1], bottom_tab, "m5")]
    well_cap = CAPACITORS["XCX"]
    top_tab, bottom_tab = cmim(draw, x_cap, 1.0 + filter_cap[3] + 8.0, *well_cap[2:])
    remote.append((well_cap[0], top_tab, "m5"))

    # its series resistor hangs below the bottom plate's tab, joined on Metal5
    well_a, well_b, well_w, well_l, well_n = RESISTORS["XRX"]
    tab_x, tab_y = bottom_tab
    ends = rhigh(draw, x_cap - 8.5, tab_y - 0.28 - well_l, well_w, well_l, well_n)
    head_x, head_y = ends[1]
    stack_down(draw, head_x, head_y, to="m1", top="m5")
    draw.rect("m5", head_x - 0.3, head_y - 0.3, tab_x, head_y + 0.3)
    remote.append((well_b, ends[0], "m1"))

    # reference filter on top of the column
    reference_cap = CAPACITORS["XCR"]
    top_tab, bottom_tab = cmim(draw, x_cap, 1.0 + filter_cap[3] + well_cap[3] + 16.0, *reference_cap[2:])
    remote += [(reference_cap[0], top_tab, "m5"), (reference_cap[1], bottom_tab, "m5")]
    miller_cap = CAPACITORS["XCC"]
    # the limit's Miller cap sits beside the pair, close to the vea trunk
    pair_box = [box for box in row_boxes if box[0] == "pair"][0]
    top_tab, bottom_tab = cmim(draw, pair_box[3] + 12.0, pair_box[2] + 4.0, *miller_cap[2:])
    remote += [(miller_cap[0], top_tab, "m5"), (miller_cap[1], bottom_tab, "m5")]

    # trunks in Metal3, one column a net
    columns = {}
    trunk_x = {}
    for net in sorted(tracks, key=lambda n: (n not in ("vea", "na"), n)):
        ys = [t[0] for t in tracks[net]] + [p[1][1] for p in remote if p[0] == net]
        if len(ys) < 2:
            continue
        y0, y1 = min(ys) - 0.3, max(ys) + 0.3
        xs = sorted((t[1] + t[2]) / 2 for t in tracks[net])
        want = xs[len(xs) // 2]
        best = None
        for k in range(-400, 400):
            column = round(want / TRUNK_PITCH) + k
            cx = column * TRUNK_PITCH
            if cx < -20 or cx > res_x - 2.0:
                continue
            if all(y1 + 0.5 < a or y0 - 0.5 > b for a, b in columns.get(column, [])):
                if best is None or abs(cx - want) < abs(best * TRUNK_PITCH - want):
                    best = column
        columns.setdefault(best, []).append((y0, y1))
        best = best * TRUNK_PITCH
        trunk_x[net] = best
        draw.rect("m3", best - TRUNK / 2, y0, best + TRUNK / 2, y1)

    # tracks in Metal2, out to the trunk
    for net, entries in tracks.items():
        for ty, lo, hi in entries:
            if net in trunk_x:
                lo, hi = min(lo, trunk_x[net]), max(hi, trunk_x[net])
                draw.box("via2", trunk_x[net], ty, VIA, VIA)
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

    # labels on Metal2 tracks
    for net in PORTS + PROBED:
        ty, lo, hi = tracks[net][0]
        draw.label("m2", net, (lo + hi) / 2, ty)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(path)
    bbox = cell.bounding_box()
    return bbox


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ldo_core.gds"
    (x0, y0), (x1, y1) = build(out)
    print(f"ldo_core {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2 -> {out}")
