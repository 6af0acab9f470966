import math

import pytest

from benchdeck import ROOT, figures, run_deck

FAKE = ROOT / "tests" / "cases" / "fake_ladders.spice"
VREF = 0.5


def bridge(celsius):
    rtherm = 10e3 * math.exp(3950 * (1 / (celsius + 273.15) - 1 / 298.15))
    return VREF * 5.3e3 / (rtherm + 5.3e3)


def expected(taps, on, sub):
    """Worst shift of S1 or S7 in C, from two ideal taps behind their resistances."""
    worst = 0
    for k in range(8):
        span = bridge(10 * k + 10) - bridge(10 * k)
        current = span / (taps[k] + taps[k + 1] + sub + 2 * on)
        low, high = current * taps[k], -current * taps[k + 1]
        slope = span / 10
        worst = max(worst, abs(0.875 * low + 0.125 * high) / slope, abs(0.125 * low + 0.875 * high) / slope)
    return worst


def loading(tmp_path, taps, on=10, sub=250e3, offset=0):
    params = {"vdd": 1.2, "vref": VREF, "fake_on": on, "fake_sub": sub, "fake_offset": offset}
    params.update({f"fake_tap{k}": value for k, value in enumerate(taps)})
    return figures(run_deck("loading.sp", tmp_path, params, fake=FAKE))


def test_known_load(tmp_path):
    # 0.75 x 1 kOhm x 10 C / (2 kOhm + 250 kOhm + 20 Ohm), the same in every segment
    found = loading(tmp_path, [1e3] * 9)
    assert found["error_c"][-1] == pytest.approx(0.029759, rel=0.01)


def test_load_doubles_with_a_quarter_of_the_sub_ladder(tmp_path):
    found = loading(tmp_path, [1e3] * 9, sub=61e3)
    assert found["error_c"][-1] == pytest.approx(expected([1e3] * 9, 10, 61e3), rel=0.01)
    assert found["error_c"][-1] > 3.5 * 0.029759


@pytest.mark.parametrize("weak_tap, worst_segment", [(0, 0), (8, 7)])
def test_worst_segment_at_either_end(tmp_path, weak_tap, worst_segment):
    taps = [1e3] * 9
    taps[weak_tap] = 5e3
    found = loading(tmp_path, taps)
    assert found["error_c"][-1] == pytest.approx(expected(taps, 10, 250e3), rel=0.01)
    assert found["worst_segment"][-1] == worst_segment


def test_taps_off_the_bridge_give_no_figure(tmp_path):
    assert "error_c" not in loading(tmp_path, [1e3] * 9, offset=3e-3)


def test_switches_that_never_close_give_no_figure(tmp_path):
    assert "error_c" not in loading(tmp_path, [1e3] * 9, on=1e15)
