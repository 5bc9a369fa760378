#!/usr/bin/env python3
# ==============================================================================
# flow.py  stock OpenROAD flow of the logic, timed at two corners
# ==============================================================================
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = "flow/config.mk"
WORK    = "build/flow"
CORES   = 2
CORNERS = ("slow", "fast")

SLACKS     = ("setup_slack_ns", "hold_slack_ns")
ELECTRICAL = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")
ANTENNA    = ("antenna_violations",)
NUMBER     = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
def read_report(path, slacks=(), counts=()):
    """Figures of one report written by a check script, each named once."""
    path = Path(path)
    if not path.is_file():
        raise FlowError("%s: missing" % path)
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise FlowError("%s:%d: unparsed line %r" % (path, number, line))
        name, value = match.groups()
        if name in values:
            raise FlowError("%s: %s given twice" % (path, name))
        values[name] = value

    figures = {}
    for name in slacks:
        value = values.get(name)
        if value is None or not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise FlowError("%s: no valid %s (%r)" % (path, name, value))
        figures[name] = float(value)
    for name in counts:
        value = values.get(name)
        if value is None or not re.fullmatch(r"\d+", value):
            raise FlowError("%s: no valid %s (%r)" % (path, name, value))
        figures[name] = int(value)
    return figures


def count_route_drc(path):
    """Violations left by the detailed router, from its own report."""
    path = Path(path)
    if not path.is_file():
        raise FlowError("%s: missing" % path)
    count = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not re.match(r"\s+(srcs:|bbox\s*=)", line):
            raise FlowError("%s:%d: unparsed line %r" % (path, number, line))
    return count


def combine(corners, drc, antennas):
    """Violations added over both corners and the layout; worst slacks."""
    if sorted(corners) != sorted(CORNERS):
        raise FlowError("corners %s, expected %s" % (sorted(corners), list(CORNERS)))
    violations = drc + antennas
    violations += sum(figures[name] for figures in corners.values() for name in ELECTRICAL)
    return {
        "violations":     violations,
        "setup_slack_ns": min(figures["setup_slack_ns"] for figures in corners.values()),
        "hold_slack_ns":  min(figures["hold_slack_ns"] for figures in corners.values()),
    }


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
def make(arguments, log, variables=None):
    """One make call of the stock flow, out of tree, its output in log."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-f", os.path.join(flow_home, "Makefile"),
               "DESIGN_CONFIG=" + CONFIG, "WORK_HOME=" + WORK, "NUM_CORES=%d" % CORES]
    command += arguments
    # Yosys's abc hangs where TMPDIR is long.
    environment = dict(os.environ, TMPDIR="/tmp", **(variables or {}))
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=ROOT, env=environment,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError("'%s' failed (exit %d), see %s"
                        % (" ".join(arguments) or "make", result.returncode, log))


def run_check(script, name, variables=None):
    """A check script on the final database, through the flow's make run."""
    report = ROOT / WORK / ("%s.rpt" % name)
    log = ROOT / WORK / ("%s.log" % name)
    variables = dict(variables or {}, FLOW_REPORT=str(report))
    make(["run", "RUN_SCRIPT=" + script, "RUN_LOG_NAME_STEM=" + name], log, variables)
    return report


def run(timing_only):
    work = ROOT / WORK
    if not timing_only:
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        print("flow: stock flow in %s" % WORK, file=sys.stderr)
        make([], work / "flow.log")
    elif not work.is_dir():
        raise FlowError("%s: no earlier run to time" % WORK)

    corners = {}
    for corner in CORNERS:
        print("flow: timing at the %s corner" % corner, file=sys.stderr)
        report = run_check("flow/corner_timing.tcl", "timing_" + corner, {"FLOW_CORNER": corner})
        corners[corner] = read_report(report, SLACKS, ELECTRICAL)
    report = run_check("flow/layout_checks.tcl", "layout_checks")
    antennas = read_report(report, counts=ANTENNA)["antenna_violations"]

    # The router's checker run again on the final database flags li1 at some
    # buffer outputs that neither the router's last pass nor KLayout's deck
    # of the platform finds, so the router's own report is read.
    reports = sorted(work.glob("reports/*/*/*/5_route_drc.rpt"))
    if len(reports) != 1:
        raise FlowError("%s: expected one detailed-route report, found %d" % (WORK, len(reports)))
    return combine(corners, count_route_drc(reports[0]), antennas)


def main(argv=None):
    parser = argparse.ArgumentParser(description="stock OpenROAD flow of the logic")
    parser.add_argument("--timing-only", action="store_true",
                        help="time the database of the last run again, without the flow")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        figures = run(arguments.timing_only)
    except FlowError as error:
        print("flow: %s" % error, file=sys.stderr)
        return 1
    children = os.times()
    print("flow: %.0f s wall, %.0f s CPU" % (time.monotonic() - start,
          children.children_user + children.children_system), file=sys.stderr)

    print("violations = %d" % figures["violations"])
    print("setup_slack_ns = %.4f" % figures["setup_slack_ns"])
    print("hold_slack_ns = %.4f" % figures["hold_slack_ns"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
