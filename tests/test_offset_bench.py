import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benchdeck import figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
SUMMARY = re.compile(r"^offset (\S+)(?: (.*?))?: (.*)$", re.M)
FIGURE = re.compile(r"(\w+)=(-?[0-9.]+(?:e[-+]?[0-9]+)?)(?=,|$)")
COMPARATORS = ["c1", "c5", "f1", "f2", "f3"]
FAKE_BANK = ROOT / "tests" / "cases" / "fake_offset_bank.spice"

# The last interval of each search is 250 uV wide, so a threshold lies within 125 uV of its
# centre.
RESOLUTION_MV = 0.13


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
                            cores=2)
    assert len(runs) == 9, done.stdout + done.stderr
    expected = {f"offset_{name}_{which}" for name in COMPARATORS for which in ("mv", "after_low_mv", "after_high_mv")}
    for found in runs.values():
        assert set(found) == expected | {"offset_mv", "systematic_mv", "hysteresis_mv"}
    return runs


def test_planted_offset_moves_its_own_comparator_by_its_amount_and_sign(planted):
    none = planted[(0.0, 0.0)]
    for name in COMPARATORS:
        assert abs(none[f"offset_{name}_mv"]) < 1.0
    up = planted[(0.003, 0.0)]
    assert abs((up["offset_c1_mv"] - none["offset_c1_mv"]) - 3.0) < 2 * RESOLUTION_MV
    down = planted[(0.0, -0.003)]
    assert abs((down["offset_f3_mv"] - none["offset_f3_mv"]) + 3.0) < 2 * RESOLUTION_MV
    for name in ["c5", "f1", "f2", "f3"]:
        assert abs(up[f"offset_{name}_mv"] - none[f"offset_{name}_mv"]) < 2 * RESOLUTION_MV
    for name in ["c1", "c5", "f1", "f2"]:
        assert abs(down[f"offset_{name}_mv"] - none[f"offset_{name}_mv"]) < 2 * RESOLUTION_MV


def test_offset_mv_is_f1(planted):
    for found in planted.values():
        assert found["offset_mv"] == found["offset_f1_mv"]


def largest_threshold(found, name):
    return max(abs(found[f"offset_{name}_after_low_mv"]), abs(found[f"offset_{name}_after_high_mv"]))


def test_systematic_offset_is_the_largest_magnitude_in_either_order(planted):
    none = planted[(0.0, 0.0)]
    c1_larger = planted[(0.003, -0.0015)]
    assert c1_larger["systematic_mv"] == largest_threshold(c1_larger, "c1")
    assert abs(c1_larger["systematic_mv"] - abs(none["offset_c1_mv"] + 3.0)) < 2 * RESOLUTION_MV + none["hysteresis_mv"]
    f3_larger = planted[(0.0015, -0.003)]
    assert f3_larger["systematic_mv"] == largest_threshold(f3_larger, "f3")
    assert abs(f3_larger["systematic_mv"] - abs(none["offset_f3_mv"] - 3.0)) < 2 * RESOLUTION_MV + none["hysteresis_mv"]
    for found in planted.values():
        assert found["systematic_mv"] == max(largest_threshold(found, name) for name in COMPARATORS)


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


# THRESHOLDS AFTER EACH DECISION
# A stand-in bank with a known offset and hysteresis for each comparator. Its threshold is the
# offset plus half the hysteresis after a low decision and minus half after a high one.


def fake_offsets(tmp_path, offsets, hysteresis, dead=0):
    params = {"vdd": 1.2, "vref": 0.5, "fake_dead": dead}
    for name in COMPARATORS:
        params[f"fake_offset_{name}"] = offsets[name] * 1e-3
        params[f"fake_hysteresis_{name}"] = hysteresis[name] * 1e-3
    return figures(run_deck("offset.sp", tmp_path, params, fake=FAKE_BANK))


# The offsets lie off the grid of the search, so that no trial lands on a threshold.
KNOWN_OFFSETS = {"c1": 1.03, "c5": -2.04, "f1": 0.47, "f2": 2.96, "f3": -3.98}
KNOWN_HYSTERESIS = {"c1": 0.0, "c5": 0.4, "f1": -0.3, "f2": 0.8, "f3": 0.2}


def test_known_thresholds_after_each_decision(tmp_path):
    found = fake_offsets(tmp_path, KNOWN_OFFSETS, KNOWN_HYSTERESIS)
    for name in COMPARATORS:
        offset, hysteresis = KNOWN_OFFSETS[name], KNOWN_HYSTERESIS[name]
        assert found[f"offset_{name}_after_low_mv"] == [pytest.approx(offset + hysteresis / 2, abs=RESOLUTION_MV)]
        assert found[f"offset_{name}_after_high_mv"] == [pytest.approx(offset - hysteresis / 2, abs=RESOLUTION_MV)]
        assert found[f"offset_{name}_mv"] == [pytest.approx(offset, abs=RESOLUTION_MV)]
    assert found["offset_mv"] == found["offset_f1_mv"]
    assert found["hysteresis_mv"] == [pytest.approx(0.8, abs=2 * RESOLUTION_MV)]
    assert found["systematic_mv"] == [pytest.approx(4.08, abs=RESOLUTION_MV)]


