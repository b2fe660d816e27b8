import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "feed"

# the kit's current limits, 11 years at 105 C: mA a cut or mA/um
KIT = {"Contact": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "Metal1": 1.0,
       "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0}
NEEDED = {"TopMetal1", "TopVia1", "Via4", "Via3", "Metal5", "Metal4", "Metal3", "Via2", "Metal2", "Via1", "Metal1",
          "Contact"}
LINE = re.compile(r"^feed (VIN|VOUT) (\w+) (\w+) ([\d.]+) (cuts|um) share ([\d.]+): ([\d.]+) (mA a cut|mA/um) "
                  r"at 5 mA, ([\d.]+) at 28.4 mA, limit ([\d.]+)$")


def feed_over(text):
    """Layers of the printed feed above the kit's limits at 5 mA or 28.4 mA; a garbled or short print fails."""
    seen = {"VIN": set(), "VOUT": set()}
    over = []
    for line in text.splitlines():
        if not line.startswith("feed "):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"garbled feed line: {line}")
        net, layer, part, _, unit, _, load, per, short, limit = match.groups()
        if layer not in KIT or float(limit) != KIT[layer] or (unit == "cuts") != (per == "mA a cut"):
            raise ValueError(f"feed line with a wrong limit or unit: {line}")
        seen[net].add(layer)
        if max(float(load), float(short)) > KIT[layer]:
            over.append(f"{net} {layer} {part}")
    for net, layers in seen.items():
        if layers != NEEDED:
            raise ValueError(f"{net}: no feed line for {', '.join(sorted(NEEDED - layers)) or 'nothing'}")
    return over


def test_drawn_feed_within_the_kit_limits(tmp_path):
    build = tmp_path / "build" / "layout"
    for cell in ("ldo_core", "ldo_bias", "ldo_pass", "ldo_mlg"):
        subprocess.run([sys.executable, str(ROOT / "layout" / f"{cell}.py"), str(build / f"{cell}.gds")],
                       check=True, capture_output=True, cwd=tmp_path)
    printed = subprocess.run([sys.executable, str(ROOT / "layout" / "ldo.py"), str(build / "ldo.gds")],
                             check=True, capture_output=True, text=True, cwd=tmp_path).stdout
    assert feed_over(printed) == []
    topvia = [line for line in printed.splitlines() if " TopVia1 " in line]
    assert len(topvia) == 2 and all(int(line.split()[4]) >= 21 for line in topvia)


def test_a_layer_over_its_limit_is_named():
    assert feed_over((CASES / "over.txt").read_text()) == ["VOUT TopVia1 spine"]


def test_good_print_passes():
    assert feed_over((CASES / "good.txt").read_text()) == []


@pytest.mark.parametrize("case", ["garbled.txt", "missing.txt", "wrong_limit.txt"])
def test_bad_print_fails(case):
    with pytest.raises(ValueError):
        feed_over((CASES / case).read_text())


def test_no_print_fails():
    with pytest.raises(ValueError):
        feed_over("ldo 186.2 x 281.1 um, 52362 um2 -> build/layout/ldo.gds\n")
