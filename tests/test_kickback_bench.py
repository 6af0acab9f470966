import pytest

from benchdeck import ROOT, figures, run_deck

FAKE = ROOT / "tests" / "cases" / "fake_core.spice"


def peak(tmp_path, vhold, r2, c5=1):
    params = {"vdd": 1.2, "vref": 0.5, "fake_vhold": vhold, "fake_r2": r2, "fake_c5": c5}
    return figures(run_deck("kickback.sp", tmp_path, params, fake=FAKE))


@pytest.mark.parametrize("vhold, r2, expected", [(0.7e-3, 0.2e-3, 0.7), (0.2e-3, 0.7e-3, 0.7),
                                                 (0.3e-3, 0.1e-3, 0.3)])
def test_worst_bump_in_a_strobe(tmp_path, vhold, r2, expected):
    assert peak(tmp_path, vhold, r2)["peak_mv"][0] == pytest.approx(expected, abs=0.01)


def test_bump_between_strobes_does_not_count(tmp_path):
    assert peak(tmp_path, 0, 0)["peak_mv"][0] == pytest.approx(0.0, abs=0.01)


def test_missing_strobe_gives_no_figure(tmp_path):
    assert "peak_mv" not in peak(tmp_path, 0.2e-3, 0.2e-3, c5=0)
