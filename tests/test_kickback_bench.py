import pytest

from benchdeck import ROOT, figures, run_deck

FAKE = ROOT / "tests" / "cases" / "fake_core.spice"


def peak(tmp_path, vhold, r2, c5=1, drift=0, sample=1):
    params = {"vdd": 1.2, "vref": 0.5, "fake_vhold": vhold, "fake_r2": r2, "fake_c5": c5,
              "fake_drift": drift, "fake_sample": sample}
    return figures(run_deck("kickback.sp", tmp_path, params, fake=FAKE))


@pytest.mark.parametrize("vhold, r2, expected", [(0.7e-3, 0.2e-3, 0.7), (0.2e-3, 0.7e-3, 0.7),
                                                 (0.3e-3, 0.1e-3, 0.3)])
def test_worst_bump_in_a_strobe(tmp_path, vhold, r2, expected):
    assert peak(tmp_path, vhold, r2)["peak_mv"][0] == pytest.approx(expected, abs=0.01)


def test_bump_between_strobes_does_not_count(tmp_path):
    assert peak(tmp_path, 0, 0)["peak_mv"][0] == pytest.approx(0.0, abs=0.01)


def test_missing_strobe_gives_no_figure(tmp_path):
    assert "peak_mv" not in peak(tmp_path, 0.2e-3, 0.2e-3, c5=0)


# HOLD RESIDUAL
@pytest.mark.parametrize("drift, expected", [(0.4e-3, 0.4), (-0.3e-3, 0.3), (0, 0)])
def test_residual_from_hold_edge_to_fine_strobe(tmp_path, drift, expected):
    found = peak(tmp_path, 0.7e-3, 0.2e-3, drift=drift)
    assert found["residual_mv"][0] == pytest.approx(expected, abs=0.01)
    assert found["peak_mv"][0] == pytest.approx(0.7, abs=0.01)


def test_missing_hold_edge_gives_no_residual(tmp_path):
    found = peak(tmp_path, 0.2e-3, 0.2e-3, drift=0.4e-3, sample=0)
    assert "residual_mv" not in found
    assert "peak_mv" in found
