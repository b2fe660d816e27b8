import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "measure")


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([np.atleast_1d(columns[name]) for name in names])
    with open(path, "w") as handle:
        handle.write(" " + "  ".join(names) + "\n")
        for row in rows:
            handle.write(" " + "  ".join(f"{value:.10e}" for value in row) + "\n")


def two_pole(freq, gain, pole1, pole2):
    s = 1j * freq
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def analytic_margin(gain, pole1, pole2):
    freq = np.logspace(-2, 9, 200001)
    loop = two_pole(freq, gain, pole1, pole2)
    index = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + math.degrees(np.angle(loop[index]))


# tables

@pytest.mark.parametrize("name", ["garbled_number", "short_header", "wrong_column", "empty"])
def test_garbled_tables_fail(name):
    with pytest.raises(MeasureError):
        measure.read_table(os.path.join(CASES, name), ["frequency", "h_out"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_table(str(tmp_path / "nothing"), ["time"])


def test_table_reads_columns_by_name(tmp_path):
    path = tmp_path / "table"
    write_table(path, {"time": [0.0, 1.0], "b": [3.0, 4.0], "a": [1.0, 2.0]})
    table = measure.read_table(str(path), ["a", "b"])
    assert list(table["a"]) == [1.0, 2.0]
    assert list(table["b"]) == [3.0, 4.0]


# phase margin

@pytest.mark.parametrize("gain, pole1, pole2", [(1000, 10, 1e5), (3000, 1, 3e4), (100, 1e3, 2e4)])
def test_phase_margin_of_two_pole_loop(gain, pole1, pole2):
    freq = np.logspace(-2, 8, 401)
    loop = two_pole(freq, gain, pole1, pole2)
    margin = measure.phase_margin(freq, loop.real, loop.imag)
    assert margin == pytest.approx(analytic_margin(gain, pole1, pole2), abs=0.5)


def test_phase_margin_independent_of_sweep_order():
    freq = np.logspace(-2, 8, 401)
    loop = two_pole(freq, 1000, 10, 1e5)
    forward = measure.phase_margin(freq, loop.real, loop.imag)
    backward = measure.phase_margin(freq[::-1], loop.real[::-1], loop.imag[::-1])
    assert forward == pytest.approx(backward)


def test_phase_margin_takes_the_worst_crossing():
    freq = np.logspace(0, 8, 801)
    s = 1j * freq
    # crosses 0 dB three times: a dip below 1 and back, then the final crossing
    loop = 30 / (1 + s / 1e2) * (1 + s / 1e4) / (1 + s / 1e6) * (1 + s / 3e3) / (1 + s / 3e4)
    margin = measure.phase_margin(freq, loop.real, loop.imag)
    magnitude = np.abs(loop)
    phases = np.degrees(np.unwrap(np.angle(loop)))
    crossings = [180 + phases[i] for i in range(1, len(freq)) if magnitude[i - 1] >= 1 > magnitude[i]]
    assert len(crossings) >= 1
    assert margin == pytest.approx(min(crossings), abs=1)


def test_corner_frequency_of_one_pole():
    freq = np.logspace(0, 8, 161)
    magnitude = np.abs(300 / (1 + 1j * freq / 2.5e4))
    assert measure.corner_frequency(freq, magnitude) == pytest.approx(2.5e4, rel=0.01)
    assert measure.corner_frequency(freq[::-1], magnitude[::-1]) == pytest.approx(2.5e4, rel=0.01)


def test_corner_frequency_needs_a_roll_off():
    freq = np.logspace(0, 3, 31)
    with pytest.raises(MeasureError):
        measure.corner_frequency(freq, np.ones(31))


def test_unity_frequency_of_integrator():
    freq = np.logspace(0, 8, 161)
    loop = 1e5 / (1j * freq)
    assert measure.unity_frequency(freq, loop.real, loop.imag) == pytest.approx(1e5, rel=0.01)


def test_inner_loop_below_unity_is_stable():
    freq = np.logspace(0, 8, 81)
    loop = two_pole(freq, 0.5, 10, 1e5)
    assert measure.phase_margin(freq, loop.real, loop.imag, below_unity=180.0) == 180.0


def test_phase_margin_without_crossing_fails():
    freq = np.logspace(0, 6, 61)
    loop = two_pole(freq, 0.5, 10, 1e5)
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, loop.real, loop.imag)


def test_dc_sign():
    freq = np.array([1.0, 10.0])
    assert measure.dc_sign(freq, np.array([5.0, 4.0])) == 1
    assert measure.dc_sign(freq, np.array([-5.0, -4.0])) == 0
    assert measure.dc_sign(freq[::-1], np.array([4.0, -5.0])) == 0


# peaking

@pytest.mark.parametrize("quality", [0.5, 0.707, 1.0, 2.0])
def test_peaking_of_second_order_follower(quality):
    freq = np.logspace(3, 9, 6001)
    s = 1j * freq / 1e6
    follower = 0.9 / (1 + s / quality + s ** 2)
    expected = 0.0 if quality <= 1 / math.sqrt(2) else \
        20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality ** 2)))
    assert measure.peaking_db(freq, np.abs(follower)) == pytest.approx(expected, abs=0.05)


def test_peaking_of_pinned_well_is_against_unity():
    freq = np.logspace(0, 8, 81)
    magnitude = np.full(81, 1e-4)
    magnitude[-1] = 5e-3
    assert measure.peaking_db(freq, magnitude) == pytest.approx(20 * math.log10(5e-3))


# settling

def test_settle_time_of_exponential():
    time = np.linspace(0, 1e-3, 100001)
    tau = 20e-6
    value = 0.8 * (1 - np.exp(-time / tau))
    assert measure.settle_time(time, value, 0.8) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settle_time_after_a_late_excursion():
    time = np.linspace(0, 1e-3, 1001)
    value = np.full(1001, 0.8)
    value[600] = 0.7
    assert measure.settle_time(time, value, 0.8) == pytest.approx(time[600])


