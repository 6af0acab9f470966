import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SUMMARY = re.compile(r"^offset (\S+)(?: (.*?))?: (.*)$", re.M)
FIGURE = re.compile(r"(\w+)=(-?[0-9.]+(?:e[-+]?[0-9]+)?)(?=,|$)")
COMPARATORS = ["c1", "c5", "f1", "f2", "f3"]


def run_offset(root, out, *settings, cores=1):
    command = ["signoff", "sim", "signoff/varlin.toml", "offset", "--corner", "tt", "--samples", "0",
               "-j", str(cores), "--out", str(out)]
    for setting in settings:
        command += ["--at", setting]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=900)
    runs = {}
    for _, where, printed in SUMMARY.findall(done.stdout):
        plants = {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", where or "")}
        key = (plants.get("plant_c1", 0.0), plants.get("plant_f3", 0.0))
        runs[key] = {name: float(value) for name, value in FIGURE.findall(printed)}
    return done, runs


def project_copy(folder):
    for part in ("signoff", "spice", "benches"):
        shutil.copytree(ROOT / part, folder / part)
    gds = Path("build") / "layout" / "varlin_comparator_bank.gds"
    (folder / gds.parent).mkdir(parents=True)
    shutil.copy(ROOT / gds, folder / gds)
    return folder


# PLANTED OFFSETS
# One sweep plants offsets in C1 and F3 at unequal sizes and opposite signs, and serves the three
# tests below. The plants put systematic_offset out of its limit, so the run's verdict is not read.
@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    out = tmp_path_factory.mktemp("planted") / "runs"
    done, runs = run_offset(ROOT, out, "vcm=0.07", "plant_c1=0,0.0015,0.003", "plant_f3=0,-0.0015,-0.003",
                            cores=3)
    assert len(runs) == 9, done.stdout + done.stderr
    for figures in runs.values():
        assert set(figures) == {f"offset_{name}_mv" for name in COMPARATORS} | {"offset_mv", "systematic_mv"}
    return runs


def test_planted_offset_moves_its_own_comparator_by_its_amount_and_sign(planted):
    none = planted[(0.0, 0.0)]
    for name in COMPARATORS:
        assert abs(none[f"offset_{name}_mv"]) < 1.0
    up = planted[(0.003, 0.0)]
    assert abs((up["offset_c1_mv"] - none["offset_c1_mv"]) - 3.0) < 0.1
    down = planted[(0.0, -0.003)]
    assert abs((down["offset_f3_mv"] - none["offset_f3_mv"]) + 3.0) < 0.1
    for name in ["c5", "f1", "f2", "f3"]:
        assert abs(up[f"offset_{name}_mv"] - none[f"offset_{name}_mv"]) < 0.1
    for name in ["c1", "c5", "f1", "f2"]:
        assert abs(down[f"offset_{name}_mv"] - none[f"offset_{name}_mv"]) < 0.1


def test_offset_mv_is_f1(planted):
    for figures in planted.values():
        assert figures["offset_mv"] == figures["offset_f1_mv"]


def test_systematic_offset_is_the_largest_magnitude_in_either_order(planted):
    none = planted[(0.0, 0.0)]
    c1_larger = planted[(0.003, -0.0015)]
    assert c1_larger["systematic_mv"] == abs(c1_larger["offset_c1_mv"])
    assert abs(c1_larger["systematic_mv"] - abs(none["offset_c1_mv"] + 3.0)) < 0.1
    f3_larger = planted[(0.0015, -0.003)]
    assert f3_larger["systematic_mv"] == abs(f3_larger["offset_f3_mv"])
    assert abs(f3_larger["systematic_mv"] - abs(none["offset_f3_mv"] - 3.0)) < 0.1
    for figures in planted.values():
        assert figures["systematic_mv"] == max(abs(figures[f"offset_{name}_mv"]) for name in COMPARATORS)


# UNRESOLVED SEARCH
def test_strobe_that_never_fires_prints_no_offset(tmp_path):
    root = project_copy(tmp_path / "project")
    deck = root / "benches" / "offset.sp"
    text = deck.read_text()
    assert "vstrobe strobe_source 0 pulse(" in text
    deck.write_text(re.sub(r"(?m)^vstrobe strobe_source 0 pulse\(.*$", "vstrobe strobe_source 0 0", text))
    done, runs = run_offset(root, tmp_path / "runs", "vcm=0.07")
    assert all(not figures for figures in runs.values())
    assert "offset_mv=" not in done.stdout
    assert "systematic_mv=" not in done.stdout
    logs = list((tmp_path / "runs").glob("spec/offset/*/run.log"))
    assert logs and "Initial Transient Solution" in logs[0].read_text()


def test_missing_comparator_netlist_fails(tmp_path):
    root = project_copy(tmp_path / "project")
    (root / "spice" / "varlin_comparator.spice").unlink()
    done, runs = run_offset(root, tmp_path / "runs", "vcm=0.07")
    assert all(not figures for figures in runs.values())
    assert done.returncode != 0
