import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "flow.py"
BLOCKS = ("varlin_control", "varlin_sequencer")


JOINED = {"slow": "flow_joined_slow.rpt", "fast": "flow_joined_fast.rpt"}


def work_folder(tmp_path, timing, route=None, layout=True, joined=None, control="flow_control_isolated.v"):
    """timing maps (block, corner) to a case report, route a block to a case route log,
    joined a corner to the text of its joined report, control is the always-on netlist."""
    folder = tmp_path / "joined"
    folder.mkdir(parents=True)
    for corner, case in JOINED.items():
        text = (joined or {}).get(corner, (CASES / case).read_text())
        if text is not None:
            (folder / f"timing_{corner}.rpt").write_text(text)
    for block in BLOCKS:
        folder = tmp_path / block
        results = folder / "results" / "ihp-sg13g2" / block / "base"
        logs = folder / "logs" / "ihp-sg13g2" / block / "base"
        results.mkdir(parents=True)
        logs.mkdir(parents=True)
        if layout:
            (results / "6_final.odb").write_bytes(b"")
        if block == "varlin_control" and control is not None:
            (results / "6_final.v").write_text(control if "\n" in control else (CASES / control).read_text())
        route_case = (route or {}).get(block, "flow_route_clean.json")
        if route_case is not None:
            shutil.copy(CASES / route_case, logs / "5_2_route.json")
        for corner in ("slow", "fast"):
            case = timing.get((block, corner), "flow_timing_wide.rpt")
            if case is not None:
                shutil.copy(CASES / case, folder / f"timing_{corner}.rpt")
    return tmp_path


