"""Runs the behavioural model over load, temperature and corner, and writes doc/sweeps.rst."""

import os
import re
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
CORES = 5
FOLDER = re.compile(r"^(?P<corner>\w+?)_temp_(?P<temp>-?[\d.]+)_vdd_(?P<vdd>[\d.]+)$")


def simulate():
    environment = dict(os.environ, MODEL_ONLY="1")
    command = ["signoff", "sim", "signoff/ldo.toml", "model", "--corner", ",".join(CORNERS),
               "--at", f"vdd={INPUT}", "--at", "temp=" + ",".join(str(temp) for temp in TEMPS),
               "-j", str(CORES), "--out", str(WORK)]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    start = time.monotonic()
    with open(WORK.parent / "sweeps.log", "w") as log:
        subprocess.run(command, cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    RUN_NOTE.write_text(f"{commit} {seconds:.0f}\n")


def run_note():
    """Commit and wall time of the last simulation."""
    try:
        commit, seconds = RUN_NOTE.read_text().split()
        return commit, float(seconds)
    except (OSError, ValueError):
        raise SystemExit(f"sweeps: {RUN_NOTE} is missing or garbled; run make sweeps") from None


def read_run(folder):
    """Curves and figures of one run, or the reason it has none."""
    log = folder / "command.log"
    if not log.is_file():
        return None, "no command log"
    figures = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), flags=re.M))
    if "model_psr_min_db" not in figures:
        return None, "the model printed no figures"
    curves = {}
    for load in LOADS:
        try:
            curves[load] = measure.read_table(str(folder / "model" / f"model_ac_{load}"), ["frequency", "h_out", "zout"])
        except measure.MeasureError as error:
            return None, str(error)
    result = {"curves": curves, "regulates": figures.get("blocks_regulate") == "1",
              "psr": {load: measure.rejection_db(curves[load]["frequency"], curves[load]["h_out"], 50e3) for load in LOADS},
              "psr_1meg": measure.rejection_at(curves["5m"]["frequency"], curves["5m"]["h_out"], 1e6),
              "zout": max(float(np.max(curves[load]["zout"])) for load in LOADS)}
    return result, None


def collect():
    runs, failures = {}, []
    base = WORK / "spec" / "model"
    for corner in CORNERS:
        for temp in TEMPS:
            folder = base / f"{corner}_temp_{float(temp)}_vdd_{INPUT}"
            result, reason = read_run(folder) if folder.is_dir() else (None, "no run folder")
            if result is None:
                failures.append((corner, temp, reason))
            else:
                runs[corner, temp] = result
                if not result["regulates"]:
                    failures.append((corner, temp, "a block point did not regulate"))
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
             "These records come from the behavioural model (model/ldo.va), not from the transistors.",
             "At every corner and temperature the block benches run on the extracted core, the model is",
             "fitted to them, and its own decks give the PSR and the output impedance. The input is",
             f"{INPUT} V. `make sweeps` ran {len(CORNERS) * len(TEMPS)} such runs on {CORES} cores in",
             f"{seconds / 60:.0f} minutes, from commit {commit}. The transistors' own PSR at these",
             "temperatures was not run, and the agreement rows hold the model to it only at the four",
             "corners' own temperatures. Once input and temperature are swept, slow_cold and slow_hot",
             "differ in nothing (ss transistors, wcs passives), so their tables are the same runs twice.", "",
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
        lines += ["Runs that gave no record, or whose block benches did not regulate:", ""]
        lines += [f"- {corner}, {temp} C: {reason}" for corner, temp, reason in failures]
    else:
        lines.append("Every run gave its record, and every block point regulated.")
    lines += ["", ".. image:: img/sweeps_psr.png", "", ".. image:: img/sweeps_zout.png", ""]
    REPORT.write_text("\n".join(lines))


def main():
    # --report rewrites the record from the last simulation
    if "--report" not in sys.argv[1:]:
        WORK.parent.mkdir(parents=True, exist_ok=True)
        simulate()
    commit, seconds = run_note()
    runs, failures = collect()
    if not runs:
        print("sweeps: no run gave a record, see build/sweeps.log", file=sys.stderr)
        return 1
    plot(runs)
    report(runs, failures, commit, seconds)
    print(f"sweeps: {len(runs)} runs, {len(failures)} failures, {seconds / 60:.1f} min; wrote {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
