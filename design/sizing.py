"""Sizing figures of the pass device and the buffer, read from the gm/ID tables."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import gmid  # noqa: E402

PASS_WIDTH = 300.0        # um, cells/ldo_pass.spice
PASS_LENGTH = 0.13
DIODE_WIDTH = 4.0         # um, buffer output diode M16
LOAD_MAX = 5e-3
BUFFER_SHARE = 1 / 900    # output branch current over the load
LOAD_CAP = 1e-6
AMPLIFIER_GAIN = 250      # the plan's A_EA


def current_at(corner, temp, vsd, vsb, vsg):
    point = gmid.lookup("sg13_lv_pmos", corner, temp, PASS_LENGTH, vsd, vsb=vsb, vgs=vsg)
    return point["id_w"] * PASS_WIDTH, point


def gate_for(corner, temp, vsd, vsb, current):
    """V_SG at which the pass device carries the current, by bisection on the table."""
    low, high = 0.2, 1.2
    for _ in range(40):
        middle = (low + high) / 2
        if current_at(corner, temp, vsd, vsb, middle)[0] < current:
            low = middle
        else:
            high = middle
    return high


def main():
    # dropout corner: 1.0 V in, gate at 0.15 V, 0.15 V across MP
    for corner, temp in [("ss", -20.0), ("ss", 85.0)]:
        for vsb in (0.0, 0.4):
            current, _ = current_at(corner, temp, 0.15, vsb, 0.85)
            print(f"pass_ma_{corner}_{temp:g}c_vsb{vsb:g} = {current * 1e3:.2f}")

    # saturation and rejection at 1.1 V and 5 mA
    for corner, temp in [("tt", 27.0), ("ss", 85.0)]:
        vsg = gate_for(corner, temp, 0.3, 0.3, LOAD_MAX)
        _, point = current_at(corner, temp, 0.3, 0.3, vsg)
        print(f"pass_vsg_5ma_{corner}_{temp:g}c = {vsg:.3f}")
        print(f"pass_gm_gds_5ma_{corner}_{temp:g}c = {point['gm_gds']:.2f}")

    # gate pole against the loop's unity-gain frequency, typical corner
    for load in (10e-6, 1e-3, LOAD_MAX):
        vsg = gate_for("tt", 27.0, 0.4, 0.1, load)
        _, point = current_at("tt", 27.0, 0.4, 0.1, vsg)
        gate_cap = point["cgg_w"] * PASS_WIDTH
        diode_current = load * BUFFER_SHARE
        diode = gmid.lookup("sg13_lv_pmos", "tt", 27.0, PASS_LENGTH, 0.3,
                            vgs=diode_vsg(diode_current))
        gate_pole = diode["gm_id"] * diode_current / (2 * math.pi * gate_cap)
        unity = AMPLIFIER_GAIN * point["gm_id"] * load / (2 * math.pi * LOAD_CAP)
        print(f"gate_pole_over_ugf_{load * 1e3:g}ma = {gate_pole / unity:.1f}")
    print(f"pass_cgg_pf = {gate_cap * 1e12:.2f}")


def diode_vsg(current):
    """V_SG of the buffer's output diode at a current, by bisection."""
    low, high = 0.0, 1.0
    for _ in range(40):
        middle = (low + high) / 2
        point = gmid.lookup("sg13_lv_pmos", "tt", 27.0, PASS_LENGTH, 0.3, vgs=middle)
        if point["id_w"] * DIODE_WIDTH < current:
            low = middle
        else:
            high = middle
    return high


if __name__ == "__main__":
    np.seterr(all="raise")
    main()
