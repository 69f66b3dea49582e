"""The Verilog-A model in ngspice against its own nodal equations solved in numpy."""
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tia import model
from tia.ngspice import Session

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "postdiode_tia.va"

# Unequal on purpose: swapping rf and ro, dropping cf, doubling gm or turning
# the stage round each moves the response by far more than the tolerances.
PARAMETERS = {
    "a0": 13.0, "ro": 3.1e3, "cout": 41e-15, "cin": 77e-15, "rf": 2210.0, "cf": 9.5e-15,
    "cpd": 250e-15, "lbond": 2.4e-9, "qbond": 22.0, "fq": 1.5e9, "vdark": 0.71,
    "in_density": 5.3e-12, "en_density": 2.1e-9,
}
AC_FREQUENCIES = np.logspace(6, 10, 17)
NOISE_FREQUENCIES = (20e6, 2.5e9)
PHOTOCURRENT = 20e-6


# Reference: nodal equations at in, ret, out (outb and vss are AC ground)

def nodal(p, freq, photocurrent=0.0, current_noise=0.0, voltage_noise=0.0):
    """Phasors of in, ret and out for a photocurrent drawn from in into ret,
    a current drawn from in to vss, and a voltage in series with the stage's input."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    gm = p["a0"] / p["ro"]
    rbond = 2 * math.pi * p["fq"] * p["lbond"] / p["qbond"]
    y_feedback = 1 / p["rf"] + s * p["cf"]
    y_diode = s * p["cpd"]
    y_bond = 1 / (rbond + s * p["lbond"])
    zero = np.zeros_like(s)

    matrix = np.empty(s.shape + (3, 3), dtype=complex)
    matrix[..., 0, :] = np.stack([s * p["cin"] + y_diode + y_feedback, -y_diode, -y_feedback], -1)
    matrix[..., 1, :] = np.stack([-y_diode, y_diode + y_bond, zero], -1)
    matrix[..., 2, :] = np.stack([gm - y_feedback, zero, y_feedback + 1 / p["ro"] + s * p["cout"]], -1)
    injected = np.stack([
        -photocurrent - current_noise + zero,
        photocurrent + zero,
        -gm * voltage_noise + zero,
    ], -1)
    return np.linalg.solve(matrix, injected[..., None])[..., 0]


def reference_transimpedance(p, freq):
    return nodal(p, freq, photocurrent=1.0)[..., 2]


def reference_noise(p, freq):
    current = np.abs(nodal(p, freq, current_noise=1.0)[..., 2]) * p["in_density"]
    voltage = np.abs(nodal(p, freq, voltage_noise=1.0)[..., 2]) * p["en_density"]
    return np.sqrt(current ** 2 + voltage ** 2)


# Model in ngspice

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    compiler = shutil.which("openvaf")
    if compiler is None:
        raise RuntimeError("openvaf is not on PATH")
    folder = tmp_path_factory.mktemp("model")
    target = folder / "postdiode_tia.osdi"
    result = subprocess.run([compiler, str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise RuntimeError(f"openvaf failed:\n{result.stdout}\n{result.stderr}")
    return target


def deck(osdi, parameters, photocurrent_dc=0.0):
    return model.deck(osdi, parameters, "postdiode_tia model alone", [f"iph in ret dc {photocurrent_dc!r} ac 1"])


@pytest.fixture
def session(compiled, tmp_path):
    opened = []

    def open_session(parameters=PARAMETERS, photocurrent_dc=0.0):
        opened.append(Session(deck(compiled, parameters, photocurrent_dc), tmp_path))
        return opened[-1]

    yield open_session
    for each in opened:
        each.close()


def simulated_transimpedance(run):
    ac = run.run(f"ac dec 4 {AC_FREQUENCIES[0]:g} {AC_FREQUENCIES[-1]:g}")
    freq = np.real(ac.vector("frequency"))
    return freq, ac.vector("out") - ac.vector("outb")


# Reference checks, so that the comparisons below test the model

def test_reference_midband_is_the_closed_loop_formula():
    p = PARAMETERS
    expected = (p["a0"] * p["rf"] - p["ro"]) / (1 + p["a0"])
    assert reference_transimpedance(p, 1e3) == pytest.approx(expected, rel=1e-6)


def test_reference_falls_at_gigahertz():
    zt = np.abs(reference_transimpedance(PARAMETERS, [1e6, 10e9]))
    assert zt[1] < 0.2 * zt[0]


# Model against the reference

def test_transimpedance_matches_nodal_equations(session):
    freq, zt = simulated_transimpedance(session())
    assert freq == pytest.approx(AC_FREQUENCIES, rel=1e-9)
    expected = reference_transimpedance(PARAMETERS, freq)
    error = np.abs(zt / expected - 1)
    assert np.max(error) < 0.005, f"worst error {np.max(error):.3%} at {freq[np.argmax(error)]:.3g} Hz"


def test_output_rises_with_photocurrent(session):
    _, zt = simulated_transimpedance(session())
    assert zt[0].real > 0
    assert abs(zt[0].imag) < 1e-3 * zt[0].real


def test_dark_levels(session):
    op = session().run("op")
    vdark = PARAMETERS["vdark"]
    for node in ("in", "out", "outb"):
        assert op.scalar(node) == pytest.approx(vdark, abs=1e-9)
    assert op.scalar("ret") == pytest.approx(0.0, abs=1e-9)


def test_levels_with_photocurrent(session):
    op = session(photocurrent_dc=PHOTOCURRENT).run("op")
    p = PARAMETERS
    rbond = 2 * math.pi * p["fq"] * p["lbond"] / p["qbond"]
    # ro carries the photocurrent that rf passes into out, hence the - ro
    rise = PHOTOCURRENT * (p["a0"] * p["rf"] - p["ro"]) / (1 + p["a0"])
    fall = PHOTOCURRENT * (p["rf"] + p["ro"]) / (1 + p["a0"])
    assert op.scalar("outb") == pytest.approx(p["vdark"], abs=1e-9)
    assert op.scalar("out") - op.scalar("outb") == pytest.approx(rise, rel=1e-6)
    assert op.scalar("outb") - op.scalar("in") == pytest.approx(fall, rel=1e-6)
    assert op.scalar("out") - op.scalar("in") == pytest.approx(PHOTOCURRENT * p["rf"], rel=1e-6)
    assert op.scalar("ret") == pytest.approx(PHOTOCURRENT * rbond, rel=1e-6)


def noise_at(run, frequency):
    # ngspice gives the density itself, in V/rtHz
    plot = run.run(f"noise v(out,outb) iph lin 1 {frequency:g} {frequency:g}")
    return float(np.real(plot.vector("onoise_spectrum"))[0])


@pytest.mark.parametrize("frequency", NOISE_FREQUENCIES)
def test_output_noise_matches_transfer(session, frequency):
    expected = float(reference_noise(PARAMETERS, frequency))
    assert noise_at(session(), frequency) == pytest.approx(expected, rel=0.005)


@pytest.mark.parametrize("silent", ["in_density", "en_density"])
def test_each_noise_source_alone(session, silent):
    parameters = dict(PARAMETERS, **{silent: 0.0})
    expected = float(reference_noise(parameters, NOISE_FREQUENCIES[1]))
    assert noise_at(session(parameters), NOISE_FREQUENCIES[1]) == pytest.approx(expected, rel=0.005)


def test_noiseless_model_is_silent(session):
    parameters = dict(PARAMETERS, in_density=0.0, en_density=0.0)
    assert noise_at(session(parameters), NOISE_FREQUENCIES[0]) < 1e-15


def test_parameter_names_are_the_model_s(session):
    # ngspice ignores an unknown model parameter with a warning only
    printed = session().command("showmod n1")
    values = {}
    for line in printed:
        words = line.split()
        if len(words) == 2 and words[0] in PARAMETERS:
            values[words[0]] = float(words[1])
    assert set(values) == set(PARAMETERS)
    for name, value in PARAMETERS.items():
        assert values[name] == pytest.approx(value, rel=1e-5), name


def test_misspelled_parameter_fails(session):
    from tia.ngspice import SimulationError

    parameters = dict(PARAMETERS)
    parameters["rff"] = parameters.pop("rf")
    with pytest.raises(SimulationError, match="unrecognized parameter"):
        session(parameters)


def test_negative_feedback_capacitance_is_accepted(session):
    # the array's taps can take its capacitance at 1.5 GHz below zero
    parameters = dict(PARAMETERS, cf=-0.8e-15)
    freq, zt = simulated_transimpedance(session(parameters))
    assert np.allclose(zt, reference_transimpedance(parameters, freq), rtol=5e-3)
