import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402


class FakePlot:
    def __init__(self, **vectors):
        self.vectors = vectors

    def vector(self, name):
        if name not in self.vectors:
            raise KeyError(name)
        return np.asarray(self.vectors[name])


def test_capacitance_of_a_known_admittance():
    frequency = 1.5e9
    value = complex(6.5e-4, 2 * math.pi * frequency * 7e-15)
    assert model_bench.capacitance(value, frequency) == pytest.approx(7e-15)
    assert model_bench.capacitance(value.conjugate(), frequency) == pytest.approx(-7e-15)


def test_admittance_is_the_current_into_the_circuit():
    # ngspice's i(v) flows into the source's positive terminal, out of the circuit
    plot = FakePlot(**{"i(vport)": [complex(-8.6e-3, 1e-4)]})
    assert model_bench.admittance(plot, "vport") == complex(8.6e-3, -1e-4)


def test_gate_levels_follow_the_decoder():
    # code 0 switches every leg on; bit 1 and bit 3 of code 10 switch legs 1 and 3 off
    levels = model_bench.gate_levels(0, 1.2)
    assert all(levels[f"gon{bit}"] == 1.2 and levels[f"goff{bit}"] == 0 for bit in range(4))
    levels = model_bench.gate_levels(10, 1.08)
    assert [levels[f"goff{bit}"] for bit in range(4)] == [0, 1.08, 0, 1.08]
    assert [levels[f"gon{bit}"] for bit in range(4)] == [1.08, 0, 1.08, 0]


def test_white_density_is_the_median_over_the_band():
    freq = np.logspace(6, 9.5, 36)
    density = np.where(freq < 3e7, 1e-10, 2e-12)
    density[(freq > 5e8) & (freq < 7e8)] = 9e-12  # one outlier
    plot = FakePlot(frequency=freq, onoise_spectrum=density)
    assert model_bench.white_density(plot, "onoise_spectrum") == pytest.approx(2e-12)


def test_white_density_without_points_in_the_band_fails():
    plot = FakePlot(frequency=np.array([1e6, 2e6]), onoise_spectrum=np.array([1e-12, 1e-12]))
    with pytest.raises(SystemExit):
        model_bench.white_density(plot, "onoise_spectrum")


def test_white_density_of_a_missing_spectrum_fails():
    plot = FakePlot(frequency=np.logspace(6, 9, 10))
    with pytest.raises(KeyError):
        model_bench.white_density(plot, "inoise_spectrum")
