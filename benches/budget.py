"""Error budget against ngspice at one corner: output error, dropout and supply rejection."""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "design"))

import budget  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

DECKS = ("budget_closed.sp", "budget_blocks.sp")
# loads as the resistors that carry them at 0.8 V
LOADS = {"1ma": "800", "5ma": "160"}
FREQUENCIES = {"dc": 1.0, "10k": 10e3}


def corner_from(environ, limits=budget.LIMITS):
    """The corner that signoff runs, with its parameters from the environment."""
    try:
        name = environ["SIGNOFF_CORNER"]
        temp = float(environ["SIGNOFF_TEMP"])
        vdd = float(environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise budget.BudgetError(f"{error.args[0]} is not set") from None
    except ValueError as error:
        raise budget.BudgetError(f"corner value: {error}") from None
    known = budget.corners(limits)
    if name not in known:
        raise budget.BudgetError(f"corner {name} is not in {Path(limits).name}")
    base = known[name]
    params = dict(base.params)
    for key in params:
        value = environ.get(f"SIGNOFF_{key.upper()}")
        if value is not None:
            params[key] = float(value)
    process = environ.get("SIGNOFF_PROCESS", base.process)
    return budget.Corner(name, process, temp, vdd, base.res, base.cap, params)


def run_deck(name, folder, header, netlist):
    measure.run_deck((ROOT / "benches" / name).read_text(), folder, name.replace(".sp", "_run"), header, netlist)


# ngspice figures

def at_frequency(table, name, frequency):
    match = np.nonzero(np.isclose(table["frequency"], frequency, rtol=1e-6))[0]
    if len(match) == 0:
        raise MeasureError(f"no point at {frequency:g} Hz")
    return table[name][match[0]]


def loop_equation(blocks, frequency, cout, esr):
    """Closed-loop rejection from block quantities: |Y_C + g_out - G_l A_EA| / |i_in|."""
    admittance = 1 / (esr + 1 / (2j * math.pi * frequency * cout))
    return 20 * math.log10(abs(admittance + blocks["g_out"] - blocks["g_load"] * blocks["a_ea"])
                           / abs(blocks["i_in"]))


def block_quantities(folder, load, frequency):
    path = Path(folder)
    sense = measure.read_table(str(path / f"sense_{load}"), ["frequency", "a_re", "a_im", "b_gate", "b_well", "g_load"])
    supply = measure.read_table(str(path / f"supply_{load}"), ["frequency", "alpha_re", "alpha_im", "i_in_re", "i_in_im"])
    output = measure.read_table(str(path / f"output_{load}"), ["frequency", "g_out"])
    return {"a_ea": complex(at_frequency(sense, "a_re", frequency), at_frequency(sense, "a_im", frequency)),
            "b_gate": at_frequency(sense, "b_gate", frequency), "b_well": at_frequency(sense, "b_well", frequency),
            "g_load": at_frequency(sense, "g_load", frequency),
            "alpha": complex(at_frequency(supply, "alpha_re", frequency), at_frequency(supply, "alpha_im", frequency)),
            "i_in": complex(at_frequency(supply, "i_in_re", frequency), at_frequency(supply, "i_in_im", frequency)),
            "g_out": at_frequency(output, "g_out", frequency)}


def spice_figures(folder, cout, esr):
    """Figures of the two decks, after the regulation guard."""
    labels = ["high", "low", f"psr_{LOADS['5ma']}"] + [f"blocks_{load}" for load in LOADS.values()]
    points = measure.checked_points(folder, labels)
    offset = measure.read_point(folder, f"psr_{LOADS['1ma']}")
    # mismatch may move the output error past the guard's window, so only a dead
    # bias, a railed amplifier or an error past 50 mV stops the 1 mA figures
    reasons = [reason for reason in measure.guard(offset) if not reason.startswith("VOUT")]
    if reasons or abs(offset["vout"] - offset["vref"]) > 0.05:
        raise MeasureError("no regulation at 1 mA: " + "; ".join(reasons or ["output error past 50 mV"]))
    points["offset"] = offset
    out = {"ibias_na": measure.least_bias_na(points),
           "err_1ma_mv": (offset["vout"] - offset["vref"]) * 1e3,
           "dropout_mv": (points["high"]["vout"] - points["low"]["vout"]) * 1e3}
    for label, load in LOADS.items():
        table = measure.read_table(str(Path(folder, f"psr_{load}")), ["frequency", "h_out"])
        for name, frequency in FREQUENCIES.items():
            out[f"psr_{name}_{label}_db"] = measure.rejection_at(table["frequency"], table["h_out"], frequency)
        low = block_quantities(folder, load, FREQUENCIES["dc"])
        out[f"a_ea_{label}"] = abs(low["a_ea"])
        out[f"alpha_{label}"] = low["alpha"].real
        out[f"b_gate_{label}"] = low["b_gate"]
        out[f"b_well_{label}"] = low["b_well"]
        out[f"g_load_{label}_ms"] = low["g_load"] * 1e3
        out[f"i_in_{label}_ms"] = low["i_in"].real * 1e3
        out[f"g_out_{label}_ms"] = low["g_out"] * 1e3
        for name, frequency in FREQUENCIES.items():
            blocks = block_quantities(folder, load, frequency)
            out[f"psr_eq_{name}_{label}_db"] = loop_equation(blocks, frequency, cout, esr)
    return out


def comparison(model, spice):
    """Budget against ngspice: absolute errors, the worst over the loads, and the normalised offset."""
    out = {"dropout_err_mv": abs(model["dropout_mv"] - spice["dropout_mv"])}
    for name in FREQUENCIES:
        errors = [abs(model[f"psr_{name}_{label}_db"] - spice[f"psr_{name}_{label}_db"]) for label in LOADS]
        out[f"psr_{name}_err_db"] = measure.worst(errors, "max")
    if not model["offset_sigma_mv"] > 0:
        raise MeasureError("the budget's offset sigma is not positive")
    out["offset_norm"] = (spice["err_1ma_mv"] - model["offset_sys_mv"]) / model["offset_sigma_mv"]
    return out


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"budget: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        corner = corner_from(os.environ)
        for deck in DECKS:
            run_deck(deck, folder, header, netlist)
        spice = spice_figures(folder, corner.params["cout"], corner.params["esr"])
    except (MeasureError, budget.BudgetError) as error:
        print(f"guard: {error}", file=sys.stderr)
        return 1
    print(f"ibias_na = {spice.pop('ibias_na'):.6g}")
    try:
        model = budget.figures(corner, corner.vdd, corner.vdd)
        errors = comparison(model, spice)
    except (MeasureError, budget.BudgetError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    for name, value in model.items():
        print(f"budget_{name} = {value:.6g}")
    for name, value in spice.items():
        print(f"spice_{name} = {value:.6g}")
    for name, value in errors.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
