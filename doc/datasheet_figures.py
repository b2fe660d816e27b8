"""Write the datasheet's figure tables (doc/datasheet_figures.rst) from the datasheet's runs and the sign-off's values."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

OUTPUT = ROOT / "doc" / "datasheet_figures.rst"
PSR_BOUND_DB = 40.0
PM_BOUND_DEG = 45.0

# electrical characteristics: row, parameter, conditions
ELECTRICAL = [
    ("function_tt", "Output error at 1 mA", "VOUT - VREF, corner input"),
    ("function", "Largest output error", "largest size of VOUT - VREF over 0 to 5 mA, corner input"),
    ("vout_error", "Output error, mismatch", "1 mA, mean -/+ 3 sigma of 30 samples"),
    ("vout_error_corners", "Output error, mismatch, other corners", "1 mA, mean -/+ 3 sigma of 30 samples"),
    ("dropout", "Dropout", "VOUT at 1.2 V and 1 mA less VOUT at 1.0 V and 5 mA"),
    ("iq", "Quiescent current", "zero load, 1.2 V"),
    ("psr", "PSR, DC to 50 kHz", "1.1 V, worst of 10 uA to 5 mA"),
    ("psr_low_input", "PSR, DC to 50 kHz", "1.0 V, worst of 10 uA to 5 mA"),
    ("psr_1meg", "PSR at 1 MHz", "1.1 V, worst of 10 uA to 5 mA"),
    ("psr_transient", "PSR from a transient", "50 mVpp at 50 kHz on 1.1 V, worst of 10 uA and 5 mA"),
    ("pm", "Phase margin", "worst of 0 to 5 mA, 1 uF and 10 mOhm"),
    ("pm_slow_high_input", "Phase margin, slow silicon", "1.32 V, worst of 0 to 5 mA"),
    ("undershoot", "Load-step undershoot", "100 uA to 5 mA in 100 ns"),
    ("startup", "Start-up time", "10 us input ramp, 1 mA, to within 1%"),
    ("bias_startup", "Bias start-up time", "10 us input ramp, to within 1%"),
    ("current_limit", "Current into a short", "corner input"),
    ("current_limit_low_input", "Current into a short", "1.0 V input"),
    ("current_limit_settling", "Short-circuit settling", "to within 5% of the final current"),
    ("limit_onset", "Limit onset", "load at 20 mV below the output at 1 mA"),
    ("limit_onset_mismatch", "Limit onset, mismatch", "30 samples"),
    ("fbb_vsb", "n-well forward bias", "largest over DC loads, start-up and load step"),
    ("fbb_diode", "Source-to-well diode current", "current into the pass device's well line, largest over DC loads and the settled short"),
    ("reference_open", "Output with VREF open", "zero load and 1 mA"),
    ("reference_load", "Drop across the 100 kOhm source", "1 mA"),
    ("noise_10k", "Output noise density", "10 kHz, 1 mA"),
    ("noise_integrated", "Output noise", "10 Hz to 100 kHz, 1 mA"),
]


# runs

def corner_names():
    limits = tomllib.loads((ROOT / "signoff" / "ldo.limits.toml").read_text())
    return [corner["name"] for corner in limits["corner"]]


def run_settings(deck):
    """Temperature and parameters of a run, from the first .temp and .param lines of its deck."""
    settings = {}
    for line in deck.read_text().splitlines():
        if line.startswith(".temp") and "temp" not in settings:
            settings["temp"] = float(line.split()[1])
        for name, value in re.findall(r"(\w+)=(\S+)", line) if line.startswith(".param") else []:
            settings.setdefault(name, float(value))
    return settings


def find_runs(folder, bench):
    """Every run of a bench in a signoff sim folder: corner, settings and path, samples left out."""
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        raise MeasureError(f"{base}: missing")
    runs = []
    for path in sorted(base.iterdir()):
        if "_sample_" in path.name:
            continue
        corner = max((name for name in corner_names() if path.name == name or path.name.startswith(name + "_")),
                     key=len, default=None)
        if corner is None:
            raise MeasureError(f"{path}: no corner in the folder's name")
        if not (path / "run.sp").is_file():
            raise MeasureError(f"{path}: no run.sp")
        runs.append({"corner": corner, "path": str(path), **run_settings(path / "run.sp")})
    if not runs:
        raise MeasureError(f"{base}: no runs")
    return runs


def pick(runs, **settings):
    """The one run with these settings (corner, vdd, temp, cout, esr).

    A row's own input can equal the corner's, which leaves two folders of one
    simulation; they count as one run.
    """
    found = [run for run in runs
             if all(run.get(key) == value if isinstance(value, str) else math.isclose(run.get(key, math.nan), value)
                    for key, value in settings.items())]
    plain = [{key: value for key, value in run.items() if key != "path"} for run in found]
    if len(found) > 1 and all(other == plain[0] for other in plain):
        found = found[:1]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} runs match {settings}")
    return found[0]


def command_of(folder):
    """The signoff sim command that made a run folder, as the Makefile recorded it."""
    path = Path(str(folder) + ".cmd")
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    return path.read_text().strip()


# figures

def holds_up_to(freq, magnitude, bound_db=PSR_BOUND_DB):
    """Frequency where the rejection first falls below the bound, log-interpolated.

    Returns 0 where it is below at the first point and None where it holds over the whole sweep.
    """
    order = np.argsort(freq)
    freq, rejection = freq[order], -20 * np.log10(magnitude[order])
    below = np.flatnonzero(rejection < bound_db)
    if len(below) == 0:
        return None
    index = below[0]
    if index == 0:
        return 0.0
    share = (rejection[index - 1] - bound_db) / (rejection[index - 1] - rejection[index])
    return float(10 ** (math.log10(freq[index - 1]) + share * math.log10(freq[index] / freq[index - 1])))


def holding_range(values, margins, nominal, bound=PM_BOUND_DEG):
    """Span of swept values around the nominal one where every margin holds the bound.

    Returns (low, high, low_is_sweep_end, high_is_sweep_end); an end of the sweep means
    the span may reach further.
    """
    order = np.argsort(values)
    values, margins = np.asarray(values, float)[order], np.asarray(margins, float)[order]
    match = np.flatnonzero(np.isclose(values, nominal))
    if len(match) != 1:
        raise MeasureError(f"the sweep has no single point at {nominal:g}")
    low = high = match[0]
    if margins[low] < bound:
        raise MeasureError(f"the margin misses {bound:g} at the nominal {nominal:g}")
    while low > 0 and margins[low - 1] >= bound:
        low -= 1
    while high < len(values) - 1 and margins[high + 1] >= bound:
        high += 1
    return float(values[low]), float(values[high]), low == 0, high == len(values) - 1


def read_values(paths):
    """Figures of signoff's values.csv files by row; a row in two files is refused."""
    records, origin = {}, {}
    for path in paths:
        if not Path(path).is_file():
            raise MeasureError(f"{path}: missing")
        with open(path) as handle:
            reader = csv.DictReader(handle)
            if not {"row", "where", "value"} <= set(reader.fieldnames or []):
                raise MeasureError(f"{path}: not a values table")
            rows = {}
            for record in reader:
                try:
                    value = float(record["value"])
                except ValueError:
                    raise MeasureError(f"{path}: row {record['row']} has no number") from None
                corner = record["where"].split()[0].rstrip(",")
                rows.setdefault(record["row"], []).append((corner, record["where"], value))
        for row, found in rows.items():
            if row in origin:
                raise MeasureError(f"row {row} is in {origin[row]} and {path}")
            origin[row] = path
            records[row] = found
    return records


