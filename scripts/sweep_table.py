#!/usr/bin/env python3
"""Runs the input-device size sweep at tt and prints its table (make sweep)."""
from bench_log import ROOT, bench_log
from sweep_bench import SHARES, tag
from tia.readout import read_figures


def main():
    text = bench_log("sweep", ROOT / "build" / "sweep")
    tags = [tag(share) for share in SHARES]
    names = [f"{kind}_{suffix}" for suffix in tags for kind in ("noise_na", "bw_ghz", "power_mw")]
    figures = read_figures(text, names + ["noise_penalty_db", "noise_minimum_share"])

    rule = "=========  ==========  ===============  ==========="
    print(rule)
    print("Cg / 250f  noise (nA)  bandwidth (GHz)  power (mW)")
    print(rule)
    for share, suffix in zip(SHARES, tags):
        print(f"{share:<9.1f}  {figures['noise_na_' + suffix]:<10.1f}  {figures['bw_ghz_' + suffix]:<15.2f}  "
              f"{figures['power_mw_' + suffix]:.2f}")
    print(rule)
    print(f"noise penalty at the chosen size: {figures['noise_penalty_db']:.2f} dB, "
          f"minimum at {figures['noise_minimum_share']:.1f} of 250 fF")


if __name__ == "__main__":
    main()
