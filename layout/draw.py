"""Drawing helpers shared by the layout scripts: fingers, contacts, ties, rhigh and cmim."""

import itertools
import random

import gdstk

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


def device_table(text):
    """Adds the devices of a table to DEV; a finger count of one script's table."""
    table = {}
    for line in text.strip().splitlines():
        name, kind, drain, gate, source, bulk, fingers, width, length = line.split()
        table[name] = dict(kind=kind, d=drain, g=gate, s=source, b=bulk,
                           fingers=int(fingers), w=float(width), l=float(length))
    DEV.update(table)
    return table


DEV = {}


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

    # A port label, and a pin shape round it on the metal's pin datatype with the
    # label again, which Magic's LEF writer takes as the whole pin. Both labels
    # sit at one point, where the extraction with resistance puts the port.
    def pin(self, layer, text, x, y, box):
        lay, _ = LAYER[layer]
        self.label(layer, text, x, y)
        self.cell.add(gdstk.rectangle((snap(box[0]), snap(box[1])), (snap(box[2]), snap(box[3])), layer=lay,
                                      datatype=2))
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=lay, texttype=2))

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


def common_centroid(names, rail, seed=1, steps=40000):
    """Fingers of a matched group with one centroid, as islands of (fingers, first diffusion).

    Small groups are searched whole, finger order and orientation, for the
    narrowest group, end dummies included, that holds every centroid within a
    tenth of a finger. Larger groups stay in one
    diffusion of drain pairs with a single finger at each end whose drain net has
    an odd count, and the pairs are ordered by a seeded search.
    """
    fingers = [name for name in names for _ in range(DEV[name]["fingers"])]
    if len(fingers) <= 8:
        return small_centroid(fingers, rail)
    return paired_centroid(names, fingers, rail, random.Random(seed), steps)


def spread(positions):
    centres = {}
    for name, x in positions:
        centres.setdefault(name, []).append(x)
    means = [sum(xs) / len(xs) for xs in centres.values()]
    return max(means) - min(means)


def small_centroid(fingers, rail):
    length = DEV[fingers[0]]["l"]
    pitch = length + INNER_DIFF
    best = None
    for order in sorted(set(itertools.permutations(fingers))):
        for turn in itertools.product((False, True), repeat=len(order)):
            sides = [(rail, DEV[name]["d"]) if flip else (DEV[name]["d"], rail) for name, flip in zip(order, turn)]
            islands = [([order[0]], sides[0][0])]
            for k in range(1, len(order)):
                if sides[k - 1][1] == sides[k][0]:
                    islands[-1][0].append(order[k])
                else:
                    islands.append(([order[k]], sides[k][0]))
            # end dummies join an end on the rail, else stand alone
            counts = [len(names) for names, _ in islands]
            counts[0] += sides[0][0] == rail
            counts[-1] += sides[-1][1] == rail
            counts += [1] * ((sides[0][0] != rail) + (sides[-1][1] != rail))
            width = sum(2 * END_DIFF + n * length + (n - 1) * INNER_DIFF for n in counts)
            width += (len(counts) - 1) * ISLAND_GAP
            x, positions = 0.0, []
            for names, _ in islands:
                for name in names:
                    positions.append((name, x))
                    x += pitch
                x += 2 * END_DIFF + ISLAND_GAP - INNER_DIFF
            off = spread(positions) / pitch
            key = (off > 0.1, round(width, 6), round(off, 6))
            if best is None or key < best[0]:
                best = (key, islands)
    return best[1]


