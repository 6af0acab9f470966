"""Runs a bench deck in plain ngspice with the macro swapped for a stand-in."""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAKE = ROOT / "tests" / "cases" / "fake_macro.spice"


def run_deck(deck, folder, params, fake=FAKE):
    text = (ROOT / "benches" / deck).read_text()
    lines = text.splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)", line)
        if match and not match.group(1).startswith("benches/"):
            continue
        if match:
            line = f".include {ROOT / match.group(1)}"
        body.append(line)
    header = [lines[0], f".include {fake}"]
    header += [f".param {name} = {value}" for name, value in params.items()]
    path = Path(folder) / "deck.sp"
    path.write_text("\n".join(header + body) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


def figures(output):
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found
