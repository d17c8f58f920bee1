"""The logic's icp table: generated codes, their loop gain, and the RTL's copy."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import ctrl_icp_table as icp  # noqa: E402


def test_known_code_at_n10_band0():
    # Geometric-mean Kd of band 0 over 0.85-1.05 V, then g = 2 N Kd Icp / C
    kd_center = 0.45e-9 / ((0.85 - 0.45) * (1.05 - 0.45))
    assert kd_center == pytest.approx(1.875e-9)
    assert icp.code_for(10, kd_center) == 6
    assert icp.gain(10, kd_center, 6) == pytest.approx(0.1875, rel=1e-6)


def test_gain_within_bounds_at_both_ends_of_every_half():
    fit = icp.line_fit()
    pre_lo, pre_v, pre_hi = icp.PRESETS
    for (code_n, band, half), code in icp.table(fit).items():
        k, v0 = fit[band]
        for v in ((pre_lo, pre_v), (pre_v, pre_hi))[half]:
            g = icp.gain(icp.N_OF_CODE[code_n], icp.kd(k, v0, v), code)
            assert 0.1 - 1e-9 <= g <= 0.4, (code_n, band, half, v, g)


def test_rtl_holds_the_generated_table():
    rtl = open(os.path.join(ROOT, "rtl", "redmul_ctrl.sv")).read()
    for item in icp.case_items(icp.table()):
        assert item in rtl, item


def test_rtl_safe_ranges_match_the_table():
    rtl = open(os.path.join(ROOT, "rtl", "redmul_ctrl.sv")).read()
    tab = icp.table()
    for code_n in range(6):
        low, high = icp.safe_range(tab, code_n)
        assert "low = 5'd%d; high = 5'd%d;" % (low, high) in rtl


def test_missing_band_in_fit_is_refused():
    with pytest.raises(ValueError):
        icp.line_fit(os.path.join(ROOT, "tests", "cases", "logic_fit_missing_band.inc"))


def test_vctrl_below_v0_is_refused():
    with pytest.raises(ValueError):
        icp.kd(0.45e-9, 0.45, 0.40)
