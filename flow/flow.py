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
sys.path.insert(0, str(ROOT / "scripts"))
import gates_to_spice as gates  # noqa: E402

BLOCKS = ("varlin_control", "varlin_sequencer")
CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
PIN = re.compile(r"^pin (\w+) (max|min) (\S+)\s*$", re.M)
# Hand-placed isolation ANDs of the always-on block, isolation[N].gate after synthesis.
ISOLATION = re.compile(r"isolation\[\d+\]\.gate")
ISOLATION_CELL = "sg13g2_and2_1"
SWITCHED_PREFIX = "gated_"

# Pin figures of the joined blocks, the latest and the earliest of both corners, and the
# worse slack of the asynchronous checks.
PINS = (("clk_to_code", "max"), ("clk_to_code", "min"), ("clk_to_valid", "max"), ("clk_to_valid", "min"),
        ("rst_n_recovery_slack", "max"), ("rst_n_removal_slack", "min"),
        ("pd_to_sleep", "max"), ("pd_to_sleep", "min"), ("pd_to_reset", "max"), ("pd_to_reset", "min"))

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


# JOINED STA
# The routed blocks linked under a top that joins them as the macro's netlist does, each
# with its own SPEF, so that the paths between the blocks are timed with both trees.
TOP = """\
module varlin_logic (clk, rst_n, pd, c1, c5, f1, f2, f3, sample, ladder_en, strobe_c1, strobe_c5,
    strobe_f, seg, fsel, code, valid, sleep);
 input clk, rst_n, pd, c1, c5, f1, f2, f3;
 output sample, ladder_en, strobe_c1, strobe_c5, strobe_f, valid, sleep;
 output [7:0] seg;
 output [4:0] fsel;
 output [5:0] code;
 wire clk_run, awake;
 wire gated_sample, gated_ladder_en, gated_strobe_c1, gated_strobe_c5, gated_strobe_f, gated_valid, gated_load;
 wire [7:0] gated_seg;
 wire [4:0] gated_fsel;

 varlin_control control (.clk(clk), .rst_n(rst_n), .pd(pd), .f1(f1), .f2(f2), .f3(f3),
    .gated_sample(gated_sample), .gated_ladder_en(gated_ladder_en), .gated_strobe_c1(gated_strobe_c1),
    .gated_strobe_c5(gated_strobe_c5), .gated_strobe_f(gated_strobe_f), .gated_seg(gated_seg),
    .gated_fsel(gated_fsel), .gated_valid(gated_valid), .gated_load(gated_load),
    .clk_run(clk_run), .awake(awake), .sleep(sleep), .sample(sample), .ladder_en(ladder_en),
    .strobe_c1(strobe_c1), .strobe_c5(strobe_c5), .strobe_f(strobe_f), .seg(seg), .fsel(fsel),
    .code(code), .valid(valid));

 varlin_sequencer sequencer (.clk_run(clk_run), .awake(awake), .c1(c1), .c5(c5), .f1(f1), .f2(f2), .f3(f3),
    .sample(gated_sample), .ladder_en(gated_ladder_en), .strobe_c1(gated_strobe_c1),
    .strobe_c5(gated_strobe_c5), .strobe_f(gated_strobe_f), .seg(gated_seg), .fsel(gated_fsel),
    .valid(gated_valid), .load(gated_load));
endmodule
"""

# Sequencer outputs and the nets of the top that they drive.
SEQUENCER_OUTPUTS = ("sample", "ladder_en", "strobe_c1", "strobe_c5", "strobe_f", "seg", "fsel", "valid", "load")
TOP_PORTS = ("clk", "rst_n", "pd", "c1", "c5", "f1", "f2", "f3", "sample", "ladder_en", "strobe_c1", "strobe_c5",
             "strobe_f", "seg", "fsel", "code", "valid", "sleep")
# Wire estimates between the blocks, as the macro's netlist gives them (cw_NET NET vss 10f).
ESTIMATE = re.compile(r"^cw_\w+\s+(\w+)\s+vss\s+([\d.]+)f\s*$", re.M)

