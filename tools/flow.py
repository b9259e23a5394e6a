#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py  SAR logic through the OpenROAD flow, with its figures
# ----------------------------------------------------------------------------
"""Run OpenROAD-flow-scripts on sar_logic and print its figures, or read those of a finished run.

    flow.py                 run afresh in build/flow, then print the figures
    flow.py --read FOLDER   print the figures of the run in FOLDER
"""

import argparse
import json
import math
import os
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/sar_logic/config.mk"
WORK = ROOT / "build/flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "sar_logic"
THREADS = 2
TARGETS = ("finish", "drc")
LOG_LINES = 40

# The minimal KLayout deck checks global density and the 800 um coverage
# windows on the GDS it is given. The logic is a 150 um block inside the
# converter macro, whose fill sets those densities, so these rules are counted
# apart and left out of the violations.
DENSITY_RULES = {
    "AFil.g/g1", "AFil.g2/g3", "GFil.g",
    "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
    "TM1.c/d", "TM2.c/d",
}

# Slack of a design with no constrained path comes back as about 1e30.
LARGEST_SLACK = 1e6


class FlowError(Exception):
    pass


# ============================================================================
# Reports
# ============================================================================

def run_folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return work / "logs" / tail, work / "reports" / tail


def metrics(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}") from None


def number(table, key, source):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{source}: {key} is {value!r}, not a number")
    return float(value)


def count(table, key, source):
    value = number(table, key, source)
    if value < 0 or value != int(value):
        raise FlowError(f"{source}: {key} is {value!r}, not a count")
    return int(value)


def slack(table, key, source):
    value = number(table, key, source)
    if abs(value) >= LARGEST_SLACK:
        raise FlowError(f"{source}: {key} is {value!r}, so no path was timed")
    return value


def drc_items(path):
    """Rule violations in a KLayout report database, as (counted, density)."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"cannot read {path}: {error}") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise FlowError(f"{path}: not a KLayout report database")

    counted = density = 0
    for item in root.find("items").iter("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise FlowError(f"{path}: an item has no rule")
        try:
            times = int(item.findtext("multiplicity") or 1)
        except ValueError:
            raise FlowError(f"{path}: an item of {rule} has no whole multiplicity") from None
        if rule in DENSITY_RULES:
            density += times
        else:
            counted += times
    return counted, density


# ============================================================================
# Figures
# ============================================================================

def figures(work):
    """The four figures of a finished run, and the density items left out."""
    logs, reports = run_folders(work)
    route_file = logs / "5_2_route.json"
    finish_file = logs / "6_report.json"
    route = metrics(route_file)
    finish = metrics(finish_file)

    # Both slacks are the worst over the slow and fast corners of one session,
    # on the extracted parasitics, with the SDC's 5% derates.
    setup = slack(finish, "finish__timing__setup__ws", finish_file.name)
    hold = slack(finish, "finish__timing__hold__ws", finish_file.name)

    # Violations: detailed routing DRC, antenna nets after the router's
    # repair, max slew, capacitance and fanout at the finish, and the
    # KLayout deck's rules other than density.
    drc, density = drc_items(reports / "6_drc.lyrdb")
    violations = (
        count(route, "detailedroute__route__drc_errors", route_file.name)
        + count(route, "detailedroute__antenna__violating__nets", route_file.name)
        + count(finish, "finish__timing__drv__max_slew", finish_file.name)
        + count(finish, "finish__timing__drv__max_cap", finish_file.name)
        + count(finish, "finish__timing__drv__max_fanout", finish_file.name)
        + drc
    )

    # Area: the placed standard cells, fill cells excluded.
    area = number(finish, "finish__design__instance__area__stdcell", finish_file.name)
    if area <= 0:
        raise FlowError(f"{finish_file.name}: placed area is {area}")

    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "violations": violations,
        "area_um2": area,
    }, density


# ============================================================================
# Flow run
# ============================================================================

def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at an ORFS flow folder")

    # Every run starts from an empty folder, so no figure comes from an old run.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # A calling make's job server would let the flow run steps side by side.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}", *TARGETS]
    log = work / "flow.log"
    with log.open("w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment).returncode
    if status != 0:
        lines = log.read_text(errors="replace").splitlines()[-LOG_LINES:]
        sys.stderr.write("\n".join(lines) + "\n")
        raise FlowError(f"make {' '.join(TARGETS)} stopped with status {status}, log in {log}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--read", type=Path, metavar="FOLDER",
                        help="read the figures of a finished run instead of running the flow")
    options = parser.parse_args()

    try:
        if options.read:
            found, density = figures(options.read)
        else:
            start = time.monotonic()
            run_flow(WORK)
            elapsed = time.monotonic() - start
            usage = resource.getrusage(resource.RUSAGE_CHILDREN)
            found, density = figures(WORK)
            sys.stderr.write(f"flow: {elapsed:.0f} s elapsed, "
                             f"{usage.ru_utime + usage.ru_stime:.0f} s CPU, {THREADS} threads\n")
    except FlowError as error:
        sys.stderr.write(f"flow: {error}\n")
        return 1

    sys.stderr.write(f"flow: {density} density items of the KLayout deck left to the macro's fill\n")
    for name, value in found.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
