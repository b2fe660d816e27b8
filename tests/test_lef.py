from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "lef"

# pin: use, direction, its one layer
PINS = {"VIN": ("POWER", "INOUT", "TopMetal1"), "VOUT": ("POWER", "OUTPUT", "TopMetal1"),
        "VSS": ("GROUND", "INOUT", "TopMetal1"), "VREF": ("ANALOG", "INPUT", "Metal4")}


def read_lef(text):
    """Pins with their use, direction and layers, and the obstructed layers, of one macro."""
    pins, obstructed, current, section = {}, set(), None, None
    for line in text.splitlines():
        fields = line.replace(";", " ").split()
        if not fields:
            continue
        if fields[0] == "PIN":
            current, section = fields[1], "pin"
            pins[current] = {"use": None, "direction": None, "layers": set()}
        elif fields[0] == "OBS":
            section = "obs"
        elif fields[0] == "END" and len(fields) == 1 and section == "obs":
            section = None
        elif fields[0] == "END" and len(fields) > 1 and fields[1] == current:
            section = None
        elif section == "pin" and fields[0] in ("USE", "DIRECTION"):
            pins[current][fields[0].lower()] = fields[1]
        elif fields[0] == "LAYER" and section == "pin":
            pins[current]["layers"].add(fields[1])
        elif fields[0] == "LAYER" and section == "obs":
            obstructed.add(fields[1])
    if not pins:
        raise ValueError("no PIN in the LEF")
    return pins, obstructed


def pin_faults(text):
    pins, obstructed = read_lef(text)
    faults = []
    for name, (use, direction, layer) in PINS.items():
        if name not in pins:
            faults.append(f"{name} missing")
            continue
        pin = pins[name]
        if pin["use"] != use or pin["direction"] != direction:
            faults.append(f"{name} is {pin['use']} {pin['direction']}")
        if pin["layers"] != {layer}:
            faults.append(f"{name} on {', '.join(sorted(pin['layers']))}")
    faults += [f"{name} not a pin of the regulator" for name in pins if name not in PINS]
    faults += [f"{layer} not obstructed" for layer in ("TopMetal1", "TopMetal2") if layer not in obstructed]
    return faults


def test_macro_lef_pins_and_obstructions():
    assert pin_faults((ROOT / "build" / "layout" / "ldo.lef").read_text()) == []


def test_small_lef_passes():
    assert pin_faults((CASES / "good.lef").read_text()) == []


@pytest.mark.parametrize("case, fault", [("missing_pin.lef", "VREF missing"),
                                         ("low_shape.lef", "VOUT on Metal2, TopMetal1"),
                                         ("no_use.lef", "VIN is None INOUT"),
                                         ("open_top.lef", "TopMetal2 not obstructed")])
def test_bad_lef_is_named(case, fault):
    assert fault in pin_faults((CASES / case).read_text())


def test_lef_without_pins_fails():
    with pytest.raises(ValueError):
        pin_faults("VERSION 5.7 ;\nMACRO ldo\nEND ldo\n")
