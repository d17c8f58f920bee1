"""Loop gain per code step, and where SEARCH and BRACKET leave a target."""
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import loopgain  # noqa: E402

NS = 1e-9
PRESETS = (0.9, 1.1, 1.3)


def band_of(d_mid, slope=-0.3, lo=0.6, hi=1.6):
    """A fitted band with ln D = ln d_mid + slope x, x = (2 v - lo - hi) / (hi - lo)."""
    return {"lo": lo, "hi": hi, "coef": [math.log(d_mid), slope, 0.0, 0.0, 0.0, 0.0]}


def line_of():
    return {0: band_of(1.0 * NS), 1: band_of(1.5 * NS), 2: band_of(2.0 * NS),
            3: band_of(3.0 * NS)}


def pump_of(up=5e-6, dn=5e-6, c=6e-12):
    return {"vctrl": [0.4, 1.6], "up31": [31 * up] * 2, "dn31": [31 * dn] * 2, "c": c,
            "pre_v": 1.1}


def d_at(d_mid, v, slope=-0.3):
    return d_mid * math.exp(slope * (2 * v - 2.2))


# gain per code step

def test_unit_gain_known_answer():
    # Kd = 0.3 x 2 / 1.0 V x 1 ns = 0.6 ns/V at the middle of the span
    g = loopgain.unit_gain(10, band_of(1.0 * NS), pump_of(), 1.1)
    assert g == pytest.approx(2 * 10 * 0.6e-9 * 5e-6 / 6e-12, rel=1e-6)


def test_unit_gain_takes_the_mean_of_up_and_dn():
    even = loopgain.unit_gain(4, band_of(1.0 * NS), pump_of(), 1.1)
    assert loopgain.unit_gain(4, band_of(1.0 * NS), pump_of(3e-6, 7e-6), 1.1) == \
        pytest.approx(even, rel=1e-9)
    assert loopgain.unit_gain(4, band_of(1.0 * NS), pump_of(7e-6, 3e-6), 1.1) == \
        pytest.approx(even, rel=1e-9)


# SEARCH and BRACKET

def test_search_finds_the_lower_half():
    assert loopgain.search(line_of(), PRESETS, d_at(1.5 * NS, 1.0)) == (1, 0)


def test_search_finds_the_upper_half():
    assert loopgain.search(line_of(), PRESETS, d_at(2.0 * NS, 1.25)) == (2, 1)


def test_search_steps_to_the_slower_band():
    # Band 0 is fast even at pre_lo, so BRACKET steps to band 1, whose upper half holds it
    d = d_at(1.5 * NS, 1.2)
    assert d > d_at(1.0 * NS, PRESETS[0])
    assert loopgain.search(line_of(), PRESETS, d) == (1, 1)


def test_search_fails_above_band_0():
    assert loopgain.search(line_of(), PRESETS, d_at(1.0 * NS, 1.4)) is None


def test_search_fails_below_band_3():
    assert loopgain.search(line_of(), PRESETS, d_at(3.0 * NS, 0.8)) is None


def test_mode_points_mark_band_overrides():
    # Band 1 holds the target in its lower half, band 2 only above its window
    d = d_at(2.0 * NS, 1.4)
    fref = 1 / (2 * 8 * d)
    points = loopgain.mode_points(line_of(), pump_of(), PRESETS, [(8, fref)])
    by_band = {p["band"]: p for p in points}
    assert sorted(by_band) == [1, 2]
    assert by_band[1]["override"] is False
    assert by_band[1]["half"] == 0
    assert by_band[1]["vctrl"] == pytest.approx(1.1 - math.log(d / (1.5 * NS)) / 0.6, abs=1e-6)
    assert by_band[2]["override"] is True
    assert by_band[2]["vctrl"] == pytest.approx(1.4, abs=1e-6)


def test_lock_points_take_presets_by_name():
    table = {(c, b, h): 4 + h for c in range(6) for b in range(4) for h in range(2)}
    by_tuple = loopgain.lock_points(line_of(), pump_of(), table, PRESETS)
    by_name = loopgain.lock_points(line_of(), pump_of(), table,
                                   dict(zip(loopgain.PRESETS, PRESETS)))
    assert by_tuple and by_name == by_tuple
    assert {p["half"] for p in by_tuple} == {0, 1}
    for p in by_tuple:
        assert p["g"] == pytest.approx(p["code"] * p["unit"], rel=1e-9)
