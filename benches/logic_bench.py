#!/usr/bin/env python3
"""Self-checking Icarus bench of the trim decoder, on the RTL and on the Yosys-mapped netlist.

Prints failures and unknown_outputs of the RTL, and gate_failures and gate_unknown_outputs of
the mapped netlist simulated with the kit's Verilog cell models.
"""

import argparse
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_decoder.sv"
TESTBENCH = ROOT / "benches" / "trim_decoder_tb.sv"
NETLISTER = ROOT / "scripts" / "decoder_netlist.py"
TOP = "trim_decoder_tb"
KIT_MODELS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
TIMEOUT = 300

# Counts that a complete run checks
EXPECTED_CASES = {
    "cases_power_up": 1,
    "cases_codes": 16 * 16 * 2 * 2,
    "cases_disabled": 4 ** 9,
}
FIGURES = ("failures", "unknown_outputs")
SUMMARY = re.compile(r"summary (\w+)(?: (\d+))?")
MISMATCH = re.compile(r"mismatch \w+ gain=\S+ offset=\S+ en=\S+ loop_en=\S+ outputs=\S+ expected=\S+")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")
# The kit's cell models hold timing paths that Icarus skips, with this message
KIT_MESSAGE = re.compile(r".*/sg13g2_stdcell\.v:\d+: sorry: ifnone with an edge-sensitive path is not supported\.")


class BenchError(Exception):
    pass


def parse_transcript(text):
    """Figures and case counts of one testbench run; raises unless the run is complete."""
    values = {}
    mismatches = []
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if finished:
            raise BenchError(f"line {number}: output after $finish: {line!r}")
        summary = SUMMARY.fullmatch(line)
        if summary:
            name, value = summary.groups()
            if "end" in values:
                raise BenchError(f"line {number}: summary after its end: {line!r}")
            if name in values:
                raise BenchError(f"line {number}: {name} given twice")
            if (name == "end") != (value is None):
                raise BenchError(f"line {number}: cannot parse {line!r}")
            values[name] = None if value is None else int(value)
        elif MISMATCH.fullmatch(line):
            mismatches.append(line)
        elif FINISH.fullmatch(line):
            finished = True
        else:
            raise BenchError(f"line {number}: cannot parse {line!r}")

    missing = [name for name in (*EXPECTED_CASES, *FIGURES, "end") if name not in values]
    if missing:
        raise BenchError(f"incomplete transcript, no {', '.join(missing)}")
    extra = sorted(set(values) - set(EXPECTED_CASES) - set(FIGURES) - {"end"})
    if extra:
        raise BenchError(f"unknown summary {', '.join(extra)}")
    for name, count in EXPECTED_CASES.items():
        if values[name] != count:
            raise BenchError(f"{name} = {values[name]}, expected {count}")
    if not finished:
        raise BenchError("the testbench did not reach $finish")
    result = {name: values[name] for name in FIGURES}
    result["cases"] = sum(values[name] for name in EXPECTED_CASES)
    result["mismatches"] = mismatches
    return result


def run(command, cwd, what):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{what} did not finish in {TIMEOUT} s") from error
    if result.returncode != 0:
        output = (result.stdout + result.stderr).strip()
        raise BenchError(f"{what} failed with exit code {result.returncode}\n{output[-3000:]}")
    return result


def simulate(name, sources, work, allowed=None):
    """Compile the testbench with the sources, run it and return its parsed summary."""
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"no source file {source}")
    program = work / f"{name}.vvp"
    program.unlink(missing_ok=True)
    compiled = run(
        ["iverilog", "-g2012", "-s", TOP, "-o", str(program), *map(str, sources), str(TESTBENCH)],
        work, f"{name} compilation",
    )
    messages = [
        line for line in (compiled.stdout + compiled.stderr).splitlines()
        if line.strip() and not (allowed and allowed.fullmatch(line))
    ]
    if messages:
        raise BenchError(f"{name} compilation printed:\n" + "\n".join(messages[:20]))

    simulated = run(["vvp", "-n", str(program)], work, f"{name} simulation")
    if simulated.stderr.strip():
        raise BenchError(f"{name} simulation printed on stderr:\n{simulated.stderr.strip()[-3000:]}")
    (work / f"{name}.log").write_text(simulated.stdout)
    try:
        return parse_transcript(simulated.stdout)
    except BenchError as error:
        raise BenchError(f"{name} transcript, see {work / (name + '.log')}: {error}") from error


def mapped_netlist(work):
    """Yosys-mapped Verilog of the decoder, from the same synthesis as its SPICE netlist."""
    spec = importlib.util.spec_from_file_location("decoder_netlist", NETLISTER)
    netlister = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(netlister)
    try:
        liberty = netlister.environment_path("FLOW_HOME") / netlister.LIBERTY
        _, verilog = netlister.synthesise(RTL, work / "synth", liberty)
    except netlister.NetlistError as error:
        raise BenchError(f"synthesis: {error}") from error
    return verilog


def report(prefix, result):
    for line in result["mismatches"]:
        print(f"{prefix or 'rtl_'}{line}", file=sys.stderr)
    print(f"{prefix}failures = {result['failures']}")
    print(f"{prefix}unknown_outputs = {result['unknown_outputs']}")
    print(f"{prefix}cases = {result['cases']}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", type=Path, help="folder for the compiled benches (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        work = arguments.work or os.environ.get("SIGNOFF_DIR")
        if not work:
            raise BenchError("no work folder: give --work or set SIGNOFF_DIR")
        work = Path(work).resolve()
        work.mkdir(parents=True, exist_ok=True)
        for tool in ("iverilog", "vvp", "yosys"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on PATH")
        kit = os.environ.get("PDK_ROOT")
        if not kit:
            raise BenchError("PDK_ROOT is not set")
        models = Path(kit) / KIT_MODELS

        rtl = simulate("rtl", [RTL], work)
        gate = simulate(
            "gate", [mapped_netlist(work), models / "sg13g2_stdcell.v", models / "sg13g2_udp.v"],
            work, KIT_MESSAGE,
        )
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    report("", rtl)
    report("gate_", gate)
    return 0


if __name__ == "__main__":
    sys.exit(main())
