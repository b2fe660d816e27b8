"""Error budget of the regulator: output offset, dropout and supply rejection, from the gm/ID tables."""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent))

import gmid  # noqa: E402

ROOT = gmid.ROOT
CELLS = ROOT / "cells"
LIMITS = ROOT / "signoff" / "ldo.limits.toml"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# kit mismatch, one sigma of one device: A / sqrt(W L), and absolute in W and L
VT_AREA = {NMOS: 3.9e-3, PMOS: 2.2e-3}          # V um
BETA_AREA = {NMOS: 0.5e-2, PMOS: 0.33e-2}       # um
WIDTH_SIGMA = 4e-3                               # um
LENGTH_SIGMA = 2e-3                              # um

# kit passives
RHIGH_SHEET = {"typ": 1360.0, "wcs": 1700.0, "bcs": 1020.0}
RHIGH_NARROWING = 0.08                           # um
RHIGH_BEND = (1.85, 0.18)                        # kappa, ps in um
RHIGH_TC = (-2300e-6, 2.1e-6)                    # from 27 C
CMIM_AREA = {"typ": 1.5e-15, "wcs": 1.65e-15, "bcs": 1.35e-15}   # F/um2

# extracted wire on vea, from the amplifier's C_EA list
VEA_WIRE = 24e-15

BOLTZMANN_OVER_CHARGE = 8.617333e-5
FREQUENCIES = {"dc": 0.0, "10k": 10e3}
PSR_LOADS = {"1ma": 1e-3, "5ma": 5e-3}
OFFSET_LOAD = 1e-3
DROPOUT_HIGH = (1.2, 1e-3)
DROPOUT_LOW = (1.0, 5e-3)
PSR_INPUT = 1.1


class BudgetError(RuntimeError):
    """A table, a cell or a corner that the budget needs is missing or out of range."""


# cells

@dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: dict


def scaled(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise BudgetError(f"not a number: {text}")
    factor = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6}.get(match.group(2).lower())
    if factor is None:
        raise BudgetError(f"unit of {text} is not um")
    return float(match.group(1)) * factor


