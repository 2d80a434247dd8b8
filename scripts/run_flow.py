#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_flow.py  ORFS run of sar_logic and its three figures
# ------------------------------------------------------------------------------
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "sar_logic.sdc"
CORNER_TCL = ROOT / "flow" / "corner_timing.tcl"
WORK = ROOT / "build" / "flow"
LOG = WORK / "flow.log"

PLATFORM = "ihp-sg13g2"
DESIGN = "sar_logic"
VARIANT = "base"
CORNERS = ("slow", "fast")
CORES = 2

# the NOR2 output that makes CCLK, named in the SDC
CCLK_GATE = "_249_"
CCLK_PIN = "Y"

RESULTS = WORK / "results" / PLATFORM / DESIGN / VARIANT
REPORTS = WORK / "reports" / PLATFORM / DESIGN / VARIANT

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK_LINE = re.compile(rf"worst slack (max|min) ({NUMBER})")
VIOLATION_LINE = re.compile(r"violation type: \S.*")
SOURCES_LINE = re.compile(r"\tsrcs:( \S+)*\s*")
COMMENT_LINE = re.compile(r"\tcomment: .*")
BOX_LINE = re.compile(
    rf"\tbbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+")


class FlowError(Exception):
    pass


# ---- report reading ----------------------------------------------------------
def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: report missing")
    return path.read_text(errors="replace")


def read_slack(path):
    """Worst setup (max) and hold (min) slack in ns of one corner's report."""
    slack = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"{path}:{number}: unread line '{line.strip()}'")
        kind, value = match.groups()
        if kind in slack:
            raise FlowError(f"{path}:{number}: second {kind} slack")
        slack[kind] = float(value)
    for kind in ("max", "min"):
        if kind not in slack:
            raise FlowError(f"{path}: no {kind} slack")
    return slack


def worst_slacks(paths):
    """Least setup (max) and hold (min) slack over the corners, each report read once."""
    if not paths:
        raise FlowError("no corner reports")
    slacks = [read_slack(path) for path in paths]
    return {kind: min(slack[kind] for slack in slacks) for kind in ("max", "min")}


def count_violations(path):
    """Violations in the detailed router's DRC report. An empty report has none."""
    count = 0
    boxed = True
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION_LINE.fullmatch(line):
            if not boxed:
                raise FlowError(f"{path}:{number}: violation {count} has no bbox")
            count += 1
            boxed = False
        elif count and BOX_LINE.fullmatch(line):
            boxed = True
        elif not (count and (SOURCES_LINE.fullmatch(line) or COMMENT_LINE.fullmatch(line))):
            raise FlowError(f"{path}:{number}: unread line '{line.strip()}'")
    if not boxed:
        raise FlowError(f"{path}: violation {count} has no bbox")
    return count


def check_cclk_gate(netlist):
    """The SDC's CCLK source must still be the gate whose output is CCLK."""
    text = read_text(netlist)
    match = re.search(rf"\b(sg13g2_\w+)\s+{CCLK_GATE}\s*\((.*?)\);", text, re.S)
    if not match or not re.search(rf"\.{CCLK_PIN}\(CCLK\)", match.group(2)):
        raise FlowError(f"{netlist}: {CCLK_GATE}/{CCLK_PIN} no longer drives CCLK, "
                        "so the SDC must name the new gate")
    return match.group(1)


# ---- runs ----------------------------------------------------------------------
# ORFS is run from the work folder, so that the files its tools drop in their
# current folder stay out of $FLOW_HOME.
def orfs_command(*arguments):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    return ["make", f"--file={flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={WORK}", f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={CORES}",
            *arguments]


def orfs(target):
    with open(LOG, "a") as stream:
        status = subprocess.run(orfs_command(target), cwd=WORK, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    if status:
        raise FlowError(f"ORFS {target} failed ({status}), see {LOG}")


def liberty(corner):
    name = f"{corner.upper()}_LIB_FILES"
    printed = subprocess.run(orfs_command("-s", "--no-print-directory", f"print-{name}"),
                             cwd=WORK, capture_output=True, text=True)
    line = printed.stdout.strip()
    if printed.returncode or not line.startswith(f"{name}:"):
        raise FlowError(f"ORFS printed no {name}")
    files = line.split(":", 1)[1].split()
    if len(files) != 1:
        raise FlowError(f"{name} holds {len(files)} files, not one")
    return files[0]


def time_corner(corner):
    slack_report = REPORTS / f"7_slack_{corner}.rpt"
    environment = dict(
        os.environ,
        FLOW_LIBERTY=liberty(corner),
        FLOW_ODB=str(RESULTS / "6_final.odb"),
        FLOW_SPEF=str(RESULTS / "6_final.spef"),
        FLOW_SDC=str(SDC),
        FLOW_SLACK_REPORT=str(slack_report),
        FLOW_PATH_REPORT=str(REPORTS / f"7_paths_{corner}.rpt"))
    with open(LOG, "a") as stream:
        status = subprocess.run(
            ["openroad", "-exit", "-no_init", "-threads", str(CORES), str(CORNER_TCL)],
            cwd=WORK, env=environment, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status:
        raise FlowError(f"timing at {corner} failed ({status}), see {LOG}")
    return slack_report


def main():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    try:
        orfs("synth")
        check_cclk_gate(RESULTS / "1_2_yosys.v")
        orfs("finish")
        reports = [time_corner(corner) for corner in CORNERS]
    except FlowError as error:
        sys.exit(f"run_flow: {error}")

    # Each figure is printed only once its report has been read.
    failed = False
    try:
        slacks = worst_slacks(reports)
    except FlowError as error:
        print(f"run_flow: no setup_slack_ns or hold_slack_ns: {error}", file=sys.stderr)
        failed = True
    else:
        print(f"setup_slack_ns = {slacks['max']}")
        print(f"hold_slack_ns = {slacks['min']}")
    try:
        violations = count_violations(REPORTS / "5_route_drc.rpt")
    except FlowError as error:
        print(f"run_flow: no drc_violations: {error}", file=sys.stderr)
        failed = True
    else:
        print(f"drc_violations = {violations}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