# pd is a false path in the SDC, so the paths that it starts are taken before the SDC is
# read, with the reset-to-output arcs on to follow it through the synchronizer.
JOINED_STA = """\
read_lef {tech_lef}
read_lef {cell_lef}
read_liberty {liberty}
read_verilog {control}
read_verilog {sequencer}
read_verilog {top}
link_design -hier varlin_logic
read_spef -path control {control_spef}
read_spef -path sequencer {sequencer_spef}

# STA takes a net that crosses a block's boundary as the top's net, which no SPEF
# annotates, so each gets its pieces' capacitance from both SPEFs as wire load.
source {wires}

proc extreme {{ends kind}} {{
    set found {{}}
    foreach end $ends {{
        set value [get_property [lindex [get_property $end points] end] arrival]
        if {{$found eq {{}} || ($kind eq "max" && $value > $found) || ($kind eq "min" && $value < $found)}} {{
            set found $value
        }}
    }}
    if {{$found eq {{}}}} {{ return none }}
    return [format %.4f $found]
}}

proc worst_slack {{ends}} {{
    set found {{}}
    foreach end $ends {{
        set value [get_property $end slack]
        if {{$found eq {{}} || $value < $found}} {{ set found $value }}
    }}
    if {{$found eq {{}}}} {{ return none }}
    return [format %.4f $found]
}}

# PATHS FROM PD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports pd]
set_load 0.02 [get_ports sleep]
set ::sta_preset_clear_arcs_enabled 1
foreach kind {{max min}} {{
    puts "pin pd_to_sleep $kind [extreme [find_timing_paths -unconstrained -path_delay $kind -from [get_ports pd] -to [get_ports sleep]] $kind]"
    set resets [find_timing_paths -unconstrained -path_delay $kind -from [get_ports pd] -to [get_pins -hierarchical */RESET_B] -group_path_count 1000 -endpoint_path_count 1]
    puts "pin pd_to_reset $kind [extreme $resets $kind]"
}}
set ::sta_preset_clear_arcs_enabled 0

# TIMING OF THE JOINED BLOCKS
read_sdc {sdc}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
foreach kind {{max min}} {{
    set ends [find_timing_paths -path_delay $kind -to [get_ports {{code[*]}}] -group_path_count 100 -endpoint_path_count 1]
    puts "pin clk_to_code $kind [extreme $ends $kind]"
    puts "pin clk_to_valid $kind [extreme [find_timing_paths -path_delay $kind -to [get_ports valid]] $kind]"
}}
set ends [find_timing_paths -path_delay max -from [get_ports rst_n] -group_path_count 100 -endpoint_path_count 1]
puts "pin rst_n_recovery_slack max [worst_slack $ends]"
set ends [find_timing_paths -path_delay min -from [get_ports rst_n] -group_path_count 100 -endpoint_path_count 1]
puts "pin rst_n_removal_slack min [worst_slack $ends]"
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


def joined_report(corner, work=None):
    return Path(work or ROOT / "build" / "flow") / "joined" / f"timing_{corner}.rpt"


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


def boundary_loads(work=None):
    """Wire capacitance in pF of each net of the top that crosses a block's boundary: the
    pieces inside both blocks from their SPEFs and the estimate between them."""
    loads = {}
    for block in BLOCKS:
        spef = results(block, work) / "6_final.spef"
        try:
            text = spef.read_text()
            wires = gates.read_spef(text, block)
            ports = gates.spef_ports(text)
        except OSError as error:
            raise ReportError(f"cannot read {spef}: {error.strerror}")
        except gates.NetlistError as error:
            raise ReportError(f"{spef}: {error}")
        listed = re.search(r"^\*PORTS\s*$(.*?)^(?=\*(?!\d))", text, re.M | re.S)
        if not listed:
            raise ReportError(f"{spef} has no *PORTS section")
        for line in (line for line in listed[1].splitlines() if line.strip()):
            port = re.sub(r"\\(.)", r"\1", line.split()[0])
            if port not in ports:
                raise ReportError(f"{spef} has no net that connects port {port}")
            net = port
            if block == "varlin_sequencer" and port.split("[")[0] in SEQUENCER_OUTPUTS:
                net = f"gated_{port}"
            loads[net] = loads.get(net, 0.0) + wires[ports[port]] * 1e12

    estimates = {node: float(value) * 1e-3 for node, value in ESTIMATE.findall((ROOT / "spice" / "varlin.spice").read_text())}
    for net in loads:
        loads[net] += estimates.pop(re.sub(r"\[(\d+)\]", r"\1", net), 0.0)
    if estimates:
        raise ReportError(f"the macro's wire estimates name nets that join no block: {sorted(estimates)}")
    return loads


def run_joined(work=None):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    platform = flow_home / "platforms" / "ihp-sg13g2"
    folder = joined_report("slow", work).parent
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "varlin_logic.v").write_text(TOP)
    try:
        loads = boundary_loads(work)
    except ReportError as error:
        sys.exit(f"flow: {error}")
    lines = []
    for net, load in sorted(loads.items()):
        if net.split("[")[0] in TOP_PORTS:
            lines.append(f"set_load -wire_load {load:.6f} [get_ports {{{net}}}]")
        else:
            lines.append(f"set_load {load:.6f} [get_nets {{{net}}}]")
    (folder / "wires.tcl").write_text("\n".join(lines) + "\n")
    openroad = os.environ.get("OPENROAD_EXE") or shutil.which("openroad")
    for corner, liberty in CORNERS.items():
        script = folder / f"timing_{corner}.tcl"
        script.write_text(JOINED_STA.format(
            tech_lef=platform / "lef" / "sg13g2_tech.lef", cell_lef=platform / "lef" / "sg13g2_stdcell.lef",
            liberty=platform / "lib" / liberty, top=folder / "varlin_logic.v",
            control=results("varlin_control", work) / "6_final.v",
            sequencer=results("varlin_sequencer", work) / "6_final.v",
            control_spef=results("varlin_control", work) / "6_final.spef",
            sequencer_spef=results("varlin_sequencer", work) / "6_final.spef",
            sdc=ROOT / "flow" / "varlin_logic.sdc", wires=folder / "wires.tcl"))
        with open(joined_report(corner, work), "w") as report:
            if subprocess.run([openroad, "-no_init", "-exit", str(script)], cwd=folder,
                              stdout=report, stderr=subprocess.STDOUT).returncode:
                sys.exit(f"flow: joined timing at {corner} failed, see {joined_report(corner, work)}")


# REPORTS
def read_pins(path):
    """Pin figures of one joined session, each with its kind of path."""
    text = Path(path).read_text()
    found = {}
    for name, kind, value in PIN.findall(text):
        if (name, kind) in found:
            raise ReportError(f"{path} gives pin {name} {kind} twice")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise ReportError(f"{path} gives pin {name} {kind} as '{value}'")
        found[name, kind] = number
    return found


def unisolated_inputs(netlist, cells):
    """Cells other than the isolation ANDs that read a net from the switched rail, plus
    the nets from it that no isolation AND reads."""
    try:
        text = Path(netlist).read_text()
        library = gates.read_cells(cells)
    except OSError as error:
        raise ReportError(f"cannot read {error.filename}: {error.strerror}")
    try:
        modules, top = gates.parse(text, library)
        if len(modules) != 1:
            raise ReportError(f"{netlist} is not flat")
        module = modules[top]
        switched = {pin for port in module.ports if port.startswith(SWITCHED_PREFIX)
                    for pin in gates.port_pins(module, port)}
        if not switched:
            raise ReportError(f"{netlist} has no {SWITCHED_PREFIX}* port")
        root = gates.resolve_aliases(module, gates.port_bits(module))

        isolated, readers = set(), 0
        for kind, instance, pins in module.instances:
            read = {}
            for pin, expression in pins.items():
                if expression is None or pin in gates.OUTPUT_PINS or pin in gates.SUPPLY_PINS:
                    continue
                for bit in gates.expression_bits(expression, module.widths):
                    net = root(gates.bit_name(bit, module.ports))
                    if net in switched:
                        read[pin] = net
            if not read:
                continue
            if ISOLATION.fullmatch(instance.lstrip("\\")) and kind == ISOLATION_CELL and list(read) == ["A"]:
                isolated.add(read["A"])
            else:
                readers += 1
    except gates.NetlistError as error:
        raise ReportError(f"{netlist}: {error}")
    return readers + len(switched - isolated)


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


def worst_figures(work=None, cells=None, blocks=BLOCKS):
    violations, setups, holds = 0, [], []
    for block in blocks:
        if not (results(block, work) / "6_final.odb").is_file():
            raise ReportError(f"block {block} has no routed layout in {results(block, work)}")
        violations += read_route_violations(route_log(block, work))
        for corner in CORNERS:
            block_setup, block_hold = read_slacks(timing_report(block, corner, work))
            setups.append(block_setup)
            holds.append(block_hold)

    pins = {}
    for corner in CORNERS:
        joined_setup, joined_hold = read_slacks(joined_report(corner, work))
        setups.append(joined_setup)
        holds.append(joined_hold)
        found = read_pins(joined_report(corner, work))
        for name, kind in PINS:
            if (name, kind) not in found:
                raise ReportError(f"{joined_report(corner, work)} has no pin {name} {kind}")
            pins.setdefault((name, kind), []).append(found[name, kind])

    figures = {"route_violations": violations, "setup_slack_ns": min(setups), "hold_slack_ns": min(holds),
               "unisolated_inputs": unisolated_inputs(results("varlin_control", work) / "6_final.v", cells)}
    for name, kind in PINS:
        if name.endswith("_slack"):
            figures[f"{name}_ns"] = min(pins[name, kind])
        else:
            figures[f"{name}_{kind}_ns"] = max(pins[name, kind]) if kind == "max" else min(pins[name, kind])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="run the flow and its timing on one block")
    run.add_argument("block", choices=BLOCKS)
    run.add_argument("--cores", type=int, default=1)
    commands.add_parser("join", help="time both routed blocks joined, each with its own SPEF")
    report = commands.add_parser("report", help="print the worst figures over both blocks and corners")
    report.add_argument("--work", help="folder that holds one work folder for each block")
    report.add_argument("--netlist", help="signoff's netlist of the bench's cell, which must hold a subcircuit")
    report.add_argument("--cells", default=Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELLS,
                        help="SPICE library of the standard cells, for their pins")
    args = parser.parse_args(argv)

    if args.command == "run":
        run_flow(args.block, args.cores)
        return
    if args.command == "join":
        run_joined()
        return
    try:
        if args.netlist is not None:
            try:
                netlist = Path(args.netlist).read_text()
            except OSError as error:
                raise ReportError(f"cannot read the netlist {args.netlist}: {error.strerror}")
            if not re.search(r"(?im)^\.subckt\s", netlist):
                raise ReportError(f"the netlist {args.netlist} holds no subcircuit")
        figures = worst_figures(args.work, args.cells)
    except ReportError as error:
        sys.exit(f"flow: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