def read_cell(path, subckt):
    """Instances of one subcircuit, sizes in um."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: missing")
    text = path.read_text()
    match = re.search(rf"^\.subckt {subckt}\s.*?^\.ends", text, flags=re.M | re.S | re.I)
    if not match:
        raise BudgetError(f"{path}: no subcircuit {subckt}")
    elements = {}
    for line in match.group(0).splitlines()[1:-1]:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        params = dict(field.split("=", 1) for field in fields if "=" in field)
        words = [field for field in fields[1:] if "=" not in field]
        elements[fields[0].upper()] = Element(fields[0].upper(), words[:-1], words[-1], params)
    return elements


@dataclass(frozen=True)
class Device:
    model: str
    width: float
    length: float
    fingers: int

    @property
    def area(self):
        return self.width * self.length


def devices(elements, names, where):
    found = {}
    for name in names:
        element = elements.get(name)
        if element is None:
            raise BudgetError(f"{where}: no device {name}")
        if element.model not in (NMOS, PMOS):
            raise BudgetError(f"{where}: {name} is {element.model}, not an lv MOS")
        try:
            found[name] = Device(element.model, scaled(element.params["w"]), scaled(element.params["l"]),
                                 int(element.params.get("ng", "1")))
        except KeyError as error:
            raise BudgetError(f"{where}: {name} has no {error}") from None
    return found


def circuit(cells=CELLS):
    """Device sizes and passives of the cells that the budget follows."""
    cells = Path(cells)
    ea = read_cell(cells / "ldo_ea.spice", "ldo_ea")
    shaper = read_cell(cells / "ldo_shaper.spice", "ldo_shaper")
    buffer = read_cell(cells / "ldo_buffer.spice", "ldo_buffer_open")
    bias = read_cell(cells / "ldo_bias.spice", "ldo_bias")
    passing = read_cell(cells / "ldo_pass.spice", "ldo_pass")
    parts = {}
    parts.update(devices(ea, ["XMR", "XMT", "XM1", "XM2", "XM3", "XM3X", "XM4", "XM4X",
                              "XM5", "XM6", "XM7", "XM8"], "ldo_ea"))
    parts.update({f"SH_{name}": device for name, device in devices(
        shaper, ["XM29", "XM30", "XM31", "XM34", "XM35", "XM36", "XM37"], "ldo_shaper").items()})
    parts.update({f"BUF_{name}": device for name, device in devices(
        buffer, ["XM11", "XM12", "XM13", "XM14", "XM15", "XM16", "XM17", "XM18", "XM19"],
        "ldo_buffer_open").items()})
    parts.update({f"BIAS_{name}": device for name, device in devices(bias, ["XM1", "XM2"], "ldo_bias").items()})
    parts.update(devices(passing, ["XMP"], "ldo_pass"))
    for name, element, cell in [("RT", ea.get("XRT"), "ldo_ea"), ("CF", ea.get("XCF"), "ldo_ea"),
                                ("RB", bias.get("XR"), "ldo_bias"), ("CC", shaper.get("XCC"), "ldo_shaper")]:
        if element is None:
            raise BudgetError(f"{cell}: no passive for {name}")
        parts[name] = element
    return parts


# corners

@dataclass
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str
    cap: str
    params: dict


def corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: missing")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    found = {}
    for entry in data.get("corner", []):
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["temp"]),
                                      float(entry["vdd"]), entry.get("res", "typ"),
                                      entry.get("cap", "typ"), dict(entry.get("params", {})))
    if not found:
        raise BudgetError(f"{path}: no corners")
    return found


def rhigh(element, res, temp):
    """rhigh resistance from its drawn size, sheet and temperature."""
    kappa, ps = RHIGH_BEND
    drawn = scaled(element.params["w"])
    bends = int(element.params.get("b", "0"))
    length = (bends + 1) * scaled(element.params["l"]) + (2 / kappa * (drawn - 0.04) + ps) * bends
    width = drawn - RHIGH_NARROWING
    delta = temp - 27.0
    return RHIGH_SHEET[res] * length / width * (1 + RHIGH_TC[0] * delta + RHIGH_TC[1] * delta ** 2)


def cmim(element, cap):
    return CMIM_AREA[cap] * scaled(element.params["w"]) * scaled(element.params["l"])


# devices at a corner

@dataclass
class Point:
    current: float
    gm: float
    gds: float
    gmb: float
    cgg: float
    cgd: float
    vgs: float
    vds: float
    vsb: float


class Tables:
    """Device quantities at one process and temperature.

    Voltages are magnitudes in the device's own sense (PMOS V_SG, V_SD), and
    vsb > 0 forward-biases the source junction, as in gmid.lookup.
    """

    def __init__(self, process, temp, tables=gmid.TABLES):
        self.process, self.temp, self.tables = process, float(temp), tables
        self.thermal = BOLTZMANN_OVER_CHARGE * (self.temp + 273.15)
        self.grid = {}
        self.curves = {}
        for model in (NMOS, PMOS):
            try:
                data = gmid.load(model, process, tables)
            except FileNotFoundError as error:
                raise BudgetError(str(error)) from None
            except (OSError, ValueError, KeyError) as error:
                raise BudgetError(f"{model} {process} table unreadable: {error}") from None
            for key in ("length", "vds", "vsb", "temp") + gmid.QUANTITIES:
                if key not in data:
                    raise BudgetError(f"{model} {process} table has no {key}")
            if round(self.temp, 6) not in list(np.round(data["temp"], 6)):
                raise BudgetError(f"{model} {process} table has no {temp:g} C")
            self.grid[model] = data

    def curve(self, model, length, vds, vsb):
        """Every table quantity against V_GS at one L, V_DS and V_SB, weighted as gmid.lookup does."""
        key = (model, round(length, 9), round(vds, 6), round(vsb, 6))
        if key in self.curves:
            return self.curves[key]
        data = self.grid[model]
        t = list(np.round(data["temp"], 6)).index(round(self.temp, 6))
        try:
            nodes = [(i, d, j, wi * wd * wj)
                     for i, wi in gmid._bracket(data["length"], length, "L", logarithmic=True)
                     for d, wd in gmid._bracket(data["vds"], vds, "V_DS")
                     for j, wj in gmid._bracket(data["vsb"], vsb, "V_SB")]
        except ValueError as error:
            raise BudgetError(f"{model} L {length:g}: {error}") from None
        curve = {}
        for name in gmid.QUANTITIES:
            stack = np.array([data[name][t, i, d, j] for i, d, j, _ in nodes])
            weights = np.array([weight for *_, weight in nodes])[:, None]
            if name in gmid.POSITIVE and np.all(stack > 0):
                curve[name] = np.exp(np.sum(weights * np.log(stack), axis=0))
            else:
                curve[name] = np.sum(weights * stack, axis=0)
        if len(self.curves) > 20000:
            self.curves.clear()
        self.curves[key] = curve
        return curve

    def point(self, device, vgs, vds, vsb=0.0):
        data = self.grid[device.model]
        # The bias and line mirrors (L 8 um) are read at the tables' longest L.
        length = min(device.length, float(data["length"][-1]))
        lowest = float(data["vds"][0])
        vds = min(vds, float(data["vds"][-1]))
        # Below the lowest V_DS of the tables (the shaper replica in triode) the
        # weak-inversion drain law scales the lowest row.
        scale = drain = 1.0
        if vds < lowest:
            edge = 1 - math.exp(-lowest / self.thermal)
            scale = (1 - math.exp(-max(vds, 0.0) / self.thermal)) / edge
            drain = math.exp(-max(vds, 0.0) / self.thermal) / (self.thermal * edge)
        grid = gmid.vgs_grid()
        if not grid[0] - 1e-9 <= vgs <= grid[-1] + 1e-9:
            raise BudgetError(f"{device.model} L {device.length:g}: V_GS {vgs:.3f} outside the tables")
        curve = self.curve(device.model, length, max(vds, lowest), vsb)
        at = {name: float(np.interp(vgs, grid, values)) for name, values in curve.items() if name != "id_w"}
        base = math.exp(float(np.interp(vgs, grid, np.log(curve["id_w"])))) * device.width
        current = base * scale
        gds = at["gds_id"] * current if vds >= lowest else base * drain
        return Point(current, at["gm_id"] * current, gds, at["gmb_id"] * current,
                     at["cgg_w"] * device.width, at["cgd_w"] * device.width, vgs, vds, vsb)

    def gate(self, device, current, vds=None, vsb=0.0):
        """V_GS at which a device carries a current; vds None for a diode."""
        data = self.grid[device.model]
        length = min(device.length, float(data["length"][-1]))
        grid = gmid.vgs_grid()
        vgs = 0.35
        target = math.log(current) if current > 0 else -np.inf
        for _ in range(8 if vds is None else 1):
            drain = vgs if vds is None else vds
            drain = min(max(drain, float(data["vds"][0])), float(data["vds"][-1]))
            curve = np.maximum.accumulate(np.log(self.curve(device.model, length, drain, vsb)["id_w"] * device.width))
            inside = curve[0] <= target <= curve[-1]
            vgs = float(np.interp(target, curve, grid))
        if not inside:
            raise BudgetError(f"{device.model} W {device.width:g} L {device.length:g}: "
                              f"{current:.3g} A outside the tables")
        if vds is not None and vds < float(data["vds"][0]):
            return brentq(lambda v: self.point(device, v, vds, vsb).current - current,
                          max(vgs - 0.3, 0.0), float(grid[-1]), xtol=1e-7)
        return vgs

    def length_sensitivity(self, device, vgs, vds, vsb=0.0):
        """d ln(I_D) / d ln(L) at a fixed bias, from the tables' lengths."""
        data = self.grid[device.model]
        shortest, longest = float(data["length"][0]), float(data["length"][-1])
        length = min(device.length, longest)
        low, high = max(length / 1.05, shortest), min(length * 1.05, longest)
        currents = [self.point(Device(device.model, device.width, value, device.fingers), vgs, vds, vsb).current
                    for value in (low, high)]
        return math.log(currents[1] / currents[0]) / math.log(high / low)