def spread(records, corners):
    """Least, typical and greatest figure of a row over its own corners.

    Typical is the figure at tt; a mismatch row has several there (samples, or
    mean -/+ 3 sigma) and no typical one.
    """
    kept = [(corner, value) for corner, _, value in records if corner in corners]
    if not kept:
        raise MeasureError(f"no figure at {', '.join(corners)}")
    typical = [value for corner, value in kept if corner == "tt"]
    values = [value for _, value in kept]
    return min(values), typical[0] if len(typical) == 1 else None, max(values)


# tables

LOAD_NAMES = {"0": "0", "1u": "1 uA", "10u": "10 uA", "100u": "100 uA", "1m": "1 mA", "5m": "5 mA"}


def volts(value):
    text = f"{value:g}"
    return text if "." in text else text + ".0"


def number(value, digits=3):
    if value is None:
        return ""
    if value == 0:
        return "0"
    if abs(value) >= 10 ** digits:
        return f"{float(f'{value:.{digits}g}'):.0f}"
    return f"{value:.{digits}g}"


def frequency_text(value):
    if value is None:
        return "beyond 1 MHz"
    if value == 0:
        return "below 40 dB at DC"
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value:.3g} Hz"


def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def section(name, lines):
    return [f".. begin {name}", ""] + lines + ["", f".. end {name}", ""]


