#!/usr/bin/env python3
"""Sensitivity record of the Verilog-A model: a long PRBS with the model's own noise, Q and bit errors.

For each corner the model parameters come from the model bench (signoff sim ... model), or from
parameter files given with --parameters. The model's .noise output density is turned into a seeded
noise waveform and added in series with the output; a 2.5 Gb/s PRBS photocurrent from 0 to
I1 = 2 Q i_n runs through the model, and the eye centre gives the means and sigmas of ones and
zeros, the measured Q and the bit-error estimate, once with the noise limited to the figure's
1.5 GHz and once up to 20 GHz. A short sweep of I1 finds the power at which
the measured Q reaches 6. The long runs are made at tt and at the corner with the most input noise.
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tia import measure, model  # noqa: E402
from tia.ngspice import Session  # noqa: E402

CONFIG = "signoff/postdiode_tia.toml"
LIMITS = ROOT / "signoff" / "postdiode_tia.limits.toml"
SOURCE = ROOT / "model" / "postdiode_tia.va"

# Sensitivity figure of the specification: Q of 6 at 0.9 A/W (1.55 um)
Q_TARGET = 6.0
RESPONSIVITY = 0.9
NOISE_BAND = (100e3, 1.5e9)

# Pattern: 2.5 Gb/s, repeated PRBS7, 30 ps linear edges (0 to 100 %)
BIT_PERIOD = 400e-12
EDGE = 30e-12
PRBS_REPEATS = 64
SKIP_BITS = 8

# Noise waveform: 64 samples a bit (80 GHz Nyquist), fixed seed
NOISE_STEP = BIT_PERIOD / 64
NOISE_SEED = 1

# Two noise waveforms from the same draw: the model's density up to the figure's 1.5 GHz, so
# that the record differs from the figure by the eye alone, and up to 20 GHz, about what a
# decision circuit with no filter of its own would see.
BANDS = {"figure": NOISE_BAND[1], "wide": 20e9}
BAND_LABELS = {band: f"noise to {top / 1e9:g} GHz" for band, top in BANDS.items()}

# Power sweep: I1 as multiples of 2 Q i_n, extended until Q = 6 is bracketed
SWEEP_FACTORS = (0.9, 1.0, 1.15, 1.3)
SWEEP_STEP = 1.1
SWEEP_STEP_MAXIMUM = 3.0
SWEEP_MAXIMUM_POINTS = 8

# Bench photodiode and bond, fixed
BOND = {"lbond": 2e-9, "qbond": 30.0, "fq": 1.5e9}

# Bench figure, model parameter, scale to SI
BENCH_FIGURES = {
    "a0": ("a0", 1.0),
    "ro_ohm": ("ro", 1.0),
    "cout_ff": ("cout", 1e-15),
    "cin_ff": ("cin", 1e-15),
    "rf_ohm": ("rf", 1.0),
    "cf_ff": ("cf", 1e-15),
    "cpd_ff": ("cpd", 1e-15),
    "vdark_v": ("vdark", 1.0),
    "in_density_pa": ("in_density", 1e-12),
    "en_density_nv": ("en_density", 1e-9),
}
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)$")


class RecordError(RuntimeError):
    pass


# Parameters

def read_parameters(text, source, strict=True):
    """Model parameters in SI from lines `name = value` in the bench's units.

    strict: every line that is not blank or a # comment must be such a line (a parameter
    file). Otherwise other lines are passed over (a bench log). The bench's names must each
    appear once, with a finite value; other names are ignored.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        match = FIGURE_LINE.match(stripped)
        if match is None:
            if strict:
                raise RecordError(f"{source}:{number}: not a 'name = value' line: {stripped!r}")
            continue
        name, value = match.groups()
        if name not in BENCH_FIGURES:
            continue
        if name in found:
            raise RecordError(f"{source}:{number}: {name} given twice")
        try:
            number_value = float(value)
        except ValueError:
            raise RecordError(f"{source}:{number}: {name} is not a number: {value!r}") from None
        if not math.isfinite(number_value):
            raise RecordError(f"{source}:{number}: {name} is not finite: {value!r}")
        found[name] = number_value

    missing = [name for name in BENCH_FIGURES if name not in found]
    if missing:
        raise RecordError(f"{source}: missing {', '.join(missing)}")
    parameters = {}
    for name, (model_name, scale) in BENCH_FIGURES.items():
        if name != "vdark_v" and found[name] <= 0:
            raise RecordError(f"{source}: {name} must be positive, got {found[name]:g}")
        parameters[model_name] = found[name] * scale
    parameters.update(BOND)
    return parameters


