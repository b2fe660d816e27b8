"""Model parameters from the block benches, and the decks that run the model."""

import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError, read_table, scalar  # noqa: E402

LOADS = ["0", "1u", "10u", "100u", "1m", "5m"]
DROPOUT = ["high", "low"]
OP_COLUMNS = ["vin", "vout", "vref", "vea", "vgate", "vwell", "vdrain", "vbias"]
NODE_COLUMNS = ["ea_re", "ea_im", "gate_re", "gate_im", "well_re", "well_im"]

# transfer functions of the model, by their parameter prefix
RESPONSES = {"a": "sense to vea", "r": "input to vea (alpha)",
             "g": "vea to gate", "w": "vea to well",
             "bg": "input to gate, vea held (beta_g)", "bw": "input to well, vea held (beta_w)"}

# fit range, and the grid of starting poles
FIT_TOP = 10e6
ZERO_SCALE = 1e6
START_POLES = [1e2, 1e4, 1e5, 1e6, 1e7]
FLOOR = 0.01
SENSE_WIRE = 10.0


def amps(label):
    """A load label of the benches ('0', '1u', '5m') in amperes."""
    scale = {"u": 1e-6, "m": 1e-3}
    try:
        if label[-1] in scale:
            return float(label[:-1]) * scale[label[-1]]
        return float(label)
    except (ValueError, IndexError):
        raise MeasureError(f"not a load: {label!r}") from None


# block bench tables

def read_op(folder, label):
    table = read_table(os.path.join(folder, f"op_{label}"), OP_COLUMNS)
    return {name: scalar(table, name) for name in OP_COLUMNS}


def read_nodes(path):
    table = read_table(path, ["frequency"] + NODE_COLUMNS)
    nodes = {name: table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in ("ea", "gate", "well")}
    return table["frequency"], nodes


def responses(folder, label):
    """The six transfer functions at one load, from the sense and input runs."""
    freq, sense = read_nodes(os.path.join(folder, f"sense_{label}"))
    freq_in, ripple = read_nodes(os.path.join(folder, f"input_{label}"))
    if len(freq) != len(freq_in) or not np.allclose(freq, freq_in):
        raise MeasureError(f"{label}: the sense and input sweeps differ")
    if np.any(np.abs(sense["ea"]) == 0):
        raise MeasureError(f"{label}: the amplifier output does not move")
    gate = sense["gate"] / sense["ea"]
    well = sense["well"] / sense["ea"]
    return freq, {"a": sense["ea"], "r": ripple["ea"], "g": gate, "w": well,
                  "bg": ripple["gate"] - gate * ripple["ea"],
                  "bw": ripple["well"] - well * ripple["ea"]}


def read_devices(folder, label):
    """Pass device and minimum-load generator at one operating point."""
    dc = read_table(os.path.join(folder, f"dc_{label}"), ["ipass", "ilow"])
    small = {}
    for source in ("VPG", "VPW", "VPD", "VPS", "VMI", "VMO"):
        table = read_table(os.path.join(folder, f"ac_{source}_{label}"), ["pass_re", "low_re"])
        small[source] = (scalar(table, "pass_re"), scalar(table, "low_re"))
    device = {"ipass0": scalar(dc, "ipass"), "ilow": scalar(dc, "ilow"),
              "gm": -small["VPG"][0], "gmb": -small["VPW"][0], "gds": -small["VPD"][0],
              "glow_in": small["VMI"][1], "glow_out": small["VMO"][1]}
    # the input run alone moves source, so it must equal the sum of the three
    total = device["gm"] + device["gmb"] + device["gds"]
    if not math.isclose(small["VPS"][0], total, rel_tol=0.02):
        raise MeasureError(f"{label}: pass conductances {total:.4g} S against {small['VPS'][0]:.4g} S from the source")
    if device["gm"] <= 0 or device["gds"] <= 0:
        raise MeasureError(f"{label}: pass device gm {device['gm']:.3g}, gds {device['gds']:.3g}")
    return device


