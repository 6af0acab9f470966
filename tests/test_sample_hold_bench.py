import pytest

from benchdeck import ROOT, figures, run_deck

FAKE = ROOT / "tests" / "cases" / "fake_sample_hold.spice"


def hold(tmp_path, on=5.4e3, hold_farad=0.25e-12, couple=0.5e-15, leak=3.44e9):
    params = {"vdd": 1.2, "vref": 0.5, "fake_on": on, "fake_hold": hold_farad,
              "fake_couple": couple, "fake_leak": leak}
    return figures(run_deck("sample_hold.sp", tmp_path, params, fake=FAKE))


def test_known_time_constant(tmp_path):
    # (4.6 kOhm + 5.4 kOhm) x (0.25 pF + 0.75 pF)
    assert hold(tmp_path)["tau_ns"][-1] == pytest.approx(10.0, rel=0.03)


def test_time_constant_doubles_with_the_switch(tmp_path):
    assert hold(tmp_path, on=15.4e3)["tau_ns"][-1] == pytest.approx(20.0, rel=0.03)


def test_known_pedestal_and_droop(tmp_path):
    found = hold(tmp_path)
    # 1.2 V x 0.5 fF / 1 pF, and 0.4 V x 860 ns / (3.44 GOhm x 1 pF)
    assert found["pedestal_mv"][-1] == pytest.approx(0.6, rel=0.05)
    assert found["droop_mv"][-1] == pytest.approx(0.1, rel=0.05)


def test_droop_follows_the_leak(tmp_path):
    assert hold(tmp_path, leak=1.72e9)["droop_mv"][-1] == pytest.approx(0.2, rel=0.05)


def test_switch_that_never_closes_gives_no_time_constant(tmp_path):
    assert "tau_ns" not in hold(tmp_path, on=1e15)