def source_text():
    config = tomllib.loads((ROOT / "signoff" / "ldo.toml").read_text())
    drawn = [cell["name"] for cell in config["cell"] if cell.get("layout")]
    schematic = [cell["name"] for cell in config["cell"] if not cell.get("layout")]
    if not drawn:
        return "the schematics"
    if not schematic:
        return "the extracted regulator (every cell from its layout)"
    return (f"{', '.join(drawn)} from their extracted layout and {', '.join(schematic)} from their schematics "
            "with estimated wire loads")


def spec_rows():
    rows = {}
    for name in ("signoff/ldo.limits.toml", "signoff/ldo.toml"):
        for row in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def row_corners(row):
    """The corners a row runs at in the sign-off; a mismatch row with none named runs at tt."""
    return row.get("corners", ["tt"] if "samples" in row else corner_names())


def bound_text(row):
    parts = [f">= {row['min']:g}" if "min" in row else "", f"<= {row['max']:g}" if "max" in row else ""]
    return " and ".join(part for part in parts if part) or "reported"


def electrical(values_paths):
    limits = spec_rows()
    records = read_values(values_paths)
    rows = []
    for name, parameter, conditions in ELECTRICAL:
        if name not in records:
            raise MeasureError(f"row {name} is not in the values")
        row = limits[name]
        corners = row_corners(row)
        least, typical, greatest = spread(records[name], corners)
        scope = "" if len(corners) == len(corner_names()) else f" ({', '.join(corners)})"
        rows.append([parameter, conditions + scope, number(least), number(typical), number(greatest),
                     bound_text(row), row.get("unit", "")])
    lines = [f"Figures from {', '.join(str(path) for path in values_paths)}, on {source_text()}. "
             "Min and max are taken over the corners that each row runs at, typ is tt.", ""]
    return lines + list_table("Electrical characteristics",
                              ["Parameter", "Conditions", "Min", "Typ", "Max", "Specification", "Unit"], rows)


def unmet(values_paths, names=("ea_gain_5ma", "psr_low_input")):
    """The missed rows with their typical figure and the worst one, where it falls."""
    limits, records = spec_rows(), read_values(values_paths)
    rows = []
    for name in names:
        row = limits[name]
        if name not in records or ("min" in row) == ("max" in row):
            raise MeasureError(f"row {name} has no figure or no single bound")
        corners = row_corners(row)
        kept = [(where, value) for corner, where, value in records[name] if corner in corners]
        where, worst = (min if "min" in row else max)(kept, key=lambda item: item[1])
        typical = spread(records[name], corners)[1]
        rows.append([name, bound_text(row) + " " + row.get("unit", ""), number(typical), number(worst), where])
    return list_table("Rows not met", ["Row", "Specification", "tt", "Worst", "Where"], rows)


