#!/usr/bin/env python3
"""Offset loop on a trimmed die: residual offset, DC range, bandwidth, noise, low corner, phase margins
of the outer and the local loop, settling and wake-up (the steps in loop_steps.py), in one session to
trim once."""
import os
import sys
import time
from pathlib import Path

import numpy as np

from frontend import ROOT, Corner, input_noise, open_trimmed, report, subcircuit  # puts the project on the path
import loop_steps  # noqa: E402
from tia import measure  # noqa: E402

# The mean of out - outb comes from one DC sweep in fine steps, the small-signal Zt from an
# operating point at each coarse step, which costs 0.4 to 2.4 s with the loop on. Mismatch moves
# the mean, and hardly the Zt, so samples read Zt at 0, 250 and 500 uA only.
MEAN_STEP = 10e-6
ZT_STEP = 50e-6
ZT_STEP_SAMPLES = 250e-6
RANGE_TOP = 500e-6
RANGE_REQUIRED = 250e-6
ZT_DROP_DB = 1.0
MEAN_LIMIT = 3e-3
SMALL_AVERAGE = 2e-6
# input noise with the loop on, reported beside the photodiode's own shot noise over the same band
NOISE_CURRENTS = {"0ua": 0.0, "2ua": SMALL_AVERAGE, "20ua": 20e-6, "100ua": 100e-6, "250ua": 250e-6, "500ua": RANGE_TOP}
CHARGE = 1.602176634e-19
NOISE_BAND = 1.5e9 - 100e3

PROBE_SOURCE = loop_steps.PROBE_SOURCE
PROBE_CURRENT = "iloopprobe"
# Tian's probe at the gate of the loop's follower, inside the block
FOLLOWER_GATE = "g"
FOLLOWER_BULK = "s"
FOLLOWER_WIDTH = 48e-6
LOCAL_SOURCE = "vlocalprobe"
LOCAL_CURRENT = "ilocalprobe"
LOCAL_NODE = "local_gate"
OUTER_PROBE = ("in", f"v.xdut.{PROBE_SOURCE}", f"i.xdut.{PROBE_CURRENT}")
LOCAL_PROBE = (f"xdut.xloop.{LOCAL_NODE}", f"v.xdut.xloop.{LOCAL_SOURCE}", f"i.xdut.xloop.{LOCAL_CURRENT}")


def probed_top(folder):
    """postdiode_tia with Tian's probe between the loop's source and in, for the phase margin."""
    text = (ROOT / "circuit" / "postdiode_tia.spice").read_text()
    instance = "XLOOP out outb in inr "
    if text.count(instance) != 1:
        raise SystemExit(f"postdiode_tia.spice holds no single '{instance.strip()}' line")
    probe = (f"{PROBE_SOURCE.upper()} in loop_source dc 0 ac 0\n{PROBE_CURRENT.upper()} 0 in dc 0 ac 0\n"
             "XLOOP out outb loop_source inr ")
    path = folder / "postdiode_tia_probed.spice"
    path.write_text(text.replace(instance, probe))
    return path


def follower_fingers(lines):
    """Indexes of the follower's fingers: PMOS with the gate on g and the bulk on s.

    Found by nets, since Magic's extraction renames devices and writes each finger apart."""
    hits = []
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "Xx" and fields[5] == "sg13_lv_pmos" \
                and fields[2] == FOLLOWER_GATE and fields[4] == FOLLOWER_BULK:
            hits.append(index)
    return hits


def total_width(lines):
    """Sum of w over device lines, in metres (the kit's w is the total over fingers)."""
    total = 0.0
    for line in lines:
        values = dict(field.split("=", 1) for field in line.split()[6:] if "=" in field)
        total += float(values["w"].rstrip("u")) * 1e-6
    return total


def probed_follower(text):
    """Netlist text with Tian's probe between the follower's gate and its driver, in offset_loop.

    The local loop (amplifier, follower, integrator capacitor) runs inside the block, and the probe
    at `in` sees it only through the outer loop.
    """
    found = subcircuit(text, "offset_loop")
    if found is None:
        raise SystemExit("no offset_loop subcircuit in the cells file")
    lines = found.group(0).splitlines()
    hits = follower_fingers(lines)
    width = total_width([lines[index] for index in hits])
    if abs(width - FOLLOWER_WIDTH) > 0.01 * FOLLOWER_WIDTH:
        raise SystemExit(f"offset_loop: the PMOS on gate {FOLLOWER_GATE} and bulk {FOLLOWER_BULK} are "
                         f"{width * 1e6:g} um wide, not the follower's {FOLLOWER_WIDTH * 1e6:g} um")
    for index in hits:
        fields = lines[index].split()
        fields[2] = LOCAL_NODE
        lines[index] = " ".join(fields)
    lines[hits[-1] + 1:hits[-1] + 1] = [f"{LOCAL_SOURCE.upper()} {LOCAL_NODE} {FOLLOWER_GATE} dc 0 ac 0",
                                        f"{LOCAL_CURRENT.upper()} 0 {LOCAL_NODE} dc 0 ac 0"]
    return text[:found.start()] + "\n".join(lines) + text[found.end():]


