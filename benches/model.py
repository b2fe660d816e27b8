"""Behavioural model from block benches, against the transistors at the same corner."""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import compare  # noqa: E402
import extract  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError, RunError  # noqa: E402

CARD = "ldo_fit"
OWN_LOADS = ["10u", "100u", "1m", "5m"]


def corner_name(header):
    """The corner of a sign-off header, from its title line ('* tt vdd=1.1')."""
    first = Path(header).read_text().splitlines()[0].split()
    if len(first) < 2 or first[0] != "*":
        raise MeasureError(f"{header}: no corner in its title line")
    return first[1]


def build_model(folder, header, netlist, values):
    """Block benches, the fit, the card and the compiled model.

    The parameters go into values as they are extracted, so that a run that
    stops part way still holds what it had; returns the fit errors and the points.
    """
    blocks, devices, generators, passes, model = (folder / name for name in
                                                  ("blocks", "devices", "generator", "pass", "model"))
    devices_template = (ROOT / "model" / "devices.sp").read_text()
    template = (ROOT / "model" / "blocks.sp").read_text()
    # the pass device's sweeps, the generator and a block run a temperature, at once
    runs = [((ROOT / "model" / "pass.sp").read_text(), passes, "pass"),
            (extract.with_control(devices_template, extract.generator_control(extract.header_params(header)["vref"]),
                                  "model/devices.sp"), generators, "generator")]
    runs += [(extract.with_control(template, extract.blocks_control(suffix), "model/blocks.sp"),
              Path(extract.temperature_folder(blocks, suffix)), "blocks") for suffix, _ in extract.TEMPERATURES]
    errors = measure.run_decks(runs, header, netlist)
    for error in errors[:2]:
        if error:
            raise error
    device = extract.extract_devices(passes, generators, values)
    for error in errors[2:]:
        if error:
            raise error

    points = {suffix: {name: extract.read_op(extract.temperature_folder(blocks, suffix), suffix, name)
                       for name, _, _ in extract.POINTS}
              for suffix, _ in extract.TEMPERATURES}
    dead = [f"{suffix}_{name}" for suffix, group in points.items() for name, point in group.items()
            if measure.bias_current(point) < 0.5 * measure.BIAS_DESIGN]
    if dead:
        raise MeasureError("dead bias in the blocks at " + ", ".join(dead))
    # the pass device at each temperature's block points, at once
    runs = [(extract.with_control(devices_template, extract.devices_control(points, suffix), "model/devices.sp"),
             Path(extract.temperature_folder(devices, suffix)), "devices") for suffix, _ in extract.TEMPERATURES]
    for error in measure.run_decks(runs, header, netlist):
        if error:
            raise error

    errors, points = extract.extract_blocks(blocks, devices, device, values)
    values["rin"], values["rout"] = extract.wire_resistance("XRF"), extract.wire_resistance("XRD")
    model.mkdir(parents=True, exist_ok=True)
    Path(model, f"{CARD}.mod").write_text(extract.card(CARD, values, "benches/model.py in the model bench"))
    measure.run_logged(["openvaf", str(ROOT / "model" / "ldo.va"), "-o", str(model / "ldo.osdi")],
                       model, "openvaf.log")
    return errors, points


def unregulated(points, header):
    """Block points at the corner's own temperature that do not regulate."""
    celsius = extract.header_params(header)["temp"]
    suffix = min(extract.TEMPERATURES, key=lambda item: abs(item[1] - celsius))[0]
    return [f"{name}: {'; '.join(measure.guard(point))}"
            for name, point in points[suffix].items() if measure.guard(point)]


def card_drift(values, corner, partial=False):
    """Largest parameter difference against the committed card of this corner, in %."""
    committed = extract.read_card(ROOT / "model" / f"ldo_{corner}.mod")
    far = extract.drift(committed, values, tolerance=0.0, partial=partial)
    worst, name = 0.0, None
    for key, (a, b) in far.items():
        share = abs(a - b) / max(abs(a), abs(b)) * 100
        if share > worst:
            worst, name = share, key
    if name:
        print(f"model: largest drift from model/ldo_{corner}.mod in {name}: {far[name][0]:.6g} there, "
              f"{far[name][1]:.6g} here", file=sys.stderr)
    return worst


