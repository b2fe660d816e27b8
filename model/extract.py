"""Model parameters from the block benches, the per-corner parameter cards and the model's tables."""

import argparse
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import pass_fit  # noqa: E402
from measure import MeasureError, read_table, scalar  # noqa: E402

# operating points of the block benches: name, input (V), load (A)
POINTS = [("p0", 1.1, 0.0), ("p1u", 1.1, 1e-6), ("p10u", 1.1, 10e-6), ("p100u", 1.1, 100e-6),
          ("p1m", 1.1, 1e-3), ("p5m", 1.1, 5e-3),
          ("lo1m", 1.0, 1e-3), ("lo5m", 1.0, 5e-3), ("hi1m", 1.32, 1e-3), ("hi5m", 1.32, 5e-3)]
LOAD_POINTS = ["p0", "p1u", "p10u", "p100u", "p1m", "p5m"]
INPUT_POINTS = {"p1m": ("lo1m", "hi1m"), "p5m": ("lo5m", "hi5m")}
NOMINAL_INPUT = 1.1
LOW_INPUT, HIGH_INPUT = 1.0, 1.32

# temperatures of the fits, by the suffix their parameters carry
TEMPERATURES = [("c", -20.0), ("r", 27.0), ("h", 85.0)]
# the block run that also reads the reference pin
REFERENCE_RUN = "r"

OP_COLUMNS = ["vin", "vout", "vref", "vea", "vgate", "vwell", "vsource", "vdrain", "vbias", "iin", "iref"]
NODE_COLUMNS = ["ea_re", "ea_im", "gate_re", "gate_im", "well_re", "well_im"]

# transfer functions of the model, by their parameter prefix, and what drives each
RESPONSES = {"a": "error", "r": "input", "g": "vea", "w": "vea", "bg": "input", "bw": "input"}
SHAPE = ["k", "n1", "n2", "p1", "p2", "p3"]
OPERATING = ["vin", "vea", "err", "gate", "well", "ipass", "iq", "vsg", "vsd", "vsb", "dgm", "dgmb", "dgds"]

# fit range, and the grid of starting poles
AC_SWEEP = "ac dec 6 10 100meg"
FIT_TOP = 10e6
# the band of the main figure, PSR from DC to 50 kHz, counts three times in the fit
BAND_TOP = 100e3
BAND_WEIGHT = 3.0
ZERO_SCALE = 1e6
START_POLES = [1e2, 1e4, 1e5, 1e6, 1e7]
FLOOR = 0.01
CONTINUE_SLACK_DB = 0.3
# worker processes that share out one temperature's points
FIT_WORKERS = 3

# the amplifier's slew: the sense input falls at SLEW_AT, the rate is taken over SLEW_SPAN of vea
SLEW_AT = 0.2e-6
SLEW_STEP = 5e-9
SLEW_STOP = 6e-6
SLEW_SPAN = (0.01, 0.06)

# the bias's start: a ramp to RAMP_TOP in RAMP_TIME
RAMP_TOP = 1.1
RAMP_TIME = 10e-6
WAKE_INPUT = 0.7
LEAST_DELAY = 10e-9
START_STOP = 40e-6

# the reference pin's admittance is read at this frequency
REFERENCE_AT = 100e3


def amps(label):
    """A load label of the benches ('0', '1u', '5m') in amperes."""
    scale = {"u": 1e-6, "m": 1e-3}
    try:
        if label[-1] in scale:
            return float(label[:-1]) * scale[label[-1]]
        return float(label)
    except (ValueError, IndexError):
        raise MeasureError(f"not a load: {label!r}") from None


# decks

def node_lets(divide):
    """Control lines that take the amplifier output, gate and well, each over divide."""
    lines = []
    for name, node in (("ea", "xldo.xcore.vea"), ("gate", "xldo.gate_pass"), ("well", "xldo.well_pass")):
        value = f"v({node}) / {divide}" if divide else f"v({node})"
        lines += [f"let {name}_re = real({value})", f"let {name}_im = imag({value})"]
    return lines


def temperature_folder(folder, suffix):
    """The run folder of one temperature's block or device runs, inside folder."""
    return os.path.join(folder, suffix)


