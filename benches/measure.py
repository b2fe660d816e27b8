"""Figures of the regulator's benches, from the tables that the decks write."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# regulation guard
VOUT_WINDOW = 0.020
VEA_MARGIN = 0.020
BIAS_RESISTOR = 1.55e6
BIAS_DESIGN = 50e-9

# current limit onset
ONSET_DROP = 0.020

# forward bias: the short's settled window and how still V_SB must be in it
SHORT_SETTLED = 20e-6
SETTLED_VSB = 1e-3

# zero-load hold
HOLD_CASES = ["ramp", "release"]

# kicked steady load: the gate's first answer, and the window long after it
KICK_LOADS = ["1m", "2.5m", "5m"]
KICK_ANSWER = 2e-6
KICK_WINDOW = (15e-6, 20e-6)

# ripple and start-up
RIPPLE_HZ = 50e3
SETTLE_BAND = 0.01

# output noise
NOISE_SPOT_HZ = 10e3
NOISE_BAND_HZ = (10.0, 100e3)


class MeasureError(Exception):
    """Raised when a table is missing, garbled or cannot give the figure."""


def read_table(path, columns):
    """Read a table written by ngspice's wrdata with wr_vecnames set."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    rows = lines[1:]
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: a row does not match the header")
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: data[:, header.index(name)] for name in columns}


def scalar(table, name):
    """The single value of a column of a one-row table."""
    values = table[name]
    if len(values) != 1:
        raise MeasureError(f"{name}: expected one value, found {len(values)}")
    return float(values[0])


# regulation guard

def guard(point):
    """Reasons why an operating point does not regulate (empty when it does)."""
    reasons = []
    error = point["vout"] - point["vref"]
    if abs(error) > VOUT_WINDOW:
        reasons.append(f"VOUT {error * 1e3:.1f} mV from VREF")
    if point["vea"] < VEA_MARGIN or point["vea"] > point["vin"] - VEA_MARGIN:
        reasons.append(f"vea {point['vea']:.3f} V on a rail")
    if bias_current(point) < 0.5 * BIAS_DESIGN:
        reasons.append(f"bias {bias_current(point) * 1e9:.1f} nA")
    return reasons


def bias_current(point):
    """Bias current from the drop across the reference resistor, typical sheet."""
    return point["vbias"] / BIAS_RESISTOR


def read_point(folder, label):
    table = read_table(os.path.join(folder, f"op_{label}"),
                       ["vout", "vref", "vea", "vin", "vbias"])
    return {name: scalar(table, name) for name in table}


def checked_points(folder, labels):
    """Operating points that all regulate, or an error naming those that don't."""
    points = {label: read_point(folder, label) for label in labels}
    failures = [f"{label}: {'; '.join(guard(point))}"
                for label, point in points.items() if guard(point)]
    if failures:
        raise MeasureError("no regulation at " + ", ".join(failures))
    return points


def least_bias_na(points):
    return worst([bias_current(point) for point in points.values()], "min") * 1e9


# command benches

REGULATOR = ".include cells/ldo.spice"
CELLS = Path(__file__).resolve().parent.parent / "cells" / "ldo.spice"
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)|aborted|no convergence|iteration limit|timestep too small|"
                           r"could not find|cannot open|unknown (subckt|model|parameter)", re.I | re.M)


# When source stepping fails, ngspice runs a transient in place of the operating
# point and says only this. Such a point can be far from any DC solution (VOUT at
# 41 mV at slow_cold), so no figure may rest on it.
FALLBACK = "Transient op finished"


class RunError(MeasureError):
    """Raised when a simulator or compiler run fails, as against a figure that cannot be had."""


def check_log(path):
    """An ngspice log that exists and has no operating point from the transient fallback."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path, errors="replace") as handle:
        if any(FALLBACK in line for line in handle):
            raise MeasureError(f"{os.path.basename(path)}: an operating point came from ngspice's transient fallback")


def run_logged(command, folder, log):
    """A tool run in folder with its output in log; an exit status, an error line or the op fallback fails it."""
    log = Path(folder, log)
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0 or NGSPICE_ERROR.search(log.read_text(errors="replace")):
        raise RunError(f"{' '.join(command)} failed, see {log.name}")
    try:
        check_log(log)
    except MeasureError as error:
        raise RunError(str(error)) from None


def run_deck(deck_text, folder, name, header, netlist):
    """One of the project's decks on the sign-off header and netlist, run in folder."""
    if REGULATOR not in deck_text:
        raise MeasureError(f"{name}: the deck does not include cells/ldo.spice")
    title, body = deck_text.split("\n", 1)
    body = body.replace(REGULATOR, f".include {header}\n.include {netlist}\n.include {CELLS}")
    Path(folder).mkdir(parents=True, exist_ok=True)
    Path(folder, f"{name}.sp").write_text(title + "\n" + body)
    run_logged(["ngspice", "-b", f"{name}.sp"], folder, f"{name}.log")