# small-signal node equations

def node_solve(stamps, unknown, known, injections=None):
    """Node voltages of a linear network of transistors.

    stamps: (point, drain, gate, source, bulk), each carrying the drain-to-source
    current gm v_gs + gds v_ds + gmb v_bs; known: node values; injections:
    current drawn out of a node. Returns the unknown voltages and a function
    giving any stamp's drain current.
    """
    index = {node: position for position, node in enumerate(unknown)}
    matrix = np.zeros((len(unknown), len(unknown)), dtype=complex)
    vector = np.zeros(len(unknown), dtype=complex)

    def terms(stamp):
        point, drain, gate, source, bulk = stamp
        return [(gate, point.gm), (drain, point.gds), (bulk, point.gmb),
                (source, -(point.gm + point.gds + point.gmb))]

    for stamp in stamps:
        drain, source = stamp[1], stamp[3]
        for node, sign in ((drain, 1.0), (source, -1.0)):
            if node not in index:
                continue
            for other, value in terms(stamp):
                if other in index:
                    matrix[index[node], index[other]] += sign * value
                else:
                    vector[index[node]] -= sign * value * known.get(other, 0.0)
    for node, current in (injections or {}).items():
        vector[index[node]] -= current
    voltages = dict(known)
    voltages.update(zip(unknown, np.linalg.solve(matrix, vector)))

    def drain_current(stamp):
        return sum(value * voltages.get(node, 0.0) for node, value in terms(stamp))
    return voltages, drain_current


def amplifier_output(stamps, known, injections=None):
    """Current into vea, held, for given input, supply and tail excitations.

    Nodes da, db, dn and tail are solved; vin, inp, inn, vea and the tail
    device's gate are the excitations.
    """
    values = {"vin": 0.0, "inp": 0.0, "inn": 0.0, "vea": 0.0, "itail": 0.0, "vss": 0.0}
    values.update(known)
    _, drain = node_solve(list(stamps.values()), ["da", "db", "dn", "tail"], values, injections)
    return -(drain(stamps["XM5"]) + drain(stamps["XM8"]))


