"""Wire-load margins of the core: the rows again with every estimate scaled."""

import argparse
import csv
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "margins"

# estimated wire loads of the core, fF: file, subcircuit, node
# itail_f carries no estimate in its cell (its 2 pF filter swamps one), so it takes
# the small local node's 2 fF here.
WIRE_LOADS = [
    ("ldo_ea.spice", "ldo_ea", "da", 3),
    ("ldo_ea.spice", "ldo_ea", "db", 3),
    ("ldo_ea.spice", "ldo_ea", "tail", 3),
    ("ldo_ea.spice", "ldo_ea", "dn", 2),
    ("ldo_ea.spice", "ldo_ea", "itail_f", 2),
    ("ldo_ea.spice", "ldo_ea", "vea", 5),
    ("ldo_shaper.spice", "ldo_shaper", "d29", 2),
    ("ldo_shaper.spice", "ldo_shaper", "nl", 2),
    ("ldo_shaper.spice", "ldo_shaper", "pl", 2),
    ("ldo_shaper.spice", "ldo_shaper", "nc", 2),
    ("ldo_buffer.spice", "ldo_buffer_open", "na", 2),
    ("ldo_buffer.spice", "ldo_buffer_open", "nrep", 2),
    ("ldo_core.spice", "ldo_core", "vea", 5),
    ("ldo.spice", "ldo_body", "gate_pass", 15),
    ("ldo.spice", "ldo_body", "well_pass", 15),
]

# scale of every estimate, and fixed extras in fF on top
CASES = {
    "estimate": (1, {}),
    "na_30f": (1, {("ldo_buffer_open", "na"): 30}),
    "wires_x3": (3, {}),
    "both": (3, {("ldo_buffer_open", "na"): 30}),
    "na_100f_x3": (3, {("ldo_buffer_open", "na"): 100}),
}

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
BENCHES = ["loop", "inner", "ringdown", "psr", "regulation", "loadstep", "startup",
           "quiescent", "dropout"]
ROWS = ["buffer_peaking", "pm", "inner_pm", "ring_down", "psr", "function", "function_tt",
        "undershoot", "startup", "bias_startup", "iq", "dropout", "ea_pole",
        "pm_slow_high_input"]


def loads_of(scale, extras):
    loads = {}
    for name, subckt, node, estimate in WIRE_LOADS:
        loads.setdefault(name, []).append((subckt, node, scale * estimate + extras.get((subckt, node), 0)))
    return loads


def rewrite_cell(text, loads):
    """Drop the kit's wire loads on the listed nodes and put ours before each .ends."""
    listed = {(subckt, node) for subckt, node, _ in loads}
    lines, subckt, placed = [], None, set()
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            subckt = words[1]
        if len(words) >= 4 and words[3] == "cparasitic" and (subckt, words[1]) in listed:
            continue
        if words[:1] == [".ends"]:
            for owner, node, femto in loads:
                if owner == subckt:
                    lines.append(f"Cmargin_{node} {node} vss {femto:g}f")
                    placed.add((owner, node))
            subckt = None
        lines.append(line)
    if placed != listed:
        raise SystemExit(f"no subcircuit for the wire loads {sorted(listed - placed)}")
    return "\n".join(lines) + "\n"


