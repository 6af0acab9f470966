import pytest

from benchdeck import ROOT, figures, run_deck

FAKE = ROOT / "tests" / "cases" / "flow_fake_load.spice"
BASE = {"vdd": 1.2, "vref": 0.5}


def current(tmp_path, deck, supply, reference, samples=2):
    params = dict(BASE, fake_supply=supply, fake_reference=reference, fake_samples=samples)
    return figures(run_deck(deck, tmp_path, params, fake=FAKE))


@pytest.mark.parametrize("deck", ["pd.sp", "current.sp"])
@pytest.mark.parametrize("supply, reference", [(1e-6, 0.25e-6), (0.25e-6, 1e-6)])
def test_known_current(tmp_path, deck, supply, reference):
    found = current(tmp_path, deck, supply, reference)
    assert found["current_ua"][0] == pytest.approx(1e6*(supply + reference), rel=0.01)


def test_current_window_needs_two_sample_phases(tmp_path):
    assert "current_ua" not in current(tmp_path, "current.sp", 1e-6, 1e-6, samples=1)
