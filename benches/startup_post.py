#!/usr/bin/env python3
"""Settling of both outputs after the supply ramp of the startup deck."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tia.measure import settling_time  # noqa: E402
from tia.readout import read_table  # noqa: E402

RAMP_END = 1e-6
TOLERANCE = 2e-3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = read_table(folder / "startup.txt", ["v(out)", "v(outb)"])
    times = {}
    for node in ("out", "outb"):
        times[node] = settling_time(table["time"], table[f"v({node})"], RAMP_END, TOLERANCE)
        print(f"settle_{node}_ns = {times[node] * 1e9:.1f}")
    print(f"settle_ns = {max(times.values()) * 1e9:.1f}")


if __name__ == "__main__":
    main()
