import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "flow.py"
BLOCKS = ("varlin_control", "varlin_sequencer")


def work_folder(tmp_path, timing, route=None, layout=True):
    """timing maps (block, corner) to a case report, route a block to a case route log."""
    for block in BLOCKS:
        folder = tmp_path / block
        results = folder / "results" / "ihp-sg13g2" / block / "base"
        logs = folder / "logs" / "ihp-sg13g2" / block / "base"
        results.mkdir(parents=True)
        logs.mkdir(parents=True)
        if layout:
            (results / "6_final.odb").write_bytes(b"")
        route_case = (route or {}).get(block, "flow_route_clean.json")
        if route_case is not None:
            shutil.copy(CASES / route_case, logs / "5_2_route.json")
        for corner in ("slow", "fast"):
            case = timing.get((block, corner), "flow_timing_wide.rpt")
            if case is not None:
                shutil.copy(CASES / case, folder / f"timing_{corner}.rpt")
    return tmp_path


def report(work, *extra):
    result = subprocess.run([sys.executable, SCRIPT, "report", "--work", work, *extra],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def test_known_reports(tmp_path):
    result, figures = report(work_folder(tmp_path, {("varlin_sequencer", "fast"): "flow_timing_tight.rpt"}))
    assert result.returncode == 0, result.stderr
    assert figures == {"route_violations": 0, "setup_slack_ns": 2.5866, "hold_slack_ns": 0.0578}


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