def blocks_control(suffix):
    """Control lines of model/blocks.sp at one temperature: at each point, the sense and input runs.

    The room-temperature run also reads the reference pin.
    """
    celsius = dict(TEMPERATURES)[suffix]
    lines = [f"option temp={celsius:g}"]
    for name, vin, load in POINTS:
        label = f"{suffix}_{name}"
        lines += [f"alter VIN dc = {vin:g}", f"alter IL dc = {load:g}",
                  "alter VINJ ac = 1", AC_SWEEP] + node_lets("v(fb)") + [
                  f"wrdata sense_{label} " + " ".join(NODE_COLUMNS),
                  "setplot previous",
                  "let vea = v(xldo.xcore.vea)", "let vgate = v(xldo.gate_pass)", "let vwell = v(xldo.well_pass)",
                  "let vsource = v(xldo.feed_in)", "let vdrain = v(xldo.drain)",
                  "let vbias = v(vin) - v(xldo.xbias.rs)", "let iin = -vin#branch", "let iref = vrefi#branch",
                  f"wrdata op_{label} " + " ".join(OP_COLUMNS),
                  "alter VINJ ac = 0", "alter VIN ac = 1", AC_SWEEP] + node_lets(None) + [
                  f"wrdata input_{label} " + " ".join(NODE_COLUMNS), "alter VIN ac = 0"]

    # the amplifier's slew at zero load, after a fall of its sense input
    lines += [f"alter VIN dc = {NOMINAL_INPUT:g}", "alter IL dc = 0", f"tran {SLEW_STEP:g} {SLEW_STOP:g} 0 {SLEW_STEP:g}",
              "let vea = v(xldo.xcore.vea)", f"wrdata slew_{suffix} vea"]

    # the current into a short at both ends of the input range
    lines += ["alter IL dc = 0", "alter RSHORT = 1m"]
    for edge, vin in (("lo", LOW_INPUT), ("hi", HIGH_INPUT)):
        lines += [f"alter VIN dc = {vin:g}", "op", "let ishort = v(vout) / 1m",
                  f"wrdata short_{suffix}_{edge} ishort"]
    lines += ["alter RSHORT = 1e12"]

    if suffix == REFERENCE_RUN:
        # the reference pin's capacitance, at zero load and room temperature
        lines += ["option temp=27", f"alter VIN dc = {NOMINAL_INPUT:g}", "alter IL dc = 0", "alter VREF ac = 1",
                  f"ac lin 1 {REFERENCE_AT:g} {REFERENCE_AT:g}",
                  "let y_im = imag(vrefi#branch / v(vref))", "let y_re = real(vrefi#branch / v(vref))",
                  "wrdata reference y_re y_im", "alter VREF ac = 0"]
    return "\n".join(lines)


def generator_control(vout):
    """Control lines of model/devices.sp for what needs no block point: at each temperature, the
    generator at the nominal input and the output at vout, and the bias started by its ramp."""
    lines = []
    for suffix, celsius in TEMPERATURES:
        lines += [f"option temp={celsius:g}", f"alter VMI dc = {NOMINAL_INPUT:g}", f"alter VMO dc = {vout:.9g}"]
        for source in ("VMI", "VMO"):
            lines += [f"alter {source} ac = 1", "ac lin 1 10 10", "let low_re = -real(i(VMO))",
                      "setplot previous", "let ilow = -i(VMO)", f"wrdata dc_{suffix}_{source} ilow",
                      "setplot next", f"wrdata ac_{suffix}_{source} low_re", f"alter {source} ac = 0"]
        lines += [f"tran 0.1u {START_STOP:g} 0 0.2u", "let ib = i(VEAR)", f"wrdata start_{suffix} ib"]
    return "\n".join(lines)


def devices_control(points, suffix):
    """Control lines of model/devices.sp for the pass device on sources at every block point of one temperature."""
    lines = [f"option temp={dict(TEMPERATURES)[suffix]:g}"]
    for name, _, _ in POINTS:
        op = points[suffix][name]
        lines += [f"alter VPS dc = {op['vsource']:.9g}", f"alter VPG dc = {op['vgate']:.9g}",
                  f"alter VPW dc = {op['vwell']:.9g}", f"alter VPD dc = {op['vdrain']:.9g}"]
        for source in ("VPG", "VPW", "VPD"):
            lines += [f"alter {source} ac = 1", "ac lin 1 10 10", "let pass_re = -real(i(VPD))",
                      f"wrdata pass_{suffix}_{name}_{source} pass_re", f"alter {source} ac = 0"]
    return "\n".join(lines)


def with_control(template, control, name):
    marker = "* points"
    if marker not in template:
        raise MeasureError(f"{name} has no points marker")
    return template.replace(marker, control)


# block bench tables

def read_op(folder, suffix, name):
    table = read_table(os.path.join(folder, f"op_{suffix}_{name}"), OP_COLUMNS)
    return {column: scalar(table, column) for column in OP_COLUMNS}


def read_nodes(path):
    table = read_table(path, ["frequency"] + NODE_COLUMNS)
    nodes = {name: table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in ("ea", "gate", "well")}
    return table["frequency"], nodes


