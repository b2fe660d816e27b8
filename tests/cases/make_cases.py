"""Write the synthetic ngspice outputs of tests/test_tables.py."""

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
THERMAL = 1.380649e-23 * 300.15 / 1.602176634e-19
SLOPE = 1.3
VTH = 0.4
VALUES = ("cgd", "cgdol", "cgg", "cgsol", "gds", "gm", "gmb", "ids", "vth")


def wrdata(path, scale, columns):
    """ngspice wrdata layout with wr_singlescale and wr_vecnames."""
    names = ["v-sweep"] + list(columns) + ["v-sweep"]
    rows = np.column_stack([scale] + list(columns.values()) + [scale])
    # header names padded to 15, values as % .8e, as ngspice prints them
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def op_columns(device, ids, gm):
    size = len(ids)
    op = {
        "cgd": np.full(size, 1e-16), "cgdol": np.full(size, 3e-15),
        "cgg": np.full(size, 4e-15), "cgsol": np.full(size, 3e-15),
        "gds": 0.5 * ids, "gm": gm, "gmb": 0.3 * gm, "ids": ids,
        "vth": np.full(size, VTH),
    }
    return {f"@n.xl0b0.n{device}[{key}]": op[key] for key in VALUES}


def exponential(vgs):
    ids = 1e-9 * np.exp(vgs / (SLOPE * THERMAL))
    return ids, ids / (SLOPE * THERMAL)


def square(vgs):
    overdrive = vgs - VTH
    return 1e-3 * overdrive**2, 2e-3 * overdrive


def main():
    vgs = np.round(np.arange(31) * 0.01, 6)
    ids, gm = exponential(vgs)
    wrdata(HERE / "nmos_exponential.txt", vgs, op_columns("sg13_lv_nmos", ids, gm))
    wrdata(HERE / "nmos_exponential_descending.txt", vgs[::-1],
           op_columns("sg13_lv_nmos", ids[::-1], gm[::-1]))
    wrdata(HERE / "nmos_gm_doubled.txt", vgs, op_columns("sg13_lv_nmos", ids, 2 * gm))
    wrdata(HERE / "nmos_negative_current.txt", vgs, op_columns("sg13_lv_nmos", -ids, -gm))
    # PMOS sweeps gate downward from 0 V, so V_SG rises as the scale falls
    vsg = np.round(0.5 + np.arange(51) * 0.01, 6)
    ids, gm = square(vsg)
    wrdata(HERE / "pmos_square_descending.txt", -vsg, op_columns("sg13_lv_pmos", ids, gm))
    wrdata(HERE / "pmos_square_ascending.txt", -vsg[::-1],
           op_columns("sg13_lv_pmos", ids[::-1], gm[::-1]))
    # broken outputs
    text = (HERE / "nmos_exponential.txt").read_text().splitlines()
    (HERE / "empty.txt").write_text("")
    garbled = text[:10] + [text[10].replace("e-", "e-x", 1)] + text[11:]
    (HERE / "garbled.txt").write_text("\n".join(garbled) + "\n")
    # run cut short, last line half written
    (HERE / "short.txt").write_text("\n".join(text[:20] + [text[20][:40]]) + "\n")
    (HERE / "missing_rows.txt").write_text("\n".join(text[:20]) + "\n")


if __name__ == "__main__":
    main()
