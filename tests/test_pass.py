import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "layout"))

import ldo_pass  # noqa: E402
import pass_drop  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "pass"


# figures

def test_drop_and_wiring_share_in_mv():
    values = pass_drop.figures(CASES / "tt")
    assert values["vsd_mv"] == pytest.approx(51.5586, abs=1e-3)
    assert values["vsd_schematic_mv"] == pytest.approx(49.8298, abs=1e-3)
    assert values["vsd_wiring_mv"] == pytest.approx(1.7287, abs=1e-3)


def test_wiring_share_keeps_its_sign():
    values = pass_drop.figures(CASES / "reversed")
    assert values["vsd_wiring_mv"] == pytest.approx(-3.0)
    assert values["vsd_mv"] == pytest.approx(49.0)


@pytest.mark.parametrize("case", ["garbled", "no_column", "two_rows", "open"])
def test_bad_tables_fail(case):
    with pytest.raises(MeasureError):
        pass_drop.figures(CASES / case)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        pass_drop.figures(tmp_path)


# schematic beside the extraction

def test_schematic_is_renamed():
    text = pass_drop.renamed_schematic((ROOT / "cells" / "ldo_pass.spice").read_text())
    assert ".subckt ldo_pass_schematic vin vss vgate vwell vout" in text
    assert ".ends ldo_pass_schematic" in text
    assert ".subckt ldo_pass " not in text


@pytest.mark.parametrize("text", ["* nothing here\n", (CASES / "two_cells.spice").read_text()])
def test_schematic_without_one_cell_fails(text):
    with pytest.raises(MeasureError):
        pass_drop.renamed_schematic(text)


# layout

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "ldo_pass.gds"
    ldo_pass.build(str(path))
    return gdstk.read_gds(str(path)).top_level()[0]


def shapes(cell, layer):
    return [p for p in cell.get_polygons() if (p.layer, p.datatype) == layer]


def test_every_finger_is_drawn_once(drawn):
    gates = gdstk.boolean(shapes(drawn, (5, 0)), shapes(drawn, (1, 0)), "and")
    gates = [g for g in gates if g.area() < 1.0]
    assert len(gates) == ldo_pass.FINGERS
    for gate in gates:
        (x0, y0), (x1, y1) = gate.bounding_box()
        assert (x1 - x0, y1 - y0) == (pytest.approx(ldo_pass.LENGTH), pytest.approx(ldo_pass.WIDTH))


def test_pins_on_their_sides(drawn):
    labels = {label.text: label for label in drawn.labels}
    assert sorted(labels) == ["vgate", "vin", "vout", "vss", "vwell"]
    assert all(label.texttype == 25 for label in labels.values())
    (x0, y0), (x1, y1) = drawn.bounding_box()
    (wx0, wy0), (wx1, wy1) = shapes(drawn, (31, 0))[0].bounding_box()
    assert labels["vin"].layer == labels["vout"].layer == 67
    assert labels["vin"].origin[0] < wx0 and labels["vout"].origin[0] > wx1
    for name in ("vgate", "vwell"):
        assert labels[name].layer == 10 and labels[name].origin[1] > wy1
    assert labels["vss"].layer == 10 and labels["vss"].origin[1] < wy0
    # supply and gate pins reach the cell's edge
    for name, edge in (("vgate", y1), ("vwell", y1), ("vss", y0)):
        under = [p.bounding_box() for p in shapes(drawn, (10, 0)) if p.contain(labels[name].origin)]
        assert any(edge in (box[0][1], box[1][1]) for box in under), name


def test_well_clears_the_cell_edge(drawn):
    (x0, y0), (x1, y1) = drawn.bounding_box()
    (wx0, wy0), (wx1, wy1) = shapes(drawn, (31, 0))[0].bounding_box()
    assert min(wx0 - x0, wy0 - y0, x1 - wx1, y1 - wy1) >= 1.8 - 1e-6


# straps from the macro's pins

MACRO = """\
.subckt ldo VIN VSS VOUT VREF
X0 VOUT__1 vgate VIN__1 vwell sg13_lv_pmos w=1u l=0.13u
Rw0 VIN VIN__1 0.25
Rw1 VOUT VOUT__1 0.5
.ends ldo
"""
LEAF = """\
.subckt ldo_pass vin vss vgate vwell vout
X0 vout__1 vgate vin__1 vwell sg13_lv_pmos w=1u l=0.13u
Rw0 vin vin__1 0.1
Rw1 vout vout__1 {vout}
.ends ldo_pass
"""


def test_top_feed_is_the_macro_less_the_leaf(tmp_path):
    top = pass_drop.top_feed(tmp_path, MACRO + LEAF.format(vout=0.2))
    assert top["vin"] == pytest.approx(0.15)
    assert top["vout"] == pytest.approx(0.3)


def test_a_macro_feed_below_the_leaf_fails(tmp_path):
    with pytest.raises(MeasureError, match="vout"):
        pass_drop.top_feed(tmp_path, MACRO + LEAF.format(vout=0.9))


def test_top_feed_without_the_macro_fails(tmp_path):
    with pytest.raises(MeasureError, match="ldo"):
        pass_drop.top_feed(tmp_path, LEAF.format(vout=0.2))


def test_includes_are_read_in_place(tmp_path):
    (tmp_path / "leaf.spice").write_text(LEAF.format(vout=0.2))
    (tmp_path / "all.spice").write_text(MACRO + ".include leaf.spice\n")
    assert ".subckt ldo_pass" in pass_drop.netlist_text(tmp_path / "all.spice")
