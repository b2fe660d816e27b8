import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "design"))
import budget  # noqa: E402
import gmid  # noqa: E402
from measure import MeasureError  # noqa: E402

# the bench shares the model's module name, so it is loaded from its path
spec = importlib.util.spec_from_file_location("budget_bench", ROOT / "benches" / "budget.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CASES = ROOT / "tests" / "cases" / "budget"
NMOS, PMOS = budget.NMOS, budget.PMOS


def point(gm, gds=0.0, gmb=0.0, current=1e-6):
    return budget.Point(current, gm, gds, gmb, 0.0, 0.0, 0.4, 0.4, 0.0)


# amplifier node equations

def amplifier(cross, ratio, pair=100e-6, load=50e-6):
    """Current-mirror amplifier with cross-coupled loads, every gds zero."""
    return {
        "XM1": (point(pair), "da", "inp", "tail", "vss"),
        "XM2": (point(pair), "db", "inn", "tail", "vss"),
        "XM3": (point(load), "da", "da", "vin", "vin"),
        "XM3X": (point(cross * load), "da", "db", "vin", "vin"),
        "XM4": (point(load), "db", "db", "vin", "vin"),
        "XM4X": (point(cross * load), "db", "da", "vin", "vin"),
        "XM5": (point(load), "vea", "da", "vin", "vin"),
        "XM6": (point(load), "dn", "db", "vin", "vin"),
        "XM7": (point(load), "dn", "dn", "vss", "vss"),
        "XM8": (point(ratio * load), "vea", "dn", "vss", "vss"),
        "XMT": (point(200e-6), "tail", "itail", "vss", "vss"),
    }


def test_plain_mirror_amplifier_has_the_pair_transconductance():
    stamps = amplifier(cross=0.0, ratio=1.0)
    assert budget.amplifier_output(stamps, {"inp": 1.0}).real == pytest.approx(100e-6, rel=1e-9)
    # the inverting input takes the opposite sign
    assert budget.amplifier_output(stamps, {"inn": 1.0}).real == pytest.approx(-100e-6, rel=1e-9)
    # a balanced mirror turns no tail current into output
    assert budget.amplifier_output(stamps, {}, {"tail": 1.0}).real == pytest.approx(0.0, abs=1e-12)


def test_cross_coupled_loads_raise_the_transconductance():
    # Gm = gm1 (1 + m) / (2 (1 - k)): 12.25 gm1 for k = 13/14, m = 3/4
    stamps = amplifier(cross=13 / 14, ratio=0.75)
    assert budget.amplifier_output(stamps, {"inp": 1.0}).real == pytest.approx(12.25 * 100e-6, rel=1e-9)
    # tail current to output: (1 - m) / (2 (1 + k)) = 0.0648
    assert budget.amplifier_output(stamps, {}, {"tail": 1.0}).real == pytest.approx(0.25 / (2 * 27 / 14), rel=1e-9)


def test_node_solve_common_source_gain():
    # NMOS on a PMOS diode: v_out / v_in = -gm / (gds + gm_load + gds_load)
    stamps = [(point(1e-3, gds=1e-5), "out", "in", "vss", "vss"),
              (point(1e-4, gds=1e-6), "out", "out", "vin", "vin")]
    voltages, drain = budget.node_solve(stamps, ["out"], {"in": 1.0, "vin": 0.0, "vss": 0.0})
    assert voltages["out"].real == pytest.approx(-1e-3 / (1e-5 + 1e-4 + 1e-6), rel=1e-12)
    assert drain(stamps[0]).real == pytest.approx(-drain(stamps[1]).real, rel=1e-12)


# loop equation

def blocks(common=0.0, supply=0.49e-6, gain_gm=136e-6, load=0.0):
    return {"amplifier": {"gm": gain_gm, "g_out": 1e-6, "common": common, "supply": supply, "c_ea": 55e-15},
            "shaper": {"s_gate": 44e-6, "s_well": 8e-6, "mirror": 2.7, "f_tail": 80e3},
            "buffer": {"b_gate": 1.044, "b_well": 0.508, "d_gate": -0.053, "d_well": 0.522},
            "gm": 14.5e-3, "gmb": 2.5e-3, "gds": 0.93e-3, "load": load}


def test_rejection_of_known_blocks():
    # G_l = -(14.5m 1.044 + 2.5m 0.508) = -16.408 mS
    # i_in = G_l 0.49 + 14.5m 1.053 + 2.5m 0.478 + 0.93m = 9.35358 mS
    expected = 20 * math.log10((0.93e-3 + 16.408e-3 * 136) / 9.35358e-3)
    assert budget.rejection(blocks(), 0.0, 0.8, 1e-6, 0.01) == pytest.approx(expected, abs=1e-4)


def test_rejection_follows_the_gain_and_the_sign_of_alpha():
    base = budget.rejection(blocks(), 0.0, 0.8, 1e-6, 0.01)
    double = budget.rejection(blocks(gain_gm=272e-6), 0.0, 0.8, 1e-6, 0.01)
    assert double - base == pytest.approx(20 * math.log10((0.93e-3 + 16.408e-3 * 272) / (0.93e-3 + 16.408e-3 * 136)),
                                          abs=1e-4)
    # alpha cancels the pass device's own share of the ripple; with its sign
    # swapped the rejection would be 8 dB lower
    swapped = budget.rejection(blocks(supply=-0.49e-6), 0.0, 0.8, 1e-6, 0.01)
    assert base - swapped == pytest.approx(20 * math.log10(25.4330 / 9.35358), abs=1e-3)


def test_tail_share_lowers_the_gain_at_dc():
    # g_T = 0.02 2.7 (44u + 8u 0.508) = 2.5955 uS, so A_EA = 136 / 3.5955
    quantities = budget.loop_quantities(blocks(common=0.02), 0.0)
    assert abs(quantities["a_ea"]) == pytest.approx(136 / 3.59546, rel=1e-4)
    # the tail filter hands the gain back well above its 80 kHz corner
    fast = blocks(common=0.02)
    fast["amplifier"]["c_ea"] = 1e-18
    assert abs(budget.loop_quantities(fast, 10e6)["a_ea"]) == pytest.approx(136, rel=1e-3)


def test_resistive_load_adds_its_conductance():
    # 1 mA at 0.8 V in a resistor adds 1.25 mS beside g_ds
    assert budget.output_conductance(blocks(load=1e-3), 0.8) == pytest.approx(0.93e-3 + 1.25e-3)


# mismatch

def test_device_sigma_of_the_input_pair():
    # 40 um by 0.35 um in 4 fingers: A_VT / sqrt(14 um2) = 1.0423 mV
    sigma = budget.device_sigma(NMOS, 40.0, 0.35, 4, 264.6e-6, 9.3e-6, 0.0)
    vt = 264.6e-6 * 3.9e-3 / math.sqrt(14)
    beta = 9.3e-6 * 0.005 / math.sqrt(14)
    width = 9.3e-6 * 4e-3 * 2 / 40
    assert sigma == pytest.approx(math.sqrt(vt ** 2 + beta ** 2 + width ** 2), rel=1e-9)
    assert sigma / 264.6e-6 == pytest.approx(1.0434e-3, rel=1e-3)
    # L errors of 2 nm average over the four fingers
    with_length = budget.device_sigma(NMOS, 40.0, 0.35, 4, 264.6e-6, 9.3e-6, 1.41)
    length = 9.3e-6 * 1.41 * 2e-3 / (0.35 * 2)
    assert with_length == pytest.approx(math.sqrt(sigma ** 2 + length ** 2), rel=1e-9)


def test_device_sigma_uses_each_type_coefficient():
    nmos = budget.device_sigma(NMOS, 4.0, 1.0, 1, 1e-4, 0.0, 0.0)
    pmos = budget.device_sigma(PMOS, 4.0, 1.0, 1, 1e-4, 0.0, 0.0)
    assert nmos / pmos == pytest.approx(3.9 / 2.2, rel=1e-9)


# passives and cells

def test_rhigh_of_the_bias_resistor():
    cell = budget.read_cell(CASES / "cell.spice", "ldo_small")
    # 10 x 46.8 um and 9 bends of (2/1.85 0.46 + 0.18) um, over 0.42 um
    expected = 1360 * (468 + 9 * (2 / 1.85 * 0.46 + 0.18)) / 0.42
    assert budget.rhigh(cell["XR"], "typ", 27.0) == pytest.approx(expected, rel=1e-9)
    hot = 1 - 2300e-6 * 58 + 2.1e-6 * 58 ** 2
    assert budget.rhigh(cell["XR"], "wcs", 85.0) == pytest.approx(expected * 1700 / 1360 * hot, rel=1e-9)


def test_cell_sizes_are_read_in_um():
    cell = budget.read_cell(CASES / "cell.spice", "ldo_small")
    parts = budget.devices(cell, ["XM1", "XM2"], "ldo_small")
    assert parts["XM1"] == budget.Device(NMOS, 40.0, 0.35, 4)
    assert parts["XM2"].area == pytest.approx(3.5)


@pytest.mark.parametrize("subckt, names, message", [
    ("ldo_small", ["XM9"], "no device XM9"),
    ("ldo_small", ["XR"], "not an lv MOS"),
    ("ldo_garbled", ["XM1"], "not a number"),
])
def test_bad_cells_fail(subckt, names, message):
    with pytest.raises(budget.BudgetError, match=message):
        budget.devices(budget.read_cell(CASES / "cell.spice", subckt), names, subckt)


def test_missing_cell_or_subcircuit_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="missing"):
        budget.read_cell(tmp_path / "none.spice", "ldo_small")
    with pytest.raises(budget.BudgetError, match="no subcircuit"):
        budget.read_cell(CASES / "cell.spice", "ldo_other")


