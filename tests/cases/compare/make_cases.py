"""Write the synthetic tables of tests/test_compare.py."""

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent


def wrdata(name, columns):
    """ngspice wrdata layout with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = np.column_stack([np.atleast_1d(columns[key]) for key in names])
    lines = [" " + " ".join(f"{key:<15}" for key in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


def transient():
    """2 mV undershoot at 5 us, 20 mA into the short from 30 us, settled by 33 us."""
    time = np.linspace(0, 45e-6, 451)
    after = np.clip(time - 5e-6, 0, None)
    dip = 2e-3 * (after / 0.3e-6) * np.exp(1 - after / 0.3e-6)
    vout = 0.801 - dip
    shorted = np.clip(time - 30e-6, 0, None)
    current = np.where(time >= 30e-6, 20e-3 * (1 - np.exp(-shorted / 0.5e-6)), 1e-9)
    vout = np.where(time >= 30e-6, 0.2e-3, vout)
    return {"time": time, "i_short": current, "vout": vout, "vref": np.full_like(time, 0.8),
            "vin": np.full_like(time, 1.1)}


def main():
    table = transient()
    wrdata("transient", table)

    # the short still climbing at the end
    slow = dict(table)
    shorted = np.clip(table["time"] - 30e-6, 0, None)
    slow["i_short"] = np.where(table["time"] >= 30e-6, 20e-3 * (1 - np.exp(-shorted / 10e-6)), 1e-9)
    wrdata("transient_unsettled", slow)

    # start-up: 0.8 V (1 - exp(-t / 10 us)) settles to 1% at 10 us ln(100)
    time = np.linspace(0, 300e-6, 301)
    vout = 0.8 * (1 - np.exp(-time / 10e-6))
    wrdata("startup", {"time": time, "vout": vout, "vref": np.full_like(time, 0.8), "vin": np.full_like(time, 1.1)})

    # quiescent: 0.7 uA and a still output; then an output rising 1 mV/ms into 1 uF
    time = np.linspace(0, 2e-3, 101)
    still = {"time": time, "i_in": np.full_like(time, -0.7e-6), "vout": np.full_like(time, 0.8),
             "vref": np.full_like(time, 0.8), "vin": np.full_like(time, 1.1)}
    wrdata("quiescent", still)
    wrdata("quiescent_drifting", dict(still, vout=0.8 + time))

    # a garbled table
    text = (HERE / "transient").read_text().splitlines()[:20]
    text[10] = text[10].replace("e-", "x-", 1)
    (HERE / "transient_garbled").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
