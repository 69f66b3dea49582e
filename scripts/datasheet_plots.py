#!/usr/bin/env python3
"""The datasheet's four plots, from the run folders of `signoff run signoff/postdiode_tia.toml`.

Transimpedance and input noise density come from the model bench's transistor and model curves
(nominal devices, trimmed code) at the five locked corners, the eye from the function bench at the
corner or crossing with the smallest opening, the offset loop's range from the loop bench's nominal
runs at tt and ss_cold. The pictures of the layout come from the layout scripts and
layout/floor_plan.py.
"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tia.readout import read_figures  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SIZE = (5.0, 3.2)
DPI = 110
LIMIT_BYTES = 150_000


def run_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        sys.exit(f"{folder}: missing; run signoff on signoff/postdiode_tia.toml first")
    return folder


def curves(run, corner):
    path = run_folder(run, "model", corner) / "curves.npz"
    if not path.is_file():
        sys.exit(f"{path}: missing")
    return np.load(path)


def figure_of(run, bench, corner, name):
    log = run_folder(run, bench, corner) / "command.log"
    if not log.is_file():
        sys.exit(f"{log}: missing")
    return read_figures(log.read_text(), [name])[name]


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    if path.stat().st_size > LIMIT_BYTES:
        sys.exit(f"{path}: over {LIMIT_BYTES} bytes")
    print(f"{path}: {path.stat().st_size} bytes")


def corner_plot(run, out, quantity, scale, limits, label, title):
    """One curve a corner, the extracted macro solid and the model dashed in the same colour."""
    fig, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = curves(run, corner)
        line, = axes.plot(data[f"transistor_{quantity[0]}"], scale(data[f"transistor_{quantity[1]}"]), label=corner)
        axes.plot(data[f"model_{quantity[0]}"], scale(data[f"model_{quantity[1]}"]), "--",
                  color=line.get_color(), linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xlim(*limits)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(label)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    return fig, axes


def transimpedance_plot(run, out):
    fig, axes = corner_plot(run, out, ("frequency", "transimpedance"), lambda zt: 20 * np.log10(zt),
                            (1e7, 2e10), "|out - outb| / Iph (dBOhm)",
                            "Transimpedance, extracted macro (solid) and model (dashed)")
    axes.set_ylim(50, 68)
    save(fig, out / "datasheet_transimpedance.png")


def noise_plot(run, out):
    fig, axes = corner_plot(run, out, ("noise_frequency", "input_noise"), lambda density: density * 1e12,
                            (1e5, 2e9), "input noise density (pA/rtHz)",
                            "Input-referred noise, extracted macro (solid) and model (dashed)")
    axes.set_yscale("log")
    save(fig, out / "datasheet_input_noise.png")


def eye_plot(run, out):
    # every corner the function bench ran at, the crossings too
    folders = sorted(path.name for path in (Path(run) / "spec" / "function").glob("*") if path.is_dir())
    missing = [corner for corner in CORNERS if corner not in folders]
    if missing:
        sys.exit(f"no function run at {', '.join(missing)}")
    eyes = {corner: figure_of(run, "function", corner, "eye_pct") for corner in folders}
    worst = min(eyes, key=eyes.get)
    path = run_folder(run, "function", worst) / "eye.npz"
    if not path.is_file():
        sys.exit(f"{path}: missing")
    data = np.load(path)
    period = float(data["bit_period"])
    start = float(data["first_bit"]) + float(data["latency"]) + 8 * period
    time, value = data["time"], data["differential"]
    keep = time >= start
    phase = ((time[keep] - start) % (2 * period)) / 1e-12
    trace = value[keep] * 1e3

    fig, axes = plt.subplots(figsize=SIZE)
    # one line per two-bit window, so that the traces do not join across windows
    breaks = np.nonzero(np.diff(phase) < 0)[0] + 1
    for piece_phase, piece_trace in zip(np.split(phase, breaks), np.split(trace, breaks)):
        axes.plot(piece_phase, piece_trace, color="tab:blue", linewidth=0.3, alpha=0.5)
    axes.set_xlabel("time in two bits (ps)")
    axes.set_ylabel("cmlp - cmln (mV)")
    axes.set_title(f"Eye at the CML pair, {worst} (opening {eyes[worst]:.1f}%), PRBS7 2.5 Gb/s", fontsize=9)
    axes.grid(True, linewidth=0.3)
    save(fig, out / "datasheet_eye.png")


LOOP_CORNERS = ("tt", "ss_cold")


def loop_plot(run, out):
    """Midband Zt and the mean of out - outb against average photocurrent, loop off and on."""
    fig, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], 4.6), sharex=True)
    for corner, colour in zip(LOOP_CORNERS, ("tab:blue", "tab:red")):
        path = run_folder(run, "loop", corner) / "loop_range.npz"
        if not path.is_file():
            sys.exit(f"{path}: missing")
        data = np.load(path)
        for mode, style in (("off", "--"), ("on", "-")):
            label = f"{corner}, loop {mode}"
            upper.plot(data[f"{mode}_zt_current"] * 1e6, 20 * np.log10(data[f"{mode}_zt"]), style, color=colour, label=label)
            lower.plot(data[f"{mode}_mean_current"] * 1e6, data[f"{mode}_mean"] * 1e3, style, color=colour, label=label)
    upper.set_ylabel("midband Zt (dBOhm)")
    upper.set_title("Offset loop: small-signal Zt and mean output against average Iph", fontsize=9)
    lower.set_ylabel("mean of out - outb (mV)")
    lower.set_xlabel("average photocurrent (uA)")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
        axes.axvline(250, color="grey", linewidth=0.6)
    upper.legend(fontsize=7)
    save(fig, out / "datasheet_loop_range.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff/postdiode_tia", help="folder of the signoff run")
    parser.add_argument("--out", default="doc", help="folder for the plots")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    transimpedance_plot(arguments.run, out)
    noise_plot(arguments.run, out)
    eye_plot(arguments.run, out)
    loop_plot(arguments.run, out)


if __name__ == "__main__":
    main()