def own_deck(folder, header, name, load):
    """The model's own rejection and output impedance at one load, 1.1 V input."""
    params = extract.header_params(header)
    device = compare.behavioural(header, folder / f"{CARD}.mod", folder / "ldo.osdi", name)
    circuit = ["VIN vin 0 dc 1.1 ac 1", compare.CIRCUIT, "VBRK vout net 0", f"IL net 0 dc {load}",
               "VINZ inz 0 dc 1.1", "VREFZ refz_src 0 {vref}", "RREFZ refz_src refz {rref}",
               f"NZ inz 0 outz refz {name}", "RESRZ outz topz {esr}", "CLZ topz 0 {cout}",
               f"ILZ outz 0 dc {load} ac 1"]
    control = ["ac dec 20 0.01 100meg", "let h_out = mag(v(vout))", "let zout = mag(v(outz))",
               f"wrdata own_{load} h_out zout"]
    return compare.deck(f"model at {load}", device, circuit, control).replace("{vdd}", "1.1")


def own_figures(folder, header):
    """The model's own figures at 1.1 V, from its runs alone."""
    for load in OWN_LOADS:
        Path(folder, f"own_{load}.sp").write_text(own_deck(folder, header, CARD, load))
        measure.run_logged(["ngspice", "-b", f"own_{load}.sp"], folder, f"own_{load}.log")
    return own_values(folder)


def own_values(folder):
    """Worst PSR from DC to 50 kHz and highest output impedance over the model's own runs."""
    psr, peaks = [], []
    for load in OWN_LOADS:
        table = measure.read_table(os.path.join(folder, f"own_{load}"), ["frequency", "h_out", "zout"])
        psr.append(measure.rejection_db(table["frequency"], table["h_out"], 50e3))
        peaks.append(float(np.max(table["zout"])))
    return {"model_psr_min_db": measure.worst(psr, "min"),
            "model_zout_peak_mohm": measure.worst(peaks, "max") * 1e3}


def zero_load_error(folder, header):
    """The model's output against the reference at zero load after a 2 ms transient, in mV."""
    device = compare.behavioural(header, folder / f"{CARD}.mod", folder / "ldo.osdi", CARD)
    Path(folder, "zero.sp").write_text(compare.quiescent_deck(device, {}).replace("{vdd}", "1.1"))
    measure.run_logged(["ngspice", "-b", "zero.sp"], folder, "zero.log")
    table = measure.read_table(os.path.join(folder, "quiescent"), ["time", "vout", "vref"])
    return (float(table["vout"][-1]) - float(table["vref"][-1])) * 1e3


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    values = {}
    try:
        corner = corner_name(header)
        errors, points = build_model(folder, header, netlist, values)
        figures = {"ibias_na": min(measure.bias_current(point) for group in points.values()
                                   for point in group.values()) * 1e9,
                   "fit_err_max_db": max(errors.values()),
                   "model_err_0_mv": zero_load_error(folder / "model", header)}
    except MeasureError as error:
        # A cell that the model cannot follow still shows as drift in what was
        # extracted before the stop; every other row is left without a value.
        print(f"model: {error}", file=sys.stderr)
        if not values:
            return 1
        try:
            drift = card_drift(values, corner, partial=True)
        except MeasureError as missing:
            print(f"model: no drift figure: {missing}", file=sys.stderr)
            return 1
        print(f"model: the drift covers the {len(values)} parameters extracted before the stop", file=sys.stderr)
        report({"card_drift_pct": drift})
        return 0

    # The drift from the committed card needs only the extraction, so it is
    # judged even where a block point does not regulate.
    try:
        figures["card_drift_pct"] = card_drift(values, corner)
    except MeasureError as error:
        print(f"model: no drift figure: {error}", file=sys.stderr)

    # The model's zero-load output is judged by its own row even where a block
    # point does not regulate. Every other figure needs them all to regulate,
    # and is withheld otherwise, so that its row fails for want of a value.
    try:
        missing = unregulated(points, header)
        if missing:
            raise MeasureError("blocks do not regulate at " + ", ".join(missing))
        figures.update(own_figures(folder / "model", header))
        figures.update(compare.comparisons(folder / "compare", header, netlist, folder / "model" / f"{CARD}.mod",
                                           folder / "model" / "ldo.osdi", CARD))
    except RunError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"guard: {error}; only the model's zero-load output is printed", file=sys.stderr)
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
