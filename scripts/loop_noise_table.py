#!/usr/bin/env python3
"""Input noise with the offset loop on against average photocurrent, from a signoff run's loop bench.

Prints a reStructuredText table for the datasheet: at each locked corner, the nominal run where the run
has one, else the corner's first mismatch sample (the bench sweeps the range only there), at 0, 2, 20,
100, 250 and 500 uA, and the photodiode's own shot noise over the same band. Run: python3 scripts/loop_noise_table.py
[--run build/signoff/postdiode_tia]
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tia.readout import read_figures  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CURRENTS = ("0ua", "2ua", "20ua", "100ua", "250ua", "500ua")
LABELS = ("dark", "2 uA", "20 uA", "100 uA", "250 uA", "500 uA")


def corner_run(run, corner):
    """Command log of the corner's nominal run, or of its first sample."""
    folder = Path(run) / "spec" / "loop"
    for name in (corner, f"{corner}_sample_1"):
        log = folder / name / "command.log"
        if log.is_file():
            return name, log
    sys.exit(f"{folder}: no run at {corner}; run signoff on signoff/postdiode_tia.toml first")


def figures(log):
    names = [f"noise_on_{current}_na" for current in CURRENTS]
    names += [f"shot_{current}_na" for current in CURRENTS[1:]]
    return read_figures(log.read_text(), names)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "postdiode_tia"))
    args = parser.parse_args()

    rows = []
    shot = None
    for corner in CORNERS:
        name, log = corner_run(args.run, corner)
        read = figures(log)
        where = corner if name == corner else f"{corner}, sample 1"
        rows.append([where] + [f"{read[f'noise_on_{c}_na']:.0f}" for c in CURRENTS])
        shot = ["photodiode's shot noise", "0"] + [f"{read[f'shot_{c}_na']:.0f}" for c in CURRENTS[1:]]
    rows.append(shot)

    header = ["Run"] + list(LABELS)
    widths = [max(len(str(row[k])) for row in rows + [header]) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    print("  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip())
    print(rule)
    for row in rows:
        print("  ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip())
    print(rule)


if __name__ == "__main__":
    main()
