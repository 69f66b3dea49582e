import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop_bench  # noqa: E402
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
