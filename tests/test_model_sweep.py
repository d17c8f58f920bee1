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
