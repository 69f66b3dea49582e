import math
import shutil
from pathlib import Path

import pytest

from tia import tester as instrument
from tia.ngspice import Session, SimulationError
from tia.trim import TrimError, trim

CASES = Path(__file__).parent / "cases"
BUILD = Path(__file__).parents[1] / "build" / "tests" / "trim"


# Fake die: feedback conductance falls linearly with the gain code, the loop
# gain of 400 scales every code alike, and each offset step grows by 3 %.
LOOP = 400 / 401
CONDUCTANCE_STEP = 14.4e-6
OFFSET_CURRENT_STEP = 2e-6

# the design value that the fake code laws are built around
FAKE_TARGET = 1496.0


def fake_zt(gain_code):
    return LOOP / (CONDUCTANCE_STEP * (55.6 - gain_code))


def fake_dark(untrimmed):
    def dark(gain_code, offset_code):
        magnitude = offset_code & 7
        sign = -1.0 if offset_code & 8 else 1.0
        shift = fake_zt(gain_code) * OFFSET_CURRENT_STEP * magnitude * (1 + 0.03 * (magnitude - 1))
        return untrimmed + sign * shift
    return dark


class LostContact(RuntimeError):
    pass


class FakeTester(instrument.Tester):
    def __init__(self, zt=fake_zt, dark=fake_dark(-7.4e-3), fault_at=None, fault=None):
        self.zt = zt
        self.dark = dark
        self.fault_at = fault_at
        self.fault = fault
        self.conditions = None
        self.enabled = False
        self.gain_code = None
        self.offset_code = None
        self.photocurrent = None
        self.gain_codes_read = []

    def set_conditions(self, temperature, supply):
        self.conditions = (temperature, supply)

    def set_enable(self, enabled):
        self.enabled = enabled

    def set_gain_code(self, code):
        self.gain_code = code

    def set_offset_code(self, code):
        self.offset_code = code

    def set_photocurrent(self, amps):
        self.photocurrent = amps

    def read_differential(self):
        assert self.conditions == (27.0, 1.2) and self.enabled
        self.gain_codes_read.append(self.gain_code)
        if len(self.gain_codes_read) - 1 == self.fault_at:
            if isinstance(self.fault, Exception):
                raise self.fault
            return self.fault
        dark = self.dark(self.gain_code, self.offset_code)
        return dark + self.zt(self.gain_code) * self.photocurrent


def measured_zt(zt, code):
    # The same arithmetic as the procedure, so that ties stay exact.
    return (zt(code) * 25e-6 - zt(code) * 5e-6) / (25e-6 - 5e-6)


def closest(values, target):
    return min(range(len(values)), key=lambda code: (abs(values[code] - target), code))


def test_gain_finds_the_known_code():
    result = trim(FakeTester(), target_ohm=FAKE_TARGET)
    assert result.gain_code == 9
    assert result.gain_code == closest([measured_zt(fake_zt, c) for c in range(16)], FAKE_TARGET)
    assert result.zt_ohm == pytest.approx(fake_zt(9), rel=1e-9)
    assert result.gain_converged and result.converged


@pytest.mark.parametrize("code", [3, 9, 13])
@pytest.mark.parametrize("fraction, expected_shift", [(0.3, 0), (0.7, 1)])
def test_gain_takes_the_closer_neighbour(code, fraction, expected_shift):
    target = fake_zt(code) + fraction * (fake_zt(code + 1) - fake_zt(code))
    result = trim(FakeTester(), target_ohm=target)
    assert result.gain_code == code + expected_shift
    assert result.gain_converged


@pytest.mark.parametrize("lower", [8, 9])
def test_gain_tie_keeps_the_lower_code(lower):
    table = [1246, 1268, 1292, 1317, 1342, 1368, 1396, 1425,
             1455, 1486, 1519, 1552, 1589, 1625, 1665, 1707]

    def zt(code):
        return float(table[code])

    assert all(measured_zt(zt, code) == zt(code) for code in range(16))
    target = (table[lower] + table[lower + 1]) / 2
    result = trim(FakeTester(zt=zt), target_ohm=target)
    assert result.gain_code == lower
    assert result.gain_converged


@pytest.mark.parametrize("target, expected_code", [
    (fake_zt(15) + 0.2 * (fake_zt(15) - fake_zt(14)), 15),
    (3000.0, 15),
    (fake_zt(0) - 0.2 * (fake_zt(1) - fake_zt(0)), 0),
    (500.0, 0),
])
def test_gain_target_outside_the_range_is_not_converged(target, expected_code):
    result = trim(FakeTester(), target_ohm=target)
    assert result.gain_code == expected_code
    assert not result.gain_converged
    assert not result.converged


