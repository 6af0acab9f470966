#!/usr/bin/env python3
"""Run the kit's stock OpenROAD flow on the two control blocks and report its figures."""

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
BLOCKS = ("varlin_control", "varlin_sequencer")
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)

# STA OF THE ROUTED BLOCK
# One session for each corner with only that corner's Liberty loaded, on the flow's own
# extraction, so that a corner's figure never mixes with the other's.
STA = """\
read_liberty {liberty}
read_db {odb}
set ::clock_tree_built 1
source {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class ReportError(Exception):
    pass


def work_folder(block, work=None):
    return Path(work or ROOT / "build" / "flow") / block


def results(block, work=None):
    return work_folder(block, work) / "results" / "ihp-sg13g2" / block / "base"


def route_log(block, work=None):
    return work_folder(block, work) / "logs" / "ihp-sg13g2" / block / "base" / "5_2_route.json"


def timing_report(block, corner, work=None):
    return work_folder(block, work) / f"timing_{corner}.rpt"


# FLOW
def run_flow(block, cores):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    folder = work_folder(block)
    # The stock Makefile tracks its own stages only, so a changed RTL or setting would
    # reuse stale stages: every build starts from an empty work folder.
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = ["make", "-f", str(flow_home / "Makefile"),
               f"DESIGN_CONFIG={ROOT / 'flow' / block / 'config.mk'}",
               f"WORK_HOME={folder}", f"NUM_CORES={cores}"]
    with open(folder / "make.log", "w") as log:
        if subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode:
            sys.exit(f"flow: the stock flow failed on {block}, see {folder / 'make.log'}")

    platform = flow_home / "platforms" / "ihp-sg13g2" / "lib"
    openroad = os.environ.get("OPENROAD_EXE") or shutil.which("openroad")
    for corner, liberty in CORNERS.items():
        script = folder / f"timing_{corner}.tcl"
        script.write_text(STA.format(liberty=platform / liberty, odb=results(block) / "6_final.odb",
                                     sdc=ROOT / "flow" / block / "constraint.sdc",
                                     spef=results(block) / "6_final.spef"))
        with open(timing_report(block, corner), "w") as report:
            if subprocess.run([openroad, "-no_init", "-exit", str(script)], cwd=folder,
                              stdout=report, stderr=subprocess.STDOUT).returncode:
                sys.exit(f"flow: timing of {block} at {corner} failed, see {timing_report(block, corner)}")


# REPORTS
def read_slacks(path):
    """Worst setup and hold slack in ns from one corner's report_worst_slack."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise ReportError(f"{path} gives the worst {kind} slack twice")
        try:
            found[kind] = float(value)
        except ValueError:
            found[kind] = math.nan
        # An unconstrained block reads INF, which must not pass as a slack.
        if not math.isfinite(found[kind]):
            raise ReportError(f"{path} gives the worst {kind} slack as '{value}'")
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"{path} has no worst {kind} slack")
    return found["max"], found["min"]


def read_route_violations(path):
    """Violations left after detailed routing of one block: DRC errors and antenna nets."""
    try:
        metrics = json.loads(Path(path).read_text())
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError:
        raise ReportError(f"{path} is not JSON")
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{path} has no count {key}")
        total += value
    return total


def worst_figures(work=None, blocks=BLOCKS):
    violations, setup, hold = 0, None, None
    for block in blocks:
        if not (results(block, work) / "6_final.odb").is_file():
            raise ReportError(f"block {block} has no routed layout in {results(block, work)}")
        violations += read_route_violations(route_log(block, work))
        for corner in CORNERS:
            block_setup, block_hold = read_slacks(timing_report(block, corner, work))
            setup = block_setup if setup is None else min(setup, block_setup)
            hold = block_hold if hold is None else min(hold, block_hold)
    return {"route_violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="run the flow and its timing on one block")
    run.add_argument("block", choices=BLOCKS)
    run.add_argument("--cores", type=int, default=1)
    report = commands.add_parser("report", help="print the worst figures over both blocks and corners")
    report.add_argument("--work", help="folder that holds one work folder for each block")
    report.add_argument("--netlist", help="signoff's netlist of the bench's cell, which must hold a subcircuit")
    args = parser.parse_args(argv)

    if args.command == "run":
        run_flow(args.block, args.cores)
        return
    try:
        if args.netlist is not None:
            try:
                netlist = Path(args.netlist).read_text()
            except OSError as error:
                raise ReportError(f"cannot read the netlist {args.netlist}: {error.strerror}")
            if not re.search(r"(?im)^\.subckt\s", netlist):
                raise ReportError(f"the netlist {args.netlist} holds no subcircuit")
        figures = worst_figures(args.work)
    except ReportError as error:
        sys.exit(f"flow: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
