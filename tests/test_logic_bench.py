import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic_bench.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)
BenchError = logic_bench.BenchError

TRANSCRIPT = (CASES / "logic_transcript.txt").read_text()


def test_known_transcript():
    result = logic_bench.parse_transcript(TRANSCRIPT)
    assert result["failures"] == 3
    assert result["unknown_outputs"] == 2
    assert result["cases"] == 1 + 1024 + 262144
    assert len(result["mismatches"]) == 4


GARBLED = {
    "word for a count": ("summary failures 3", "summary failures three", "cannot parse"),
    "negative count": ("summary failures 3", "summary failures -3", "cannot parse"),
    "missing failures": ("summary failures 3\n", "", "no failures"),
    "missing unknown outputs": ("summary unknown_outputs 2\n", "", "no unknown_outputs"),
    "missing end": ("summary end\n", "", "no end"),
    "short sweep": ("summary cases_disabled 262144", "summary cases_disabled 65536", "expected 262144"),
    "count twice": ("summary failures 3\n", "summary failures 3\nsummary failures 0\n", "given twice"),
    "summary after end": ("summary end\n", "summary end\nsummary failures 0\n", "after its end"),
    "unknown summary": ("summary end\n", "summary skipped 5\nsummary end\n", "unknown summary skipped"),
    "mismatch without loop_en": ("en=0 loop_en=z ", "en=0 ", "cannot parse"),
    "simulator message": ("summary end\n", "summary end\nVCD warning: no such scope\n", "cannot parse"),
    "no finish": ("benches/trim_decoder_tb.sv:137: $finish called at 26317000 (10ps)\n", "", "$finish"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_transcript_fails(case):
    old, new, message = GARBLED[case]
    assert TRANSCRIPT.count(old) == 1
    with pytest.raises(BenchError, match=message.replace("$", r"\$")):
        logic_bench.parse_transcript(TRANSCRIPT.replace(old, new))


def test_empty_transcript_fails():
    with pytest.raises(BenchError, match="incomplete"):
        logic_bench.parse_transcript("")


def test_compilation_error_fails(tmp_path):
    if shutil.which("iverilog") is None:
        raise RuntimeError("iverilog is not on PATH")
    with pytest.raises(BenchError, match="rtl compilation failed"):
        logic_bench.simulate("rtl", [CASES / "decoder_garbled.sv"], tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(BenchError, match="no source file"):
        logic_bench.simulate("rtl", [tmp_path / "absent.sv"], tmp_path)
