import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import pass_fit  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "pass_fit"
PARAMS = {float(key): value for key, value in json.loads((CASES / "params.json").read_text()).items()}

# the deck's grid
SOURCE = 1.32
GATE = np.arange(0, 1.3 + 1e-9, 0.05)
DRAIN_FINE = np.arange(1.235, 1.315 + 1e-9, 0.02)
DRAIN_COARSE = np.arange(0, 1.2 + 1e-9, 0.1)

# points for the Verilog-A: (vsg, vsd, vsb)
POINTS = [(0.12, 0.3, 0.0), (0.3, 0.3, 0.03), (0.49, 0.3, 0.1), (0.64, 0.2, 0.19),
          (0.8, 1.1, 0.3), (1.32, 0.005, 0.5), (0.2, 0.05, 0.5), (0.6, 1.32, 0.0), (0.5, 0.0, 0.1)]


def write_sweeps(folder, params_by_temperature):
    """Tables as model/pass.sp writes them, with currents from evaluate()."""
    run = 0
    for celsius in pass_fit.TEMPERATURES:
        params = params_by_temperature[celsius]
        for vsb in pass_fit.WELL_BIASES:
            for drains in (DRAIN_FINE, DRAIN_COARSE):
                gate, drain = np.meshgrid(GATE, drains)
                vsg, vsd = SOURCE - gate.ravel(), SOURCE - drain.ravel()
                current = pass_fit.evaluate(params, vsg, vsd, vsb)
                run += 1
                lines = [" v-sweep vsg vsd vsb celsius id"]
                lines += [f" {g:.8e} {a:.8e} {b:.8e} {vsb:.8e} {celsius:.8e} {i:.12e}"
                          for g, a, b, i in zip(gate.ravel(), vsg, vsd, current)]
                Path(folder, f"pass_{run}").write_text("\n".join(lines) + "\n")
    return run


# equation

def test_zero_at_zero_drain_and_positive_above():
    params = PARAMS[27.0]
    vsg = np.linspace(0, 1.32, 23)
    for vsb in (0.0, 0.25, 0.5):
        assert np.all(pass_fit.evaluate(params, vsg, 0.0, vsb) == 0)
        for vsd in (1e-4, 0.005, 0.3, 1.32):
            assert np.all(pass_fit.evaluate(params, vsg, vsd, vsb) > 0)
        assert np.all(pass_fit.evaluate(params, vsg, -0.3, vsb) < 0)


def test_smooth_through_zero_drain():
    # conductance at V_SD = 0 from either side agrees
    params = PARAMS[27.0]
    step = 1e-6
    for vsg in (0.1, 0.5, 1.0):
        left = pass_fit.evaluate(params, vsg, 0.0, 0.1) - pass_fit.evaluate(params, vsg, -step, 0.1)
        right = pass_fit.evaluate(params, vsg, step, 0.1) - pass_fit.evaluate(params, vsg, 0.0, 0.1)
        assert right == pytest.approx(left, rel=1e-3)


def test_charge_solves_charge_sheet():
    x = np.array([-60.0, -5.0, 0.0, 3.0, 30.0])
    q = pass_fit.charge(x)
    assert np.allclose(2 * q + np.log(q), x, atol=1e-9)


def test_current_rises_with_gate_and_forward_well():
    params = PARAMS[85.0]
    assert pass_fit.evaluate(params, 0.6, 0.3, 0.0) > 2 * pass_fit.evaluate(params, 0.4, 0.3, 0.0)
    assert pass_fit.evaluate(params, 0.4, 0.3, 0.2) > pass_fit.evaluate(params, 0.4, 0.3, 0.0)


# fit

def test_known_parameters_recovered(tmp_path):
    write_sweeps(tmp_path, PARAMS)
    fits = pass_fit.fit_sweeps(pass_fit.read_sweeps(tmp_path))
    for celsius, truth in PARAMS.items():
        for name in pass_fit.NAMES:
            assert fits[celsius][name] == pytest.approx(truth[name], rel=0.01), (celsius, name)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        pass_fit.read_sweeps(tmp_path)
    runs = write_sweeps(tmp_path, PARAMS)
    Path(tmp_path, f"pass_{runs}").unlink()
    with pytest.raises(MeasureError):
        pass_fit.read_sweeps(tmp_path)


def test_garbled_table_fails(tmp_path):
    write_sweeps(tmp_path, PARAMS)
    shutil.copy(CASES / "garbled_table.txt", tmp_path / "pass_5")
    with pytest.raises(MeasureError):
        pass_fit.read_sweeps(tmp_path)


def test_wrong_temperature_fails(tmp_path):
    write_sweeps(tmp_path, PARAMS)
    for path in tmp_path.glob("pass_*"):
        path.write_text(path.read_text().replace("-2.00000000e+01", "-1.00000000e+01"))
    with pytest.raises(MeasureError):
        pass_fit.read_sweeps(tmp_path)


def test_too_few_points_fail():
    with pytest.raises(MeasureError):
        pass_fit.fit([0.5], [0.3], [0.0], [1e-3], 27.0)


# Verilog-A against numpy

def deck(params, points):
    cards = " ".join(f"{name}={params[name]:.17g}" for name in pass_fit.NAMES)
    lines = ["* pass equation against numpy", f".model pass pass_test {cards}"]
    for index, (vsg, vsd, vsb) in enumerate(points):
        lines += [f"VS{index} s{index} 0 dc 1.32",
                  f"VG{index} g{index} 0 dc {1.32 - vsg:.17g}",
                  f"VD{index} d{index} 0 dc {1.32 - vsd:.17g}",
                  f"VW{index} w{index} 0 dc {1.32 - vsb:.17g}",
                  f"N{index} s{index} d{index} g{index} w{index} pass"]
    names = " ".join(f"i{index}" for index in range(len(points)))
    lines += [f".temp {params['celsius']:g}", ".control", "pre_osdi pass_test.osdi", "set num_threads=1",
              "set wr_vecnames", "set wr_singlescale", "option numdgt=15", "op"]
    lines += [f"let i{index} = i(VD{index})" for index in range(len(points))]
    lines += [f"wrdata currents {names}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("celsius", [-20.0, 27.0, 85.0])
def test_verilog_a_matches_numpy(tmp_path, celsius):
    assert shutil.which("openvaf"), "openvaf is not installed"
    assert shutil.which("ngspice"), "ngspice is not installed"
    shutil.copy(CASES / "pass_test.va", tmp_path)
    shutil.copy(ROOT / "model" / "pass.vams", tmp_path)
    compiled = subprocess.run(["openvaf", "pass_test.va", "-o", "pass_test.osdi"], cwd=tmp_path,
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    params = PARAMS[celsius]
    (tmp_path / "check.sp").write_text(deck(params, POINTS))
    run = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    table = (tmp_path / "currents").read_text().split()
    count = len(POINTS)
    assert table[1:count + 1] == [f"i{index}" for index in range(count)]
    simulated = np.array([float(value) for value in table[count + 2:2 * count + 2]])

    vsg, vsd, vsb = (np.array(column) for column in zip(*POINTS))
    expected = pass_fit.evaluate(params, vsg, vsd, vsb)
    assert np.all(expected[vsd > 0] > 0)
    assert np.allclose(simulated, expected, rtol=1e-6, atol=1e-15)
    assert np.max(np.abs(simulated[vsd > 0] / expected[vsd > 0] - 1)) < 1e-6
