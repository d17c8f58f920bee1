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


# bandwidth from a simulated phase step

def first_order(g, step=100e-12, count=80):
    """The error of a first-order loop after a reference phase step: the step, then -g step
    decaying by (1 - g) each cycle."""
    return [step] + [-g * (1 - g) ** k * step for k in range(count - 1)]


@pytest.mark.parametrize("g", [0.125, 0.3, 0.5])
def test_step_bandwidth_of_a_first_order_loop_is_the_formula(g):
    got = loopgain.step_bandwidth(first_order(g), 100e-12)
    print(f"g = {g}: step {got:.5f}, formula {loopgain.bandwidth_ratio(g):.5f}")
    assert got == pytest.approx(loopgain.bandwidth_ratio(g), rel=2e-3)


def test_step_bandwidth_does_not_depend_on_the_step_sign():
    e = [-x for x in first_order(0.3, step=-50e-12)]
    assert loopgain.step_bandwidth([-x for x in e], -50e-12) == pytest.approx(
        loopgain.bandwidth_ratio(0.3), rel=2e-3)


def delayed_loop(g, step=100e-12, count=120):
    """Error after a phase step of a loop that corrects a cycle late: u[k + 1] = u[k] +
    g x[k - 1], x = w - u; it peaks where a first-order loop of the same g does not."""
    u = [0.0] * (count + 1)
    x = [0.0] * count
    for k in range(count):
        x[k] = (step if k == 0 else 0.0) - u[k]
        u[k + 1] = u[k] + (g * x[k - 1] if k else 0.0)
    return x


def test_step_bandwidth_shows_the_peaking_of_a_late_correction():
    import numpy as np
    g = 0.4
    f = np.linspace(1e-4, 0.5, 200001)
    z = np.exp(2j * np.pi * f)
    h = np.abs(g / (z * z - z + g))
    known = f[np.flatnonzero(h < 1 / math.sqrt(2))[0]]
    got = loopgain.step_bandwidth(delayed_loop(g), 100e-12)
    print(f"late correction, g = {g}: step {got:.4f}, known {known:.4f}, peak {h.max():.2f}, "
          f"first-order formula {loopgain.bandwidth_ratio(g):.4f}")
    assert h.max() > 1.05
    assert got == pytest.approx(known, rel=2e-3)
    assert got > 1.5 * loopgain.bandwidth_ratio(g)


def test_step_bandwidth_of_a_garbled_or_unsettled_response_fails():
    with pytest.raises(ValueError):
        loopgain.step_bandwidth([], 100e-12)
    with pytest.raises(ValueError):
        loopgain.step_bandwidth([100e-12, float("nan"), 0, 0, 0], 100e-12)
    with pytest.raises(ValueError):
        loopgain.step_bandwidth(first_order(0.3), 0.0)
    with pytest.raises(ValueError):
        loopgain.step_bandwidth([100e-12] + [-50e-12] * 9, 100e-12)


def test_sampled_step_of_the_fitted_loop_meets_its_formula():
    line, pump = line_of(), pump_of()
    p = [q for q in loopgain.lock_points(line, pump, {(c, b, h): 9 for c in range(6)
                                                      for b in range(4) for h in range(2)},
                                         PRESETS) if q["n"] == 10 and q["fref"] == 50e6][0]
    e = loopgain.sampled_step(line[p["band"]], pump, 10, 50e6, p["vctrl"], 9, step=5e-12,
                              cycles=120)
    assert e[0] == pytest.approx(5e-12)
    assert e[1] == pytest.approx(-p["g"] * 5e-12, rel=0.02)
    assert loopgain.step_bandwidth(e, 5e-12) == pytest.approx(
        loopgain.bandwidth_ratio(p["g"]), rel=0.02)


def test_sampled_step_charges_dn_for_a_late_reference_and_up_for_an_early_one():
    line = line_of()
    late = loopgain.sampled_step(line[0], pump_of(up=5e-6, dn=10e-6), 10, 50e6, 1.1, 9,
                                 step=5e-12)
    early = loopgain.sampled_step(line[0], pump_of(up=5e-6, dn=10e-6), 10, 50e6, 1.1, 9,
                                  step=-5e-12)
    # dn twice up: the late step is corrected twice as hard in its first cycle
    assert late[1] / late[0] == pytest.approx(2 * early[1] / early[0], rel=0.02)
    assert late[1] < 0 < early[1]


