import pytest

from benchdeck import ROOT, figures, run_deck

FAKE = ROOT / "tests" / "cases" / "flow_fake_load.spice"
BASE = {"vdd": 1.2, "vref": 0.5}


def current(tmp_path, deck, supply, reference, samples=2, code=63, leak="1G", seg3_leak="1G"):
    params = dict(BASE, fake_supply=supply, fake_reference=reference, fake_samples=samples,
                  fake_code=code, fake_leak=leak, fake_seg3_leak=seg3_leak)
    return figures(run_deck(deck, tmp_path, params, fake=FAKE))


@pytest.mark.parametrize("deck", ["pd.sp", "current.sp"])
@pytest.mark.parametrize("supply, reference", [(1e-6, 0.25e-6), (0.25e-6, 1e-6)])
def test_known_current(tmp_path, deck, supply, reference):
    found = current(tmp_path, deck, supply, reference)
    assert found["current_ua"][0] == pytest.approx(1e6*(supply + reference), rel=0.01)


def test_current_window_needs_two_sample_phases(tmp_path):
    assert "current_ua" not in current(tmp_path, "current.sp", 1e-6, 1e-6, samples=1)


def test_power_down_reads_the_register_and_the_held_outputs(tmp_path):
    found = current(tmp_path, "pd.sp", 1e-6, 0.25e-6)
    assert found["code"] == [63]
    # 10 kOhm to mid-rail against 1 GOhm to ground
    assert found["held_low_v"][0] == pytest.approx(0.6, abs=1e-3)
    assert found["held_high_v"][0] == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("code", [0, 62, 31])
def test_power_down_needs_ones_in_the_register(tmp_path, code):
    found = current(tmp_path, "pd.sp", 1e-6, 0.25e-6, code=code)
    assert found["code"] == [code]
    assert "current_ua" not in found


@pytest.mark.parametrize("leak, seg3_leak", [("1G", "10k"), ("30k", "1G")])
def test_power_down_needs_every_output_at_mid_rail(tmp_path, leak, seg3_leak):
    found = current(tmp_path, "pd.sp", 1e-6, 0.25e-6, leak=leak, seg3_leak=seg3_leak)
    assert found["held_low_v"][0] < 0.5
    assert "current_ua" not in found