def responses(folder, label):
    """The six transfer functions at one point, from the sense and input runs."""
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


def read_generator(folder, suffix):
    """The minimum-load generator's current and its conductances to input and output."""
    current = scalar(read_table(os.path.join(folder, f"dc_{suffix}_VMI"), ["ilow"]), "ilow")
    to_input = scalar(read_table(os.path.join(folder, f"ac_{suffix}_VMI"), ["low_re"]), "low_re")
    to_output = scalar(read_table(os.path.join(folder, f"ac_{suffix}_VMO"), ["low_re"]), "low_re")
    if current <= 0:
        raise MeasureError(f"{suffix}: the generator sinks {current:.3g} A")
    return {"ilow": current, "glow_in": to_input, "glow_out": to_output}


def read_conductances(folder, suffix, name):
    """gm, gmb and gds of the drawn pass device at one point, from its terminal-level runs."""
    values = {}
    for key, source in (("gm", "VPG"), ("gmb", "VPW"), ("gds", "VPD")):
        table = read_table(os.path.join(folder, f"pass_{suffix}_{name}_{source}"), ["pass_re"])
        values[key] = scalar(table, "pass_re")
    if values["gm"] <= 0 or values["gds"] <= 0:
        raise MeasureError(f"{suffix}_{name}: pass device gm {values['gm']:.3g}, gds {values['gds']:.3g}")
    return values


def read_slew(folder, suffix, span=SLEW_SPAN):
    """The amplifier output's rate of fall at zero load, over its first span of volts after the step (V/s)."""
    table = read_table(os.path.join(folder, f"slew_{suffix}"), ["time", "vea"])
    time, vea = table["time"], table["vea"]
    before = vea[time <= SLEW_AT]
    if len(before) == 0:
        raise MeasureError(f"slew_{suffix}: no record before the step")
    start = float(before[-1])
    crossings = []
    for drop in span:
        below = np.nonzero((time > SLEW_AT) & (vea <= start - drop))[0]
        if len(below) == 0:
            raise MeasureError(f"slew_{suffix}: vea does not fall by {drop * 1e3:.0f} mV")
        crossings.append(float(time[below[0]]))
    if crossings[1] <= crossings[0]:
        raise MeasureError(f"slew_{suffix}: no time between the two crossings")
    return (span[1] - span[0]) / (crossings[1] - crossings[0])


def read_start(folder, suffix, awake_at=WAKE_INPUT):
    """The bias's lag behind the ramp: from the input's crossing of awake_at to half its final current,
    as a first-order time constant (s)."""
    table = read_table(os.path.join(folder, f"start_{suffix}"), ["time", "ib"])
    final = float(table["ib"][-1])
    if final <= 0:
        raise MeasureError(f"start_{suffix}: the bias ends at {final:.3g} A")
    above = np.nonzero(table["ib"] >= 0.5 * final)[0]
    if len(above) == 0:
        raise MeasureError(f"start_{suffix}: the bias never reaches half its final current")
    crossing = RAMP_TIME * awake_at / RAMP_TOP
    return max((float(table["time"][above[0]]) - crossing) / math.log(2), LEAST_DELAY)


def read_short(folder, suffix):
    currents = {edge: scalar(read_table(os.path.join(folder, f"short_{suffix}_{edge}"), ["ishort"]), "ishort")
                for edge in ("lo", "hi")}
    if min(currents.values()) <= 0:
        raise MeasureError(f"{suffix}: no current into the short")
    return currents


def read_reference(folder):
    table = read_table(os.path.join(folder, "reference"), ["y_re", "y_im"])
    capacitance = scalar(table, "y_im") / (2 * math.pi * REFERENCE_AT)
    if capacitance <= 0:
        raise MeasureError(f"reference pin capacitance {capacitance:.3g} F")
    return capacitance


# rational fit

def rational(freq, vector):
    """k (1 + n1 s + n2 s^2) / ((1 + s/p1)(1 + s/p2)(1 + s/p3)), with s in units of ZERO_SCALE."""
    k, c1, c2, l1, l2, l3 = vector
    jf = 1j * freq
    zeros = 1 + c1 * jf / ZERO_SCALE + c2 * (jf / ZERO_SCALE) ** 2
    poles = (1 + jf / 10 ** l1) * (1 + jf / 10 ** l2) * (1 + jf / 10 ** l3)
    return k * zeros / poles