def probed_cells(corner):
    """A copy of the run's cells file with the follower's probe."""
    path = corner.folder / "cells_probed.spice"
    path.write_text(probed_follower(Path(corner.netlist).read_text()))
    return path


def shot_noise(current):
    """The photodiode's shot noise over the noise band, A rms."""
    return (2 * CHARGE * current * NOISE_BAND) ** 0.5


def nominal(corner):
    """True for a run with nominal devices: the mismatch header sets a seed."""
    return "mismatch" not in open(corner.header).read().lower()


class Clock:
    """Seconds spent in each part, on stderr, to keep the bench short."""

    def __init__(self):
        self.last = time.monotonic()

    def lap(self, label):
        now = time.monotonic()
        print(f"{label}: {now - self.last:.1f} s", file=sys.stderr)
        self.last = now


def mean_sweep(session, step):
    """Mean of out - outb against average photocurrent, from one DC sweep."""
    plot = session.run(f"dc iph 0 {RANGE_TOP:g} {step:g}")
    currents = np.real(plot.vector("i-sweep"))
    return currents, np.real(plot.vector("out") - plot.vector("outb"))


def response(session, tester, photocurrent, low=1e3):
    tester.set_photocurrent(photocurrent)
    plot = session.run(f"ac dec 20 {low:g} 2e10")
    freq = np.real(plot.vector("frequency"))
    zt = np.abs(plot.vector("out") - plot.vector("outb"))
    return freq, zt, measure.midband(freq, zt)


def midband_at(session, tester, current):
    tester.set_photocurrent(current)
    plot = session.run(f"ac dec 10 {measure.F_MID / 10:g} {measure.F_MID * 10:g}")
    return measure.midband(np.real(plot.vector("frequency")), np.abs(plot.vector("out") - plot.vector("outb")))


def midband_sweep(session, tester, step, known=None):
    """Midband Zt at each step of average photocurrent; `known` holds values already read, by nA."""
    currents = np.arange(0.0, RANGE_TOP + step / 2, step)
    known = known or {}
    zts = []
    for current in currents:
        if round(current * 1e9) in known:
            zts.append(known[round(current * 1e9)])
            continue
        zts.append(midband_at(session, tester, current))
    return currents, np.array(zts)


def dc_range(mean_currents, means, zt_currents, zts):
    """Largest coarse step up to which Zt stays within 1 dB of dark and the mean within 3 mV."""
    reached = 0.0
    for current, zt in zip(zt_currents, zts):
        held = np.abs(means[mean_currents <= current + 1e-12]) <= MEAN_LIMIT
        if abs(20 * np.log10(zt / zts[0])) > ZT_DROP_DB or not held.all():
            break
        reached = float(current)
    return reached


def phase_margin(session, tester, photocurrent, probe=OUTER_PROBE):
    """Margin by Tian's probe: `probe` names the node where the current goes in, the zero-volt
    source and the current source."""
    tester.set_photocurrent(photocurrent)
    session.command("alter @iph[acmag] = 0")
    # from 1 kHz: both loops have a gain of 40 or more there
    freq, gain = loop_gain(session, probe, "ac dec 10 1e3 1e9")
    session.command("alter @iph[acmag] = 1")
    return measure.phase_margin(freq, gain)


def loop_gain(session, probe, sweep):
    """Loop gain by Tian's probe from two AC runs of `sweep`: one with the probe's voltage source
    driven, one with its current source. `probe` names the node where the current goes in, the
    zero-volt source and the current source."""
    node, voltage, current = probe
    runs = []
    for source in (f"@{voltage}[acmag]", f"@{current}[acmag]"):
        session.command(f"alter {source} = 1")
        plot = session.run(sweep)
        runs.append((np.real(plot.vector("frequency")), plot.vector(node), plot.vector(f"{voltage}#branch")))
        session.command(f"alter {source} = 0")
    (freq, v1, i1), (freq_current, v2, i2) = runs
    if len(freq) != len(freq_current) or np.any(freq != freq_current):
        raise SystemExit("the two probe runs have different frequencies")
    return freq, measure.loop_gain_tian(v1, i1, v2, i2)