def test_local_best_outside_tolerance_is_not_converged():
    flat = {9: 1460.0, 10: 1458.0}

    def zt(code):
        return flat.get(code, fake_zt(code))

    result = trim(FakeTester(zt=zt), target_ohm=FAKE_TARGET)
    assert result.gain_code == 9
    assert not result.gain_converged
    assert not result.converged


@pytest.mark.parametrize("untrimmed, expected_code", [
    (-7.4e-3, 2), (-8.9e-3, 3), (7.4e-3, 10), (8.9e-3, 11),
])
def test_offset_side_and_magnitude(untrimmed, expected_code):
    dark = fake_dark(untrimmed)
    result = trim(FakeTester(dark=dark), target_ohm=FAKE_TARGET)
    assert result.gain_code == 9
    assert result.offset_code == expected_code
    side = expected_code & 8
    assert expected_code == side | closest([dark(9, side | m) for m in range(8)], 0.0)
    assert result.offset_untrimmed_v == pytest.approx(untrimmed, rel=1e-12)
    assert result.offset_trimmed_v == pytest.approx(dark(9, expected_code), rel=1e-12)
    assert abs(result.offset_trimmed_v) < 2.5e-3
    assert result.offset_converged and result.converged


def test_offset_tie_keeps_the_lower_magnitude():
    def dark(gain_code, offset_code):
        sign = -1.0 if offset_code & 8 else 1.0
        return -0.009765625 + sign * 0.00390625 * (offset_code & 7)

    result = trim(FakeTester(dark=dark), target_ohm=FAKE_TARGET)
    assert result.offset_code == 2
    assert result.offset_trimmed_v == -0.001953125
    assert result.offset_converged


@pytest.mark.parametrize("untrimmed, expected_code", [(-40e-3, 7), (40e-3, 15)])
def test_offset_beyond_the_range_is_not_converged(untrimmed, expected_code):
    result = trim(FakeTester(dark=fake_dark(untrimmed)), target_ohm=FAKE_TARGET)
    assert result.offset_code == expected_code
    assert result.gain_converged
    assert not result.offset_converged
    assert not result.converged


@pytest.mark.parametrize("untrimmed", [-7.4e-3, 7.4e-3])
def test_readings_log(untrimmed):
    tester = FakeTester(dark=fake_dark(untrimmed))
    result = trim(tester, target_ohm=FAKE_TARGET)
    gain = [r for r in result.readings if r.trim == "gain"]
    offset = [r for r in result.readings if r.trim == "offset"]
    assert result.readings == tuple(gain + offset)

    codes = sorted({r.code for r in gain})
    assert result.gain_code in codes and len(codes) <= 6
    for code in codes:
        assert [r.photocurrent for r in gain if r.code == code] == [5e-6, 25e-6]

    assert offset[0].code == 0
    assert offset[0].value == result.offset_untrimmed_v
    assert all(r.photocurrent == 0.0 for r in offset)
    assert len({r.code for r in offset}) == len(offset) <= 6
    assert tester.gain_codes_read[len(gain):] == [result.gain_code] * len(offset)

    assert (tester.gain_code, tester.offset_code) == (result.gain_code, result.offset_code)
    assert tester.photocurrent == 0.0


@pytest.mark.parametrize("fault_at", [2, 12])
@pytest.mark.parametrize("fault", [math.nan, math.inf, None, "open", 1.5, -1.5])
def test_bad_reading_ends_the_run(fault_at, fault):
    with pytest.raises(TrimError):
        trim(FakeTester(fault_at=fault_at, fault=fault), target_ohm=FAKE_TARGET)


@pytest.mark.parametrize("fault_at", [2, 12])
def test_tester_failure_ends_the_run(fault_at):
    with pytest.raises(LostContact):
        trim(FakeTester(fault_at=fault_at, fault=LostContact("no contact")), target_ohm=FAKE_TARGET)


# Stand-in deck: the same laws written in Python.
STANDIN_LOOP = 2000 / 2001


def standin_differential(gain_code, offset_code, photocurrent, load_ohm, leakage,
                         replica_reference=0.5574):
    magnitude = offset_code & 7
    side = offset_code >> 3
    conductance = 14.4e-6 * (55.6 - gain_code)
    drawn = photocurrent + (1 - side) * 2e-6 * magnitude
    out = (0.55 + drawn / conductance) * STANDIN_LOOP
    replica = (replica_reference + side * 2e-6 * magnitude * 1.5e3) * STANDIN_LOOP
    outb = (replica - leakage * 80e3) * load_ohm / (load_ohm + 80e3)
    return out - outb


