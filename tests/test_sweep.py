import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

from sweep_bench import scaled_cells  # noqa: E402

EXTRACTED = (CASES / "sweep_extracted_cells.spice").read_text()
SCHEMATIC = (CASES / "sweep_stage_schematic.spice").read_text()


def stage(text):
    return re.search(r"^\.subckt tia_stages.*?^\.ends[^\n]*", text, re.MULTILINE | re.DOTALL).group(0)


def device(text, name):
    line = re.search(rf"^{name} .*$", stage(text), re.MULTILINE).group(0)
    return float(re.search(r"\bw=([0-9.]+)u", line).group(1)), int(re.search(r"\bng=(\d+)", line).group(1))


def test_extracted_stage_is_replaced_by_the_scaled_schematic():
    cells = scaled_cells(EXTRACTED, SCHEMATIC, 2.5)
    assert device(cells, "XM1A") == (pytest.approx(21.25), 10)
    assert device(cells, "XM1B") == (pytest.approx(21.25), 10)
    assert device(cells, "XM2") == (pytest.approx(120.0), 60)
    assert device(cells, "XM3") == (pytest.approx(120.0), 40)
    # the extractor's devices and wiring are gone from the stage
    assert not re.search(r"^(X0|C0) ", stage(cells), re.MULTILINE)


def test_replica_and_other_cells_are_kept():
    cells = scaled_cells(EXTRACTED, SCHEMATIC, 0.5)
    assert device(cells, "XM1RA") == (pytest.approx(8.5), 4)
    assert device(cells, "XM2R") == (pytest.approx(24.0), 12)
    assert "X0 out in vss rppd w=0.5u l=19.2u" in cells
    assert cells.count(".subckt") == 2
    assert cells.count(".ends") == 2


def test_scaling_follows_the_factor_both_ways():
    small = device(scaled_cells(EXTRACTED, SCHEMATIC, 0.5), "XM1A")
    large = device(scaled_cells(EXTRACTED, SCHEMATIC, 5.0), "XM1A")
    assert small == (pytest.approx(4.25), 2)
    assert large == (pytest.approx(42.5), 20)


def test_fingers_that_are_not_whole_fail():
    with pytest.raises(SystemExit, match="not whole"):
        scaled_cells(EXTRACTED, SCHEMATIC, 0.3)


def test_cells_without_the_stage_fail():
    with pytest.raises(SystemExit, match="no tia_stages"):
        scaled_cells(EXTRACTED.replace("tia_stages", "other_cell"), SCHEMATIC, 1.0)


def test_schematic_without_the_input_device_fails():
    broken = re.sub(r"^XM1[AB] .*\n", "", SCHEMATIC, flags=re.MULTILINE)
    with pytest.raises(SystemExit, match="XM1 "):
        scaled_cells(EXTRACTED, broken, 1.0)


def wires(text):
    found = re.findall(r"^XWIRE\d+ (\S+) (\S+) cparasitic c=(\S+)$", stage(text), re.MULTILINE)
    return [(first, second, float(value)) for first, second, value in found]


def test_extracted_wiring_is_kept_and_scaled_with_the_stage():
    assert wires(scaled_cells(EXTRACTED, SCHEMATIC, 2.5)) == [
        ("in", "vss", pytest.approx(7.75e-15)),
        ("out", "vss", pytest.approx(10.5e-15)),
        ("d1", "vss", pytest.approx(4.25e-15)),
        ("d1", "vss", pytest.approx(1.5e-15)),
        ("in", "out", pytest.approx(5e-15)),
    ]
    assert wires(scaled_cells(EXTRACTED, SCHEMATIC, 0.5))[0] == ("in", "vss", pytest.approx(1.55e-15))


def test_a_schematic_cells_file_gains_no_wiring():
    assert wires(scaled_cells(SCHEMATIC, SCHEMATIC, 2.5)) == []


def test_garbled_wiring_fails():
    with pytest.raises(SystemExit, match="not understood"):
        scaled_cells(EXTRACTED.replace("C0 in vss 3.1f", "C0 in vss 3.1xyz"), SCHEMATIC, 1.0)
