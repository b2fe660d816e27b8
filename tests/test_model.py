import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import extract  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
FREQ = np.logspace(0, 8, 81)


def write(path, columns, rows):
    lines = [" ".join(columns)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def node_table(path, ea, gate, well):
    rows = [[f, ea[i].real, ea[i].imag, gate[i].real, gate[i].imag, well[i].real, well[i].imag]
            for i, f in enumerate(FREQ)]
    write(path, ["frequency"] + extract.NODE_COLUMNS, rows)


def known(freq):
    """An amplifier-like response: 120 with a doublet at 50 and 80 kHz and poles at 10 and 30 MHz."""
    s = 1j * freq
    return 120 * (1 + s / 50e3) / ((1 + s / 80e3) * (1 + s / 10e6) * (1 + s / 30e6))


# load labels

def test_amps():
    assert extract.amps("5m") == pytest.approx(5e-3)
    assert extract.amps("10u") == pytest.approx(10e-6)
    assert extract.amps("0") == 0


def test_amps_garbled():
    with pytest.raises(MeasureError):
        extract.amps("5x")


# fit

def test_fit_known_response():
    result = extract.fit(FREQ, known(FREQ))
    assert result["k"] == pytest.approx(120, rel=1e-3)
    for at in (10e3, 100e3, 1e6, 5e6):
        assert abs(extract.evaluate(result, [at])[0] / known(np.array([at])) - 1) < 0.01
    assert result["error_db"] < 0.1
    assert result["p1"] >= result["p2"] >= result["p3"]


def test_fit_sign_and_scale():
    # a negative gain (alpha can be) and a response twice as large
    assert extract.fit(FREQ, -known(FREQ) / 120)["k"] == pytest.approx(-1, rel=1e-3)
    assert extract.fit(FREQ, 2 * known(FREQ))["k"] == pytest.approx(240, rel=1e-3)


def test_fit_right_half_plane_zero():
    s = 1j * FREQ
    response = 0.5 * (1 - s / 200e3) / (1 + s / 400e3)
    result = extract.fit(FREQ, response)
    value = extract.evaluate(result, [200e3])[0]
    assert np.degrees(np.angle(value)) == pytest.approx(np.degrees(np.angle(0.5 * (1 - 1j) / (1 + 0.5j))), abs=1)


def test_fit_refuses_nothing():
    with pytest.raises(MeasureError):
        extract.fit(FREQ, np.zeros(len(FREQ), dtype=complex))
    with pytest.raises(MeasureError):
        extract.fit(FREQ[:5], known(FREQ[:5]))


def test_evaluate_matches_rational():
    vector = [3.0, 0.4, 0.02, 5.0, 6.5, 7.2]
    highest, middle, lowest = sorted([10 ** 5.0, 10 ** 6.5, 10 ** 7.2], reverse=True)
    parameters = {"k": 3.0, "n1": 0.4 / (2 * math.pi * extract.ZERO_SCALE),
                  "n2": 0.02 / (2 * math.pi * extract.ZERO_SCALE) ** 2,
                  "p1": highest, "p2": middle, "p3": lowest}
    assert np.allclose(extract.evaluate(parameters, FREQ), extract.rational(FREQ, vector))


# block responses

def test_responses_known(tmp_path):
    ones = np.ones(len(FREQ), dtype=complex)
    node_table(tmp_path / "sense_1m", 100 * ones, 104 * ones, 50 * ones)
    node_table(tmp_path / "input_1m", 0.5 * ones, 0.46 * ones, 0.77 * ones)
    _, responses = extract.responses(tmp_path, "1m")
    assert responses["a"][0] == pytest.approx(100)
    assert responses["g"][0] == pytest.approx(1.04)
    assert responses["w"][0] == pytest.approx(0.5)
    assert responses["r"][0] == pytest.approx(0.5)
    assert responses["bg"][0] == pytest.approx(0.46 - 1.04 * 0.5)
    assert responses["bw"][0] == pytest.approx(0.77 - 0.5 * 0.5)


def test_responses_garbled(tmp_path):
    shutil.copy(CASES / "sense_garbled", tmp_path / "sense_1m")
    ones = np.ones(len(FREQ), dtype=complex)
    node_table(tmp_path / "input_1m", ones, ones, ones)
    with pytest.raises(MeasureError):
        extract.responses(tmp_path, "1m")


def test_responses_missing(tmp_path):
    with pytest.raises(MeasureError):
        extract.responses(tmp_path, "1m")


# pass device and generator

def device_tables(folder, gm, gmb, gds, source_sum=None):
    write(folder / "dc_1m", ["ipass", "ilow"], [[1e-3, 1.4e-7]])
    values = {"VPG": (-gm, 0), "VPW": (-gmb, 0), "VPD": (-gds, 0),
              "VPS": (gm + gmb + gds if source_sum is None else source_sum, 0),
              "VMI": (0, 1.6e-7), "VMO": (0, 5e-8)}
    for source, (passing, low) in values.items():
        write(folder / f"ac_{source}_1m", ["frequency", "pass_re", "low_re"], [[10, passing, low]])


def test_devices_known(tmp_path):
    device_tables(tmp_path, 20e-3, 5e-3, 1e-3)
    device = extract.read_devices(tmp_path, "1m")
    assert device["gm"] == pytest.approx(20e-3)
    assert device["gmb"] == pytest.approx(5e-3)
    assert device["gds"] == pytest.approx(1e-3)
    assert device["glow_in"] == pytest.approx(1.6e-7)
    assert device["ilow"] == pytest.approx(1.4e-7)


def test_devices_inconsistent(tmp_path):
    device_tables(tmp_path, 20e-3, 5e-3, 1e-3, source_sum=13e-3)
    with pytest.raises(MeasureError):
        extract.read_devices(tmp_path, "1m")


def test_devices_wrong_sign(tmp_path):
    device_tables(tmp_path, -20e-3, 5e-3, 1e-3)
    with pytest.raises(MeasureError):
        extract.read_devices(tmp_path, "1m")


# the deck and the bench's figures

def test_header_params(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.1\n.param rref=100000.0\n.param cout=1e-06\n.param esr=0.01\n")
    assert extract.header_params(header)["cout"] == pytest.approx(1e-6)
    header.write_text(".param vdd=1.1\n")
    with pytest.raises(MeasureError):
        extract.header_params(header)


def test_model_output_missing(tmp_path):
    with pytest.raises(MeasureError):
        model.model_output(tmp_path, "0")


def test_model_figures_known(tmp_path):
    # a first-order loop 1000 / (1 + s/10 Hz) crosses at 10 kHz with 90 degrees;
    # PSR of 50 dB, flat, and 0.1 ohm at every load
    s = 1j * FREQ
    loop = 1000 / (1 + s / 10)
    for label in model.measure.LOADS:
        rows = [[f, 10 ** (-50 / 20), loop[i].real, loop[i].imag, 0.1] for i, f in enumerate(FREQ)]
        write(tmp_path / f"model_ac_{label}", ["frequency", "h_out", "t_re", "t_im", "zout"], rows)
    for label, value in {"0": 0.801, "5m": 0.799, "high": 0.8005, "low": 0.7985}.items():
        write(tmp_path / f"model_op_{label}", [f"out_{label}"], [[value]])
    values = model.model_figures(tmp_path)
    assert values["model_psr_min_db"] == pytest.approx(50)
    assert values["model_pm_min_deg"] == pytest.approx(90, abs=1)
    assert values["model_loop_gain_db"] == pytest.approx(60, abs=0.1)
    assert values["model_dropout_mv"] == pytest.approx(2.0)
    assert values["model_load_reg_mv"] == pytest.approx(2.0)
    assert values["model_zout_peak_mohm"] == pytest.approx(100)


@pytest.mark.parametrize("weak", ["10u", "5m"])
def test_model_psr_picks_worst_load(tmp_path, weak):
    s = 1j * FREQ
    loop = 1000 / (1 + s / 10)
    for label in model.measure.LOADS:
        psr = 42 if label == weak else 50
        rows = [[f, 10 ** (-psr / 20), loop[i].real, loop[i].imag, 0.1] for i, f in enumerate(FREQ)]
        write(tmp_path / f"model_ac_{label}", ["frequency", "h_out", "t_re", "t_im", "zout"], rows)
    for label in ("0", "5m", "high", "low"):
        write(tmp_path / f"model_op_{label}", [f"out_{label}"], [[0.8]])
    assert model.model_figures(tmp_path)["model_psr_min_db"] == pytest.approx(42)
