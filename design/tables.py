"""Build the gm/ID tables, or plot the pass device from them."""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import gmid  # noqa: E402

PLOT = gmid.ROOT / "doc" / "img" / "pass_gmid.png"


def build(arguments):
    start = time.monotonic()
    results = gmid.build_all(arguments.device, arguments.corner, arguments.jobs)
    for (device, corner), checks in results.items():
        name = f"{device}_{corner}"
        print(f"table_{name} = {checks['table'].relative_to(gmid.ROOT)}")
        # worst op value against finite difference, percent
        print(f"gm_check_{name} = {100 * checks['gm_error']:.2f}")
        print(f"gds_check_{name} = {100 * checks['gds_error']:.2f}")
    print(f"tables_seconds = {time.monotonic() - start:.0f}")


def plot(arguments):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    device, corner, temp, length, vsd = "sg13_lv_pmos", "tt", 27.0, 0.13, 0.2
    data = gmid.load(device, corner)
    t = list(data["temp"]).index(temp)
    i = list(data["length"]).index(length)
    d = list(data["vds"]).index(vsd)
    figure, axes = plt.subplots(figsize=(5.6, 3.9), dpi=100)
    for vsb in (0.0, 0.2, 0.4):
        j = list(data["vsb"]).index(vsb)
        axes.semilogx(
            data["id_w"][t, i, d, j] * 1e6, data["gm_id"][t, i, d, j],
            label=f"$V_{{SB}}$ = {vsb:.1f} V" + (" (forward)" if vsb > 0 else ""),
        )
    axes.set_xlabel("$I_D/W$ (µA/µm)")
    axes.set_ylabel("$g_m/I_D$ (1/V)")
    axes.set_xlim(1e-4, 1e3)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    axes.set_title(
        "Pass device sg13_lv_pmos, L 0.13 µm, tt, 27 °C, $V_{SD}$ 0.2 V\n"
        "IHP SG13G2 kit models, schematic level; run: python3 design/tables.py plot",
        fontsize=9,
    )
    figure.tight_layout()
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=100)
    print(f"plot = {arguments.output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    maker = commands.add_parser("build", help="run ngspice and write build/tables/*.npz")
    maker.add_argument("--device", nargs="+", default=list(gmid.DEVICES), choices=gmid.DEVICES)
    maker.add_argument("--corner", nargs="+", default=list(gmid.CORNERS), choices=gmid.CORNERS)
    maker.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    maker.set_defaults(run=build)
    plotter = commands.add_parser("plot", help="pass device gm/ID plot from the tables")
    plotter.add_argument("--output", default=str(PLOT))
    plotter.set_defaults(run=plot)
    arguments = parser.parse_args()
    try:
        arguments.run(arguments)
    except gmid.TableError as error:
        sys.exit(f"tables: {error}")


if __name__ == "__main__":
    main()
