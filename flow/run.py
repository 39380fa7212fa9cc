#!/usr/bin/env python3
"""Runs the controller through the stock OpenROAD flow on ihp-sg13g2 and prints its slack and violations."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CORNERS = ("slow", "fast")
CORES = 2

# leakage from the typical library (1.2 V, 25 C) and the slow one (1.08 V, 125 C)
LEAKAGE_CORNERS = ("typ", "slow")
TYPICAL_LIBRARY = "lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# OpenSTA reports a slack of about 1e30 where no path is timed
UNTIMED = 1e20


class ReportError(Exception):
    pass


def read_flow_report(text):
    """Reads flow/report.tcl's report: slack at each corner, leakage, antenna and unrouted nets, cells and area."""
    slack = {}
    leakage = {}
    counts = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "slack" and len(words) == 4 and words[1] in ("setup", "hold"):
                key = (words[1], words[2])
                if key in slack:
                    raise ReportError(f"line {number}: {words[1]} slack at {words[2]} given twice")
                slack[key] = float(words[3])
            elif words[0] == "leakage_nw" and len(words) == 3 and words[1] in LEAKAGE_CORNERS:
                if words[1] in leakage:
                    raise ReportError(f"line {number}: leakage at {words[1]} given twice")
                leakage[words[1]] = float(words[2])
            elif words[0] in ("antenna_nets", "unrouted_nets", "cells") and len(words) == 2:
                counts[words[0]] = int(words[1])
            elif words[0] == "cell_area_um2" and len(words) == 2:
                counts[words[0]] = float(words[1])
            else:
                raise ReportError(f"line {number}: not understood: {line!r}")
        except ValueError:
            raise ReportError(f"line {number}: not a number: {line!r}") from None
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if (check, corner) not in slack:
                raise ReportError(f"no {check} slack at the {corner} corner")
            if abs(slack[check, corner]) >= UNTIMED:
                raise ReportError(f"no path timed for {check} at the {corner} corner")
    for corner in LEAKAGE_CORNERS:
        if corner not in leakage:
            raise ReportError(f"no leakage at the {corner} corner")
        if leakage[corner] < 0:
            raise ReportError(f"negative leakage at the {corner} corner")
    counts["leakage"] = leakage
    for name in ("antenna_nets", "unrouted_nets", "cells", "cell_area_um2"):
        if name not in counts:
            raise ReportError(f"no {name} in the report")
        if counts[name] < 0:
            raise ReportError(f"negative {name}")
    return slack, counts


def read_route_log(text):
    """Takes the detailed router's violation count after its last iteration."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not found:
        raise ReportError("the detailed route log gives no violation count")
    return int(found[-1])


def read_drc_report(text):
    """Counts the violations listed in the detailed router's DRC report."""
    lines = [line for line in text.splitlines() if line.strip()]
    count = sum(1 for line in lines if line.strip().startswith("violation type:"))
    if lines and count == 0:
        raise ReportError("the DRC report lists no violation type")
    return count


def summarise(flow_report, route_log, drc_report):
    slack, counts = read_flow_report(flow_report)
    drc = read_route_log(route_log)
    listed = read_drc_report(drc_report)
    if listed != drc:
        raise ReportError(f"the DRC report lists {listed} violations and the route log {drc}")
    return {
        "setup_slack_ns": min(slack["setup", corner] for corner in CORNERS),
        "hold_slack_ns": min(slack["hold", corner] for corner in CORNERS),
        "drc": drc,
        "antenna_nets": counts["antenna_nets"],
        "unrouted_nets": counts["unrouted_nets"],
        "violations": drc + counts["antenna_nets"] + counts["unrouted_nets"],
        "leakage_typ_nw": counts["leakage"]["typ"],
        "leakage_slow_nw": counts["leakage"]["slow"],
        "cells": counts["cells"],
        "cell_area_um2": counts["cell_area_um2"],
        "slack": slack,
    }


def make(work, *targets, capture=False):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", *targets]
    if capture:
        return subprocess.run(command, capture_output=True, text=True, check=True).stdout
    with open(work / "flow.log", "a") as log:
        subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, check=True)


def flow_variables(work, names):
    printed = make(work, *[f"print-{name}" for name in names], capture=True)
    values = {}
    for line in printed.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise ReportError(f"the flow does not say {', '.join(missing)}")
    return values


def main():
    if not os.environ.get("FLOW_HOME"):
        sys.exit("FLOW_HOME is not set")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            sys.exit(f"{tool} is not on PATH")

    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    work = (base / "flow").resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # synthesis to routing and the final report, stopping before the flow's own lvs
    try:
        make(work, "finish")
    except subprocess.CalledProcessError as error:
        sys.exit(f"the flow failed ({error.returncode}); see {work / 'flow.log'}")

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES", "PLATFORM_DIR"]
    try:
        variables = flow_variables(work, names)
    except (subprocess.CalledProcessError, ReportError) as error:
        sys.exit(f"cannot read the flow's settings: {error}")

    typical = Path(variables["PLATFORM_DIR"]) / TYPICAL_LIBRARY
    if not typical.is_file():
        sys.exit(f"no typical library {typical}")

    report = work / "flow_report.txt"
    environment = dict(os.environ, CORNERS=" ".join(CORNERS), FLOW_REPORT=str(report), TYP_LIB_FILES=str(typical),
                       **{name: variables[name] for name in names})
    with open(work / "report.log", "w") as log:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit",
                               str(FLOW / "report.tcl")], env=environment, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        sys.exit(f"the final report failed ({done.returncode}); see {work / 'report.log'}")

    try:
        route_log = (Path(variables["LOG_DIR"]) / "5_2_route.log").read_text()
        drc_report = (Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt").read_text()
        found = summarise(report.read_text(), route_log, drc_report)
    except (OSError, ReportError) as error:
        sys.exit(f"cannot read the flow's reports: {error}")

    for (check, corner), slack in sorted(found["slack"].items()):
        print(f"# {check} slack at {corner}: {slack:.4f} ns")
    print(f"# router DRC {found['drc']}, antenna nets {found['antenna_nets']}, "
          f"unrouted nets {found['unrouted_nets']}")
    print(f"# {found['cells']} cells, {found['cell_area_um2']:.1f} um2 without fill")
    print(f"# leakage {found['leakage_typ_nw']:.3f} nW typical (1.2 V, 25 C), "
          f"{found['leakage_slow_nw']:.3f} nW slow (1.08 V, 125 C)")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"violations = {found['violations']}")
    print(f"leakage_typ_nw = {found['leakage_typ_nw']:.3f}")
    print(f"leakage_slow_nw = {found['leakage_slow_nw']:.3f}")


if __name__ == "__main__":
    main()
