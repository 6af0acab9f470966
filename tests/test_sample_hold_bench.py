import pytest

from benchdeck import ROOT, figures, run_deck

FAKE = ROOT / "tests" / "cases" / "fake_sample_hold.spice"


def hold(tmp_path, on=5.4e3, on_down=None, hold_farad=0.25e-12, couple=0.5e-15, scales=(1, 1, 1),
         leak=3.44e9, leak_to=0):
    params = {"vdd": 1.2, "vref": 0.5, "fake_on": on, "fake_on_down": on if on_down is None else on_down,
              "fake_hold": hold_farad, "fake_couple": couple, "fake_scale_low": scales[0],
              "fake_scale_high": scales[1], "fake_scale_mid": scales[2], "fake_leak": leak,
              "fake_leak_to": leak_to}
    return figures(run_deck("sample_hold.sp", tmp_path, params, fake=FAKE))


def test_known_time_constant(tmp_path):
    # (4.6 kOhm + 5.4 kOhm) x (0.25 pF + 0.75 pF)
    assert hold(tmp_path)["tau_ns"][-1] == pytest.approx(10.0, rel=0.03)


def test_time_constant_doubles_with_the_switch(tmp_path):
    assert hold(tmp_path, on=15.4e3)["tau_ns"][-1] == pytest.approx(20.0, rel=0.03)


@pytest.mark.parametrize("on, on_down", [(15.4e3, 5.4e3), (5.4e3, 15.4e3)])
def test_slower_step_sets_the_time_constant(tmp_path, on, on_down):
    assert hold(tmp_path, on=on, on_down=on_down)["tau_ns"][-1] == pytest.approx(20.0, rel=0.03)


def test_known_pedestal_and_droop(tmp_path):
    found = hold(tmp_path)
    # 1.2 V x 0.5 fF / 1 pF, and 0.4 V x 860 ns / (3.44 GOhm x 1 pF)
    assert found["pedestal_mv"][-1] == pytest.approx(0.6, rel=0.05)
    assert found["droop_mv"][-1] == pytest.approx(0.1, rel=0.05)


@pytest.mark.parametrize("scales", [(2, 1, 1), (1, 2, 1), (1, 1, 2), (-2, 1, 1), (1, 1, -2)])
def test_largest_pedestal_of_the_three_levels(tmp_path, scales):
    assert hold(tmp_path, scales=scales)["pedestal_mv"][-1] == pytest.approx(1.2, rel=0.05)


def test_droop_follows_the_leak(tmp_path):
    assert hold(tmp_path, leak=1.72e9)["droop_mv"][-1] == pytest.approx(0.2, rel=0.05)


def test_droop_upward_at_the_low_level(tmp_path):
    # (0.5 V - 0.07 V) x 860 ns / (3.44 GOhm x 1 pF), the hold node rising toward the leak's end
    assert hold(tmp_path, leak_to=0.5)["droop_mv"][-1] == pytest.approx(0.1075, rel=0.05)


def test_switch_that_never_closes_gives_no_time_constant(tmp_path):
    assert "tau_ns" not in hold(tmp_path, on=1e15)