def test_unsettled_output_fails():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasureError):
        measure.settle_time(time, np.zeros(1001), 0.8)


# rejection and the rest

def test_rejection_of_first_order_leak():
    freq = np.logspace(-1, 6, 71)
    leak = np.abs(0.01 * (1 + 1j * freq / 1e4))
    assert measure.rejection_db(freq, leak, 50e3) == pytest.approx(40 - 20 * math.log10(math.hypot(1, 5)), abs=0.01)
    assert measure.rejection_at(freq, leak, 1e6) == pytest.approx(40 - 20 * math.log10(math.hypot(1, 100)), abs=0.01)
    assert measure.rejection_db(freq[::-1], leak[::-1], 50e3) == pytest.approx(measure.rejection_db(freq, leak, 50e3))


def test_rejection_needs_the_frequency():
    freq = np.logspace(-1, 4, 51)
    with pytest.raises(MeasureError):
        measure.rejection_db(freq, np.full(51, 0.01), 50e3)
    with pytest.raises(MeasureError):
        measure.rejection_at(freq, np.full(51, 0.01), 1e6)


@pytest.mark.parametrize("values", [[3.0, -2.0, 7.0], [7.0, -2.0, 3.0]])
def test_worst_in_both_orders(values):
    assert measure.worst(values, "min") == -2.0
    assert measure.worst(values, "max") == 7.0


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst([], "min")


def test_undershoot_and_average():
    time = np.linspace(0, 80e-6, 8001)
    value = 0.801 - 0.003 * np.exp(-(time - 20e-6) / 1e-6) * (time >= 20e-6)
    assert measure.undershoot(time, value, 20e-6) == pytest.approx(0.003, rel=1e-3)
    current = 1e-6 + 0.5e-6 * np.sin(2 * math.pi * 1e5 * time)
    assert measure.window_average(time, current, 0, 80e-6) == pytest.approx(1e-6, rel=1e-3)
    assert measure.peak_to_peak(time, current, 40e-6) == pytest.approx(1e-6, rel=1e-3)


# guard

GOOD = {"vout": 0.801, "vref": 0.8, "vea": 0.6, "vin": 1.2, "vbias": 0.075}


def test_guard_passes_a_regulating_point():
    assert measure.guard(GOOD) == []


@pytest.mark.parametrize("change", [{"vout": 0.78}, {"vout": 0.0}, {"vea": 1.19}, {"vea": 0.01}, {"vbias": 0.03}])
def test_guard_stops_a_dead_point(change):
    assert measure.guard({**GOOD, **change})


def write_point(folder, label, point):
    write_table(os.path.join(folder, f"op_{label}"), point)


def test_loop_bench_figures(tmp_path):
    freq = np.logspace(-2, 8, 201)
    for load in measure.LOADS:
        write_point(tmp_path, load, GOOD)
        loop = two_pole(freq, 1000, 10, 1e5)
        amplifier = np.abs(200 / (1 + 1j * freq / 1e5))
        write_table(tmp_path / f"loop_{load}", {"frequency": freq, "t_re": loop.real, "t_im": loop.imag,
                                                "h_buf": np.ones(201), "h_ea": amplifier})
        write_table(tmp_path / f"alpha_{load}", {"frequency": freq[:3], "alpha": [-0.2, -0.2, -0.2]})
    figures = measure.loop_figures(str(tmp_path))
    assert figures["loop_dc_sign"] == 1
    assert figures["pm_min_deg"] == pytest.approx(analytic_margin(1000, 10, 1e5), abs=0.5)
    assert figures["ibias_na"] == pytest.approx(0.075 / 1.55e6 * 1e9)
    assert figures["a_ea_5ma_db"] == pytest.approx(20 * math.log10(200), abs=0.01)
    assert figures["alpha_5ma"] == pytest.approx(-0.2)
    unity = measure.unity_frequency(freq, loop.real, loop.imag)
    assert figures["fea_over_ugf_min"] == pytest.approx(1e5 / unity, rel=0.02)


def test_bench_with_a_dead_point_prints_nothing(tmp_path, capsys, monkeypatch):
    for load in measure.LOADS:
        write_point(tmp_path, load, GOOD if load != "1m" else {**GOOD, "vout": 0.05})
        write_table(tmp_path / f"loop_{load}", {"frequency": [1.0, 2.0], "t_re": [10.0, 0.1],
                                                 "t_im": [0.0, -0.1], "h_buf": [1.0, 1.0]})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "loop"]) == 1
    assert "=" not in capsys.readouterr().out


def test_bench_with_a_missing_table_prints_nothing(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "psr"]) == 1
    assert capsys.readouterr().out == ""


def test_regulation_reports_a_latched_output(tmp_path):
    for load in measure.LOADS:
        write_point(tmp_path, load, {**GOOD, "vout": 1.2, "vea": 1.199})
    figures = measure.regulation_figures(str(tmp_path))
    assert figures["err_max_mv"] == pytest.approx(400)
    assert figures["err_1ma_mv"] == pytest.approx(400)


def test_regulation_refuses_a_dead_bias_in_the_window(tmp_path):
    for load in measure.LOADS:
        write_point(tmp_path, load, {**GOOD, "vbias": 0.0})
    with pytest.raises(MeasureError):
        measure.regulation_figures(str(tmp_path))


@pytest.mark.parametrize("errors", [(-3.0, 2.0), (2.0, -3.0)])
def test_regulation_worst_error_in_both_orders(tmp_path, errors):
    for index, load in enumerate(measure.LOADS):
        error = errors[0] if index == 0 else errors[1] if index == 5 else 0.5
        write_point(tmp_path, load, {**GOOD, "vout": 0.8 + error * 1e-3})
    figures = measure.regulation_figures(str(tmp_path))
    assert figures["err_max_mv"] == pytest.approx(3.0)
    assert figures["err_1ma_mv"] == pytest.approx(0.5)