def device_sigma(model, width, length, fingers, gm, current, length_sensitivity):
    """One sigma of a device's drain current from the kit's mismatch.

    sigma_I^2 = (gm A_VT / sqrt(WL))^2 + I^2 [(A_beta / sqrt(WL))^2
                + (S_L sigma_L / (L sqrt(ng)))^2 + (sigma_W sqrt(ng) / W)^2]
    The extracted core has every finger as its own instance, with its own draw
    of L and W, so those absolute errors average over the fingers.
    """
    area = math.sqrt(width * length)
    root = math.sqrt(fingers)
    relative = math.hypot(BETA_AREA[model] / area, length_sensitivity * LENGTH_SIGMA / (length * root),
                          WIDTH_SIGMA * root / width)
    return math.hypot(gm * VT_AREA[model] / area, current * relative)


def loop_quantities(blocks, frequency):
    """A_EA, alpha, G_l and i_in at a frequency.

    The tail share adds g_T = x N H(f) (S_g + S_b b_w) to the amplifier's output
    conductance and y_T = x N H(f) (S_g + S_b (1 - d_w)) to its supply path:
      A_EA = Gm / (g_oa + g_T + s C_EA)      alpha = (y_vin + y_T) / (g_oa + g_T + s C_EA)
      G_l = -(gm b_g + gmb b_w)              i_in = G_l alpha + gm (1 - d_g) + gmb (1 - d_w) + gds
    """
    amplifier, shaper, buffer = blocks["amplifier"], blocks["shaper"], blocks["buffer"]
    s = 2j * math.pi * frequency
    tail_path = amplifier["common"] * shaper["mirror"] / (1 + s / (2 * math.pi * shaper["f_tail"]))
    g_tail = tail_path * (shaper["s_gate"] + shaper["s_well"] * buffer["b_well"])
    y_tail = tail_path * (shaper["s_gate"] + shaper["s_well"] * (1 - buffer["d_well"]))
    output = amplifier["g_out"] + g_tail + s * amplifier["c_ea"]
    gain = amplifier["gm"] / output
    alpha = (amplifier["supply"] + y_tail) / output
    g_load = -(blocks["gm"] * buffer["b_gate"] + blocks["gmb"] * buffer["b_well"])
    direct = blocks["gm"] * (1 - buffer["d_gate"]) + blocks["gmb"] * (1 - buffer["d_well"]) + blocks["gds"]
    return {"a_ea": gain, "alpha": alpha, "g_load": g_load, "i_in": g_load * alpha + direct,
            "g_tail": g_tail, "f_ea": (amplifier["g_out"] + g_tail.real) / (2 * math.pi * amplifier["c_ea"])}


def output_conductance(blocks, vout):
    """g_ds of the pass device and the load's own conductance.

    The benches carry their load in a resistor (VOUT / I); a current sink
    would add nothing here.
    """
    return blocks["gds"] + blocks["load"] / vout


def rejection(blocks, frequency, vout, cout, esr):
    """Closed-loop PSR in dB: |Y_C + g_out - G_l A_EA| / |i_in|."""
    q = loop_quantities(blocks, frequency)
    s = 2j * math.pi * frequency
    admittance = 0.0 if frequency == 0 else 1 / (esr + 1 / (s * cout))
    return 20 * math.log10(abs(admittance + output_conductance(blocks, vout) - q["g_load"] * q["a_ea"])
                           / abs(q["i_in"]))


# operating points

