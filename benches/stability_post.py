#!/usr/bin/env python3
"""Phase margins of both loops from the stability deck's probe runs, worst gain code."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tia.measure import loop_gain_tian, phase_margin  # noqa: E402
from tia.readout import read_table  # noqa: E402

LOOPS = {"signal": "out", "replica": "outr"}
CODES = (0, 15)


def probe(path, node, loop):
    names = [f"real(v({node}))", f"imag(v({node}))", f"real(i(vprobe_{loop}))", f"imag(i(vprobe_{loop}))"]
    table = read_table(path, names)
    voltage = table[names[0]] + 1j * table[names[1]]
    current = table[names[2]] + 1j * table[names[3]]
    return table["frequency"], voltage, current


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for loop, node in LOOPS.items():
        margins = []
        for code in CODES:
            freq, v1, i1 = probe(folder / f"{loop}_{code}_voltage.txt", node, loop)
            freq_current, v2, i2 = probe(folder / f"{loop}_{code}_current.txt", node, loop)
            if len(freq) != len(freq_current) or any(freq != freq_current):
                raise ValueError(f"{loop} loop at code {code}: the two runs have different frequencies")
            margin = phase_margin(freq, loop_gain_tian(v1, i1, v2, i2))
            print(f"pm_{loop}_code{code}_deg = {margin:.2f}")
            margins.append(margin)
        print(f"pm_{loop}_deg = {min(margins):.2f}")


if __name__ == "__main__":
    main()