def test_overshoot_of_second_order_step():
    time = np.linspace(0, 100e-6, 20001)
    zeta, omega = 0.4, 2 * math.pi * 200e3
    after = np.clip(time - 10e-6, 0, None)
    damped = omega * math.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * omega * after) * (np.cos(damped * after) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * after))
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    falling = 1.0 - 0.2 * response
    assert measure.overshoot_pct(time, falling, 10e-6) == pytest.approx(expected, rel=0.01)
    assert measure.overshoot_pct(time, 0.5 + 0.2 * response, 10e-6) == pytest.approx(expected, rel=0.01)


def test_overshoot_of_a_still_node_is_zero():
    time = np.linspace(0, 1e-3, 1001)
    assert measure.overshoot_pct(time, np.full(1001, 1.2) + 1e-5 * (time > 5e-4), 1e-4) == 0.0


# open reference

def write_open_case(folder, outputs, drop=12e-6, vbias=0.075, rise=0.0):
    write_point(folder, "1m", GOOD)
    write_table(os.path.join(folder, "pin"), {"vin": [1.2], "ref_drop": [drop]})
    settled, loaded = outputs
    write_table(os.path.join(folder, "open_1m"), {"vin": [1.2], "vout_open": [loaded], "vpin": [0.01],
                                                  "vbias": [vbias]})
    time = np.linspace(0, 3, 301)
    vout = settled - 0.2 * np.exp(-time / 0.1) + rise * (time - 3)
    write_table(os.path.join(folder, "open_0"), {"time": time, "vout_open": vout, "vpin": np.full(301, 0.01),
                                                 "vbias": np.full(301, vbias)})


@pytest.mark.parametrize("outputs", [(0.9, 0.3), (0.3, 0.9)])
def test_open_reference_takes_the_higher_output(tmp_path, outputs):
    write_open_case(tmp_path, outputs)
    figures = measure.openref_figures(str(tmp_path))
    assert figures["vout_open_v"] == pytest.approx(0.9, abs=1e-6)
    assert figures["ibias_na"] == pytest.approx(0.075 / 1.55e6 * 1e9)


def test_open_reference_slope_keeps_its_sign(tmp_path):
    write_open_case(tmp_path, (0.3, 0.1), rise=-0.5e-3)
    assert measure.openref_figures(str(tmp_path))["vout_open_slope_mv_s"] == pytest.approx(-0.5, rel=1e-3)


def test_open_reference_still_rising_fails(tmp_path):
    write_open_case(tmp_path, (0.3, 0.1), rise=2e-3)
    with pytest.raises(MeasureError, match="still moves"):
        measure.openref_figures(str(tmp_path))


def test_open_reference_too_short_fails(tmp_path):
    write_open_case(tmp_path, (0.3, 0.1))
    table = measure.read_table(os.path.join(tmp_path, "open_0"), ["time", "vout_open", "vpin", "vbias"])
    write_table(os.path.join(tmp_path, "open_0"), {name: values[:10] for name, values in table.items()})
    with pytest.raises(MeasureError, match="shorter"):
        measure.openref_figures(str(tmp_path))


def test_reference_drop_keeps_its_sign(tmp_path):
    write_open_case(tmp_path, (0.1, 0.1), drop=-5e-6)
    assert measure.refopen_figures(str(tmp_path))["ref_drop_uv"] == pytest.approx(-5.0)


def test_reference_drop_of_a_dead_point_fails(tmp_path):
    write_open_case(tmp_path, (0.1, 0.1))
    write_point(tmp_path, "1m", {**GOOD, "vout": 0.05})
    with pytest.raises(MeasureError, match="no regulation"):
        measure.refopen_figures(str(tmp_path))


def test_open_reference_with_a_dead_bias_fails(tmp_path):
    write_open_case(tmp_path, (0.1, 0.1), vbias=0.0)
    with pytest.raises(MeasureError, match="bias"):
        measure.openref_figures(str(tmp_path))


def test_open_reference_without_its_table_fails(tmp_path):
    write_open_case(tmp_path, (0.1, 0.1))
    os.remove(os.path.join(tmp_path, "open_1m"))
    with pytest.raises(MeasureError, match="missing"):
        measure.openref_figures(str(tmp_path))


# limit onset

def onset_sweep(knee, slope=-10.0):
    load = np.arange(1e-3, 20e-3 + 1e-9, 0.1e-3)
    vout = 0.8 + slope * np.clip(load - knee, 0, None)
    return load, vout


def test_onset_of_a_linear_fall():
    load, vout = onset_sweep(8e-3)
    assert measure.onset_load(load, vout, 0.8) == pytest.approx(10e-3, rel=1e-6)


def test_onset_counts_only_a_fall():
    load, vout = onset_sweep(8e-3, slope=10.0)
    with pytest.raises(MeasureError, match="within"):
        measure.onset_load(load, vout, 0.8)


def test_onset_takes_the_first_crossing():
    load = np.array([1e-3, 2e-3, 3e-3, 4e-3, 5e-3])
    vout = np.array([0.80, 0.77, 0.79, 0.70, 0.60])
    assert measure.onset_load(load, vout, 0.8) == pytest.approx(1e-3 + 1e-3 * 20 / 30)


def test_onset_is_against_the_reference():
    load, vout = onset_sweep(8e-3)
    assert measure.onset_load(load, vout, 0.81) == pytest.approx(9e-3, rel=1e-6)


def test_onset_needs_a_rising_sweep():
    load, vout = onset_sweep(8e-3)
    with pytest.raises(MeasureError, match="rising"):
        measure.onset_load(load[::-1], vout[::-1], 0.8)


