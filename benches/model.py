"""Behavioural model from block benches, against the transistors at the same corner."""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import extract  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError, RunError  # noqa: E402

PSR_LOADS = ["10u", "100u", "1m", "5m"]
AGREEMENT = {"psr_err_db": ("1m", 10e3), "psr_err_10ua_db": ("10u", 10e3), "psr_err_1meg_db": ("5m", 1e6)}


def pass_margins(folder, labels, prefix):
    margins = {}
    for label in labels:
        table = measure.read_table(os.path.join(folder, f"{prefix}_{label}"), ["frequency", "t_re", "t_im"])
        margins[label] = measure.phase_margin(table["frequency"], table["t_re"], table["t_im"])
    return margins


def rejection(folder, prefix, label, at):
    table = measure.read_table(os.path.join(folder, f"{prefix}_{label}"), ["frequency", "h_out"])
    return measure.rejection_at(table["frequency"], table["h_out"], at)


def model_output(model, label):
    table = measure.read_table(os.path.join(model, f"model_op_{label}"), [f"out_{label}"])
    return measure.scalar(table, f"out_{label}")


def figures(blocks, devices, model, psr, loop):
    """The figures that need every block and transistor point to regulate."""
    values = {}

    # transistor benches at this corner
    points = measure.checked_points(psr, PSR_LOADS)
    points.update(measure.checked_points(loop, measure.LOADS))
    values["ibias_na"] = min(measure.least_bias_na(points), measure.least_bias_na(
        {label: extract.read_op(blocks, label) for label in extract.LOADS + extract.DROPOUT}))
    loop_margins = pass_margins(loop, measure.LOADS, "loop")

    # model against transistors
    for name, (label, at) in AGREEMENT.items():
        values[name] = abs(rejection(model, "model_ac", label, at) - rejection(psr, "psr", label, at))
    model_margins = pass_margins(model, measure.LOADS, "model_ac")
    values["pm_err_deg"] = measure.worst(
        [abs(model_margins[label] - loop_margins[label]) for label in measure.LOADS], "max")

    values.update(model_figures(model))
    values["transistor_psr_10k_db"] = rejection(psr, "psr", "1m", 10e3)
    values["transistor_pm_min_deg"] = measure.worst(loop_margins.values(), "min")
    return values


def model_figures(model):
    """The model's own figures, from its runs alone."""
    values = {}
    psr_model = []
    for label in PSR_LOADS:
        table = measure.read_table(os.path.join(model, f"model_ac_{label}"), ["frequency", "h_out"])
        psr_model.append(measure.rejection_db(table["frequency"], table["h_out"], 50e3))
    values["model_psr_min_db"] = measure.worst(psr_model, "min")
    values["model_psr_10k_db"] = rejection(model, "model_ac", "1m", 10e3)
    values["model_pm_min_deg"] = measure.worst(pass_margins(model, measure.LOADS, "model_ac").values(), "min")
    heavy = measure.read_table(os.path.join(model, "model_ac_1m"), ["frequency", "t_re", "t_im"])
    lowest = np.argmin(heavy["frequency"])
    values["model_loop_gain_db"] = 20 * math.log10(math.hypot(heavy["t_re"][lowest], heavy["t_im"][lowest]))
    peaks = []
    for label in PSR_LOADS:
        table = measure.read_table(os.path.join(model, f"model_ac_{label}"), ["frequency", "zout"])
        peaks.append(float(np.max(table["zout"])))
    values["model_zout_peak_mohm"] = measure.worst(peaks, "max") * 1e3
    outputs = {label: model_output(model, label) for label in ["0", "5m", "high", "low"]}
    values["model_dropout_mv"] = (outputs["high"] - outputs["low"]) * 1e3
    values["model_load_reg_mv"] = (outputs["0"] - outputs["5m"]) * 1e3
    return values


