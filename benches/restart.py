"""Restart from a dead bias: the input held where the bias dies at this corner, then ramped back."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        measure.run_deck((ROOT / "benches" / "restart_dc.sp").read_text(), folder, "restart_dc", header, netlist)
        hold = measure.dying_input(folder)
        deck = (ROOT / "benches" / "restart.sp").read_text()
        title, body = deck.split("\n", 1)
        deck = f"{title}\n.param hold = {hold:.3f}\n{body}"
        measure.run_deck(deck, folder, "restart", header, netlist)
        figures = measure.restart_figures(folder)
    except measure.MeasureError as error:
        print(f"restart: {error}", file=sys.stderr)
        return 1
    print(f"hold_v = {hold:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