def main():
    corner = Corner()
    clock = Clock()
    session, tester, result, _ = open_trimmed(corner, cells=probed_cells(corner), top=probed_top(corner.folder))
    clock.lap("trim")
    plot_data = {}

    # loop off, as specified, for the datasheet's plot; nominal devices only
    if nominal(corner):
        plot_data["off_mean_current"], plot_data["off_mean"] = mean_sweep(session, MEAN_STEP)
        plot_data["off_zt_current"], plot_data["off_zt"] = midband_sweep(session, tester, ZT_STEP)
        clock.lap("loop off")

    session.alter(f"vloop_en dc={corner.supply!r}")
    mean_currents, means = mean_sweep(session, MEAN_STEP)
    clock.lap("loop on, mean")
    figures = {}
    known = {}
    for name, current in (("dark", 0.0), ("2ua", SMALL_AVERAGE), ("250ua", RANGE_REQUIRED)):
        freq, zt, zmid = response(session, tester, current)
        known[round(current * 1e9)] = zmid
        if current < RANGE_REQUIRED:
            figures[f"bw_{name}_ghz"] = measure.bandwidth(freq, zt, zmid) / 1e9
            figures[f"noise_{name}_na"] = input_noise(session, zmid) * 1e9
        if current:
            figures[f"low_corner_{name}_khz"] = measure.low_corner(freq, zt, zmid) / 1e3
    clock.lap("AC and noise")
    zt_currents, zts = midband_sweep(session, tester, ZT_STEP if nominal(corner) else ZT_STEP_SAMPLES, known)
    clock.lap("loop on, Zt")
    plot_data.update(on_mean_current=mean_currents, on_mean=means, on_zt_current=zt_currents, on_zt=zts)

    figures["pm_dark_deg"] = phase_margin(session, tester, 0.0)
    figures["pm_250ua_deg"] = phase_margin(session, tester, RANGE_REQUIRED)
    figures["pm_local_dark_deg"] = phase_margin(session, tester, 0.0, LOCAL_PROBE)
    figures["pm_local_500ua_deg"] = phase_margin(session, tester, RANGE_TOP, LOCAL_PROBE)
    clock.lap("phase margin")

    # dark and 2 uA from the AC runs above; Zt from the sweep where it has the point
    # The rest, a reported figure, on nominal devices and the first sample only: 10 s a run.
    swept = {round(current * 1e9): zt for current, zt in zip(zt_currents, zts)}
    noise = {"0ua": figures["noise_dark_na"], "2ua": figures["noise_2ua_na"]}
    ranged = nominal(corner) or os.environ.get("SIGNOFF_SEED") == "1"
    for name, current in NOISE_CURRENTS.items() if ranged else ():
        if name not in noise:
            zmid = swept.get(round(current * 1e9)) or midband_at(session, tester, current)
            tester.set_photocurrent(current)
            noise[name] = input_noise(session, zmid) * 1e9
        figures[f"noise_on_{name}_na"] = noise[name]
        if current:
            figures[f"shot_{name}_na"] = shot_noise(current) * 1e9
    clock.lap("noise over the range")
    figures.update(loop_steps.steps(session, tester, corner.supply))
    clock.lap("steps")
    session.close()

    # kept in the run folder for the datasheet's plot
    np.savez_compressed(corner.folder / "loop_range.npz", **plot_data)

    required = zt_currents <= RANGE_REQUIRED + 1e-12
    report("offset_loop_mv", abs(means[0]) * 1e3)
    report("dc_range_ua", dc_range(mean_currents, means, zt_currents, zts) * 1e6)
    report("zt_drop_250ua_db", np.max(np.abs(20 * np.log10(zts[required] / zts[0]))))
    report("mean_max_250ua_mv", np.max(np.abs(means[mean_currents <= RANGE_REQUIRED + 1e-12])) * 1e3)
    for name, value in figures.items():
        report(name, value)
    report("bw_loop_ghz", min(figures["bw_dark_ghz"], figures["bw_2ua_ghz"]))
    report("noise_loop_na", max(figures["noise_dark_na"], figures["noise_2ua_na"]))
    report("low_corner_khz", max(figures["low_corner_2ua_khz"], figures["low_corner_250ua_khz"]))
    report("pm_loop_deg", min(figures["pm_dark_deg"], figures["pm_250ua_deg"]))
    report("pm_local_deg", min(figures["pm_local_dark_deg"], figures["pm_local_500ua_deg"]))
    print(f"gain_code = {result.gain_code}")
    print(f"offset_code = {result.offset_code}")


if __name__ == "__main__":
    main()
