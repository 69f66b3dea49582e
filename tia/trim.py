"""Production trim of the front end, run once per die at 27 C and 1.2 V.

The gain code is found first from two DC photocurrents, then the offset code in
the dark at that gain code. Each search is a binary search over a monotonic
code law followed by a walk to the closest code, which ends when no neighbour
reads closer to the target.
"""

import math
from dataclasses import dataclass

TEMPERATURE = 27.0
SUPPLY = 1.2
PHOTOCURRENT_LOW = 5e-6
PHOTOCURRENT_HIGH = 25e-6
GAIN_CODES = range(16)
OFFSET_MAGNITUDES = range(8)
OFFSET_SIDE_REPLICA = 8

# 63.73 dBOhm at 27 C and 1.2 V, 0.23 dB above the nominal 63.5. The low supply and heat take
# up to 0.5 dB off a trimmed die, so this centres the corners in the 63.0 to 64.0 window.
TARGET_OHM = 1536.0


class TrimError(RuntimeError):
    pass


@dataclass(frozen=True)
class Reading:
    trim: str
    code: int
    photocurrent: float
    value: float


@dataclass(frozen=True)
class TrimResult:
    gain_code: int
    offset_code: int
    zt_ohm: float
    offset_untrimmed_v: float
    offset_trimmed_v: float
    gain_converged: bool
    offset_converged: bool
    converged: bool
    readings: tuple


class Measurement:
    """Checked readings through the tester, each kept in order."""

    def __init__(self, tester):
        self.tester = tester
        self.readings = []

    def read(self, trim, code, photocurrent):
        self.tester.set_photocurrent(photocurrent)
        value = self.tester.read_differential()
        if value is None:
            raise TrimError(f"{trim} code {code}: no reading")
        try:
            value = float(value)
        except (TypeError, ValueError) as error:
            raise TrimError(f"{trim} code {code}: reading {value!r} is not a number") from error
        if not math.isfinite(value):
            raise TrimError(f"{trim} code {code}: reading {value} is not finite")
        if abs(value) > SUPPLY:
            raise TrimError(f"{trim} code {code}: reading {value} V exceeds the supply")
        self.readings.append(Reading(trim, code, photocurrent, value))
        return value

    def transimpedance(self, gain_code):
        self.tester.set_gain_code(gain_code)
        low = self.read("gain", gain_code, PHOTOCURRENT_LOW)
        high = self.read("gain", gain_code, PHOTOCURRENT_HIGH)
        return (high - low) / (PHOTOCURRENT_HIGH - PHOTOCURRENT_LOW)

    def dark_offset(self, offset_code):
        self.tester.set_offset_code(offset_code)
        return self.read("offset", offset_code, 0.0)


def _search(measure, codes, target, rising, known=None):
    """Closest code to target, and whether it is within the trim's tolerance.

    rising tells whether the reading grows with the code; known holds codes
    already read. On a tie the lower code is kept.
    """
    values = dict(known or {})

    def value(code):
        if code not in values:
            values[code] = measure(code)
        return values[code]

    def error(code):
        return abs(value(code) - target)

    def below(code):
        return value(code) < target if rising else value(code) > target

    low, high = codes[0], codes[-1]
    while low < high:
        middle = (low + high) // 2
        if below(middle):
            low = middle + 1
        else:
            high = middle

    # The walk is bounded by the number of codes; it stops at a local best.
    chosen = low
    for _ in codes:
        neighbours = [code for code in (chosen - 1, chosen + 1) if code in codes]
        best = min([chosen, *neighbours], key=lambda code: (error(code), code))
        if best == chosen:
            break
        chosen = best
    else:
        return chosen, values, False

    neighbours = [code for code in (chosen - 1, chosen + 1) if code in codes]
    steps = [abs(value(code) - value(chosen)) for code in neighbours]
    within = error(chosen) <= max(steps) / 2
    closest = all(error(chosen) <= error(code) for code in neighbours)
    beyond_top = chosen == codes[-1] and below(chosen)
    beyond_bottom = chosen == codes[0] and value(chosen) != target and not below(chosen)
    return chosen, values, within and closest and not beyond_top and not beyond_bottom


def trim(tester, target_ohm=TARGET_OHM):
    measurement = Measurement(tester)
    tester.set_conditions(TEMPERATURE, SUPPLY)
    tester.set_enable(True)
    tester.set_offset_code(0)

    gain_code, zt, gain_converged = _search(
        measurement.transimpedance, GAIN_CODES, target_ohm, rising=True
    )
    tester.set_gain_code(gain_code)

    # Side 0 sinks current from the signal input and raises out; side 1 sinks
    # it from the replica input and raises outb.
    untrimmed = measurement.dark_offset(0)
    side = 0 if untrimmed < 0 else OFFSET_SIDE_REPLICA
    magnitude, offset, offset_converged = _search(
        lambda magnitude: measurement.dark_offset(side | magnitude),
        OFFSET_MAGNITUDES,
        0.0,
        rising=side == 0,
        known={0: untrimmed} if side == 0 else None,
    )
    offset_code = side | magnitude
    tester.set_offset_code(offset_code)
    tester.set_photocurrent(0.0)

    return TrimResult(
        gain_code=gain_code,
        offset_code=offset_code,
        zt_ohm=zt[gain_code],
        offset_untrimmed_v=untrimmed,
        offset_trimmed_v=offset[magnitude],
        gain_converged=gain_converged,
        offset_converged=offset_converged,
        converged=gain_converged and offset_converged,
        readings=tuple(measurement.readings),
    )
