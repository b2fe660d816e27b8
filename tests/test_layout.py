import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GROUP = re.compile(r"^group (.+?): (.+?) \| centroid (.+?) \| crossed by (.+)$")


@pytest.fixture(scope="module")
def core_groups(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout") / "ldo_core.gds"
    printed = subprocess.run([sys.executable, str(ROOT / "layout" / "ldo_core.py"), str(out)],
                             capture_output=True, text=True, check=True).stdout
    groups = {}
    for line in printed.splitlines():
        match = GROUP.match(line)
        if match:
            name, fingers, centres, over = match.groups()
            centres = {key: float(value) for key, value in (item.split("=") for item in centres.split())}
            groups[name] = (fingers.split(), centres, over)
    return groups


def test_every_matched_group_is_printed(core_groups):
    assert set(core_groups) == {"pair", "load quad", "replicas", "sink mirror"}


@pytest.mark.parametrize("group", ["pair", "load quad", "replicas", "sink mirror"])
def test_matched_fingers_are_inner(core_groups, group):
    fingers, _, _ = core_groups[group]
    assert fingers[0] == "D" and fingers[-1] == "D"
    assert "D" not in fingers[1:-1]


def test_pair_shares_its_centroid(core_groups):
    _, centres, _ = core_groups["pair"]
    assert centres["XM1"] == pytest.approx(centres["XM2"], abs=0.01)


@pytest.mark.parametrize("group", ["pair", "load quad"])
def test_no_trunk_over_pair_or_quad(core_groups, group):
    assert core_groups[group][2] == "none"