def paired_centroid(names, fingers, rail, rng, steps):
    drains = sorted({DEV[name]["d"] for name in names})
    odd = [net for net in drains if sum(DEV[f]["d"] == net for f in fingers) % 2]
    assert len(odd) <= 2, "more odd drain nets than ends"
    pools = {net: [f for f in fingers if DEV[f]["d"] == net] for net in drains}
    ends = []
    for net in odd:
        ends.append(pools[net].pop())
    pairs = [pool[k:k + 2] for pool in pools.values() for k in range(0, len(pool), 2)]

    # a rail dummy between two pairs, where the pairs alone cannot share a centroid
    inner = f"DUMMY_{names[0]}_inner"
    DEV[inner] = dict(DEV[names[0]], d=rail, g=rail, s=rail, fingers=1)

    def layout(units):
        order = ends[:1] + [name for unit in units for name in unit] + ends[1:]
        placed = [(name, k) for k, name in enumerate(order) if name != inner]
        return order, spread(placed)

    for dummies in range(3):
        units = [list(pair) for pair in pairs] + [[inner]] * dummies
        rng.shuffle(units)
        order, cost = layout(units)
        for _ in range(steps):
            trial = [list(unit) for unit in units]
            i, j = rng.randrange(len(trial)), rng.randrange(len(trial))
            if rng.random() < 0.5 or inner in trial[i] + trial[j]:
                trial[i], trial[j] = trial[j], trial[i]
            elif DEV[trial[i][0]]["d"] == DEV[trial[j][0]]["d"]:
                a, b = rng.randrange(2), rng.randrange(2)
                trial[i][a], trial[j][b] = trial[j][b], trial[i][a]
            else:
                trial[i].reverse()
            trial_order, trial_cost = layout(trial)
            if trial_cost <= cost and trial_order[0] != inner and trial_order[-1] != inner:
                units, order, cost = trial, trial_order, trial_cost
        if cost <= 0.1:
            break
    start = DEV[ends[0]]["d"] if ends else rail
    return [(order, start)]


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

    def __init__(self, fingers, start, dummies=None, shared=False, group=None, ends=(True, True)):
        self.fingers = list(fingers)
        self.nets = chain(self.fingers, start)
        self.shared, self.group, self.ends = shared, group, ends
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
        self.gate_x = [gx + self.l / 2 for gx in xs]
        self.box = (x0, bottom - POLY_END, x0 + self.width(), top + GATE_CONT_LIFT + CONT)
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
            if island.shared:
                placed.append(shared_ends(island, rail))
                continue
            dummy = "DUMMY_" + island.fingers[0]
            DEV[dummy] = dict(DEV[island.fingers[0]], d=rail, g=rail, s=rail, fingers=1)
            left, right = island.ends
            left_shared = left and island.nets[0] == rail
            right_shared = right and island.nets[-1] == rail
            if left and not left_shared:
                placed.append((Island([dummy], rail, group=island.group), (0,)))
            core = ([dummy] if left_shared else []) + fingers + ([dummy] if right_shared else [])
            new = Island(core, rail if left_shared else island.nets[0], group=island.group)
            dummies = ((0,) if left_shared else ()) + ((len(core) - 1,) if right_shared else ())
            placed.append((new, dummies))
            if right and not right_shared:
                placed.append((Island([dummy], rail, group=island.group), (0,)))
        return placed


def stubs(draw, pins, level):
    """Metal1 stubs from pins to their tracks, with Via1 at each; the span of each track by net and height."""
    spans = {}
    for pin in pins:
        ty = level[(pin.side, pin.net)]
        draw.rect("m1", pin.x - CONT / 2, min(pin.y, ty), pin.x + CONT / 2, max(pin.y, ty))
        draw.box("m1", pin.x, ty, VIA + 0.02, VIA + 0.1)
        draw.box("via1", pin.x, ty, VIA, VIA)
        spans.setdefault((pin.net, ty), []).append(pin.x)
    return spans


def shared_ends(island, rail):
    """End dummies that share the island's end diffusions, gates on the rail.

    Where an end is a live net the dummy has drain and source on it, so it is
    not dropped by lvs and stands in the schematic too.
    """
    first = DEV[island.fingers[0]]
    ends = []
    for side, net in (("L", island.nets[0]), ("R", island.nets[-1])):
        name = f"DUMMY_{island.fingers[0]}_{side}"
        DEV[name] = dict(first, d=net, g=rail, s=net, fingers=1)
        ends.append(name)
    core = [ends[0]] + island.fingers + [ends[1]]
    new = Island(core, island.nets[0], group=island.group)
    dummies = tuple(index for index, net in ((0, island.nets[0]), (len(core) - 1, island.nets[-1])) if net == rail)
    return new, dummies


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