def packed(parameters):
    """The fit's vector from a parameter set, the poles in the order of the chain."""
    return [parameters["k"], parameters["n1"] * 2 * math.pi * ZERO_SCALE,
            parameters["n2"] * (2 * math.pi * ZERO_SCALE) ** 2,
            math.log10(parameters["p1"]), math.log10(parameters["p2"]), math.log10(parameters["p3"])]


def fit(freq, response, start=None, top=FIT_TOP):
    """Real poles and zeros that match a measured response up to top (Hz).

    With a start (the same point's fit at another temperature), the fit
    continues from it, so that each pole keeps its place in the chain.
    """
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

    emphasis = np.where(freq <= BAND_TOP, BAND_WEIGHT, 1.0)

    def residual(vector):
        error = emphasis * weight * np.log(rational(freq, vector) / response)
        return np.concatenate([error.real, error.imag])

    lower = [-np.inf, -np.inf, -np.inf, 0, 0, 0]
    upper = [np.inf, np.inf, np.inf, 9.5, 9.5, 9.5]
    starts = []
    if start is not None:
        vector = packed(start)
        vector[0] = start_gain
        starts.append([min(max(value, low), high) for value, low, high in zip(vector, lower, upper)])
    else:
        for i, p1 in enumerate(START_POLES):
            for j in range(i + 1, len(START_POLES)):
                for p3 in START_POLES[j + 1:]:
                    starts.append([start_gain, 0.0, 0.0, math.log10(p1), math.log10(START_POLES[j]), math.log10(p3)])
    best = None
    for vector in starts:
        result = least_squares(residual, vector, bounds=(lower, upper), x_scale="jac", max_nfev=400)
        if best is None or result.cost < best.cost:
            best = result
    k, c1, c2, l1, l2, l3 = best.x
    model = rational(freq, best.x)
    # largest weighted error of log H, in dB of magnitude or its phase equivalent
    error_db = float(np.max(weight * np.abs(np.log(model / response)))) * 20 / math.log(10)
    # the model takes the numerator from the last two poles of its chain, so
    # those are the lowest: a far pole there would scale its derivatives up
    if start is None:
        highest, middle, lowest = sorted([10 ** l1, 10 ** l2, 10 ** l3], reverse=True)
    else:
        highest, middle, lowest = 10 ** l1, 10 ** l2, 10 ** l3
    return {"k": k, "n1": c1 / (2 * math.pi * ZERO_SCALE), "n2": c2 / (2 * math.pi * ZERO_SCALE) ** 2,
            "p1": highest, "p2": middle, "p3": lowest, "error_db": error_db}


def evaluate(parameters, freq):
    """A fitted response at freq, from the parameters the model takes."""
    s = 2j * math.pi * np.asarray(freq)
    poles = np.ones_like(s)
    for key in ("p1", "p2", "p3"):
        poles = poles * (1 + s / (2 * math.pi * parameters[key]))
    return parameters["k"] * (1 + parameters["n1"] * s + parameters["n2"] * s ** 2) / poles


def fit_point(freq, measured, start=None):
    """The six responses of one point, each continued from start's where given."""
    fits = {}
    for prefix, response in measured.items():
        if start is not None:
            fits[prefix] = fit(freq, response, start[prefix])
            if fits[prefix]["error_db"] <= start[prefix]["error_db"] + CONTINUE_SLACK_DB:
                continue
        fits[prefix] = fit(freq, response)
    return fits


def fit_job(job):
    """fit_point on one (freq, measured, start), in a worker process."""
    return fit_point(*job)


def fit_temperature(folder, suffix, starts=None, workers=FIT_WORKERS):
    """The fits of every point at one temperature, by point, the points shared out over worker processes.

    starts holds each point's fit at room temperature, from which the others continue.
    """
    jobs = []
    for name, _, _ in POINTS:
        freq, measured = responses(folder, f"{suffix}_{name}")
        jobs.append((freq, measured, starts[name] if starts else None))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        fitted = list(pool.map(fit_job, jobs))
    return {name: fit for (name, _, _), fit in zip(POINTS, fitted)}


# parameters

def generator_current(generator, vin, vout, vref):
    """The generator's sink at an operating point, from its zero-load conductances."""
    return generator["ilow"] + generator["glow_in"] * (vin - NOMINAL_INPUT) + generator["glow_out"] * (vout - vref)


def extract_devices(passes, generators, values):
    """The parameters that need no block point, into values; returns the pass device's fits by temperature."""
    device = pass_fit.fit_sweeps(pass_fit.read_sweeps(passes))
    for suffix, celsius in TEMPERATURES:
        for key, value in read_generator(generators, suffix).items():
            values[f"{key}_{suffix}"] = value
        values[f"wake_delay_{suffix}"] = read_start(generators, suffix)
        for key in pass_fit.NAMES:
            values[f"{key}_{suffix}"] = device[celsius][key]
    return device


