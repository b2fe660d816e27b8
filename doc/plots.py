"""Draw the datasheet's plots (doc/img/*.png) from the datasheet's runs in build/datasheet."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))
import measure  # noqa: E402
from datasheet_figures import find_runs, pick  # noqa: E402
from measure import MeasureError  # noqa: E402

IMAGES = ROOT / "doc" / "img"
SIZE = (6.4, 3.4)
LOAD_NAMES = {"0": "0", "1u": "1 uA", "10u": "10 uA", "100u": "100 uA", "1m": "1 mA", "5m": "5 mA"}


def save(figure, name, source, dpi=90):
    figure.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = IMAGES / name
    figure.savefig(path, dpi=dpi)
    plt.close(figure)

    # a 64-colour palette keeps line plots sharp at a third of the size
    with Image.open(path) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True)
    if path.stat().st_size > 60e3:
        raise MeasureError(f"{path} is {path.stat().st_size / 1e3:.0f} kB")


def psr(folder):
    run = pick(find_runs(folder, "psr"), corner="tt", vdd=1.1)
    measure.checked_points(run["path"], measure.PSR_LOADS)
    figure, axis = plt.subplots(figsize=SIZE)
    for load in measure.PSR_LOADS:
        table = measure.read_table(Path(run["path"]) / f"psr_{load}", ["frequency", "h_out"])
        axis.semilogx(table["frequency"], -20 * np.log10(table["h_out"]), label=LOAD_NAMES[load])
    axis.axhline(40, color="0.5", linestyle="--", linewidth=0.8)
    axis.axvline(50e3, color="0.5", linestyle=":", linewidth=0.8)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("PSR (dB)")
    axis.set_title("Supply rejection, tt, 1.1 V input")
    axis.grid(True, which="major", linewidth=0.3)
    axis.legend(title="Load", fontsize=8)
    save(figure, "psr.png", "extracted core, build/datasheet/psr")


def loop(folder):
    run = pick(find_runs(folder, "loop"), corner="tt", cout=1e-6)
    measure.checked_points(run["path"], measure.LOADS)
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    for load in measure.LOADS:
        table = measure.read_table(Path(run["path"]) / f"loop_{load}", ["frequency", "t_re", "t_im"])
        loop_gain = table["t_re"] + 1j * table["t_im"]
        gain.semilogx(table["frequency"], 20 * np.log10(np.abs(loop_gain)), label=LOAD_NAMES[load])
        phase.semilogx(table["frequency"], np.degrees(np.unwrap(np.angle(loop_gain))))
    gain.axhline(0, color="0.5", linewidth=0.8)
    gain.set_ylim(-100, 90)
    phase.axhline(-135, color="0.5", linestyle="--", linewidth=0.8)
    phase.set_ylim(-360, 10)
    gain.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    gain.set_title("Loop gain, tt, 1.2 V, 1 uF and 10 mOhm")
    gain.legend(title="Load", fontsize=7, ncol=2)
    for axis in (gain, phase):
        axis.grid(True, linewidth=0.3)
    save(figure, "loop.png", "extracted core, build/datasheet/loop_tt")


def loadstep(folder, step_at=20e-6):
    run = pick(find_runs(folder, "loadstep"), corner="tt")
    table = measure.read_table(Path(run["path"]) / "loadstep", ["time", "vout"])
    keep = (table["time"] > step_at - 5e-6) & (table["time"] < step_at + 30e-6)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot((table["time"][keep] - step_at) * 1e6, table["vout"][keep] * 1e3)
    axis.set_xlabel("Time from the step (us)")
    axis.set_ylabel("VOUT (mV)")
    axis.set_title("Load step 100 uA to 5 mA in 100 ns, tt, 1.2 V")
    axis.grid(True, linewidth=0.3)
    save(figure, "loadstep.png", "extracted core, build/datasheet/transients")


def startup(folder):
    run = pick(find_runs(folder, "startup"), corner="tt")
    table = measure.read_table(Path(run["path"]) / "startup", ["time", "vout", "vbias"])
    keep = table["time"] <= 150e-6
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(table["time"][keep] * 1e6, table["vout"][keep], label="VOUT")
    ramp = np.clip(table["time"][keep] / 10e-6, 0, 1) * run["vdd"]
    axis.plot(table["time"][keep] * 1e6, ramp, linestyle="--", color="0.5", label="input source")
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("Voltage (V)")
    axis.set_title("Start-up, 10 us input ramp, 1 mA, tt")
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    save(figure, "startup.png", "extracted core, build/datasheet/transients")


def ripple(folder):
    run = pick(find_runs(folder, "ripple"), corner="tt", vdd=1.1)
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=False)
    for axis, load in zip(axes, ["10u", "5m"]):
        table = measure.read_table(Path(run["path"]) / f"ripple_{load}", ["time", "vin", "vout"])
        keep = table["time"] >= table["time"][-1] - 2 / measure.RIPPLE_HZ
        time = (table["time"][keep] - table["time"][keep][0]) * 1e6
        axis.plot(time, (table["vin"][keep] - table["vin"][keep].mean()) * 1e3, color="0.6", label="VIN")
        axis.plot(time, (table["vout"][keep] - table["vout"][keep].mean()) * 1e3 * 100, label="VOUT x 100")
        axis.set_title(f"{LOAD_NAMES[load]}", fontsize=9)
        axis.set_xlabel("Time (us)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("Ripple about the mean (mV)")
    axes[0].legend(fontsize=7)
    figure.suptitle("50 mVpp at 50 kHz on 1.1 V, tt, last two periods", fontsize=10)
    save(figure, "ripple.png", "extracted core, build/datasheet/transients")


def noise(folder):
    run = pick(find_runs(folder, "noise"), corner="tt")
    table = measure.read_table(Path(run["path"]) / "noise", ["frequency", "onoise_spectrum"])
    freq, groups = measure.noise_contributions(*measure.read_raw(Path(run["path"]) / "contributions.raw"))
    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(table["frequency"], table["onoise_spectrum"] * 1e9, color="k", label="total")
    for group, text in (("mos", "transistors"), ("reference", "100 kOhm source"), ("rhigh", "rhigh resistors")):
        axis.loglog(freq, groups[group] * 1e9, label=text)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output noise (nV/rtHz)")
    axis.set_title("Output noise at 1 mA, tt, 1.2 V")
    axis.legend(fontsize=8)
    axis.grid(True, which="major", linewidth=0.3)
    save(figure, "noise.png", "extracted core, build/datasheet/noise")


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: plots.py RUNS (build/datasheet)")
    runs = Path(argv[1])
    try:
        psr(runs / "psr")
        loop(runs / "loop_tt")
        loadstep(runs / "transients")
        startup(runs / "transients")
        ripple(runs / "transients")
        noise(runs / "noise")
    except MeasureError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main(sys.argv)