@pytest.mark.parametrize("hysteresis_f3, systematic", [(0.8, 4.38), (-0.8, 4.38), (0.5, 4.23)])
def test_systematic_offset_takes_the_worse_threshold_of_either_decision(tmp_path, hysteresis_f3, systematic):
    found = fake_offsets(tmp_path, KNOWN_OFFSETS, dict(KNOWN_HYSTERESIS, f3=hysteresis_f3))
    assert found["systematic_mv"] == [pytest.approx(systematic, abs=RESOLUTION_MV)]
    assert found["offset_f3_mv"] == [pytest.approx(-3.98, abs=RESOLUTION_MV)]


@pytest.mark.parametrize("larger", ["c1", "f3"])
def test_hysteresis_is_the_largest_of_the_five(tmp_path, larger):
    hysteresis = dict(KNOWN_HYSTERESIS, **{larger: -0.9})
    found = fake_offsets(tmp_path, KNOWN_OFFSETS, hysteresis)
    assert found["hysteresis_mv"] == [pytest.approx(0.9, abs=2 * RESOLUTION_MV)]


def test_no_hysteresis_gives_equal_thresholds(tmp_path):
    found = fake_offsets(tmp_path, KNOWN_OFFSETS, dict.fromkeys(COMPARATORS, 0.0))
    for name in COMPARATORS:
        assert found[f"offset_{name}_after_low_mv"] == found[f"offset_{name}_after_high_mv"]
    assert found["hysteresis_mv"] == [0]


@pytest.mark.parametrize("hysteresis", [1.5, -1.5])
def test_hysteresis_beyond_the_search_gives_no_bank_figures(tmp_path, hysteresis):
    found = fake_offsets(tmp_path, KNOWN_OFFSETS, dict(KNOWN_HYSTERESIS, f2=hysteresis))
    assert "offset_f2_mv" not in found
    assert "systematic_mv" not in found
    assert found["offset_f1_mv"] == [pytest.approx(0.47, abs=RESOLUTION_MV)]


@pytest.mark.parametrize("dead", [1, 3, 5], ids=["c1", "f1", "f3"])
def test_comparator_that_never_decides_gives_no_bank_figures(tmp_path, dead):
    found = fake_offsets(tmp_path, KNOWN_OFFSETS, KNOWN_HYSTERESIS, dead=dead)
    name = COMPARATORS[dead - 1]
    assert f"offset_{name}_mv" not in found
    assert "systematic_mv" not in found
    assert "hysteresis_mv" not in found
    assert ("offset_mv" in found) == (name != "f1")


# THRESHOLDS BEYOND THE FIRST WINDOW
# The first window is +-8 mV. Each offset below lies off the grid of the search.
@pytest.mark.parametrize("offsets", [
    {"c1": 11.3, "c5": -2.04, "f1": 0.47, "f2": 2.96, "f3": -12.7},
    {"c1": -12.7, "c5": -2.04, "f1": 0.47, "f2": 2.96, "f3": 11.3},
    {"c1": 7.95, "c5": 26.1, "f1": -30.6, "f2": -7.95, "f3": -23.8},
], ids=["one_out", "one_out_swapped", "two_out"])
def test_threshold_beyond_the_first_window_is_found(tmp_path, offsets):
    found = fake_offsets(tmp_path, offsets, KNOWN_HYSTERESIS)
    for name in COMPARATORS:
        assert found[f"offset_{name}_mv"] == [pytest.approx(offsets[name], abs=RESOLUTION_MV)]
    largest = max(abs(offsets[name]) + abs(KNOWN_HYSTERESIS[name]) / 2 for name in COMPARATORS)
    assert found["systematic_mv"] == [pytest.approx(largest, abs=RESOLUTION_MV)]
    assert found["offset_mv"] == found["offset_f1_mv"]


@pytest.mark.parametrize("offset", [45.0, -45.0])
def test_threshold_beyond_the_reach_gives_no_bank_figures(tmp_path, offset):
    found = fake_offsets(tmp_path, dict(KNOWN_OFFSETS, f2=offset), KNOWN_HYSTERESIS)
    assert "offset_f2_mv" not in found
    assert "systematic_mv" not in found
    assert found["offset_c1_mv"] == [pytest.approx(1.03, abs=RESOLUTION_MV)]
