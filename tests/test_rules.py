import collections
import re
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules" / "varlin_rules.drc"
TOP = "rules_case"
RULES = {"LU.b", "TM2.bR"} | {f"M{level}.{kind}" for level in range(1, 6) for kind in "ef"}
PITCH = 300.0

ACTIV, PSD, NSD_BLOCK, NWELL = (1, 0), (14, 0), (7, 21), (31, 0)
METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOP_METAL2, IND = (134, 0), (27, 0)
NUMBER = r"-?\d+(?:\.\d*)?(?:e[-+]?\d+)?"


# CASE GEOMETRY
def beside(layer, width, space, run, neighbour=0.2):
    """A line of the given width and, at the given space, a narrower neighbour that runs beside it."""
    return [(layer, (0, 0, width, run + 10)), (layer, (width + space, 5, width + space + neighbour, 5 + run))]


def tie_and_n_plus(dx, dy):
    """A 1 um substrate tie at the origin and a 1 um N+ square whose far corner lies (dx, dy) from the tie's."""
    return [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.1, -0.1, 1.1, 1.1)), (ACTIV, (dx, dy, 1 + dx, 1 + dy))]


def tie_ring(hole):
    """A 1 um wide substrate tie ring round a square hole, with a 2 um N+ square at its centre."""
    outer = hole + 2
    middle = outer / 2
    ring = [(0, 0, outer, 1), (0, outer - 1, outer, outer), (0, 1, 1, outer - 1), (outer - 1, 1, outer, outer - 1)]
    shapes = [(ACTIV, box) for box in ring]
    shapes += [(PSD, (left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)) for left, bottom, right, top in ring]
    return shapes + [(ACTIV, (middle - 1, middle - 1, middle + 1, middle + 1))]


LEGAL = {
    "m1_wide_at_its_space": (beside(METALS[1], 0.5, 0.22, 2), {}),
    "m2_wide_at_its_space": (beside(METALS[2], 0.5, 0.24, 2), {}),
    "m3_wide_at_its_space": (beside(METALS[3], 0.5, 0.24, 2), {}),
    "m4_wide_at_its_space": (beside(METALS[4], 0.5, 0.24, 2), {}),
    "m5_wide_at_its_space": (beside(METALS[5], 0.5, 0.24, 2), {}),
    "m1_very_wide_at_its_space": (beside(METALS[1], 12, 0.6, 12), {}),
    "m4_very_wide_at_its_space": (beside(METALS[4], 12, 0.6, 12), {}),
    "top_metal2_wide_at_its_space": (beside(TOP_METAL2, 6, 5, 60, neighbour=2), {}),
    "m1_width_at_threshold": (beside(METALS[1], 0.30, 0.21, 2), {}),
    "m1_run_at_threshold": (beside(METALS[1], 0.5, 0.21, 1.0), {}),
    "m2_width_at_threshold": (beside(METALS[2], 0.39, 0.23, 2), {}),
    "m2_run_at_threshold": (beside(METALS[2], 0.5, 0.23, 1.0), {}),
    "m1_very_wide_width_at_threshold": (beside(METALS[1], 10.0, 0.59, 12), {}),
    "m1_very_wide_run_at_threshold": (beside(METALS[1], 12, 0.59, 10.0), {}),
    "m3_very_wide_width_at_threshold": (beside(METALS[3], 10.0, 0.59, 12), {}),
    "m3_very_wide_run_at_threshold": (beside(METALS[3], 12, 0.59, 10.0), {}),
    "top_metal2_width_at_threshold": (beside(TOP_METAL2, 5.0, 4.99, 60, neighbour=2), {}),
    "top_metal2_run_at_threshold": (beside(TOP_METAL2, 6, 4.99, 50.0, neighbour=2), {}),
    "top_metal2_wide_inside_inductor": (beside(TOP_METAL2, 6, 4.99, 60, neighbour=2) + [(IND, (-1, -1, 7, 71))], {}),
    "n_plus_within_reach": (tie_and_n_plus(19.9, 0), {}),
    "n_plus_within_reach_diagonally": (tie_and_n_plus(19.9 / 2 ** 0.5, 19.9 / 2 ** 0.5), {}),
    "n_plus_far_inside_nwell": (tie_and_n_plus(40, 0) + [(NWELL, (30, -10, 60, 20))], {}),
    "n_plus_far_under_nsd_block": (tie_and_n_plus(40, 0) + [(NSD_BLOCK, (40, 0, 43, 3))], {}),
    "p_plus_far_from_a_tie": (tie_and_n_plus(40, 0) + [(PSD, (40, 0, 43, 3))], {}),
    "n_plus_inside_a_small_tie_ring": (tie_ring(38), {}),
}

