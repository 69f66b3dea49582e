#!/usr/bin/env python3
"""Settling of both outputs after an event: the supply ramp (startup) or the enable edge (enable)."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tia.measure import settling_time  # noqa: E402
from tia.readout import read_table  # noqa: E402

TOLERANCE = 2e-3


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="wrdata file of v(out) and v(outb) in the run folder")
    parser.add_argument("start", type=float, help="time of the event, s")
    parser.add_argument("figure", help="name of the printed figure")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = read_table(folder / arguments.table, ["v(out)", "v(outb)"])
    times = {}
    for node in ("out", "outb"):
        times[node] = settling_time(table["time"], table[f"v({node})"], arguments.start, TOLERANCE)
        print(f"{arguments.figure}_{node}_ns = {times[node] * 1e9:.1f}")
    print(f"{arguments.figure}_ns = {max(times.values()) * 1e9:.1f}")


if __name__ == "__main__":
    main()
