"""The test-floor instrument as the trim procedure sees it, and its simulated form."""

import abc
import math
from dataclasses import dataclass

GAIN_PINS = tuple(f"vgain{bit}" for bit in range(4))
OFFSET_PINS = tuple(f"voffset{bit}" for bit in range(4))
ENABLE_PIN = "ven"

DETACHED_RESISTANCE = 1e15


class Tester(abc.ABC):
    @abc.abstractmethod
    def set_conditions(self, temperature, supply):
        """Die temperature in C and supply in V."""

    @abc.abstractmethod
    def set_enable(self, enabled):
        pass

    @abc.abstractmethod
    def set_gain_code(self, code):
        pass

    @abc.abstractmethod
    def set_offset_code(self, code):
        pass

    @abc.abstractmethod
    def set_photocurrent(self, amps):
        """DC current drawn out of the input pin; 0 is dark."""

    @abc.abstractmethod
    def read_differential(self):
        """Volts at out minus outb."""


@dataclass(frozen=True)
class TesterSpec:
    """What the trim assumes of the tester's output measurement, per pin.

    outb sits behind about 60 kOhm, so a 10 MOhm tester input reads it about
    4 mV low (7 mV with 50 nA of leakage added) and the offset trim would null
    that false difference; these limits keep the error near 0.1 mV.
    """

    input_resistance_min: float = 1e9
    leakage_max: float = 1e-9


def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 15:
        raise ValueError(f"trim code {code!r} is not an integer in 0..15")
    return code


def _check_finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} {value} is not finite")
    return value


class SimulatedTester(Tester):
    """A tester on the whole-circuit bench netlist in an ngspice Session.

    The bench names its elements at the top level: vsupply, iph (positive
    value draws current out of the in pin), the pin drivers vgain0..3,
    voffset0..3 and ven (each behind 1 kOhm), and the tester loads
    rtesterout, rtesteroutb and itesteroutb (leakage drawn from outb).
    """

    def __init__(self, session, spec=TesterSpec()):
        self.session = session
        self.spec = spec
        self.supply = None
        self.enabled = False
        self.gain_code = 0
        self.offset_code = 0
        self.attach()

    def attach(self):
        # The worst case the spec allows, with the leakage on outb alone.
        self.session.alter(f"rtesterout {self.spec.input_resistance_min!r}")
        self.session.alter(f"rtesteroutb {self.spec.input_resistance_min!r}")
        self.session.alter(f"itesteroutb dc={self.spec.leakage_max!r}")

    def detach(self):
        self.session.alter(f"rtesterout {DETACHED_RESISTANCE!r}")
        self.session.alter(f"rtesteroutb {DETACHED_RESISTANCE!r}")
        self.session.alter("itesteroutb dc=0")

    def set_conditions(self, temperature, supply):
        supply = _check_finite("supply", supply)
        if supply <= 0:
            raise ValueError(f"supply {supply} V is not positive")
        self.session.set_temperature(temperature)
        self.session.alter(f"vsupply dc={supply!r}")
        self.supply = supply
        self._drive_pins()

    def set_enable(self, enabled):
        self.enabled = bool(enabled)
        self._drive_pins()

    def set_gain_code(self, code):
        self.gain_code = _check_code(code)
        self._drive_pins()

    def set_offset_code(self, code):
        self.offset_code = _check_code(code)
        self._drive_pins()

    def set_photocurrent(self, amps):
        amps = _check_finite("photocurrent", amps)
        self.session.alter(f"iph dc={amps!r}")

    def read_differential(self):
        if self.supply is None:
            raise RuntimeError("set_conditions() must come before a reading")
        plot = self.session.run("op")
        return plot.scalar("out") - plot.scalar("outb")

    def high_pins(self):
        """The pin drivers now driven high, so that a bench can ramp them with the supply."""
        return [pin for pin, high in self._levels().items() if high]

    def _levels(self):
        levels = {ENABLE_PIN: self.enabled}
        for bit in range(4):
            levels[GAIN_PINS[bit]] = bool(self.gain_code >> bit & 1)
            levels[OFFSET_PINS[bit]] = bool(self.offset_code >> bit & 1)
        return levels

    def _drive_pins(self):
        # Pins follow the supply, so they are driven again whenever it changes.
        if self.supply is None:
            return
        for pin, high in self._levels().items():
            volts = self.supply if high else 0.0
            self.session.alter(f"{pin} dc={volts!r}")