def psr_input(folder):
    runs = find_runs(folder, "psr")
    rows = []
    for vdd in (1.0, 1.1, 1.32):
        for corner in corner_names():
            run = pick(runs, corner=corner, vdd=vdd)
            measure.checked_points(run["path"], measure.PSR_LOADS)
            worst, where, limits = None, None, []
            for load in measure.PSR_LOADS:
                table = measure.read_table(Path(run["path"]) / f"psr_{load}", ["frequency", "h_out"])
                rejection = measure.rejection_db(table["frequency"], table["h_out"], 50e3)
                if worst is None or rejection < worst:
                    worst, where = rejection, load
                limits.append(frequency_text(holds_up_to(table["frequency"], table["h_out"])))
            rows.append([volts(vdd), corner, f"{worst:.1f}", LOAD_NAMES[where]] + limits)
    header = ["Input (V)", "Corner", "PSR to 50 kHz (dB)", "Worst load"] + [f"40 dB up to, {LOAD_NAMES[load]}"
                                                                            for load in measure.PSR_LOADS]
    return ([f"Extracted regulator, ``{command_of(folder)}``. PSR is the input over the output amplitude of the .ac run at each load, in dB, and "
             "the last four columns give the frequency where it first falls below 40 dB.", ""]
            + list_table("PSR against input", header, rows))


def same_but_temperature():
    """Corners grouped where they differ only in temperature, in the limits file's order."""
    limits = tomllib.loads((ROOT / "signoff" / "ldo.limits.toml").read_text())
    groups = {}
    for corner in limits["corner"]:
        key = repr(sorted((name, repr(value)) for name, value in corner.items() if name not in ("name", "temp")))
        groups.setdefault(key, []).append(corner["name"])
    return list(groups.values())


def quiescent(folder):
    runs = find_runs(folder, "quiescent")
    temps = sorted({run["temp"] for run in runs})
    rows = []
    for corners in same_but_temperature():
        cells = []
        for temp in temps:
            found = {}
            for corner in corners:
                try:
                    found[corner] = measure.quiescent_figures(pick(runs, corner=corner, temp=temp)["path"])["iq_ua"]
                except MeasureError as error:
                    # a zero-load output that is still moving gives no current; say so in its cell
                    if "still moves" not in str(error):
                        raise
            if not found:
                cells.append("not settled")
                continue
            if max(found.values()) - min(found.values()) > 1e-3 * max(found.values()):
                raise MeasureError(f"{', '.join(corners)} differ at {temp:g} C")
            cells.append(f"{next(iter(found.values())):.3f}")
        rows.append([", ".join(corners), volts(pick(runs, corner=corners[0], temp=temps[0])["vdd"])] + cells)
    header = ["Corner", "Input (V)"] + [f"{temp:g} C (uA)" for temp in temps]
    return ([f"Extracted regulator, ``{command_of(folder)}``. Each corner keeps its process, passives and input, "
             "and its temperature is replaced by the column's, so slow_cold and slow_hot share a row. "
             "A cell reads not settled where VOUT was still moving in the averaging window, so that the "
             "bench gives no current.", ""]
            + list_table("Quiescent current at zero load", header, rows))


def accuracy(folder):
    runs = find_runs(folder, "regulation")
    rows = []
    for corner in corner_names():
        run = pick(runs, corner=corner)
        points = {load: measure.read_point(run["path"], load) for load in measure.LOADS}
        for load, point in points.items():
            if measure.guard(point):
                raise MeasureError(f"{corner} {load}: {'; '.join(measure.guard(point))}")
        errors = [(point["vout"] - point["vref"]) * 1e3 for point in points.values()]
        rows.append([corner, volts(run["vdd"]), f"{errors[0]:.2f}", f"{errors[measure.LOADS.index('1m')]:.2f}",
                     f"{max(errors, key=abs):.2f}"])
    header = ["Corner", "Input (V)", "Zero load (mV)", "1 mA (mV)", "Largest, 0 to 5 mA (mV)"]
    return ([f"Extracted regulator, nominal devices, ``{command_of(folder)}``.", ""]
            + list_table("Output error VOUT - VREF", header, rows))


