import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "bias")
TIME = np.linspace(0, 300e-6, 3001)


def write_outputs(folder, ea, buf, mlg):
    names = ["time", "ea", "buf", "mlg", "supply"]
    columns = [TIME, ea, buf, mlg, ea + buf + mlg + 95e-9]
    with open(os.path.join(folder, "outputs"), "w") as handle:
        handle.write(" " + "  ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" " + "  ".join(f"{value:.10e}" for value in row) + "\n")


def rising(final, start, tau):
    return np.where(TIME < start, 0.0, final * (1 - np.exp(-(TIME - start) / tau)))


# settling

def test_settle_time_of_an_exponential(tmp_path):
    # 1% band: start + tau ln(100)
    current = rising(48e-9, 10e-6, 4e-6)
    write_outputs(tmp_path, current, current, current)
    expected = 10 + 4 * math.log(100)
    assert measure.bias_figures(str(tmp_path))["settle_us"] == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("order", [(2e-6, 5e-6, 3e-6), (5e-6, 3e-6, 2e-6)])
def test_settle_time_is_the_last_output(tmp_path, order):
    ea, buf, mlg = (rising(48e-9, 10e-6, tau) for tau in order)
    write_outputs(tmp_path, ea, buf, mlg)
    expected = 10 + 5 * math.log(100)
    assert measure.bias_figures(str(tmp_path))["settle_us"] == pytest.approx(expected, abs=0.2)


def test_overshoot_counts_until_back_in_band(tmp_path):
    current = 48e-9 * (1 + 0.5 * np.exp(-TIME / 10e-6))
    write_outputs(tmp_path, current, current, current)
    expected = 10 * math.log(50)
    assert measure.bias_figures(str(tmp_path))["settle_us"] == pytest.approx(expected, abs=0.2)


# guards

def test_dead_output_fails(tmp_path):
    live = rising(48e-9, 10e-6, 4e-6)
    write_outputs(tmp_path, live, live, rising(10e-9, 10e-6, 4e-6))
    with pytest.raises(MeasureError, match="ib_mlg ends at 10.0 nA"):
        measure.bias_figures(str(tmp_path))


def test_output_still_moving_fails(tmp_path):
    live = rising(48e-9, 10e-6, 4e-6)
    write_outputs(tmp_path, live, 30e-9 + 80e-6 * TIME, live)
    with pytest.raises(MeasureError, match="ib_buf still moves"):
        measure.bias_figures(str(tmp_path))


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.bias_figures(str(tmp_path))


def test_garbled_table_fails():
    with pytest.raises(MeasureError):
        measure.bias_figures(os.path.join(CASES, "garbled"))


def test_table_without_an_output_fails():
    with pytest.raises(MeasureError, match="no column mlg"):
        measure.bias_figures(os.path.join(CASES, "no_mlg"))


def test_main_prints_the_figure_and_fails_on_a_dead_bias(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("Initial Transient Solution\n")
    live = rising(48e-9, 10e-6, 4e-6)
    write_outputs(tmp_path, live, live, live)
    assert measure.main(["measure.py", "bias"]) == 0
    assert capsys.readouterr().out.startswith("settle_us = 28.4")
    write_outputs(tmp_path, live, live, np.zeros_like(TIME))
    assert measure.main(["measure.py", "bias"]) == 1
    assert "guard: ib_mlg ends at 0.0 nA" in capsys.readouterr().err
