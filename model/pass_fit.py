"""Large-signal equation of the pass device, fitted to the DC sweeps of model/pass.sp."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

from measure import MeasureError, read_table  # noqa: E402

# deck
TEMPERATURES = [-20.0, 27.0, 85.0]
WELL_BIASES = [0.0, 0.12, 0.25, 0.5]
RUNS = 2 * len(TEMPERATURES) * len(WELL_BIASES)
COLUMNS = ["vsg", "vsd", "vsb", "celsius", "id"]
TABLE = re.compile(r"pass_(\d+)$")

# thermal voltage, with the constants OpenVAF takes for $vt
BOLTZMANN = 1.3806488e-23
CHARGE = 1.602176565e-19
KELVIN = 273.15

# smoothing widths (V, and thermal voltages for the floor)
EVEN = 0.01
CLAMP = 0.02
SATURATION_FLOOR = 6.0
TINY = 1e-20
EXP_LIMIT = 40.0
CHARGE_FLOOR = -200.0
NEWTON_STEPS = 3

# fit
NAMES = ["kp", "vt0", "n0", "gamma", "phi", "theta", "ec", "knee", "lam", "vclm", "sigma", "ipnp"]
START = {"kp": 0.1, "vt0": 0.4, "n0": 1.3, "gamma": 0.3, "phi": 1.0,
         "theta": 0.3, "ec": 1.0, "knee": 2.0, "lam": 0.3, "vclm": 0.3, "sigma": 0.02, "ipnp": 1e-15}
LOWER = {"kp": 1e-4, "vt0": 0.0, "n0": 1.0, "gamma": 0.0, "phi": 0.8,
         "theta": 0.0, "ec": 0.05, "knee": 1.0, "lam": 0.0, "vclm": 0.01, "sigma": -0.2, "ipnp": 1e-25}
UPPER = {"kp": 10.0, "vt0": 1.0, "n0": 2.5, "gamma": 2.0, "phi": 3.0,
         "theta": 10.0, "ec": 20.0, "knee": 6.0, "lam": 5.0, "vclm": 10.0, "sigma": 0.5, "ipnp": 1e-9}
LOG_SCALE = {"kp", "ipnp"}
FLOOR = 100e-9
REGION_VSD = (0.1, 0.45)
REGION_VSB = 0.3
REGION_WEIGHT = 3.0
DERIVATIVE_STEP = 1e-4

# accuracy asked of the fit
CURRENT_TOLERANCE = 0.02
CURRENT_FLOOR = 1e-9
SMALL_SIGNAL_TOLERANCE = 0.05


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


def log_one_plus(y):
    """ln(1 + y) for y >= 0, exact for small y, in steps the Verilog-A repeats."""
    y = np.asarray(y, dtype=float)
    u = 1 + y
    same = u == 1
    return np.where(same, y, np.log(u) * y / np.where(same, 1.0, u - 1))


def softplus(x):
    """ln(1 + exp(x)) without overflow."""
    x = np.asarray(x, dtype=float)
    tail = log_one_plus(np.exp(-np.abs(x)))
    return np.where(x > 0, x + tail, tail)


def charge(x):
    """Inversion charge q of the charge-sheet relation 2 q + ln q = x, in units of n C_ox U."""
    # Winitzki's start for the Lambert W function, then Newton steps
    level = x + math.log(2)
    level = CHARGE_FLOOR + softplus(level - CHARGE_FLOOR)
    w = softplus(level)
    w = w * (1 - np.log(1 + w) / (2 + w))
    for _ in range(NEWTON_STEPS):
        w = w * (1 - np.log(w) + level) / (1 + w)
    return 0.5 * w


def limited_exp(x):
    """exp(x), continued as a straight line above EXP_LIMIT."""
    x = np.asarray(x, dtype=float)
    return np.where(x > EXP_LIMIT, math.exp(EXP_LIMIT) * (1 + x - EXP_LIMIT), np.exp(np.minimum(x, EXP_LIMIT)))


def evaluate(params, vsg, vsd, vsb):
    """Drain current (A) of the pass device, source to drain; the Verilog-A carries the same lines."""
    vsg, vsd, vsb = (np.asarray(value, dtype=float) for value in (vsg, vsd, vsb))
    vt = thermal_voltage(params["celsius"])

    # body effect, depletion held positive
    even = np.sqrt(vsd * vsd + EVEN * EVEN) - EVEN
    depletion = params["phi"] - vsb
    depletion = 0.5 * (depletion + np.sqrt(depletion * depletion + CLAMP * CLAMP))
    depth = np.sqrt(depletion)
    slope = params["n0"] + 0.5 * params["gamma"] * (1 / depth - 1 / math.sqrt(params["phi"]))
    threshold = params["vt0"] + params["gamma"] * (depth - math.sqrt(params["phi"])) - params["sigma"] * even

    # forward charge, and the reverse one at a drain voltage that velocity saturation caps
    forward = (vsg - threshold) / (slope * vt)
    charge_forward = charge(forward)
    drive = 2 * vt * charge_forward
    ceiling = params["ec"] * drive / (params["ec"] + drive) + SATURATION_FLOOR * vt
    ratio = (vsd * vsd + TINY) / (ceiling * ceiling)
    effective = vsd / (1 + ratio ** (0.5 * params["knee"])) ** (1 / params["knee"])
    charge_reverse = charge(forward - effective / vt)

    # mobility and channel-length modulation
    degradation = 1 + params["theta"] * slope * vt * (charge_forward + charge_reverse)
    modulation = 1 + params["lam"] * params["vclm"] * np.log(1 + even / params["vclm"])
    inversion = charge_forward * (charge_forward + 1) - charge_reverse * (charge_reverse + 1)
    channel = 2 * slope * params["kp"] * vt * vt * inversion * modulation / degradation

    # lateral PNP from the forward-biased well
    lateral = params["ipnp"] * limited_exp(vsb / vt) * (1 - limited_exp(-vsd / vt))
    return channel + lateral


def conductances(params, vsg, vsd, vsb):
    """gm, gmb and gds of the equation by central differences."""
    step = DERIVATIVE_STEP
    gm = (evaluate(params, vsg + step, vsd, vsb) - evaluate(params, vsg - step, vsd, vsb)) / (2 * step)
    gmb = (evaluate(params, vsg, vsd, vsb + step) - evaluate(params, vsg, vsd, vsb - step)) / (2 * step)
    gds = (evaluate(params, vsg, vsd + step, vsb) - evaluate(params, vsg, vsd - step, vsb)) / (2 * step)
    return gm, gmb, gds


# sweeps

def read_sweeps(folder):
    """Every table of the deck, joined, as one array per column."""
    names = sorted((name for name in os.listdir(folder) if TABLE.match(name)),
                   key=lambda name: int(TABLE.match(name).group(1))) if os.path.isdir(folder) else []
    if len(names) != RUNS:
        raise MeasureError(f"{folder}: {len(names)} pass tables, the deck writes {RUNS}")
    tables = [read_table(os.path.join(folder, name), COLUMNS) for name in names]
    data = {column: np.concatenate([table[column] for table in tables]) for column in COLUMNS}
    for celsius in TEMPERATURES:
        for vsb in WELL_BIASES:
            here = np.isclose(data["celsius"], celsius) & np.isclose(data["vsb"], vsb)
            if np.count_nonzero(here) == 0:
                raise MeasureError(f"{folder}: no sweep at {celsius:g} C and V_SB {vsb:g} V")
    return data


def fit(vsg, vsd, vsb, current, celsius, start=None):
    """Parameters of the equation at one temperature, from currents of FLOOR and up."""
    vsg, vsd, vsb, current = (np.asarray(value, dtype=float) for value in (vsg, vsd, vsb, current))
    keep = current >= FLOOR
    if np.count_nonzero(keep) < 4 * len(NAMES):
        raise MeasureError(f"{celsius:g} C: {np.count_nonzero(keep)} points above {FLOOR * 1e9:g} nA")
    vsg, vsd, vsb, current = vsg[keep], vsd[keep], vsb[keep], current[keep]

    def unpack(vector):
        params = {name: math.exp(value) if name in LOG_SCALE else value for name, value in zip(NAMES, vector)}
        params["celsius"] = celsius
        return params

    def pack(values):
        return [math.log(values[name]) if name in LOG_SCALE else values[name] for name in NAMES]

    # the regulator's own region counts more
    weight = np.where((vsd >= REGION_VSD[0]) & (vsd <= REGION_VSD[1]) & (vsb <= REGION_VSB), REGION_WEIGHT, 1.0)

    def residual(vector):
        return weight * np.log(evaluate(unpack(vector), vsg, vsd, vsb) / current)

    start = dict(START if start is None else start)
    result = least_squares(residual, pack(start), bounds=(pack(LOWER), pack(UPPER)), x_scale="jac",
                           xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=4000)
    if not np.all(np.isfinite(result.fun)):
        raise MeasureError(f"{celsius:g} C: the fit does not converge")
    return unpack(result.x)


def fit_sweeps(data):
    """One parameter set per temperature of the deck."""
    fits = {}
    for celsius in TEMPERATURES:
        here = np.isclose(data["celsius"], celsius)
        fits[celsius] = fit(data["vsg"][here], data["vsd"][here], data["vsb"][here], data["id"][here], celsius)
    return fits


def current_error(params, data):
    """Largest current error over the floor, relative or against CURRENT_FLOOR, and where."""
    here = np.isclose(data["celsius"], params["celsius"]) & (data["id"] >= FLOOR)
    measured = data["id"][here]
    model = evaluate(params, data["vsg"][here], data["vsd"][here], data["vsb"][here])
    error = np.abs(model - measured) / np.maximum(measured, CURRENT_FLOOR / CURRENT_TOLERANCE)
    worst = int(np.argmax(error))
    where = {name: float(data[name][here][worst]) for name in ("vsg", "vsd", "vsb", "id")}
    return float(error[worst]), float(np.mean(error <= CURRENT_TOLERANCE)), where


def report(folder):
    data = read_sweeps(folder)
    fits = fit_sweeps(data)
    for temperature, params in fits.items():
        error, share, where = current_error(params, data)
        print(f"{temperature:g} C: " + " ".join(f"{name}={params[name]:.6g}" for name in NAMES))
        print(f"  current: worst {error * 100:.2f}% at V_SG {where['vsg']:.3f} V_SD {where['vsd']:.3f} "
              f"V_SB {where['vsb']:.2f} ({where['id']:.3g} A), {share * 100:.1f}% of points within "
              f"{CURRENT_TOLERANCE * 100:g}%")
    return fits


def main():
    parser = argparse.ArgumentParser(description="fit the pass device's equation to the tables of model/pass.sp")
    parser.add_argument("folder", help="folder holding the pass_N tables")
    args = parser.parse_args()
    try:
        report(args.folder)
    except MeasureError as error:
        print(f"pass_fit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
