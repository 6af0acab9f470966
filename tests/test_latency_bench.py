import pytest

from benchdeck import figures, run_deck

BASE = {"vdd": 1.2, "vref": 0.5}


def latency(tmp_path, codes, valids=4, slow=0):
    params = dict(BASE, fake_valids=valids, fake_slow=slow)
    params.update({f"fake_code{n}": code for n, code in enumerate(codes, start=1)})
    return figures(run_deck("latency.sp", tmp_path, params))


def test_known_latency(tmp_path):
    found = latency(tmp_path, [0, 59, 63, 4])
    assert found["latency_ns"][0] == pytest.approx(900.0, abs=0.5)


@pytest.mark.parametrize("slow", [2, 3, 4])
def test_slowest_conversion_sets_the_latency(tmp_path, slow):
    found = latency(tmp_path, [0, 59, 63, 4], slow=slow)
    assert found["latency_ns"][0] == pytest.approx(950.0, abs=0.5)


def test_first_conversion_after_reset_does_not_count(tmp_path):
    found = latency(tmp_path, [0, 59, 63, 4], slow=1)
    assert found["latency_ns"][0] == pytest.approx(900.0, abs=0.5)


@pytest.mark.parametrize("codes", [[0, 60, 63, 4], [0, 59, 63, 5], [0, 59, 62, 4], [0, 4, 63, 59]])
def test_wrong_code_gives_no_figure(tmp_path, codes):
    assert "latency_ns" not in latency(tmp_path, codes)


def test_missing_valid_gives_no_figure(tmp_path):
    assert "latency_ns" not in latency(tmp_path, [0, 59, 63, 4], valids=3)
