"""Data-sheet figures of the front end from simulated responses.

Frequency data are 1-D arrays sorted by frequency in Hz; magnitudes are in
ohms or volts. Every function raises ValueError on data it cannot judge.
"""

import math
import operator

import numpy as np

SAMPLES_PER_BIT = 64
# Midband frequency: Zt is flattest here, between the cascode-bias doublet below and the rise
# towards the closed-loop peak above. The tester trims the DC Zt; the signal sees this one.
F_MID = 100e6
LATENCY_LIMIT_BITS = 4
MINIMUM_COMPARED_BITS = 20


# Input checks

def _scalar(value, label):
    try:
        number = float(value)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{label} is not a number: {value!r}") from exc
    if not math.isfinite(number):
        raise ValueError(f"{label} is not finite: {value!r}")
    return number


def _positive(value, label):
    number = _scalar(value, label)
    if number <= 0:
        raise ValueError(f"{label} must be positive, got {number!r}")
    return number


def _integer(value, label, minimum):
    try:
        number = operator.index(value)
    except TypeError as exc:
        raise ValueError(f"{label} is not an integer: {value!r}") from exc
    if number < minimum:
        raise ValueError(f"{label} must be at least {minimum}, got {number}")
    return number


def _array(values, label, kind=float):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{label} is not a numeric array") from exc
    if kind is float and np.iscomplexobj(array):
        raise ValueError(f"{label} is complex where real values are expected")
    try:
        array = array.astype(kind)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{label} is not a numeric array") from exc
    if array.ndim != 1:
        raise ValueError(f"{label} must be a 1-D array, got {array.ndim} dimensions")
    if array.size == 0:
        raise ValueError(f"{label} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{label} holds NaN or infinite values")
    return array


def _increasing(values, label):
    array = _array(values, label)
    if array.size < 2:
        raise ValueError(f"{label} needs at least two points")
    if not np.all(np.diff(array) > 0):
        raise ValueError(f"{label} is not strictly increasing")
    return array


def _spectrum(freq, values, label, kind=float):
    freq = _increasing(freq, "frequency")
    if np.any(freq <= 0):
        raise ValueError("frequency must be positive")
    values = _array(values, label, kind)
    if values.size != freq.size:
        raise ValueError(f"{label} has {values.size} points, frequency has {freq.size}")
    return freq, values


def _magnitude_spectrum(freq, magnitude):
    freq, magnitude = _spectrum(freq, magnitude, "magnitude")
    if np.any(magnitude <= 0):
        raise ValueError("magnitude must be positive")
    return freq, magnitude


def _inside(freq, value, label):
    value = _scalar(value, label)
    if not freq[0] <= value <= freq[-1]:
        raise ValueError(f"{label} = {value:g} Hz is outside the data, {freq[0]:g} to {freq[-1]:g} Hz")
    return value


def _at(freq, values, frequency):
    # linear in log f
    return float(np.interp(math.log(frequency), np.log(freq), values))


# Frequency response

def magnitude_at(freq, magnitude, frequency):
    """The magnitude at one frequency, linear in log f between points."""
    freq, magnitude = _magnitude_spectrum(freq, magnitude)
    frequency = _inside(freq, frequency, "frequency")
    return _at(freq, magnitude, frequency)


def midband(freq, magnitude, f_mid=F_MID):
    freq, magnitude = _magnitude_spectrum(freq, magnitude)
    f_mid = _inside(freq, f_mid, "f_mid")
    return _at(freq, magnitude, f_mid)


def _fall_3db(freq, magnitude, midband_value, f_mid, upward):
    """First frequency from f_mid, upward or downward, where the magnitude falls 3 dB below midband."""
    freq, magnitude = _magnitude_spectrum(freq, magnitude)
    reference = _positive(midband_value, "midband value")
    f_mid = _inside(freq, f_mid, "f_mid")

    side = freq > f_mid if upward else freq < f_mid
    order = slice(None) if upward else slice(None, None, -1)
    frequencies = np.concatenate(([f_mid], freq[side][order]))
    levels = 20 * np.log10(np.concatenate(([_at(freq, magnitude, f_mid)], magnitude[side][order])))
    limit = 20 * math.log10(reference / math.sqrt(2))
    if levels[0] < limit:
        raise ValueError("magnitude at f_mid is already more than 3 dB below the midband value")

    fallen = np.nonzero(levels < limit)[0]
    if fallen.size == 0:
        raise ValueError("magnitude does not fall 3 dB below the midband value within the data")
    k = fallen[0]
    fraction = (levels[k - 1] - limit) / (levels[k - 1] - levels[k])
    near, far = math.log(frequencies[k - 1]), math.log(frequencies[k])
    return math.exp(near + fraction * (far - near))