@pytest.fixture
def standin(request):
    folder = BUILD / request.node.name.replace("[", "_").replace("]", "")
    shutil.rmtree(folder, ignore_errors=True)
    session = Session((CASES / "trim_standin.sp").read_text().splitlines(), folder)
    yield session
    session.close()


@pytest.mark.parametrize("replica_reference, expected_offset_code", [(0.5574, 2), (0.5440, 10)])
def test_simulated_chain_finds_the_known_codes(standin, replica_reference, expected_offset_code):
    standin.alter(f"vrefreplica dc={replica_reference!r}")
    result = trim(instrument.SimulatedTester(standin), target_ohm=FAKE_TARGET)

    def zt(code):
        high = standin_differential(code, 0, 25e-6, 1e9, 1e-9, replica_reference)
        low = standin_differential(code, 0, 5e-6, 1e9, 1e-9, replica_reference)
        return (high - low) / 20e-6

    assert result.gain_code == 9 == closest([zt(code) for code in range(16)], FAKE_TARGET)
    assert result.zt_ohm == pytest.approx(zt(9), rel=1e-6)
    side = expected_offset_code & 8
    dark = [standin_differential(9, side | m, 0.0, 1e9, 1e-9, replica_reference)
            for m in range(8)]
    assert result.offset_code == expected_offset_code == side | closest(dark, 0.0)
    assert result.offset_trimmed_v == pytest.approx(dark[expected_offset_code & 7], abs=1e-9)
    assert result.converged


def test_tester_loads_move_the_offset_reading(standin):
    tester = instrument.SimulatedTester(standin)
    tester.set_conditions(27, 1.2)
    tester.set_enable(True)
    tester.set_gain_code(9)
    tester.set_offset_code(2)
    tester.set_photocurrent(0.0)

    attached = tester.read_differential()
    tester.detach()
    detached = tester.read_differential()
    assert detached == pytest.approx(standin_differential(9, 2, 0.0, 1e15, 0.0), abs=1e-9)
    shift = attached - detached
    expected = (standin_differential(9, 2, 0.0, 1e9, 1e-9)
                - standin_differential(9, 2, 0.0, 1e15, 0.0))
    assert 0 < shift < 0.2e-3
    assert shift == pytest.approx(expected, rel=1e-3)

    weak_spec = instrument.TesterSpec(input_resistance_min=10e6, leakage_max=1e-9)
    weak = instrument.SimulatedTester(standin, weak_spec)
    weak.set_conditions(27, 1.2)
    weak.set_enable(True)
    weak.set_gain_code(9)
    weak.set_offset_code(2)
    weak_shift = weak.read_differential() - detached
    expected = (standin_differential(9, 2, 0.0, 10e6, 1e-9)
                - standin_differential(9, 2, 0.0, 1e15, 0.0))
    assert 3.5e-3 < weak_shift < 5.5e-3
    assert weak_shift == pytest.approx(expected, rel=1e-3)


def test_pins_follow_the_supply(standin):
    tester = instrument.SimulatedTester(standin)
    tester.set_conditions(27, 1.2)
    tester.set_enable(True)
    tester.set_gain_code(15)
    # At 3 V the pin threshold is 1.5 V, above pins still driven at 1.2 V.
    tester.set_conditions(27, 3.0)
    tester.set_photocurrent(5e-6)
    low = tester.read_differential()
    tester.set_photocurrent(25e-6)
    high = tester.read_differential()
    assert (high - low) / 20e-6 == pytest.approx(STANDIN_LOOP / (14.4e-6 * 40.6), rel=1e-6)


def test_high_pins_follow_the_codes(standin):
    tester = instrument.SimulatedTester(standin)
    tester.set_conditions(27, 1.2)
    tester.set_gain_code(5)
    tester.set_offset_code(9)
    assert sorted(tester.high_pins()) == ["vgain0", "vgain2", "voffset0", "voffset3"]
    tester.set_enable(True)
    tester.set_gain_code(10)
    assert sorted(tester.high_pins()) == ["ven", "vgain1", "vgain3", "voffset0", "voffset3"]


def test_simulated_tester_needs_conditions_and_its_loads(standin, request):
    tester = instrument.SimulatedTester(standin)
    with pytest.raises(RuntimeError, match="set_conditions"):
        tester.read_differential()
    with pytest.raises(ValueError):
        tester.set_gain_code(16)
    with pytest.raises(ValueError):
        tester.set_offset_code(-1)
    standin.close()

    lines = [line for line in (CASES / "trim_standin.sp").read_text().splitlines()
             if not line.startswith("itesteroutb")]
    with Session(lines, BUILD / request.node.name) as session:
        with pytest.raises(SimulationError, match="no such device"):
            instrument.SimulatedTester(session)
