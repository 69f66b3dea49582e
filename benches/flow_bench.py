#!/usr/bin/env python3
"""Trim decoder through the kit's stock OpenROAD flow, judged from the flow's own reports.

Runs flow/run.sh in $SIGNOFF_DIR (or the folder given), then prints the worst slack of every
timing check at the slow and fast Liberty corners, and the routing DRC plus antenna
violations of the routed decoder. A failed or timed-out flow, or a report that is missing or
cannot be read, exits non-zero.
"""
import json
import math
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run.sh"
STAGE = Path("ihp-sg13g2") / "trim_decoder" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
FLOW_TIMEOUT = 900
# A corner with no timed path reports about 1e30
SLACK_BOUND = 1000.0

# Lines of 6_corner_slack.rpt (flow/trim_decoder/corner_slack.tcl)
SLACK_LINE = re.compile(r"slack (\w+) (setup|hold) (-?\d+\.\d+)")
TIMED_LINE = re.compile(r"timed_outputs (\d+) of (\d+)")
# 5_route_drc.rpt: one entry a violation, its details indented
DRC_ENTRY = re.compile(r"violation type: \S.*")
# 5_2_route.log: the router's count after each iteration, and the antenna check after routing
DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from error


def read_corner_slack(path):
    """Worst slack by (corner, check) in ns; every output port must be timed."""
    slacks = {}
    timed = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        slack = SLACK_LINE.fullmatch(line)
        count = TIMED_LINE.fullmatch(line)
        if slack:
            key = (slack[1], slack[2])
            if key in slacks:
                raise ReportError(f"{path}:{number}: {key[0]} {key[1]} given twice")
            value = float(slack[3])
            if not math.isfinite(value) or abs(value) > SLACK_BOUND:
                raise ReportError(f"{path}:{number}: no timed path: {line!r}")
            slacks[key] = value
        elif count:
            timed = (int(count[1]), int(count[2]))
        else:
            raise ReportError(f"{path}:{number}: cannot read {line!r}")
    missing = [f"{c} {k}" for c in CORNERS for k in CHECKS if (c, k) not in slacks]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    if timed is None:
        raise ReportError(f"{path}: no timed_outputs line")
    if timed[1] == 0 or timed[0] != timed[1]:
        raise ReportError(f"{path}: only {timed[0]} of {timed[1]} outputs are timed")
    return slacks


def last_count(pattern, text, source):
    counts = [int(match[1]) for match in pattern.finditer(text)]
    if not counts:
        raise ReportError(f"{source}: no line matching {pattern.pattern!r}")
    return counts[-1]


def count_route_drc(report, log):
    """Violations left by the detailed router: entries of its report, checked against its log."""
    entries = 0
    for number, line in enumerate(read_text(report).splitlines(), 1):
        if not line.strip():
            continue
        if DRC_ENTRY.fullmatch(line.rstrip()):
            entries += 1
        elif not line[0].isspace():
            raise ReportError(f"{report}:{number}: cannot read {line!r}")
    logged = last_count(DRC_COUNT, read_text(log), log)
    if logged != entries:
        raise ReportError(f"{report} lists {entries} violations where {log} counts {logged}")
    return entries


def count_antenna(report, log):
    """Antenna violations (nets, pins) of the last check after routing."""
    read_text(report)
    text = read_text(log)
    return last_count(ANTENNA_NETS, text, log), last_count(ANTENNA_PINS, text, log)


def read_design(metrics):
    """Cell count, cell area and core area of the finished design."""
    try:
        values = json.loads(read_text(metrics))
        return (int(values["finish__design__instance__count__stdcell"]),
                float(values["finish__design__instance__area__stdcell"]),
                float(values["finish__design__core__area"]))
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{metrics}: {error!r}") from error


def run_flow(work):
    """flow/run.sh into WORK; its output goes to WORK/flow.log."""
    log_path = work / "flow.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(["sh", str(RUN), str(work / "orfs")], cwd=ROOT,
                                   stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            status = process.wait(timeout=FLOW_TIMEOUT)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise ReportError(f"flow timed out after {FLOW_TIMEOUT} s, log {log_path}")
    if status != 0:
        tail = log_path.read_text().splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise ReportError(f"flow exited with {status}, log {log_path}")
    return work / "orfs"


def judge(orfs):
    reports = orfs / "reports" / STAGE
    logs = orfs / "logs" / STAGE
    gds = orfs / "results" / STAGE / "6_final.gds"
    if not gds.is_file() or gds.stat().st_size == 0:
        raise ReportError(f"no finished layout {gds}")

    slacks = read_corner_slack(reports / "6_corner_slack.rpt")
    drc = count_route_drc(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    antenna_nets, antenna_pins = count_antenna(reports / "drt_antennas.log", logs / "5_2_route.log")
    cells, cell_area, core_area = read_design(logs / "6_report.json")

    for corner in CORNERS:
        worst = min(slacks[(corner, check)] for check in CHECKS)
        print(f"slack_{corner}_ns = {worst:.4f}")
    print(f"violations = {drc + antenna_nets}")
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_{corner}_ns = {slacks[(corner, check)]:.4f}")
    print(f"route_drc = {drc}")
    print(f"antenna_nets = {antenna_nets}")
    print(f"antenna_pins = {antenna_pins}")
    print(f"cells = {cells}")
    print(f"cell_area_um2 = {cell_area:.2f}")
    print(f"core_area_um2 = {core_area:.2f}")


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("give the work folder, or run under signoff ($SIGNOFF_DIR)")
    if not os.environ.get("FLOW_HOME"):
        sys.exit("FLOW_HOME is not set")
    work = Path(folder).resolve()
    work.mkdir(parents=True, exist_ok=True)
    if (work / "orfs").exists():
        sys.exit(f"{work / 'orfs'} exists; the flow needs a fresh folder")
    try:
        judge(run_flow(work))
    except ReportError as error:
        sys.exit(f"flow bench: {error}")


if __name__ == "__main__":
    main()