def bandwidth(freq, magnitude, midband_value, f_mid=F_MID):
    """First frequency above f_mid where the magnitude falls 3 dB below midband."""
    return _fall_3db(freq, magnitude, midband_value, f_mid, upward=True)


def low_corner(freq, magnitude, midband_value, f_mid=F_MID):
    """First frequency below f_mid where the magnitude falls 3 dB below midband (a high-pass)."""
    return _fall_3db(freq, magnitude, midband_value, f_mid, upward=False)


def peaking_db(freq, magnitude, midband_value, f_mid=F_MID):
    freq, magnitude = _magnitude_spectrum(freq, magnitude)
    reference = _positive(midband_value, "midband value")
    f_mid = _inside(freq, f_mid, "f_mid")
    highest = max(_at(freq, magnitude, f_mid), float(np.max(magnitude[freq >= f_mid])))
    return max(0.0, 20 * math.log10(highest / reference))


def to_dbohm(value):
    if np.ndim(value) == 0:
        return 20 * math.log10(_positive(value, "value"))
    values = _array(value, "value")
    if np.any(values <= 0):
        raise ValueError("value must be positive")
    return 20 * np.log10(values)


# Noise

def integrated_noise(freq, density, f_low, f_high):
    """Rms of a one-sided density over [f_low, f_high], trapezoid on density squared."""
    freq, density = _spectrum(freq, density, "density")
    if np.any(density < 0):
        raise ValueError("density must not be negative")
    f_low = _inside(freq, f_low, "f_low")
    f_high = _inside(freq, f_high, "f_high")
    if f_low >= f_high:
        raise ValueError(f"f_low = {f_low:g} Hz is not below f_high = {f_high:g} Hz")

    power = density ** 2
    inside = (freq > f_low) & (freq < f_high)
    frequencies = np.concatenate(([f_low], freq[inside], [f_high]))
    powers = np.concatenate(([_at(freq, power, f_low)], power[inside], [_at(freq, power, f_high)]))
    area = np.sum(np.diff(frequencies) * (powers[1:] + powers[:-1]) / 2)
    return math.sqrt(area)


def input_noise(freq, output_density, midband_value, f_low=100e3, f_high=1.5e9):
    """Integrated output noise over midband transimpedance, in A rms."""
    reference = _positive(midband_value, "midband value")
    return integrated_noise(freq, output_density, f_low, f_high) / reference


# Data pattern and eye

def prbs7(count, state=0x7F):
    """PRBS7, x^7 + x^6 + 1; each output bit is the new feedback bit."""
    count = _integer(count, "count", 0)
    state = _integer(state, "state", 1)
    if state > 0x7F:
        raise ValueError(f"state must fit in 7 bits, got {state:#x}")

    bits = np.empty(count, dtype=np.int8)
    for n in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[n] = bit
    return bits


def _plateau_centre(values, tolerance):
    # middle of the first run of maximal values, so flat optima are centred
    near = values >= np.max(values) - tolerance
    start = int(np.argmax(near))
    end = start
    while end + 1 < near.size and near[end + 1]:
        end += 1
    return (start + end) // 2


