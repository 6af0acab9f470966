import pytest

from benchdeck import figures, run_deck

BASE = {"vdd": 1.2, "vref": 0.5, "fake_code1": 0, "fake_code3": 7, "fake_code4": 9, "fake_slow": 0}


def wake(tmp_path, code_after, valids=4):
    params = dict(BASE, fake_code2=code_after, fake_valids=valids)
    return figures(run_deck("wake.sp", tmp_path, params))


def test_known_wake(tmp_path):
    found = wake(tmp_path, 59)
    assert found["wake_ns"][0] == pytest.approx(270.0, abs=0.5)


@pytest.mark.parametrize("code_after", [0, 58, 60])
def test_old_or_wrong_code_gives_no_figure(tmp_path, code_after):
    assert "wake_ns" not in wake(tmp_path, code_after)


def test_no_valid_after_release_gives_no_figure(tmp_path):
    assert "wake_ns" not in wake(tmp_path, 59, valids=1)