BROKEN = {
    "m1_wide_under_its_space": (beside(METALS[1], 0.5, 0.21, 2), {"M1.e": 1}),
    "m2_wide_under_its_space": (beside(METALS[2], 0.5, 0.23, 2), {"M2.e": 1}),
    "m3_wide_under_its_space": (beside(METALS[3], 0.5, 0.23, 2), {"M3.e": 1}),
    "m4_wide_under_its_space": (beside(METALS[4], 0.5, 0.23, 2), {"M4.e": 1}),
    "m5_wide_under_its_space": (beside(METALS[5], 0.5, 0.23, 2), {"M5.e": 1}),
    "m1_very_wide_under_its_space": (beside(METALS[1], 12, 0.59, 12), {"M1.f": 1}),
    "m2_very_wide_under_its_space": (beside(METALS[2], 12, 0.59, 12), {"M2.f": 1}),
    "m3_very_wide_under_its_space": (beside(METALS[3], 12, 0.59, 12), {"M3.f": 1}),
    "m4_very_wide_under_its_space": (beside(METALS[4], 12, 0.59, 12), {"M4.f": 1}),
    "m5_very_wide_under_its_space": (beside(METALS[5], 12, 0.59, 12), {"M5.f": 1}),
    "top_metal2_wide_under_its_space": (beside(TOP_METAL2, 6, 4.99, 60, neighbour=2), {"TM2.bR": 1}),
    "m1_width_over_threshold": (beside(METALS[1], 0.31, 0.21, 2), {"M1.e": 1}),
    "m1_run_over_threshold": (beside(METALS[1], 0.5, 0.21, 1.01), {"M1.e": 1}),
    "m2_width_over_threshold": (beside(METALS[2], 0.40, 0.23, 2), {"M2.e": 1}),
    "m2_run_over_threshold": (beside(METALS[2], 0.5, 0.23, 1.01), {"M2.e": 1}),
    "m1_very_wide_width_over_threshold": (beside(METALS[1], 10.01, 0.59, 12), {"M1.f": 1}),
    "m1_very_wide_run_over_threshold": (beside(METALS[1], 12, 0.59, 10.01), {"M1.f": 1}),
    "m3_very_wide_width_over_threshold": (beside(METALS[3], 10.01, 0.59, 12), {"M3.f": 1}),
    "m3_very_wide_run_over_threshold": (beside(METALS[3], 12, 0.59, 10.01), {"M3.f": 1}),
    "top_metal2_width_over_threshold": (beside(TOP_METAL2, 5.01, 4.99, 60, neighbour=2), {"TM2.bR": 1}),
    "top_metal2_run_over_threshold": (beside(TOP_METAL2, 6, 4.99, 50.01, neighbour=2), {"TM2.bR": 1}),
    "n_plus_out_of_reach": (tie_and_n_plus(20.1, 0), {"LU.b": 1}),
    "n_plus_out_of_reach_diagonally": (tie_and_n_plus(20.1 / 2 ** 0.5, 20.1 / 2 ** 0.5), {"LU.b": 1}),
    "n_plus_with_no_tie": ([(ACTIV, (0, 0, 2, 2))], {"LU.b": 1}),
    "n_plus_inside_a_large_tie_ring": (tie_ring(44), {"LU.b": 1}),
}