def short_current(folder):
    table = read_table(os.path.join(folder, "op_short"), ["ishort"])
    return scalar(table, "ishort")


# rational fit

def rational(freq, vector):
    """k (1 + n1 s + n2 s^2) / ((1 + s/p1)(1 + s/p2)(1 + s/p3)), with s in units of ZERO_SCALE."""
    k, c1, c2, l1, l2, l3 = vector
    jf = 1j * freq
    zeros = 1 + c1 * jf / ZERO_SCALE + c2 * (jf / ZERO_SCALE) ** 2
    poles = (1 + jf / 10 ** l1) * (1 + jf / 10 ** l2) * (1 + jf / 10 ** l3)
    return k * zeros / poles


def fit(freq, response, top=FIT_TOP):
    """Real poles and zeros that match a measured response up to top (Hz)."""
    keep = freq <= top
    if np.count_nonzero(keep) < 12:
        raise MeasureError("fewer than 12 points to fit")
    freq, response = freq[keep], response[keep]
    if np.any(response == 0):
        raise MeasureError("a response of zero cannot be fitted")
    start_gain = float(np.real(response[0]))
    if start_gain == 0:
        raise MeasureError("no gain at the lowest frequency")

    # relative error, except where the response has fallen below a hundredth
    # of its low-frequency value: a deep notch there moves no figure
    scale = np.abs(response) + FLOOR * abs(start_gain)

    weight = np.abs(response) / scale

    def residual(vector):
        error = weight * np.log(rational(freq, vector) / response)
        return np.concatenate([error.real, error.imag])

    best = None
    lower = [-np.inf, -np.inf, -np.inf, 0, 0, 0]
    upper = [np.inf, np.inf, np.inf, 9.5, 9.5, 9.5]
    for i, p1 in enumerate(START_POLES):
        for j in range(i + 1, len(START_POLES)):
            for p3 in START_POLES[j + 1:]:
                start = [start_gain, 0.0, 0.0, math.log10(p1), math.log10(START_POLES[j]), math.log10(p3)]
                result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac", max_nfev=400)
                if best is None or result.cost < best.cost:
                    best = result
    k, c1, c2, l1, l2, l3 = best.x
    model = rational(freq, best.x)
    # largest weighted error of log H, in dB of magnitude or its phase equivalent
    error_db = float(np.max(weight * np.abs(np.log(model / response)))) * 20 / math.log(10)
    # the model takes the numerator from the last two poles of its chain, so
    # those are the lowest: a far pole there would scale its derivatives up
    highest, middle, lowest = sorted([10 ** l1, 10 ** l2, 10 ** l3], reverse=True)
    return {"k": k, "n1": c1 / (2 * math.pi * ZERO_SCALE), "n2": c2 / (2 * math.pi * ZERO_SCALE) ** 2,
            "p1": highest, "p2": middle, "p3": lowest,
            "error_db": error_db}


def evaluate(parameters, freq):
    """A fitted response at freq, from the parameters the model takes."""
    s = 2j * math.pi * np.asarray(freq)
    poles = np.ones_like(s)
    for key in ("p1", "p2", "p3"):
        poles = poles * (1 + s / (2 * math.pi * parameters[key]))
    return parameters["k"] * (1 + parameters["n1"] * s + parameters["n2"] * s ** 2) / poles


# decks

def device_control(points):
    """Control lines that set the pass and generator decks to each operating point."""
    lines = []
    for label, op in points.items():
        lines += [f"alter VPS dc = {op['vin']:.9g}", f"alter VPG dc = {op['vgate']:.9g}",
                  f"alter VPW dc = {op['vwell']:.9g}", f"alter VPD dc = {op['vdrain']:.9g}",
                  f"alter VMI dc = {op['vin']:.9g}", f"alter VMO dc = {op['vout']:.9g}",
                  "op", "let ipass = i(VPD)", "let ilow = -i(VMO)", f"wrdata dc_{label} ipass ilow"]
        for source in ("VPG", "VPW", "VPD", "VPS", "VMI", "VMO"):
            lines += [f"alter {source} ac = 1", "ac lin 1 10 10",
                      "let pass_re = real(i(VPD))", "let low_re = -real(i(VMO))",
                      f"wrdata ac_{source}_{label} pass_re low_re", f"alter {source} ac = 0"]
    return "\n".join(lines)


