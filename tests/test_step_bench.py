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


# KNOWN CODES
# 1 mV below a break from 40 C up, after 0 C, is the top code of the segment below. 1 mV
# above a break under 40 C, after 80 C, is the bottom code of the segment above.
@pytest.mark.parametrize("tbreak, far, expected", [
    (40, 0, 31), (60, 0, 47), (70, 0, 55), (10, 80, 8), (20, 80, 16), (30, 80, 24)])
def test_known_code(tmp_path, tbreak, far, expected):
    found = step(tmp_path, tbreak, 0 if far == 0 else 63, expected)
    side = -1 if far == 0 else 1
    assert found["far_c"] == [far]
    assert found["ideal_code"] == [expected]
    assert found["code_error_lsb"] == [0]
    assert found["test_mv"][0] == pytest.approx(500*ratio(tbreak) + side, abs=1e-3)


@pytest.mark.parametrize("second, error", [(48, 1), (46, 1), (49, 2)])
def test_below_break_both_sides(tmp_path, second, error):
    assert step(tmp_path, 60, 0, second)["code_error_lsb"] == [error]


@pytest.mark.parametrize("second, error", [(17, 1), (15, 1)])
def test_above_break_both_sides(tmp_path, second, error):
    assert step(tmp_path, 20, 63, second)["code_error_lsb"] == [error]


def test_second_conversion_is_judged(tmp_path):
    found = step(tmp_path, 60, 47, 0)
    assert found["code_error_lsb"] == [47]


@pytest.mark.parametrize("valids", [0, 1])
def test_missing_valid_gives_no_figure(tmp_path, valids):
    assert "code_error_lsb" not in step(tmp_path, 60, 0, 47, valids)
