"""The behavioural model against the transistors, in the same decks at one corner."""

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import extract  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# load step and short, one transient
STEP_AT = 5e-6
RELEASE_AT = 20e-6
SHORT_AT = 30e-6
STOP = 45e-6
SHORT_WINDOW = 10e-6
SHORT_BAND = 0.05

# start-up
STARTUP_STOP = 300e-6

# ac points: loads of the loop at the bench's input, (load, input) of the rejection
LOOP_LOADS = ["0", "1u", "10u", "100u", "1m", "5m"]
PSR_POINTS = [("10u", 1.1), ("100u", 1.1), ("1m", 1.1), ("3m", 1.1), ("5m", 1.1),
              ("1m", 1.0), ("5m", 1.0), ("1m", 1.32), ("5m", 1.32)]
PSR_AT = 10e3
PSR_HIGH = 1e6
PSR_HIGH_POINT = "5m_1v1"
PSR_MAIN_POINT = "1m_1v1"

# quiescent transient
QUIESCENT_STOP = 2e-3

# bounds of agreement
UNDERSHOOT_SHARE = 0.3
UNDERSHOOT_FLOOR = 1e-3

CIRCUIT = """VREF vref_src 0 {vref}
RREF vref_src vref {rref}
RESR net cout_top {esr}
CL cout_top 0 {cout}"""


def point_label(load, vin):
    return f"{load}_{vin:g}".replace(".", "v")


# device fills

def transistors():
    """The regulator, as run_deck puts the sign-off header and netlist in place of its include."""
    return {"netlist": [measure.REGULATOR, "XLDO vin 0 vout vref ldo"], "control": [],
            "probe": ["let vea = v(xldo.xbody.xcore.vea)", "let vbias = v(vin) - v(xldo.xbody.xbias.rs)"],
            "columns": ["vea", "vbias"]}


def read_header(header):
    """Parameters, temperature and options of a sign-off header."""
    params = extract.header_params(header)
    temperature, options = None, []
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".temp":
            try:
                temperature = float(words[1])
            except (IndexError, ValueError):
                raise MeasureError(f"{header}: garbled .temp line") from None
        elif words[0].lower() in (".option", ".options"):
            options.append(line)
    if temperature is None:
        raise MeasureError(f"{header}: no .temp")
    return params, temperature, options


def behavioural(header, card, osdi, name):
    """The model with its card, at the header's temperature and parameters."""
    params, temperature, options = read_header(header)
    for path in (card, osdi):
        if not Path(path).is_file():
            raise MeasureError(f"{path}: missing")
    netlist = [f".include {Path(card).resolve()}", *options, f".temp {temperature:g}"]
    netlist += [f".param {key}={value:.9g}" for key, value in params.items()]
    netlist.append(f"NLDO vin 0 vout vref {name}")
    return {"netlist": netlist, "control": [f"pre_osdi {Path(osdi).resolve()}"], "probe": [], "columns": []}


# decks

