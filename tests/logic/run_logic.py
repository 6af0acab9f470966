#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
HERE = Path(__file__).resolve().parent
RTL = [ROOT / "rtl" / name for name in ("varlin_sequencer.sv", "varlin_control.sv", "varlin_logic.sv")]
MODEL = [ROOT / "model" / name for name in ("varlin_bridge.sv", "varlin_analog.sv", "varlin_model.sv")]
BENCH = HERE / "varlin_logic_bench.sv"
RESET = HERE / "varlin_reset_test.sv"


class BenchError(Exception):
    pass


# SUMMARY LINES
def summary(text, name):
    """The count on the one line 'NAME = N' of a simulation log."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise BenchError(f"no '{name} = N' line in the log")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} '{name}' lines in the log, expected one")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise BenchError(f"garbled summary line: {lines[0]!r}")
    return int(match.group(1))


def bench_failures(text):
    """The bench's failure count, which must equal the FAIL lines it printed."""
    failures = summary(text, "failures")
    printed = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if printed != failures:
        raise BenchError(f"the bench printed {printed} FAIL lines but counts {failures} failures")
    return failures


# SIMULATION
def simulate(sources, top, work):
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    missing = [str(path) for path in sources if not Path(path).is_file()]
    if missing:
        raise BenchError(f"missing source: {', '.join(missing)}")
    image = work / f"{top}.vvp"
    if image.exists():
        image.unlink()
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
        capture_output=True, text=True)
    (work / f"{top}.compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on {top}:\n{compile_run.stdout}{compile_run.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True)
    text = run.stdout + run.stderr
    (work / f"{top}.log").write_text(text)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode} on {top}:\n{text[-2000:]}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the control's Icarus bench and reset test around the model.")
    parser.add_argument("--rtl", nargs="+", type=Path, default=RTL, help="control sources in place of rtl/")
    parser.add_argument("--model", nargs="+", type=Path, default=MODEL, help="model sources")
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic"))
    parser.add_argument("--bench", type=Path, default=BENCH, help="bench with top varlin_logic_bench")
    parser.add_argument("--reset", type=Path, default=RESET, help="reset test with top varlin_reset_test")
    parser.add_argument("--only", choices=["bench", "reset"], help="run one part and print its figure")
    args = parser.parse_args(argv)

    sources = [path.resolve() for path in args.model + args.rtl]
    figures = []
    try:
        if args.only in (None, "bench"):
            log = simulate(sources + [args.bench.resolve()], "varlin_logic_bench", args.work)
            figures.append(("failures", bench_failures(log)))
        if args.only in (None, "reset"):
            log = simulate(sources + [args.reset.resolve()], "varlin_reset_test", args.work)
            figures.append(("unknown_outputs", summary(log, "unknown_outputs")))
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