def report(work, *extra):
    result = subprocess.run([sys.executable, SCRIPT, "report", "--work", work,
                             "--cells", CASES / "flow_cells.spice", *extra],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def test_known_reports(tmp_path):
    result, figures = report(work_folder(tmp_path, {("varlin_sequencer", "fast"): "flow_timing_tight.rpt"}))
    assert result.returncode == 0, result.stderr
    assert figures == {
        "route_violations": 0, "setup_slack_ns": 2.5866, "hold_slack_ns": 0.0578, "unisolated_inputs": 0,
        "clk_to_code_max_ns": 0.9509, "clk_to_code_min_ns": 0.3431,
        "clk_to_valid_max_ns": 1.7733, "clk_to_valid_min_ns": 0.5388,
        "rst_n_recovery_slack_ns": 49.8544, "rst_n_removal_slack_ns": 0.5484,
        "pd_to_sleep_max_ns": 0.3952, "pd_to_sleep_min_ns": 0.104,
        "pd_to_reset_max_ns": 1.6299, "pd_to_reset_min_ns": 0.0445,
    }


@pytest.mark.parametrize("tight", [("varlin_control", "slow"), ("varlin_control", "fast"),
                                   ("varlin_sequencer", "slow"), ("varlin_sequencer", "fast")])
def test_worst_corner_and_block_wins_in_any_place(tmp_path, tight):
    result, figures = report(work_folder(tmp_path, {tight: "flow_timing_negative.rpt"}))
    assert result.returncode == 0, result.stderr
    assert figures["setup_slack_ns"] == -1.25
    assert figures["hold_slack_ns"] == -0.04


@pytest.mark.parametrize("dirty", BLOCKS)
def test_route_violations_of_either_block_count(tmp_path, dirty):
    result, figures = report(work_folder(tmp_path, {}, route={dirty: "flow_route_dirty.json"}))
    assert result.returncode == 0, result.stderr
    assert figures["route_violations"] == 4


@pytest.mark.parametrize("timing, route, words", [
    ({("varlin_control", "fast"): "flow_timing_garbled.rpt"}, {}, "INF"),
    ({("varlin_sequencer", "slow"): "flow_timing_no_hold.rpt"}, {}, "min"),
    ({("varlin_sequencer", "fast"): None}, {}, "timing_fast.rpt"),
    ({}, {"varlin_control": "flow_route_garbled.json"}, "not JSON"),
    ({}, {"varlin_sequencer": "flow_route_no_antenna.json"}, "antenna"),
    ({}, {"varlin_sequencer": None}, "5_2_route.json"),
])
def test_missing_or_garbled_report_fails(tmp_path, timing, route, words):
    result, figures = report(work_folder(tmp_path, timing, route))
    assert result.returncode != 0
    assert words in result.stderr
    assert figures == {}


def test_block_without_layout_fails(tmp_path):
    result, figures = report(work_folder(tmp_path, {}, layout=False))
    assert result.returncode != 0
    assert "varlin_control" in result.stderr
    assert figures == {}


def test_netlist_must_be_read(tmp_path):
    work = work_folder(tmp_path / "work", {})
    result, figures = report(work, "--netlist", tmp_path / "no_such.spice")
    assert result.returncode != 0
    assert figures == {}
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    result, figures = report(work, "--netlist", empty)
    assert result.returncode != 0
    assert "subcircuit" in result.stderr
    result, figures = report(work, "--netlist", CASES / "gates_cells.spice")
    assert result.returncode == 0, result.stderr


# JOINED BLOCKS
def joined_text(corner, old, new):
    text = (CASES / JOINED[corner]).read_text()
    assert old in text
    return text.replace(old, new)


def test_corners_swapped_give_the_same_pin_figures(tmp_path):
    swapped = {"slow": (CASES / JOINED["fast"]).read_text(), "fast": (CASES / JOINED["slow"]).read_text()}
    result, figures = report(work_folder(tmp_path, {}, joined=swapped))
    assert result.returncode == 0, result.stderr
    assert figures["clk_to_code_max_ns"] == 0.9509
    assert figures["clk_to_code_min_ns"] == 0.3431
    assert figures["rst_n_removal_slack_ns"] == 0.5484
    assert figures["rst_n_recovery_slack_ns"] == 49.8544


@pytest.mark.parametrize("corner, kind, old, new, expected", [
    ("slow", "setup_slack_ns", "worst slack max 4.7077", "worst slack max -0.5000", -0.5),
    ("fast", "setup_slack_ns", "worst slack max 6.5667", "worst slack max -0.2500", -0.25),
    ("slow", "hold_slack_ns", "worst slack min 0.2182", "worst slack min -0.0300", -0.03),
    ("fast", "hold_slack_ns", "worst slack min 0.0641", "worst slack min -0.0100", -0.01),
])
def test_paths_between_the_blocks_count_in_the_worst_slack(tmp_path, corner, kind, old, new, expected):
    result, figures = report(work_folder(tmp_path, {}, joined={corner: joined_text(corner, old, new)}))
    assert result.returncode == 0, result.stderr
    assert figures[kind] == expected


@pytest.mark.parametrize("corner, old, new, words", [
    ("fast", "pin clk_to_valid min 0.5388\n", "", "clk_to_valid min"),
    ("slow", "pin rst_n_removal_slack min 0.5484", "pin rst_n_removal_slack min none", "none"),
    ("slow", "pin clk_to_code max 0.9509", "pin clk_to_code max 0.9509\npin clk_to_code max 0.9", "twice"),
    ("fast", "worst slack min 0.0641\n", "", "min"),
])
def test_missing_or_garbled_joined_report_fails(tmp_path, corner, old, new, words):
    result, figures = report(work_folder(tmp_path, {}, joined={corner: joined_text(corner, old, new)}))
    assert result.returncode != 0
    assert words in result.stderr
    assert figures == {}


def test_missing_joined_report_fails(tmp_path):
    result, figures = report(work_folder(tmp_path, {}, joined={"slow": None}))
    assert result.returncode != 0
    assert "timing_slow.rpt" in result.stderr
    assert figures == {}


# ISOLATION OF THE SWITCHED RAIL
def control_text(*edits):
    text = (CASES / "flow_control_isolated.v").read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    return text


@pytest.mark.parametrize("edits, count", [
    # a NOR reads the switched net straight, as after synthesis folded its AND
    ([(" sg13g2_nor2_1 _0_ (.A(seg[1]),", " sg13g2_nor2_1 _0_ (.A(gated_seg[1]),")], 1),
    # the isolation AND of gated_load folded away, so nothing isolates that net
    ([(" sg13g2_and2_1 \\isolation[0].gate  (.A(gated_load),\n    .B(net4),\n    .X(load));\n", "")], 1),
    # a buffer ahead of the isolation AND reads the floating net, and the AND then isolates nothing
    ([(" sg13g2_and2_1 \\isolation[1].gate  (.A(gated_seg[0]),",
       " sg13g2_buf_1 place5 (.A(gated_seg[0]),\n    .X(net5));\n sg13g2_and2_1 \\isolation[1].gate  (.A(net5),"),
      (" wire _1_;", " wire _1_;\n wire net5;")], 2),
    # the switched net on the awake pin of its isolation AND
    ([(" sg13g2_and2_1 \\isolation[1].gate  (.A(gated_seg[0]),\n    .B(awake),",
       " sg13g2_and2_1 \\isolation[1].gate  (.A(awake),\n    .B(gated_seg[0]),")], 2),
    # an AND that is not one of the isolation cells
    ([("\\isolation[2].gate", "_7_")], 2),
])
def test_cells_that_read_the_switched_rail_are_counted(tmp_path, edits, count):
    result, figures = report(work_folder(tmp_path, {}, control=control_text(*edits)))
    assert result.returncode == 0, result.stderr
    assert figures["unisolated_inputs"] == count


@pytest.mark.parametrize("control, words", [
    (None, "6_final.v"),
    ("garbled", "sg13g2_nor2_7"),
    ("no_ports", "gated_"),
])
def test_control_netlist_missing_or_garbled_fails(tmp_path, control, words):
    text = {
        "garbled": control_text((" sg13g2_nor2_1 _0_", " sg13g2_nor2_7 _0_")),
        "no_ports": control_text(*[(name, name.replace("gated_", "from_")) for name in
                                   ("gated_load,", "input gated_load;", "(.A(gated_load)", "gated_seg,",
                                    "input [1:0] gated_seg;", "(.A(gated_seg[1])", "(.A(gated_seg[0])")]),
    }.get(control)
    result, figures = report(work_folder(tmp_path, {}, control=text))
    assert result.returncode != 0
    assert words in result.stderr
    assert figures == {}


# WIRE LOADS ACROSS THE BOUNDARIES
# One port of each block: seg[1] of the sequencer is gated_seg[1] of the top, which the
# always-on block takes in as gated_seg[1], and code[0] leaves the top.
SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "{design}"
*C_UNIT 1 FF

*PORTS
{ports}

{nets}"""


def write_spef(work, block, ports):
    results = work / block / "results" / "ihp-sg13g2" / block / "base"
    results.mkdir(parents=True, exist_ok=True)
    # Each port's net has a name of its own, as after the flow buffers a port.
    nets = "".join(f"*D_NET net{index} {value}\n*CONN\n*P {port} O\n*CAP\n1 {port} {value}\n*END\n\n"
                   for index, (port, value) in enumerate(ports.items()))
    text = SPEF.format(design=block, ports="\n".join(f"{port} O" for port in ports), nets=nets)
    (results / "6_final.spef").write_text(text)


def loads(work):
    sys.path.insert(0, str(ROOT / "flow"))
    import flow
    return flow.boundary_loads(work)


BETWEEN = (["clk_run", "awake", "sleep", "gated_sample", "gated_ladder_en", "gated_strobe_c1", "gated_strobe_c5",
            "gated_strobe_f", "gated_valid", "gated_load"]
           + [f"gated_seg[{index}]" for index in range(8) if index != 1] + [f"gated_fsel[{index}]" for index in range(5)])


def test_boundary_nets_take_both_pieces_and_the_estimate(tmp_path):
    write_spef(tmp_path, "varlin_control", dict({"gated_seg[1]": 2.5, "code[0]": 4.0}, **{net: 1.0 for net in BETWEEN}))
    write_spef(tmp_path, "varlin_sequencer", {"seg[1]": 3.0})
    found = loads(tmp_path)
    # the macro's netlist estimates 10 fF between the blocks on gated_seg1, 20 fF on
    # clk_run and none on code0
    assert found["gated_seg[1]"] == pytest.approx(0.0155, rel=1e-9)
    assert found["clk_run"] == pytest.approx(0.021, rel=1e-9)
    assert found["code[0]"] == pytest.approx(0.004, rel=1e-9)
    assert len(found) == len(BETWEEN) + 2


def test_boundary_port_without_capacitance_fails(tmp_path):
    write_spef(tmp_path, "varlin_control", dict({"gated_seg[1]": 2.5}, **{net: 1.0 for net in BETWEEN}))
    write_spef(tmp_path, "varlin_sequencer", {"seg[1]": 3.0})
    spef = tmp_path / "varlin_sequencer" / "results" / "ihp-sg13g2" / "varlin_sequencer" / "base" / "6_final.spef"
    spef.write_text(spef.read_text().replace("*PORTS\n", "*PORTS\nload O\n"))
    sys.path.insert(0, str(ROOT / "flow"))
    import flow
    with pytest.raises(flow.ReportError, match="port load"):
        flow.boundary_loads(tmp_path)


def test_estimate_that_joins_no_block_fails(tmp_path):
    write_spef(tmp_path, "varlin_control", dict({"gated_seg[1]": 2.5}, **{net: 1.0 for net in BETWEEN[1:]}))
    write_spef(tmp_path, "varlin_sequencer", {"seg[1]": 3.0})
    sys.path.insert(0, str(ROOT / "flow"))
    import flow
    with pytest.raises(flow.ReportError, match="clk_run"):
        flow.boundary_loads(tmp_path)