def run_decks(runs, header, netlist):
    """Decks given as (text, folder, name) at once, each in its own folder and ngspice process.

    Every run finishes; returns each run's error, or None, in the order given.
    """
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = [pool.submit(run_deck, text, folder, name, header, netlist) for text, folder, name in runs]
    return [future.exception() for future in futures]


# figures

def worst(values, sense):
    """The worst of several values: the smallest for 'min', the largest for 'max'."""
    values = list(values)
    if not values:
        raise MeasureError("no value to pick from")
    if sense == "min":
        return min(values)
    if sense == "max":
        return max(values)
    raise ValueError(sense)


def phase_margin(freq, real, imag, below_unity=None):
    """Smallest phase margin over every downward unity crossing of a loop gain.

    A loop whose gain stays under 0 dB has no crossing; it gives below_unity
    where that is a legal state, and an error otherwise.
    """
    order = np.argsort(freq)
    freq, real, imag = freq[order], real[order], imag[order]
    gain = real + 1j * imag
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    margins = []
    for index in range(1, len(freq)):
        if magnitude[index - 1] >= 0 > magnitude[index]:
            share = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
            crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
            margins.append(180 + crossing)
    if not margins:
        if below_unity is not None and np.all(magnitude < 0):
            return below_unity
        raise MeasureError("the loop gain never crosses 0 dB")
    return min(margins)


def dc_sign(freq, real):
    """1 for a negative-feedback loop (positive broken-loop gain at DC), else 0."""
    return 1 if real[np.argmin(freq)] > 0 else 0


def peaking_db(freq, magnitude, open_below=0.1):
    """Peak over the DC value; against 1 where the DC gain shows an open loop."""
    low = magnitude[np.argmin(freq)]
    reference = low if low >= open_below else 1.0
    return 20 * math.log10(float(np.max(magnitude)) / reference)