def card(name, op, device, fits, ilim):
    """The .model line of one operating point."""
    values = {"vin0": op["vin"], "vout0": op["vout"], "vref0": op["vref"], "vea0": op["vea"],
              "vgate0": op["vgate"], "vwell0": op["vwell"], "ipass0": device["ipass0"],
              "gm": device["gm"], "gmb": device["gmb"], "gds": device["gds"], "ilim": ilim,
              "ilow": device["ilow"], "glow_in": device["glow_in"], "glow_out": device["glow_out"]}
    for prefix, parameters in fits.items():
        for key in ("k", "n1", "n2", "p1", "p2", "p3"):
            values[f"{prefix}_{key}"] = parameters[key]
    text = " ".join(f"{key}={value:.9g}" for key, value in values.items())
    return f".model {name} ldo_model {text}"


def header_params(header):
    """The .param values of the sign-off header."""
    params = {}
    for line in Path(header).read_text().splitlines():
        if line.lower().startswith(".param"):
            name, _, value = line.split(None, 1)[1].partition("=")
            params[name.strip().lower()] = float(value)
    for name in ("rref", "cout", "esr"):
        if name not in params:
            raise MeasureError(f"{header}: no .param {name}")
    return params


def model_deck(card, label, load, params):
    """Closed loop and broken loop of the model at one load.

    Each load has a deck of its own: with all of them in one matrix, ngspice's
    .ac lost the light loads' loop gain above a few kHz.
    """
    op = load["op"]
    lines = [f"* nostrum-rail behavioural model at the block benches' operating point {label}", card,
             "* closed loop",
             f"VIN in 0 dc {op['vin']:.9g} ac 1",
             f"VREF ref_src 0 {op['vref']:.9g}",
             f"RREF ref_src ref {params['rref']:.9g}",
             f"NREG in 0 out ref sense ldo_{label}",
             f"RS out sense {SENSE_WIRE}",
             f"RESR out top {params['esr']:.9g}",
             f"CL top 0 {params['cout']:.9g}",
             f"IL out 0 dc {load['amps']:.9g}",
             "* loop opened at the sense input",
             f"VINB inb 0 dc {op['vin']:.9g}",
             f"VREFB refb_src 0 {op['vref']:.9g}",
             f"RREFB refb_src refb {params['rref']:.9g}",
             f"NLOOP inb 0 outb refb fb ldo_{label}",
             f"RSB outb senseb {SENSE_WIRE}",
             "LBRK senseb fb 1G",
             "CBRK fb inj 1",
             "VINJ inj 0 dc 0 ac 1",
             f"RESRB outb topb {params['esr']:.9g}",
             f"CLB topb 0 {params['cout']:.9g}",
             f"ILB outb 0 dc {load['amps']:.9g}",
             "* output impedance",
             f"VINZ inz 0 dc {op['vin']:.9g}",
             f"VREFZ refz_src 0 {op['vref']:.9g}",
             f"RREFZ refz_src refz {params['rref']:.9g}",
             f"NZ inz 0 outz refz sensez ldo_{label}",
             f"RSZ outz sensez {SENSE_WIRE}",
             f"RESRZ outz topz {params['esr']:.9g}",
             f"CLZ topz 0 {params['cout']:.9g}",
             f"ILZ outz 0 dc {load['amps']:.9g} ac 1",
             ".control", "pre_osdi ldo.osdi", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "op", f"let out_{label} = v(out)", f"wrdata model_op_{label} out_{label}",
             "ac dec 20 0.01 100meg",
             "let h_out = mag(v(out))", "let t = -v(senseb) / v(fb)", "let t_re = real(t)", "let t_im = imag(t)",
             "let zout = mag(v(outz))",
             f"wrdata model_ac_{label} h_out t_re t_im zout",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"
