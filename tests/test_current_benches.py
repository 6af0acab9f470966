import pytest

from benchdeck import ROOT, figures, run_deck

FAKE = ROOT / "tests" / "cases" / "flow_fake_load.spice"
BASE = {"vdd": 1.2, "vref": 0.5}


def current(tmp_path, deck, supply, reference, samples=2, code=63, leak="1G", seg3_leak="1G",
            seg3_level=0, held_supply=None):
    params = dict(BASE, fake_supply=supply, fake_reference=reference, fake_samples=samples,
                  fake_code=code, fake_leak=leak, fake_seg3_leak=seg3_leak,
                  fake_seg3_level=seg3_level,
                  fake_held_supply=supply if held_supply is None else held_supply)
    return figures(run_deck(deck, tmp_path, params, fake=FAKE))


@pytest.mark.parametrize("deck", ["pd.sp", "current.sp"])
@pytest.mark.parametrize("supply, reference", [(1e-6, 0.25e-6), (0.25e-6, 1e-6)])
def test_known_current(tmp_path, deck, supply, reference):
    found = current(tmp_path, deck, supply, reference)
    assert found["current_ua"][0] == pytest.approx(1e6*(supply + reference), rel=0.01)


def test_current_window_needs_two_sample_phases(tmp_path):
    assert "current_ua" not in current(tmp_path, "current.sp", 1e-6, 1e-6, samples=1)


# POWER-DOWN, TWO STATES
@pytest.mark.parametrize("clamped, held", [(0.9e-6, 0.6e-6), (0.6e-6, 0.9e-6)])
def test_power_down_takes_the_worse_state(tmp_path, clamped, held):
    found = current(tmp_path, "pd.sp", clamped, 0.25e-6, held_supply=held)
    assert found["clamped_ua"][0] == pytest.approx(1e6*clamped + 0.25, rel=0.01)
    assert found["held_ua"][0] == pytest.approx(1e6*held + 0.25, rel=0.01)
    assert found["current_ua"][0] == pytest.approx(1.15, rel=0.01)


def test_power_down_reads_the_register_and_the_outputs(tmp_path):
    found = current(tmp_path, "pd.sp", 1e-6, 0.25e-6)
    assert found["code"] == [63]
    # 1 GOhm to ground alone, then 10 kOhm to mid-rail against it
    assert found["clamped_low_v"][0] == pytest.approx(0, abs=1e-3)
    assert found["clamped_high_v"][0] == pytest.approx(0, abs=1e-3)
    assert found["held_low_v"][0] == pytest.approx(0.6, abs=1e-3)
    assert found["held_high_v"][0] == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("code", [0, 62, 31])
def test_power_down_needs_ones_in_the_register(tmp_path, code):
    found = current(tmp_path, "pd.sp", 1e-6, 0.25e-6, code=code)
    assert found["code"] == [code]
    assert "clamped_ua" not in found
    assert "held_ua" not in found
    assert "current_ua" not in found


@pytest.mark.parametrize("leak, seg3_leak", [("1G", "10k"), ("30k", "1G")])
def test_power_down_needs_every_held_output_at_mid_rail(tmp_path, leak, seg3_leak):
    found = current(tmp_path, "pd.sp", 1e-6, 0.25e-6, leak=leak, seg3_leak=seg3_leak)
    assert found["held_low_v"][0] < 0.5
    assert "held_ua" not in found
    assert "current_ua" not in found
    assert found["clamped_ua"][0] == pytest.approx(1.25, rel=0.01)


# A level through 1 GOhm holds gated_seg3 while it is left alone, and the 10 kOhm pull takes
# it to mid-rail once held. 50 mV passes and 70 mV fails the limit of 60 mV on either side.
@pytest.mark.parametrize("level, passes", [
    (0.3, False), (0.07, False), (0.05, True), (-0.05, True), (-0.07, False)])
def test_power_down_needs_every_clamped_output_near_ground(tmp_path, level, passes):
    found = current(tmp_path, "pd.sp", 1e-6, 0.25e-6, seg3_level=level)
    assert found["clamped_low_v"][0] == pytest.approx(min(level, 0), abs=1e-3)
    assert found["clamped_high_v"][0] == pytest.approx(max(level, 0), abs=1e-3)
    assert found["held_ua"][0] == pytest.approx(1.25, rel=0.01)
    assert ("clamped_ua" in found) == passes
    assert ("current_ua" in found) == passes
