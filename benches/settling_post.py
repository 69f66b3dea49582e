#!/usr/bin/env python3
"""Settling of both outputs after an event, against the operating point that the deck printed.

Run: settling_post.py TABLE START FIGURE [TABLE START FIGURE ...], times in seconds.
"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tia.measure import NotSettled, settling_time  # noqa: E402
from tia.readout import read_figures, read_table  # noqa: E402

TOLERANCE = 2e-3
NODES = ("out", "outb")


def settle(table, start, figure, operating):
    """Print each output's settling time, the later of the two, and the larger error at the end."""
    times = {}
    for node in NODES:
        value = table[f"v({node})"]
        try:
            times[node] = settling_time(table["time"], value, start, TOLERANCE, final=operating[node])
        except NotSettled as exc:
            # the record's length bounds the time from below
            times[node] = table["time"][-1] - start
            print(f"{figure} {node} not settled: {exc}; the figure is the record's length after the event")
        print(f"{figure}_{node}_ns = {times[node] * 1e9:.1f}")
    print(f"{figure}_ns = {max(times.values()) * 1e9:.1f}")
    end = max(abs(table[f"v({node})"][-1] - operating[node]) for node in NODES)
    print(f"{figure}_end_mv = {end * 1e3:.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", metavar="TABLE START FIGURE",
                        help="wrdata file of v(out) and v(outb) in the run folder, time of the event (s), "
                             "name of the printed figure")
    arguments = parser.parse_args()
    if len(arguments.runs) % 3:
        parser.error("give each run as TABLE START FIGURE")

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    printed = read_figures((folder / "run.log").read_text(), [f"operating_{node}_v" for node in NODES])
    operating = {node: printed[f"operating_{node}_v"] for node in NODES}
    for i in range(0, len(arguments.runs), 3):
        name, start, figure = arguments.runs[i:i + 3]
        table = read_table(folder / name, [f"v({node})" for node in NODES])
        settle(table, float(start), figure, operating)


if __name__ == "__main__":
    main()