def test_onset_bench_figures(tmp_path):
    write_point(tmp_path, "1m", GOOD)
    load, vout = onset_sweep(8e-3)
    write_table(tmp_path / "onset", {"iload": load, "vout": vout + 0.001, "vea": np.full(len(load), 0.5)})
    figures = measure.onset_figures(str(tmp_path))
    assert figures["onset_ma"] == pytest.approx(10.0, rel=1e-4)


def test_onset_bench_with_a_garbled_sweep_prints_nothing(tmp_path, capsys, monkeypatch):
    write_point(tmp_path, "1m", GOOD)
    with open(os.path.join(CASES, "onset_no_load")) as source:
        (tmp_path / "onset").write_text(source.read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "onset"]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_regulation_reports_a_miss_beside_a_railed_point(tmp_path, order):
    railed, high = [measure.LOADS[index] for index in order]
    for load in measure.LOADS:
        point = GOOD
        if load == railed:
            point = {**GOOD, "vea": 1.199}
        if load == high:
            point = {**GOOD, "vout": 1.0}
        write_point(tmp_path, load, point)
    figures = measure.regulation_figures(str(tmp_path))
    assert figures["err_max_mv"] == pytest.approx(200)


def test_regulation_refuses_a_railed_point_when_all_else_passes(tmp_path):
    for load in measure.LOADS:
        write_point(tmp_path, load, {**GOOD, "vea": 1.199} if load == "1u" else GOOD)
    with pytest.raises(MeasureError, match="1u"):
        measure.regulation_figures(str(tmp_path))


def test_onset_allows_a_falling_load_past_the_crossing():
    load, vout = onset_sweep(8e-3)
    after = load > 12e-3
    load = np.where(after, 12e-3 - (load - 12e-3), load)
    assert measure.onset_load(load, vout, 0.8) == pytest.approx(10e-3, rel=1e-6)


# core bench

@pytest.mark.parametrize("offsets", [(-0.013, 0.004, 0.009), (0.009, 0.004, -0.013)])
def test_follower_offset_keeps_the_largest_with_its_sign(tmp_path, offsets):
    for load, offset in zip(["1m", "2m", "5m"], offsets):
        write_point(tmp_path, load, GOOD)
        write_table(tmp_path / f"follower_{load}", {"vin": [1.2], "offset": [offset]})
    assert measure.core_figures(str(tmp_path))["follower_offset_mv"] == pytest.approx(-13.0)


def test_follower_offset_of_a_dead_core_fails(tmp_path):
    for load in ["1m", "2m", "5m"]:
        write_point(tmp_path, load, {**GOOD, "vout": 0.3})
        write_table(tmp_path / f"follower_{load}", {"vin": [1.2], "offset": [0.001]})
    with pytest.raises(MeasureError, match="no regulation"):
        measure.core_figures(str(tmp_path))


def test_follower_offset_without_its_table_fails(tmp_path):
    for load in ["1m", "2m", "5m"]:
        write_point(tmp_path, load, GOOD)
    with pytest.raises(MeasureError, match="missing"):
        measure.core_figures(str(tmp_path))


# noise

def write_raw(path, vectors, flags="real"):
    names = list(vectors)
    points = len(np.atleast_1d(vectors[names[0]]))
    lines = ["Title: noise case", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    data = np.column_stack([np.atleast_1d(vectors[name]) for name in names]).astype("<f8")
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(data.tobytes())


NOISE_FREQ = np.logspace(1, 5, 81)


def noise_case(reference=40e-9, flicker=300e-9, rhigh=1e-9, resistor=0.5e-9):
    """Four groups of generators: a white reference, MOS flicker in 1/sqrt(f) and two white resistors."""
    mos = flicker * np.sqrt(10 / NOISE_FREQ)
    vectors = {"frequency": NOISE_FREQ, "inoise_spectrum": np.ones(81),
               "onoise_rref": np.full(81, reference), "onoise_rref_thermal": np.full(81, reference),
               "onoise_n.xcore.x1.nsg13_lv_nmos": mos / math.sqrt(2),
               "onoise_n.xcore.x1.nsg13_lv_nmos_flicker": np.full(81, 1.0),
               "onoise_n.xcore.x2.nsg13_lv_pmos": mos / math.sqrt(2),
               "onoise_n.xbias.xr.nr1": np.full(81, rhigh),
               "onoise_n.xbias.xr.nr1_body thermal noise": np.full(81, 1.0),
               "onoise_r.xrs.r1": np.full(81, resistor)}
    total = np.sqrt(reference ** 2 + mos ** 2 + rhigh ** 2 + resistor ** 2)
    vectors["onoise_spectrum"] = total
    return vectors, total


def white_and_flicker_rms(white, flicker, low=10.0, high=1e5):
    return math.sqrt(white ** 2 * (high - low) + flicker ** 2 * 10 * math.log(high / low))


def test_integrated_white_noise():
    density = np.full(81, 100e-9)
    expected = 100e-9 * math.sqrt(1e5 - 10)
    assert measure.integrated_noise(NOISE_FREQ, density, (10, 1e5)) == pytest.approx(expected, rel=1e-6)
    assert measure.integrated_noise(NOISE_FREQ[::-1], density, (10, 1e5)) == pytest.approx(expected, rel=1e-6)


def test_integrated_flicker_noise():
    density = 300e-9 * np.sqrt(10 / NOISE_FREQ)
    expected = 300e-9 * math.sqrt(10 * math.log(1e4))
    assert measure.integrated_noise(NOISE_FREQ, density, (10, 1e5)) == pytest.approx(expected, rel=1e-6)
    # a part of the band, between grid points
    part = 300e-9 * math.sqrt(10 * math.log(5e4 / 33))
    assert measure.integrated_noise(NOISE_FREQ, density, (33, 5e4)) == pytest.approx(part, rel=1e-6)


def test_integrated_noise_needs_the_band():
    with pytest.raises(MeasureError, match="cover"):
        measure.integrated_noise(NOISE_FREQ, np.full(81, 1e-8), (1, 1e5))
    with pytest.raises(MeasureError, match="cover"):
        measure.integrated_noise(NOISE_FREQ, np.full(81, 1e-8), (10, 1e6))
    with pytest.raises(MeasureError, match="positive"):
        measure.integrated_noise(NOISE_FREQ, np.zeros(81), (10, 1e5))


def test_density_between_points():
    density = 300e-9 * np.sqrt(10 / NOISE_FREQ)
    assert measure.density_at(NOISE_FREQ, density, 12345.0) == pytest.approx(300e-9 * math.sqrt(10 / 12345), rel=1e-6)
    assert measure.density_at(NOISE_FREQ[::-1], density[::-1], 1e4) == pytest.approx(300e-9 * math.sqrt(1e-3), rel=1e-6)
    with pytest.raises(MeasureError):
        measure.density_at(NOISE_FREQ, density, 2e5)


def test_raw_file_reads_names_and_values(tmp_path):
    vectors, total = noise_case()
    write_raw(tmp_path / "case.raw", vectors)
    names, data = measure.read_raw(str(tmp_path / "case.raw"))
    assert names == list(vectors)
    assert data[:, names.index("onoise_spectrum")] == pytest.approx(total)
    assert data[:, names.index("onoise_n.xbias.xr.nr1_body thermal noise")] == pytest.approx(np.ones(81))


def broken_raw(path, kind):
    """A noise rawfile cut short, written in ASCII, or flagged complex."""
    vectors, _ = noise_case()
    if kind == "truncated":
        write_raw(path, vectors)
        path.write_bytes(path.read_bytes()[:-100])
    elif kind == "complex":
        write_raw(path, vectors, flags="complex")
    else:
        head = ["Title: noise case", "Plotname: Noise Spectral Density Curves", "Flags: real",
                f"No. Variables: {len(vectors)}", "No. Points: 3", "Variables:"]
        head += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(vectors)]
        rows = [f"{point}\t" + "\n\t".join(f"{np.atleast_1d(value)[point]:.6e}" for value in vectors.values())
                for point in range(3)]
        path.write_text("\n".join(head + ["Values:"] + rows) + "\n")


