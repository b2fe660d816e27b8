import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import datasheet_figures as sheet  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "datasheet")


# PSR bandwidth

def leak(gain_db, zero_hz, freq):
    """Supply leak of a loop whose rejection falls 20 dB a decade above zero_hz."""
    return np.abs(10 ** (-gain_db / 20) * (1 + 1j * freq / zero_hz))


def test_psr_holds_up_to_its_crossing():
    freq = np.logspace(-1, 6, 71)
    # 46 dB at DC falls to 40 dB where |1 + jf/fz| = 2, at sqrt(3) fz
    crossing = sheet.holds_up_to(freq, leak(46.0206, 1e4, freq))
    assert crossing == pytest.approx(math.sqrt(3) * 1e4, rel=0.02)
    assert sheet.holds_up_to(freq[::-1], leak(46.0206, 1e4, freq)[::-1]) == pytest.approx(crossing)


def test_psr_below_the_bound_at_dc():
    freq = np.logspace(-1, 6, 71)
    assert sheet.holds_up_to(freq, leak(37, 1e4, freq)) == 0.0


def test_psr_holding_over_the_sweep():
    freq = np.logspace(-1, 6, 71)
    assert sheet.holds_up_to(freq, leak(60, 1e7, freq)) is None


def test_psr_bound_is_a_parameter():
    freq = np.logspace(-1, 6, 71)
    assert sheet.holds_up_to(freq, leak(46.0206, 1e4, freq), bound_db=46.0206 - 20 * math.log10(math.sqrt(2))) == \
        pytest.approx(1e4, rel=0.02)


# capacitor range

@pytest.mark.parametrize("order", [1, -1])
def test_range_around_the_nominal(order):
    values = np.array([0.1, 0.22, 0.47, 1, 2.2, 4.7, 10])[::order]
    margins = np.array([30, 44.9, 60, 80, 85, 70, 40])[::order]
    assert sheet.holding_range(values, margins, 1) == (0.47, 4.7, False, False)


def test_range_reaching_the_sweep_ends():
    assert sheet.holding_range([0.1, 1, 10], [50, 80, 90], 1) == (0.1, 10, True, True)


def test_range_stops_at_the_first_miss():
    # a second window further out is not joined to the nominal one
    assert sheet.holding_range([0.1, 0.22, 1, 2.2], [60, 40, 80, 90], 1) == (1, 2.2, False, True)


def test_range_needs_the_nominal_to_hold():
    with pytest.raises(MeasureError, match="nominal"):
        sheet.holding_range([0.1, 1, 10], [50, 40, 90], 1)
    with pytest.raises(MeasureError, match="no single point"):
        sheet.holding_range([0.1, 10], [50, 90], 1)


# sign-off values

def test_values_spread_over_the_rows_own_corners():
    records = sheet.read_values([os.path.join(CASES, "values.csv")])
    assert sheet.spread(records["psr"], ["tt", "slow_cold", "slow_hot", "fast_hot"]) == (42.71, 45.2, 47.9)
    assert sheet.spread(records["fbb_vsb"], ["slow_hot", "fast_hot"]) == (290.5, None, 322.1)
    assert sheet.spread(records["vout_error"], ["tt", "fast_hot"]) == (-4.008, None, 6.488)


def test_values_spread_without_a_corner_fails():
    records = sheet.read_values([os.path.join(CASES, "values.csv")])
    with pytest.raises(MeasureError):
        sheet.spread(records["fbb_vsb"], ["tt"])


def test_values_in_two_files_are_refused():
    path = os.path.join(CASES, "values.csv")
    with pytest.raises(MeasureError, match="psr"):
        sheet.read_values([path, path])


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_header.csv", "nothing.csv"])
def test_broken_values_fail(name):
    with pytest.raises(MeasureError):
        sheet.read_values([os.path.join(CASES, name)])


# run folders

def make_run(folder, name, temp, **params):
    path = folder / "spec" / "psr" / name
    path.mkdir(parents=True)
    lines = ["* run at tt", f".temp {temp}"] + [f".param {key}={value}" for key, value in params.items()]
    lines += [".param vdd=9"]
    (path / "run.sp").write_text("\n".join(lines) + "\n")


def test_runs_by_corner_and_settings(tmp_path):
    make_run(tmp_path, "slow_cold_vdd_1.1", -20, vdd=1.1, cout=1e-6)
    make_run(tmp_path, "slow_hot_vdd_1.1", 85, vdd=1.1, cout=1e-6)
    make_run(tmp_path, "slow_hot_vdd_1.0", 85, vdd=1.0, cout=1e-6)
    make_run(tmp_path, "slow_hot_sample_3", 85, vdd=1.0, cout=1e-6)
    runs = sheet.find_runs(tmp_path, "psr")
    assert len(runs) == 3
    run = sheet.pick(runs, corner="slow_hot", vdd=1.0)
    assert run["path"].endswith("slow_hot_vdd_1.0")
    assert run["temp"] == 85
    assert sheet.pick(runs, corner="slow_cold")["vdd"] == 1.1
    with pytest.raises(MeasureError, match="2 runs"):
        sheet.pick(runs, corner="slow_hot")
    with pytest.raises(MeasureError, match="0 runs"):
        sheet.pick(runs, corner="fast_hot")


def test_runs_of_one_simulation_count_once(tmp_path):
    make_run(tmp_path, "slow_cold", -20, vdd=1.0, cout=1e-6)
    make_run(tmp_path, "slow_cold_vdd_1.0", -20, vdd=1.0, cout=1e-6)
    make_run(tmp_path, "slow_cold_vdd_1.1", -20, vdd=1.1, cout=1e-6)
    runs = sheet.find_runs(tmp_path, "psr")
    assert sheet.pick(runs, corner="slow_cold", vdd=1.0)["path"].endswith("slow_cold")
    with pytest.raises(MeasureError, match="3 runs"):
        sheet.pick(runs, corner="slow_cold")


def test_runs_of_a_missing_bench_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        sheet.find_runs(tmp_path, "psr")


def test_run_of_an_unknown_corner_fails(tmp_path):
    make_run(tmp_path, "warm_vdd_1.1", 50, vdd=1.1)
    with pytest.raises(MeasureError, match="corner"):
        sheet.find_runs(tmp_path, "psr")