def deck(title, device, circuit, control):
    lines = [f"* nostrum-rail model comparison: {title}", *device["netlist"], "", *circuit, "",
             ".control", *device["control"], "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def probes(device):
    return ["let vref = v(vref_src)", *device["probe"]]


def point_columns(device):
    return " ".join(["vout", "vref", "vin", *device["columns"]])


def transient_deck(device, params):
    """Load step from 100 uA to 5 mA, back to 1 mA, then a 10 mOhm short; the op is the first row."""
    circuit = ["VIN vin 0 {vdd}", CIRCUIT, "VBRK vout net 0",
               f"IL net 0 dc 100u pwl(0 100u {STEP_AT:g} 100u {STEP_AT + 0.1e-6:g} 5m {RELEASE_AT:g} 5m "
               f"{RELEASE_AT + 0.1e-6:g} 1m {SHORT_AT:g} 1m {SHORT_AT + 0.1e-6:g} 0)",
               f"VSHORT ctl 0 dc 0 pwl(0 0 {SHORT_AT:g} 0 {SHORT_AT + 0.1e-6:g} 1)",
               "SSHORT net short ctl 0 short_switch",
               "VISHORT short 0 0",
               ".model short_switch sw vt=0.5 vh=0.1 ron=0.01 roff=1g"]
    control = [f"tran 10n {STOP:g} 0 100n", *probes(device), "let i_short = i(VISHORT)",
               f"wrdata transient i_short {point_columns(device)}"]
    return deck("load step and short", device, circuit, control)


def startup_deck(device, params):
    """Input ramped from 0 in 10 us into an 800 Ohm load; the last row is the settled point."""
    circuit = ["VSUP vsup 0 dc {vdd} pwl(0 0 10u {vdd})", "RSUP vsup vin 0.1", CIRCUIT, "VBRK vout net 0",
               "RL net 0 800"]
    control = [f"tran 0.1u {STARTUP_STOP:g} 0 1u", *probes(device), f"wrdata startup {point_columns(device)}"]
    return deck("start-up", device, circuit, control)


def ac_points(vdd):
    """Every (load, input) of the ac runs, each with its loop and rejection flags."""
    points = {}
    for load in LOOP_LOADS:
        points[(load, vdd)] = {"loop": True, "psr": False}
    for load, vin in PSR_POINTS:
        points.setdefault((load, vin), {"loop": False, "psr": False})["psr"] = True
    return points


def quiescent_control(device):
    """A zero-load transient from the operating point, which is its first row."""
    return [f"tran 10u {QUIESCENT_STOP:g} 0 10u", *probes(device),
            "let i_in = i(VIN)", f"wrdata quiescent i_in {point_columns(device)}"]


def quiescent_deck(device, params):
    """The zero-load transient alone."""
    circuit = ["VIN vin 0 dc {vdd}", CIRCUIT, "VBRK vout net 0", "IL net 0 dc 0"]
    return deck("quiescent", device, circuit, quiescent_control(device))


def ac_deck(device, params):
    """Loop gain at the pin and rejection at 10 kHz.

    The loop is opened by a voltage source between the pin and the output
    network. Middlebrook's current injection adds nothing here: the pin is both
    output and sense, so both injections see one impedance ratio and give
    T_v T_i = 1.
    """
    circuit = ["VIN vin 0 dc {vdd} ac 0", CIRCUIT, "VBRK vout net dc 0 ac 0", "IL net 0 dc 0"]
    # each ac run keeps its operating point as the plot before its own
    control = ["set keepopinfo"]
    for (load, vin), runs in ac_points(params["vdd"]).items():
        label = point_label(load, vin)
        control += ["", f"* {label}", f"alter VIN dc = {vin:.9g}", f"alter IL dc = {load}"]
        if runs["loop"]:
            control += ["alter VBRK ac = 1", "ac dec 20 0.1 100meg", "let t = -v(net) / v(vout)",
                        "let t_re = real(t)", "let t_im = imag(t)", f"wrdata loop_{label} t_re t_im",
                        "alter VBRK ac = 0"]
        if runs["psr"]:
            control += ["alter VIN ac = 1", f"ac dec 1 {PSR_AT:g} {PSR_HIGH:g}", "let h_out = mag(v(vout))",
                        f"wrdata psr_{label} h_out", "alter VIN ac = 0"]
        control += ["setplot previous", *probes(device), f"wrdata op_{label} {point_columns(device)}"]
    return deck("loop and rejection", device, circuit, control)


DECKS = {"transient": transient_deck, "startup": startup_deck, "quiescent": quiescent_deck, "ac": ac_deck}


# figures of one run

def check_point(point, label, transistor):
    """An operating point that regulates; the transistors' also need a live bias and amplifier."""
    if transistor:
        reasons = measure.guard(point)
    else:
        error = point["vout"] - point["vref"]
        reasons = [f"VOUT {error * 1e3:.1f} mV from VREF"] if abs(error) > measure.VOUT_WINDOW else []
    if reasons:
        raise MeasureError(f"no regulation at {label}: {'; '.join(reasons)}")
    return point


def table_point(table, row, label, transistor):
    return check_point({name: float(values[row]) for name, values in table.items()}, label, transistor)


def point_names(transistor):
    return ["vout", "vref", "vin"] + (["vea", "vbias"] if transistor else [])


def step_undershoot(time, vout, step_at=STEP_AT, release_at=RELEASE_AT):
    """Undershoot of the load step, from the record up to the release."""
    keep = time < release_at
    if time[-1] < release_at:
        raise MeasureError(f"the record ends before the release at {release_at:g} s")
    return measure.undershoot(time[keep], vout[keep], step_at)


def short_current(time, current, short_at=SHORT_AT, window=SHORT_WINDOW, band=SHORT_BAND):
    """Settled current into the short, averaged over the record's last window."""
    stop = time[-1]
    if stop - window <= short_at:
        raise MeasureError(f"the short lasts {(stop - short_at) * 1e6:.1f} us, under the {window * 1e6:.0f} us window")
    final = measure.window_average(time, current, stop - window, stop)
    if final <= 0:
        raise MeasureError(f"{final * 1e3:.3g} mA into the short")
    after = time >= short_at
    settled = measure.settle_time(time[after], current[after], final, band=band)
    if settled > stop - window:
        raise MeasureError(f"the short's current still moves at {settled * 1e6:.1f} us")
    return final


def quiescent_current(time, current_in, vout, capacitance):
    """Supply current over the second half of a zero-load transient that holds still."""
    stop = time[-1]
    start = stop / 2
    supply = -measure.window_average(time, current_in, start, stop)
    if supply <= 0:
        raise MeasureError(f"{supply * 1e9:.3g} nA from VIN")
    slope = (np.interp(stop, time, vout) - np.interp(start, time, vout)) / (stop - start)
    if abs(capacitance * slope) > 0.01 * supply:
        raise MeasureError(f"VOUT still moves by {slope * 1e3:.3g} mV/s")
    return supply


def side_figures(folder, params, transistor):
    """Every figure of one side, from its runs, each in its folder under folder."""
    names = point_names(transistor)
    values = {}

    table = measure.read_table(os.path.join(folder, "transient", "transient"), ["time", "i_short", *names])
    table_point(table, 0, "100u", transistor)
    values["undershoot"] = step_undershoot(table["time"], table["vout"])
    values["short"] = short_current(table["time"], table["i_short"])

    table = measure.read_table(os.path.join(folder, "startup", "startup"), ["time", *names])
    table_point(table, -1, "the end of the start-up", transistor)
    values["settle"] = measure.settle_time(table["time"], table["vout"], params["vref"])

    table = measure.read_table(os.path.join(folder, "quiescent", "quiescent"), ["time", "i_in", *names])
    table_point(table, 0, "0", transistor)
    values["iq"] = quiescent_current(table["time"], table["i_in"], table["vout"], params["cout"])

    folder = os.path.join(folder, "ac")
    values["pm"], values["psr"] = {}, {}
    for (load, vin), runs in ac_points(params["vdd"]).items():
        label = point_label(load, vin)
        table = measure.read_table(os.path.join(folder, f"op_{label}"), names)
        table_point(table, 0, label, transistor)
        if runs["loop"]:
            table = measure.read_table(os.path.join(folder, f"loop_{label}"), ["frequency", "t_re", "t_im"])
            values["pm"][load] = measure.phase_margin(table["frequency"], table["t_re"], table["t_im"])
        if runs["psr"]:
            table = measure.read_table(os.path.join(folder, f"psr_{label}"), ["frequency", "h_out"])
            values["psr"][label] = measure.rejection_at(table["frequency"], table["h_out"], PSR_AT)
            if label == PSR_HIGH_POINT:
                values["psr_1meg"] = measure.rejection_at(table["frequency"], table["h_out"], PSR_HIGH)
    return values


# agreement

def positive(value, what):
    if not value > 0:
        raise MeasureError(f"the transistors' {what} is {value:.4g}")
    return value


def undershoot_error(model, transistor, share=UNDERSHOOT_SHARE, floor=UNDERSHOOT_FLOOR):
    """Difference of the undershoots over the larger of a share of the transistors' and a floor (volts)."""
    positive(transistor, "undershoot")
    return abs(model - transistor) / max(share * transistor, floor)


def relative_error_pct(model, transistor, what):
    return abs(model - transistor) / positive(transistor, what) * 100


def worst_difference(model, transistor):
    """Largest absolute difference over the points of two dicts with the same keys."""
    if set(model) != set(transistor):
        raise MeasureError(f"points differ: {sorted(set(model) ^ set(transistor))}")
    return measure.worst([abs(model[key] - transistor[key]) for key in transistor], "max")


def agreement(model, transistor):
    """The rows' figures, with both sides' values beside them."""
    values = {"undershoot_norm": undershoot_error(model["undershoot"], transistor["undershoot"]),
              "undershoot_tr_mv": transistor["undershoot"] * 1e3,
              "undershoot_model_mv": model["undershoot"] * 1e3,
              "settle_err_pct": relative_error_pct(model["settle"], transistor["settle"], "settling time"),
              "settle_tr_us": transistor["settle"] * 1e6,
              "settle_model_us": model["settle"] * 1e6,
              "short_err_pct": relative_error_pct(model["short"], transistor["short"], "short current"),
              "short_tr_ma": transistor["short"] * 1e3,
              "short_model_ma": model["short"] * 1e3,
              "psr_err_db": abs(model["psr"][PSR_MAIN_POINT] - transistor["psr"][PSR_MAIN_POINT]),
              "psr_points_err_db": worst_difference(model["psr"], transistor["psr"]),
              "psr_1meg_err_db": abs(model["psr_1meg"] - transistor["psr_1meg"]),
              "pm_err_deg": worst_difference(model["pm"], transistor["pm"]),
              "iq_err_pct": relative_error_pct(model["iq"], transistor["iq"], "quiescent current"),
              "iq_tr_ua": transistor["iq"] * 1e6,
              "iq_model_ua": model["iq"] * 1e6}
    for label in transistor["psr"]:
        values[f"psr_{label}_tr_db"] = transistor["psr"][label]
        values[f"psr_{label}_model_db"] = model["psr"][label]
    for load in transistor["pm"]:
        values[f"pm_{load}_tr_deg"] = transistor["pm"][load]
        values[f"pm_{load}_model_deg"] = model["pm"][load]
    return values


# runs

def run_transistors(folder, header, netlist, decks=DECKS):
    """The decks on the transistors at once, each in folder/DECK."""
    start = time.monotonic()
    runs = [(make(transistors(), extract.header_params(header)), Path(folder, name), name)
            for name, make in decks.items()]
    for error in measure.run_decks(runs, header, netlist):
        if error:
            raise error
    return {"all decks at once": time.monotonic() - start}


def run_model(folder, header, card, osdi, name, decks=DECKS):
    """The decks on the model one after another, each in folder/DECK."""
    device = behavioural(header, card, osdi, name)
    times = {}
    for deck_name, make in decks.items():
        run = Path(folder, deck_name)
        run.mkdir(parents=True, exist_ok=True)
        Path(run, f"{deck_name}.sp").write_text(make(device, extract.header_params(header)))
        start = time.monotonic()
        measure.run_logged(["ngspice", "-b", f"{deck_name}.sp"], run, f"{deck_name}.log")
        times[deck_name] = time.monotonic() - start
    return times


def comparisons(folder, header, netlist, card, osdi, name):
    """Run every comparison deck on both sides in folder and return the figures.

    The transistors run in folder/transistors, the model in folder/model.
    Each run's time goes to stderr.
    """
    folder = Path(folder)
    params = extract.header_params(header)
    times = {"transistors": run_transistors(folder / "transistors", header, netlist),
             "model": run_model(folder / "model", header, card, osdi, name)}
    for side, runs in times.items():
        print("compare: " + side + " " + ", ".join(f"{deck} {seconds:.1f} s" for deck, seconds in runs.items()),
              file=sys.stderr)
    transistor = side_figures(folder / "transistors", params, True)
    model = side_figures(folder / "model", params, False)
    return agreement(model, transistor)


def main(argv):
    if len(argv) != 4:
        print("usage: compare.py CARD OSDI NAME (in a sign-off run folder)", file=sys.stderr)
        return 2
    card, osdi, name = argv[1:]
    try:
        values = comparisons(Path(os.environ["SIGNOFF_DIR"]) / "compare", os.environ["SIGNOFF_HEADER"],
                             os.environ["SIGNOFF_NETLIST"], card, osdi, name)
    except MeasureError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
