import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import compare  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "compare"
HEADER = CASES / "header.spice"
MODEL_NAMES = ["vout", "vref", "vin"]


def read(name, columns):
    return measure.read_table(str(CASES / name), columns)


# agreement figures

def test_undershoot_error_against_share():
    # 30% of 5 mV is above the 1 mV floor
    assert compare.undershoot_error(6e-3, 5e-3) == pytest.approx(1 / 1.5)
    assert compare.undershoot_error(4e-3, 5e-3) == pytest.approx(1 / 1.5)
    assert compare.undershoot_error(10e-3, 5e-3) == pytest.approx(5 / 1.5)


def test_undershoot_error_against_floor():
    # 30% of 1.4 mV is under the floor, so the floor divides
    assert compare.undershoot_error(1.7e-3, 1.4e-3) == pytest.approx(0.3)
    assert compare.undershoot_error(2.8e-3, 1.4e-3) == pytest.approx(1.4)


def test_undershoot_error_refuses_no_undershoot():
    with pytest.raises(MeasureError):
        compare.undershoot_error(1e-3, 0.0)
    with pytest.raises(MeasureError):
        compare.undershoot_error(1e-3, -1e-3)


def test_relative_error():
    assert compare.relative_error_pct(22e-3, 20e-3, "short") == pytest.approx(10)
    assert compare.relative_error_pct(18e-3, 20e-3, "short") == pytest.approx(10)
    assert compare.relative_error_pct(40e-3, 20e-3, "short") == pytest.approx(100)
    with pytest.raises(MeasureError):
        compare.relative_error_pct(1.0, -1.0, "short")


def test_worst_difference_both_orders():
    model = {"a": 50.0, "b": 40.0}
    assert compare.worst_difference(model, {"a": 49.0, "b": 43.0}) == pytest.approx(3)
    assert compare.worst_difference(model, {"a": 53.0, "b": 39.0}) == pytest.approx(3)
    assert compare.worst_difference({"a": 40.0, "b": 50.0}, {"a": 43.0, "b": 49.0}) == pytest.approx(3)


def test_worst_difference_refuses_other_points():
    with pytest.raises(MeasureError):
        compare.worst_difference({"a": 1.0}, {"a": 1.0, "b": 2.0})
    with pytest.raises(MeasureError):
        compare.worst_difference({}, {})


# figures of one run

def test_step_undershoot_known():
    table = read("transient", ["time", "vout"])
    assert compare.step_undershoot(table["time"], table["vout"]) == pytest.approx(2e-3, rel=1e-3)


def test_short_current_known():
    table = read("transient", ["time", "i_short"])
    assert compare.short_current(table["time"], table["i_short"]) == pytest.approx(20e-3, rel=1e-3)


def test_short_current_refuses_unsettled_and_reversed():
    table = read("transient_unsettled", ["time", "i_short"])
    with pytest.raises(MeasureError):
        compare.short_current(table["time"], table["i_short"])
    table = read("transient", ["time", "i_short"])
    with pytest.raises(MeasureError):
        compare.short_current(table["time"], -table["i_short"])


def test_settle_time_known():
    table = read("startup", ["time", "vout"])
    assert measure.settle_time(table["time"], table["vout"], 0.8) == pytest.approx(10e-6 * math.log(100), abs=1e-6)


def test_quiescent_known():
    table = read("quiescent", ["time", "i_in", "vout"])
    assert compare.quiescent_current(table["time"], table["i_in"], table["vout"], 1e-6) == pytest.approx(0.7e-6)
    with pytest.raises(MeasureError):
        compare.quiescent_current(table["time"], -table["i_in"], table["vout"], 1e-6)


def test_quiescent_refuses_drifting_output():
    table = read("quiescent_drifting", ["time", "i_in", "vout"])
    with pytest.raises(MeasureError, match="moves"):
        compare.quiescent_current(table["time"], table["i_in"], table["vout"], 1e-6)


