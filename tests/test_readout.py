import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tools import ngspice
from tia.readout import check_log, read_figures, read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORNER = 1 / (2 * math.pi * 1e3 * 1e-12)
COLUMNS = ["mag(v(out))", "ph(v(out))"]


def check_rc_table(table):
    freq = table["frequency"]
    assert freq.size == 41
    assert freq[0] == pytest.approx(1e6) and freq[-1] == pytest.approx(1e10)
    assert np.allclose(table["mag(v(out))"], 1 / np.sqrt(1 + (freq / CORNER) ** 2), rtol=1e-7)
    assert np.allclose(table["ph(v(out))"], -np.arctan(freq / CORNER), rtol=1e-7, atol=1e-9)


# ngspice output, run here

@pytest.fixture(scope="module")
def rc_run():
    run = ROOT / "build" / "tests" / "readout_rc"
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    result = subprocess.run([ngspice(), "-b", str(CASES / "readout_rc.sp")], cwd=run,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return run, result.stdout + result.stderr


def test_table_from_ngspice(rc_run):
    run, _ = rc_run
    check_rc_table(read_table(run / "readout_rc_ac.txt", COLUMNS))


def test_figures_from_ngspice(rc_run):
    _, log = rc_run
    figures = read_figures(log, ["corner", "lowest_gain", "gain[10]", "v(out)"])
    assert figures["corner"] == pytest.approx(CORNER, rel=0.01)
    assert figures["lowest_gain"] == pytest.approx(1 / math.sqrt(1 + (1e6 / CORNER) ** 2), rel=1e-5)
    assert figures["gain[10]"] == pytest.approx(1 / math.sqrt(1 + (1e7 / CORNER) ** 2), rel=1e-6)
    assert figures["v(out)"] == 0.6


def test_complex_vector_from_ngspice_is_refused(rc_run):
    run, _ = rc_run
    with pytest.raises(ValueError, match="twice"):
        read_table(run / "readout_rc_complex.txt", ["v(out)"])


# Stored tables

def test_stored_table():
    table = read_table(CASES / "readout_rc_ac.txt", COLUMNS)
    check_rc_table(table)
    assert table["mag(v(out))"][0] == 9.99980261e-01
    assert table["ph(v(out))"][0] == -6.28310263e-03


def test_columns_follow_names_in_either_order():
    forward = read_table(CASES / "readout_rc_ac.txt", COLUMNS)
    backward = read_table(CASES / "readout_rc_ac.txt", COLUMNS[::-1])
    for name in COLUMNS:
        assert np.array_equal(forward[name], backward[name])
    assert np.all(forward["mag(v(out))"] > 0) and np.all(forward["ph(v(out))"] < 0)


def test_scale_column_is_always_returned():
    table = read_table(CASES / "readout_rc_ac.txt", "ph(v(out))")
    assert sorted(table) == ["frequency", "ph(v(out))"]
    assert sorted(read_table(CASES / "readout_rc_ac.txt", ["frequency"])) == ["frequency"]


@pytest.mark.parametrize("case, message", [
    ("readout_truncated.txt", "line 7 has 2 fields"),
    ("readout_nan.txt", "line 5.*'nan' is not a finite number"),
    ("readout_no_header.txt", "not column names"),
    ("readout_one_row.txt", "1 data rows"),
    ("readout_rc_complex.txt", "appear twice"),
    ("readout_missing.txt", "not found"),
])
def test_stored_bad_tables_fail(case, message):
    path = CASES / case
    with pytest.raises(ValueError, match=message) as failure:
        read_table(path, ["mag(v(out))"] if case != "readout_rc_complex.txt" else ["v(out)"])
    assert str(path) in str(failure.value)


GOOD = (CASES / "readout_rc_ac.txt").read_text()
HEADER, FIRST, SECOND = GOOD.splitlines()[:3]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (f"\n{FIRST}\n{SECOND}\n", "blank"),
    (f"{HEADER}\n", "0 data rows"),
    (f"{HEADER}\n{FIRST}\n\n{SECOND}\n", "line 3 is blank"),
    (f"{HEADER}\n{FIRST}\n{SECOND} 1.0\n", "line 3 has 4 fields"),
    (f"{HEADER}\n{FIRST}\n{SECOND.replace('9.99968717e-01', 'inf')}\n", "not a finite"),
    (f"{HEADER}\n{FIRST}\n{SECOND.replace('9.99968717e-01', '-nan')}\n", "not a finite"),
    (f"{HEADER}\n{FIRST}\n{SECOND.replace('9.99968717e-01', '9.9996e-01x')}\n", "not a number"),
    (f"{HEADER}\n{FIRST}\n{SECOND.replace('9.99968717e-01', '1e999')}\n", "out of range"),
    (f"{HEADER}\n{FIRST}\n{SECOND}\n{HEADER}\n{FIRST}\n", "not a number"),
    (GOOD.replace("mag(v(out))", "vdb(out)", 1), "no column named mag"),
])
def test_garbled_tables_fail(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message) as failure:
        read_table(path, COLUMNS)
    assert str(path) in str(failure.value)


