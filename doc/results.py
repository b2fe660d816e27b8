"""Print the README's results table from the values.csv files of sign-off runs."""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def rows():
    spec = []
    for name in ("signoff/ldo.limits.toml", "signoff/ldo.toml"):
        spec += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return spec


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) or "reported"


def is_met(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def main(paths):
    values = {}
    for path in paths:
        with open(path) as handle:
            for record in csv.DictReader(handle):
                values.setdefault(record["row"], []).append(record)
    pending = {line.split()[0] for line in (ROOT / "signoff/pending").read_text().splitlines()
               if line.strip() and not line.startswith("#")}

    print("| Row | Limit | Unit | tt | Worst | Where | Status | Source |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows():
        records = values.get(row["name"], [])
        unit = row.get("unit", "")
        if not records:
            status = "pending" if f"ldo:spec:{row['name']}" in pending else "not measured"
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
        worst = numbers[worst_index]
        where = records[worst_index]["where"]
        if "min" not in row and "max" not in row:
            status = "reported"
        else:
            status = "met" if all(is_met(row, number) for number in numbers) else "missed"
        if row.get("stretch"):
            status += " (stretch)"
        tt_text = f"{typical[0]:.4g}" if len(typical) == 1 else ""
        print(f"| {row['name']} | {limit_text(row)} | {unit} | {tt_text} | {worst:.4g} | {where} "
              f"| {status} | {records[worst_index]['netlist']} |")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: results.py VALUES.csv [VALUES.csv ...]")
    main(sys.argv[1:])
