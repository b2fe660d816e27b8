import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import wire_loads  # noqa: E402
from wiring import wiring  # noqa: E402


def netlist(path, caps):
    lines = [".subckt x a b"] + [f"C{k} {a} {b} {value}" for k, (a, b, value) in enumerate(caps)] + [".ends"]
    path.write_text("\n".join(lines) + "\n")
    return wiring(str(path))


def leaves(tmp_path, gate_core="4f", gate_pass="6f"):
    caps = {"ldo_core": [("vgate", "vss", gate_core), ("vwell", "vss", "1f"), ("ib_ea", "vss", "1f"),
                         ("ib_buf", "vss", "1f"), ("vref", "vss", "1f"), ("vout", "vss", "1f")],
            "ldo_pass": [("vgate__1", "vss", gate_pass), ("vwell", "vss", "1f"), ("vout", "vss", "1f")],
            "ldo_bias": [("ib_ea", "vss", "1f"), ("ib_buf", "vss", "1f"), ("ib_mlg", "vss", "1f")],
            "ldo_mlg": [("ib", "vss", "1f"), ("vout", "vss", "1f")]}
    return {cell: netlist(tmp_path / f"{cell}.spice", values) for cell, values in caps.items()}


MACRO = [("vgate", "vss", "25f"), ("vwell", "vss", "5f"), ("ib_ea", "vss", "12f"), ("ib_buf", "vss", "2f"),
         ("ib_mlg", "vss", "2f"), ("VREF", "vss", "3f"), ("VOUT", "vss", "30f")]


def test_wire_between_leaves_is_the_macro_less_the_leaves(tmp_path):
    loads = wire_loads.between_leaves(netlist(tmp_path / "macro.spice", MACRO), leaves(tmp_path))
    assert loads["vgate"] == pytest.approx(15e-15)
    assert loads["ib_ea"] == pytest.approx(10e-15)
    assert loads["VOUT"] == pytest.approx(27e-15)


@pytest.mark.parametrize("core, passed", [("4f", "6f"), ("6f", "4f")])
def test_leaf_shares_add_in_either_order(tmp_path, core, passed):
    loads = wire_loads.between_leaves(netlist(tmp_path / "macro.spice", MACRO), leaves(tmp_path, core, passed))
    assert loads["vgate"] == pytest.approx(15e-15)


def test_a_net_missing_from_an_extraction_fails(tmp_path):
    macro = netlist(tmp_path / "macro.spice", [cap for cap in MACRO if cap[0] != "vwell"])
    with pytest.raises(KeyError):
        wire_loads.between_leaves(macro, leaves(tmp_path))


def test_a_macro_lighter_than_its_leaves_fails(tmp_path):
    macro = netlist(tmp_path / "macro.spice", [("vgate", "vss", "2f")] + MACRO[1:])
    with pytest.raises(ValueError, match="vgate"):
        wire_loads.between_leaves(macro, leaves(tmp_path))


# pass feed

def test_feed_of_two_branches_is_their_power_mean():
    resistors = [("VIN", "a", 1.0), ("VIN", "b", 3.0)]
    assert wire_loads.feed_resistance(resistors, "VIN", ["a", "b"]) == pytest.approx(1.0)


def test_feed_of_a_chain_counts_the_shared_segment_in_full():
    resistors = [("VIN", "a", 1.0), ("a", "b", 1.0)]
    assert wire_loads.feed_resistance(resistors, "VIN", ["a", "b"]) == pytest.approx(1.25)
    assert wire_loads.feed_resistance(resistors, "VIN", ["b", "a"]) == pytest.approx(1.25)


def test_feed_with_a_sink_off_the_net_fails():
    with pytest.raises(ValueError, match="not joined"):
        wire_loads.feed_resistance([("VIN", "a", 1.0)], "VIN", ["a", "c"])


FINGERS = """\
.subckt ldo VIN VSS VOUT VREF
X0 VOUT__2 vgate VIN__1 vwell sg13_lv_pmos w=1u l=0.13u
X1 VIN__2 vgate__3 VOUT__2 vwell sg13_lv_pmos w=1u l=0.13u
X2 VOUT vgate VIN vwell sg13_lv_pmos w=1u l=0.13u
X3 VOUT xcore_n VIN vwell sg13_lv_pmos w=1u l=1u
Rw0 VIN VIN__1 0.2
Rw1 VIN VIN__2 0.2
Rw2 VOUT VOUT__2 100m
C0 VIN VSS 1f
.ends
"""


def test_feed_finds_the_fingers_and_their_resistance(tmp_path):
    path = tmp_path / "ldo.spice"
    path.write_text(FINGERS)
    found = wire_loads.feed(path, {"vin": "VIN", "vout": "VOUT"})
    assert found["vin"] == pytest.approx((0.2 + 0.2 + 0) / 9)
    assert found["vout"] == pytest.approx(0.1 * (2 / 3) ** 2)


def test_feed_without_resistance_fails(tmp_path):
    path = tmp_path / "ldo.spice"
    path.write_text("\n".join(line for line in FINGERS.splitlines() if not line.startswith("Rw")))
    with pytest.raises(ValueError, match="no resistance"):
        wire_loads.feed(path, {"vin": "VIN", "vout": "VOUT"})


def test_feed_without_fingers_fails(tmp_path):
    path = tmp_path / "ldo.spice"
    path.write_text(FINGERS.replace("vgate", "vg"))
    with pytest.raises(ValueError, match="no finger"):
        wire_loads.feed(path, {"vin": "VIN", "vout": "VOUT"})


# coupling to VIN

def test_vin_coupling_between_leaves(tmp_path):
    macro = tmp_path / "macro.spice"
    macro.write_text("C0 VIN__3 vgate__1 2f\nC1 vgate VIN 1f\nC2 VIN VSS 9f\nC3 VIN VREF 0.5f\n")
    leaf = tmp_path / "leaf.spice"
    leaf.write_text("C0 vin vgate 1.2f\nC1 vin vss 5f\n")
    pairs = wire_loads.couplings(macro, "vin")
    assert pairs["vgate"] == pytest.approx(3e-15) and pairs["vref"] == pytest.approx(0.5e-15)
    leaves = {cell: {} for cell in ("ldo_core", "ldo_pass", "ldo_bias", "ldo_mlg")}
    leaves["ldo_core"] = wire_loads.couplings(leaf, "vin")
    coupled = wire_loads.vin_coupling(pairs, leaves)
    assert coupled["vgate"] == pytest.approx(1.8e-15)
    assert coupled["VREF"] == pytest.approx(0.5e-15)
    assert coupled["ib_ea"] == 0.0


def test_vin_coupling_below_the_leaves_fails():
    leaves = {cell: {} for cell in ("ldo_core", "ldo_pass", "ldo_bias", "ldo_mlg")}
    leaves["ldo_pass"] = {"vgate": 3e-15}
    with pytest.raises(ValueError, match="vgate"):
        wire_loads.vin_coupling({"vgate": 1e-15}, leaves)
