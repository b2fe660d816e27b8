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
