import pytest

from benchdeck import figures, run_deck

BASE = {"vdd": 1.2, "vref": 0.5, "fake_code2": 0, "fake_code3": 7, "fake_code4": 9, "fake_slow": 0,
        "fake_rail": 190e-9, "fake_awake": 250e-9}


def wake(tmp_path, code_after, valids=4, **timeline):
    params = dict(BASE, fake_code1=code_after, fake_valids=valids, **timeline)
    return figures(run_deck("wake.sp", tmp_path, params))


def test_known_wake(tmp_path):
    found = wake(tmp_path, 59)
    # released at 115 ns, first valid at 1280 ns
    assert found["wake_ns"][0] == pytest.approx(1165.0, abs=0.5)
    assert found["rail_lead_ns"][0] == pytest.approx(60.0, abs=1.0)


def test_late_rail_gives_a_negative_lead(tmp_path):
    found = wake(tmp_path, 59, fake_rail=300e-9, fake_awake=240e-9)
    assert found["rail_lead_ns"][0] == pytest.approx(-60.0, abs=1.0)


@pytest.mark.parametrize("code_after", [0, 58, 60])
def test_old_or_wrong_code_gives_no_figure(tmp_path, code_after):
    assert "wake_ns" not in wake(tmp_path, code_after)


def test_no_valid_after_release_gives_no_figure(tmp_path):
    assert "wake_ns" not in wake(tmp_path, 59, valids=0)
