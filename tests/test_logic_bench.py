import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tests" / "logic" / "run_logic.py"
CASES = ROOT / "tests" / "cases"
FAULT = ROOT / "tests" / "faults" / "logic_load_without_done.patch"
RTL = ("varlin_sequencer.sv", "varlin_control.sv", "varlin_logic.sv")

sys.path.insert(0, str(ROOT / "tests" / "logic"))
import run_logic  # noqa: E402


def run(work, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), "--work", str(work), *extra],
                          capture_output=True, text=True, cwd=ROOT)


# SUMMARY LINES
def test_summary_reads_the_count():
    assert run_logic.summary("12 conversions checked\nfailures = 3\n", "failures") == 3
    assert run_logic.summary("unknown_outputs = 17\n", "unknown_outputs") == 17


@pytest.mark.parametrize("text", ["", "conversions checked\n", "unknown_outputs = 0\n"])
def test_summary_missing(text):
    with pytest.raises(run_logic.BenchError, match="no 'failures = N' line"):
        run_logic.summary(text, "failures")


@pytest.mark.parametrize("line", ["failures = many", "failures = -2", "failures=3", "failures = 3.5",
                                  "failures = 3 of 9"])
def test_summary_garbled(line):
    with pytest.raises(run_logic.BenchError, match="garbled"):
        run_logic.summary(line + "\n", "failures")


def test_summary_twice():
    with pytest.raises(run_logic.BenchError, match="2 'failures' lines"):
        run_logic.summary("failures = 0\nfailures = 4\n", "failures")


def test_failure_lines_must_match_the_count():
    text = "FAIL at 1.0 ns: a\nFAIL at 2.0 ns: b\nfailures = 2\n"
    assert run_logic.bench_failures(text) == 2
    with pytest.raises(run_logic.BenchError, match="1 FAIL lines but counts 2"):
        run_logic.bench_failures("FAIL at 1.0 ns: a\nfailures = 2\n")


# WHOLE RUNS
def test_design_passes(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\nunknown_outputs = 0\n"
    log = (tmp_path / "varlin_logic_bench.log").read_text()
    assert "290 conversions checked" in log


def test_known_failure_count(tmp_path):
    result = run(tmp_path, "--only", "bench", "--bench", str(CASES / "logic_bench_counted.sv"))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 3\n"


@pytest.mark.parametrize("case, message", [
    ("logic_bench_silent.sv", "no 'failures = N' line"),
    ("logic_bench_garbled.sv", "garbled summary line"),
    ("logic_bench_miscounted.sv", "2 FAIL lines but counts 3"),
    ("logic_bench_fatal.sv", "vvp exited with"),
])
def test_bad_bench_gives_no_figure(tmp_path, case, message):
    result = run(tmp_path, "--bench", str(CASES / case))
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_compile_failure_gives_no_figure(tmp_path):
    result = run(tmp_path, "--rtl", str(CASES / "logic_broken.sv"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "iverilog failed" in result.stderr


def test_missing_model_gives_no_figure(tmp_path):
    result = run(tmp_path, "--model", str(tmp_path / "nothing.sv"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing source" in result.stderr


# RESET TEST
def test_flop_without_reset_is_counted(tmp_path):
    # The valid flop of the case, and the model's valid behind it, in each of the two copies.
    result = run(tmp_path, "--only", "reset", "--rtl", str(CASES / "logic_reset_missing.sv"))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "unknown_outputs = 4\n"
    log = (tmp_path / "varlin_reset_test.log").read_text()
    assert "unknown after reset with pd high: valid" in log
    assert "unknown after reset with pd low: model valid" in log


# PLANTED FAULT
def test_fault_is_caught_by_the_bench_alone(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(FAULT)], check=True)
    result = run(tmp_path / "work", "--rtl", *(str(tmp_path / "rtl" / name) for name in RTL))
    assert result.returncode == 0, result.stderr
    failures, unknown = result.stdout.splitlines()
    assert int(failures.removeprefix("failures = ")) > 0
    assert unknown == "unknown_outputs = 0"
    log = (tmp_path / "work" / "varlin_logic_bench.log").read_text()
    assert "no conversion since release" in log


def test_reset_test_refuses_a_known_start(tmp_path):
    result = run(tmp_path, "--only", "reset", "--rtl", str(CASES / "logic_tied_outputs.sv"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "did not start unknown" in (tmp_path / "varlin_reset_test.log").read_text()