def eye(time, voltage, bit_period, bits, first_bit_time, skip_bits=8, polarity=+1):
    """Vertical eye opening and bit errors of a waveform that carries known bits.

    The waveform is resampled on a uniform grid of SAMPLES_PER_BIT points a bit.
    The output latency is the delay, up to LATENCY_LIMIT_BITS bit periods, whose
    once-a-bit samples correlate best with the bits; the eye centre is then the
    phase, within a bit either side, with the largest vertical opening among
    the bits decided rightly at the correlation peak, so that a few wrong bits
    do not move it. The latency returned is the delay from the centre of an
    input bit to the eye centre.
    """
    time = _increasing(time, "time")
    voltage = _array(voltage, "voltage")
    if voltage.size != time.size:
        raise ValueError(f"voltage has {voltage.size} points, time has {time.size}")
    period = _positive(bit_period, "bit period")
    start = _scalar(first_bit_time, "first bit time")
    skip_bits = _integer(skip_bits, "skip_bits", 0)
    if polarity not in (1, -1):
        raise ValueError(f"polarity must be +1 or -1, got {polarity!r}")
    bits = _array(bits, "bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    bits = bits.astype(int)

    # uniform grid, index j at start + j * step
    samples = SAMPLES_PER_BIT
    half = samples // 2
    step = period / samples
    first = math.ceil((time[0] - start) / step - 1e-9)
    last = math.floor((time[-1] - start) / step + 1e-9)
    if last - first < samples:
        raise ValueError("waveform is shorter than one bit period")
    wave = polarity * np.interp(start + np.arange(first, last + 1) * step, time, voltage)

    def sampled(indices):
        return wave[indices - first]

    # latency: correlation over offsets of 0 to LATENCY_LIMIT_BITS + 1 bits
    offsets = np.arange((LATENCY_LIMIT_BITS + 1) * samples + 1)
    numbers = np.arange(bits.size)
    search = numbers[(numbers >= skip_bits)
                     & (numbers * samples >= first)
                     & (numbers * samples + offsets[-1] <= last)]
    if search.size < MINIMUM_COMPARED_BITS // 2:
        raise ValueError(f"only {search.size} bits lie inside the waveform for the latency search, "
                         f"at least {MINIMUM_COMPARED_BITS // 2} are needed")
    grid = sampled(search[:, None] * samples + offsets[None, :])
    symbols = 2.0 * bits[search] - 1
    symbols = symbols - symbols.mean()
    centred = grid - grid.mean(axis=0)
    norms = np.sqrt(np.sum(centred ** 2, axis=0) * np.sum(symbols ** 2))
    if not np.any(norms > 0):
        raise ValueError("waveform or bit pattern is constant; no latency can be found")
    score = np.full(offsets.size, -np.inf)
    score[norms > 0] = (symbols @ centred)[norms > 0] / norms[norms > 0]
    coarse = int(offsets[_plateau_centre(score, 1e-9)])

    # eye centre: largest opening within a bit either side of the peak, over the
    # bits decided rightly at the peak, as the rails of an eye diagram show it
    phases = np.arange(coarse - samples, coarse + samples + 1)
    chosen = numbers[(numbers >= skip_bits)
                     & (numbers * samples + phases[0] >= first)
                     & (numbers * samples + phases[-1] <= last)]
    if chosen.size < MINIMUM_COMPARED_BITS // 2:
        raise ValueError(f"only {chosen.size} bits lie inside the waveform around the correlation peak")
    grid = sampled(chosen[:, None] * samples + phases[None, :])
    span = np.arange(chosen[0] * samples + coarse - half, chosen[-1] * samples + coarse + half)
    sent = bits[chosen] == 1
    right = (grid[:, samples] > np.mean(sampled(span))) == sent
    if not np.any(right & sent) or not np.any(right & ~sent):
        raise ValueError("no one or no zero is decided rightly at the correlation peak")
    opening = grid[right & sent].min(axis=0) - grid[right & ~sent].max(axis=0)
    tolerance = 1e-9 * (np.max(wave) - np.min(wave))
    centre = int(phases[_plateau_centre(opening, tolerance)])
    latency = (centre - half) * step

    # bits whose delayed window lies wholly inside the waveform
    compared = numbers[(numbers >= skip_bits)
                       & (numbers * samples + centre - half >= first)
                       & (numbers * samples + centre + half <= last)]
    if compared.size < MINIMUM_COMPARED_BITS:
        raise ValueError(f"only {compared.size} bits can be compared, at least {MINIMUM_COMPARED_BITS} are needed")
    values = sampled(compared * samples + centre)
    sent = bits[compared]
    if not np.any(sent == 1) or not np.any(sent == 0):
        raise ValueError("compared bits hold only ones or only zeros")

    window = np.arange(compared[0] * samples + centre - half, compared[-1] * samples + centre + half)
    threshold = float(np.mean(sampled(window)))
    errors = int(np.sum((values > threshold).astype(int) != sent))

    # the step is taken unsigned, so that a waveform of the wrong polarity reads as a closed eye
    step_size = abs(np.mean(values[sent == 1]) - np.mean(values[sent == 0]))
    if step_size == 0:
        raise ValueError("sampled ones and zeros have the same mean")
    eye_pct = 100 * (np.min(values[sent == 1]) - np.max(values[sent == 0])) / step_size
    return {"eye_pct": float(eye_pct), "errors": errors, "latency": float(latency),
            "compared": int(compared.size)}


# Stability

def loop_gain_tian(v1, i1, v2, i2):
    """Loop gain by Tian's method from a voltage-injection run (1) and a current-injection run (2).

    Probe at the break: Vprobe v x dc 0 ac 1 (run 1) and Iprobe 0 v dc 0 ac 1 (run 2),
    v the side where the current goes in; v = V(v), i = I(Vprobe) as ngspice reports it.
    Sign convention: T is the return ratio, +|T| at DC for negative feedback.
    """
    v1 = _array(v1, "v1", complex)
    i1 = _array(i1, "i1", complex)
    v2 = _array(v2, "v2", complex)
    i2 = _array(i2, "i2", complex)
    if not v1.size == i1.size == v2.size == i2.size:
        raise ValueError(f"probe arrays differ in length: {v1.size}, {i1.size}, {v2.size}, {i2.size}")
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        gain = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
    if not np.all(np.isfinite(gain)):
        raise ValueError("loop gain is not finite at some frequency; check the probe data")
    return gain


def phase_margin(freq, loop_gain):
    """180 deg plus the phase of T where |T| first falls through 1.

    The phase is unwrapped from the lowest frequency, where it is taken in
    (-270, 90] deg, so that a loop with positive feedback at DC reads as unstable.
    """
    freq, gain = _spectrum(freq, loop_gain, "loop gain", complex)
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise ValueError("loop gain is zero at some frequency")
    if magnitude[0] < 1:
        raise ValueError(f"|T| = {magnitude[0]:.3g} is below 1 at the lowest frequency {freq[0]:g} Hz")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise ValueError("|T| does not fall through 1 within the data")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * math.floor((phase[0] + 270) / 360)
    if phase[0] == -270:
        phase += 360

    k = below[0]
    level = np.log(magnitude)
    fraction = level[k - 1] / (level[k - 1] - level[k])
    return float(180 + phase[k - 1] + fraction * (phase[k] - phase[k - 1]))


# Settling

class NotSettled(ValueError):
    """The waveform ends outside the band around its given final value."""


def settling_time(time, value, start, tolerance, quiet=100e-9, final=None):
    """Time from start until value stays within tolerance of its final value.

    Without `final` the final value is the mean over the last `quiet` seconds, which must itself
    stay within a quarter of the tolerance, or the waveform has not settled. A given `final`, such
    as the circuit's operating point, is taken as it is, and a waveform that ends outside its band
    raises NotSettled.
    """
    time = _array(time, "time")
    value = _array(value, "value")
    if time.size != value.size:
        raise ValueError(f"time and value differ in length: {time.size}, {value.size}")
    _increasing(time, "time")
    start = _scalar(start, "start")
    tolerance = _positive(tolerance, "tolerance")
    quiet = _positive(quiet, "quiet")
    if not time[0] <= start < time[-1] - quiet:
        raise ValueError(f"start = {start:g} s leaves no quiet tail before {time[-1]:g} s")

    if final is None:
        tail = time >= time[-1] - quiet
        final = float(np.mean(value[tail]))
        if np.max(np.abs(value[tail] - final)) > tolerance / 4:
            raise ValueError("waveform still moves in its last stretch; run longer")
    else:
        final = _scalar(final, "final")
        if abs(value[-1] - final) > tolerance:
            raise NotSettled(f"{abs(value[-1] - final):.4g} from its final value {final:.6g} at the end "
                             f"of the record, {time[-1] - start:.4g} s after the start")

    outside = np.nonzero((np.abs(value - final) > tolerance) & (time >= start))[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    # cross back into the band, linear between samples
    error = np.abs(value - final) - tolerance
    fraction = error[k] / (error[k] - error[k + 1])
    return float(time[k] + fraction * (time[k + 1] - time[k]) - start)
