import math

import pytest

from benchdeck import ROOT, figures, run_deck

FAKE = ROOT / "tests" / "cases" / "fake_step_macro.spice"
REFERENCES = ["c1", "c5", "coarse1", "coarse2", "coarse3", "fine1", "fine2", "fine3"]
BASE = dict({"vdd": 1.2, "vref": 0.5, "fake_half": 1, "fake_c5": 1, "fake_garble": 0,
             "fake_fine_strobe": 1, "fake_c5_strobe": 1},
            **{f"fake_lag_{name}": 0 for name in REFERENCES})


def ratio(temperature):
    rtherm = 10e3*math.exp(3950*(1/(temperature + 273.15) - 1/298.15))
    return 5.3e3/(rtherm + 5.3e3)


def edge_mv(edge):
    segment, step = divmod(edge, 8)
    low, high = ratio(10*segment), ratio(10*segment + 10)
    return 500*(low + step/8*(high - low))


def step(tmp_path, edge, first, second, valids=2, fake=FAKE, **settings):
    params = dict(BASE, edge=edge, fake_code1=first, fake_code2=second, fake_code3=0,
                  fake_code4=0, fake_valids=valids, **settings)
    return figures(run_deck("step.sp", tmp_path, params, fake))


# KNOWN CODES
# 1 mV below a break from 40 C up, after 0 C, is the top code of the segment below. 1 mV
# above a break under 40 C, after 80 C, is the bottom code of the segment above.
@pytest.mark.parametrize("edge, far, expected", [
    (32, 0, 31), (48, 0, 47), (56, 0, 55), (8, 80, 8), (16, 80, 16), (24, 80, 24)])
def test_known_code_at_a_break(tmp_path, edge, far, expected):
    found = step(tmp_path, edge, 0 if far == 0 else 63, expected)
    side = -1 if far == 0 else 1
    assert found["far_c"] == [far]
    assert found["ideal_code"] == [expected]
    assert found["code_error_lsb"] == [0]
    assert found["test_mv"][0] == pytest.approx(500*ratio(edge//8*10) + side, abs=1e-3)


# FINE EDGES
# s4 moves with the far conversion. r1 and r2 rise onto s1, s2, s5 and s6 from vl, and r3
# falls onto s3 and s7 from vu, so the point lies below the first four and above the others.
@pytest.mark.parametrize("edge, far, side, expected", [
    (60, 0, -1, 59), (4, 80, 1, 4), (29, 80, -1, 28), (30, 0, -1, 29), (31, 0, 1, 31),
    (27, 80, 1, 27), (25, 80, -1, 24), (26, 80, -1, 25)])
def test_fine_edge_side_and_code(tmp_path, edge, far, side, expected):
    found = step(tmp_path, edge, 0 if far == 0 else 63, expected)
    assert found["far_c"] == [far]
    assert found["ideal_code"] == [expected]
    assert found["code_error_lsb"] == [0]
    assert found["test_mv"][0] == pytest.approx(edge_mv(edge) + side, abs=1e-3)


@pytest.mark.parametrize("second, error", [(48, 1), (46, 1), (49, 2)])
def test_below_break_both_sides(tmp_path, second, error):
    assert step(tmp_path, 48, 0, second)["code_error_lsb"] == [error]


@pytest.mark.parametrize("second, error", [(17, 1), (15, 1)])
def test_above_break_both_sides(tmp_path, second, error):
    assert step(tmp_path, 16, 63, second)["code_error_lsb"] == [error]


def test_second_conversion_is_judged(tmp_path):
    found = step(tmp_path, 48, 47, 0)
    assert found["code_error_lsb"] == [47]


@pytest.mark.parametrize("valids", [0, 1])
def test_missing_valid_gives_no_figure(tmp_path, valids):
    assert "code_error_lsb" not in step(tmp_path, 48, 0, 47, valids)


# REFERENCE LAG
# Each sampled node is read at the rise of its own strobe against its tap at its quiet
# moment. Any other moment is 2 to 10 mV off.
@pytest.mark.parametrize("reference", REFERENCES)
@pytest.mark.parametrize("sign", [1, -1])
def test_each_lag_is_read(tmp_path, reference, sign):
    found = step(tmp_path, 48, 0, 47, **{f"fake_lag_{reference}": sign*0.4e-3})
    assert found["reference_lag_mv"][0] == pytest.approx(0.4, abs=1e-3)


def test_no_lag(tmp_path):
    assert step(tmp_path, 48, 0, 47)["reference_lag_mv"][0] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("half, c5", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_selected_taps(tmp_path, half, c5):
    found = step(tmp_path, 48, 0, 47, fake_half=half, fake_c5=c5, fake_lag_fine2=0.76e-3,
                 fake_lag_coarse3=0.3e-3)
    assert found["reference_lag_mv"][0] == pytest.approx(0.76, abs=1e-3)


@pytest.mark.parametrize("coarse, fine", [(0.3e-3, 0.6e-3), (0.6e-3, 0.3e-3)])
def test_worst_in_both_orders(tmp_path, coarse, fine):
    found = step(tmp_path, 48, 0, 47, fake_lag_coarse2=coarse, fake_lag_fine3=-fine)
    assert found["reference_lag_mv"][0] == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("settings", [{"fake_fine_strobe": 0}, {"fake_c5_strobe": 0}, {"fake_garble": 1}])
def test_missing_strobe_or_select_gives_no_lag(tmp_path, settings):
    found = step(tmp_path, 48, 0, 47, fake_lag_fine1=0.4e-3, **settings)
    assert "reference_lag_mv" not in found
    assert found["code_error_lsb"] == [0]


@pytest.mark.parametrize("node", ["xf3_inn_s", "xc5_inn_s"])
def test_missing_node_gives_no_lag(tmp_path, node):
    fake = tmp_path / "fake.spice"
    fake.write_text(FAKE.read_text().replace(f" {node} ", " renamed_node "))
    assert "reference_lag_mv" not in step(tmp_path, 48, 0, 47, fake=fake, fake_lag_fine1=0.4e-3)
