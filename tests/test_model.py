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


def write_temperature(folder, suffix, scale):
    """Sense and input tables at every point of one temperature, each point's gain scaled."""
    for index, (name, _, _) in enumerate(extract.POINTS):
        gain = scale * (1 + 0.1 * index)
        node_table(folder / f"sense_{suffix}_{name}", gain * known(FREQ), 0.9 * known(FREQ), 0.4 * known(FREQ))
        node_table(folder / f"input_{suffix}_{name}", 0.01 * known(FREQ), 0.02 * known(FREQ),
                   0.03 * known(FREQ))


def test_fit_temperature_equals_the_fits_one_by_one(tmp_path, monkeypatch):
    monkeypatch.setattr(extract, "POINTS", extract.POINTS[:2])
    write_temperature(tmp_path, "r", 1.0)
    write_temperature(tmp_path, "h", 0.5)
    room = extract.fit_temperature(tmp_path, "r", workers=2)
    hot = extract.fit_temperature(tmp_path, "h", starts=room, workers=2)
    assert list(room) == [name for name, _, _ in extract.POINTS]
    for suffix, fits, starts in (("r", room, None), ("h", hot, room)):
        for name, _, _ in extract.POINTS:
            freq, measured = extract.responses(tmp_path, f"{suffix}_{name}")
            alone = extract.fit_point(freq, measured, starts[name] if starts else None)
            assert fits[name]["a"]["k"] == alone["a"]["k"]
            assert fits[name]["a"]["p3"] == alone["a"]["p3"]
    # the second point's amplifier gain is 1.1 times the first's, and half that when hot
    assert room["p1u"]["a"]["k"] / room["p0"]["a"]["k"] == pytest.approx(1.1, rel=1e-3)
    assert hot["p0"]["a"]["k"] == pytest.approx(0.5 * room["p0"]["a"]["k"], rel=1e-3)


def test_fit_temperature_missing_point(tmp_path, monkeypatch):
    monkeypatch.setattr(extract, "POINTS", extract.POINTS[:2])
    write_temperature(tmp_path, "r", 1.0)
    (tmp_path / "input_r_p1u").unlink()
    with pytest.raises(MeasureError):
        extract.fit_temperature(tmp_path, "r", workers=2)


# generator, short and reference pin

def test_generator_known(tmp_path):
    write(tmp_path / "dc_r_VMI", ["ilow"], [[1.4e-7]])
    write(tmp_path / "ac_r_VMI", ["frequency", "low_re"], [[10, 1.6e-7]])
    write(tmp_path / "ac_r_VMO", ["frequency", "low_re"], [[10, 5e-8]])
    generator = extract.read_generator(tmp_path, "r")
    assert generator == pytest.approx({"ilow": 1.4e-7, "glow_in": 1.6e-7, "glow_out": 5e-8})
    assert extract.generator_current(generator, 1.2, 0.8, 0.8) == pytest.approx(1.4e-7 + 1.6e-8)


def test_generator_wrong_sign(tmp_path):
    write(tmp_path / "dc_r_VMI", ["ilow"], [[-1.4e-7]])
    write(tmp_path / "ac_r_VMI", ["frequency", "low_re"], [[10, 1.6e-7]])
    write(tmp_path / "ac_r_VMO", ["frequency", "low_re"], [[10, 5e-8]])
    with pytest.raises(MeasureError):
        extract.read_generator(tmp_path, "r")


def test_short_known_and_missing(tmp_path):
    write(tmp_path / "short_c_lo", ["ishort"], [[0.019]])
    with pytest.raises(MeasureError):
        extract.read_short(tmp_path, "c")
    write(tmp_path / "short_c_hi", ["ishort"], [[0.022]])
    assert extract.read_short(tmp_path, "c") == pytest.approx({"lo": 0.019, "hi": 0.022})