# tables

THERMAL = budget.BOLTZMANN_OVER_CHARGE * 300.15
SLOPE = 1.4


def exponential_tables(folder):
    """Weak-inversion devices: I_D = 1 nA/um exp(V_GS / (n U_T)), flat in V_DS from 0.05 V."""
    vgs = gmid.vgs_grid()
    lengths, vds, temps = np.array([0.5, 1.0]), np.array([0.05, 0.6]), np.array([27.0])
    for model, vsb in ((NMOS, np.array([-0.1, 0.0])), (PMOS, np.array([0.0, 0.1]))):
        shape = (1, len(lengths), len(vds), len(vsb), len(vgs))
        arrays = {key: np.ones(shape) for key in gmid.QUANTITIES}
        arrays["id_w"] = np.broadcast_to(1e-9 * np.exp(vgs / (SLOPE * THERMAL)), shape).copy()
        arrays["gm_id"] = np.full(shape, 1 / (SLOPE * THERMAL))
        arrays["gds_id"] = np.full(shape, 0.5)
        np.savez(folder / f"{model}_tt.npz", temp=temps, length=lengths, vds=vds, vsb=vsb, vgs=vgs,
                 width=gmid.WIDTH, fingers=gmid.FINGERS, **arrays)
    return folder


def test_gate_inverts_the_current(tmp_path):
    gmid._cache.clear()
    tables = budget.Tables("tt", 27.0, exponential_tables(tmp_path))
    device = budget.Device(NMOS, 10.0, 1.0, 1)
    # 1 uA in 10 um: V_GS = n U_T ln(100)
    assert tables.gate(device, 1e-6, vds=0.3) == pytest.approx(SLOPE * THERMAL * math.log(100), abs=1e-6)
    assert tables.gate(device, 1e-6) == pytest.approx(SLOPE * THERMAL * math.log(100), abs=1e-6)
    with pytest.raises(budget.BudgetError, match="outside the tables"):
        tables.gate(device, 1e-12, vds=0.3)


