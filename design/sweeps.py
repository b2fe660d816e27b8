"""Runs the behavioural model over load, temperature and corner, and writes doc/sweeps.rst."""

import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

WORK = ROOT / "build" / "sweeps"
REPORT = ROOT / "doc" / "sweeps.rst"
RUN_NOTE = ROOT / "build" / "sweeps_run.txt"
PSR_PLOT = ROOT / "doc" / "img" / "sweeps_psr.png"
ZOUT_PLOT = ROOT / "doc" / "img" / "sweeps_zout.png"
CORNERS = {"tt": 25, "slow_cold": -20, "slow_hot": 85, "fast_hot": 85}
TEMPS = list(range(-20, 86, 5))
LOADS = ["10u", "100u", "1m", "5m"]
INPUT = 1.1


def deck(corner, temp):
    """The model with its corner's card at one temperature: rejection and output impedance at each load."""
    name = f"ldo_{corner}"
    lines = [f"* nostrum-rail model sweep: {corner} at {temp} C", f".include {ROOT / 'model' / (name + '.mod')}",
             f".temp {temp}",
             f"VIN vin 0 dc {INPUT} ac 1", "VREF vref_src 0 0.8", "RREF vref_src vref 100k",
             f"NLDO vin 0 vout vref {name}", "RESR vout top 10m", "CL top 0 1u", "IL vout 0 dc 0",
             f"VINZ inz 0 dc {INPUT}", "VREFZ refz_src 0 0.8", "RREFZ refz_src refz 100k",
             f"NZ inz 0 outz refz {name}", "RESRZ outz topz 10m", "CLZ topz 0 1u", "ILZ outz 0 dc 0 ac 1",
             ".control", f"pre_osdi {WORK / 'ldo.osdi'}", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for load in LOADS:
        lines += [f"alter IL dc = {load}", f"alter ILZ dc = {load}", "ac dec 20 0.01 100meg",
                  "let h_out = mag(v(vout))", "let zout = mag(v(outz))", f"wrdata {corner}_{temp}_{load} h_out zout"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def simulate():
    WORK.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    start = time.monotonic()
    measure.run_logged(["openvaf", str(ROOT / "model" / "ldo.va"), "-o", str(WORK / "ldo.osdi")], WORK, "openvaf.log")
    for corner in CORNERS:
        for temp in TEMPS:
            name = f"{corner}_{temp}"
            (WORK / f"{name}.sp").write_text(deck(corner, temp))
            try:
                measure.run_logged(["ngspice", "-b", f"{name}.sp"], WORK, f"{name}.log")
            except measure.MeasureError as error:
                print(f"sweeps: {error}", file=sys.stderr)
    seconds = time.monotonic() - start
    RUN_NOTE.write_text(f"{commit} {seconds:.0f}\n")


def run_note():
    """Commit and wall time of the last simulation."""
    try:
        commit, seconds = RUN_NOTE.read_text().split()
        return commit, float(seconds)
    except (OSError, ValueError):
        raise SystemExit(f"sweeps: {RUN_NOTE} is missing or garbled; run make sweeps") from None


def read_run(corner, temp):
    """Curves and figures of one corner and temperature, or the reason it has none."""
    curves = {}
    for load in LOADS:
        try:
            curves[load] = measure.read_table(str(WORK / f"{corner}_{temp}_{load}"), ["frequency", "h_out", "zout"])
        except measure.MeasureError as error:
            return None, str(error)
    result = {"curves": curves,
              "psr": {load: measure.rejection_db(curves[load]["frequency"], curves[load]["h_out"], 50e3) for load in LOADS},
              "psr_1meg": measure.rejection_at(curves["5m"]["frequency"], curves["5m"]["h_out"], 1e6),
              "zout": max(float(np.max(curves[load]["zout"])) for load in LOADS)}
    return result, None


def collect():
    runs, failures = {}, []
    for corner in CORNERS:
        for temp in TEMPS:
            result, reason = read_run(corner, temp)
            if result is None:
                failures.append((corner, temp, reason))
            else:
                runs[corner, temp] = result
    return runs, failures


def plot(runs):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(7.2, 5.2), dpi=72, sharex=True, sharey=True)
    for axis, corner in zip(axes.flat, CORNERS):
        for temp, style in ((-20, ":"), (25, "-"), (85, "--")):
            if (corner, temp) not in runs:
                continue
            for load, color in (("10u", "tab:blue"), ("5m", "tab:red")):
                curve = runs[corner, temp]["curves"][load]
                keep = curve["frequency"] >= 1
                axis.semilogx(curve["frequency"][keep], -20 * np.log10(curve["h_out"][keep]),
                              style, color=color, linewidth=1, label=f"{load}A, {temp} C")
        axis.axhline(40, color="grey", linewidth=0.6)
        axis.set_title(corner, fontsize=9)
        axis.set_ylim(20, 100)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0, 0].legend(fontsize=6, ncol=2)
    for axis in axes[1]:
        axis.set_xlabel("frequency (Hz)")
    for axis in axes[:, 0]:
        axis.set_ylabel("PSR (dB)")
    figure.suptitle("Model PSR at 1.1 V input (make sweeps)", fontsize=9)
    figure.tight_layout()
    figure.savefig(PSR_PLOT)
    plt.close(figure)

    figure, axes = plt.subplots(2, 2, figsize=(7.2, 5.2), dpi=72, sharex=True, sharey=True)
    for axis, (corner, temp) in zip(axes.flat, CORNERS.items()):
        if (corner, temp) not in runs:
            continue
        for load in LOADS:
            curve = runs[corner, temp]["curves"][load]
            keep = curve["frequency"] >= 1
            axis.loglog(curve["frequency"][keep], curve["zout"][keep], linewidth=1, label=f"{load}A")
        axis.set_title(f"{corner}, {temp} C", fontsize=9)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0, 0].legend(fontsize=6)
    for axis in axes[1]:
        axis.set_xlabel("frequency (Hz)")
    for axis in axes[:, 0]:
        axis.set_ylabel("|Zout| (ohm)")
    figure.suptitle("Model output impedance at 1.1 V input (make sweeps)", fontsize=9)
    figure.tight_layout()
    figure.savefig(ZOUT_PLOT)
    plt.close(figure)


