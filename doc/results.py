"""Print the README's results table from a whole sign-off run: values.csv for the figures, report.json for the verdicts."""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("ldo", "ldo_core", "ldo_bias", "ldo_pass", "ldo_mlg", "ldo_macro")


def rows():
    spec = []
    for name in ("signoff/ldo.limits.toml", "signoff/ldo.toml") + tuple(f"signoff/{c}.toml" for c in CONFIGS[1:]):
        spec += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return spec


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) or "reported"


def drawn_words():
    """Which cells the regulator's configuration simulates from their layout."""
    config = tomllib.loads((ROOT / "signoff" / "ldo.toml").read_text())
    drawn = [cell["name"] for cell in config["cell"] if cell.get("layout")]
    schematic = [cell["name"] for cell in config["cell"] if not cell.get("layout")]
    if not schematic:
        return "extracted regulator"
    if not drawn:
        return "schematic"
    return f"extracted {', '.join(drawn)}; schematic {', '.join(schematic)}"


def source(row, records):
    """What the row's bench simulates, in our words and in signoff's own label."""
    labels = sorted({record.get("netlist") or "" for record in records})
    if "" in labels:
        raise SystemExit(f"results: row {row['name']} has a figure without signoff's netlist label")
    bench = row["figure"].split(".")[0]
    if bench == "inner":
        words = "core schematics with extracted wiring, other leaves extracted"
    elif row.get("cell"):
        words = f"extracted {row['cell']}" + (", flat" if row["cell"] == "ldo" else "")
    else:
        words = drawn_words()
    return f"{words} (signoff: {', '.join(labels)})"


def verdicts(report):
    """signoff's own word on each row: pass or fail items, and the stretch notes."""
    spec = report["checks"]["spec"]
    words = {}
    for item in spec["items"]:
        word = {"pass": "met", "fail": "missed"}.get(item["status"], item["status"])
        if item.get("pending"):
            word += ", pending"
        if item.get("may_stand"):
            word += ", out of reach"
        words[item["name"]] = word
    for note in spec["notes"]:
        match = re.match(r"stretch row (\S+), (met|missed|measured)", note)
        if match:
            words[match.group(1)] = f"{match.group(2)} (stretch)"
    return words


def main(folder):
    values, words = {}, {}
    for config in CONFIGS:
        run = Path(folder) / config
        report = run / "report.json"
        table = run / "spec" / "values.csv"
        if not report.is_file() or not table.is_file():
            sys.exit(f"results: {run} holds no whole sign-off run")
        words.update(verdicts(json.loads(report.read_text())))
        with open(table) as handle:
            for record in csv.DictReader(handle):
                values.setdefault(record["row"], []).append(record)

    print("| Row | Limit | Unit | tt | Worst | Where | Status | Source |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows():
        records = values.get(row["name"], [])
        unit = row.get("unit", "")
        status = words.get(row["name"], "no verdict")
        if not records:
            print(f"| {row['name']} | {limit_text(row)} | {unit} | | | | {status} | |")
            continue
        numbers = [float(record["value"]) for record in records]
        typical = [float(r["value"]) for r in records if r["where"].split()[0].rstrip(",") == "tt"]
        if "min" in row and "max" not in row:
            worst_index = numbers.index(min(numbers))
        elif "max" in row and "min" not in row:
            worst_index = numbers.index(max(numbers))
        else:
            worst_index = max(range(len(numbers)), key=lambda i: abs(numbers[i]))
        tt_text = f"{typical[0]:.4g}" if len(typical) == 1 else ""
        print(f"| {row['name']} | {limit_text(row)} | {unit} | {tt_text} | {numbers[worst_index]:.4g} "
              f"| {records[worst_index]['where']} | {status} | {source(row, records)} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: results.py SIGNOFF_FOLDER (build/signoff)")
    main(sys.argv[1])
