import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import supplies  # noqa: E402
import wire_loads  # noqa: E402

CORE = """\
* ldo_core, extracted by Magic
.subckt ldo_core vin vss vref vss_ref
X0 xea_da__a_1t0 vref__label3xt1 vss__label1xt5 vss__label1xt6 sg13_lv_nmos w=1u l=1u
X1 xea_da__a_1t4 xea_da__a_1t4 vin__label0xt2 vin__label0xt2 sg13_lv_pmos w=1u l=1u
X2 vref__label3xt0 vss_ref__label8xt0 cap_cmim l=50u w=50u
Rw0 xea_da__a_1t0 xea_da__a_1t4 12.5
Rw1 vss vss__label1xt5 3.0
Rw2 vss__label1xt5 vss__label1xt6 1.0
Rw3 vin vin__label0xt2 2.0
Rw4 vref vref__label3xt0 40
Rw5 vref__label3xt0 vref__label3xt1 40
Rw6 vss_ref vss_ref__label8xt0 7.0
Rfloat0 net_1_2__a_3t0 0 1e15
C0 xea_da__a_1t0 vss__label1xt5 2f
C1 xea_da__a_1t0 xea_da__a_1t4 0.5f
.ends
"""


def reduced(text=CORE):
    return supplies.reduce(text.splitlines())


def test_signal_nets_become_one_node():
    lines = reduced()
    assert "X0 xea_da vref vss__label1xt5 vss__label1xt6 sg13_lv_nmos w=1u l=1u" in lines
    assert "X1 xea_da xea_da vin__label0xt2 vin__label0xt2 sg13_lv_pmos w=1u l=1u" in lines
    assert not any(line.startswith(("Rw0", "Rw4", "Rw5")) for line in lines)


def test_supply_resistance_stays():
    lines = reduced()
    assert [line.split()[0] for line in lines if line.startswith("Rw")] == ["Rw1", "Rw2", "Rw3"]
    assert "X2 vref vss_ref cap_cmim l=50u w=50u" in lines


def test_capacitance_stays_but_within_a_merged_net():
    lines = reduced()
    assert "C0 xea_da vss__label1xt5 2f" in lines
    assert not any(line.startswith("C1") for line in lines)


def test_well_and_milliohm_pieces_are_joined():
    core = CORE.replace("Rw2 vss__label1xt5 vss__label1xt6 1.0", "Rw2 vss__label1xt5 vss__label1xt6 1.2e6")
    core = core.replace("Rw3 vin vin__label0xt2 2.0", "Rw3 vin vin__label0xt2 2m")
    lines = reduced(core)
    assert "X0 xea_da vref vss__label1xt5 vss__label1xt5 sg13_lv_nmos w=1u l=1u" in lines
    assert "X1 xea_da xea_da vin vin sg13_lv_pmos w=1u l=1u" in lines
    assert [line.split()[0] for line in lines if line.startswith("Rw")] == ["Rw1"]


def test_floating_tie_stays():
    assert "Rfloat0 net_1_2 0 1e15" in reduced()


def test_resistor_between_two_nets_fails():
    with pytest.raises(ValueError, match="two nets"):
        reduced(CORE.replace("Rw0 xea_da__a_1t0 xea_da__a_1t4", "Rw0 xea_da__a_1t0 vss__label1xt5"))


def test_unknown_element_fails():
    with pytest.raises(ValueError, match="unexpected"):
        reduced(CORE.replace("C1 ", "L1 "))


def test_netlist_without_supply_resistance_fails(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text("\n".join(line for line in CORE.splitlines()
                                if not line.startswith(("Rw1", "Rw2", "Rw3"))) + "\n")
    with pytest.raises(SystemExit, match="no resistance"):
        supplies.main(source, tmp_path / "out.spice")


def test_garbled_netlist_fails(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text("nothing here\n")
    with pytest.raises(SystemExit, match="no subcircuit"):
        supplies.main(source, tmp_path / "out.spice")


# supply lines between the pins and the leaves

MACRO = """\
.subckt ldo VIN VSS VOUT VREF
X0 xcore_xea_da VREF VSS__label0xt5 VSS__label0xt6 sg13_lv_nmos w=1u l=1u
X1 xcore_xea_da xcore_xea_da VIN__label1xt2 VIN__label1xt2 sg13_lv_pmos w=1u l=1u
X2 VREF__label3xt0 VSS__label0xt9 cap_cmim l=50u w=50u
X3 xbias_vp xbias_vp VIN__label1xt7 VIN__label1xt7 sg13_lv_pmos w=1u l=1u
X4 xbias_vn xbias_vn VSS__label0xt8 VSS sg13_lv_nmos w=1u l=1u
X5 xmlg_nm xmlg_nm VSS__label0xt8 VSS sg13_lv_nmos w=1u l=1u
X6 VOUT xmlg_nm VSS__label0xt8 VSS sg13_lv_nmos w=1u l=1u
X7 VSS VSS VSS VSS sg13_lv_nmos w=1u l=1u
X8 xmlg_na xmlg_na VIN VIN sg13_lv_pmos w=1u l=1u
Rw0 VSS VSS__label0xt5 10.0
Rw1 VSS__label0xt5 VSS__label0xt6 1.0
Rw2 VSS VSS__label0xt9 50.0
Rw3 VSS VSS__label0xt8 4.0
Rw4 VIN VIN__label1xt2 30.0
Rw5 VIN VIN__label1xt7 6.0
.ends
"""

def lines_of(tmp_path, core=CORE, macro=MACRO):
    (tmp_path / "core.spice").write_text(core)
    (tmp_path / "macro.spice").write_text(macro)
    return wire_loads.supply_lines(tmp_path / "macro.spice", tmp_path / "core.spice",
                                   wire_loads.subckt_ports(tmp_path / "core.spice"))


def test_each_line_is_the_macro_less_the_core(tmp_path):
    found = lines_of(tmp_path)
    assert found["core_vss"] == pytest.approx((10 + 0.25) - (3 + 0.25))
    assert found["core_vin"] == pytest.approx(30 - 2)
    assert set(found) == {"core_vss", "core_vin"}


def test_a_core_with_other_devices_than_the_macro_fails(tmp_path):
    with pytest.raises(ValueError, match="ends in the macro"):
        lines_of(tmp_path, macro=MACRO.replace("X0 xcore_xea_da VREF VSS__label0xt5", "X0 xcore_xea_da VREF VOUT"))


def test_a_core_above_the_macro_fails(tmp_path):
    with pytest.raises(ValueError, match="above the macro"):
        lines_of(tmp_path, core=CORE.replace("Rw3 vin vin__label0xt2 2.0", "Rw3 vin vin__label0xt2 40"))