def report(runs, failures, commit, seconds):
    lines = [".. Generated by design/sweeps.py (make sweeps); edit the script, not this file.", "",
             "Model sweeps", "============", "",
             "These records come from the behavioural model (model/ldo.va) with the committed card of each",
             "corner (model/ldo_CORNER.mod), not from the transistors. The model takes its temperature from",
             "the deck and moves between the cards' fits at -20, 27 and 85 C, so between those three",
             "temperatures the figures are the model's interpolation, which no row compares with the",
             f"transistors. The input is {INPUT} V. `make sweeps` ran {len(CORNERS) * len(TEMPS)} decks on one core",
             f"in {seconds:.0f} s, from commit {commit}. slow_cold and slow_hot differ in nothing once",
             "temperature is swept (ss transistors, wcs passives), so their tables are the same model twice.", "",
             "PSR is the worst from DC to 50 kHz at each load, in dB. A figure under 40 dB is marked with",
             "an asterisk. The last columns give the PSR at 1 MHz and 5 mA in dB and the highest output",
             "impedance over every load and frequency in ohms.", ""]
    misses = []
    for corner in CORNERS:
        border = "  ".join(["=" * 8] * (len(LOADS) + 3))
        heads = ["temp (C)"] + [f"{load}A" for load in LOADS] + ["1MHz 5mA", "Zout max"]
        lines += [corner, "-" * len(corner), "", border, "  ".join(f"{head:>8}" for head in heads), border]
        for temp in TEMPS:
            run = runs.get((corner, temp))
            if run is None:
                lines.append("  ".join([f"{temp:>8}"] + [f"{'--':>8}"] * (len(LOADS) + 2)))
                continue
            cells = [f"{temp:>8}"]
            for load in LOADS:
                value = run["psr"][load]
                if value < 40:
                    misses.append((corner, temp, load, value))
                cells.append(f"{value:7.1f}" + ("*" if value < 40 else " "))
            cells += [f"{run['psr_1meg']:8.1f}", f"{run['zout']:8.2f}"]
            lines.append("  ".join(cells))
        lines += [border, ""]
    lines += ["Misses and failures", "-------------------", ""]
    if misses:
        lines += ["PSR under 40 dB:", ""]
        lines += [f"- {corner}, {temp} C, {load}A: {value:.1f} dB" for corner, temp, load, value in misses]
        lines.append("")
    else:
        lines += ["The model's PSR holds 40 dB from DC to 50 kHz at every load, temperature and corner above.", ""]
    if failures:
        lines += ["Runs that gave no record:", ""]
        lines += [f"- {corner}, {temp} C: {reason}" for corner, temp, reason in failures]
    else:
        lines.append("Every run gave its record.")
    lines += ["", ".. image:: img/sweeps_psr.png", "", ".. image:: img/sweeps_zout.png", ""]
    REPORT.write_text("\n".join(lines))


def main():
    # --report rewrites the record from the last simulation
    if "--report" not in sys.argv[1:]:
        simulate()
    commit, seconds = run_note()
    runs, failures = collect()
    if not runs:
        print("sweeps: no run gave a record, see build/sweeps/", file=sys.stderr)
        return 1
    plot(runs)
    report(runs, failures, commit, seconds)
    print(f"sweeps: {len(runs)} runs, {len(failures)} failures, {seconds:.0f} s; wrote {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