def test_reference_capacitance(tmp_path):
    # 3.7 pF at 100 kHz
    admittance = 2 * math.pi * extract.REFERENCE_AT * 3.7e-12
    write(tmp_path / "reference", ["frequency", "y_re", "y_im"], [[extract.REFERENCE_AT, 1e-12, admittance]])
    assert extract.read_reference(tmp_path) == pytest.approx(3.7e-12)
    write(tmp_path / "reference", ["frequency", "y_re", "y_im"], [[extract.REFERENCE_AT, 1e-12, -admittance]])
    with pytest.raises(MeasureError):
        extract.read_reference(tmp_path)


def test_continued_fit_keeps_the_chain_order():
    start = extract.fit(FREQ, known(FREQ))
    shifted = extract.fit(FREQ, 1.1 * known(FREQ * 0.9), start)
    assert shifted["k"] == pytest.approx(132, rel=1e-3)
    for key in ("p1", "p2", "p3"):
        assert shifted[key] == pytest.approx(start[key] / 0.9, rel=0.05)


# cards and tables

def card_values():
    return {name: 1.0 + index * 1e-3 for index, name in enumerate(extract.parameter_names())}


def test_card_round_trip(tmp_path):
    values = card_values()
    path = tmp_path / "ldo_tt.mod"
    path.write_text(extract.card("ldo_tt", values, "a test"))
    assert path.read_text().startswith("* Generated by model/extract.py (a test)")
    assert extract.read_card(path) == pytest.approx(values)


def test_card_refuses_a_missing_value():
    values = card_values()
    del values["a_k_p1m_r"]
    with pytest.raises(MeasureError):
        extract.card("ldo_tt", values, "a test")


def test_read_card_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        extract.read_card(tmp_path / "none.mod")
    (tmp_path / "bad.mod").write_text(".model x ldo_model (\n+ cref=three\n+ )\n")
    with pytest.raises(MeasureError):
        extract.read_card(tmp_path / "bad.mod")


@pytest.mark.parametrize("first, second", [(1.0, 1.015), (1.015, 1.0), (-1.0, -1.015)])
def test_drift_flags_more_than_one_percent(first, second):
    far = extract.drift({"a": first, "b": 2.0}, {"a": second, "b": 2.001})
    assert list(far) == ["a"]


def test_drift_refuses_different_parameters():
    with pytest.raises(MeasureError):
        extract.drift({"a": 1.0}, {"b": 1.0})


def test_tables_are_the_generator_output():
    for name, writer in extract.TABLES.items():
        assert (ROOT / "model" / "tables" / name).read_text() == writer(), name


