"""gm/ID extraction and ngspice output parsing, without ngspice."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

import gmid  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
THERMAL = 1.380649e-23 * 300.15 / 1.602176634e-19
SLOPE = 1.3
VTH = 0.4
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
INSTANCE = ["xl0b0"]


def relative(value, expected):
    return np.max(np.abs(np.asarray(value) / expected - 1))


# finite differences of an I-V curve

def test_exponential_finite_difference():
    vgs = np.arange(0.0, 0.3001, 0.01)
    ids = 1e-9 * np.exp(vgs / (SLOPE * THERMAL))
    assert relative(gmid.finite_gm_id(vgs, ids)[1:-1], 1 / (SLOPE * THERMAL)) < 0.02


def test_square_law_finite_difference():
    vgs = np.arange(0.5, 1.0001, 0.01)
    ids = 1e-3 * (vgs - VTH) ** 2
    expected = 2 / (vgs - VTH)
    assert relative(gmid.finite_gm_id(vgs, ids)[1:-1], expected[1:-1]) < 0.02


def test_descending_finite_difference():
    vgs = np.arange(0.5, 1.0001, 0.01)
    ids = 1e-3 * (vgs - VTH) ** 2
    up = gmid.finite_gm_id(vgs, ids)
    down = gmid.finite_gm_id(vgs[::-1], ids[::-1])
    np.testing.assert_allclose(down[::-1], up, rtol=1e-12)


def test_factor_and_sign_slips_fail_tolerance():
    vgs = np.arange(0.0, 0.3001, 0.01)
    ids = 1e-9 * np.exp(vgs / (SLOPE * THERMAL))
    exact = 1 / (SLOPE * THERMAL)
    value = gmid.finite_gm_id(vgs, ids)[1:-1]
    assert relative(2 * value, exact) > 0.02
    assert relative(-value, exact) > 0.02


# ngspice output through the table pipeline

def test_exponential_from_ngspice_output():
    vgs = np.round(np.arange(31) * 0.01, 6)
    out, worst = gmid.sweep_quantities(CASES / "nmos_exponential.txt", NMOS, INSTANCE, vgs)
    curve = out["xl0b0"]
    assert relative(curve["gm_id"], 1 / (SLOPE * THERMAL)) < 0.02
    assert worst < 0.02
    # gm/ID of the current alone agrees
    finite = gmid.finite_gm_id(vgs, curve["id_w"])[1:-1]
    assert relative(finite, 1 / (SLOPE * THERMAL)) < 0.02
    np.testing.assert_allclose(curve["cgg_w"], 10e-15 / gmid.WIDTH)
    np.testing.assert_allclose(curve["gds_id"], 0.5)


def test_square_law_from_pmos_output():
    vsg = np.round(np.arange(51) * 0.01 + 0.5, 6)
    out, _ = gmid.sweep_quantities(CASES / "pmos_square_descending.txt", PMOS, INSTANCE, vsg)
    curve = out["xl0b0"]
    assert relative(curve["gm_id"], 2 / (vsg - VTH)) < 0.02
    assert np.all(np.diff(curve["id_w"]) > 0)
    ft = 2e-3 * (vsg - VTH) / (2 * math.pi * 10e-15)
    assert relative(curve["ft"], ft) < 0.02


def test_sweep_order_does_not_matter():
    vgs = np.round(np.arange(31) * 0.01, 6)
    up, _ = gmid.sweep_quantities(CASES / "nmos_exponential.txt", NMOS, INSTANCE, vgs)
    down, _ = gmid.sweep_quantities(
        CASES / "nmos_exponential_descending.txt", NMOS, INSTANCE, vgs
    )
    vsg = np.round(np.arange(51) * 0.01 + 0.5, 6)
    falling, _ = gmid.sweep_quantities(CASES / "pmos_square_descending.txt", PMOS, INSTANCE, vsg)
    rising, _ = gmid.sweep_quantities(CASES / "pmos_square_ascending.txt", PMOS, INSTANCE, vsg)
    for key in gmid.QUANTITIES:
        np.testing.assert_array_equal(up["xl0b0"][key], down["xl0b0"][key])
        np.testing.assert_array_equal(falling["xl0b0"][key], rising["xl0b0"][key])


def test_gm_inconsistent_with_current_fails():
    vgs = np.round(np.arange(31) * 0.01, 6)
    with pytest.raises(gmid.TableError, match="op gm differs"):
        gmid.sweep_quantities(CASES / "nmos_gm_doubled.txt", NMOS, INSTANCE, vgs)


def test_negative_current_fails():
    vgs = np.round(np.arange(31) * 0.01, 6)
    with pytest.raises(gmid.TableError, match="not positive"):
        gmid.sweep_quantities(CASES / "nmos_negative_current.txt", NMOS, INSTANCE, vgs)


def test_wrong_grid_fails():
    vgs = np.round(np.arange(31) * 0.02, 6)
    with pytest.raises(gmid.TableError, match="grid"):
        gmid.sweep_quantities(CASES / "nmos_exponential.txt", NMOS, INSTANCE, vgs)


def test_wrong_device_fails():
    vgs = np.round(np.arange(31) * 0.01, 6)
    with pytest.raises(gmid.TableError, match="column"):
        gmid.sweep_quantities(CASES / "nmos_exponential.txt", PMOS, INSTANCE, vgs)


# broken outputs

@pytest.mark.parametrize(
    "name, message",
    [
        ("absent.txt", "missing"),
        ("empty.txt", "empty"),
        ("garbled.txt", "not a number"),
        ("short.txt", "fields"),
        ("missing_rows.txt", "rows"),
    ],
)
def test_broken_output_fails(name, message):
    with pytest.raises(gmid.TableError, match=message):
        gmid.read_wrdata(CASES / name, rows=31)


def test_log_error_fails(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("Circuit: * sweep\nError: unknown subckt: xl0b0 d g 0 b0 sg13_lv_nmo\nsweep done\n")
    with pytest.raises(gmid.TableError, match="unknown subckt"):
        gmid.check_log(log)


def test_log_unfinished_fails(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("Circuit: * sweep\nNo. of Data Rows : 136\n")
    with pytest.raises(gmid.TableError, match="before the end"):
        gmid.check_log(log)
    with pytest.raises(gmid.TableError, match="missing"):
        gmid.check_log(tmp_path / "absent.log")


def test_exit_code_fails(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("sweep done\n")
    gmid.check_log(log)
    with pytest.raises(gmid.TableError, match="exit 1"):
        gmid.check_log(log, returncode=1)


# lookup on a synthetic table

def synthetic_table(folder):
    """EKV current, gm/ID known in closed form, ID/W scaling as 1/L."""
    vgs = gmid.vgs_grid()
    lengths = np.array([0.5, 1.0])
    vds = np.array([0.3, 0.6])
    vsb = np.array([0.0])
    slope_voltage = 2 * SLOPE * THERMAL
    shape = (1, len(lengths), len(vds), len(vsb), len(vgs))
    x = (vgs - VTH) / slope_voltage
    soft = np.log1p(np.exp(x))
    current = 1e-6 * soft**2
    gm_id = 2 * (1 / (1 + np.exp(-x))) / (soft * slope_voltage)
    arrays = {}
    for key in gmid.QUANTITIES:
        arrays[key] = np.zeros(shape)
    for i, length in enumerate(lengths):
        for d, drain in enumerate(vds):
            arrays["id_w"][0, i, d, 0] = current / length
            arrays["gm_id"][0, i, d, 0] = gm_id
            arrays["gds_id"][0, i, d, 0] = 0.1 / (length * drain)
            arrays["gmb_id"][0, i, d, 0] = 0.2 * gm_id
            arrays["cgg_w"][0, i, d, 0] = 2e-15 * length
            arrays["cgd_w"][0, i, d, 0] = 0.3e-15
            arrays["ft"][0, i, d, 0] = gm_id * current / length / (2 * math.pi * 2e-15 * length)
            arrays["vth"][0, i, d, 0] = VTH
    np.savez(
        folder / f"{NMOS}_tt.npz", temp=np.array([27.0]), length=lengths, vds=vds,
        vsb=vsb, vgs=vgs, width=gmid.WIDTH, fingers=gmid.FINGERS, **arrays,
    )
    return folder


def test_lookup_at_gm_id(tmp_path):
    tables = synthetic_table(tmp_path)
    gmid._cache.clear()
    result = gmid.lookup(NMOS, "tt", 27, 0.5, 0.3, 0.0, gm_id=15.0, tables=tables)
    # invert the EKV gm/ID for the current
    slope_voltage = 2 * SLOPE * THERMAL
    x = np.linspace(-10, 10, 200001)
    soft = np.log1p(np.exp(x))
    curve = 2 / (1 + np.exp(-x)) / (soft * slope_voltage)
    point = x[np.argmin(np.abs(curve - 15.0))]
    expected = 1e-6 * np.log1p(np.exp(point)) ** 2 / 0.5
    assert abs(result["id_w"] / expected - 1) < 0.02
    assert abs(result["vgs"] - (VTH + point * slope_voltage)) < 0.005
    assert abs(result["gm_gds"] - 15.0 / (0.1 / 0.15)) < 1e-6


def test_lookup_interpolates_between_lengths(tmp_path):
    tables = synthetic_table(tmp_path)
    gmid._cache.clear()
    short = gmid.lookup(NMOS, "tt", 27, 0.5, 0.45, gm_id=20.0, tables=tables)
    long = gmid.lookup(NMOS, "tt", 27, 1.0, 0.45, gm_id=20.0, tables=tables)
    middle = gmid.lookup(NMOS, "tt", 27, math.sqrt(0.5), 0.45, gm_id=20.0, tables=tables)
    # log-log in L is exact for a power law
    assert abs(middle["id_w"] / math.sqrt(short["id_w"] * long["id_w"]) - 1) < 1e-9
    assert abs(short["id_w"] / long["id_w"] - 2) < 1e-9


def test_lookup_by_vgs_agrees(tmp_path):
    tables = synthetic_table(tmp_path)
    gmid._cache.clear()
    by_gm_id = gmid.lookup(NMOS, "tt", 27, 1.0, 0.6, gm_id=12.0, tables=tables)
    by_vgs = gmid.lookup(NMOS, "tt", 27, 1.0, 0.6, vgs=by_gm_id["vgs"], tables=tables)
    assert abs(by_vgs["gm_id"] / 12.0 - 1) < 0.01
    assert abs(by_vgs["id_w"] / by_gm_id["id_w"] - 1) < 0.01


def test_lookup_out_of_range(tmp_path):
    tables = synthetic_table(tmp_path)
    gmid._cache.clear()
    with pytest.raises(ValueError, match="gm/ID"):
        gmid.lookup(NMOS, "tt", 27, 1.0, 0.3, gm_id=60.0, tables=tables)
    with pytest.raises(ValueError, match="L "):
        gmid.lookup(NMOS, "tt", 27, 0.2, 0.3, gm_id=10.0, tables=tables)
    with pytest.raises(ValueError, match="temp"):
        gmid.lookup(NMOS, "tt", 30, 1.0, 0.3, gm_id=10.0, tables=tables)
    with pytest.raises(ValueError, match="exactly one"):
        gmid.lookup(NMOS, "tt", 27, 1.0, 0.3, tables=tables)
    with pytest.raises(FileNotFoundError):
        gmid.lookup(NMOS, "ss", 27, 1.0, 0.3, gm_id=10.0, tables=tables)


# deck

def test_pmos_deck(tmp_path):
    deck = gmid.write_deck(PMOS, "ss", tmp_path).read_text().splitlines()
    assert ".lib cornerMOSlv.lib mos_ss" in deck
    assert "set num_threads=1" in deck
    devices = [line for line in deck if line.startswith("xl")]
    assert len(devices) == len(gmid.LENGTHS) * len(gmid.VSB[PMOS])
    assert all(" d g 0 b" in line and "w=10u" in line and "ng=2" in line for line in devices)
    # forward bias puts the n-well below the source at 0 V
    last = len(gmid.VSB[PMOS]) - 1
    assert f"VB{last} b{last} 0 -0.5" in deck and "VB0 b0 0 0.4" in deck
    assert deck.count("dc VG 0 -1.35 -0.01") == len(gmid.TEMPS) * len(gmid.VDS)
    assert sum(line.startswith("wrdata t") for line in deck) == len(gmid.TEMPS) * len(gmid.VDS)