def extract_blocks(blocks, devices, device, values):
    """The parameters from the block points, into values; returns the fit errors and the points."""
    errors = {}
    points = {suffix: {name: read_op(temperature_folder(blocks, suffix), suffix, name) for name, _, _ in POINTS}
              for suffix, _ in TEMPERATURES}

    # room temperature first, so that the other two continue from its poles
    fits = {}
    for suffix in ["r", "c", "h"]:
        celsius = dict(TEMPERATURES)[suffix]
        generator = {key: values[f"{key}_{suffix}"] for key in ("ilow", "glow_in", "glow_out")}
        for key, value in read_short(temperature_folder(blocks, suffix), suffix).items():
            values[f"ilim_{key}_{suffix}"] = value
        values[f"isink_{suffix}"] = max(points[suffix]["p0"]["iref"], 0.0)
        values[f"swing_rate_{suffix}"] = read_slew(temperature_folder(blocks, suffix), suffix)

        starts = {name: fits["r", name] for name, _, _ in POINTS} if suffix != "r" else None
        for name, fitted in fit_temperature(temperature_folder(blocks, suffix), suffix, starts).items():
            fits[suffix, name] = fitted
        for name, vin, load in POINTS:
            op = points[suffix][name]
            errors[suffix, name] = max(item["error_db"] for item in fits[suffix, name].values())
            ilow = generator_current(generator, op["vin"], op["vout"], op["vref"])
            vsg, vsd, vsb = op["vsource"] - op["vgate"], op["vsource"] - op["vdrain"], op["vsource"] - op["vwell"]
            drawn = read_conductances(temperature_folder(devices, suffix), suffix, name)
            fitted = pass_fit.conductances(device[celsius], vsg, vsd, vsb)
            operating = {"vin": op["vin"], "vea": op["vea"], "err": op["vout"] - op["vref"],
                         "gate": op["vgate"], "well": op["vwell"], "ipass": load + ilow,
                         "iq": op["iin"] - load - ilow, "vsg": vsg, "vsd": vsd, "vsb": vsb,
                         "dgm": drawn["gm"] - float(fitted[0]), "dgmb": drawn["gmb"] - float(fitted[1]),
                         "dgds": drawn["gds"] - float(fitted[2])}
            for key in OPERATING:
                values[f"{key}_{name}_{suffix}"] = operating[key]
            for prefix in RESPONSES:
                for key in SHAPE:
                    values[f"{prefix}_{key}_{name}_{suffix}"] = fits[suffix, name][prefix][key]
    values["cref"] = read_reference(temperature_folder(blocks, REFERENCE_RUN))
    check_curves(values)
    return errors, points


def extract(run):
    """Every parameter of the model, by name, from a model bench's run folder."""
    values = {}
    device = extract_devices(Path(run, "pass"), Path(run, "generator"), values)
    errors, points = extract_blocks(Path(run, "blocks"), Path(run, "devices"), device, values)
    return values, errors, points


def parameter_names():
    """Every parameter of the model, in the order of its card."""
    names = ["cref", "rin", "rout"]
    for suffix, _ in TEMPERATURES:
        names += [f"{key}_{suffix}" for key in ["ilow", "glow_in", "glow_out", "ilim_lo", "ilim_hi", "isink",
                                                "swing_rate", "wake_delay"]]
        names += [f"{key}_{suffix}" for key in pass_fit.NAMES]
        for name, _, _ in POINTS:
            names += [f"{key}_{name}_{suffix}" for key in OPERATING]
            names += [f"{prefix}_{key}_{name}_{suffix}" for prefix in RESPONSES for key in SHAPE]
    return names


def wire_resistance(name):
    """The pin-to-device resistance of cells/ldo.spice's line for name (XRF or XRD)."""
    for line in (ROOT / "cells" / "ldo.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            for field in fields:
                if field.startswith("r="):
                    return float(field[2:])
    raise MeasureError(f"cells/ldo.spice has no {name}")


# cards

def card(name, values, command):
    """A .model card for the model, every parameter on its own line."""
    missing = [key for key in parameter_names() if key not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing[:5])}")
    lines = [f"* Generated by model/extract.py ({command}); do not edit.", f".model {name} ldo_model ("]
    lines += [f"+ {key}={values[key]:.9g}" for key in parameter_names()]
    return "\n".join(lines + ["+ )"]) + "\n"


