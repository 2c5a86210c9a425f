#!/usr/bin/env python3
"""Stock OpenROAD flow of alstherm_ctrl on sky130hd, and its slack and violations after routing."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "alstherm_ctrl"
PLATFORM = "sky130hd"
SOURCES = [ROOT / "rtl" / "alstherm_ctrl.sv", ROOT / "flow" / "config.mk", ROOT / "flow" / "alstherm_ctrl.sdc",
           ROOT / "flow" / "post_cts.tcl"]

DRC_VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)
DRC_BOX = re.compile(r"^\s*bbox = .* on Layer \S+", re.MULTILINE)


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def metrics(path, names):
    """Named figures of one of the flow's metrics files, each a number."""
    try:
        found = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    values = {}
    for name in names:
        value = found.get(name) if isinstance(found, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{path} has no number {name}")
        values[name] = value
    return values


def drc_violations(report):
    """Entries of the detailed router's DRC report, each a violation type with its box. An empty report is clean."""
    count = len(DRC_VIOLATION.findall(report))
    if count != len(DRC_BOX.findall(report)) or (count == 0 and report.strip()):
        raise FlowError("the DRC report is not a list of violations with their boxes")
    return count


def figures(work):
    """Worst setup and hold slack over both corners after routing, and the violations that routing left."""
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    final = metrics(logs / "6_report.json", ["finish__timing__setup__ws", "finish__timing__hold__ws"])
    route = metrics(logs / "5_2_route.json", ["detailedroute__route__drc_errors",
                                              "detailedroute__antenna__violating__nets",
                                              "detailedroute__antenna__violating__pins"])
    drc = drc_violations(read(reports / "5_route_drc.rpt"))
    if drc != route["detailedroute__route__drc_errors"]:
        raise FlowError(f"the DRC report lists {drc} violations and the router counted "
                        f"{route['detailedroute__route__drc_errors']}")
    antenna = route["detailedroute__antenna__violating__nets"] + route["detailedroute__antenna__violating__pins"]
    return {"setup_slack_ns": final["finish__timing__setup__ws"], "hold_slack_ns": final["finish__timing__hold__ws"],
            "violations": int(drc + antenna)}


# make's own variables, which a make that runs this script passes down (make test runs with -j4 -O): the
# flow's makefile is not safe under a parallel jobserver, so its make starts clean of them
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


def flow_environment(environ):
    """The environment of the flow's make: this script's, less the variables of a make above it."""
    return {name: value for name, value in environ.items() if name not in MAKE_VARIABLES}


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    for source in SOURCES:
        shutil.copy(source, work / source.name)

    # The flow's own lvs target fails as installed, so only finish is made.
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={work / 'config.mk'}", f"WORK_HOME={work}", "finish"]
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=flow_environment(os.environ))
    if done.returncode != 0:
        tail = (work / "flow.log").read_text().splitlines()[-20:]
        raise FlowError("the flow stopped with exit status {}:\n{}".format(done.returncode, "\n".join(tail)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=None,
                        help="run folder (default: flow in $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    arguments = parser.parse_args(argv)
    if arguments.work is not None:
        work = arguments.work.resolve()
    elif "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"
    try:
        if not arguments.reports_only:
            run_flow(work)
        results = figures(work)
    except (FlowError, OSError) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {results['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {results['hold_slack_ns']:.4f}")
    print(f"violations = {results['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
