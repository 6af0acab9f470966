import pytest

from benchdeck import ROOT, figures, run_deck

FAKE = ROOT / "tests" / "cases" / "fake_header.spice"


def header(tmp_path, **changes):
    params = {"vdd": 1.2, "vref": 0.5, "fake_asleep": 0.4e-3, "fake_top": 1.2, "fake_ramp": 20e-9,
              "fake_dip1": 20e-3, "fake_dip2": 10e-3, "fake_dip_early": 50e-3, "fake_fall": 100e-9,
              "fake_off": 80e-9, "fake_inrush": 3e-3, "fake_peak": 0.2e-3, "fake_load": 1.1e-3}
    params.update(changes)
    return figures(run_deck("header.sp", tmp_path, params, fake=FAKE))


def test_known_figures(tmp_path):
    found = header(tmp_path)
    assert found["rail_up_ns"][0] == pytest.approx(19.0, abs=0.3)
    assert found["droop_mv"][0] == pytest.approx(20.0, abs=0.2)
    assert found["header_peak_ma"][0] == pytest.approx(0.2, rel=0.01)
    assert found["load_peak_ma"][0] == pytest.approx(1.1, rel=0.01)
    assert found["inrush_ma"][0] == pytest.approx(3.0, rel=0.01)
    assert found["off_na"][0] == pytest.approx(80.0, rel=0.01)
    assert found["rail_asleep_mv"][0] == pytest.approx(0.4, rel=0.01)
    assert found["clamp_ns"][0] == pytest.approx(95.0, abs=0.3)


@pytest.mark.parametrize("first, second", [(20e-3, 10e-3), (10e-3, 20e-3)])
def test_deepest_dip_sets_the_droop(tmp_path, first, second):
    found = header(tmp_path, fake_dip1=first, fake_dip2=second)
    assert found["droop_mv"][0] == pytest.approx(20.0, abs=0.2)


def test_dip_before_awake_is_not_droop(tmp_path):
    assert header(tmp_path, fake_dip_early=0.3)["droop_mv"][0] == pytest.approx(20.0, abs=0.2)


def test_inrush_is_not_the_clocked_peak(tmp_path):
    found = header(tmp_path, fake_inrush=5e-3, fake_peak=0.1e-3)
    assert found["header_peak_ma"][0] == pytest.approx(0.1, rel=0.01)
    assert found["inrush_ma"][0] == pytest.approx(5.0, rel=0.01)


def test_slower_ramp_gives_a_longer_rail_up(tmp_path):
    assert header(tmp_path, fake_ramp=40e-9)["rail_up_ns"][0] == pytest.approx(38.0, abs=0.3)


def test_slower_clamp_takes_longer(tmp_path):
    assert header(tmp_path, fake_fall=120e-9)["clamp_ns"][0] == pytest.approx(114.0, abs=0.3)


def test_rail_left_up_gives_no_clamp_figure(tmp_path):
    found = header(tmp_path, fake_fall=1e-3)
    assert "clamp_ns" not in found
    assert found["droop_mv"][0] == pytest.approx(20.0, abs=0.2)


@pytest.mark.parametrize("changes", [{"fake_top": 1.1}, {"fake_ramp": 70e-9}])
def test_rail_not_up_before_awake_gives_no_figure(tmp_path, changes):
    found = header(tmp_path, **changes)
    assert "droop_mv" not in found and "rail_up_ns" not in found