def read_card(path):
    """Parameter values of a card file."""
    values = {}
    if not Path(path).is_file():
        raise MeasureError(f"{path}: missing")
    text = Path(path).read_text()
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("+") or "=" not in line:
            continue
        key, _, value = line[1:].strip().partition("=")
        try:
            values[key.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: cannot read {line!r}") from None
    if not values:
        raise MeasureError(f"{path}: no parameters")
    return values


def drift(committed, extracted, tolerance=0.01, partial=False):
    """Parameters of two cards that differ by more than tolerance, relative to the larger.

    A partial extraction is held to the committed card over the parameters it has.
    """
    if partial:
        committed = {key: value for key, value in committed.items() if key in extracted}
    missing = sorted(set(committed) ^ set(extracted))
    if missing:
        raise MeasureError(f"cards differ in their parameters: {', '.join(missing[:5])}")
    far = {}
    for key in committed:
        a, b = committed[key], extracted[key]
        scale = max(abs(a), abs(b))
        if scale > 0 and abs(a - b) > tolerance * scale:
            far[key] = (a, b)
    return far


def header_params(header):
    """The .param values of the sign-off header."""
    params = {}
    for line in Path(header).read_text().splitlines():
        if line.lower().startswith(".param"):
            name, _, value = line.split(None, 1)[1].partition("=")
            params[name.strip().lower()] = float(value)
        if line.lower().startswith(".temp"):
            params["temp"] = float(line.split()[1])
    for name in ("rref", "cout", "esr", "vref", "temp"):
        if name not in params:
            raise MeasureError(f"{header}: no .param {name}")
    return params


# tables of the Verilog-A, typed out from the lists above

def interpolated(key):
    """A parameter between its three temperatures."""
    return f"({key}_c * cold + {key}_r * room + {key}_h * hot)"


def va_parameters():
    lines = ["// Generated by model/extract.py (python3 model/extract.py --tables); do not edit.",
             "parameter real cref = 3.7e-12 from (0:inf);",
             "parameter real rin = 0.2 from [0:inf);",
             "parameter real rout = 0.2 from [0:inf);"]
    for suffix, _ in TEMPERATURES:
        lines.append("parameter real " + ", ".join(
            f"{key}_{suffix} = {value}" for key, value in
            [("ilow", "1e-7"), ("glow_in", "0"), ("glow_out", "0"), ("ilim_lo", "0.02"), ("ilim_hi", "0.02"),
             ("isink", "0"), ("swing_rate", "1e6"), ("wake_delay", "1e-6")]) + ";")
        lines.append("parameter real " + ", ".join(
            f"{key}_{suffix} = {pass_fit.START[key]!r}" for key in pass_fit.NAMES) + ";")
        for name, vin, load in POINTS:
            defaults = {"vin": vin, "vea": 0.6, "err": 0, "gate": 0.6, "well": vin, "ipass": max(load, 1e-7),
                        "iq": 0.6e-6, "vsg": 0.5, "vsd": vin - 0.8, "vsb": 0, "dgm": 0, "dgmb": 0, "dgds": 0}
            lines.append("parameter real " + ", ".join(
                f"{key}_{name}_{suffix} = {defaults[key]!r}" for key in OPERATING) + ";")
            for prefix in RESPONSES:
                lines.append("parameter real " + ", ".join(
                    f"{prefix}_{key}_{name}_{suffix} = {default}" for key, default in
                    [("k", "0"), ("n1", "0"), ("n2", "0"), ("p1", "1e9"), ("p2", "1e9"), ("p3", "1e9")]) + ";")
    nodes = [f"{prefix}_{name}_{stage}" for name, _, _ in POINTS for prefix in RESPONSES for stage in (1, 2, 3)]
    lines.append("electrical " + ", ".join(nodes) + ";")
    lines.append("real " + ", ".join(f"weight_{name}" for name, _, _ in POINTS) + ";")
    lines.append("real " + ", ".join(f"share_{name}" for name in LOAD_POINTS) + ";")
    return "\n".join(lines) + "\n"


def chain(prefix, name, drive):
    """Analog lines of one response at one point: its chain and its term."""
    nodes = [f"{prefix}_{name}_{stage}" for stage in (1, 2, 3)]
    values = {key: interpolated(f"{prefix}_{key}_{name}") for key in SHAPE}
    return [f"`CHAIN({', '.join(nodes)}, {drive}, {values['p1']}, {values['p2']}, {values['p3']})",
            f"term = `RESPONSE({', '.join(nodes)}, {values['k']}, {values['n1']}, {values['n2']}, "
            f"{values['p2']}, {values['p3']});"]


def va_weights():
    """Each point's share of the model, from the load index and the input."""
    lines = ["// Generated by model/extract.py (python3 model/extract.py --tables); do not edit."]
    index = {name: f"ln({interpolated(f'ipass_{name}')})" for name in LOAD_POINTS}
    for i, name in enumerate(LOAD_POINTS):
        left = index[LOAD_POINTS[i - 1]] if i > 0 else None
        right = index[LOAD_POINTS[i + 1]] if i + 1 < len(LOAD_POINTS) else None
        if left is None:
            lines.append(f"share_{name} = `FIRST(load, {index[name]}, {right});")
        elif right is None:
            lines.append(f"share_{name} = `LAST(load, {left}, {index[name]});")
        else:
            lines.append(f"share_{name} = `HAT(load, {left}, {index[name]}, {right});")
    for name in LOAD_POINTS:
        if name in INPUT_POINTS:
            low, high = INPUT_POINTS[name]
            lines += [f"weight_{name} = share_{name} * middle;", f"weight_{low} = share_{name} * lower;",
                      f"weight_{high} = share_{name} * upper;"]
        else:
            lines.append(f"weight_{name} = share_{name};")
    return "\n".join(lines) + "\n"


# points of the static curves, in the order of rising amplifier output
CURVE_ORDER = ["p5m", "p1m", "p100u", "p10u", "p1u", "p0"]
LEVELS = {"lower": LOW_INPUT, "middle": NOMINAL_INPUT, "upper": HIGH_INPUT}
CURVE_WEIGHTS = {"lower": "at_low", "middle": "at_nominal", "upper": "at_high"}


def curve_points(level):
    """Per point of a static curve at one input level: the amplifier's error, output and gain,
    the gate and well with their slopes. Loads without a fit at that input take the
    1.1 V point moved by its own input coupling."""
    points = []
    shift = f"({LEVELS[level] - NOMINAL_INPUT:+.9g})"
    for name in CURVE_ORDER:
        if level != "middle" and name in INPUT_POINTS:
            own = INPUT_POINTS[name][0 if level == "lower" else 1]
            values = {key: interpolated(f"{key}_{own}") for key in ("err", "vea", "gate", "well")}
            values.update({key: interpolated(f"{key}_k_{own}") for key in ("a", "g", "w")})
        else:
            get = {key: interpolated(f"{key}_{name}") for key in ("err", "vea", "gate", "well")}
            gain = {key: interpolated(f"{key}_k_{name}") for key in ("a", "r", "g", "w", "bg", "bw")}
            values = {"err": get["err"], "a": gain["a"], "g": gain["g"], "w": gain["w"]}
            if level == "middle":
                values.update(vea=get["vea"], gate=get["gate"], well=get["well"])
            else:
                # the same load at another input keeps the pass device's V_SG
                moved = f"(1 - {gain['bg']}) * {shift} / {gain['g']}"
                values["err"] = f"({get['err']} + ({moved} - {gain['r']} * {shift}) / {gain['a']})"
                values["vea"] = f"({get['vea']} + {moved})"
                values["gate"] = f"({get['gate']} + {shift})"
                values["well"] = f"({get['well']} + {gain['w']} * {moved} + {gain['bw']} * {shift})"
        points.append(values)
    return points


def curve_values(values, suffix, level):
    """The same points as numbers, from a card's values at one temperature."""
    points = []
    shift = LEVELS[level] - NOMINAL_INPUT
    for name in CURVE_ORDER:
        get = {key: values[f"{key}_{name}_{suffix}"] for key in ("err", "vea", "gate", "well")}
        gain = {key: values[f"{key}_k_{name}_{suffix}"] for key in ("a", "r", "g", "w", "bg", "bw")}
        if level != "middle" and name in INPUT_POINTS:
            own = INPUT_POINTS[name][0 if level == "lower" else 1]
            point = {key: values[f"{key}_{own}_{suffix}"] for key in ("err", "vea", "gate", "well")}
            point.update({key: values[f"{key}_k_{own}_{suffix}"] for key in ("a", "g", "w")})
        elif level == "middle":
            point = dict(get, a=gain["a"], g=gain["g"], w=gain["w"])
        else:
            moved = (1 - gain["bg"]) * shift / gain["g"]
            point = {"err": get["err"] + (moved - gain["r"] * shift) / gain["a"], "a": gain["a"], "g": gain["g"],
                     "w": gain["w"], "vea": get["vea"] + moved, "gate": get["gate"] + shift,
                     "well": get["well"] + gain["w"] * moved + gain["bw"] * shift}
        points.append(point)
    return points


def check_curves(values):
    """Every static curve's points in rising order with positive slopes, or an error naming the first that is not."""
    for suffix, _ in TEMPERATURES:
        for level in LEVELS:
            points = curve_values(values, suffix, level)
            for axis, slope in (("err", "a"), ("vea", "g"), ("vea", "w")):
                xs = [point[axis] for point in points]
                if any(b <= a for a, b in zip(xs, xs[1:])):
                    raise MeasureError(f"{suffix}, {level} input: the points' {axis} does not rise with "
                                       f"falling load: {', '.join(f'{x:.5g}' for x in xs)}")
                if any(point[slope] <= 0 for point in points) and slope == "a":
                    raise MeasureError(f"{suffix}, {level} input: an amplifier gain is not positive")


def curve_call(x, points, xs, ys, slopes):
    args = [x] + [point[xs] for point in points] + [point[ys] for point in points] + [point[slopes] for point in points]
    return "curve(" + ",\n        ".join(args) + ")"


def va_amplifier():
    """The amplifier's static curves at the three inputs, its input coupling and its dynamics."""
    lines = ["// Generated by model/extract.py (python3 model/extract.py --tables); do not edit."]
    for level in LEVELS:
        lines.append(f"drive = drive + {CURVE_WEIGHTS[level]} * "
                     + curve_call("error", curve_points(level), "err", "vea", "a") + ";")
    for name, _, _ in POINTS:
        op = {key: interpolated(f"{key}_{name}") for key in OPERATING}
        lines.append(f"drive = drive + weight_{name} * {interpolated(f'r_k_{name}')} * (supply - V(level, vss));")
        lines.append(f"iq = iq + weight_{name} * {op['iq']};")
        for prefix in ("a", "r"):
            source = {"error": "error", "input": "supply"}[RESPONSES[prefix]]
            lines += chain(prefix, name, source)
            lines.append(f"drive = drive + weight_{name} * (term - {interpolated(f'{prefix}_k_{name}')} * {source});")
    return "\n".join(lines) + "\n"


def va_buffer():
    """The buffer's static curves at the three inputs, its input coupling and its dynamics."""
    lines = ["// Generated by model/extract.py (python3 model/extract.py --tables); do not edit."]
    for node, slope in (("gate", "g"), ("well", "w")):
        for level in LEVELS:
            lines.append(f"{node} = {node} + {CURVE_WEIGHTS[level]} * "
                         + curve_call("vea", curve_points(level), "vea", node, slope) + ";")
    for name, _, _ in POINTS:
        for node, follow, ripple in (("gate", "g", "bg"), ("well", "w", "bw")):
            lines.append(f"{node} = {node} + weight_{name} * {interpolated(f'{ripple}_k_{name}')}"
                         " * (supply - V(level, vss));")
            for prefix in (follow, ripple):
                source = {"vea": "vea", "input": "supply"}[RESPONSES[prefix]]
                lines += chain(prefix, name, source)
                lines.append(f"{node} = {node} + weight_{name} * (term - "
                             f"{interpolated(f'{prefix}_k_{name}')} * {source});")
    return "\n".join(lines) + "\n"


def va_device():
    """The pass device's conductances at each point less the equation's, for signals above the holds' pole."""
    lines = ["// Generated by model/extract.py (python3 model/extract.py --tables); do not edit."]
    for name, _, _ in POINTS:
        op = {key: interpolated(f"{key}_{name}") for key in OPERATING}
        terms = [f"{op[delta]} * `SMALL(vs{terminal} - V(held_s{terminal}, vss))"
                 for delta, terminal in (("dgm", "g"), ("dgmb", "b"), ("dgds", "d"))]
        lines.append(f"ipass = ipass + weight_{name} * (" + "\n    + ".join(terms) + ");")
    return "\n".join(lines) + "\n"


TABLES = {"parameters.vams": va_parameters, "weights.vams": va_weights,
          "amplifier.vams": va_amplifier, "buffer.vams": va_buffer, "device.vams": va_device}


def write_tables(folder=ROOT / "model" / "tables"):
    Path(folder).mkdir(parents=True, exist_ok=True)
    for name, writer in TABLES.items():
        Path(folder, name).write_text(writer())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", action="store_true", help="write model/tables/*.vams")
    parser.add_argument("--card", nargs=3, metavar=("RUN", "NAME", "OUT"),
                        help="write the card NAME from a model bench's run folder RUN to OUT")
    args = parser.parse_args()
    if args.tables:
        write_tables()
    if args.card:
        run, name, out = args.card
        values, _, _ = extract(run)
        values["rin"], values["rout"] = wire_resistance("XRF"), wire_resistance("XRD")
        command = f"make model-cards: python3 model/extract.py --card {run} {name} {out}"
        Path(out).write_text(card(name, values, command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
