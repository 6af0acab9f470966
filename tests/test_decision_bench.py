import pytest

from benchdeck import ROOT, figures, run_deck

FAKE = ROOT / "tests" / "cases" / "fake_decision_bank.spice"
OUTPUTS = ["c1", "c5", "f1", "f2", "f3"]

# The stand-in's output crosses half the supply 0.07 ns after its set delay.
CROSSING = 0.07e-9


def decision(tmp_path, rise=4e-9, fall=4e-9, extra=0.0, slow=0, wrong=0, dead=0, lost=0):
    params = {"vdd": 1.2, "vref": 0.5, "fake_rise": rise, "fake_fall": fall, "fake_extra": extra,
              "fake_slow": slow, "fake_wrong": wrong, "fake_dead": dead, "fake_lost": lost}
    return figures(run_deck("decision.sp", tmp_path, params, fake=FAKE))


def test_known_decision_time(tmp_path):
    found = decision(tmp_path)
    assert found["decision_ns"] == [pytest.approx(1e9 * (4e-9 + CROSSING), abs=0.05)]


@pytest.mark.parametrize("rise, fall", [(3e-9, 5e-9), (5e-9, 3e-9)])
def test_slower_polarity_sets_the_figure(tmp_path, rise, fall):
    found = decision(tmp_path, rise=rise, fall=fall)
    assert found["decision_ns"] == [pytest.approx(1e9 * (5e-9 + CROSSING), abs=0.05)]


@pytest.mark.parametrize("slow", range(1, 6), ids=OUTPUTS)
def test_slowest_comparator_sets_the_figure(tmp_path, slow):
    found = decision(tmp_path, rise=2e-9, fall=3e-9, extra=4e-9, slow=slow)
    assert found["decision_ns"] == [pytest.approx(1e9 * (7e-9 + CROSSING), abs=0.05)]


@pytest.mark.parametrize("wrong", range(1, 6), ids=OUTPUTS)
def test_output_that_decides_the_wrong_way_gives_no_figure(tmp_path, wrong):
    assert "decision_ns" not in decision(tmp_path, wrong=wrong)


@pytest.mark.parametrize("dead", range(1, 6), ids=OUTPUTS)
def test_output_that_never_decides_gives_no_figure(tmp_path, dead):
    assert "decision_ns" not in decision(tmp_path, dead=dead)


@pytest.mark.parametrize("lost", range(1, 6), ids=OUTPUTS)
def test_output_that_goes_back_after_deciding_gives_no_figure(tmp_path, lost):
    assert "decision_ns" not in decision(tmp_path, lost=lost)


def test_decision_after_the_strobe_ends_gives_no_figure(tmp_path):
    # The strobe is high for 30 ns, so a 35 ns decision lands after the reset.
    assert "decision_ns" not in decision(tmp_path, rise=35e-9)
