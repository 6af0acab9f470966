import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^offset (\S+)(?: (.*?))?: offset_mv=(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.M)


def run_offset(root, out, *settings, cores=1):
    command = ["signoff", "sim", "signoff/varlin.toml", "offset", "--corner", "tt", "--samples", "0",
               "-j", str(cores), "--out", str(out)]
    for setting in settings:
        command += ["--at", setting]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=600)
    figures = {where or "": float(value) for _, where, value in FIGURE.findall(done.stdout)}
    return done, figures


def project_copy(folder):
    for part in ("signoff", "spice", "benches"):
        shutil.copytree(ROOT / part, folder / part)
    return folder


# PLANTED OFFSET
def test_planted_offset_moves_result_by_its_own_amount_and_sign(tmp_path):
    done, figures = run_offset(ROOT, tmp_path / "runs", "vcm=0.07", "vtest=-0.002,0,0.002", cores=2)
    assert done.returncode == 0, done.stdout + done.stderr
    planted = {float(re.search(r"vtest=(\S+)", where)[1]): value for where, value in figures.items()}
    low, none, high = planted[-0.002], planted[0.0], planted[0.002]
    assert abs((high - none) - 2.0) < 0.1
    assert abs((low - none) + 2.0) < 0.1
    assert abs(none) < 1.0


# UNRESOLVED SEARCH
def test_strobe_that_never_fires_prints_no_offset(tmp_path):
    root = project_copy(tmp_path / "project")
    deck = root / "benches" / "offset.sp"
    text = deck.read_text()
    assert "vstrobe strobe_source 0 pulse(" in text
    deck.write_text(re.sub(r"(?m)^vstrobe strobe_source 0 pulse\(.*$", "vstrobe strobe_source 0 0", text))
    done, figures = run_offset(root, tmp_path / "runs", "vcm=0.07")
    assert figures == {}
    assert "offset_mv=" not in done.stdout
    logs = list((tmp_path / "runs").glob("spec/offset/*/run.log"))
    assert logs and "Initial Transient Solution" in logs[0].read_text()


def test_missing_comparator_netlist_fails(tmp_path):
    root = project_copy(tmp_path / "project")
    (root / "spice" / "varlin_comparator.spice").unlink()
    done, figures = run_offset(root, tmp_path / "runs", "vcm=0.07")
    assert figures == {}
    assert done.returncode != 0