@pytest.mark.parametrize("kind", ["truncated", "ascii", "complex"])
def test_broken_raw_files_fail(tmp_path, kind):
    broken_raw(tmp_path / "case.raw", kind)
    with pytest.raises(MeasureError):
        measure.read_raw(str(tmp_path / "case.raw"))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_raw(str(tmp_path / "nothing.raw"))


def test_contributions_by_group():
    vectors, total = noise_case()
    freq, groups = measure.noise_contributions(list(vectors), np.column_stack(list(vectors.values())))
    assert set(groups) == {"reference", "rhigh", "mos", "resistor"}
    assert groups["reference"] == pytest.approx(np.full(81, 40e-9))
    assert groups["rhigh"] == pytest.approx(np.full(81, 1e-9))
    assert groups["mos"] == pytest.approx(300e-9 * np.sqrt(10 / NOISE_FREQ))


def test_contributions_by_block():
    vectors, total = noise_case()
    freq, blocks = measure.noise_contributions(list(vectors), np.column_stack(list(vectors.values())),
                                               measure.noise_block)
    assert set(blocks) == {"core", "bias", "bench"}
    assert blocks["core"] == pytest.approx(300e-9 * np.sqrt(10 / NOISE_FREQ))
    assert blocks["bias"] == pytest.approx(np.full(81, 1e-9))
    assert blocks["bench"] == pytest.approx(np.full(81, math.hypot(40e-9, 0.5e-9)))


def test_contributions_must_add_up():
    vectors, total = noise_case()
    vectors["onoise_spectrum"] = 2 * total
    with pytest.raises(MeasureError, match="add up"):
        measure.noise_contributions(list(vectors), np.column_stack(list(vectors.values())))


def test_contributions_refuse_an_unknown_device():
    vectors, total = noise_case()
    vectors["onoise_q.xbias.q1"] = np.zeros(81)
    with pytest.raises(MeasureError, match="unknown"):
        measure.noise_contributions(list(vectors), np.column_stack(list(vectors.values())))


def write_noise_bench(folder, vectors, total, ngspice_total=None):
    write_point(folder, "1m", GOOD)
    write_table(os.path.join(folder, "noise"), {"frequency": NOISE_FREQ, "onoise_spectrum": total})
    if ngspice_total is None:
        ngspice_total = measure.integrated_noise(NOISE_FREQ, total, (10, 1e5))
    write_table(os.path.join(folder, "noise_total"), {"onoise_total_rl_thermal": [1e-10], "onoise_total": [ngspice_total]})
    write_raw(os.path.join(folder, "contributions.raw"), vectors)


def test_noise_bench_figures(tmp_path):
    vectors, total = noise_case()
    write_noise_bench(tmp_path, vectors, total)
    figures = measure.noise_figures(str(tmp_path))
    spot = math.sqrt(40e-9 ** 2 + 9e-17 + 1e-18 + 0.25e-18)
    assert figures["noise_10k_nv"] == pytest.approx(spot * 1e9, rel=1e-4)
    white = math.sqrt(40e-9 ** 2 + 1e-18 + 0.25e-18)
    assert figures["noise_int_uv"] == pytest.approx(white_and_flicker_rms(white, 300e-9) * 1e6, rel=1e-4)
    assert figures["noise_rhigh_10k_nv"] == pytest.approx(1.0, rel=1e-6)
    assert figures["noise_reference_int_uv"] == pytest.approx(40e-9 * math.sqrt(1e5 - 10) * 1e6, rel=1e-6)
    assert figures["noise_mos_int_uv"] == pytest.approx(white_and_flicker_rms(0, 300e-9) * 1e6, rel=1e-6)