def loop_margins(folders):
    rows, ranges = [], []
    for folder in folders:
        runs = find_runs(folder, "loop")
        swept = "cout" if len({run["cout"] for run in runs}) > 1 else "esr"
        corner = runs[0]["corner"]
        values, margins = [], []
        for run in sorted(runs, key=lambda run: run[swept]):
            figures = measure.loop_figures(run["path"])
            values.append(run[swept])
            margins.append(figures["pm_min_deg"])
            rows.append([corner, volts(run["vdd"]), f"{run['cout'] * 1e6:g}", f"{run['esr'] * 1e3:g}",
                         f"{figures['pm_min_deg']:.1f}", number(figures["buf_peak_db"])])
        nominal = 1e-6 if swept == "cout" else 0.01
        low, high, low_open, high_open = holding_range(values, margins, nominal)
        scale, unit = (1e6, "uF") if swept == "cout" else (1e3, "mOhm")
        ranges.append(f"- {corner}, {'capacitor' if swept == 'cout' else 'ESR'}: {PM_BOUND_DEG:g} degrees hold from "
                      f"{low * scale:g}{' (the lowest value run)' if low_open else ''} to {high * scale:g} {unit}"
                      f"{' (the highest value run)' if high_open else ''}, ``{command_of(folder)}``")
    header = ["Corner", "Input (V)", "COUT (uF)", "ESR (mOhm)", "Worst phase margin (deg)", "Buffer peaking (dB)"]
    return (["Extracted regulator. Each run covers the six loads from zero to 5 mA, and the table gives the worst "
             "of them. A negative margin means that the loop is unstable there. The ranges are the spans of "
             "swept values around the nominal one where every load keeps 45 degrees:", ""] + ranges + [""]
            + list_table("Phase margin against output capacitor and ESR", header, rows))


def transients(folder):
    load = measure.loadstep_figures(pick(find_runs(folder, "loadstep"), corner="tt")["path"])
    start = measure.startup_figures(pick(find_runs(folder, "startup"), corner="tt")["path"])
    ripple = measure.ripple_figures(pick(find_runs(folder, "ripple"), corner="tt")["path"])
    rows = [["Load step", "100 uA to 5 mA in 100 ns at 20 us, 1.2 V", "Undershoot", f"{load['undershoot_mv']:.2f} mV"],
            ["Start-up", "input ramp 0 to 1.2 V in 10 us, 800 Ohm load", "Output within 1%",
             f"{start['settle_us']:.1f} us"],
            ["Start-up", "same", "Bias within 1%", f"{start['bias_settle_us']:.1f} us"],
            ["Ripple", "50 mVpp at 50 kHz on 1.1 V, 10 uA", "Rejection, last two periods",
             f"{ripple['psr_tran_10ua_db']:.1f} dB"],
            ["Ripple", "same, 5 mA", "Rejection, last two periods", f"{ripple['psr_tran_5ma_db']:.1f} dB"]]
    return ([f"Extracted regulator, tt, ``{command_of(folder)}``.", ""]
            + list_table("Transients at tt", ["Run", "Step and edge", "Figure", "Value"], rows))


def forward_bias(folder):
    runs = find_runs(folder, "fbb")
    rows = []
    for run in sorted(runs, key=lambda run: corner_names().index(run["corner"])):
        figures = measure.fbb_figures(run["path"])
        rows.append([run["corner"], volts(run["vdd"]), f"{run['temp']:g}", f"{figures['vsb_5ma_mv']:.0f}",
                     f"{figures['vsb_mv']:.0f}", f"{figures['diode_na']:.3g}"])
    header = ["Corner", "Input (V)", "Temperature (C)", "V_SB at 5 mA (mV)", "Largest V_SB (mV)",
              "Diode current (nA)"]
    return ([f"Extracted regulator, ``{command_of(folder)}``.", ""]
            + list_table("n-well forward bias of the pass device", header, rows))


