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
.subckt ldo_core vin vss vout vref ib_ea ib_buf vgate vwell vss_ref
X0 a b vin vin sg13_lv_pmos w=1u l=1u
C0 xbuf_na vss 4f
C1 xbuf_na vwell 2.5f
C2 xbuf_xopen_nrep vss 11f
C3 xbuf_xopen_nx vss 0.05p
C4 vea vss 20f
C5 vgate vss 8f
C6 vwell vss 30f
C7 xea_da vin 7f
C8 xsh_pl vss 3f
C9 net_1_2_3 vss 9f
.ends
"""

BODY = """.subckt ldo_body vin vss vout vref sense
XBIAS vin vss ib_ea ib_buf ib_mlg ldo_bias
XCORE core_vin core_vss sense vref ib_ea ib_buf gate_core well_core vss ldo_core
XRW well_core well_pass Rparasitic r=20
.ends ldo_body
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


def test_each_extracted_net_goes_to_its_block(tmp_path):
    loads = inner.core_wiring(inner.core_netlist_text(CORE), tmp_path)
    assert loads[("ldo_core_open", "na")] == pytest.approx(6.5e-15)
    assert loads[("ldo_buffer_open", "nx")] == pytest.approx(50e-15)
    assert loads[("ldo_ea", "da")] == pytest.approx(7e-15)
    assert loads[("ldo_shaper", "pl")] == pytest.approx(3e-15)
    assert not any(net.startswith("net_") or net in ("vin", "vss") for _, net in loads)


def test_supply_pieces_are_no_nets_of_their_own(tmp_path):
    core = CORE.replace("C4 vea vss 20f", "C4 vea vss__label1xt5 20f\nC10 vin__label0xt2 vss__label1xt5 9f")
    loads = inner.core_wiring(inner.core_netlist_text(core), tmp_path)
    assert loads[("ldo_core_open", "vea")] == pytest.approx(20e-15)
    assert not any(net.startswith(("vin", "vss__")) for _, net in loads)


def block(text, name):
    return text[text.index(f".subckt {name} "):text.index(f".ends {name}")]


def test_drawn_cells_carry_the_wiring_inside_each_block(tmp_path):
    cells, _ = inner.drawn_cells(inner.core_netlist_text(CORE), tmp_path)
    core = block(cells, "ldo_core_open")
    assert "CWX_na na vss 6.500f" in core
    assert "CWX_vwell vwell vss 32.500f" in core
    assert "XBUF vin vss vea vgate vwell ib_buf na fb ldo_buffer_open" in core
    assert "CWX_nrep nrep vss 11.000f" in block(cells, "ldo_buffer_open")
    assert "CWX_da da vss 7.000f" in block(cells, "ldo_ea")
    assert "CWX_pl pl vss 3.000f" in block(cells, "ldo_shaper")


def test_missing_buffer_net_fails(tmp_path):
    with pytest.raises(MeasureError, match="nrep"):
        inner.core_wiring(inner.core_netlist_text(CORE.replace("xbuf_xopen_nrep", "other")), tmp_path)


def test_net_the_schematic_lacks_fails(tmp_path):
    with pytest.raises(MeasureError, match="nowhere"):
        inner.drawn_cells(inner.core_netlist_text(CORE.replace("xea_da", "xea_nowhere")), tmp_path)


def test_netlist_without_the_core_fails(tmp_path):
    path = tmp_path / "netlist.spice"
    path.write_text(".subckt ldo_bias a b\n.ends\n")
    with pytest.raises(MeasureError, match="ldo_core"):
        inner.core_netlist(str(path))


def test_open_core_brings_out_node_a_and_the_gate():
    text = inner.open_core(".subckt ldo_core vin vss vout vref ib_ea ib_buf vgate vwell vss_ref\n"
                           "XBUF vin vss vea vgate vwell ib_buf ldo_buffer\n.ends ldo_core")
    assert text.splitlines()[0].endswith("vgate vwell vss_ref na fb")
    assert "ldo_buffer_open" in text and text.endswith(".ends ldo_core_open")


def test_core_without_its_buffer_fails():
    with pytest.raises(MeasureError, match="buffer"):
        inner.open_core(".subckt ldo_core vin vss vout vref ib_ea ib_buf vgate vwell\n.ends ldo_core")


def test_open_body_keeps_the_lines_between_leaves():
    text = inner.open_body(BODY)
    assert text.startswith(".subckt ldo_body_open vin vss vout vref sense na fb")
    assert "XCORE core_vin core_vss sense vref ib_ea ib_buf gate_core well_core vss na fb ldo_core_open" in text
    assert "XRW well_core well_pass Rparasitic r=20" in text


@pytest.mark.parametrize("text", ["", BODY.replace("ldo_core\n", "ldo_other\n")])
def test_body_not_as_expected_fails(text):
    with pytest.raises(MeasureError):
        inner.open_body(text)


def test_crossing_row_lines_parse():
    line = "row psr, met on the schematic: 45.706 dB (at least 40) at fast_hot_wcs vdd=1.1"
    match = crossings.ROW.match(line)
    assert match["name"] == "psr" and match["value"] == "45.706" and match["unit"] == "dB"
    assert match["where"] == "fast_hot_wcs vdd=1.1"
    assert crossings.ROW.match("row ea_pole, not measured: 2 of 3 runs gave no value: at x") is None
