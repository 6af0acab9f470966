import math

import pytest

from benchdeck import figures, run_deck

BASE = {"vdd": 1.2, "vref": 0.5, "fake_slow": 0}


def ratio(temperature):
    rtherm = 10e3*math.exp(3950*(1/(temperature + 273.15) - 1/298.15))
    return 5.3e3/(rtherm + 5.3e3)


def first_code(tmp_path, tbreak, code, valids=1, slow=0):
    params = dict(BASE, tbreak=tbreak, fake_code1=code, fake_code2=0, fake_code3=0,
                  fake_code4=0, fake_valids=valids, fake_slow=slow)
    return figures(run_deck("sleep_step.sp", tmp_path, params))


# SIDE AND IDEAL CODE
# The flash references rise onto the taps after a sleep, so the point is 1 mV below each
# break and reads the top code of the segment below. t4 falls from vref, so at 40 C the
# point is 1 mV above and reads the bottom code of the upper half.
@pytest.mark.parametrize("tbreak, side, expected", [
    (10, -1, 7), (20, -1, 15), (30, -1, 23), (40, 1, 32), (50, -1, 39), (60, -1, 47),
    (70, -1, 55)])
def test_known_code(tmp_path, tbreak, side, expected):
    found = first_code(tmp_path, tbreak, expected)
    assert found["test_mv"][0] == pytest.approx(500*ratio(tbreak) + side, abs=1e-3)
    assert found["ideal_code"] == [expected]
    assert found["code"] == [expected]
    assert found["code_error_lsb"] == [0]


@pytest.mark.parametrize("tbreak, code, error", [
    (60, 48, 1), (60, 46, 1), (60, 49, 2), (40, 31, 1), (40, 33, 1), (40, 29, 3)])
def test_off_code_both_sides(tmp_path, tbreak, code, error):
    assert first_code(tmp_path, tbreak, code)["code_error_lsb"] == [error]


def test_missing_valid_gives_no_figure(tmp_path):
    found = first_code(tmp_path, 60, 47, valids=0)
    assert "code" not in found
    assert "code_error_lsb" not in found


# A valid 50 ns late has its code read after the run ends.
def test_valid_after_the_run_gives_no_figure(tmp_path):
    assert "code_error_lsb" not in first_code(tmp_path, 60, 47, slow=1)
