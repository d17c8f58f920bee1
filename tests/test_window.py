"""Tests of measure.window_judge on made-up whole-loop runs with known counts and signs."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import measure  # noqa: E402

VDD = 1.8
VREG = 1.0
FREF = 50e6
TREF = 1 / FREF
N = 10
T0 = 2e-9
STEP = 5e-12


def square(t, rises, width, high):
    v = np.zeros_like(t)
    for r in rises:
        v[(t >= r) & (t < r + width)] = high
    return v


def make_run(ratio, dv, cycles=8, extra=None):
    """A run whose ring period is ratio * Tref / N: N rises of A in each reference cycle (the
    first the injected edge), vctrl stepping by dv at each compare; extra adds one more rise
    of A in the given cycle."""
    t = np.arange(0, T0 + cycles * TREF + 2e-9, STEP)
    refs = T0 + TREF * np.arange(cycles + 1)
    t_ring = ratio * TREF / N
    a_rises = []
    for k, r in enumerate(refs):
        rises = [r + 0.2e-9 + i * t_ring for i in range(N)]
        if extra == k:
            rises.append(rises[-1] + 0.4 * t_ring)
        a_rises += [x for x in rises if x < r + TREF and x < t[-1] - 0.5 * t_ring]
    width = 0.3 * t_ring
    d = {"time": t}
    d["xdut.refm"] = square(t, refs, TREF / 2, VDD)
    d["xdut.en_ref"] = square(t, refs - 1e-9, 1.5e-9, VDD)
    d["xdut.a"] = square(t, a_rises, width, VREG)
    d["xdut.osc"] = square(t, np.array(a_rises) + 0.3e-9, width, VDD)
    d["xdut.vreg"] = np.full_like(t, VREG)
    steps = np.searchsorted(refs, t, side="right") - 1
    d["xdut.vctrl"] = 1.0 + dv * np.clip(steps, 0, None)
    return d


def test_slow_ring_pulled_up():
    print("slow ring, vctrl rising at every compare")
    r = measure.window_judge(make_run(1.03, +1e-3), VDD, N, FREF, t_on=T0 + 1.75 * TREF)
    assert list(r["counts"]) == [N] * 8
    assert r["checked"] == 5
    assert r["wrong"] == 0


def test_slow_ring_pulled_down_is_wrong():
    print("slow ring, vctrl falling: every checked compare is wrong")
    r = measure.window_judge(make_run(1.03, -1e-3), VDD, N, FREF, t_on=T0 + 1.75 * TREF)
    assert r["checked"] == 5
    assert r["wrong"] == 5


def test_slow_check_skips_a_ring_inside_tolerance():
    print("ring 0.5% slow: inside the 1% tolerance, nothing is checked")
    r = measure.window_judge(make_run(1.005, -1e-3), VDD, N, FREF, t_on=T0 + 1.75 * TREF)
    assert r["checked"] == 0
    assert r["wrong"] == 0


def test_fast_ring_signs():
    print("fast ring: DN is right, UP is wrong; the slow check ignores it")
    t_on = T0 + 1.75 * TREF
    down = measure.window_judge(make_run(0.6, -1e-3), VDD, N, FREF, t_on, fast=True)
    up = measure.window_judge(make_run(0.6, +1e-3), VDD, N, FREF, t_on, fast=True)
    as_slow = measure.window_judge(make_run(0.6, -1e-3), VDD, N, FREF, t_on)
    assert (down["checked"], down["wrong"]) == (5, 0)
    assert (up["checked"], up["wrong"]) == (5, 5)
    assert as_slow["checked"] == 0


def test_extra_edge_counted():
    print("one extra rise of A in cycle 3")
    r = measure.window_judge(make_run(1.03, +1e-3, extra=3), VDD, N, FREF, t_on=T0)
    assert list(r["counts"]) == [N, N, N, N + 1, N, N, N, N]
    assert list(r["counted"]) == list(r["counts"])


def test_first_interval_left_out_of_counted():
    print("an extra rise in the first interval: in counts, not in counted after t_count")
    r = measure.window_judge(make_run(1.03, +1e-3, extra=0), VDD, N, FREF, t_on=T0,
                             t_count=T0 + 0.5 * TREF)
    assert list(r["counts"]) == [N + 1] + [N] * 7
    assert list(r["counted"]) == [N] * 7


def test_ratio_of_a_locked_ring():
    print("ring frequency over N fref at the end: near 1 for N rises a reference cycle")
    r = measure.window_judge(make_run(1.0, 0.0), VDD, N, FREF, t_on=T0)
    assert r["ratio"] == pytest.approx(1.0, abs=0.05)
    r2 = measure.window_judge(make_run(1.0, 0.0, extra=7), VDD, N, FREF, t_on=T0)
    assert r2["ratio"] == pytest.approx(1.0 + 1.0 / 40, abs=0.01)


def test_missing_vector_fails():
    print("a run without refm is refused")
    d = make_run(1.03, 1e-3)
    del d["xdut.refm"]
    with pytest.raises(ValueError, match="xdut.refm"):
        measure.window_judge(d, VDD, N, FREF, t_on=T0)


def test_no_entry_fails():
    print("a run in which no reference edge entered is refused")
    d = make_run(1.03, 1e-3)
    d["xdut.en_ref"][:] = 0.0
    with pytest.raises(ValueError, match="entered"):
        measure.window_judge(d, VDD, N, FREF, t_on=T0)


def result(counted, checked, wrong, ratio=1.0):
    return {"counted": np.array(counted), "checked": checked, "wrong": wrong, "ratio": ratio}


def test_figures_add_the_slow_starts_and_keep_the_fast_apart():
    print("window_figures: two slow starts with one count error and one wrong sign")
    results = {"slow3": result([N, N, N], 4, 0, 0.99), "slow20": result([N, N + 1, N], 5, 1),
               "fast": result([N, N - 1, N - 1], 3, 0, 1.2)}
    f = measure.window_figures(results, N)
    assert f["count_errors"] == 1
    assert f["wrong_sign_cycles"] == 1
    assert f["slow_cycles"] == 9
    assert f["count_errors_fast"] == 2
    assert f["wrong_sign_fast"] == 0
    assert f["fast_cycles"] == 3
    assert f["a_count_max_slow20"] == N + 1 and f["a_count_min_fast"] == N - 1
    assert f["end_ratio_slow3"] == 0.99 and f["end_ratio_fast"] == 1.2


def test_figures_of_a_fast_start_without_compares():
    print("window_figures: a fast start that judged no compare prints fast_cycles 0")
    f = measure.window_figures({"slow3": result([N, N], 3, 0), "fast": result([N], 0, 0)}, N)
    assert f["fast_cycles"] == 0 and f["wrong_sign_fast"] == 0


@pytest.mark.parametrize("results, why", [
    ({"slow3": result([N], 3, 0)}, "fast start"),
    ({"slow3": result([], 3, 0), "fast": result([N], 3, 0)}, "at least 1"),
    ({"slow3": result([N], 3, 4), "fast": result([N], 3, 0)}, "4 wrong of 3"),
    ({"slow3": result([N], -1, 0), "fast": result([N], 3, 0)}, "must be a count"),
    ({"slow3": result([N], 3, 0, None), "fast": result([N], 3, 0)}, "ratio is missing"),
])
def test_figures_refuse(results, why):
    with pytest.raises(ValueError, match=why):
        measure.window_figures(results, N)