# LAYOUT AND RUN
def write_layout(path, cases, top=TOP):
    """Each case in a slot of its own, PITCH apart along x. Returns the slot names in order."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for slot, (shapes, _) in enumerate(cases.values()):
        for (layer, datatype), box in shapes:
            cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box).moved(slot * PITCH, 0))
    layout.write(str(path))
    return list(cases)


def run_rules(folder, layout, top=TOP, report=True):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "report.lyrdb"
    command = ["klayout", "-b", "-r", str(SCRIPT), "-rd", f"input={layout}", "-rd", f"top_cell={top}"]
    if report:
        command += ["-rd", f"report={path}"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    return done, path


def read_report(path):
    """The declared categories, and each marker as (category, its points in um)."""
    root = ElementTree.parse(path).getroot()
    declared = {entry.findtext("name") for entry in root.iterfind("categories/category")}
    markers = []
    for item in root.iterfind("items/item"):
        text = " ".join(value.text or "" for value in item.iterfind("values/value"))
        points = [(float(x), float(y)) for x, y in re.findall(rf"({NUMBER}),({NUMBER})", text)]
        assert points, text
        markers.append((item.findtext("category").strip("'\""), points))
    return root.findtext("top-cell"), declared, markers


def by_slot(markers, names):
    found = {name: collections.Counter() for name in names}
    for rule, points in markers:
        slots = {int(x // PITCH) for x, _ in points}
        assert len(slots) == 1, (rule, points)
        found[names[slots.pop()]][rule] += 1
    return found


# CLEAN LAYOUT
def test_clean_layout_has_no_marker_and_declares_every_rule(tmp_path):
    write_layout(tmp_path / "clean.gds", LEGAL)
    done, report = run_rules(tmp_path, tmp_path / "clean.gds")
    assert done.returncode == 0, done.stdout + done.stderr
    top, declared, markers = read_report(report)
    assert top == TOP
    assert declared == RULES
    assert markers == []


# EACH CASE
# Every case shares one run, since starting KLayout takes longer than checking all of them.
@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    names = write_layout(folder / "cases.gds", LEGAL | BROKEN)
    done, report = run_rules(folder, folder / "cases.gds")
    assert done.returncode == 0, done.stdout + done.stderr
    return by_slot(read_report(report)[2], names)


@pytest.mark.parametrize("name", list(LEGAL) + list(BROKEN))
def test_markers_of_each_case(cases, name):
    assert dict(cases[name]) == (LEGAL | BROKEN)[name][1]


def test_far_part_of_a_long_n_plus_strip_is_marked_from_20_um(tmp_path):
    strip = {"strip": ([(ACTIV, (0, 0, 1, 1)), (PSD, (-0.1, -0.1, 1.1, 1.1)), (ACTIV, (6, 0, 40, 1))], {})}
    write_layout(tmp_path / "strip.gds", strip)
    done, report = run_rules(tmp_path, tmp_path / "strip.gds")
    assert done.returncode == 0, done.stdout + done.stderr
    _, _, markers = read_report(report)
    assert [rule for rule, _ in markers] == ["LU.b"]
    xs = [x for x, _ in markers[0][1]]
    # The tie's right edge is at 1 um, so the far part starts at 21 um and ends with the strip.
    assert min(xs) == pytest.approx(21.0, abs=0.01)
    assert max(xs) == pytest.approx(40.0, abs=0.001)


def test_relative_report_path_lands_in_the_working_folder(tmp_path):
    (tmp_path / "layouts").mkdir()
    write_layout(tmp_path / "layouts" / "one.gds", {"one": BROKEN["m1_wide_under_its_space"]})
    command = ["klayout", "-b", "-r", str(SCRIPT), "-rd", "input=layouts/one.gds", "-rd", f"top_cell={TOP}",
               "-rd", "report=found.lyrdb"]
    done = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert [rule for rule, _ in read_report(tmp_path / "found.lyrdb")[2]] == ["M1.e"]
    assert not (tmp_path / "layouts" / "found.lyrdb").exists()


# INPUT THAT CANNOT BE CHECKED
def test_missing_layout_fails(tmp_path):
    done, report = run_rules(tmp_path, tmp_path / "absent.gds")
    assert done.returncode != 0
    assert not report.exists()


def test_garbled_layout_fails(tmp_path):
    (tmp_path / "garbled.gds").write_bytes(bytes(range(256)) * 8)
    done, report = run_rules(tmp_path, tmp_path / "garbled.gds")
    assert done.returncode != 0
    assert not report.exists()


def test_truncated_layout_fails(tmp_path):
    write_layout(tmp_path / "whole.gds", {"one": BROKEN["m1_wide_under_its_space"]})
    whole = (tmp_path / "whole.gds").read_bytes()
    (tmp_path / "cut.gds").write_bytes(whole[: len(whole) // 2])
    done, report = run_rules(tmp_path, tmp_path / "cut.gds")
    assert done.returncode != 0
    assert not report.exists()


def test_absent_top_cell_fails(tmp_path):
    write_layout(tmp_path / "other.gds", {"one": BROKEN["m1_wide_under_its_space"]}, top="other_cell")
    done, report = run_rules(tmp_path, tmp_path / "other.gds")
    assert done.returncode != 0
    assert not report.exists()


def test_empty_top_cell_fails(tmp_path):
    write_layout(tmp_path / "empty.gds", {})
    done, report = run_rules(tmp_path, tmp_path / "empty.gds")
    assert done.returncode != 0
    assert not report.exists()


def test_run_without_a_report_path_fails(tmp_path):
    write_layout(tmp_path / "one.gds", {"one": BROKEN["m1_wide_under_its_space"]})
    done, _ = run_rules(tmp_path, tmp_path / "one.gds", report=False)
    assert done.returncode != 0
    assert "report" in done.stdout + done.stderr


# MARKER COUNT
COUNT = ROOT / "layout" / "rules" / "count_markers.py"


def count_markers(path):
    return subprocess.run(["python3", str(COUNT), str(path)], capture_output=True, text=True, timeout=60)


def test_count_of_a_clean_report_passes(tmp_path):
    write_layout(tmp_path / "clean.gds", LEGAL)
    _, report = run_rules(tmp_path, tmp_path / "clean.gds")
    done = count_markers(report)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.strip().endswith(": 0 markers")


def test_count_of_a_marked_report_fails_with_every_marker(tmp_path):
    write_layout(tmp_path / "cases.gds", LEGAL | BROKEN)
    _, report = run_rules(tmp_path, tmp_path / "cases.gds")
    expected = len(read_report(report)[2])
    assert expected > 1
    done = count_markers(report)
    assert done.returncode == 1
    assert done.stdout.strip().endswith(f": {expected} markers")


def test_count_of_a_missing_report_fails(tmp_path):
    assert count_markers(tmp_path / "absent.lyrdb").returncode == 2


def test_count_of_a_garbled_report_fails(tmp_path):
    report = tmp_path / "garbled.lyrdb"
    report.write_text("<report-database><items><item>")
    assert count_markers(report).returncode == 2


def test_count_of_other_xml_fails(tmp_path):
    report = tmp_path / "other.lyrdb"
    report.write_text("<layout><items/></layout>")
    assert count_markers(report).returncode == 2


def test_count_of_a_report_without_items_fails(tmp_path):
    report = tmp_path / "no_items.lyrdb"
    report.write_text("<report-database><categories/></report-database>")
    assert count_markers(report).returncode == 2