class Regulator:
    """The regulator's operating points and small-signal blocks at one corner."""

    def __init__(self, corner, tables=gmid.TABLES, cells=CELLS):
        self.corner = corner
        self.parts = circuit(cells)
        self.tables = Tables(corner.process, corner.temp, tables)
        self.memo = {}
        self.vref = float(corner.params.get("vref", 0.8))
        self.cout = float(corner.params.get("cout", 1e-6))
        self.esr = float(corner.params.get("esr", 0.01))

    def part(self, name):
        return self.parts[name]

    def bias(self):
        """Beta multiplier: V_SG of the unit diode less that of the K-finger device equals I R."""
        if "bias" in self.memo:
            return self.memo["bias"]
        unit, wide = self.part("BIAS_XM1"), self.part("BIAS_XM2")
        resistor = rhigh(self.part("RB"), self.corner.res, self.corner.temp)

        def excess(current):
            vsg = self.tables.gate(unit, current)
            return vsg - self.tables.gate(wide, current, vds=vsg) - current * resistor
        self.memo["bias"] = brentq(excess, 2e-9, 2e-6, xtol=1e-13)
        return self.memo["bias"]

    def line(self, vin):
        """Shaper line current and its diode voltage pl."""
        if ("line", vin) in self.memo:
            return self.memo[("line", vin)]
        ib = self.bias()
        diode, copy, line = self.part("SH_XM34"), self.part("SH_XM35"), self.part("SH_XM36")
        vgs = self.tables.gate(diode, ib)
        pl = vin - 0.3
        for _ in range(4):
            current = self.tables.point(copy, vgs, pl).current
            pl = vin - self.tables.gate(line, current)
        self.memo[("line", vin)] = ib, current, pl
        return ib, current, pl

    def tail(self, vin, vea, vwell, itail_guess=0.25):
        """Tail current: I_T = N (I_BL + I_share), the share from the replica M29 below the cap M30."""
        ib, line, pl = self.line(vin)
        vsg_line = vin - pl
        replica, cap = self.part("SH_XM29"), self.part("SH_XM30")
        floor = self.part("SH_XM37")
        reference, tail_device = self.part("XMR"), self.part("XMT")
        itail = itail_guess
        tail = 0.5
        for _ in range(4):
            def excess(d29):
                upper = self.tables.point(replica, vin - vea, vin - d29, vin - vwell).current
                lower = self.tables.point(cap, d29 - pl, d29 - itail, d29 - vin).current
                return upper - lower
            low = max(vin - 0.4 + 1e-6, pl + 0.02)
            high = vin - 1e-4
            if excess(low) < 0:
                raise BudgetError(f"shaper stack: the cap device leaves its table at vea {vea:.3f} V")
            d29 = brentq(excess, low, high, xtol=1e-7)
            share = self.tables.point(replica, vin - vea, vin - d29, vin - vwell).current
            base = self.tables.point(floor, vsg_line, vin - itail).current
            itail = self.tables.gate(reference, base + share)
            current = self.tables.point(tail_device, itail, tail).current
            tail = self.vref - self.tables.gate(self.part("XM2"), current / 2, vds=0.2, vsb=-tail)
        return {"ib": ib, "line": line, "pl": pl, "d29": d29, "share": share, "floor": base,
                "itail": itail, "tail_current": current, "tail": tail}

    def shaper_small_signal(self, vin, vea, vwell, op):
        """Share per (vin - vea) and per (vin - vwell), and the tail mirror's gain."""
        replica = self.tables.point(self.part("SH_XM29"), vin - vea, vin - op["d29"], vin - vwell)
        cap = self.tables.point(self.part("SH_XM30"), op["d29"] - op["pl"], op["d29"] - op["itail"],
                                op["d29"] - vin)
        degeneration = cap.gm + cap.gmb + cap.gds
        share = degeneration / (degeneration + replica.gds)
        reference = self.tables.point(self.part("XMR"), op["itail"], op["itail"])
        tail = self.tables.point(self.part("XMT"), op["itail"], op["tail"])
        filter_r = rhigh(self.part("RT"), self.corner.res, self.corner.temp) + 1 / reference.gm
        filter_c = cmim(self.part("CF"), self.corner.cap)
        return {"s_gate": replica.gm * share, "s_well": replica.gmb * share,
                "mirror": tail.gm / (reference.gm + reference.gds),
                "f_tail": 1 / (2 * math.pi * filter_r * filter_c)}

    # buffer and pass device

    def buffer_point(self, vin, vea, vout=None):
        """DC point of the follower, its replica and the pass device for an amplifier output."""
        vout = self.vref if vout is None else vout
        t = self.tables
        replica, diode = self.part("BUF_XM11"), self.part("BUF_XM12")
        input_sink, output_sink = self.part("BUF_XM13"), self.part("BUF_XM14")
        follower, output = self.part("BUF_XM15"), self.part("BUF_XM16")
        feedback = self.part("BUF_XM17")
        floor_diode, floor = self.part("BUF_XM18"), self.part("BUF_XM19")
        ib = self.bias()
        floor_vgs = t.gate(floor_diode, ib)
        vwell, vgate, na = min(vea + 0.35, vin), vea, vin - 0.45
        for _ in range(40):
            previous = vwell
            vsb = vin - vwell
            rep = t.point(replica, vin - vea, 0.5, vsb).current
            nrep = t.gate(diode, rep)
            rep = t.point(replica, vin - vea, vin - nrep, vsb).current
            nrep = t.gate(diode, rep)
            current_in = t.point(input_sink, nrep, na).current + t.point(floor, floor_vgs, na).current
            current_out = t.point(output_sink, nrep, max(vgate, 0.02)).current
            vwell = min(vea + t.gate(follower, current_in, vds=max(vwell - na, 0.02)), vin + 0.3)
            vgate = vwell - t.gate(output, current_out)
            # where the feedback device cannot carry both branches, A falls to its floor
            try:
                na = max(vin - t.gate(feedback, current_in + current_out, vds=max(vin - vwell, 0.02)), 0.05)
            except BudgetError:
                na = 0.05
            if abs(vwell - previous) < 1e-7:
                break
        passing = t.point(self.part("XMP"), vin - vgate, vin - vout, vin - vwell)
        return {"vea": vea, "vwell": vwell, "vgate": vgate, "na": na, "nrep": nrep,
                "replica": rep, "current_in": current_in, "current_out": current_out,
                "floor_vgs": floor_vgs, "pass": passing}

    def operating_point(self, vin, load, vout=None):
        """Amplifier output at which the pass device carries the load."""
        def excess(vea):
            return self.buffer_point(vin, vea, vout)["pass"].current - load
        # Step down from the rail until the pass device carries the load. Near the
        # rail the replica's current lies below the tables, and far below it the
        # well bias lies above them, so both ends are found by stepping.
        high = None
        vea = vin - 0.1
        while vea > 0.05:
            try:
                value = excess(vea)
            except BudgetError as error:
                if high is not None:
                    raise BudgetError(f"the pass device cannot carry {load * 1e3:g} mA at {vin:g} V: {error}") from None
                vea -= 0.05
                continue
            if value >= 0:
                if high is None:
                    raise BudgetError(f"the pass device carries more than {load * 1e3:g} mA near the rail")
                break
            high = vea
            vea -= 0.05
        else:
            raise BudgetError(f"the pass device cannot carry {load * 1e3:g} mA at {vin:g} V")
        low = vea
        vea = brentq(excess, low, high, xtol=1e-6)
        return self.buffer_point(vin, vea, vout)

    def buffer_gains(self, vin, point):
        """vgate and vwell per vea (vin held) and per vin (vea held)."""
        t = self.tables
        p = self.parts
        vea, vwell, vgate, na, nrep = (point[key] for key in ("vea", "vwell", "vgate", "na", "nrep"))
        stamps = [
            (t.point(p["BUF_XM11"], vin - vea, vin - nrep, vin - vwell), "nrep", "vea", "vin", "x"),
            (t.point(p["BUF_XM12"], nrep, nrep), "nrep", "nrep", "vss", "vss"),
            (t.point(p["BUF_XM13"], nrep, na), "na", "nrep", "vss", "vss"),
            (t.point(p["BUF_XM19"], point["floor_vgs"], na), "na", "ib", "vss", "vss"),
            (t.point(p["BUF_XM14"], nrep, max(vgate, 0.02)), "gate", "nrep", "vss", "vss"),
            (t.point(p["BUF_XM15"], vwell - vea, max(vwell - na, 0.02)), "na", "vea", "x", "x"),
            (t.point(p["BUF_XM16"], vwell - vgate, vwell - vgate), "gate", "gate", "x", "x"),
            (t.point(p["BUF_XM17"], vin - na, max(vin - vwell, 0.02)), "x", "na", "vin", "vin"),
        ]
        unknown = ["x", "na", "gate", "nrep"]
        by_vea, _ = node_solve(stamps, unknown, {"vea": 1.0, "vin": 0.0})
        by_vin, _ = node_solve(stamps, unknown, {"vea": 0.0, "vin": 1.0})
        return {"b_gate": by_vea["gate"].real, "b_well": by_vea["x"].real,
                "d_gate": by_vin["gate"].real, "d_well": by_vin["x"].real}

    # amplifier

    def amplifier_point(self, vin, vea, tail_current, tail):
        """Balanced DC point: the split of the tail at which XM5 and XM8 carry the same current."""
        t, p = self.tables, self.parts

        def mirror(b):
            dn = 0.3
            for _ in range(4):
                six = t.point(p["XM6"], b, vin - dn).current
                dn = t.gate(p["XM7"], six)
            return dn, six, t.point(p["XM8"], dn, vea).current

        def side_a(b):
            dn, _, eight = mirror(b)
            return brentq(lambda a: t.point(p["XM5"], a, vin - vea).current - eight, b - 0.08, b + 0.08, xtol=1e-8)

        def loads(a, b):
            first = t.point(p["XM3"], a, a).current + t.point(p["XM3X"], b, a).current
            second = t.point(p["XM4"], b, b).current + t.point(p["XM4X"], a, b).current
            return first, second

        def excess(b):
            return sum(loads(side_a(b), b)) - tail_current
        loads_width = Device(PMOS, p["XM3"].width + p["XM3X"].width, p["XM3"].length, 1)
        middle = t.gate(loads_width, tail_current / 2)
        b = brentq(excess, middle - 0.04, middle + 0.04, xtol=1e-8)
        a = side_a(b)
        first, second = loads(a, b)
        dn, six, eight = mirror(b)
        vsb = -tail
        vgs1 = t.gate(p["XM1"], first, vds=vin - a - tail, vsb=vsb)
        vgs2 = t.gate(p["XM2"], second, vds=vin - b - tail, vsb=vsb)
        return {"a": a, "b": b, "dn": dn, "first": first, "second": second, "five": eight,
                "six": six, "vgs1": vgs1, "vgs2": vgs2, "offset": vgs1 - vgs2}

    def amplifier_stamps(self, vin, vea, op, amp):
        t, p = self.tables, self.parts
        a, b, dn, tail = amp["a"], amp["b"], amp["dn"], op["tail"]
        points = {
            "XM1": (t.point(p["XM1"], amp["vgs1"], vin - a - tail, -tail), "da", "inp", "tail", "vss"),
            "XM2": (t.point(p["XM2"], amp["vgs2"], vin - b - tail, -tail), "db", "inn", "tail", "vss"),
            "XM3": (t.point(p["XM3"], a, a), "da", "da", "vin", "vin"),
            "XM3X": (t.point(p["XM3X"], b, a), "da", "db", "vin", "vin"),
            "XM4": (t.point(p["XM4"], b, b), "db", "db", "vin", "vin"),
            "XM4X": (t.point(p["XM4X"], a, b), "db", "da", "vin", "vin"),
            "XM5": (t.point(p["XM5"], a, vin - vea), "vea", "da", "vin", "vin"),
            "XM6": (t.point(p["XM6"], b, vin - dn), "dn", "db", "vin", "vin"),
            "XM7": (t.point(p["XM7"], dn, dn), "dn", "dn", "vss", "vss"),
            "XM8": (t.point(p["XM8"], dn, vea), "vea", "dn", "vss", "vss"),
            "XMT": (t.point(p["XMT"], op["itail"], tail), "tail", "itail", "vss", "vss"),
        }
        return points

    def amplifier(self, vin, point):
        """Gain, output conductance, the tail's share in the output and the supply path."""
        vea, vwell = point["vea"], point["vwell"]
        op = self.tail(vin, vea, vwell)
        amp = self.amplifier_point(vin, vea, op["tail_current"], op["tail"])
        stamps = self.amplifier_stamps(vin, vea, op, amp)
        gm = amplifier_output(stamps, {"inp": 1.0}).real
        g_out = -amplifier_output(stamps, {"vea": 1.0}).real
        # extra tail current, drawn through the pair from the tail node
        common = amplifier_output(stamps, {}, {"tail": 1.0}).real
        supply = amplifier_output(stamps, {"vin": 1.0}).real
        t, p = self.tables, self.parts
        loads = [t.point(p["XM5"], amp["a"], vin - vea).cgd, t.point(p["XM8"], amp["dn"], vea).cgd,
                 t.point(p["BUF_XM15"], vwell - vea, 0.3).cgg,
                 t.point(p["BUF_XM11"], vin - vea, 0.5, vin - vwell).cgg,
                 t.point(p["SH_XM29"], vin - vea, max(vin - op["d29"], 0.02), vin - vwell).cgg,
                 t.point(p["SH_XM31"], vin - vea, 1.0, vin - vwell).cgg,
                 cmim(p["CC"], self.corner.cap), VEA_WIRE]
        return {"op": op, "amp": amp, "stamps": stamps, "gm": gm, "g_out": g_out,
                "common": common, "supply": supply, "c_ea": sum(loads)}

    # blocks

    def blocks(self, vin, load):
        """Block quantities of the loop at an input and a load."""
        point = self.operating_point(vin, load)
        buffer = self.buffer_gains(vin, point)
        amplifier = self.amplifier(vin, point)
        shaper = self.shaper_small_signal(vin, point["vea"], point["vwell"], amplifier["op"])
        passing = point["pass"]
        return {"point": point, "buffer": buffer, "amplifier": amplifier, "shaper": shaper,
                "gm": passing.gm, "gmb": passing.gmb, "gds": passing.gds, "load": load}

    def psr(self, blocks, frequency):
        return rejection(blocks, frequency, self.vref, self.cout, self.esr)

    # offset

    def mismatch(self, blocks):
        """Input-referred sigma of each device of the amplifier, and the follower's share."""
        amplifier = blocks["amplifier"]
        stamps = amplifier["stamps"]
        gm = amplifier["gm"]
        terms = {}
        for name, stamp in stamps.items():
            point, drain, _, source, _ = stamp
            device = self.parts[name]
            # a unit current from drain to source inside the device; one that
            # leaves vea (XM5, XM8) is output current at once
            nodes = {"da", "db", "dn", "tail"}
            injections = {}
            if drain in nodes:
                injections[drain] = injections.get(drain, 0.0) + 1.0
            if source in nodes:
                injections[source] = injections.get(source, 0.0) - 1.0
            response = amplifier_output(stamps, {}, injections).real - (1.0 if drain == "vea" else 0.0)
            sensitivity = self.tables.length_sensitivity(device, point.vgs, point.vds, point.vsb)
            sigma = device_sigma(device.model, device.width, device.length, device.fingers,
                                 point.gm, point.current, abs(sensitivity))
            terms[name] = abs(response) / gm * sigma
        # the tail reference shifts the tail as the tail device does
        reference = self.parts["XMR"]
        terms["XMR"] = terms["XMT"] * (VT_AREA[NMOS] / math.sqrt(reference.area)) / (
            VT_AREA[NMOS] / math.sqrt(self.parts["XMT"].area))
        # the follower's offset moves vea, which the amplifier's gain divides
        follower = math.hypot(*(VT_AREA[PMOS] / math.sqrt(self.parts[name].area)
                                for name in ("BUF_XM15", "BUF_XM16")))
        gain = abs(loop_quantities(blocks, 0.0)["a_ea"])
        terms["follower"] = follower / gain
        return terms

    def offset(self, vin):
        blocks = self.blocks(vin, OFFSET_LOAD)
        terms = self.mismatch(blocks)
        return {"systematic": blocks["amplifier"]["amp"]["offset"],
                "sigma": math.sqrt(sum(value ** 2 for value in terms.values())),
                "terms": terms, "blocks": blocks}

    # dropout

    def dropout(self):
        """Vout(1.2 V, 1 mA) - Vout(1.0 V, 5 mA) and its parts."""
        high = self.blocks(*DROPOUT_HIGH)
        low = self.blocks(*DROPOUT_LOW)
        offsets = [block["amplifier"]["amp"]["offset"] for block in (high, low)]
        total = offsets[0] - offsets[1]
        swing = high["point"]["vea"] - low["point"]["vea"]
        gains = [abs(loop_quantities(block, 0.0)["a_ea"]) for block in (high, low)]
        loop = swing * (1 / gains[0] + 1 / gains[1]) / 2
        # VOUT is sensed at its pin on a line of its own, so no load current crosses
        # the sense path; the drain bus to the pin lies inside the loop.
        wires = 0.0
        return {"dropout": total + wires, "loop": loop, "shift": total - loop, "wires": wires,
                "swing": swing, "gain_high": gains[0], "gain_low": gains[1],
                "vsb_low": low["point"]["pass"].vsb, "vsg_low": low["point"]["pass"].vgs,
                "vea_high": high["point"]["vea"], "vea_low": low["point"]["vea"]}