def bench_parameters(corner, folder):
    """Runs the model bench at the corner, nominal devices, and reads its printed figures."""
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", "0", "--out", str(folder)]
    # signoff sim exits non-zero where a row is missed, so the log decides, not the status
    try:
        subprocess.run(command, cwd=ROOT)
    except OSError as error:
        raise RecordError(f"cannot run signoff: {error}") from None
    logs = list((folder / "spec" / "model").glob("*/command.log"))
    if len(logs) != 1:
        raise RecordError(f"expected one model bench log under {folder}, found {len(logs)}")
    return read_parameters(logs[0].read_text(), logs[0], strict=False)


def shown_path(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def corner_names():
    limits = tomllib.loads(LIMITS.read_text())
    names = [corner["name"] for corner in limits.get("corner", [])]
    if "tt" not in names:
        raise RecordError(f"{LIMITS} has no tt corner")
    return names


# Model in ngspice

def compile_model(folder):
    compiler = shutil.which("openvaf")
    if compiler is None:
        raise RecordError("openvaf is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "postdiode_tia.osdi"
    result = subprocess.run([compiler, str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise RecordError(f"openvaf failed on {SOURCE}:\n{result.stdout}{result.stderr}")
    return target


def check_model_parameters(session, parameters):
    """ngspice ignores an unknown model parameter with a warning only, so read them back."""
    shown = {}
    for line in session.command("showmod n1"):
        words = line.split()
        if len(words) == 2 and words[0] in parameters:
            shown[words[0]] = float(words[1])
    for name, value in parameters.items():
        if name not in shown:
            raise RecordError(f"model parameter {name} is not the model's")
        if not math.isclose(shown[name], value, rel_tol=1e-5, abs_tol=1e-30):
            raise RecordError(f"model parameter {name} reads back {shown[name]:g}, not {value:g}")


def small_signal(osdi, parameters, folder, noise_top):
    """Transimpedance and output noise density of the model on the bench photodiode."""
    lines = model.deck(osdi, parameters, "postdiode_tia model, small signal", ["iph in ret dc 0 ac 1"])
    with Session(lines, folder) as session:
        check_model_parameters(session, parameters)
        ac = session.run("ac dec 40 1e5 2e10")
        freq = np.real(ac.vector("frequency"))
        zt = np.abs(ac.vector("out") - ac.vector("outb"))
        # a log grid stops just short of its end, so the sweep runs past both limits
        noise = session.run(f"noise v(out,outb) iph dec 40 {NOISE_BAND[0] / 2:g} {noise_top * 1.2:g}")
        noise_freq = np.real(noise.vector("frequency"))
        density = np.real(noise.vector("onoise_spectrum"))
    zt_mid = measure.midband(freq, zt)
    return {"zt": zt_mid, "zt_dbohm": measure.to_dbohm(zt_mid),
            "bandwidth": measure.bandwidth(freq, zt, zt_mid),
            "peaking_db": measure.peaking_db(freq, zt, zt_mid),
            "input_noise": measure.input_noise(noise_freq, density, zt_mid, *NOISE_BAND),
            "noise_freq": noise_freq, "noise_density": density}


# Measurement functions

def noise_waveform(freq, density, step, count, seed, top=None):
    """Seeded Gaussian samples, spaced step apart, with the one-sided density (unit/rtHz) given.

    Each FFT bin gets a complex Gaussian amplitude of the density's power in that bin; the
    density is interpolated in log frequency and held flat below the data. Bins above top are
    left empty, as is DC; without top the density must reach the Nyquist frequency. The same
    seed draws the same numbers whatever top is, so a band-limited waveform is the low part
    of the whole one.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.size < 2 or freq.size != density.size:
        raise ValueError("frequency and density must be 1-D arrays of the same length, two points at least")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("frequencies must be positive and increasing")
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise ValueError("density must be finite and not negative")
    step = float(step)
    count = int(count)
    if not step > 0 or count < 16:
        raise ValueError("step must be positive and count at least 16")
    top = 0.5 / step if top is None else float(top)
    if not 0 < top <= 0.5 / step:
        raise ValueError(f"top = {top:g} Hz is outside (0, {0.5 / step:g}] Hz")
    if freq[-1] < top * (1 - 1e-9):
        raise ValueError(f"density stops at {freq[-1]:g} Hz, below {top:g} Hz")

    bins = np.fft.rfftfreq(count, step)
    power = np.interp(np.log(np.maximum(bins, freq[0])), np.log(freq), density ** 2)
    power[0] = 0.0
    power[bins > top * (1 + 1e-12)] = 0.0
    resolution = 1 / (count * step)
    rng = np.random.default_rng(seed)
    gaussian = rng.standard_normal((bins.size, 2)) @ np.array([1, 1j])
    spectrum = count * np.sqrt(power * resolution) / 2 * gaussian
    if count % 2 == 0:
        # the Nyquist bin is real and counted once
        spectrum[-1] = count * np.sqrt(power[-1] * resolution / 2) * gaussian[-1].real
    return np.fft.irfft(spectrum, count)


def error_rate(q):
    return 0.5 * math.erfc(q / math.sqrt(2))


def eye_centre(time, clean, bits, bit_period, first_bit_time, skip_bits=SKIP_BITS):
    """Delay from the centre of an input bit to the widest opening of the noiseless eye."""
    return measure.eye(time, clean, bit_period, bits, first_bit_time, skip_bits=skip_bits)["latency"]


def eye_statistics(time, voltage, bits, bit_period, first_bit_time, latency, skip_bits=SKIP_BITS):
    """Levels at the eye centre, the measured Q, its bit-error estimate and the errors counted.

    Each bit whose whole period, delayed by latency, lies in the waveform is sampled at its
    centre plus latency and decided against the waveform's mean over those periods.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    bits = np.asarray(bits).astype(int)
    if time.ndim != 1 or time.size != voltage.size or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must be increasing and as long as the voltage")
    numbers = np.arange(bits.size)
    instants = first_bit_time + (numbers + 0.5) * bit_period + latency
    inside = (numbers >= skip_bits) & (instants - bit_period / 2 >= time[0]) & (instants + bit_period / 2 <= time[-1])
    instants = instants[inside]
    values = np.interp(instants, time, voltage)
    sent = bits[inside]
    ones, zeros = values[sent == 1], values[sent == 0]
    if ones.size < 2 or zeros.size < 2:
        raise ValueError("fewer than two ones or two zeros at the eye centre")

    span = (time >= instants[0] - bit_period / 2) & (time <= instants[-1] + bit_period / 2)
    threshold = float(np.trapezoid(voltage[span], time[span]) / (time[span][-1] - time[span][0]))
    errors = int(np.sum((values > threshold).astype(int) != sent))

    mu1, mu0 = float(np.mean(ones)), float(np.mean(zeros))
    sigma1, sigma0 = float(np.std(ones, ddof=1)), float(np.std(zeros, ddof=1))
    if sigma1 + sigma0 <= 1e-9 * abs(mu1 - mu0):
        raise ValueError("ones and zeros have no spread; Q is unbounded")
    q = (mu1 - mu0) / (sigma1 + sigma0)
    return {"mu1": mu1, "mu0": mu0, "sigma1": sigma1, "sigma0": sigma0, "q": q,
            "error_rate": error_rate(q), "errors": errors, "compared": int(sent.size),
            "threshold": threshold, "instants": instants}


def crossing(levels, qs, target=Q_TARGET):
    """Level at which Q first reaches target, linear between the bracketing points; None if not bracketed."""
    levels = np.asarray(levels, dtype=float)
    qs = np.asarray(qs, dtype=float)
    order = np.argsort(levels)
    levels, qs = levels[order], qs[order]
    for k in range(1, levels.size):
        if qs[k - 1] < target <= qs[k]:
            fraction = (target - qs[k - 1]) / (qs[k] - qs[k - 1])
            return float(levels[k - 1] + fraction * (levels[k] - levels[k - 1]))
    return None


def dbm(current):
    """Average optical power in dBm for an average photocurrent in A."""
    return 10 * math.log10(current / RESPONSIVITY / 1e-3)


# Transient record

def pattern():
    return np.tile(measure.prbs7(127), PRBS_REPEATS)


def photocurrent_points(bits):
    """PWL points, 0 to 1, with linear edges centred on the bit boundaries."""
    points = [(0.0, float(bits[0]))]
    for n in range(1, bits.size):
        if bits[n] != bits[n - 1]:
            boundary = n * BIT_PERIOD
            points.append((boundary - EDGE / 2, float(bits[n - 1])))
            points.append((boundary + EDGE / 2, float(bits[n])))
    return points


def transient_lines(osdi, parameters, bits, noise_files):
    pwl = " ".join(f"{t:.6e} {v:g}" for t, v in photocurrent_points(bits))
    # The noise is referred to the output, where the .noise density already holds every
    # source's path, and added by sources in series with out that load nothing. They are
    # filesources, not PWL sources: a PWL source's run time grows with the square of its
    # points in ngspice 45 (28 s for 80,000 points, 2 s for 20,000), while a filesource reads
    # its file forward once.
    sources = [f"vbits bits 0 pwl({pwl})", "giph in ret bits 0 1e-6"]
    for band, file in noise_files.items():
        sources += [f"anoise_{band} %vd([out_{band} out]) noise_{band}",
                    f".model noise_{band} filesource (file=\"{file}\" amploffset=[0] amplscale=[1] "
                    "timeoffset=0 timescale=1 timerelative=false amplstep=false)"]
    return model.deck(osdi, parameters, "postdiode_tia model, PRBS with output noise", sources)


def record(osdi, parameters, signal, folder):
    """Main record at I1 = 2 Q i_n, then the power sweep, in each noise band."""
    bits = pattern()
    stop = bits.size * BIT_PERIOD
    count = int(math.ceil(stop / NOISE_STEP)) + 1
    # Samples half a step off the bit grid, and time steps of half a sample at most: each
    # sampling instant then lies between two time points of one straight noise segment.
    noise_time = (np.arange(count) + 0.5) * NOISE_STEP
    folder.mkdir(parents=True, exist_ok=True)
    noises, files = {}, {}
    for band, top in BANDS.items():
        noises[band] = noise_waveform(signal["noise_freq"], signal["noise_density"], NOISE_STEP, count,
                                      NOISE_SEED, top)
        files[band] = folder / f"noise_{band}.txt"
        np.savetxt(files[band], np.column_stack([noise_time, noises[band]]), fmt="%.9e")

    nominal = 2 * Q_TARGET * signal["input_noise"]
    points = []
    waves = {}
    with Session(transient_lines(osdi, parameters, bits, files), folder) as session:
        check_model_parameters(session, parameters)
        session.command("save out outb " + " ".join(f"out_{band}" for band in BANDS))

        def run(factor):
            session.alter(f"giph gain={factor * nominal:.9e}")
            plot = session.run(f"tran {NOISE_STEP:g} {stop:g} 0 {NOISE_STEP / 2:g}")
            time = np.real(plot.vector("time"))
            out, outb = np.real(plot.vector("out")), np.real(plot.vector("outb"))
            point = {"factor": factor, "current": factor * nominal}
            # the sampling phase from the eye without noise, as a clock recovery would set it
            latency = eye_centre(time, out - outb, bits, BIT_PERIOD, 0.0)
            for band in BANDS:
                noisy = np.real(plot.vector(f"out_{band}"))
                found = eye_statistics(time, noisy - outb, bits, BIT_PERIOD, 0.0, latency)
                # the injected noise, read back at the sampling instants
                injected = np.interp(found["instants"], time, noisy - out)
                wanted = np.interp(found["instants"], noise_time, noises[band])
                error = float(np.sqrt(np.mean((injected - wanted) ** 2)) / np.std(wanted))
                if error > 1e-3:
                    raise RecordError(f"injected noise ({band}) differs from its synthesis by {error:.1%} rms")
                point[band] = found
                if factor == 1.0:
                    waves[band] = (time, noisy - outb)
            points.append(point)

        for factor in SWEEP_FACTORS:
            run(factor)
        # extend the sweep, a point at a time, until every band brackets Q = 6; the next
        # point is extrapolated from Q roughly in proportion to I1, a little beyond the target
        while len(points) < SWEEP_MAXIMUM_POINTS:
            lowest = min(points, key=lambda point: point["factor"])
            highest = max(points, key=lambda point: point["factor"])
            low = [lowest[band]["q"] for band in BANDS if lowest[band]["q"] >= Q_TARGET]
            high = [highest[band]["q"] for band in BANDS if highest[band]["q"] < Q_TARGET]
            if low:
                run(lowest["factor"] * min(1 / SWEEP_STEP, 0.95 * Q_TARGET / max(low)))
            elif high:
                q = min(high)
                run(highest["factor"] * (SWEEP_STEP_MAXIMUM if q <= 0 else
                                          min(SWEEP_STEP_MAXIMUM, max(SWEEP_STEP, 1.05 * Q_TARGET / q))))
            else:
                break

    points.sort(key=lambda point: point["current"])
    main = next(point for point in points if point["factor"] == 1.0)
    at_target = {band: crossing([point["current"] for point in points], [point[band]["q"] for point in points])
                 for band in BANDS}
    return {"main": main, "points": points, "nominal_current": nominal, "at_target": at_target,
            "noise_rms": {band: float(np.std(noises[band])) for band in BANDS},
            "bits": bits.size, "waves": waves}


# Outputs

def draw_eye(path, corner, result):
    """Eye density of the main record in each noise band: 64 phases by 64 levels, eight shades."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    span = BIT_PERIOD * 1e12
    offsets = (np.arange(64) + 0.5) / 64 * 2 * BIT_PERIOD - BIT_PERIOD
    figure, panels = plt.subplots(1, len(BANDS), figsize=(7, 3), dpi=80, sharey=True)
    for axes, band in zip(panels, BANDS):
        time, voltage = result["waves"][band]
        found = result["main"][band]
        traces = 1e3 * (np.interp(found["instants"][:, None] + offsets[None, :], time, voltage) - found["threshold"])
        reach = 1.1 * np.max(np.abs(traces))
        counts, _, _ = np.histogram2d(np.tile(offsets * 1e12, traces.shape[0]), traces.ravel(),
                                      bins=64, range=((-span, span), (-reach, reach)))
        axes.imshow(np.log1p(counts.T), origin="lower", aspect="auto", interpolation="nearest",
                    cmap=plt.get_cmap("Blues", 8), extent=(-span, span, -reach, reach))
        axes.axvline(0, color="black", linewidth=0.8)
        axes.axhline(0, color="black", linewidth=0.8, linestyle="--")
        axes.set_xlabel("time from the eye centre (ps)")
        axes.set_title(f"{BAND_LABELS[band]}: Q = {found['q']:.2f}", fontsize=9)
    panels[0].set_ylabel("out - outb - threshold (mV)")
    figure.suptitle(f"Model eye at {corner}, I1 = {result['nominal_current'] * 1e6:.2f} uA", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def write_doc(path, origin, corners, parameters, signals, records, failures, worst, eye_path):
    bands = list(BANDS)
    lines = [
        f".. Generated by scripts/sensitivity.py (make sensitivity) from {origin}.",
        "",
        "Sensitivity record of the model",
        "===============================",
        "",
    ]
    lines += textwrap.wrap(
        "The Verilog-A model (model/postdiode_tia.va) on the bench photodiode and bond, with its own "
        "output noise: the .noise density between out and outb is synthesised as a seeded Gaussian "
        f"waveform (seed {NOISE_SEED}, {NOISE_STEP * 1e12:g} ps steps) and added by a source in series with the "
        f"output, once up to {BANDS['figure'] / 1e9:g} GHz, the band of the specification's input noise, and once "
        f"up to {BANDS['wide'] / 1e9:g} GHz, as a decision circuit with no filter of its own would see it. "
        f"The photocurrent is a 2.5 Gb/s repeated PRBS7 ({PRBS_REPEATS} periods, {EDGE * 1e12:g} ps linear edges) "
        f"from 0 to I1 = 2 Q i_n, with Q = {Q_TARGET:g} and i_n the input noise from {NOISE_BAND[0] / 1e3:g} kHz "
        f"to {NOISE_BAND[1] / 1e9:g} GHz, so that its average is the specification's sensitivity figure "
        f"Q i_n / R at R = {RESPONSIVITY} A/W (1.55 um). Each bit is sampled at the widest opening of the eye "
        "without noise and decided against the waveform's mean. The measured Q is "
        "(mu1 - mu0) / (sigma1 + sigma0), and its bit-error estimate 0.5 erfc(Q / sqrt 2). A sweep of I1 "
        f"finds the power at which the measured Q reaches {Q_TARGET:g}. Figures are from the model, not from "
        "transistors; the model's amplifier noise is white at every frequency.", 100)
    lines.append("")
    if failures:
        lines += ["Failures", "--------", ""]
        lines += [f"- {corner}: {message}" for corner, message in failures.items()]
        lines.append("")

    if signals:
        lines += ["Model at each corner", "--------------------", "",
                  "The corner with the most input noise gets the long record besides tt."
                  + (f" Here that is {worst}." if worst else ""), ""]
        rows = []
        for corner in corners:
            if corner in signals:
                p, s = parameters[corner], signals[corner]
                rows.append([corner, f"{p['a0']:.3g}", f"{p['ro']:.4g}", f"{p['cout'] * 1e15:.3g}",
                             f"{p['cin'] * 1e15:.3g}", f"{p['rf']:.4g}", f"{p['cf'] * 1e15:.3g}",
                             f"{p['in_density'] * 1e12:.3g}", f"{p['en_density'] * 1e9:.3g}",
                             f"{s['zt_dbohm']:.2f}", f"{s['bandwidth'] / 1e9:.3g}", f"{s['input_noise'] * 1e9:.1f}"])
        lines += table(["Corner", "A0", "Ro (Ohm)", "Cout (fF)", "Cin (fF)", "Rf (Ohm)", "Cf (fF)",
                        "in (pA/rtHz)", "en (nV/rtHz)", "Zt (dBOhm)", "BW (GHz)", "i_n (nA rms)"], rows)

    for corner in corners:
        if corner not in records:
            continue
        result, signal = records[corner], signals[corner]
        main = result["main"]
        figure_current = Q_TARGET * signal["input_noise"]
        title = f"Record at {corner}"
        lines += [title, "-" * len(title), ""]
        lines += textwrap.wrap(
            f"{result['bits']} bits at I1 = 2 Q i_n = {result['nominal_current'] * 1e6:.3f} uA. The specification's "
            f"figure Q i_n / R is {figure_current * 1e6:.3f} uA of average photocurrent, "
            f"{dbm(figure_current):.2f} dBm.", 100)
        lines.append("")
        rows = [
            ["output noise (mV rms)"] + [f"{result['noise_rms'][band] * 1e3:.3f}" for band in bands],
            ["mu1, mu0 (mV)"] + [f"{main[band]['mu1'] * 1e3:.3f}, {main[band]['mu0'] * 1e3:.3f}" for band in bands],
            ["sigma1, sigma0 (mV)"] + [f"{main[band]['sigma1'] * 1e3:.3f}, {main[band]['sigma0'] * 1e3:.3f}"
                                       for band in bands],
            ["measured Q"] + [f"{main[band]['q']:.2f}" for band in bands],
            ["bit-error estimate"] + [f"{main[band]['error_rate']:.2e}" for band in bands],
            ["errors counted"] + [f"{main[band]['errors']} in {main[band]['compared']}" for band in bands],
        ]
        for unit, convert in (("uA average", lambda i: f"{i / 2 * 1e6:.3f}"), ("dBm", lambda i: f"{dbm(i / 2):.2f}")):
            rows.append([f"power at measured Q = {Q_TARGET:g} ({unit})"]
                        + [convert(result["at_target"][band]) if result["at_target"][band] else "not reached (failure)"
                           for band in bands])
        lines += table(["Figure"] + [BAND_LABELS[band] for band in bands], rows)
        lines += [f"Sweep at {corner}:", ""]
        rows = []
        for point in result["points"]:
            average = point["current"] / 2
            row = [f"{average * 1e6:.3f}", f"{dbm(average):.2f}"]
            for band in bands:
                row += [f"{point[band]['q']:.2f}", f"{point[band]['errors']} in {point[band]['compared']}"]
            rows.append(row)
        header = ["Average photocurrent (uA)", "Power (dBm)"]
        for band in bands:
            header += [f"Q, {BAND_LABELS[band]}", f"errors, {BAND_LABELS[band]}"]
        lines += table(header, rows)
    if eye_path is not None:
        lines += [f"Eye at {worst}, I1 = 2 Q i_n, every compared bit:", "",
                  f".. image:: {os.path.relpath(eye_path, path.parent)}", f"   :alt: model eye at {worst}", ""]
    path.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", action="append",
                        help="corner to read from the model bench (repeatable; default: every corner of the limits)")
    parser.add_argument("--parameters", action="append", metavar="[CORNER=]FILE",
                        help="parameter file of lines 'name = value' in the bench's units, instead of the bench")
    parser.add_argument("--work", default=str(ROOT / "build" / "sensitivity"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "sensitivity.rst"))
    parser.add_argument("--eye", default=str(ROOT / "doc" / "sensitivity_eye.png"))
    arguments = parser.parse_args()
    work = Path(arguments.work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    parameters, failures = {}, {}
    if arguments.parameters:
        if arguments.corner:
            parser.error("--corner and --parameters exclude each other")
        corners, sources = [], []
        for entry in arguments.parameters:
            corner, _, file = entry.rpartition("=")
            file = Path(file)
            corner = corner or file.stem
            if corner in corners:
                parser.error(f"corner {corner} given twice")
            corners.append(corner)
            sources.append(f"{shown_path(file)} ({corner})")
            try:
                parameters[corner] = read_parameters(file.read_text(), file)
            except (OSError, RecordError) as error:
                failures[corner] = str(error)
        origin = "parameter files " + ", ".join(sources)
    else:
        corners = arguments.corner or corner_names()
        for corner in corners:
            try:
                parameters[corner] = bench_parameters(corner, work / corner)
            except RecordError as error:
                failures[corner] = str(error)
        origin = f"runs of 'signoff sim {CONFIG} model --corner C --samples 0' at {', '.join(corners)}"

    osdi = compile_model(work / "model")
    signals = {}
    for corner in corners:
        if corner not in parameters:
            continue
        try:
            signals[corner] = small_signal(osdi, parameters[corner], work / "records" / corner / "small_signal",
                                           max(BANDS.values()))
        except (RecordError, ValueError, RuntimeError) as error:
            failures[corner] = f"small-signal run failed: {error}"
            continue
        s = signals[corner]
        print(f"{corner}: Zt {s['zt_dbohm']:.2f} dBOhm, bandwidth {s['bandwidth'] / 1e9:.3f} GHz, "
              f"i_n {s['input_noise'] * 1e9:.1f} nA rms", flush=True)

    worst = max(signals, key=lambda corner: signals[corner]["input_noise"]) if signals else None
    records = {}
    for corner in corners:
        if corner not in signals or corner not in ("tt", worst):
            continue
        try:
            records[corner] = record(osdi, parameters[corner], signals[corner], work / "records" / corner)
        except (RecordError, ValueError, RuntimeError) as error:
            failures[corner] = f"record failed: {error}"
            continue
        main_point = records[corner]["main"]
        print(f"{corner}: " + "; ".join(
            f"{BAND_LABELS[band]}: Q {main_point[band]['q']:.2f}, errors {main_point[band]['errors']}"
            for band in BANDS), flush=True)
        for band in BANDS:
            if records[corner]["at_target"][band] is None:
                failures.setdefault(corner, f"the sweep ({BAND_LABELS[band]}) does not reach measured Q = {Q_TARGET:g}")
    if "tt" in corners and "tt" not in records:
        failures.setdefault("tt", "no record at tt")

    eye_path = None
    if worst in records:
        eye_path = Path(arguments.eye)
        draw_eye(eye_path, worst, records[worst])
    out = Path(arguments.out)
    write_doc(out, origin, corners, parameters, signals, records, failures, worst, eye_path)
    print(f"wrote {out}" + (f" and {eye_path}" if eye_path else ""))
    for corner, message in failures.items():
        print(f"FAILED {corner}: {message}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
