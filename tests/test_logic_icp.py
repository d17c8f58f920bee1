"""The logic's icp table: the codes, the corner fits and the RTL's copy."""
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))

import ctrl_icp_table as icp  # noqa: E402
import loopgain  # noqa: E402

# codes

def test_code_centres_the_gain():
    assert icp.code_for([0.02, 0.05]) == 6
    assert icp.code_for([0.05, 0.02]) == 6
    assert icp.code_for([0.05, 0.03, 0.02]) == 6


def test_code_for_a_spread_over_4_to_1_is_refused():
    with pytest.raises(icp.SpreadTooWide):
        icp.code_for([0.01, 0.05])
    with pytest.raises(icp.SpreadTooWide):
        icp.code_for([0.05, 0.01])


def test_code_for_a_gain_too_high_at_code_1_is_refused():
    assert icp.code_for([0.2, 0.3]) == 1
    with pytest.raises(icp.SpreadTooWide):
        icp.code_for([0.5])


def test_table_flags_a_cell_no_code_holds():
    points = [{"code_n": 0, "band": 0, "half": 0, "unit": u, "override": False}
              for u in (0.01, 0.05)]
    points += [{"code_n": c, "band": 0, "half": 1, "unit": 0.02, "override": False}
               for c in range(6)]
    tab, notes = icp.table(points)
    assert "4.00:1" in notes[(0, 0, 0)] or "5.00:1" in notes[(0, 0, 0)]
    assert tab[(0, 0, 1)] == 10
    assert notes[(0, 1, 0)] == "no lock point"
    assert tab[(0, 1, 0)] == min(v for (c, _, _), v in tab.items() if c == 0)


def test_override_only_cell_keeps_g_under_the_top():
    points = [{"code_n": c, "band": b, "half": 0, "unit": u, "override": False}
              for c in range(6) for b, u in ((0, 0.02), (1, 0.01))]
    points += [{"code_n": 0, "band": 0, "half": 1, "unit": u, "override": True}
               for u in (0.001, 0.03)]
    points += [{"code_n": 0, "band": 1, "half": 1, "unit": u, "override": True}
               for u in (0.05, 0.001)]
    tab, notes = icp.table(points)
    assert (tab[(0, 0, 0)], tab[(0, 1, 0)]) == (10, 20)
    assert tab[(0, 0, 1)] == 13
    assert notes[(0, 0, 1)] == "band override only"
    assert tab[(0, 1, 1)] == 10


# corner fits

@pytest.mark.parametrize("name", ["icp_fit_garbled.json", "icp_fit_no_band3.json",
                                  "icp_fit_presets_swapped.json", "icp_fit_absent.json"])
def test_bad_fit_is_refused(name):
    with pytest.raises(ValueError):
        icp.load_fit(os.path.join(CASES, name))


def test_committed_fits_load():
    fits = icp.load_fits()
    assert [f["corner"] for f in fits] == list(icp.CORNERS)


# the RTL's copy

def test_rtl_holds_the_generated_table():
    rtl = open(os.path.join(ROOT, "rtl", "redmul_ctrl.sv")).read()
    tab, _ = icp.table(icp.lock_points(icp.load_fits()))
    for item in icp.case_items(tab):
        assert item in rtl, item
    assert len(re.findall(r"\}: icp_table = 5'd\d+;", rtl)) == len(tab)
    assert loopgain.icp_table() == tab


def test_rtl_safe_ranges_match_the_table():
    rtl = open(os.path.join(ROOT, "rtl", "redmul_ctrl.sv")).read()
    tab, _ = icp.table(icp.lock_points(icp.load_fits()))
    for item in icp.safe_items(tab):
        assert re.sub(r"\s+", " ", item) in re.sub(r"\s+", " ", rtl), item
