import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "mlg")
MEASURE = os.path.join(os.path.dirname(__file__), "..", "benches", "measure.py")


def case(name):
    return os.path.join(CASES, name)


# known answers

def test_ratio_of_round_currents():
    figures = measure.mlg_figures(case("round"))
    assert figures["low_ratio"] == pytest.approx(3.0, rel=1e-6)
    assert figures["i_low_na"] == pytest.approx(120.0, rel=1e-6)
    assert figures["ceiling_na"] == pytest.approx(40.0, rel=1e-6)
    assert figures["supply_na"] == pytest.approx(7.0, rel=1e-6)


def test_ratio_is_low_over_ceiling_not_the_reverse():
    assert measure.mlg_figures(case("inverted"))["low_ratio"] == pytest.approx(1 / 3, rel=1e-6)


# wrong signs and bad tables

@pytest.mark.parametrize("name", ["sourcing", "backwards"])
def test_current_in_the_wrong_direction_fails(name):
    with pytest.raises(MeasureError):
        measure.mlg_figures(case(name))


@pytest.mark.parametrize("name", ["garbled", "two_rows", "no_ceiling"])
def test_bad_table_fails(name):
    with pytest.raises(MeasureError):
        measure.mlg_figures(case(name))


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.mlg_figures(str(tmp_path))


# as signoff runs it

def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, MEASURE, "mlg"], env=env, capture_output=True, text=True)


def test_post_prints_the_ratio():
    result = run_post(case("round"))
    assert result.returncode == 0
    assert "low_ratio = 3\n" in result.stdout


def test_post_fails_on_a_bad_table():
    result = run_post(case("sourcing"))
    assert result.returncode == 1
    assert "low_ratio" not in result.stdout