def figures(corner, vdd=None, psr_input=None, tables=gmid.TABLES, cells=CELLS):
    """The budget's figures at a corner, as name and value."""
    regulator = Regulator(corner, tables, cells)
    vdd = corner.vdd if vdd is None else vdd
    psr_input = vdd if psr_input is None else psr_input
    out = {"bias_na": regulator.bias() * 1e9}

    offset = regulator.offset(vdd)
    out["offset_sys_mv"] = offset["systematic"] * 1e3
    out["offset_sigma_mv"] = offset["sigma"] * 1e3
    for name, value in offset["terms"].items():
        out[f"offset_{name.lower()}_mv"] = value * 1e3

    dropout = regulator.dropout()
    out["dropout_mv"] = dropout["dropout"] * 1e3
    out["dropout_loop_mv"] = dropout["loop"] * 1e3
    out["dropout_shift_mv"] = dropout["shift"] * 1e3
    out["dropout_wires_mv"] = dropout["wires"] * 1e3
    out["dropout_vea_swing_v"] = dropout["swing"]
    out["dropout_vsb_v"] = dropout["vsb_low"]

    for label, load in PSR_LOADS.items():
        blocks = regulator.blocks(psr_input, load)
        quantities = loop_quantities(blocks, 0.0)
        out[f"a_ea_{label}"] = abs(quantities["a_ea"])
        out[f"alpha_{label}"] = quantities["alpha"].real
        out[f"b_gate_{label}"] = blocks["buffer"]["b_gate"]
        out[f"b_well_{label}"] = blocks["buffer"]["b_well"]
        out[f"g_load_{label}_ms"] = quantities["g_load"] * 1e3
        out[f"i_in_{label}_ms"] = quantities["i_in"].real * 1e3
        out[f"g_out_{label}_ms"] = output_conductance(blocks, regulator.vref) * 1e3
        out[f"f_ea_{label}_mhz"] = quantities["f_ea"] / 1e6
        for name, frequency in FREQUENCIES.items():
            out[f"psr_{name}_{label}_db"] = regulator.psr(blocks, frequency)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, help="input for the offset (default: the corner's)")
    parser.add_argument("--psr-input", type=float, default=PSR_INPUT, help="input for the PSR")
    arguments = parser.parse_args(argv)
    try:
        known = corners()
        if arguments.corner not in known:
            raise BudgetError(f"no corner {arguments.corner} in {LIMITS.name}")
        values = figures(known[arguments.corner], arguments.vdd, arguments.psr_input)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