def test_triode_below_the_tables_follows_the_drain_law(tmp_path):
    gmid._cache.clear()
    tables = budget.Tables("tt", 27.0, exponential_tables(tmp_path))
    device = budget.Device(PMOS, 10.0, 0.5, 1)
    edge = tables.point(device, 0.3, 0.05)
    low = tables.point(device, 0.3, 0.02)
    ratio = (1 - math.exp(-0.02 / THERMAL)) / (1 - math.exp(-0.05 / THERMAL))
    assert low.current / edge.current == pytest.approx(ratio, rel=1e-9)
    assert low.gds == pytest.approx(edge.current * math.exp(-0.02 / THERMAL) / (
        THERMAL * (1 - math.exp(-0.05 / THERMAL))), rel=1e-9)


def test_missing_or_garbled_tables_fail(tmp_path):
    gmid._cache.clear()
    with pytest.raises(budget.BudgetError, match="make tables"):
        budget.Tables("tt", 27.0, tmp_path)
    with pytest.raises(budget.BudgetError, match="unreadable"):
        budget.Tables("tt", 27.0, CASES)


def test_table_without_the_corner_temperature_fails(tmp_path):
    gmid._cache.clear()
    with pytest.raises(budget.BudgetError, match="no 85 C"):
        budget.Tables("tt", 85.0, exponential_tables(tmp_path))


