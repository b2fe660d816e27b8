import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "layout"))
sys.path.insert(0, os.path.join(ROOT, "design"))
import crossings  # noqa: E402
import inner  # noqa: E402
from measure import MeasureError  # noqa: E402
from wiring import farads, wiring  # noqa: E402

CORE = """* extracted core
.subckt ldo_core vin vss vout vref ib_ea ib_buf vgate vwell
X0 a b vin vin sg13_lv_pmos w=1u l=1u
C0 xbuf_na vss 4f
C1 xbuf_na vwell 2.5f
C2 xbuf_xopen_nrep vss 11f
C3 xbuf_xopen_nx vss 0.05p
C4 vea vss 20f
C5 vgate vss 8f
C6 vwell vss 30f
.ends
"""


def test_farads_of_each_suffix():
    assert farads("4f") == pytest.approx(4e-15)
    assert farads("0.05p") == pytest.approx(5e-14)
    assert farads("7a") == pytest.approx(7e-18)
    assert farads("2e-15") == pytest.approx(2e-15)


def test_wiring_counts_coupling_on_both_sides(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CORE)
    total = wiring(str(path))
    assert total["xbuf_na"] == pytest.approx(6.5e-15)
    assert total["vwell"] == pytest.approx(32.5e-15)


def test_loaded_buffer_carries_each_net(tmp_path):
    loads = inner.loaded_buffer(inner.core_netlist_text(CORE), tmp_path)
    assert loads["na"] == pytest.approx(6.5e-15)
    assert loads["nx"] == pytest.approx(50e-15)
    text = (tmp_path / "buffer_loaded.spice").read_text()
    block = text[text.index(".subckt ldo_buffer_open"):text.index(".ends ldo_buffer_open")]
    assert "CWX_na na vss 6.500f" in block
    assert "CWX_vwell vwell vss 32.500f" in block


def test_loaded_buffer_without_a_net_fails(tmp_path):
    with pytest.raises(MeasureError, match="nrep"):
        inner.loaded_buffer(inner.core_netlist_text(CORE.replace("xbuf_xopen_nrep", "other")), tmp_path)


def test_netlist_without_the_core_fails(tmp_path):
    path = tmp_path / "netlist.spice"
    path.write_text(".subckt ldo_bias a b\n.ends\n")
    with pytest.raises(MeasureError, match="ldo_core"):
        inner.core_netlist(str(path))


def test_crossing_row_lines_parse():
    line = "row psr, met on the schematic: 45.706 dB (at least 40) at fast_hot_wcs vdd=1.1"
    match = crossings.ROW.match(line)
    assert match["name"] == "psr" and match["value"] == "45.706" and match["unit"] == "dB"
    assert match["where"] == "fast_hot_wcs vdd=1.1"
    assert crossings.ROW.match("row ea_pole, not measured: 2 of 3 runs gave no value: at x") is None