def current_limit(folder):
    limit_runs, onset_runs = find_runs(folder, "limit"), find_runs(folder, "onset")
    rows = []
    for corner in corner_names():
        own = pick(limit_runs, corner=corner, vdd=pick(onset_runs, corner=corner)["vdd"])
        low = pick(limit_runs, corner=corner, vdd=1.0)
        short, short_low = measure.limit_figures(own["path"]), measure.limit_figures(low["path"])
        onset = measure.onset_figures(pick(onset_runs, corner=corner)["path"])
        rows.append([corner, volts(own["vdd"]), f"{short['ilim_ma']:.1f}", f"{short_low['ilim_ma']:.1f}",
                     f"{short['limit_settle_us']:.2f}", f"{onset['onset_ma']:.1f}"])
    header = ["Corner", "Input (V)", "Short (mA)", "Short at 1.0 V (mA)", "Settling (us)", "Onset (mA)"]
    return ([f"Extracted regulator, nominal devices, ``{command_of(folder)}``.", ""]
            + list_table("Current limit", header, rows))


def noise(folder):
    runs = find_runs(folder, "noise")
    rows = []
    groups = [("reference", "100 kOhm source"), ("mos", "transistors"), ("rhigh", "rhigh resistors"),
              ("resistor", "other resistors")]
    for corner in corner_names():
        figures = measure.noise_figures(pick(runs, corner=corner)["path"])
        rows.append([corner, f"{figures['noise_10k_nv']:.1f}", f"{figures['noise_int_uv']:.1f}"]
                    + [f"{figures[f'noise_{group}_10k_nv']:.3g} / {figures[f'noise_{group}_int_uv']:.3g}"
                       for group, _ in groups])
    header = ["Corner", "At 10 kHz (nV/rtHz)", "10 Hz to 100 kHz (uVrms)"] + [f"{text}" for _, text in groups]

    # by block, typical corner
    run = pick(runs, corner="tt")
    freq, blocks = measure.noise_contributions(*measure.read_raw(Path(run["path"]) / "contributions.raw"),
                                               measure.noise_block)
    block_rows = []
    for block, text in (("core", "ldo_core (extracted)"), ("bias", "ldo_bias"), ("pass", "ldo_pass"),
                        ("mlg", "ldo_mlg"), ("bench", "100 kOhm source, sense line and load")):
        density = blocks[block]
        block_rows.append([text, number(measure.density_at(freq, density, 10.0) * 1e9),
                           number(measure.density_at(freq, density, 10e3) * 1e9),
                           number(measure.integrated_noise(freq, density, measure.NOISE_BAND_HZ) * 1e6)])
    return ([f"Extracted regulator, 1 mA load, ``{command_of(folder)}``. The last four columns split the output "
             "noise by source, as density at 10 kHz (nV/rtHz) / integrated (uVrms), from ngspice's "
             "contribution of each device.", ""]
            + list_table("Output noise", header, rows) + [""]
            + list_table("Output noise by block, tt", ["Block", "At 10 Hz (nV/rtHz)", "At 10 kHz (nV/rtHz)",
                                                        "10 Hz to 100 kHz (uVrms)"], block_rows))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of the datasheet's runs (build/datasheet)")
    parser.add_argument("values", nargs="+", help="signoff's values.csv of a whole sign-off run")
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args(argv)
    runs = Path(args.runs)
    try:
        parts = [("electrical", electrical(args.values)),
                 ("unmet", unmet(args.values)),
                 ("psr_input", psr_input(runs / "psr")),
                 ("quiescent", quiescent(runs / "quiescent")),
                 ("accuracy", accuracy(runs / "regulation")),
                 ("loop", loop_margins([runs / name for name in ("loop_tt", "loop_tt_esr", "loop_slow_cold",
                                                                 "loop_slow_cold_esr")])),
                 ("transients", transients(runs / "transients")),
                 ("fbb", forward_bias(runs / "fbb")),
                 ("limit", current_limit(runs / "limit")),
                 ("noise", noise(runs / "noise"))]
    except MeasureError as error:
        sys.exit(f"datasheet_figures: {error}")
    lines = [".. Generated by doc/datasheet_figures.py (make datasheet); edit the script, not this file.", ""]
    for name, body in parts:
        lines += section(name, body)
    Path(args.output).write_text("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
