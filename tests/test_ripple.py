"""Tests of the ripple bench's figures on made-up MDLL runs with known periods."""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import measure  # noqa: E402
import ripple  # noqa: E402

VDD = 1.8
N = 4
TREF = 8e-9
CYCLES = 3
T0 = 2e-9
RAMP = 20e-12


def wave(t, rises, width=1e-9):
    """A 0-to-VDD pulse train whose rising edges cross VDD/2 at rises."""
    pts_t, pts_v = [t[0]], [0.0]
    for r in rises:
        for x, v in ((r - RAMP / 2, 0.0), (r + RAMP / 2, VDD), (r + width - RAMP / 2, VDD),
                     (r + width + RAMP / 2, 0.0)):
            pts_t.append(x)
            pts_v.append(v)
    pts_t.append(t[-1])
    pts_v.append(0.0)
    return np.interp(t, pts_t, pts_v)


def clean_rises(cycles=6):
    """Injected edge 0.3 ns after each reference edge, then N - 1 ring edges 2 ns apart."""
    return np.array([T0 + j * TREF + 0.3e-9 + k * 2e-9 for j in range(cycles) for k in range(N)])


def run(rises, window=9e-9, osc_shift=0.1e-9):
    t = np.arange(0, T0 + 6 * TREF, 5e-12)
    return {"time": t, "clkm": wave(t, rises), "osc": wave(t, rises - osc_shift),
            "en_ref": wave(t, [window], width=0.5e-9)}


def judged(d):
    return ripple.judged_periods(d, VDD / 2, N, TREF, CYCLES, t0=T0, first_max=3)


def test_clean_run_periods_and_start():
    clk, osc, start = judged(run(clean_rises()))
    # window at 9 ns: judged from the reference edge at 2 + 2 * 8 ns
    assert start == pytest.approx(18e-9)
    assert clk.size == N * CYCLES
    assert clk == pytest.approx(np.full(N * CYCLES, 2e-9), abs=1e-14)
    assert osc == pytest.approx(clk, abs=1e-14)


def test_known_added_periods():
    base = clean_rises()
    moved = base.copy()
    first = np.flatnonzero(base > 18e-9)[0]
    moved[first + 5] += 3e-12      # a ring edge: periods 4 and 5 by +3 and -3 ps
    moved[first + 8] += 5e-12      # an injected edge: period 7 (replaced) +5, period 8 -5
    clk0, osc0, _ = judged(run(base))
    clk1, osc1, _ = judged(run(moved))
    pp, own = ripple.added_pp(clk0, clk1, N)
    assert pp == pytest.approx(10e-12, abs=0.05e-12)
    assert own == pytest.approx(8e-12, abs=0.05e-12)
    fig = ripple.figures({N: {0: (clk0, osc0), 1: (clk1, osc1)}})
    assert fig[f"added_pp_n{N}_ps"] == pytest.approx(10, abs=0.05)
    assert fig[f"added_pp_osc_n{N}_ps"] == pytest.approx(10, abs=0.05)
    assert fig[f"free_pp_n{N}_ps"] == pytest.approx(8, abs=0.05)
    assert fig[f"static_pp_n{N}_ps"] == pytest.approx(0, abs=0.05)
    assert fig[f"period_mean_n{N}_ps"] == pytest.approx(2000, abs=0.05)
    assert fig["period_jitter_pp_ps"] == pytest.approx(10, abs=0.05)


def test_late_window_starts_a_cycle_later():
    _, _, start = ripple.judged_periods(run(clean_rises(), window=11e-9), VDD / 2, N, TREF, 2,
                                        t0=T0, first_max=3)
    assert start == pytest.approx(26e-9)


def periods(extra_pp):
    clean = np.full(2 * N, 2e-9)
    rippled = clean.copy()
    rippled[1] += extra_pp
    return clean, rippled


@pytest.mark.parametrize("first, second", [(4e-12, 9e-12), (9e-12, 4e-12)])
def test_worst_of_the_two_n_in_both_orders(first, second):
    c1, r1 = periods(first)
    c2, r2 = periods(second)
    fig = ripple.figures({4: {0: (c1, c1), 1: (r1, r1)}, 8: {0: (c2, c2), 1: (r2, r2)}})
    assert fig["added_pp_n4_ps"] == pytest.approx(first * 1e12)
    assert fig["added_pp_n8_ps"] == pytest.approx(second * 1e12)
    assert fig["period_jitter_pp_ps"] == pytest.approx(9.0)
    assert fig["free_running_pp_ps"] == pytest.approx(9.0)