@pytest.mark.parametrize("name", ["transient_garbled", "nothing"])
def test_garbled_or_missing_table_fails(name):
    with pytest.raises(MeasureError):
        read(name, ["time", "vout", "i_short"])


def test_guard_refuses_point_off_reference():
    point = {"vout": 0.75, "vref": 0.8, "vin": 1.1}
    with pytest.raises(MeasureError, match="no regulation"):
        compare.check_point(point, "5m", False)
    assert compare.check_point(dict(point, vout=0.801), "5m", False)["vout"] == 0.801


def test_side_figures_refuse_empty_folder(tmp_path):
    with pytest.raises(MeasureError):
        compare.side_figures(tmp_path, {"vdd": 1.1, "vref": 0.8, "cout": 1e-6}, False)


# decks

def test_header_read():
    params, temperature, options = compare.read_header(HEADER)
    assert params["vdd"] == 1.1 and temperature == 27
    assert options == [".option seed=1 method=gear reltol=1e-4 rshunt=1e14 gmin=1e-13"]


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(line for line in HEADER.read_text().splitlines() if not line.startswith(".temp")))
    with pytest.raises(MeasureError, match="temp"):
        compare.read_header(header)


def test_missing_card_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        compare.behavioural(HEADER, tmp_path / "none.lib", tmp_path / "none.osdi", "standin")


@pytest.mark.parametrize("name", list(compare.DECKS))
def test_decks_differ_only_in_the_device(tmp_path, name):
    card, osdi = tmp_path / "card.lib", tmp_path / "model.osdi"
    card.write_text("* card\n")
    osdi.write_text("")
    params = {"vdd": 1.1}
    sides = [compare.transistors(), compare.behavioural(HEADER, card, osdi, "standin")]
    texts = []
    for device in sides:
        lines = compare.DECKS[name](device, params).splitlines()
        own = set(device["netlist"]) | set(device["control"]) | set(device["probe"])
        columns = " " + " ".join(device["columns"])
        texts.append([line.replace(columns, "") if columns.strip() else line for line in lines if line not in own])
    assert texts[0] == texts[1]
    assert sum("XLDO vin 0 vout vref ldo" in line for line in compare.DECKS[name](sides[0], params).splitlines()) == 1
    assert sum("NLDO vin 0 vout vref standin" in line for line in compare.DECKS[name](sides[1], params).splitlines()) == 1


def test_ac_points_share_the_bench_input():
    points = compare.ac_points(1.1)
    assert len(points) == 11
    assert points[("5m", 1.1)] == {"loop": True, "psr": True}
    assert points[("0", 1.1)] == {"loop": True, "psr": False}
    assert points[("5m", 1.32)] == {"loop": False, "psr": True}


# the stand-in model through every deck

def test_standin_runs_every_deck(tmp_path):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    osdi = tmp_path / "standin.osdi"
    subprocess.run(["openvaf", str(CASES / "standin.va"), "-o", str(osdi)], check=True, capture_output=True)
    compare.run_model(tmp_path / "model", HEADER, CASES / "standin.lib", osdi, "standin")
    params = compare.extract.header_params(HEADER)
    values = compare.side_figures(tmp_path / "model", params, False)

    # the limit at full drive and 1.1 V headroom, 20 mA (1 + 0.2 * 1.1)
    assert values["short"] == pytest.approx(24.4e-3, rel=0.01)
    # the bias and the output sink at 0.8 V
    assert values["iq"] == pytest.approx(0.8e-6, rel=0.01)
    assert 0.2e-3 < values["undershoot"] < 5e-3
    assert 10e-6 < values["settle"] < 100e-6
    assert set(values["pm"]) == set(compare.LOOP_LOADS)
    assert all(45 < margin < 95 for margin in values["pm"].values())
    assert len(values["psr"]) == len(compare.PSR_POINTS)

    # the model against itself agrees exactly
    same = compare.agreement(values, values)
    for name in ("undershoot_norm", "settle_err_pct", "short_err_pct", "psr_err_db", "pm_err_deg", "iq_err_pct"):
        assert same[name] == 0