# bench

def spice(dropout=2.0, dc=(47.0, 45.0), tenk=(47.2, 45.1), error=0.7):
    out = {"dropout_mv": dropout, "err_1ma_mv": error}
    for label, value_dc, value_10k in zip(("1ma", "5ma"), dc, tenk):
        out[f"psr_dc_{label}_db"] = value_dc
        out[f"psr_10k_{label}_db"] = value_10k
    return out


def test_comparison_takes_absolute_errors_and_the_worst_load():
    model = spice(dropout=2.5, dc=(46.0, 45.5), tenk=(47.0, 47.1), error=0.0)
    model.update({"offset_sys_mv": 0.3, "offset_sigma_mv": 2.0})
    errors = bench.comparison(model, spice())
    assert errors["dropout_err_mv"] == pytest.approx(0.5)
    assert errors["psr_dc_err_db"] == pytest.approx(1.0)
    assert errors["psr_10k_err_db"] == pytest.approx(2.0)
    assert errors["offset_norm"] == pytest.approx((0.7 - 0.3) / 2.0)
    # the other load worse, and the budget below ngspice
    model.update({"psr_dc_1ma_db": 47.2, "psr_dc_5ma_db": 42.0, "dropout_mv": 1.0})
    errors = bench.comparison(model, spice())
    assert errors["psr_dc_err_db"] == pytest.approx(3.0)
    assert errors["dropout_err_mv"] == pytest.approx(1.0)


def test_comparison_keeps_the_offset_sign():
    model = spice()
    model.update({"offset_sys_mv": 0.7, "offset_sigma_mv": 2.0})
    assert bench.comparison(model, spice(error=-3.3))["offset_norm"] == pytest.approx(-2.0)
    model["offset_sigma_mv"] = 0.0
    with pytest.raises(MeasureError, match="sigma"):
        bench.comparison(model, spice())


def test_loop_equation_of_known_blocks():
    blocks = {"a_ea": 136.0 + 0j, "g_load": -16.4e-3, "i_in": 9.3e-3 + 0j, "g_out": 0.93e-3}
    # at 10 kHz the 1 uF adds j 62.8 mS, which hardly moves a 2.2 S sum
    admittance = 1 / (0.01 + 1 / (2j * math.pi * 10e3 * 1e-6))
    expected = 20 * math.log10(abs(admittance + 0.93e-3 + 16.4e-3 * 136) / 9.3e-3)
    assert bench.loop_equation(blocks, 10e3, 1e-6, 0.01) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(47.6, abs=0.05)


def test_missing_ngspice_tables_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        bench.spice_figures(str(tmp_path), 1e-6, 0.01)


def test_corner_comes_from_the_environment():
    environ = {"SIGNOFF_CORNER": "slow_hot", "SIGNOFF_TEMP": "85", "SIGNOFF_VDD": "1.1",
               "SIGNOFF_PROCESS": "ss", "SIGNOFF_VREF": "0.81"}
    corner = bench.corner_from(environ)
    assert (corner.process, corner.temp, corner.vdd, corner.res) == ("ss", 85.0, 1.1, "wcs")
    assert corner.params["vref"] == 0.81
    with pytest.raises(budget.BudgetError, match="SIGNOFF_TEMP"):
        bench.corner_from({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2"})
    with pytest.raises(budget.BudgetError, match="not in"):
        bench.corner_from(dict(environ, SIGNOFF_CORNER="fast_cold"))
    with pytest.raises(budget.BudgetError, match="corner value"):
        bench.corner_from(dict(environ, SIGNOFF_VDD="one"))
