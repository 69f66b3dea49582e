"""Whole-circuit sessions for the command benches: netlist, corner and trim."""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tia import measure  # noqa: E402
from tia.ngspice import Session  # noqa: E402
from tia.tester import SimulatedTester  # noqa: E402
from tia.trim import trim  # noqa: E402


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set; run this bench through signoff")
    return value


class Corner:
    def __init__(self):
        self.name = environment("SIGNOFF_CORNER")
        self.supply = float(environment("SIGNOFF_VDD"))
        self.temperature = float(environment("SIGNOFF_TEMP"))
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.folder = Path(environment("SIGNOFF_DIR"))


def compact_models():
    """The osdi lines of the run's .spiceinit, as pre_osdi: libngspice does not read that file."""
    path = Path(environment("SPICE_USERINIT_DIR")) / ".spiceinit"
    models = [line.split(None, 1)[1] for line in path.read_text().splitlines() if line.startswith("osdi ")]
    if not models:
        raise SystemExit(f"{path} loads no compact models")
    return [".control"] + [f"pre_osdi {model}" for model in models] + [".endc"]


SUFFIXES = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}


def subcircuit(text, name):
    """The span of `.subckt name` ... `.ends` in a netlist, or None."""
    return re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)


def capacitance(field):
    match = re.fullmatch(r"([0-9.eE+-]+)([fapn]?)", field.strip().lower())
    if match is None:
        raise SystemExit(f"capacitance '{field}' not understood")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def with_schematic(cells, name, schematic, wiring_scale=1.0):
    """The cells file with cell `name` replaced by its schematic subcircuit.

    Where the cells file holds the cell's extraction, its wiring capacitors come along, scaled by
    wiring_scale: a capacitor between two nets of the schematic stays between them, one to a net
    that only the extraction has goes to vss. This keeps device names for benches that need them,
    without losing the wiring that the drawn cell carries.
    """
    found = subcircuit(cells, name)
    if found is None:
        raise SystemExit(f"no {name} subcircuit in the cells file")
    header, *body = schematic.rstrip().splitlines()
    ports = header.split()[2:]
    nets = set(ports) | {net for line in body if line[:1].upper() == "X" for net in line.split()[1:]}
    wires = []
    for line in found.group(0).splitlines():
        fields = line.split()
        if len(fields) < 4 or line[:1].upper() != "C":
            continue
        ends = [net if net in nets else "vss" for net in fields[1:3]]
        if ends[0] != ends[1]:
            value = capacitance(fields[3]) * wiring_scale
            wires.append(f"XWIRE{len(wires)} {ends[0]} {ends[1]} cparasitic c={value:.4e}")
    ends = [index for index, line in enumerate(body) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise SystemExit(f"the {name} schematic has no single .ends")
    body[ends[0]:ends[0]] = wires
    return cells[:found.start()] + "\n".join([header, *body]) + cells[found.end():]


def netlist_lines(corner, extra=(), cells=None, top=None):
    """The whole circuit on its harness; `cells` replaces the cells file (a scaled copy), `top`
    the top level (a probed copy)."""
    lines = [f"* postdiode_tia whole circuit at {corner.name}",
             f".include {corner.header}",
             f".include {cells or corner.netlist}"]
    lines.append(f".include {top or ROOT / 'circuit' / 'postdiode_tia.spice'}")
    lines += [f".include {ROOT / 'benches' / name}" for name in ("supply.inc", "harness.inc", "photodiode.inc")]
    lines += list(extra)
    lines += compact_models()
    lines.append(".end")
    return lines


def open_trimmed(corner, extra=(), cells=None, top=None):
    """Trim at 27 C and 1.2 V, then hold the codes at the corner's own conditions."""
    session = Session(netlist_lines(corner, extra, cells, top), corner.folder)
    tester = SimulatedTester(session)
    result = trim(tester)

    # what the tester's own load adds to the dark reading at the trimmed codes
    attached = tester.read_differential()
    tester.detach()
    tester_error = abs(attached - tester.read_differential())
    tester.set_conditions(corner.temperature, corner.supply)
    return session, tester, result, tester_error


def transimpedance(session):
    """Frequency, |out - outb| per ampere of photocurrent, and its midband value."""
    plot = session.run("ac dec 40 1e5 2e10")
    freq = np.real(plot.vector("frequency"))
    zt = np.abs(plot.vector("out") - plot.vector("outb"))
    return freq, zt, measure.midband(freq, zt)


def output_noise(session):
    """Frequency and the output noise density of out - outb, V/rtHz.

    The sweep runs past 1.5 GHz because a log grid stops just short of its end point.
    """
    plot = session.run("noise v(out,outb) iph dec 40 1e5 2e9")
    return np.real(plot.vector("frequency")), np.real(plot.vector("onoise_spectrum"))


def input_noise(session, midband):
    """Integrated output noise over midband transimpedance, in A rms."""
    return measure.input_noise(*output_noise(session), midband)


def bit_source(bits, low, high, first_bit, bit_period, edge, start=0.0):
    """PWL photocurrent `idata` from `start`, edges centred on the bit boundaries.

    Its DC value is 0, for the trim's operating points; a transient's own operating point takes
    the PWL's value at t = 0, `start`.
    """
    points = [(0.0, start)]
    level = start
    for k, bit in enumerate(bits):
        boundary = first_bit + k * bit_period
        new = high if bit else low
        if new != level:
            points += [(boundary - edge / 2, level), (boundary + edge / 2, new)]
            level = new
    points.append((first_bit + len(bits) * bit_period + 1e-9, level))
    lines = ["idata in ret dc 0 pwl("]
    lines += [f"+ {time:.6e} {value:.6e}" for time, value in points]
    lines.append("+ )")
    return lines


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")