# the printed gain range and widest point

def test_gain_range_and_widest_in_both_orders():
    pts = [{"g": 0.125, "bw": 0.02}, {"g": 0.31, "bw": 0.061}, {"g": 0.2, "bw": 0.03}]
    for order in (pts, pts[::-1]):
        assert loopgain.gain_range(order) == (0.125, 0.31)
        bw, where = loopgain.widest(order)
        assert bw == 0.061 and where["g"] == 0.31


def test_gain_range_and_widest_of_garbled_points_fail():
    with pytest.raises(ValueError):
        loopgain.gain_range([])
    with pytest.raises(ValueError):
        loopgain.gain_range([{"g": float("nan")}])
    with pytest.raises(ValueError):
        loopgain.gain_range([{"g": -0.1}])
    with pytest.raises(ValueError):
        loopgain.widest([])
    with pytest.raises(ValueError):
        loopgain.widest([{"bw": float("inf")}])


def test_step_cycles_grow_for_a_slow_loop_and_refuse_a_dead_one():
    assert loopgain.step_cycles(0.3) == 80
    assert loopgain.step_cycles(0.02) == 350
    assert loopgain.step_cycles(1e-6) == 4000
    with pytest.raises(ValueError):
        loopgain.step_cycles(0.0)


def asymmetric(g_first, g_after, step, count=120):
    """Error after a phase step of a loop whose first correction has gain g_first and every
    later one g_after (dn then up for a late step)."""
    e = [step, -g_first * step]
    for _ in range(count - 2):
        e.append(e[-1] * (1 - g_after))
    return e


def test_paired_bandwidth_of_unequal_up_and_dn_is_the_mean_gains():
    g_up, g_dn = 0.33, 0.22
    late = asymmetric(g_dn, g_up, 100e-12)
    early = asymmetric(g_up, g_dn, -100e-12)
    got = loopgain.paired_bandwidth(late, early, 100e-12)
    print(f"up {g_up}, dn {g_dn}: paired {got:.4f}, formula at the mean "
          f"{loopgain.bandwidth_ratio(0.5 * (g_up + g_dn)):.4f}")
    assert loopgain.bandwidth_ratio(g_dn) < got < loopgain.bandwidth_ratio(g_up)
    assert got == pytest.approx(loopgain.bandwidth_ratio(0.5 * (g_up + g_dn)), rel=0.15)
    # either step alone is read at its later gain, with the DC gain taken out
    alone = loopgain.step_bandwidth(late, 100e-12)
    assert alone == pytest.approx(loopgain.bandwidth_ratio(g_up), rel=0.15)
    # equal gains give the first-order answer exactly, whichever step is passed first
    same = loopgain.paired_bandwidth(first_order(0.3), [-x for x in first_order(0.3)], 100e-12)
    assert same == pytest.approx(loopgain.bandwidth_ratio(0.3), rel=2e-3)


def test_paired_bandwidth_of_mismatched_responses_fails():
    with pytest.raises(ValueError):
        loopgain.paired_bandwidth(first_order(0.3), first_order(0.3)[:-1], 100e-12)
    with pytest.raises(ValueError):
        loopgain.paired_bandwidth(first_order(0.3), first_order(0.3), -100e-12)
    # the same response passed as both steps cancels the step itself
    with pytest.raises(ValueError):
        loopgain.paired_bandwidth(first_order(0.3), first_order(0.3), 100e-12)


def test_paired_bandwidth_scales_an_early_step_of_another_size():
    late = first_order(0.3, step=200e-12)
    early = [-x for x in first_order(0.3, step=50e-12)]
    got = loopgain.paired_bandwidth(late, early, 200e-12, 50e-12)
    assert got == pytest.approx(loopgain.bandwidth_ratio(0.3), rel=2e-3)
    # read as equal steps, the smaller early one no longer carries the step
    with pytest.raises(ValueError):
        loopgain.paired_bandwidth(late, [-x for x in first_order(0.3, step=20e-12)], 200e-12)
