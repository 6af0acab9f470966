import pytest

from benchdeck import ROOT, figures, run_deck

FAKE = ROOT / "tests" / "cases" / "fake_wake_macro.spice"

# Releases at 124.5 and 377.1 ns
TIMELINE = {"fake_rail1": 145e-9, "fake_awake1": 157e-9,
            "fake_rail2": 400e-9, "fake_awake2": 470e-9, "fake_valid": 1532e-9}


def wake(tmp_path, deck="wake.sp", **changes):
    params = dict({"vdd": 1.2, "vref": 0.5, "fake_rail_down": 1, "fake_code": 59}, **TIMELINE)
    params.update(changes)
    return figures(run_deck(deck, tmp_path, params, fake=FAKE))


def test_known_figures(tmp_path):
    found = wake(tmp_path)
    # 1062 ns from the last awake to valid, added to the runt release's own awake
    assert found["wake_runt_ns"][0] == pytest.approx(32.5 + 1062, abs=0.5)
    assert found["wake_low_ns"][0] == pytest.approx(1154.9, abs=0.5)
    assert found["rail_lead_runt_ns"][0] == pytest.approx(12.0, abs=0.5)
    assert found["rail_lead_low_ns"][0] == pytest.approx(70.0, abs=0.5)
    assert found["wake_ns"] == [pytest.approx(1154.9, abs=0.5)]
    assert found["rail_lead_ns"] == [pytest.approx(12.0, abs=0.5)]
    assert "wake_early_ns" not in found


@pytest.mark.parametrize("changes, worst", [
    ({}, 1154.9),
    ({"fake_awake2": 410e-9, "fake_awake1": 170e-9}, 45.5 + 1122),
    ({"fake_awake2": 410e-9, "fake_awake1": 190e-9}, 65.5 + 1122),
])
def test_longer_wake_of_the_two(tmp_path, changes, worst):
    assert wake(tmp_path, **changes)["wake_ns"] == [pytest.approx(worst, abs=0.5)]


@pytest.mark.parametrize("changes, least", [
    ({"fake_rail1": 150e-9}, 7.0),
    ({"fake_rail2": 463e-9}, 7.0),
    ({"fake_rail1": 140e-9, "fake_rail2": 460e-9}, 10.0),
    ({"fake_rail1": 140e-9, "fake_awake2": 405e-9}, 5.0),
])
def test_shorter_rail_lead_of_the_two(tmp_path, changes, least):
    assert wake(tmp_path, **changes)["rail_lead_ns"] == [pytest.approx(least, abs=0.5)]


def test_late_rail_gives_a_negative_lead(tmp_path):
    assert wake(tmp_path, fake_rail1=165e-9)["rail_lead_ns"] == [pytest.approx(-8.0, abs=0.5)]


@pytest.mark.parametrize("code", [0, 58, 60])
def test_old_or_wrong_code_gives_no_figure(tmp_path, code):
    found = wake(tmp_path, fake_code=code)
    assert "wake_ns" not in found
    assert "rail_lead_ns" not in found


@pytest.mark.parametrize("changes", [
    {"fake_valid": 1.0},
    {"fake_awake1": 1.0},
    {"fake_awake1": 210e-9},
    {"fake_rail2": 1.0},
    {"fake_rail_down": 0},
])
def test_missing_edge_or_raised_rail_gives_no_figure(tmp_path, changes):
    found = wake(tmp_path, **changes)
    assert "wake_ns" not in found
    assert "rail_lead_ns" not in found


def test_runt_release_with_clk_low_gives_no_figure(tmp_path):
    # Released 3 ns after the clk fall instead of before it.
    text = (ROOT / "benches" / "wake.sp").read_text()
    line = next(line for line in text.splitlines() if line.startswith(".param runt_lead ="))
    deck = tmp_path / "wake_late.sp"
    deck.write_text(text.replace(line, ".param runt_lead = -3n"))
    found = wake(tmp_path, deck=str(deck), fake_rail1=150e-9, fake_awake1=190e-9)
    assert "rail_lead_runt_ns" not in found
    assert "wake_ns" not in found