def test_replaced_period_left_out_of_the_free_figure():
    clean = np.full(2 * N, 2e-9)
    rippled = clean.copy()
    rippled[N - 1] += 7e-12
    pp, own = ripple.added_pp(clean, rippled, N)
    assert pp == pytest.approx(7e-12)
    assert own == pytest.approx(0.0)


def test_window_never_opened_fails():
    d = run(clean_rises())
    d["en_ref"] = np.zeros_like(d["time"])
    with pytest.raises(ValueError, match="never opened"):
        judged(d)


def test_window_too_late_fails():
    with pytest.raises(ValueError, match="too late"):
        judged(run(clean_rises(), window=20e-9))


def test_missed_injection_fails():
    rises = clean_rises()
    first = np.flatnonzero(rises > 18e-9)[0]
    rises[first + N] -= 0.5e-9          # the injected edge comes before its reference edge
    with pytest.raises(ValueError, match="from its injected edge's time"):
        judged(run(rises))


def late_rises(cycles=6, latency=2.3e-9, own=1.9e-9, last=16e-12):
    """The ring parked until the reference edge at 10 ns, then a latency of 2.3 ns from each
    reference edge to its injected edge at the output, longer than the gap from the ring's own
    last edge: that edge reaches the output 16 ps after the next reference edge's time, as the
    ring at ss did in CI's run of fc2b334 (doc/notes/ripple-judge-latency-ss.md)."""
    out = []
    for j in range(cycles):
        ref = T0 + (j + 1) * TREF
        out += [ref + latency + k * own for k in range(N - 1)] + [ref + TREF + last]
    return np.array(out)


def test_ring_edge_after_the_reference_time_is_judged():
    clk, osc, start = judged(run(late_rises()))
    assert start == pytest.approx(18e-9)
    # each cycle: own periods of 1.9, 1.9 and 1.916 ns, then the replaced one of 2.3 - 0.016 ns
    want = np.tile([1.9e-9, 1.9e-9, 1.916e-9, 2.284e-9], CYCLES)
    assert clk == pytest.approx(want, abs=1e-14)
    assert osc == pytest.approx(want, abs=1e-14)


def test_missing_ring_edge_fails():
    rises = late_rises()
    rises = np.delete(rises, np.flatnonzero(rises > 30e-9)[0])   # a ring edge in cycle 2
    with pytest.raises(ValueError, match="cycle 2: clk_out's edge 8"):
        judged(run(rises))


def test_extra_edge_fails():
    rises = np.sort(np.append(late_rises(), 29.3e-9))            # between two ring edges
    with pytest.raises(ValueError, match="cycle 2: clk_out's edge 8"):
        judged(run(rises))


def test_short_run_fails():
    rises = clean_rises(cycles=4)
    with pytest.raises(ValueError, match="rising edges"):
        judged(run(rises))


def test_missing_waveform_fails():
    d = run(clean_rises())
    del d["osc"]
    with pytest.raises(ValueError, match="lack osc"):
        judged(d)


@pytest.mark.parametrize("clean, rippled", [
    (np.full(8, 2e-9), np.full(7, 2e-9)),
    (np.full(6, 2e-9), np.full(6, 2e-9)),
    (np.full(8, 2e-9), np.array([2e-9] * 7 + [np.nan])),
    (np.full(8, 2e-9), np.array([2e-9] * 7 + [-1e-9])),
])
def test_garbled_periods_fail(clean, rippled):
    with pytest.raises(ValueError):
        ripple.added_pp(clean, rippled, N)


def test_missing_run_fails():
    c, r = periods(1e-12)
    with pytest.raises(ValueError, match="not one without ripple"):
        ripple.figures({4: {1: (r, r)}})
    with pytest.raises(ValueError, match="no N"):
        ripple.figures({})


def test_garbled_waveform_file_fails():
    with pytest.raises(ValueError):
        measure.read_wrdata(os.path.join(ROOT, "tests", "cases", "wrdata_garbled_number.txt"))
