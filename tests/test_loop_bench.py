import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop_bench  # noqa: E402
import loop_stability  # noqa: E402
import overload_bench  # noqa: E402

MEAN_CURRENTS = np.arange(0.0, 500e-6 + 5e-6, 10e-6)
ZT_CURRENTS = np.arange(0.0, 500e-6 + 25e-6, 50e-6)


def test_range_is_the_whole_sweep_when_every_point_holds():
    means = np.full(MEAN_CURRENTS.size, 0.5e-3)
    zts = np.full(ZT_CURRENTS.size, 1500.0)
    assert loop_bench.dc_range(MEAN_CURRENTS, means, ZT_CURRENTS, zts) == pytest.approx(500e-6)


def test_range_ends_before_the_first_zt_step_more_than_1_db_down():
    means = np.zeros(MEAN_CURRENTS.size)
    zts = np.full(ZT_CURRENTS.size, 1500.0)
    zts[ZT_CURRENTS > 320e-6] = 1500.0 * 10 ** (-1.01 / 20)
    assert loop_bench.dc_range(MEAN_CURRENTS, means, ZT_CURRENTS, zts) == pytest.approx(300e-6)


def test_range_ends_before_the_coarse_step_that_holds_a_mean_over_3_mv():
    means = np.zeros(MEAN_CURRENTS.size)
    means[MEAN_CURRENTS == 270e-6] = -3.1e-3
    zts = np.full(ZT_CURRENTS.size, 1500.0)
    assert loop_bench.dc_range(MEAN_CURRENTS, means, ZT_CURRENTS, zts) == pytest.approx(250e-6)


def test_range_is_zero_when_the_dark_point_fails():
    means = np.zeros(MEAN_CURRENTS.size)
    means[0] = 4e-3
    zts = np.full(ZT_CURRENTS.size, 1500.0)
    assert loop_bench.dc_range(MEAN_CURRENTS, means, ZT_CURRENTS, zts) == 0.0


def test_overload_levels_keep_the_average_and_the_extinction():
    ratio = overload_bench.HIGH / overload_bench.LOW
    assert 10 * np.log10(ratio) == pytest.approx(10.0)
    assert (overload_bench.HIGH + overload_bench.LOW) / 2 == pytest.approx(250e-6)


def test_probed_top_puts_the_probe_between_the_source_and_in(tmp_path):
    text = loop_bench.probed_top(tmp_path).read_text()
    assert "XLOOP out outb loop_source inr " in text
    assert "VLOOPPROBE in loop_source dc 0 ac 0" in text
    assert "ILOOPPROBE 0 in dc 0 ac 0" in text


LOOP_CELL = """.subckt other a b
XMV a g s s sg13_lv_pmos w=48u l=0.5u ng=8
.ends other
.subckt offset_loop out outb in inr lon lonb vbn vdd vss
XM2 g o1 vdd vdd sg13_lv_pmos w=8u l=2u
XMV e g s s sg13_lv_pmos w=48u l=0.5u ng=8
XHGP g drive e vdd sg13_lv_pmos w=1u l=0.13u
.ends offset_loop
"""


def test_follower_probe_breaks_the_gate_inside_offset_loop_only():
    text = loop_bench.probed_follower(LOOP_CELL)
    assert "XMV e local_gate s s sg13_lv_pmos w=48u l=0.5u ng=8" in text
    assert "VLOCALPROBE local_gate g dc 0 ac 0" in text
    assert "ILOCALPROBE 0 local_gate dc 0 ac 0" in text
    assert "XMV a g s s sg13_lv_pmos" in text
    assert "XHGP g drive e vdd" in text


def test_follower_probe_finds_the_extracted_fingers_by_their_nets():
    fingers = "".join(f"X{k} {'e g s' if k % 2 else 's g e'} s sg13_lv_pmos w=6u l=0.5u\n" for k in range(8))
    extracted = LOOP_CELL.replace("XMV e g s s sg13_lv_pmos w=48u l=0.5u ng=8\n", fingers)
    text = loop_bench.probed_follower(extracted)
    assert text.count("local_gate") == 8 + 2
    assert "X1 e local_gate s s sg13_lv_pmos w=6u l=0.5u" in text
    assert "X0 s local_gate e s sg13_lv_pmos w=6u l=0.5u" in text


def test_follower_probe_needs_the_whole_follower():
    missing = LOOP_CELL.replace("XMV e g s s sg13_lv_pmos w=48u", "XMV e g s vdd sg13_lv_pmos w=48u")
    partial = LOOP_CELL.replace("XMV e g s s sg13_lv_pmos w=48u", "XMV e g s s sg13_lv_pmos w=24u")
    doubled = LOOP_CELL.replace("XHGP g drive e vdd", "XHGP e g s s")
    for text in (missing, partial, doubled):
        with pytest.raises(SystemExit):
            loop_bench.probed_follower(text)


def test_follower_probe_needs_the_offset_loop_subcircuit():
    with pytest.raises(SystemExit):
        loop_bench.probed_follower(LOOP_CELL.replace("offset_loop", "loop"))


def test_shot_noise_of_100_ua_over_the_band():
    assert loop_bench.shot_noise(100e-6) == pytest.approx(219.2e-9, rel=1e-3)


def test_ripple_is_the_peak_to_peak_of_the_last_window():
    time = np.arange(0.0, 11e-6, 5e-9)
    # a kick that dies out, then a 3 MHz ring of 0.4 mV peak from 9 us on
    value = 2e-3 * np.exp(-time / 1e-6) + np.where(time >= 9e-6, 0.4e-3 * np.sin(2 * np.pi * 3e6 * time), 0.0)
    assert loop_stability.ripple(time, value) == pytest.approx(0.8e-3, rel=1e-2)


def test_ripple_needs_a_run_longer_than_the_window():
    time = np.linspace(0.0, 1e-6, 201)
    with pytest.raises(ValueError):
        loop_stability.ripple(time, np.zeros(time.size))
