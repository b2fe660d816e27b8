import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GROUP = re.compile(r"^group (.+?): (.+?) \| pitch ([\d.]+) \| centroid (.+?) \| crossed by (.+)$")
COMMON_CENTROID = ["pair", "load quad", "mirror_p", "mirror_n", "follower", "tail mirror", "floor"]


@pytest.fixture(scope="module")
def core_groups(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout") / "ldo_core.gds"
    printed = subprocess.run([sys.executable, str(ROOT / "layout" / "ldo_core.py"), str(out)],
                             capture_output=True, text=True, check=True).stdout
    return read_groups(printed)


def read_groups(printed):
    groups = {}
    for line in printed.splitlines():
        if not line.startswith("group "):
            continue
        match = GROUP.match(line)
        if not match:
            raise ValueError(f"garbled group line: {line}")
        name, fingers, pitch, centres, over = match.groups()
        centres = {key: float(value) for key, value in (item.split("=") for item in centres.split())}
        groups[name] = (fingers.split(), centres, over, float(pitch))
    return groups


def off_centre(group):
    """Spread of a group's centroids, in fingers."""
    _, centres, _, pitch = group
    return (max(centres.values()) - min(centres.values())) / pitch


def test_every_matched_group_is_printed(core_groups):
    assert set(core_groups) == set(COMMON_CENTROID) | {"replicas", "sink mirror"}


@pytest.mark.parametrize("group", COMMON_CENTROID)
def test_common_centroid_within_a_tenth_of_a_finger(core_groups, group):
    assert off_centre(core_groups[group]) <= 0.1


@pytest.mark.parametrize("group", ["pair", "load quad", "replicas", "sink mirror"])
def test_matched_fingers_are_inner(core_groups, group):
    fingers = core_groups[group][0]
    assert fingers[0] == "D" and fingers[-1] == "D"
    assert "D" not in fingers[1:-1]


def test_pair_shares_its_centroid(core_groups):
    centres = core_groups["pair"][1]
    assert centres["XM1"] == pytest.approx(centres["XM2"], abs=0.01)


@pytest.mark.parametrize("group", ["pair", "load quad"])
def test_no_trunk_over_pair_or_quad(core_groups, group):
    assert core_groups[group][2] == "none"


# the group print itself

QUAD = "group load quad: D 3 4 4 3 D | pitch 0.630 | centroid XM3=1.260 XM4={x4} | crossed by none"


def test_group_off_centre_in_fingers():
    assert off_centre(read_groups(QUAD.format(x4="1.260"))["load quad"]) == pytest.approx(0.0)
    assert off_centre(read_groups(QUAD.format(x4="1.890"))["load quad"]) == pytest.approx(1.0)


def test_group_apart_by_two_tenths_fails_either_way():
    for x4 in ("1.386", "1.134"):
        assert off_centre(read_groups(QUAD.format(x4=x4))["load quad"]) > 0.1


def test_garbled_group_line_fails():
    with pytest.raises(ValueError):
        read_groups("group load quad: D 3 4 4 3 D | centroid XM3=1.260 XM4=1.260 | crossed by none")