def build_model(folder, header, netlist):
    """Block benches, fits and the model's own runs; returns the fit errors."""
    blocks, devices, model = folder / "blocks", folder / "devices", folder / "model"
    measure.run_deck((ROOT / "model" / "blocks.sp").read_text(), blocks, "blocks", header, netlist)
    points = {label: extract.read_op(blocks, label) for label in extract.LOADS + extract.DROPOUT}
    dead = [label for label, point in points.items() if measure.bias_current(point) < 0.5 * measure.BIAS_DESIGN]
    if dead:
        raise MeasureError("dead bias in the blocks at " + ", ".join(dead))

    template = (ROOT / "model" / "devices.sp").read_text()
    marker = "* operating points"
    if marker not in template:
        raise MeasureError("model/devices.sp has no operating points marker")
    measure.run_deck(template.replace(marker, extract.device_control(points)), devices, "devices", header, netlist)

    ilim = extract.short_current(blocks)
    fits, cards, loads, errors = {}, {}, {}, {}
    for label in extract.LOADS:
        freq, measured = extract.responses(blocks, label)
        fits[label] = {prefix: extract.fit(freq, response) for prefix, response in measured.items()}
        errors[label] = max(item["error_db"] for item in fits[label].values())
    # the dropout points take the dynamics of their own load
    fits["high"], fits["low"] = fits["1m"], fits["5m"]
    amps = {label: extract.amps(label) for label in extract.LOADS}
    amps.update({"high": 1e-3, "low": 5e-3})
    for label, op in points.items():
        cards[label] = extract.card(f"ldo_{label}", op, extract.read_devices(devices, label), fits[label], ilim)
        loads[label] = {"op": op, "amps": amps[label]}

    model.mkdir(parents=True, exist_ok=True)
    measure.run_logged(["openvaf", str(ROOT / "model" / "ldo.va"), "-o", str(model / "ldo.osdi")], model, "openvaf.log")
    params = extract.header_params(header)
    unregulated = [f"{label}: {'; '.join(measure.guard(point))}"
                   for label, point in points.items() if measure.guard(point)]

    # Where a block point does not regulate, only the zero-load model output is
    # judged, and the other cards, taken far from any state the regulator holds,
    # need not converge.
    if unregulated and os.environ.get("MODEL_ONLY") != "1":
        loads = {"0": loads["0"]}
    for label, load in loads.items():
        Path(model, f"model_{label}.sp").write_text(extract.model_deck(cards[label], label, load, params))
        measure.run_logged(["ngspice", "-b", f"model_{label}.sp"], model, f"model_{label}.log")
    return fits, errors, ilim, unregulated


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        fits, errors, ilim, unregulated = build_model(folder, header, netlist)
        points = {label: extract.read_op(folder / "blocks", label) for label in extract.LOADS + extract.DROPOUT}
        values = {"ibias_na": measure.least_bias_na(points),
                  "model_err_0_mv": (model_output(folder / "model", "0") - points["0"]["vref"]) * 1e3}
        # make sweeps wants the model's records alone
        if os.environ.get("MODEL_ONLY") == "1":
            values["blocks_regulate"] = 0 if unregulated else 1
            values.update(model_figures(folder / "model"))
            report(values)
            return 0
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # The model's zero-load output is judged by its own row even where a block
    # point does not regulate. Every other figure needs them all to regulate,
    # and is withheld otherwise, so that its row fails for want of a value.
    try:
        if unregulated:
            raise MeasureError("blocks do not regulate at " + ", ".join(unregulated))
        measure.run_deck((ROOT / "benches" / "psr.sp").read_text(), folder / "psr", "psr", header, netlist)
        measure.run_deck((ROOT / "benches" / "loop.sp").read_text(), folder / "loop", "loop", header, netlist)
        values.update(figures(folder / "blocks", folder / "devices", folder / "model", folder / "psr", folder / "loop"))
    except RunError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"guard: {error}; only the model's zero-load output is printed", file=sys.stderr)
        report(values)
        return 0
    values["fit_err_max_db"] = max(errors.values())
    values["model_ilim_ma"] = ilim * 1e3
    values["model_a_ea_1m"] = fits["1m"]["a"]["k"]
    values["model_alpha_1m"] = fits["1m"]["r"]["k"]
    report(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