def write_case(case):
    scale, extras = CASES[case]
    folder = OUT / case
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "cells").mkdir(parents=True)
    (folder / "benches").mkdir()
    loads = loads_of(scale, extras)
    for cell in sorted((ROOT / "cells").glob("*.spice")):
        text = cell.read_text()
        if cell.name in loads:
            text = rewrite_cell(text, loads[cell.name])
        (folder / "cells" / cell.name).write_text(text)

    relative = folder.relative_to(ROOT)
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        text = re.sub(r"^\.include cells/", f".include {relative}/cells/", deck.read_text(), flags=re.M)
        (folder / "benches" / deck.name).write_text(text)

    # the project's configuration with its cells and decks moved, faults left out
    config = (ROOT / "signoff" / "ldo.toml").read_text()
    config = config.replace('schematic = "cells/', f'schematic = "{relative}/cells/')
    config = config.replace('deck = "benches/', f'deck = "{relative}/benches/')
    config = config.split("# Planted faults")[0]
    # the schematics with scaled wiring, never the drawn core's extraction
    config = "\n".join(line for line in config.splitlines() if not line.startswith("layout ="))
    path = folder / "ldo.toml"
    path.write_text(config)
    subprocess.run(["signoff", "validate", str(path.relative_to(ROOT))], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    return path


def limits():
    spec, corners = [], {}
    for name in ("signoff/ldo.limits.toml", "signoff/ldo.toml"):
        config = tomllib.loads((ROOT / name).read_text())
        spec += config.get("spec", [])
        corners.update({corner["name"]: corner for corner in config.get("corner", [])})
    return {row["name"]: row for row in spec if row["name"] in ROWS}, corners


def inputs(row, corner):
    """Input voltages at which a row is judged at a corner."""
    if corner["name"] not in row.get("corners", [corner["name"]]):
        return []
    at = row.get("at", {}).get("vdd", corner["vdd"])
    return at if isinstance(at, list) else [at]


def points(bench, corner, rows):
    wanted = set()
    for row in rows.values():
        if row["figure"].split(".")[0] == bench:
            wanted.update(inputs(row, corner))
    return sorted(wanted)


def sweeps(bench, rows):
    """True where a row of the bench sets its own inputs."""
    return any(row["figure"].split(".")[0] == bench and "at" in row for row in rows.values())


def simulate(case, bench, corner, vdd, by_input):
    """One bench at one corner and one input.

    Without --at, signoff runs every input of a bench's rows at once, so a bench
    whose rows set inputs is run one input at a time to keep to two simulations.
    """
    config = (OUT / case / "ldo.toml").relative_to(ROOT)
    name = f"{bench}_{corner}_{vdd:g}"
    out = OUT / case / "sim" / name
    command = ["signoff", "sim", str(config), bench, "--corner", corner,
               "--out", str(out.relative_to(ROOT))]
    if by_input:
        command += ["--at", f"vdd={vdd:g}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / case / "sim").mkdir(exist_ok=True)
    (OUT / case / "sim" / f"{name}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    values = {}
    table = out / "spec" / "values.csv"
    if table.exists():
        with open(table) as handle:
            values = {record["row"]: float(record["value"]) for record in csv.DictReader(handle)}
    # signoff's own word on each row of this run
    verdicts = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^row (\S+), (met|missed)\b", line)
        if match:
            verdicts[match.group(1)] = match.group(2) == "met"
    values = {name: (value, verdicts.get(name)) for name, value in values.items()}
    return case, bench, corner, vdd, values


def worst(row, found):
    if "min" in row and "max" not in row:
        return min(found)
    if "max" in row and "min" not in row:
        return max(found)
    return max(found, key=lambda item: abs(item[0]))


def table(results, cases, rows, corners):
    figures, missing = {}, []
    for case, bench, corner, vdd, values in results:
        for name, row in rows.items():
            if row["figure"].split(".")[0] != bench or vdd not in inputs(row, corners[corner]):
                continue
            if name in values and values[name][1] is not None:
                value, verdict = values[name]
                figures.setdefault((name, case), []).append((value, f"{corner} {vdd:g} V", verdict))
            else:
                missing.append(f"{case}: {name} at {corner} {vdd:g} V")

    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit"] + [f"     - {case}" for case in cases]
    for name in ROWS:
        row = rows[name]
        unit = row.get("unit", "")
        bound = " and ".join(f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most"))
                             if key in row)
        lines += [f"   * - {name}", f"     - {bound} {unit}"]
        for case in cases:
            found = figures.get((name, case))
            if not found:
                lines.append("     - no figure")
                continue
            value, where, _ = worst(row, found)
            misses = sum(1 for item in found if not item[2])
            verdict = f", missed at {misses} of {len(found)}" if misses else ""
            lines.append(f"     - {value:.4g} ({where}{verdict})")
    return "\n".join(lines), missing


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", action="append", choices=sorted(CASES))
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    cases = args.case or list(CASES)
    benches = args.bench or BENCHES
    rows, corners = limits()

    for case in cases:
        write_case(case)
    runs = [(case, bench, corner, vdd, sweeps(bench, rows)) for case in cases
            for corner in args.corner or CORNERS for bench in benches
            for vdd in points(bench, corners[corner], rows)]

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda run: simulate(*run), runs))

    with open(OUT / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["case", "bench", "corner", "vdd", "row", "value", "signoff"])
        for case, bench, corner, vdd, values in results:
            for name, (value, verdict) in sorted(values.items()):
                writer.writerow([case, bench, corner, vdd, name, value, {True: "met", False: "missed"}.get(verdict, "")])

    text, missing = table(results, cases, rows, corners)
    (OUT / "table.rst").write_text(text + "\n")
    print(text)
    for item in missing:
        print(f"no figure: {item}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
