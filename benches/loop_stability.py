#!/usr/bin/env python3
"""Offset loop stability on a trimmed die: ripple of out - outb after a small kick at each average
photocurrent, and settling after a step at the top of the range, in transients that resolve the
loop's fastest mode."""
import numpy as np

from frontend import Corner, open_trimmed, report  # puts the project on the path
from loop_bench import Clock
import loop_steps

# ngspice damps a mode that its step does not resolve: at 50 to 100 ns a step an earlier design's
# 3.4 MHz oscillation never grew. The local loop (amplifier, follower, integrator capacitor) now
# crosses over at 1 to 4.5 MHz; a stability run needs a twentieth of the period at 5 MHz, 10 ns,
# and 5 ns leaves room.
MAX_STEP = 5e-9
# the top first, where the local loop has the least margin
CURRENTS = {"500ua": 500e-6, "250ua": 250e-6, "100ua": 100e-6, "0ua": 0.0}
# A loop that rings past the settling band after a kick will not settle; each further run would
# take minutes at the steps that its ringing forces, so the bench stops there.
RINGING = loop_steps.TOLERANCE
KICK = 1e-6
KICK_TIME = 1e-6
AFTER_KICK = 10e-6
SHORT_LOOK = 2e-6
WINDOW = 2e-6
TOP_LOW = 400e-6
TOP_HIGH = 500e-6
SEGMENT = 20e-6


def ripple(time, value, window=WINDOW):
    """Peak-to-peak of value over the last `window` of the run."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 2:
        raise ValueError("time and value must be of one length, two points or more")
    if time[-1] - time[0] < window:
        raise ValueError(f"the run, {time[-1] - time[0]:g} s, is shorter than the window")
    return float(np.ptp(value[time >= time[-1] - window]))


def transient(session, source, stop):
    session.command(f"alter @iph[pwl] = {loop_steps.pwl(source)}")
    plot = session.run(f"tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g}")
    session.command("alter @iph[pwl] = [ 0 0 1 0 ]")
    return np.real(plot.vector("time")), np.real(plot.vector("out") - plot.vector("outb"))


def kicked(session, current, after=AFTER_KICK):
    """From the operating point at `current`, 1 uA more at KICK_TIME."""
    edge = KICK_TIME + loop_steps.EDGE
    stop = KICK_TIME + after
    return transient(session, [(0, current), (KICK_TIME, current), (edge, current + KICK), (stop, current + KICK)], stop)


def top_step(session):
    """400 to 500 uA and back, each direction against its own final value."""
    rise, fall = KICK_TIME, KICK_TIME + SEGMENT
    stop = fall + SEGMENT
    edge = loop_steps.EDGE
    time, difference = transient(session, [(0, TOP_LOW), (rise, TOP_LOW), (rise + edge, TOP_HIGH),
                                           (fall, TOP_HIGH), (fall + edge, TOP_LOW), (stop, TOP_LOW)], stop)
    return (loop_steps.segment_settling(time, difference, rise, fall),
            loop_steps.segment_settling(time, difference, fall, stop))


def main():
    corner = Corner()
    clock = Clock()
    session, tester, _, _ = open_trimmed(corner)
    clock.lap("trim")
    session.alter(f"vloop_en dc={corner.supply!r}")
    session.command("save out outb")

    # a short look at the top first: a ringing loop shows within 2 us of the kick, and its full run
    # takes minutes at the steps that the ringing forces
    name, current = next(iter(CURRENTS.items()))
    tester.set_photocurrent(current)
    look = ripple(*kicked(session, current, SHORT_LOOK), window=SHORT_LOOK / 2)
    clock.lap(f"short look at {name}")
    if look > RINGING:
        report(f"ripple_{name}_mv", look * 1e3)
        report("ripple_mv", look * 1e3)
        print(f"rings by {look * 1e3:.3g} mV within {SHORT_LOOK * 1e6:g} us of the kick: the full runs "
              "and the top step were not run")
        session.close()
        return

    ripples = {}
    for name, current in CURRENTS.items():
        tester.set_photocurrent(current)
        ripples[name] = ripple(*kicked(session, current))
        clock.lap(f"ripple at {name}")
        if ripples[name] > RINGING:
            break
    for name, value in ripples.items():
        report(f"ripple_{name}_mv", value * 1e3)
    report("ripple_mv", max(ripples.values()) * 1e3)
    if max(ripples.values()) > RINGING:
        print(f"rings by {max(ripples.values()) * 1e3:.3g} mV: the remaining runs and the top step were not run")
        session.close()
        return

    tester.set_photocurrent(TOP_LOW)
    up, down = top_step(session)
    clock.lap("top step")
    session.close()
    report("settle_top_up_us", up * 1e6)
    report("settle_top_down_us", down * 1e6)
    report("settle_top_us", max(up, down) * 1e6)


if __name__ == "__main__":
    main()
