import pytest

from benchdeck import figures, run_deck

BASE = {"vdd": 1.2, "vref": 0.5, "fake_slow": 0}


def convert(tmp_path, tsense, first, second=0, valids=1):
    params = dict(BASE, tsense=tsense, fake_code1=first, fake_code2=second, fake_code3=0, fake_code4=0, fake_valids=valids)
    return figures(run_deck("conversion.sp", tmp_path, params))


def test_known_code(tmp_path):
    found = convert(tmp_path, 46.5, 37)
    assert found["code"] == [37]
    assert found["error_c"][0] == pytest.approx(0.375, abs=1e-6)


def test_first_conversion_is_judged(tmp_path):
    found = convert(tmp_path, 46.5, 5, 37, valids=2)
    assert found["code"] == [5]
    assert found["error_c"][0] == pytest.approx(39.625, abs=1e-6)


@pytest.mark.parametrize("tsense, code, error", [(80, 63, 0.625), (0, 0, 0.625), (0, 63, 79.375), (80, 0, 79.375)])
def test_range_ends_both_ways(tmp_path, tsense, code, error):
    found = convert(tmp_path, tsense, code)
    assert found["error_c"][0] == pytest.approx(error, abs=1e-6)


def test_valid_after_the_run_gives_no_figure(tmp_path):
    # The stand-in's valid comes 50 ns late here, at 1330 ns, after the run ends.
    found = figures(run_deck("conversion.sp", tmp_path, dict(BASE, tsense=46.5, fake_code1=37, fake_code2=0,
                                                          fake_code3=0, fake_code4=0, fake_valids=1, fake_slow=1)))
    assert "error_c" not in found


def test_missing_valid_gives_no_figure(tmp_path):
    found = convert(tmp_path, 46.5, 37, valids=0)
    assert "error_c" not in found


def code_error(tmp_path, target, first, second, valids=2):
    params = dict(BASE, target=target, fake_code1=first, fake_code2=second, fake_code3=0,
                  fake_code4=0, fake_valids=valids)
    return figures(run_deck("codes.sp", tmp_path, params))


def test_exact_code(tmp_path):
    found = code_error(tmp_path, 59, 0, 59)
    assert found["code_error_lsb"] == [0]


@pytest.mark.parametrize("first, second, expected", [(59, 61, 2), (61, 59, 0), (0, 57, 2)])
def test_code_error_both_sides(tmp_path, first, second, expected):
    found = code_error(tmp_path, 59, first, second)
    assert found["code_error_lsb"] == [expected]


def test_codes_missing_valid_gives_no_figure(tmp_path):
    assert "code_error_lsb" not in code_error(tmp_path, 59, 0, 59, valids=1)
