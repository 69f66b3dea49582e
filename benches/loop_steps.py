"""Offset loop steps for the loop bench: settling after steps of average photocurrent, and wake-up."""
import numpy as np

from tia import measure

PROBE_SOURCE = "vloopprobe"

TOLERANCE = 3e-3
STEP = 100e-6
EDGE = 1e-9
# The loop's time constant is microseconds, so 100 ns steps resolve it; the stage's own
# nanosecond response is not what these rows judge. Such steps damp the local loop's MHz mode:
# the ripple row's 5 ns runs (loop_stability.py) look for it over the whole range.
MAX_STEP = 100e-9
# the wake-ups: the release's three steps have nanosecond edges; at 50 ns the release after the
# supply ramp stopped on 'timestep too small' in 1 of 100 samples (ss_cold) with the macro extracted
WAKE_STEP = 20e-9
FIRST_STEP = 1e-6
SEGMENT = 25e-6
RAMP = 1e-6
WAKE_RUN = 25e-6
ENABLE_EDGE = 50e-12
QUIET = 1e-6


def transient(session, stop, step=MAX_STEP):
    plot = session.run(f"tran {step:g} {stop:g} 0 {step:g}")
    time = np.real(plot.vector("time"))
    difference = np.real(plot.vector("out") - plot.vector("outb"))
    source = -np.real(plot.vector(f"v.xdut.{PROBE_SOURCE}#branch"))
    return time, difference, source


def segment_settling(time, value, start, stop):
    """Settling after start, judged on the samples from the last one at or before start to stop."""
    first = np.nonzero(time <= start)[0][-1]
    inside = (np.arange(time.size) >= first) & (time <= stop)
    return measure.settling_time(time[inside], value[inside], start, TOLERANCE, QUIET)


def pwl(points):
    return "[ " + " ".join(f"{t:.6e} {v:.6e}" for t, v in points) + " ]"


def settling(session):
    """0 to 100 uA at the first step and back at the second; each against its own final value."""
    rise, fall = FIRST_STEP, FIRST_STEP + SEGMENT
    session.command(f"alter @iph[pwl] = {pwl([(0, 0), (rise, 0), (rise + EDGE, STEP), (fall, STEP), (fall + EDGE, 0)])}")
    time, difference, _ = transient(session, fall + SEGMENT)
    session.command("alter @iph[pwl] = [ 0 0 1 0 ]")
    return (segment_settling(time, difference, rise, fall),
            segment_settling(time, difference, fall, fall + SEGMENT))


def wake_from_enable(session, tester, supply):
    tester.set_enable(False)
    session.command(f"alter @ven[pwl] = {pwl([(0, 0), (FIRST_STEP, 0), (FIRST_STEP + ENABLE_EDGE, supply)])}")
    # half the step, as for the supply ramp: at 100 ns the release stopped on 'timestep too small'
    # in 1 of 100 samples
    time, difference, source = transient(session, FIRST_STEP + WAKE_RUN, WAKE_STEP)
    tester.set_enable(True)
    return (segment_settling(time, difference, FIRST_STEP, time[-1]),
            float(np.max(source[time >= FIRST_STEP])))


def wake_from_supply(session, tester, supply):
    """A 1 us supply ramp with en, loop_en and the trim pins tied to it."""
    ramp = pwl([(0, 0), (RAMP, supply)])
    pins = ["vsupply", "vloop_en"] + tester.high_pins()
    for pin in pins:
        session.command(f"alter @{pin}[pwl] = {ramp}")
    # at 100 ns the release after the ramp stopped on 'timestep too small' at tt
    plot = session.run(f"tran {WAKE_STEP:g} {RAMP + WAKE_RUN:g} 0 {WAKE_STEP:g} uic")
    time = np.real(plot.vector("time"))
    difference = np.real(plot.vector("out") - plot.vector("outb"))
    source = -np.real(plot.vector(f"v.xdut.{PROBE_SOURCE}#branch"))
    return (segment_settling(time, difference, RAMP, time[-1]),
            float(np.max(source[time >= RAMP])))


def steps(session, tester, supply):
    """Settling up and down, and the two wake-ups with the source's peak; the loop is on."""
    tester.set_photocurrent(0.0)
    session.command("save out outb " + f"v.xdut.{PROBE_SOURCE}#branch")
    up, down = settling(session)
    enable_time, enable_peak = wake_from_enable(session, tester, supply)
    supply_time, supply_peak = wake_from_supply(session, tester, supply)
    return {"settle_up_us": up * 1e6, "settle_down_us": down * 1e6, "settle_us": max(up, down) * 1e6,
            "wake_enable_us": enable_time * 1e6, "wake_supply_us": supply_time * 1e6,
            "wake_up_loop_us": max(enable_time, supply_time) * 1e6,
            "wake_source_peak_ua": max(enable_peak, supply_peak) * 1e6}
