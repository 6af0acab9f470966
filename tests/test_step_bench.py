import math

import pytest

from benchdeck import figures, run_deck

BASE = {"vdd": 1.2, "vref": 0.5, "fake_slow": 0}


def ratio(temperature):
    rtherm = 10e3*math.exp(3950*(1/(temperature + 273.15) - 1/298.15))
    return 5.3e3/(rtherm + 5.3e3)


def step(tmp_path, tbreak, first, second, valids=2):
    params = dict(BASE, tbreak=tbreak, fake_code1=first, fake_code2=second, fake_code3=0,
                  fake_code4=0, fake_valids=valids)
    return figures(run_deck("step.sp", tmp_path, params))


# BREAKS FROM 40 C UP
# 1 mV below the break, after 0 C, is the top code of the segment below.
@pytest.mark.parametrize("tbreak, expected", [(40, 31), (60, 47), (70, 55)])
def test_below_break_known_code(tmp_path, tbreak, expected):
    found = step(tmp_path, tbreak, 0, expected)
    assert found["far_c"] == [0]
    assert found["ideal_code"] == [expected]
    assert found["code_error_lsb"] == [0]
    assert found["test_mv"][0] == pytest.approx(500*ratio(tbreak) - 1, abs=1e-3)


@pytest.mark.parametrize("second, error", [(48, 1), (46, 1), (49, 2)])
def test_below_break_both_sides(tmp_path, second, error):
    assert step(tmp_path, 60, 0, second)["code_error_lsb"] == [error]


# BREAKS UNDER 40 C
# 1 mV above the break, after 80 C, is the bottom code of the segment above.
@pytest.mark.parametrize("tbreak, expected", [(10, 8), (20, 16), (30, 24)])
def test_above_break_known_code(tmp_path, tbreak, expected):
    found = step(tmp_path, tbreak, 63, expected)
    assert found["far_c"] == [80]
    assert found["ideal_code"] == [expected]
    assert found["code_error_lsb"] == [0]
    assert found["test_mv"][0] == pytest.approx(500*ratio(tbreak) + 1, abs=1e-3)


@pytest.mark.parametrize("second, error", [(17, 1), (15, 1)])
def test_above_break_both_sides(tmp_path, second, error):
    assert step(tmp_path, 20, 63, second)["code_error_lsb"] == [error]


def test_second_conversion_is_judged(tmp_path):
    found = step(tmp_path, 60, 47, 0)
    assert found["code_error_lsb"] == [47]


@pytest.mark.parametrize("valids", [0, 1])
def test_missing_valid_gives_no_figure(tmp_path, valids):
    assert "code_error_lsb" not in step(tmp_path, 60, 0, 47, valids)