def corner_frequency(freq, magnitude):
    """First frequency where the magnitude falls 3 dB below its lowest-frequency value."""
    order = np.argsort(freq)
    freq, magnitude = freq[order], magnitude[order]
    below = np.nonzero(magnitude < magnitude[0] / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("no -3 dB point in the sweep")
    index = below[0]
    level = 20 * np.log10(magnitude[index - 1:index + 1] / magnitude[0])
    share = (-10 * math.log10(2) - level[0]) / (level[1] - level[0])
    return float(10 ** (math.log10(freq[index - 1]) + share * math.log10(freq[index] / freq[index - 1])))


def unity_frequency(freq, real, imag):
    """Highest frequency where a loop gain falls through 0 dB."""
    order = np.argsort(freq)
    freq, magnitude = freq[order], 20 * np.log10(np.abs(real[order] + 1j * imag[order]))
    crossings = [index for index in range(1, len(freq)) if magnitude[index - 1] >= 0 > magnitude[index]]
    if not crossings:
        raise MeasureError("the loop gain never crosses 0 dB")
    index = crossings[-1]
    share = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
    return float(10 ** (math.log10(freq[index - 1]) + share * math.log10(freq[index] / freq[index - 1])))


def settle_time(time, value, target, band=SETTLE_BAND):
    """Last time that value lies outside target +/- band * |target|."""
    outside = np.abs(value - target) > band * abs(target)
    if outside[-1]:
        raise MeasureError("still outside the settling band at the end")
    if not np.any(outside):
        return float(time[0])
    return float(time[np.nonzero(outside)[0][-1]])


def rejection_db(freq, magnitude, up_to):
    """Least rejection, -20 log |vout/vin|, from the first point up to a frequency."""
    order = np.argsort(freq)
    freq, magnitude = freq[order], magnitude[order]
    keep = freq <= up_to * (1 + 1e-9)
    if not np.any(keep) or freq[-1] < up_to * (1 - 1e-9):
        raise MeasureError(f"the sweep does not reach {up_to:g} Hz")
    rejection = -20 * np.log10(magnitude)
    edge = np.interp(math.log10(up_to), np.log10(freq), rejection)
    return float(min(np.min(rejection[keep]), edge))


def rejection_at(freq, magnitude, at):
    """Rejection at one frequency of the sweep."""
    match = np.nonzero(np.isclose(freq, at, rtol=1e-6))[0]
    if len(match) == 0:
        raise MeasureError(f"no point at {at:g} Hz")
    return float(-20 * math.log10(magnitude[match[0]]))


def overshoot_pct(time, value, step_at, least=1e-3):
    """Overshoot past the final value, in percent of the change after a step.

    A change under least (volts) leaves nothing to ring, and gives 0.
    """
    before = time < step_at
    if not np.any(before) or np.all(before):
        raise MeasureError("the step time is outside the record")
    start, final = value[before][-1], value[-1]
    change = final - start
    if abs(change) < least:
        return 0.0
    beyond = np.sign(change) * (value[~before] - final)
    return float(max(0.0, np.max(beyond)) / abs(change) * 100)


def peak_to_peak(time, value, start):
    keep = time >= start
    if np.count_nonzero(keep) < 10:
        raise MeasureError(f"fewer than 10 points after {start:g} s")
    return float(np.ptp(value[keep]))


def undershoot(time, value, step_at):
    """Drop below the level just before a load step, in the same unit as value."""
    before = time < step_at
    after = time >= step_at
    if not np.any(before) or not np.any(after):
        raise MeasureError("the step time is outside the record")
    return float(value[before][-1] - np.min(value[after]))


def window_average(time, value, start, stop):
    """Time average over a window, by the trapezoid rule."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError("fewer than 2 points in the window")
    span = time[keep][-1] - time[keep][0]
    return float(np.trapezoid(value[keep], time[keep]) / span)


# noise

def read_raw(path):
    """Vectors of a real binary rawfile written by ngspice's write, by name in file order."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path, "rb") as handle:
        content = handle.read()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary rawfile")
    header = content[:marker].decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no vector or point count") from None
    if fields.get("Flags", "").strip() != "real":
        raise MeasureError(f"{path}: not real data")
    start = header.index("Variables:") + 1 if "Variables:" in header else None
    if start is None or len(header) < start + count:
        raise MeasureError(f"{path}: vector list is short")
    names = [line.split("\t")[2] for line in header[start:start + count]]
    body = content[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of data for {count} vectors of {points} points")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return names, data


def noise_group(device):
    """Which part of the circuit a noise generator belongs to, from its ngspice name."""
    if device == "rref":
        return "reference"
    if device.endswith(".nr1"):
        return "rhigh"
    if ".nsg13_lv_" in device:
        return "mos"
    if device.startswith("r"):
        return "resistor"
    raise MeasureError(f"noise from an unknown device {device}")


def noise_block(device):
    """Which block of the regulator a noise generator sits in; the bench's own parts are 'bench'."""
    for block in ("core", "bias", "pass", "mlg"):
        if f".x{block}." in device:
            return block
    noise_group(device)
    return "bench"


def noise_contributions(names, data, group_of=noise_group):
    """Output noise density of each device, summed in power over its sources, by group.

    ngspice lists a device's total as onoise_DEVICE and its sources as
    onoise_DEVICE_SOURCE, so a name that extends another by an underscore is a
    source and is skipped.
    """
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise MeasureError("no frequency or onoise_spectrum vector")
    known = set(names)
    groups = {}
    for index, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        parts = name.split("_")
        if any("_".join(parts[:cut]) in known for cut in range(2, len(parts))):
            continue
        group = group_of(name[len("onoise_"):])
        groups[group] = groups.get(group, 0.0) + data[:, index] ** 2
    total = data[:, names.index("onoise_spectrum")]
    summed = sum(groups.values())
    if not groups or not np.allclose(summed, total ** 2, rtol=0.01, atol=0):
        raise MeasureError("the devices' contributions do not add up to the output noise")
    return data[:, names.index("frequency")], {group: np.sqrt(power) for group, power in groups.items()}


def density_at(freq, density, at):
    """Noise density at a frequency inside the sweep, interpolated on log scales."""
    order = np.argsort(freq)
    freq, density = freq[order], density[order]
    if at < freq[0] * (1 - 1e-9) or at > freq[-1] * (1 + 1e-9):
        raise MeasureError(f"{at:g} Hz is outside the sweep")
    return float(np.exp(np.interp(math.log(at), np.log(freq), np.log(density))))


def integrated_noise(freq, density, band):
    """RMS noise over a band, taking the density as a power law between points."""
    order = np.argsort(freq)
    freq, power = freq[order], density[order] ** 2
    low, high = band
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the sweep does not cover {low:g} to {high:g} Hz")
    if np.any(power <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("noise density is not positive on a rising sweep")
    keep = (freq > low) & (freq < high)
    grid = np.concatenate([[low], freq[keep], [high]])
    level = np.exp(np.interp(np.log(grid), np.log(freq), np.log(power)))
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], level[:-1], level[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total)


# benches

LOADS = ["0", "1u", "10u", "100u", "1m", "5m"]
PSR_LOADS = ["10u", "100u", "1m", "5m"]


def loop_figures(folder):
    points = checked_points(folder, LOADS)
    margins, peaks, signs, ratios = [], [], [], []
    for load in LOADS:
        table = read_table(os.path.join(folder, f"loop_{load}"),
                           ["frequency", "t_re", "t_im", "h_buf", "h_ea"])
        freq = table["frequency"]
        margins.append(phase_margin(freq, table["t_re"], table["t_im"]))
        peaks.append(peaking_db(freq, table["h_buf"]))
        signs.append(dc_sign(freq, table["t_re"]))
        ratios.append(corner_frequency(freq, table["h_ea"]) / unity_frequency(freq, table["t_re"], table["t_im"]))
    heavy = read_table(os.path.join(folder, "loop_5m"), ["frequency", "h_ea"])
    alpha = read_table(os.path.join(folder, "alpha_5m"), ["frequency", "alpha"])
    return {"ibias_na": least_bias_na(points),
            "loop_dc_sign": worst(signs, "min"),
            "pm_min_deg": worst(margins, "min"),
            "buf_peak_db": worst(peaks, "max"),
            "a_ea_5ma_db": 20 * math.log10(heavy["h_ea"][np.argmin(heavy["frequency"])]),
            "fea_over_ugf_min": worst(ratios, "min"),
            "alpha_5ma": float(alpha["alpha"][np.argmin(alpha["frequency"])])}


def psr_figures(folder):
    points = checked_points(folder, PSR_LOADS)
    low, high = [], []
    for load in PSR_LOADS:
        table = read_table(os.path.join(folder, f"psr_{load}"), ["frequency", "h_out"])
        low.append(rejection_db(table["frequency"], table["h_out"], 50e3))
        high.append(rejection_at(table["frequency"], table["h_out"], 1e6))
    return {"ibias_na": least_bias_na(points),
            "psr_min_db": worst(low, "min"), "psr_1meg_db": worst(high, "min")}


def regulation_figures(folder):
    points = {load: read_point(folder, load) for load in LOADS}
    errors = {load: (point["vout"] - point["vref"]) * 1e3 for load, point in points.items()}
    # A point off its window fails the rows through its own error. A point in the
    # window with a dead bias or a railed amplifier must not let the rows pass, so
    # it stops the figures, unless another point already fails them.
    outside = [load for load, point in points.items() if abs(point["vout"] - point["vref"]) > VOUT_WINDOW]
    for load, point in points.items():
        if not outside and guard(point):
            raise MeasureError(f"no regulation at {load}: {'; '.join(guard(point))}")
    return {"ibias_na": least_bias_na(points), "err_1ma_mv": errors["1m"],
            "err_max_mv": worst([abs(error) for error in errors.values()], "max")}


def dropout_figures(folder):
    points = checked_points(folder, ["high", "low"])
    return {"ibias_na": least_bias_na(points),
            "dropout_mv": (points["high"]["vout"] - points["low"]["vout"]) * 1e3}


def offset_figures(folder):
    point = read_point(folder, "1m")
    reasons = [reason for reason in guard(point) if not reason.startswith("VOUT")]
    if reasons or abs(point["vout"] - point["vref"]) > 0.05:
        raise MeasureError("no regulation at 1 mA: " + "; ".join(reasons))
    return {"ibias_na": bias_current(point) * 1e9,
            "vout_err_mv": (point["vout"] - point["vref"]) * 1e3}


def quiescent_figures(folder, capacitance=1e-6):
    points = checked_points(folder, ["0"])
    table = read_table(os.path.join(folder, "quiescent"), ["time", "i_in", "vout"])
    time, stop = table["time"], table["time"][-1]
    start = stop / 2
    supply = -window_average(time, table["i_in"], start, stop)
    slope = (np.interp(stop, time, table["vout"]) - np.interp(start, time, table["vout"])) / (stop - start)
    if abs(capacitance * slope) > 0.01 * supply:
        raise MeasureError(f"VOUT still moves by {slope * 1e3:.3g} mV/s")
    return {"ibias_na": least_bias_na(points), "dvdt_mv_per_ms": slope, "iq_ua": supply * 1e6}


def loadstep_figures(folder, step_at=20e-6):
    points = checked_points(folder, ["100u"])
    table = read_table(os.path.join(folder, "loadstep"), ["time", "vout"])
    final = table["vout"][-1] - points["100u"]["vref"]
    if abs(final) > VOUT_WINDOW:
        raise MeasureError(f"VOUT ends {final * 1e3:.1f} mV from VREF after the step")
    return {"ibias_na": least_bias_na(points),
            "undershoot_mv": undershoot(table["time"], table["vout"], step_at) * 1e3}


def startup_figures(folder):
    point = checked_points(folder, ["full"])["full"]
    table = read_table(os.path.join(folder, "startup"), ["time", "vout", "vbias"])
    if table["vbias"][-1] < 0.5 * point["vbias"]:
        raise MeasureError("the bias did not start")
    return {"ibias_na": bias_current(point) * 1e9,
            "settle_us": settle_time(table["time"], table["vout"], point["vout"]) * 1e6,
            "bias_settle_us": settle_time(table["time"], table["vbias"], point["vbias"]) * 1e6}



def dying_input(folder, floor=0.1 * BIAS_DESIGN):
    """Highest input of a falling sweep at which the bias current is below its floor."""
    table = read_table(os.path.join(folder, "brownout"), ["vin", "vbias"])
    vin, current = table["vin"], table["vbias"] / BIAS_RESISTOR
    order = np.argsort(vin)
    vin, current = vin[order], current[order]
    if current[-1] < 0.5 * BIAS_DESIGN:
        raise MeasureError("the bias is not running at the top of the sweep")
    dead = np.flatnonzero(current < floor)
    if len(dead) == 0:
        raise MeasureError(f"the bias runs down to {vin[0]:.2f} V")
    return float(vin[dead[-1]])


def restart_figures(folder):
    point = checked_points(folder, ["full"])["full"]
    table = read_table(os.path.join(folder, "restart"), ["time", "vout", "vbias"])
    if table["vbias"][0] / BIAS_RESISTOR >= 0.1 * BIAS_DESIGN:
        raise MeasureError("the bias is not dead at the hold level")
    if table["vbias"][-1] < 0.5 * point["vbias"]:
        raise MeasureError("the bias did not restart")
    return {"ibias_na": bias_current(point) * 1e9,
            "restart_us": settle_time(table["time"], table["vout"], point["vout"]) * 1e6}

def ripple_figures(folder):
    points = checked_points(folder, ["10u", "5m"])
    rejections = []
    for load in ["10u", "5m"]:
        table = read_table(os.path.join(folder, f"ripple_{load}"), ["time", "vin", "vout"])
        start = table["time"][-1] - 2 / RIPPLE_HZ
        ratio = peak_to_peak(table["time"], table["vin"], start) / peak_to_peak(table["time"], table["vout"], start)
        rejections.append(20 * math.log10(ratio))
    return {"ibias_na": least_bias_na(points), "psr_tran_10ua_db": rejections[0], "psr_tran_5ma_db": rejections[1],
            "psr_tran_db": worst(rejections, "min")}


def settled_average(time, vsb, current, start, stop, drift=SETTLED_VSB):
    """Average well current over a window in which V_SB holds still.

    The well's charging current averages to C_well times the change of V_SB
    over the window, under 0.1 nA for 1 mV over 10 us, so what is left is the
    junctions' current.
    """
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than 2 points from {start:g} to {stop:g} s")
    moved = float(np.ptp(vsb[keep]))
    if moved > drift:
        raise MeasureError(f"V_SB moves {moved * 1e3:.1f} mV from {start:g} to {stop:g} s, not settled")
    return window_average(time, current, start, stop)


def fbb_figures(folder, short_at=270e-6, settled_from=SHORT_SETTLED):
    points = checked_points(folder, LOADS)
    steady = {load: read_table(os.path.join(folder, f"fbb_{load}"), ["vsb", "well"]) for load in LOADS}
    vsb_steady = [scalar(steady[load], "vsb") for load in LOADS]
    well_steady = [scalar(steady[load], "well") for load in LOADS]
    swing = read_table(os.path.join(folder, "fbb_tran"), ["time", "vsb", "well"])
    time = swing["time"]
    shorted = time >= short_at
    if not shorted.any() or shorted.all():
        raise MeasureError("the transient does not reach the short, or starts in it")
    if time[-1] < short_at + settled_from:
        raise MeasureError(f"the short lasts {(time[-1] - short_at) * 1e6:.1f} us, "
                           f"under the {settled_from * 1e6:.0f} us it takes to settle")
    # the well's line current at the short's end, once V_SB has settled
    well_short = settled_average(time, swing["vsb"], swing["well"], short_at + settled_from, time[-1])
    vsb_short = float(np.max(swing["vsb"][shorted]))
    vsb = worst(vsb_steady + [float(np.max(swing["vsb"][~shorted])), vsb_short], "max")
    return {"ibias_na": least_bias_na(points),
            "vsb_5ma_mv": vsb_steady[LOADS.index("5m")] * 1e3,
            "vsb_short_mv": vsb_short * 1e3,
            "vsb_mv": vsb * 1e3,
            "diode_5ma_na": well_steady[LOADS.index("5m")] * 1e9,
            "diode_short_na": well_short * 1e9,
            "diode_na": worst(well_steady + [well_short], "max") * 1e9}


def inner_figures(folder):
    points = checked_points(folder, LOADS)
    margins = []
    for load in LOADS:
        table = read_table(os.path.join(folder, f"inner_{load}"), ["frequency", "t_re", "t_im"])
        # at light load the feedback device is in triode and the loop gain stays
        # below 0 dB, which is stable whatever the phase
        margins.append(phase_margin(table["frequency"], table["t_re"], table["t_im"], below_unity=180.0))
    return {"ibias_na": least_bias_na(points), "inner_pm_min_deg": worst(margins, "min")}


def limit_figures(folder, short_at=20e-6):
    points = checked_points(folder, ["1m"])
    table = read_table(os.path.join(folder, "limit"), ["time", "i_short"])
    time, current = table["time"], table["i_short"]
    final = window_average(time, current, time[-1] - 20e-6, time[-1])
    after = time >= short_at
    settle = settle_time(time[after], current[after], final, band=0.05) - short_at
    return {"ibias_na": least_bias_na(points), "ilim_ma": final * 1e3, "limit_settle_us": settle * 1e6}


def onset_load(load, vout, reference, drop=ONSET_DROP):
    """First load at which VOUT lies a drop below its reference, interpolated."""
    load, vout = np.asarray(load, float), np.asarray(vout, float)
    if len(load) < 2:
        raise MeasureError("load sweep is too short")
    below = np.flatnonzero(vout < reference - drop)
    if len(below) == 0:
        raise MeasureError(f"VOUT stays within {drop * 1e3:.0f} mV up to {load[-1] * 1e3:.2f} mA")
    index = below[0]
    # past the onset a resistive share of the load falls with VOUT, so only the
    # sweep up to the crossing has to rise
    if np.any(np.diff(load[:max(index, 1) + 1]) <= 0):
        raise MeasureError("load sweep is not rising")
    if index == 0:
        raise MeasureError("VOUT is already low at the first load")
    level = reference - drop
    fraction = (vout[index - 1] - level) / (vout[index - 1] - vout[index])
    return load[index - 1] + fraction * (load[index] - load[index - 1])


def onset_figures(folder):
    points = checked_points(folder, ["1m"])
    table = read_table(os.path.join(folder, "onset"), ["iload", "vout"])
    onset = onset_load(table["iload"], table["vout"], points["1m"]["vout"])
    return {"ibias_na": least_bias_na(points), "onset_ma": onset * 1e3}


def ringdown_figures(folder, kick_at=10e-6):
    points = checked_points(folder, ["0", "5m"])
    overshoots = []
    for case in ["0", "5m"]:
        table = read_table(os.path.join(folder, f"ring_{case}"), ["time", "vgate", "vwell"])
        for node in ["vgate", "vwell"]:
            overshoots.append(overshoot_pct(table["time"], table[node], kick_at))
    return {"ibias_na": least_bias_na(points), "ring_overshoot_pct": worst(overshoots, "max")}


def remaining_swing(time, value, kick_at, answer=KICK_ANSWER, window=KICK_WINDOW):
    """Peak-to-peak of a node in its first answer to a kick, and in a window long after it."""
    first = (time >= kick_at) & (time <= kick_at + answer)
    late = (time >= kick_at + window[0]) & (time <= kick_at + window[1])
    if time[-1] < kick_at + window[1] * (1 - 1e-9):
        raise MeasureError(f"the record ends at {time[-1]:g} s, before {kick_at + window[1]:g} s")
    if np.count_nonzero(first) < 10 or np.count_nonzero(late) < 10:
        raise MeasureError("fewer than 10 points in a window after the kick")
    return float(np.ptp(value[first])), float(np.ptp(value[late]))


def kick_figures(folder, kick_at=1e-6):
    """Pass gate swing left 15 to 20 us after a short load kick, in mV and over its first answer."""
    points = checked_points(folder, KICK_LOADS)
    left, shares = [], []
    for load in KICK_LOADS:
        table = read_table(os.path.join(folder, f"kick_{load}"), ["time", "vgate"])
        first, late = remaining_swing(table["time"], table["vgate"], kick_at)
        if first <= 0:
            raise MeasureError(f"the gate does not answer the kick at {load}")
        left.append(late)
        shares.append(late / first)
    return {"ibias_na": least_bias_na(points), "kick_swing_mv": worst(left, "max") * 1e3,
            "kick_left_pct": worst(shares, "max") * 100}


def refopen_figures(folder):
    points = checked_points(folder, ["1m"])
    drop = scalar(read_table(os.path.join(folder, "pin"), ["ref_drop"]), "ref_drop")
    return {"ibias_na": least_bias_na(points), "ref_drop_uv": drop * 1e6}


def openref_figures(folder, window=0.5, settled=1e-3):
    """Output with the pin open: at 1 mA from its operating point, at zero load where a transient has settled."""
    point = read_table(os.path.join(folder, "open_1m"), ["vout_open", "vbias"])
    run = read_table(os.path.join(folder, "open_0"), ["time", "vout_open", "vbias"])
    time, vout = run["time"], run["vout_open"]
    start = time[-1] - window
    if start <= time[0]:
        raise MeasureError(f"open reference at 0: the run is shorter than {window} s")
    slope = (vout[-1] - np.interp(start, time, vout)) / window
    if abs(slope) > settled:
        raise MeasureError(f"open reference at 0: VOUT still moves by {slope * 1e3:.3g} mV/s")
    biases = [bias_current({"vbias": scalar(point, "vbias")}), bias_current({"vbias": float(run["vbias"][-1])})]
    for load, current in zip(["1m", "0"], biases):
        if current < 0.5 * BIAS_DESIGN:
            raise MeasureError(f"open reference at {load}: the bias did not start")
    return {"ibias_na": worst(biases, "min") * 1e9, "vout_open_slope_mv_s": slope * 1e3,
            "vout_open_v": worst([scalar(point, "vout_open"), float(vout[-1])], "max")}


def hold_figures(folder, window=0.5):
    """Output error and slope over the last window of each held run, current and ceiling ratio after the ramp."""
    errors, slopes = [], []
    for case in HOLD_CASES:
        table = read_table(os.path.join(folder, f"hold_{case}"),
                           ["time", "vout", "vref", "i_in", "i_held", "i_ceiling"])
        time, vout = table["time"], table["vout"]
        stop = time[-1]
        start = stop - window
        if start <= time[0]:
            raise MeasureError(f"{case}: the run is shorter than {window} s")
        last = time >= start
        errors.append(max(vout[last] - table["vref"][last], key=abs))
        slopes.append((np.interp(stop, time, vout) - np.interp(start, time, vout)) / window)
        if case == "ramp":
            supply, held, ceiling = (window_average(time, table[name], start, stop)
                                     for name in ("i_in", "i_held", "i_ceiling"))
    if held <= 0 or ceiling <= 0:
        raise MeasureError(f"MP carries {held * 1e9:.3g} nA held and {ceiling * 1e9:.3g} nA at the ceiling")
    return {"hold_err_mv": max(errors, key=abs) * 1e3, "hold_slope_mv_s": max(slopes, key=abs) * 1e3,
            "iq_ua": supply * 1e6, "low_over_ceiling": held / ceiling}


def noise_figures(folder):
    points = checked_points(folder, ["1m"])
    spectrum = read_table(os.path.join(folder, "noise"), ["frequency", "onoise_spectrum"])
    freq, density = spectrum["frequency"], spectrum["onoise_spectrum"]
    figures = {"ibias_na": least_bias_na(points),
               "noise_10k_nv": density_at(freq, density, NOISE_SPOT_HZ) * 1e9,
               "noise_int_uv": integrated_noise(freq, density, NOISE_BAND_HZ) * 1e6}

    # ngspice's own integral over the same sweep
    total = scalar(read_table(os.path.join(folder, "noise_total"), ["onoise_total"]), "onoise_total")
    if abs(total * 1e6 / figures["noise_int_uv"] - 1) > 0.02:
        raise MeasureError(f"integrated noise {figures['noise_int_uv']:.4g} uV against ngspice's {total * 1e6:.4g} uV")

    raw_freq, groups = noise_contributions(*read_raw(os.path.join(folder, "contributions.raw")))
    if len(raw_freq) != len(freq) or not np.allclose(raw_freq, freq, rtol=1e-6):
        raise MeasureError("the contributions and the spectrum have different sweeps")
    for group in ("reference", "rhigh", "mos", "resistor"):
        part = groups.get(group)
        if part is None:
            raise MeasureError(f"no noise from any {group} device")
        figures[f"noise_{group}_10k_nv"] = density_at(freq, part, NOISE_SPOT_HZ) * 1e9
        figures[f"noise_{group}_int_uv"] = integrated_noise(freq, part, NOISE_BAND_HZ) * 1e6
    return figures


def core_figures(folder, loads=("1m", "2m", "5m")):
    """Buffer follower offset, gate against amplifier output, largest in size with its sign."""
    points = checked_points(folder, list(loads))
    offsets = [scalar(read_table(os.path.join(folder, f"follower_{load}"), ["offset"]), "offset") for load in loads]
    largest = max(offsets, key=abs)
    return {"ibias_na": least_bias_na(points), "follower_offset_mv": largest * 1e3}


def bias_figures(folder, outputs=("ea", "buf", "mlg")):
    """Start-up of the bias outputs: the last of them to settle, each live and steady over the run's last fifth."""
    table = read_table(os.path.join(folder, "outputs"), ["time", *outputs])
    time = table["time"]
    steady_from = time[0] + 0.8 * (time[-1] - time[0])
    settled = []
    for name in outputs:
        current = table[name]
        if current[-1] < 0.5 * BIAS_DESIGN:
            raise MeasureError(f"ib_{name} ends at {current[-1] * 1e9:.1f} nA")
        at = settle_time(time, current, current[-1])
        if at > steady_from:
            raise MeasureError(f"ib_{name} still moves at {at * 1e6:.0f} us")
        settled.append(at)
    return {"settle_us": worst(settled, "max") * 1e6}


def mlg_figures(folder):
    """I_LOW over the current of MP at the generator's gate and well; currents in nA."""
    table = read_table(os.path.join(folder, "mlg"), ["i_low", "i_ceiling", "i_supply"])
    low, ceiling, supply = (scalar(table, name) for name in ("i_low", "i_ceiling", "i_supply"))
    if low <= 0:
        raise MeasureError(f"the generator sources {-low * 1e9:.3g} nA into vout")
    if ceiling <= 0:
        raise MeasureError(f"MP carries {-ceiling * 1e9:.3g} nA backwards at the ceiling")
    return {"low_ratio": low / ceiling, "i_low_na": low * 1e9, "ceiling_na": ceiling * 1e9,
            "supply_na": supply * 1e9}


BENCHES = {"loop": loop_figures, "inner": inner_figures, "limit": limit_figures, "onset": onset_figures,
           "ringdown": ringdown_figures, "psr": psr_figures, "regulation": regulation_figures,
           "dropout": dropout_figures, "offset": offset_figures, "quiescent": quiescent_figures,
           "loadstep": loadstep_figures, "startup": startup_figures, "ripple": ripple_figures,
           "fbb": fbb_figures, "refopen": refopen_figures, "openref": openref_figures, "core": core_figures,
           "noise": noise_figures, "bias": bias_figures, "mlg": mlg_figures, "hold": hold_figures,
           "kick": kick_figures}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        check_log(os.path.join(folder, "run.log"))
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"guard: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
