import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    assert shutil.which("openvaf"), "openvaf is not installed"
    assert shutil.which("ngspice"), "ngspice is not installed"
    folder = tmp_path_factory.mktemp("user")
    result = subprocess.run(["openvaf", str(ROOT / "model" / "ldo.va"), "-o", str(folder / "ldo.osdi")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def figures(text):
    return {name.lower(): float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", text, flags=re.M)}


def test_user_deck_runs_a_load_step(compiled):
    # the datasheet's deck as it stands, with the card it names
    shutil.copy(ROOT / "model" / "example.sp", compiled)
    shutil.copy(ROOT / "model" / "ldo_tt.mod", compiled)
    result = subprocess.run(["ngspice", "-b", "example.sp"], cwd=compiled, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in result.stdout.lower()
    values = figures(result.stdout)
    assert values["vout_before"] == pytest.approx(0.8, abs=5e-3)
    assert values["vout_after"] == pytest.approx(0.8, abs=5e-3)
    assert 0.5 < values["undershoot_mv"] < 5


@pytest.mark.parametrize("corner", ["tt", "slow_cold", "slow_hot", "fast_hot"])
def test_every_card_regulates(compiled, corner):
    deck = (ROOT / "model" / "example.sp").read_text().replace("ldo_tt", f"ldo_{corner}")
    (compiled / f"{corner}.sp").write_text(deck)
    shutil.copy(ROOT / "model" / f"ldo_{corner}.mod", compiled)
    result = subprocess.run(["ngspice", "-b", f"{corner}.sp"], cwd=compiled, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    assert values["vout_before"] == pytest.approx(0.8, abs=5e-3)
    assert 0.3 < values["undershoot_mv"] < 5