def test_noise_bench_against_ngspice_integral(tmp_path):
    vectors, total = noise_case()
    write_noise_bench(tmp_path, vectors, total, ngspice_total=1.1 * measure.integrated_noise(NOISE_FREQ, total, (10, 1e5)))
    with pytest.raises(MeasureError, match="ngspice"):
        measure.noise_figures(str(tmp_path))


def test_noise_bench_needs_every_group(tmp_path):
    vectors, total = noise_case(rhigh=0.0)
    del vectors["onoise_n.xbias.xr.nr1"], vectors["onoise_n.xbias.xr.nr1_body thermal noise"]
    write_noise_bench(tmp_path, vectors, total)
    with pytest.raises(MeasureError, match="rhigh"):
        measure.noise_figures(str(tmp_path))


def test_noise_bench_without_contributions_prints_nothing(tmp_path, capsys, monkeypatch):
    vectors, total = noise_case()
    write_noise_bench(tmp_path, vectors, total)
    os.remove(tmp_path / "contributions.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "noise"]) == 1
    assert capsys.readouterr().out == ""


# command benches

def test_run_logged_passes_a_clean_run(tmp_path):
    measure.run_logged([sys.executable, "-c", "print('note: fine')"], tmp_path, "clean.log")
    assert "fine" in (tmp_path / "clean.log").read_text()


@pytest.mark.parametrize("script", ["import sys; sys.exit(1)", "print('Error: no such vector')",
                                    "print('doAnalyses: TRAN:  Timestep too small')"])
def test_run_logged_fails_on_status_or_error_line(tmp_path, script):
    with pytest.raises(measure.RunError):
        measure.run_logged([sys.executable, "-c", script], tmp_path, "bad.log")


def test_run_deck_needs_the_regulator(tmp_path):
    with pytest.raises(MeasureError, match="does not include"):
        measure.run_deck("* title\nV1 a 0 1\n.end\n", tmp_path, "deck", "header.spice", "netlist.spice")


def test_run_decks_runs_every_deck_and_returns_each_error_in_order(tmp_path, monkeypatch):
    ran = []

    def fake_run_deck(text, folder, name, header, netlist):
        ran.append(folder)
        if text == "bad":
            raise measure.RunError(f"{folder} failed")

    monkeypatch.setattr(measure, "run_deck", fake_run_deck)
    runs = [("good", tmp_path / "a", "deck"), ("bad", tmp_path / "b", "deck"), ("good", tmp_path / "c", "deck")]
    errors = measure.run_decks(runs, "header.spice", "netlist.spice")
    assert sorted(ran) == [tmp_path / "a", tmp_path / "b", tmp_path / "c"]
    assert errors[0] is None and errors[2] is None
    assert isinstance(errors[1], measure.RunError) and str(tmp_path / "b") in str(errors[1])


def test_run_decks_returns_a_deck_without_the_regulator_as_an_error(tmp_path):
    errors = measure.run_decks([("* title\nV1 a 0 1\n.end\n", tmp_path / "a", "deck")], "header.spice",
                               "netlist.spice")
    assert isinstance(errors[0], MeasureError)


# fbb bench

def well_swing(time, short_at=270e-6, diode=2e-6, vsb=0.55):
    """V_SB and the well line's current through a short: a charging spike that dies in 1 us, then the diode."""
    after = np.clip(time - short_at, 0, None) / 1e-6
    shorted = time >= short_at
    swing_vsb = np.where(shorted, vsb - 0.3 * np.exp(-after), 0.25)
    swing_well = np.where(shorted, diode + 1e-3 * np.exp(-after), 1e-9)
    return swing_vsb, swing_well


def write_fbb_case(folder, swing=well_swing, short_at=270e-6, end=300e-6, well_5ma=1e-9, steady=True):
    for load in measure.LOADS:
        write_point(folder, load, GOOD)
        if steady:
            write_table(folder / f"fbb_{load}", {"vsb": [0.3 if load == "5m" else 0.05],
                                                 "well": [well_5ma if load == "5m" else 1e-12]})
    time = np.linspace(0, end, int(round(end / 50e-9)) + 1)
    vsb, well = swing(time)
    write_table(folder / "fbb_tran", {"time": time, "vsb": vsb, "well": well})
    return measure.fbb_figures(str(folder), short_at=short_at)


def test_fbb_diode_current_is_the_settled_well_current(tmp_path):
    figures = write_fbb_case(tmp_path)
    assert figures["diode_short_na"] == pytest.approx(2000, rel=0.01)
    assert figures["diode_na"] == pytest.approx(2000, rel=0.01)
    assert figures["vsb_short_mv"] == pytest.approx(550, rel=1e-3)
    assert figures["vsb_mv"] == pytest.approx(550, rel=1e-3)


@pytest.mark.parametrize("well_5ma, short, largest", [(3e-6, 2e-6, 3e-6), (2e-6, 3e-6, 3e-6)])
def test_fbb_diode_current_is_the_largest_of_steady_and_short(tmp_path, well_5ma, short, largest):
    figures = write_fbb_case(tmp_path, lambda t: well_swing(t, diode=short), well_5ma=well_5ma)
    assert figures["diode_5ma_na"] == pytest.approx(well_5ma * 1e9)
    assert figures["diode_na"] == pytest.approx(largest * 1e9, rel=0.01)


@pytest.mark.parametrize("before, during", [(0.40, 0.55), (0.55, 0.40)])
def test_fbb_short_entry_is_reported_apart(tmp_path, before, during):
    def swing(time):
        return np.where(time >= 270e-6, during, before), np.full(len(time), 1e-9)
    figures = write_fbb_case(tmp_path, swing)
    assert figures["vsb_short_mv"] == pytest.approx(during * 1e3)
    assert figures["vsb_mv"] == pytest.approx(max(before, during) * 1e3)


def test_fbb_well_still_moving_fails(tmp_path):
    def swing(time):
        vsb, well = well_swing(time)
        return vsb + 500 * np.clip(time - 270e-6, 0, None), well
    with pytest.raises(MeasureError, match="not settled"):
        write_fbb_case(tmp_path, swing)


def test_fbb_short_too_brief_fails(tmp_path):
    with pytest.raises(MeasureError, match="settle"):
        write_fbb_case(tmp_path, end=280e-6)


def test_fbb_without_the_short_fails(tmp_path):
    with pytest.raises(MeasureError, match="short"):
        write_fbb_case(tmp_path, short_at=400e-6)


def test_fbb_missing_steady_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        write_fbb_case(tmp_path, steady=False)


def test_fbb_table_without_the_well_current_fails(tmp_path):
    write_fbb_case(tmp_path)
    write_table(tmp_path / "fbb_tran", {"time": np.linspace(0, 300e-6, 11), "vsb": np.zeros(11)})
    with pytest.raises(MeasureError, match="well"):
        measure.fbb_figures(str(tmp_path))


# restart bench

def write_brownout(folder, vin, current):
    write_table(folder / "brownout", {"vin": vin, "vbias": np.asarray(current) * measure.BIAS_RESISTOR})


@pytest.mark.parametrize("falling", [True, False])
def test_dying_input_is_the_highest_dead_point(tmp_path, falling):
    vin = np.round(np.arange(0.0, 1.33, 0.01), 2)
    current = np.where(vin > 0.42, 50e-9, 1e-12)
    if falling:
        vin, current = vin[::-1], current[::-1]
    write_brownout(tmp_path, vin, current)
    assert measure.dying_input(str(tmp_path)) == pytest.approx(0.42)


def test_dying_input_needs_a_live_start_and_a_dead_end(tmp_path):
    vin = np.linspace(1.32, 0.0, 133)
    write_brownout(tmp_path, vin, np.full(133, 50e-9))
    with pytest.raises(MeasureError, match="runs down"):
        measure.dying_input(str(tmp_path))
    write_brownout(tmp_path, vin, np.full(133, 1e-12))
    with pytest.raises(MeasureError, match="not running"):
        measure.dying_input(str(tmp_path))


def write_restart(folder, vbias_start, settle_at, vbias_end=0.075):
    write_point(folder, "full", GOOD)
    time = np.linspace(0, 510e-6, 511)
    vout = np.where(time < settle_at, 0.5, GOOD["vout"])
    vbias = np.where(time < 20e-6, vbias_start, vbias_end)
    write_table(folder / "restart", {"time": time, "vout": vout, "vbias": vbias})


def test_restart_time_from_the_ramp(tmp_path):
    write_restart(tmp_path, 0.001, 123e-6)
    assert measure.restart_figures(str(tmp_path))["restart_us"] == pytest.approx(122.0, abs=1.01)


@pytest.mark.parametrize("start, end", [(0.05, 0.075), (0.001, 0.01)])
def test_restart_needs_a_dead_start_and_a_live_end(tmp_path, start, end):
    write_restart(tmp_path, start, 100e-6, vbias_end=end)
    with pytest.raises(MeasureError, match="bias"):
        measure.restart_figures(str(tmp_path))


def test_restart_without_its_table_fails(tmp_path):
    write_point(tmp_path, "full", GOOD)
    with pytest.raises(MeasureError, match="missing"):
        measure.restart_figures(str(tmp_path))


# transient fallback of the operating point

LOGS = os.path.join(CASES, "logs")


def test_log_with_the_fallback_fails():
    with pytest.raises(MeasureError, match="transient fallback"):
        measure.check_log(os.path.join(LOGS, "fallback.log"))


def test_log_without_the_fallback_passes():
    measure.check_log(os.path.join(LOGS, "clean.log"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.check_log(str(tmp_path / "run.log"))


def quiescent_run(folder, log):
    write_point(folder, "0", GOOD)
    time = np.linspace(0, 2e-3, 201)
    write_table(folder / "quiescent", {"time": time, "i_in": np.full(201, -0.5e-6), "vout": np.full(201, 0.8)})
    if log:
        (folder / "run.log").write_text(open(os.path.join(LOGS, log)).read())


def test_bench_prints_its_figures_after_a_clean_run(tmp_path, capsys, monkeypatch):
    quiescent_run(tmp_path, "clean.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "quiescent"]) == 0
    assert "iq_ua = 0.5\n" in capsys.readouterr().out


@pytest.mark.parametrize("log, reason", [("fallback.log", "transient fallback"), (None, "missing")])
def test_bench_on_a_fallback_or_without_its_log_prints_nothing(tmp_path, capsys, monkeypatch, log, reason):
    quiescent_run(tmp_path, log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "quiescent"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert reason in output.err


def test_command_run_on_a_fallback_fails(tmp_path):
    script = f"print(open({os.path.join(LOGS, 'fallback.log')!r}).read())"
    with pytest.raises(measure.RunError, match="transient fallback"):
        measure.run_logged([sys.executable, "-c", script], str(tmp_path), "run.log")


def test_command_run_without_the_fallback_passes(tmp_path):
    script = f"print(open({os.path.join(LOGS, 'clean.log')!r}).read())"
    measure.run_logged([sys.executable, "-c", script], str(tmp_path), "run.log")
    assert "Source stepping completed" in (tmp_path / "run.log").read_text()


# zero-load hold

def write_hold(folder, case, offset=1e-3, slope=0.2e-3, stop=2.5, i_in=0.3e-6, held=2e-9, ceiling=0.5e-9):
    time = np.concatenate([[0, 1e-5, 1e-3], np.linspace(0.01, stop, 250)])
    vout = 0.8 + offset + slope * (time - stop)
    write_table(os.path.join(folder, f"hold_{case}"),
                {"time": time, "vout": vout, "vref": np.full(len(time), 0.8), "i_in": np.full(len(time), i_in),
                 "i_held": np.full(len(time), held), "i_ceiling": np.full(len(time), ceiling),
                 "vgate": np.full(len(time), 0.84), "ng": np.full(len(time), 0.89)})


def test_hold_figures_of_a_known_drift(tmp_path):
    write_hold(tmp_path, "ramp", offset=2e-3, slope=0.3e-3)
    write_hold(tmp_path, "release", offset=1e-3, slope=-0.1e-3, held=5e-9)
    figures = measure.hold_figures(str(tmp_path))
    assert figures["hold_err_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["hold_slope_mv_s"] == pytest.approx(0.3)
    assert figures["iq_ua"] == pytest.approx(0.3)
    assert figures["low_over_ceiling"] == pytest.approx(4.0)


@pytest.mark.parametrize("first, second", [(3e-3, -5e-3), (-5e-3, 3e-3)])
def test_hold_takes_the_worst_case_in_both_orders(tmp_path, first, second):
    write_hold(tmp_path, "ramp", offset=first, slope=first / 10)
    write_hold(tmp_path, "release", offset=second, slope=second / 10)
    figures = measure.hold_figures(str(tmp_path))
    assert figures["hold_err_mv"] == pytest.approx(-5.0, abs=1e-6)
    assert figures["hold_slope_mv_s"] == pytest.approx(-0.5)


def test_hold_error_is_the_worst_over_the_window(tmp_path):
    write_hold(tmp_path, "ramp", offset=0, slope=-4e-3)
    write_hold(tmp_path, "release", offset=0, slope=0)
    assert measure.hold_figures(str(tmp_path))["hold_err_mv"] == pytest.approx(2.0, rel=0.01)


def test_hold_shorter_than_its_window_fails(tmp_path):
    write_hold(tmp_path, "ramp", stop=0.4)
    write_hold(tmp_path, "release")
    with pytest.raises(MeasureError, match="shorter"):
        measure.hold_figures(str(tmp_path))


def test_hold_with_a_backward_ceiling_fails(tmp_path):
    write_hold(tmp_path, "ramp", ceiling=-1e-10)
    write_hold(tmp_path, "release")
    with pytest.raises(MeasureError, match="ceiling"):
        measure.hold_figures(str(tmp_path))


def test_hold_without_its_release_fails(tmp_path):
    write_hold(tmp_path, "ramp")
    with pytest.raises(MeasureError, match="missing"):
        measure.hold_figures(str(tmp_path))


# kicked steady load

def write_kick(folder, load, late, first=1e-3, decay=None):
    """A gate that answers a kick at 1 us with a 1 MHz ring of first V peak-to-peak, which either
    decays with a time constant or settles to a sustained ring of late V peak-to-peak from 10 us."""
    time = np.linspace(0, 21e-6, 4201)
    after = np.clip(time - 1e-6, 0, None)
    envelope = np.where(time < 11e-6, first, late) if decay is None else first * np.exp(-after / decay)
    gate = 0.6 + np.where(time >= 1e-6, envelope / 2 * np.sin(2 * np.pi * 1e6 * after), 0.0)
    write_table(os.path.join(folder, f"kick_{load}"), {"time": time, "vgate": gate, "vout": np.full(4201, 0.8)})


def kick_folder(tmp_path, lates):
    for load, late in zip(measure.KICK_LOADS, lates):
        write_point(tmp_path, load, GOOD)
        write_kick(tmp_path, load, late)
    return str(tmp_path)


def test_kick_measures_a_sustained_ring(tmp_path):
    figures = measure.kick_figures(kick_folder(tmp_path, [0.0, 0.0, 0.5]))
    assert figures["kick_swing_mv"] == pytest.approx(500, rel=0.01)
    assert figures["kick_left_pct"] == pytest.approx(50000, rel=0.01)


def test_kick_of_a_decaying_ring(tmp_path):
    for load in measure.KICK_LOADS:
        write_point(tmp_path, load, GOOD)
        write_kick(tmp_path, load, 0.0, decay=3e-6)
    figures = measure.kick_figures(str(tmp_path))
    assert figures["kick_left_pct"] == pytest.approx(100 * math.exp(-15 / 3), rel=0.05)


@pytest.mark.parametrize("lates", [[2e-4, 0.0, 0.0], [0.0, 0.0, 2e-4]])
def test_kick_takes_the_worst_load_in_either_order(tmp_path, lates):
    assert measure.kick_figures(kick_folder(tmp_path, lates))["kick_swing_mv"] == pytest.approx(0.2, rel=0.01)


def test_kick_record_too_short_fails(tmp_path):
    time = np.linspace(0, 12e-6, 100)
    with pytest.raises(MeasureError, match="ends"):
        measure.remaining_swing(time, np.sin(time * 1e6), 1e-6)


def test_kick_without_a_load_fails(tmp_path):
    kick_folder(tmp_path, [0.0, 0.0, 0.0])
    os.remove(tmp_path / "kick_2.5m")
    with pytest.raises(MeasureError, match="missing"):
        measure.kick_figures(str(tmp_path))


def test_kick_with_a_dead_point_fails(tmp_path):
    kick_folder(tmp_path, [0.0, 0.0, 0.0])
    write_point(tmp_path, "5m", {**GOOD, "vea": 1.19})
    with pytest.raises(MeasureError, match="no regulation"):
        measure.kick_figures(str(tmp_path))
