"""The decimator through the stock OpenROAD flow for sky130hd, and figures of its routed result.

violations counts what detailed route leaves after its last iteration and the nets that
check_antennas finds on 6_final.odb. The slacks are the worst over the slow and fast Liberty
corners, from flow/report.tcl on 6_final.odb with the flow's extracted parasitics (one RC model
for both corners) and the SDC's derate.
"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
REPORT_SCRIPT = ROOT / "flow/report.tcl"
CORNERS = ("slow", "fast")
THREADS = 2
FLOW_MINUTES = 30
REPORT_MINUTES = 5

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class BadReport(ValueError):
    pass


def drc_count(log):
    """Violations left after the detailed router's last iteration, from its log."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log, re.M)
    if not counts:
        raise BadReport("the detailed route log gives no violation count")
    return int(counts[-1])


def antenna_count(log):
    """Nets with antenna violations, from check_antennas."""
    counts = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", log, re.M)
    if len(counts) != 1:
        raise BadReport(f"expected one antenna net count, found {len(counts)}")
    return int(counts[0])


def setup_warnings(log):
    """Lines that check_setup printed between its markers."""
    found = re.search(r"^check_setup begin\n(.*?)^check_setup end$", log, re.M | re.S)
    if not found:
        raise BadReport("the timing report has no check_setup section")
    return [line for line in found.group(1).splitlines() if line.strip()]


def corner_slacks(report):
    """{corner: {"setup": [slacks], "hold": [slacks]}} from report_checks -format end, one table per
    path group, under a 'corner NAME' line for each corner."""
    slacks = {}
    corner = kind = None
    in_table = False
    for line in report.splitlines():
        heading = re.fullmatch(r"corner (\S+)", line)
        if heading:
            corner = heading.group(1)
            if corner in slacks:
                raise BadReport(f"corner {corner} is reported twice")
            slacks[corner] = {"setup": [], "hold": []}
            kind = None
            continue
        group = re.fullmatch(r"(min_delay/hold|max_delay/setup) group \S.*", line)
        if group:
            if corner is None:
                raise BadReport("a path group comes before any corner")
            kind = "hold" if group.group(1).startswith("min") else "setup"
            in_table = False
            continue
        if kind is None:
            continue
        if re.fullmatch(r"-{20,}", line):
            in_table = True
            continue
        if not in_table:
            continue
        if not line.strip():
            kind = None
            in_table = False
            continue
        row = re.fullmatch(rf"\S+ \(\S+\)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)", line)
        if not row:
            raise BadReport(f"unparsed line in a slack table: {line!r}")
        slack = float(row.group(3))
        if (slack < 0) != (row.group(4) == "VIOLATED"):
            raise BadReport(f"slack and verdict disagree: {line!r}")
        slacks[corner][kind].append(slack)
    return slacks


def worst_slack(slacks, kind, corners=CORNERS):
    """The least slack of one kind over the given corners, each of which must report some."""
    values = []
    for corner in corners:
        if corner not in slacks or not slacks[corner][kind]:
            raise BadReport(f"no {kind} slack at corner {corner}")
        values.extend(slacks[corner][kind])
    if not all(math.isfinite(value) for value in values):
        raise BadReport(f"a {kind} slack is not finite")
    return min(values)


def flow_variables(work, names):
    """Values that the flow's makefiles give, through their print-NAME targets."""
    done = subprocess.run(
        ["make", "-s", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
        + [f"print-{name}" for name in names],
        capture_output=True, text=True, timeout=60,
    )
    if done.returncode:
        raise RuntimeError(f"make print failed: {done.stderr.strip()[-500:]}")
    values = dict(re.findall(r"^(\w+): ?(.*)$", done.stdout, re.M))
    missing = [name for name in names if not values.get(name, "").strip()]
    if missing:
        raise RuntimeError(f"the flow gives no {', '.join(missing)}")
    return values


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        sys.exit("FLOW_HOME is not set")
    start = time.monotonic()

    # the flow's makefile does not see a changed config.mk, so start from nothing
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # flow
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(
            ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}"],
            stdout=log, stderr=subprocess.STDOUT, timeout=FLOW_MINUTES * 60,
        )
    if done.returncode:
        sys.exit(f"the flow failed (exit {done.returncode}), see {work / 'flow.log'}")

    # timing and antennas on the routed result
    names = ["RESULTS_DIR", "LOG_DIR", "SDC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    values = flow_variables(work, names)
    environment = dict(os.environ, **values)
    with open(work / "report.log", "w") as log:
        done = subprocess.run(
            ["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(REPORT_SCRIPT)],
            stdout=log, stderr=subprocess.STDOUT, env=environment, timeout=REPORT_MINUTES * 60,
        )
    if done.returncode:
        sys.exit(f"openroad failed on the routed result (exit {done.returncode}), see {work / 'report.log'}")

    try:
        report = (work / "report.log").read_text()
        warnings = setup_warnings(report)
        if warnings:
            raise BadReport(f"check_setup: {warnings[0]}")
        route_log = (Path(values["LOG_DIR"]) / "5_2_route.log").read_text()
        violations = drc_count(route_log) + antenna_count(report)
        slacks = corner_slacks(report)
        setup = worst_slack(slacks, "setup")
        hold = worst_slack(slacks, "hold")
    except (OSError, BadReport) as error:
        sys.exit(f"unreadable flow result: {error}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    print(f"wall_minutes = {(time.monotonic() - start) / 60:.2f}")


if __name__ == "__main__":
    main()