def test_corner_name(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow_cold vdd=1.1\n.temp -20\n")
    assert model.corner_name(header) == "slow_cold"
    header.write_text(".temp -20\n")
    with pytest.raises(MeasureError):
        model.corner_name(header)


# the bench's own figures

def test_header_params(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.1\n.param rref=100000.0\n.param cout=1e-06\n.param esr=0.01\n"
                      ".param vref=0.8\n")
    assert extract.header_params(header)["cout"] == pytest.approx(1e-6)
    assert extract.header_params(header)["temp"] == pytest.approx(27)
    header.write_text(".param vdd=1.1\n")
    with pytest.raises(MeasureError):
        extract.header_params(header)


def own_tables(folder, psr, weak=None):
    for load in model.OWN_LOADS:
        value = 42 if load == weak else psr
        rows = [[f, 10 ** (-value / 20), 0.1] for f in FREQ]
        write(folder / f"own_{load}", ["frequency", "h_out", "zout"], rows)


def test_own_values_known(tmp_path):
    own_tables(tmp_path, 50)
    values = model.own_values(tmp_path)
    assert values["model_psr_min_db"] == pytest.approx(50)
    assert values["model_zout_peak_mohm"] == pytest.approx(100)


@pytest.mark.parametrize("weak", ["10u", "5m"])
def test_own_psr_picks_worst_load(tmp_path, weak):
    own_tables(tmp_path, 50, weak)
    assert model.own_values(tmp_path)["model_psr_min_db"] == pytest.approx(42)


def test_own_values_missing(tmp_path):
    with pytest.raises(MeasureError):
        model.own_values(tmp_path)


# the amplifier's slew and the bias's start

def slew_table(folder, rate, start=0.9):
    time = np.linspace(0, extract.SLEW_STOP, 601)
    vea = np.where(time <= extract.SLEW_AT, start, np.maximum(start - rate * (time - extract.SLEW_AT), 0.3))
    write(folder / "slew_r", ["time", "vea"], [[t, v] for t, v in zip(time, vea)])


@pytest.mark.parametrize("rate", [0.5e6, 1e6])
def test_slew_known(tmp_path, rate):
    slew_table(tmp_path, rate)
    assert extract.read_slew(tmp_path, "r") == pytest.approx(rate, rel=0.05)


def test_slew_that_never_falls(tmp_path):
    slew_table(tmp_path, 1e3)
    with pytest.raises(MeasureError):
        extract.read_slew(tmp_path, "r")


def test_slew_missing(tmp_path):
    with pytest.raises(MeasureError):
        extract.read_slew(tmp_path, "r")


def start_table(folder, half_at, final=48e-9):
    time = np.linspace(0, 40e-6, 401)
    current = np.where(time < half_at, 0.0, final)
    write(folder / "start_r", ["time", "ib"], [[t, i] for t, i in zip(time, current)])


def test_start_known(tmp_path):
    # the input crosses 0.7 V at 6.36 us; half the bias at 9.1 us is a lag of 2.74 us, 3.95 us as a time constant
    start_table(tmp_path, 9.1e-6)
    assert extract.read_start(tmp_path, "r") == pytest.approx((9.1e-6 - 10e-6 * 0.7 / 1.1) / math.log(2), rel=0.02)


def test_start_before_the_threshold_takes_the_least_delay(tmp_path):
    start_table(tmp_path, 5e-6)
    assert extract.read_start(tmp_path, "r") == pytest.approx(extract.LEAST_DELAY)


def test_start_dead_bias(tmp_path):
    start_table(tmp_path, 9e-6, final=0.0)
    with pytest.raises(MeasureError):
        extract.read_start(tmp_path, "r")


def test_partial_drift_holds_what_was_extracted():
    committed = {"a": 1.0, "b": 2.0, "c": 3.0}
    assert extract.drift(committed, {"a": 1.5}, partial=True) == {"a": (1.0, 1.5)}
    assert extract.drift(committed, {"a": 1.0, "b": 2.0}, partial=True) == {}
    with pytest.raises(MeasureError):
        extract.drift(committed, {"a": 1.0, "b": 2.0})
    with pytest.raises(MeasureError):
        extract.drift(committed, {"d": 1.0}, partial=True)


def test_blocks_control_one_temperature_a_run():
    cold, room = extract.blocks_control("c"), extract.blocks_control("r")
    assert cold.splitlines()[0] == "option temp=-20"
    assert "wrdata op_c_p0 " in cold and "_r_" not in cold
    assert "wrdata reference" in room and "wrdata reference" not in cold
    with pytest.raises(KeyError):
        extract.blocks_control("x")


def test_devices_control_takes_the_points_of_its_temperature():
    points = {suffix: {name: {"vsource": 1.1, "vgate": 0.5 if suffix == "h" else 0.6, "vwell": 1.1,
                              "vdrain": 0.8} for name, _, _ in extract.POINTS} for suffix, _ in extract.TEMPERATURES}
    hot = extract.devices_control(points, "h")
    assert hot.splitlines()[0] == "option temp=85"
    assert "alter VPG dc = 0.5" in hot and "alter VPG dc = 0.6" not in hot
    assert "pass_h_p5m_VPD" in hot and "pass_c_" not in hot
