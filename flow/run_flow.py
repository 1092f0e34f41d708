#!/usr/bin/env python3
"""Stock ORFS flow on kt_ctrl and kt_bist, printing its slacks and route violations."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_FILES = ["config.mk", "kt_ctrl.sdc", "make_tracks.tcl", "fastroute.tcl", "corner_report.tcl"]
RTL_FILES = ["kt_ctrl.sv", "kt_bist.sv"]
CORNERS = ["slow", "fast"]
PLATFORM = "ihp-sg13g2"
DESIGN = "kt_ctrl"

SECTION = re.compile(r"^== (\w+)\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
ARRIVAL = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+data arrival time\s*$")
VIOLATION = re.compile(r"^\s*violation type:", re.IGNORECASE)
VIOLATIONS_KEY = "detailedroute__route__drc_errors"


class ReportError(Exception):
    pass


def read_corner_report(path):
    """Slack of each section of one corner's report, and the latest arrival at the core, in ns."""
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("corner "):
        raise ReportError(f"{path}: no corner line")
    figures = {}
    section = None
    for line in lines[1:]:
        heading = SECTION.match(line)
        if heading:
            section = heading.group(1)
            continue
        arrival = ARRIVAL.match(line)
        if arrival and section == "core_outputs" and "core_arrival" not in figures:
            figures["core_arrival"] = float(arrival.group(1))
        found = SLACK.match(line)
        if found:
            if section is None or section in figures:
                raise ReportError(f"{path}: slack outside a section or twice under {section}")
            value = float(found.group(1))
            if (value < 0) != (found.group(2) == "VIOLATED"):
                raise ReportError(f"{path}: slack {value} marked {found.group(2)}")
            figures[section] = value
    for name in ("setup", "hold", "core_outputs", "core_arrival"):
        if name not in figures:
            raise ReportError(f"{path}: no {name} figure")
    return figures


def worst_slacks(reports_dir, corners=CORNERS):
    """Worst setup and hold slack over the corners, with each corner's figures."""
    per_corner = {corner: read_corner_report(Path(reports_dir) / f"6_corner_{corner}.rpt") for corner in corners}
    setup = min(figures["setup"] for figures in per_corner.values())
    hold = min(figures["hold"] for figures in per_corner.values())
    return setup, hold, per_corner


def route_violations(log_dir, reports_dir):
    """Violations left after detailed routing: the router's own count, or the DRC report's if larger."""
    path = Path(log_dir) / "5_2_route.json"
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    count = metrics.get(VIOLATIONS_KEY) if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ReportError(f"{path}: no count under {VIOLATIONS_KEY}")

    # The router leaves an empty DRC report when it is clean, but never none.
    report = Path(reports_dir) / "5_route_drc.rpt"
    if not report.is_file():
        raise ReportError(f"{report}: missing")
    listed = sum(1 for line in report.read_text().splitlines() if VIOLATION.match(line))
    return max(count, listed)


def prepare(run_dir, rtl_dir):
    # The run folder is emptied first, so it must be one of its own.
    inside = run_dir == ROOT or ROOT.is_relative_to(run_dir) or run_dir.is_relative_to(ROOT)
    if inside and not run_dir.is_relative_to(ROOT / "build"):
        raise ReportError(f"{run_dir}: run folders go outside the repository or under build/")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    (run_dir / "rtl").mkdir(parents=True)
    for name in FLOW_FILES:
        shutil.copy2(ROOT / "flow" / name, run_dir / name)
    for name in RTL_FILES:
        source = rtl_dir / name
        if not source.is_file():
            raise ReportError(f"{source}: missing")
        shutil.copy2(source, run_dir / "rtl" / name)


def run_make(run_dir, cores, seed):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    # Yosys's abc hangs under a long TMPDIR or a dumb terminal.
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={run_dir}/config.mk",
               f"WORK_HOME={run_dir}", f"NUM_CORES={cores}", f"OR_SEED={seed}", "finish"]
    with open(run_dir / "make.log", "w") as log:
        done = subprocess.run(command, cwd=run_dir, env=environment, stdout=log, stderr=subprocess.STDOUT)
    return done.returncode


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl")
    parser.add_argument("--run", type=Path, help="run folder, outside the repository")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--seed", type=int, default=42)
    parser.add_argument("--reports-only", action="store_true", help="read the figures of a finished run")
    options = parser.parse_args()

    run_dir = options.run or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow") / "orfs"
    run_dir = run_dir.resolve()
    try:
        if not options.reports_only:
            prepare(run_dir, options.rtl.resolve())
            status = run_make(run_dir, options.cores, options.seed)
            if status != 0:
                sys.stderr.write((run_dir / "make.log").read_text()[-4000:])
                raise ReportError(f"flow stopped with status {status}, see {run_dir}/make.log")
        variant = f"{PLATFORM}/{DESIGN}/base"
        setup, hold, per_corner = worst_slacks(run_dir / "reports" / variant)
        violations = route_violations(run_dir / "logs" / variant, run_dir / "reports" / variant)
    except ReportError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1

    # signoff names these flow.setup_slack_ns and so on
    for corner, figures in per_corner.items():
        print(f"# {corner}: setup slack {figures['setup']:.3f} ns, hold slack {figures['hold']:.3f} ns, "
              f"core outputs arrive {figures['core_arrival']:.3f} ns after clk")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
