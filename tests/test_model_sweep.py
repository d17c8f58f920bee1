"""Tests of the false-lock sweep's verdict (tb/model.py judge) on cycles with known endings."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))

import model as bench  # noqa: E402

PS = 1e-12


def cycles(count, refs, err):
    return {"cycles": {"count": np.array(count), "err": np.array(err) * PS},
            "refs": np.array(refs)}


def test_a_settled_run_is_a_lock():
    print("twelve cycles of N = 10 within 10 ps")
    c = cycles([10] * 12, [1] * 12, [5, -5, 3, 0, 2, 4, -3, 1, 0, 2, 3, -1])
    assert bench.judge(c, 10) == "lock"


def test_a_harmonic_is_caught_wherever_it_falls():
    for k in (2, 11):
        refs = [1] * 12
        refs[k] = 2
        c = cycles([10] * 12, refs, [0] * 12)
        assert bench.judge(c, 10).startswith("harmonic")


def test_a_wrong_count_is_a_false_lock():
    c = cycles([10] * 11 + [9], [1] * 12, [0] * 12)
    assert bench.judge(c, 10).startswith("false count")
    c = cycles([5] * 12, [1] * 12, [0] * 12)
    assert bench.judge(c, 10).startswith("false count")


def test_a_spread_of_error_is_not_settled_in_either_order():
    last = [0] * 9 + [50]
    for err in ([0, 0] + last, [0, 0] + last[::-1]):
        assert bench.judge(cycles([10] * 12, [1] * 12, err), 10) == "not settled"
    assert bench.judge(cycles([10] * 12, [1] * 12, [0] * 11 + [35]), 10) == "lock"


def test_no_or_too_few_cycles_is_no_lock():
    assert bench.judge(None, 10) == "no cycles"
    assert bench.judge({"cycles": None}, 10) == "no cycles"
    assert bench.judge(cycles([10] * 3, [1] * 3, [0] * 3), 10) == "too few cycles"


# the logic's exits from TRACK

def edges(count, win_rise=True, win_fall=False, slow=(), far=()):
    """Samples of `count` reference cycles: the window on both edges, slow_q and far_q set on
    the listed edges."""
    return {"win_rise": np.full(count, win_rise), "win_fall": np.full(count, win_fall),
            "slow": np.isin(np.arange(count), slow), "far": np.isin(np.arange(count), far)}


def test_a_quiet_live_ring_is_declared_locked_after_sixteen_cycles():
    print("a window on every reference edge, no slow_q or far_q")
    assert bench.logic_track(edges(100), 4) == ("LOCKED", 19, "")
    assert bench.logic_track(edges(100), 10) == ("LOCKED", 25, "")


def test_a_dead_ring_goes_back_to_preset_whether_the_window_sticks_low_or_high():
    for level in (False, True):
        state, edge, why = bench.logic_track(edges(100, win_rise=level, win_fall=level), 4)
        assert (state, edge, why) == ("PRESET", 6, "dead ring")


def test_track_without_lock_times_out():
    state, edge, why = bench.logic_track(edges(100, far=range(100)), 4)
    assert (state, edge) == ("PRESET", 4 + 63)
    assert why.startswith("no lock")


def test_slow_cycles_delay_the_lock_and_later_lose_it():
    # a slow_q sampled on edge 10 is seen on edge 11 and restarts the quiet count
    assert bench.logic_track(edges(100, slow=[10]), 4) == ("LOCKED", 27, "")
    state, edge, why = bench.logic_track(edges(100, slow=[40, 42]), 4)
    assert (state, edge, why) == ("PRESET", 43, "loss of lock")
    assert bench.logic_track(edges(100, slow=[40, 50]), 4)[0] == "LOCKED"


def test_far_for_four_cycles_loses_lock_and_three_do_not():
    assert bench.logic_track(edges(100, far=[40, 41, 42]), 4)[0] == "LOCKED"
    state, edge, why = bench.logic_track(edges(100, far=[40, 41, 42, 43]), 4)
    assert (state, edge, why) == ("PRESET", 44, "loss of lock")


def test_a_run_that_ends_in_track_is_not_locked():
    state, edge, _ = bench.logic_track(edges(12), 4)
    assert (state, edge) == ("TRACK", None)


def test_garbled_samples_or_an_early_start_fail():
    s = edges(20)
    s["slow"] = s["slow"][:-3]
    with pytest.raises(ValueError):
        bench.logic_track(s, 4)
    with pytest.raises(ValueError):
        bench.logic_track(edges(20), 3)


def test_a_start_sent_to_preset_ends_as_its_mode_restart_does():
    runs = [{"n": 10, "fref": 50e6, "duty": 0.5}, {"n": 4, "fref": 1e8, "duty": 0.5},
            {"n": 10, "fref": 50e6, "duty": 0.5}]
    back = {"state": "PRESET", "verdict": "to PRESET at cycle 6 (dead ring)", "locked": False}
    held = {"state": "LOCKED", "verdict": "lock (declared at cycle 30)", "locked": True}
    false = {"state": "LOCKED", "verdict": "false count (9-9 periods)", "locked": False}
    restarts = {(10, 50e6, 0.5): held, (4, 1e8, 0.5): back}
    endings = bench.final_verdicts(runs, [back, back, false], restarts)
    assert [ok for ok, _ in endings] == [True, False, False]
    assert "again" in endings[1][1]
    assert endings[2][1].startswith("false count")


def test_a_restart_that_ends_on_a_harmonic_is_not_a_lock():
    print("a start sent to PRESET whose restart holds LOCKED on a harmonic")
    runs = [{"n": 10, "fref": 50e6, "duty": 0.5}]
    back = {"state": "PRESET", "verdict": "to PRESET (no lock in 64 cycles)", "locked": False}
    harmonic = {"state": "LOCKED", "verdict": "harmonic (2 reference periods a cycle)",
                "locked": False}
    endings = bench.final_verdicts(runs, [back], {(10, 50e6, 0.5): harmonic})
    assert endings[0][0] is False
    assert "harmonic" in endings[0][1]


def test_a_dead_ring_start_keeps_its_own_ending_and_takes_no_restart():
    runs = [{"n": 10, "fref": 50e6, "duty": 0.5, "dead": True}]
    own = {"state": "PRESET", "verdict": "dead ring, to PRESET again", "locked": False}
    held = {"state": "LOCKED", "verdict": "lock", "locked": True}
    assert bench.final_verdicts(runs, [own], {(10, 50e6, 0.5): held})[0][0] is False


# figures of the sweep

def sweep_of(oks, states, dead):
    runs = [{"n": 10, "fref": 50e6, "duty": 0.5, "dead": d} for d in dead]
    results = [{"state": s} for s in states]
    endings = [(ok, "x") for ok in oks]
    return runs, results, endings


def test_sweep_figures_count_every_false_lock_and_return():
    runs, results, endings = sweep_of([True, False, True, False, False],
                                      ["LOCKED", "LOCKED", "PRESET", "PRESET", "TRACK"],
                                      [False, False, True, False, False])
    fig = bench.sweep_figures(runs, results, endings)
    assert fig == {"lock_runs": 5, "false_locks": 3, "preset_returns": 2, "dead_ring_starts": 1}


def test_sweep_figures_with_every_start_locked_give_no_false_lock():
    runs, results, endings = sweep_of([True] * 4, ["LOCKED"] * 4, [False] * 4)
    assert bench.sweep_figures(runs, results, endings)["false_locks"] == 0


def test_sweep_figures_of_mismatched_or_empty_lists_fail():
    runs, results, endings = sweep_of([True, False], ["LOCKED", "LOCKED"], [False, False])
    with pytest.raises(ValueError):
        bench.sweep_figures(runs, results, endings[:1])
    with pytest.raises(ValueError):
        bench.sweep_figures([], [], [])


# the logic's view of a run, live and dead

def test_ending_of_a_live_start_that_locks_on_its_own():
    r = {"dead": False, "fref": 50e6}
    state, verdict, locked = bench.ending(r, edges(100), 4, "lock")
    assert (state, locked) == ("LOCKED", True)
    assert verdict.startswith("lock (declared after 15")


def test_ending_counts_a_harmonic_held_in_locked_as_no_lock():
    r = {"dead": False, "fref": 50e6}
    state, verdict, locked = bench.ending(r, edges(100), 4, "harmonic (2 reference periods a cycle)")
    assert state == "LOCKED" and locked is False
    assert verdict.startswith("harmonic")


def test_ending_of_a_dead_ring_judged_after_its_way_back():
    k_preset, k_track, _ = bench.dead_schedule(50e6)
    assert (k_preset, k_track) == (6, 6 + 52)
    count = 160
    s = edges(count, win_rise=False, win_fall=False)

    # a ring that comes back live at TRACK's return: the window follows the reference
    s["win_rise"][k_track - 4:] = True
    s["win_fall"][k_track - 4:] = False
    r = {"dead": True, "fref": 50e6}
    state, verdict, locked = bench.ending(r, s, 4, "lock")
    assert (state, locked) == ("LOCKED", True)
    assert "dead ring" in verdict

    # the same with a harmonic at the end is no lock, and a ring that never returns fails
    assert bench.ending(r, s, 4, "harmonic (2 reference periods a cycle)")[2] is False
    dead = edges(count, win_rise=False, win_fall=False)
    state, verdict, locked = bench.ending(r, dead, 4, "no cycles")
    assert state == "PRESET" and locked is False


def test_ending_of_a_dead_ring_that_left_track_off_schedule_fails():
    r = {"dead": True, "fref": 50e6}
    state, verdict, locked = bench.ending(r, edges(160), 4, "lock")
    assert (state, locked) == ("FAILED", False)


# starts and what they reached

def test_reached_ratio_known_answer_skips_replaced_periods():
    print("N = 10, 2 ns periods against a 10 ns reference: N T / Tref = 2")
    fall = np.arange(0, 40e-9, 2e-9) + 0.3e-9
    entered = np.array([13e-9])
    t = np.linspace(0, 50e-9, 501)
    vctrl = np.where(t < 30e-9, 0.8, 0.9)
    got = bench.reached_ratio(fall, entered, t, vctrl, 10, 100e6)
    assert got == pytest.approx(2.0, rel=1e-9)

    # a long replaced period around the entry is not read as the ring's own
    fall2 = np.concatenate((fall[fall < 12e-9], fall[fall > 12e-9] + 1.5e-9))
    assert bench.reached_ratio(fall2, entered, t, vctrl, 10, 100e6) == pytest.approx(2.0)


def test_reached_ratio_stops_where_vctrl_moves_and_fails_on_too_few_periods():
    fall = np.arange(0, 40e-9, 2e-9)
    t = np.linspace(0, 50e-9, 501)
    with pytest.raises(ValueError):
        bench.reached_ratio(fall, np.array([]), t, np.where(t < 4.5e-9, 0.8, 0.9), 10, 100e6)
    with pytest.raises(ValueError):
        bench.reached_ratio(fall[:3], np.array([]), t, np.full(t.size, 0.8), 10, 100e6)
    with pytest.raises(ValueError):
        bench.reached_ratio(fall, np.array([]), t, np.full(t.size, np.nan), 10, 100e6)


def harmonic_runs(ratios, reached):
    runs = [{"name": f"s{k}", "ratio": r} for k, r in enumerate(ratios)]
    return runs, reached


def test_start_error_known_answer_in_both_orders():
    runs, reached = harmonic_runs([2.0, 3.0, None], [2.02, 2.91, None])
    assert bench.start_error_pct(runs, reached) == (pytest.approx(3.0), "s1")
    runs, reached = harmonic_runs([3.0, 2.0, None], [2.91, 2.02, None])
    assert bench.start_error_pct(runs, reached) == (pytest.approx(3.0), "s0")


def test_start_error_of_an_unread_start_is_infinite_and_no_start_fails():
    runs, reached = harmonic_runs([2.0, 3.0], [2.0, None])
    assert bench.start_error_pct(runs, reached)[0] == np.inf
    with pytest.raises(ValueError):
        bench.start_error_pct(*harmonic_runs([None, None], [1.0, 1.0]))


# the start grid

def line_band(d_lo, d_hi, lo=0.6, hi=1.8, dead=0.55):
    """A band whose half period falls from d_lo at lo to d_hi at hi, exponentially."""
    a, b = np.log(d_lo), np.log(d_hi)
    return {"lo": lo, "hi": hi, "coef": [0.5 * (a + b), 0.5 * (b - a), 0, 0, 0, 0],
            "v_dead": dead}


def fit_of():
    ns = 1e-9
    line = {0: line_band(2 * ns, 0.6 * ns, dead=0.75, lo=0.8), 1: line_band(3.5 * ns, 1.0 * ns),
            2: line_band(5 * ns, 1.5 * ns), 3: line_band(9 * ns, 2.5 * ns, dead=0.7, lo=0.75)}
    v = np.linspace(0.4, 1.6, 7)
    pump = {"vctrl": v, "up31": np.full(7, 150e-6), "dn31": np.full(7, 150e-6),
            "pre_v": 1.0, "c": 6e-12}
    return {"vdd": 1.8, "line": line, "pump": pump}


def test_harmonic_start_moves_to_the_slower_band_where_the_ring_runs_that_period():
    f = fit_of()
    # N = 10 from 50 MHz: 2.00 Tref needs D = 2 ns, at band 0's floor, so band 1 makes it
    band, v = bench.harmonic_start(f, 0, 10, 50e6, 2.0)
    assert band == 1
    assert 0.6 < v < 1.8
    # 3.00 Tref needs D = 3 ns: band 1 still runs it
    assert bench.harmonic_start(f, 0, 10, 50e6, 3.0)[0] == 1
    # N = 4 from 62.5 MHz in band 3: 3.00 Tref needs 6 ns, which band 3 runs
    assert bench.harmonic_start(f, 3, 4, 62.5e6, 3.0)[0] == 3
    # 20 ns is slower than any band runs above its floor
    assert bench.harmonic_start(f, 3, 4, 62.5e6, 10.0) == (3, None)


def test_sweep_runs_mark_starts_below_the_floor_dead():
    f = fit_of()
    table = {(c, b, h): 5 for c in range(6) for b in range(4) for h in range(2)}
    runs = bench.sweep_runs(f, table)
    assert len(runs) == 8 * len({(r["n"], r["fref"]) for r in runs})
    for r in runs:
        floor = 0.5 * (f["line"][r["band"]]["v_dead"] + f["line"][r["band"]]["lo"])
        assert r["dead"] == (r["vctrl0"] <= floor + bench.FLOOR_CLEAR)
        if r["dead"]:
            assert r["ratio"] is None
    assert any(r["dead"] for r in runs if r["tag"] == "v0.00")


# cost and period error

def test_cpu_per_cycle_known_answer_and_missing_runs():
    runs = [{"n": 10}, {"n": 4}, {"n": 10}]
    results = [{"cpu_s": 6.0, "cycles": 100}, {"cpu_s": 99.0, "cycles": 100},
               {"cpu_s": 20.0, "cycles": 160}]
    assert bench.cpu_per_cycle(runs, results) == pytest.approx(26.0 / 260)
    with pytest.raises(ValueError):
        bench.cpu_per_cycle(runs[1:2], results[1:2])
    with pytest.raises(ValueError):
        bench.cpu_per_cycle(runs[:1], [{"cpu_s": float("nan"), "cycles": 100}])


def test_mode_period_error_takes_the_worst_magnitude_in_both_orders():
    a = ("N = 10 at 50 MHz", np.array([10, -12, 11]) * PS)
    b = ("N = 8 at 31.25 MHz", np.array([-39, 20, 45.8]) * PS)
    c = ("N = 10 at 50 MHz", np.array([-30, 5]) * PS)
    for entries in ([a, b, c], [c, b, a]):
        worst, mode, per_mode = bench.mode_period_error(entries)
        assert worst == pytest.approx(45.8 * PS)
        assert mode == "N = 8 at 31.25 MHz"
        assert per_mode["N = 10 at 50 MHz"] == pytest.approx(30 * PS)


def test_mode_period_error_of_garbled_or_no_runs_fails():
    with pytest.raises(ValueError):
        bench.mode_period_error([])
    with pytest.raises(ValueError):
        bench.mode_period_error([("m", np.array([1e-12, np.nan]))])
    with pytest.raises(ValueError):
        bench.mode_period_error([("m", np.array([]))])


# the phase step's cycles

def test_step_cycles_take_the_stepped_cycle_first():
    fref = 50e6
    start = 2e-9 + np.arange(20) / fref + 0.4e-9
    err = np.zeros(20)
    err[12] = 100 * PS
    err[13:] = -10 * PS
    t_step = 2e-9 + 13 / fref
    held, after = bench.step_cycles({"start": start, "err": err}, t_step, fref, 5, 4)
    assert after[0] == pytest.approx(100 * PS)
    assert np.all(held == 0)
    with pytest.raises(ValueError):
        bench.step_cycles({"start": start, "err": err}, t_step, fref, 5, 10)
    err[14] = np.nan
    with pytest.raises(ValueError):
        bench.step_cycles({"start": start, "err": err}, t_step, fref, 5, 4)


def test_step_cycles_refuse_a_window_where_an_edge_passed():
    fref = 50e6
    start = 2e-9 + np.arange(20) / fref + 0.4e-9
    cyc = {"start": start, "err": np.zeros(20), "count": np.full(20, 10)}
    t_step = 2e-9 + 13 / fref
    refs = np.ones(20, int)
    bench.step_cycles(cyc, t_step, fref, 5, 4, refs, 10)
    refs[12] = 2
    with pytest.raises(bench.PassedEdge):
        bench.step_cycles(cyc, t_step, fref, 5, 4, refs, 10)
    cyc["count"][14] = 9
    with pytest.raises(bench.PassedEdge):
        bench.step_cycles(cyc, t_step, fref, 5, 4, np.ones(20, int), 10)


def test_settled_errors_only_from_a_run_the_logic_holds_in_lock():
    out = cycles([10] * 12, [1] * 12, [-352] * 12)
    assert bench.settled_errors(out, False) is None
    got = bench.settled_errors(out, True)
    assert got.size == bench.SETTLED and np.allclose(got, -352 * PS)