# Figures in logs

def test_figures_in_stored_log():
    log = (CASES / "readout_rc_log.txt").read_text()
    assert read_figures(log, ["corner", "lowest_gain"]) == {"corner": 1.5878e8, "lowest_gain": 0.99998}


def test_measure_line_with_trigger_and_target():
    text = "tdel                =  6.933517e-10 targ=  1.743352e-09 trig=  1.050000e-09\n" \
           "vmax                =  9.936635e-01 at=  1.610000e-08\n"
    assert read_figures(text, ["tdel", "vmax"]) == {"tdel": 6.933517e-10, "vmax": 9.936635e-01}


def test_repeated_figure_with_same_value():
    text = "zt = 1.5e3\nzt = 1.500e+03\n"
    assert read_figures(text, ["zt"]) == {"zt": 1500.0}


@pytest.mark.parametrize("text", ["zt = 1.5e3\nzt = 1.4e3\n", "zt = 1.4e3\nzt = 1.5e3\n"])
def test_repeated_figure_with_different_values_fails(text):
    with pytest.raises(ValueError, match="twice"):
        read_figures(text, ["zt"])


def test_figure_named_errors_is_not_an_error_line():
    assert read_figures("errors = 0\nErrors = 2\n", ["errors", "Errors"]) == {"errors": 0.0, "Errors": 2.0}


@pytest.mark.parametrize("text, message", [
    ("zt = 1.5e3\n", "no value for bw"),
    ("bw = \n", "no value for bw"),
    ("bw = nan\n", "not a finite"),
    ("bw = -inf\n", "not a finite"),
    ("bw = failed\n", "not a number"),
    ("bw = 1.5e9 GHz\n", "no value"),
    ("bw = ( 1 2 )\n", "no value"),
])
def test_bad_figures_fail(text, message):
    with pytest.raises(ValueError, match=message):
        read_figures(text, ["bw"])


@pytest.mark.parametrize("line", [
    "Error: measure  tbad  when(WHEN) : out of interval",
    "ERROR: unknown subckt",
    "Error on line 12 : x1 a b nosuch",
    "Error(parse.c--checkvalid): v(nosuch): no such vector.",
    "stderr error: cannot open file",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22",
    "Warning: singular matrix:  check node l1#branch",
    "tran simulation(s) aborted",
])
def test_error_lines_fail_even_with_good_figures(line):
    text = f"bw = 1.5e9\n{line}\nzt = 1.5e3\n"
    with pytest.raises(ValueError, match="failure"):
        read_figures(text, ["bw", "zt"])
    with pytest.raises(ValueError, match="failure"):
        check_log(text)


@pytest.mark.parametrize("case, names", [
    ("readout_failed_measure_log.txt", ["tdel"]),
    ("readout_timestep_log.txt", ["v(x)[10]"]),
])
def test_stored_failed_logs_fail(case, names):
    with pytest.raises(ValueError, match="failure"):
        read_figures((CASES / case).read_text(), names)


def test_clean_log_passes_check():
    check_log((CASES / "readout_rc_log.txt").read_text())
