"""Tests of model/measure.py: signals with known answers, and inputs that must be refused."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import measure as m

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9


def trapezoid_clock(period, high, edge, cycles, vdd=1.8, t_first=1 * NS):
    """PWL samples of a clock: linear edges of `edge` s, high `high` s at mid-rail.

    Rises cross vdd/2 at t_first + k*period, falls at that + high.
    """
    t, v = [0.0], [0.0]
    for k in range(cycles):
        r = t_first + k * period
        f = r + high
        t += [r - edge / 2, r + edge / 2, f - edge / 2, f + edge / 2]
        v += [0.0, vdd, vdd, 0.0]
    t.append(t[-1] + period)
    v.append(0.0)
    return np.array(t), np.array(v)


# ---------------------------------------------------------------- read_wrdata

def test_read_wrdata_ngspice_layout():
    d = m.read_wrdata(CASES / "wrdata_ngspice.txt")
    # v(OSC) is a single node's voltage: lower-cased and unwrapped; others only lower-cased.
    assert list(d) == ["time", "osc", "refd", "i(vdd)", "vdd#branch"]
    np.testing.assert_array_equal(d["time"], [0.0, 1e-10, 2e-10, 3e-10])
    np.testing.assert_array_equal(d["osc"], [0.0, 0.9, 1.8, 1.8])
    np.testing.assert_array_equal(d["refd"], [1.8, 1.8, 0.0, 0.0])
    np.testing.assert_array_equal(d["i(vdd)"], [-1e-3, -2e-3, -3e-3, -4e-3])


@pytest.mark.parametrize("case, why", [
    ("wrdata_empty.txt", "empty"),
    ("wrdata_names_only.txt", "no data"),
    ("wrdata_no_names.txt", "wr_vecnames"),
    ("wrdata_two_scales.txt", "wr_singlescale"),
    ("wrdata_short_row.txt", "garbled"),
    ("wrdata_garbled_number.txt", "garbled"),
    ("wrdata_nan.txt", "not finite"),
    ("wrdata_time_back.txt", "not strictly increasing"),
    ("wrdata_time_repeat.txt", "not strictly increasing"),
    ("wrdata_not_time.txt", "not time"),
    ("wrdata_name_clash.txt", "both read as 'osc'"),
    ("wrdata_one_sample.txt", "needs at least 2"),
    ("no_such_file.txt", "no such wrdata file"),
])
def test_read_wrdata_refuses(case, why):
    with pytest.raises(ValueError, match=why):
        m.read_wrdata(CASES / case)


def test_read_wrdata_refuses_binary(tmp_path):
    p = tmp_path / "raw.bin"
    p.write_bytes(b"time v(osc)\n\x00\xff\xfe\x01\n")
    with pytest.raises(ValueError):
        m.read_wrdata(p)


def test_read_wrdata_from_ngspice(tmp_path):
    """The real simulator's file: a 2 ns pulse, 100 ps linear edges, 0.5 ns flat top."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH: this test needs it"
    (tmp_path / "pulse.sp").write_text(
        "* pulse written by wrdata\n"
        "V1 in 0 PULSE(0 1.8 1n 100p 100p 0.5n 2n)\n"
        "R1 in 0 1k\n"
        ".tran 10p 9n\n"
        ".control\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "run\n"
        "wrdata pulse.txt v(in) i(V1)\n"
        ".endc\n"
        ".end\n")
    run = subprocess.run([ngspice, "-b", "pulse.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    d = m.read_wrdata(tmp_path / "pulse.txt")
    assert set(d) == {"time", "in", "i(v1)"}
    # Mid-rail crossings: rises at 1.05 + 2k ns, falls 0.6 ns after each.
    rise = m.edges(d["time"], d["in"], 0.9, "rise")
    fall = m.edges(d["time"], d["in"], 0.9, "fall")
    np.testing.assert_allclose(rise, [1.05 * NS, 3.05 * NS, 5.05 * NS, 7.05 * NS], atol=0.01 * PS)
    np.testing.assert_allclose(fall, [1.65 * NS, 3.65 * NS, 5.65 * NS, 7.65 * NS], atol=0.01 * PS)
    assert m.duty_pct(d["time"], d["in"], 0.9, 0.5 * NS, 8.5 * NS) == pytest.approx(30.0, abs=1e-6)
    # The source's current flows into its + node: -v/R while the pulse is high.
    top = (d["time"] > 1.2 * NS) & (d["time"] < 1.5 * NS)
    np.testing.assert_allclose(d["i(v1)"][top], -1.8e-3, rtol=1e-6)


# ---------------------------------------------------------------- edges

def test_edges_interpolated_and_not_swapped():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    np.testing.assert_allclose(m.edges(t, v, 0.25, "rise"), [0.25 * NS, 2.25 * NS], rtol=1e-12)
    np.testing.assert_allclose(m.edges(t, v, 0.25, "fall"), [1.75 * NS, 3.75 * NS], rtol=1e-12)
    # A higher threshold moves rises later and falls earlier.
    np.testing.assert_allclose(m.edges(t, v, 0.75, "rise"), [0.75 * NS, 2.75 * NS], rtol=1e-12)
    np.testing.assert_allclose(m.edges(t, v, 0.75, "fall"), [1.25 * NS, 3.25 * NS], rtol=1e-12)


def test_edges_sample_on_threshold_counts_once():
    t = np.arange(7) * NS
    v = np.array([0.0, 0.9, 0.9, 1.8, 0.9, 0.0, 0.9])
    np.testing.assert_allclose(m.edges(t, v, 0.9, "rise"), [1 * NS, 6 * NS])
    # The sample on the threshold is high: the fall leaves from it.
    np.testing.assert_allclose(m.edges(t, v, 0.9, "fall"), [4 * NS])


def test_edges_rise_and_fall_alternate():
    rng = np.random.default_rng(1)
    t = np.cumsum(rng.uniform(1, 3, 400)) * PS
    v = rng.uniform(0, 1.8, 400)
    r = m.edges(t, v, 0.9, "rise")
    f = m.edges(t, v, 0.9, "fall")
    both = np.sort(np.concatenate([r, f]))
    is_rise = np.isin(both, r)
    assert r.size > 50 and abs(r.size - f.size) <= 1
    assert np.all(is_rise[1:] != is_rise[:-1])


def test_edges_none_is_empty():
    t = np.array([0.0, 1.0, 2.0]) * NS
    assert m.edges(t, np.array([0.0, 0.5, 0.2]), 0.9, "rise").size == 0


@pytest.mark.parametrize("t, v, thr, kind, why", [
    ([0, 1, 2], [0, 1], 0.5, "rise", "samples"),
    ([0, 2, 1], [0, 1, 0], 0.5, "rise", "not strictly increasing"),
    ([0, 1, 1], [0, 1, 0], 0.5, "rise", "not strictly increasing"),
    ([0, 1, 2], [0, np.nan, 0], 0.5, "rise", "non-finite"),
    ([], [], 0.5, "rise", "needs at least 2"),
    ([0, 1, 2], [0, 1, 0], 0.5, "up", "kind"),
    ([0, 1, 2], [0, 1, 0], None, "rise", "thr is missing"),
    ([0, 1, 2], [0, 1, 0], np.inf, "fall", "not finite"),
    (None, [0, 1, 0], 0.5, "rise", "t is missing"),
    ([0, 1, 2], "abc", 0.5, "rise", "not numeric"),
])
def test_edges_refuses(t, v, thr, kind, why):
    with pytest.raises(ValueError, match=why):
        m.edges(t, v, thr, kind)


# ---------------------------------------------------------------- sample

def test_sample_interpolates():
    t = np.array([0.0, 1.0, 3.0]) * NS
    v = np.array([0.0, 1.8, 0.6])
    np.testing.assert_allclose(m.sample(t, v, np.array([0.5, 1.0, 2.0, 3.0, 0.0]) * NS),
                               [0.9, 1.8, 1.2, 0.6, 0.0], rtol=1e-12)


@pytest.mark.parametrize("times, why", [
    ([3.5 * NS], "outside the data"),
    ([-1 * PS, 1 * NS], "outside the data"),
    ([], "at least 1"),
    (None, "times is missing"),
    ([np.nan], "non-finite"),
])
def test_sample_refuses(times, why):
    t = np.array([0.0, 1.0, 3.0]) * NS
    with pytest.raises(ValueError, match=why):
        m.sample(t, np.array([0.0, 1.8, 0.6]), times)


# ---------------------------------------------------------------- high_time

def test_high_time_whole_pulses():
    # 30% duty at 2 ns: 600 ps high in each 2 ns span that holds one whole pulse
    t, v = trapezoid_clock(2 * NS, 0.6 * NS, 40 * PS, 8)
    bounds = np.array([0.5, 2.5, 4.5, 8.5]) * NS
    np.testing.assert_allclose(m.high_time(t, v, 0.9, bounds), [0.6 * NS, 0.6 * NS, 1.2 * NS],
                               rtol=0, atol=1e-6 * PS)
    # The complement is high for the rest of each span: swapped edges would read 600 ps.
    np.testing.assert_allclose(m.high_time(t, 1.8 - v, 0.9, bounds),
                               [1.4 * NS, 1.4 * NS, 2.8 * NS], rtol=0, atol=1e-6 * PS)


def test_high_time_bound_inside_a_pulse():
    t, v = trapezoid_clock(2 * NS, 0.6 * NS, 40 * PS, 4)
    # Rises at 1, 3 ... ns, falls at 1.6, 3.6 ... ns: bounds at 1.2 and 3.5 ns cut two pulses.
    np.testing.assert_allclose(m.high_time(t, v, 0.9, np.array([0.0, 1.2, 3.5, 9.0]) * NS),
                               [0.2 * NS, 0.4 * NS + 0.5 * NS, 0.1 * NS + 1.2 * NS],
                               rtol=0, atol=1e-6 * PS)
    np.testing.assert_allclose(m.high_time(t, v, 0.9, np.array([1.1, 1.5]) * NS), [0.4 * NS],
                               rtol=0, atol=1e-6 * PS)


def test_high_time_high_at_the_ends():
    # High from the first sample to 1.5 ns, low, high from 4.5 ns to the last sample at 6 ns.
    t = np.array([0.0, 1.0, 2.0, 4.0, 5.0, 6.0]) * NS
    v = np.array([1.8, 1.8, 0.0, 0.0, 1.8, 1.8])
    np.testing.assert_allclose(m.high_time(t, v, 0.9, np.array([0.0, 3.0, 6.0]) * NS),
                               [1.5 * NS, 1.5 * NS], rtol=0, atol=1e-6 * PS)
    np.testing.assert_allclose(m.high_time(t, np.full(6, 1.8), 0.9, [0.0, 6 * NS]), [6 * NS])
    np.testing.assert_allclose(m.high_time(t, np.zeros(6), 0.9, [0.0, 6 * NS]), [0.0])


@pytest.mark.parametrize("bounds, thr, why", [
    ([0.0, 20 * NS], 0.9, "outside the data"),
    ([-1 * NS, 2 * NS], 0.9, "outside the data"),
    ([3 * NS, 2 * NS], 0.9, "not strictly increasing"),
    ([2 * NS], 0.9, "at least 2"),
    (None, 0.9, "bounds is missing"),
    ([0.0, 2 * NS], None, "thr is missing"),
])
def test_high_time_refuses(bounds, thr, why):
    t, v = trapezoid_clock(2 * NS, 0.6 * NS, 40 * PS, 4)
    with pytest.raises(ValueError, match=why):
        m.high_time(t, v, thr, bounds)


# ---------------------------------------------------------------- injected_edges, ref_cycles

def synthetic_ring(n_list, deltas, t0=3 * NS, base=2 * NS, lead=3, tail=4):
    """Output rising edges of a ring whose reference cycles have n_list[k] periods.

    The other periods wobble by +-1 ps around `base` (mean exactly base); the replaced period,
    the last of each cycle, is base + deltas[k]. `lead` and `tail` periods before the first and
    after the last injected edge belong to no whole cycle. Returns (osc_rise, injected edges).
    """
    periods = [base] * lead
    for n, d in zip(n_list, deltas):
        wob = [base + (PS if j % 2 else -PS) for j in range(n - 1)]
        if (n - 1) % 2:
            wob[-1] = base  # keep the mean at base for an odd number of others
        periods += wob + [base + d]
    periods += [base] * tail
    rise = t0 + np.concatenate([[0.0], np.cumsum(periods)])
    starts = lead + np.concatenate([[0], np.cumsum(n_list)])
    return rise, rise[starts]


def test_ref_cycles_known_ring():
    n_list = [10, 10, 11, 9, 10, 10]
    deltas = [30 * PS, -15 * PS, 0.0, 7 * PS, -60 * PS, 2 * PS]
    rise, inj = synthetic_ring(n_list, deltas)
    c = m.ref_cycles(rise, inj, 10)
    np.testing.assert_array_equal(c["count"], n_list)
    np.testing.assert_allclose(c["mean_other"], 2 * NS, rtol=0, atol=1e-6 * PS)
    np.testing.assert_allclose(c["replaced"], 2 * NS + np.array(deltas), rtol=0, atol=1e-6 * PS)
    np.testing.assert_allclose(c["err"], deltas, rtol=0, atol=1e-6 * PS)
    np.testing.assert_array_equal(c["start"], inj[:-1])


def test_ref_cycles_period_of_one():
    rise, inj = synthetic_ring([10, 1, 10], [5 * PS, 0.0, 5 * PS])
    c = m.ref_cycles(rise, inj, 10)
    np.testing.assert_array_equal(c["count"], [10, 1, 10])
    assert np.isnan(c["err"][1]) and np.isnan(c["mean_other"][1])
    np.testing.assert_allclose(c["err"][[0, 2]], 5 * PS, atol=1e-6 * PS)


def test_injected_edges_follow_reference():
    rise, inj = synthetic_ring([10, 10, 10], [0.0, 0.0, 0.0])
    ref = inj - 0.7 * NS  # each reference edge reaches the output 0.7 ns later
    np.testing.assert_array_equal(m.injected_edges(rise, ref), inj)


def test_injected_edges_refuses():
    rise, inj = synthetic_ring([10, 10], [0.0, 0.0], tail=0)
    with pytest.raises(ValueError, match="ref_entered is missing"):
        m.injected_edges(rise, None)
    with pytest.raises(ValueError, match="osc_rise is missing"):
        m.injected_edges(None, inj)
    with pytest.raises(ValueError, match="at least 1"):
        m.injected_edges(rise, [])
    with pytest.raises(ValueError, match="ref_entered is not strictly increasing"):
        m.injected_edges(rise, (inj - 0.7 * NS)[::-1])
    with pytest.raises(ValueError, match="osc_rise is not strictly increasing"):
        m.injected_edges(rise[::-1], inj - 0.7 * NS)
    with pytest.raises(ValueError, match="non-finite"):
        m.injected_edges(rise, [inj[0], np.nan])
    with pytest.raises(ValueError, match="no output rising edge after"):
        m.injected_edges(rise, np.append(inj, inj[-1] + NS) - 0.1 * NS)
    with pytest.raises(ValueError, match="no output rising edge between"):
        m.injected_edges(rise, [inj[0] - 0.3 * NS, inj[0] - 0.2 * NS])


def test_ref_cycles_refuses():
    rise, inj = synthetic_ring([10, 10, 10], [0.0, 0.0, 0.0])
    with pytest.raises(ValueError, match="not one of the output's rising edges"):
        m.ref_cycles(rise, inj - 0.7 * NS, 10)
    with pytest.raises(ValueError, match="not one of the output's rising edges"):
        m.ref_cycles(rise, inj + 1 * PS, 10)
    with pytest.raises(ValueError, match="not strictly increasing"):
        m.ref_cycles(rise, inj[::-1], 10)
    with pytest.raises(ValueError, match="not strictly increasing"):
        m.ref_cycles(rise[::-1], inj, 10)
    with pytest.raises(ValueError, match="at least 2"):
        m.ref_cycles(rise, inj[:1], 10)
    with pytest.raises(ValueError, match="positive integer"):
        m.ref_cycles(rise, inj, 0)
    with pytest.raises(ValueError, match="positive integer"):
        m.ref_cycles(rise, inj, 2.5)
    with pytest.raises(ValueError, match="missing"):
        m.ref_cycles(None, inj, 10)


def test_ref_periods_counts_the_edges_that_did_not_enter():
    ref = 2 * NS + np.arange(12) * 20 * NS
    np.testing.assert_array_equal(m.ref_periods(ref, ref[2:9]), np.ones(6))
    # A ring at the 2x harmonic lets every other reference edge pass.
    np.testing.assert_array_equal(m.ref_periods(ref, ref[[1, 2, 4, 6, 9, 10]]), [1, 2, 2, 3, 1])


def test_ref_periods_refuses():
    ref = 2 * NS + np.arange(12) * 20 * NS
    with pytest.raises(ValueError, match="not one of the reference's rising edges"):
        m.ref_periods(ref, ref[2:6] + 1 * PS)
    with pytest.raises(ValueError, match="not one of the reference's rising edges"):
        m.ref_periods(ref, np.append(ref[2:6], ref[-1] + 20 * NS))
    with pytest.raises(ValueError, match="not strictly increasing"):
        m.ref_periods(ref, ref[6:2:-1])
    with pytest.raises(ValueError, match="at least 2"):
        m.ref_periods(ref, ref[3:4])
    with pytest.raises(ValueError, match="missing"):
        m.ref_periods(None, ref[2:6])


# ---------------------------------------------------------------- lock_cycles

def test_lock_cycles_first_of_the_last_run():
    counts = np.array([7, 12, 9, 10, 10, 10, 11] + [10] * 12)
    errs = np.array([400, -300, 90, 15, -19, 5, 0] + [3, -2] * 6) * PS
    # Cycles 3-5 lock, cycle 6 has 11 periods: lock holds from cycle 7.
    assert m.lock_cycles(counts, errs, 10) == 7


def test_lock_cycles_spread_about_the_mean_two_sided():
    counts = np.full(14, 10)
    # From cycle 1 the mean is 30.4 ps and 35 ps lies 4.6 ps off it; with cycle 0 the mean is
    # 30.8 ps and 36 ps lies 5.2 ps off it.
    errs = np.array([36, 35] + [30] * 12) * PS
    assert m.lock_cycles(counts, errs, 10) == 1
    assert m.lock_cycles(counts, -errs, 10) == 1
    assert m.lock_cycles(counts, errs, 10, tol_ps=6) == 0
    assert m.lock_cycles(counts, errs, 10, tol_ps=4) == 2


def test_lock_cycles_steady_error_is_locked():
    # A loop held at 30 ps: the lock test judges the spread, so this is a lock from cycle 0.
    counts = np.full(12, 10)
    errs = (30 + np.array([1, -1] * 6)) * PS
    assert m.lock_cycles(counts, errs, 10) == 0
    assert m.lock_cycles(counts, -errs, 10) == 0


def late_lock(first_locked=45, cycles=70):
    """counts and errs of a loop that settles at cycle first_locked: far before, 2 +- 1 ps after,
    and 12 ps in the cycle just before it (10 ps off the settled mean)."""
    errs = np.array([100 - 2 * k for k in range(first_locked - 1)] + [12]
                    + [2 + (1 if k % 2 else -1) for k in range(cycles - first_locked)]) * PS
    return np.full(cycles, 10), errs


def test_lock_cycles_late_lock_is_seen():
    counts, errs = late_lock()
    assert m.lock_cycles(counts, errs, 10) == 45
    assert m.lock_cycles(counts, -errs, 10) == 45
    # a wrong count in cycle 44 instead of a large error
    errs2 = errs.copy()
    errs2[44] = 2 * PS
    counts2 = counts.copy()
    counts2[44] = 11
    assert m.lock_cycles(counts2, errs2, 10) == 45
    # nine held cycles are not enough
    with pytest.raises(m.NoLock, match="no run of 10"):
        m.lock_cycles(counts[:54], errs[:54], 10)
    assert m.lock_cycles(counts[:54], errs[:54], 10, min_run=9) == 45


def test_lock_cycles_nan_err_is_not_lock():
    counts = np.full(12, 10)
    errs = np.zeros(12)
    errs[1] = np.nan
    assert m.lock_cycles(counts, errs, 10) == 2


def test_lock_cycles_no_lock():
    counts = np.full(20, 10)
    errs = np.zeros(20)
    errs[-1] = 25 * PS  # the last cycle breaks it
    with pytest.raises(m.NoLock, match="no lock"):
        m.lock_cycles(counts, errs, 10)
    with pytest.raises(m.NoLock):
        m.lock_cycles(np.full(9, 10), np.zeros(9), 10)  # fewer than min_run cycles
    with pytest.raises(m.NoLock):
        m.lock_cycles(np.full(20, 5), np.zeros(20), 10)  # locked at N/2 is no lock
    assert m.lock_cycles(np.full(9, 10), np.zeros(9), 10, min_run=9) == 0


@pytest.mark.parametrize("counts, errs, kw, why", [
    ([], [], {}, "at least 1"),
    ([10, 10], [0.0], {}, "errs has shape"),
    ([10, 10], None, {}, "errs is missing"),
    ([10, 10], [0.0, np.inf], {}, "infinite"),
    ([10, np.nan], [0.0, 0.0], {}, "non-finite"),
    ([10, 10], ["a", 0.0], {}, "not numeric"),
    ([10, 10], [0.0, 0.0], {"tol_ps": 0}, "positive"),
    ([10, 10], [0.0, 0.0], {"min_run": 0}, "positive integer"),
])
def test_lock_cycles_refuses(counts, errs, kw, why):
    with pytest.raises(ValueError, match=why):
        m.lock_cycles(counts, errs, 10, **kw)


# ---------------------------------------------------------------- period_error_ps

@pytest.mark.parametrize("errs, worst", [
    ([3, -12, 5], 12.0),
    ([5, -12, 3], 12.0),
    ([-12, 3, 5], 12.0),
    ([11, -4], 11.0),
    ([-4, 11], 11.0),
    ([-0.5], 0.5),
])
def test_period_error_ps_worst(errs, worst):
    assert m.period_error_ps(np.array(errs) * PS) == pytest.approx(worst, rel=1e-12)


def test_period_error_ps_end_to_end():
    rise, inj = synthetic_ring([13, 8] + [10] * 14, [900 * PS, -400 * PS] + [3 * PS, -4 * PS] * 7)
    c = m.ref_cycles(rise, inj, 10)
    k = m.lock_cycles(c["count"], c["err"], 10)
    assert k == 2
    h = m.held_periods(rise, inj[k:])
    # mean period 2 ns - 0.05 ps: the replaced periods lie 3.05 and -3.95 ps off it
    assert h["mean"] == pytest.approx(2 * NS - 0.05 * PS, abs=1e-6 * PS)
    assert m.period_error_ps(h["replaced"] - h["mean"]) == pytest.approx(3.95, abs=1e-6)


def test_period_error_not_bounded_by_the_lock_test():
    # Replaced period 33.3 ps above the others, 30 ps above the mean of all ten: a steady error
    # that the lock test accepts and the period error reports in full.
    rise, inj = synthetic_ring([10] * 14, [100 / 3 * PS] * 14)
    c = m.ref_cycles(rise, inj, 10)
    k = m.lock_cycles(c["count"], c["err"], 10)
    assert k == 0
    h = m.held_periods(rise, inj[k:])
    assert m.period_error_ps(h["replaced"] - h["mean"]) == pytest.approx(30.0, abs=1e-6)
    # the others lie 1 ps either side of 2 ns, 3.33 ps below the mean: the replaced one is worst
    assert m.period_error_ps(h["periods"] - h["mean"]) == pytest.approx(30.0, abs=1e-6)
    assert h["periods"].size == 140 and h["replaced"].size == 14


def test_held_periods_worst_period_anywhere():
    # one ordinary period 50 ps long in cycle 3: the deviation finds it, the replaced error not
    rise, inj = synthetic_ring([10] * 8, [0.0] * 8)
    rise = rise.copy()
    i = int(np.searchsorted(rise, inj[3])) + 4
    rise[i:] += 50 * PS
    inj = np.where(inj > rise[i - 1], inj + 50 * PS, inj)
    h = m.held_periods(rise, inj)
    dev = h["periods"] - h["mean"]
    # 50 ps on a period of 2 ns + 1 ps, against a mean of 2 ns + 0.625 ps
    assert m.period_error_ps(dev) == pytest.approx(50.375, abs=1e-6)
    assert m.period_error_ps(h["replaced"] - h["mean"]) < 2


def test_held_periods_refuses():
    rise, inj = synthetic_ring([10] * 4, [0.0] * 4)
    with pytest.raises(ValueError, match="not one of"):
        m.held_periods(rise, inj + 1 * PS)
    with pytest.raises(ValueError, match="not strictly increasing"):
        m.held_periods(rise, inj[::-1])
    with pytest.raises(ValueError, match="at least 2"):
        m.held_periods(rise, inj[:1])
    with pytest.raises(ValueError, match="missing"):
        m.held_periods(None, inj)


@pytest.mark.parametrize("errs, why", [
    ([], "at least 1"), (None, "missing"), ([1e-12, np.nan], "non-finite"),
])
def test_period_error_ps_refuses(errs, why):
    with pytest.raises(ValueError, match=why):
        m.period_error_ps(errs)


# ---------------------------------------------------------------- duty_pct

def test_duty_pct_known():
    t, v = trapezoid_clock(2 * NS, 0.6 * NS, 40 * PS, 12)
    assert m.duty_pct(t, v, 0.9, 0, t[-1]) == pytest.approx(30.0, abs=1e-9)
    # The complement: swapped edges would read 30 here.
    assert m.duty_pct(t, 1.8 - v, 0.9, 1.5 * NS, t[-1]) == pytest.approx(70.0, abs=1e-9)


def test_duty_pct_span_counts_whole_periods_only():
    t, v = trapezoid_clock(2 * NS, 1.1 * NS, 40 * PS, 12)
    # Rises at 1, 3, 5 ... ns: a span from 2 to 11.9 ns holds the periods from 3 to 11 ns.
    assert m.duty_pct(t, v, 0.9, 2 * NS, 11.9 * NS) == pytest.approx(55.0, abs=1e-9)


def test_duty_pct_mean_high_over_mean_period():
    # Periods 2 and 3 ns, high 1.2 and 1.2 ns: 2.4 / 5 = 48 %.
    t = np.array([0, 0.99, 1.01, 2.19, 2.21, 2.99, 3.01, 4.19, 4.21, 5.99, 6.01, 7]) * NS
    v = np.array([0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8])
    assert m.duty_pct(t, v, 0.9, 0, 7 * NS) == pytest.approx(48.0, abs=1e-9)


@pytest.mark.parametrize("t0, t1, why", [
    (5 * NS, 4 * NS, "must come before"),
    (0.0, 4.5 * NS, "need at least two whole periods"),
    (-1 * NS, 10 * NS, "outside the data"),
    (0.0, 1 * 1e-6, "outside the data"),
    (None, 10 * NS, "t0 is missing"),
])
def test_duty_pct_refuses(t0, t1, why):
    t, v = trapezoid_clock(2 * NS, 1 * NS, 40 * PS, 6)
    with pytest.raises(ValueError, match=why):
        m.duty_pct(t, v, 0.9, t0, t1)


def test_duty_pct_refuses_flat():
    t = np.linspace(0, 10 * NS, 50)
    with pytest.raises(ValueError, match="0 rising edges"):
        m.duty_pct(t, np.full(50, 1.8), 0.9, 0, 10 * NS)


# ---------------------------------------------------------------- period_duty_pct

def clock_of(periods, highs, t_first=1 * NS, edge=20 * PS, vdd=1.8):
    """PWL samples of a clock with the given periods and high times (s), linear edges."""
    t, v = [0.0], [0.0]
    r = t_first
    for p, h in zip(periods, highs):
        f = r + h
        t += [r - edge / 2, r + edge / 2, f - edge / 2, f + edge / 2]
        v += [0.0, vdd, vdd, 0.0]
        r += p
    t += [r - edge / 2, r + edge / 2, r + edge]
    v += [0.0, vdd, vdd]
    return np.array(t), np.array(v)


@pytest.mark.parametrize("highs, lo, hi", [
    ([1.0, 0.9, 1.0, 1.1], 45.0, 55.0),
    ([1.1, 1.0, 0.9, 1.0], 45.0, 55.0),
    ([1.0, 1.0, 1.04, 1.0], 50.0, 52.0),
])
def test_period_duty_pct_each_period(highs, lo, hi):
    t, v = clock_of([2 * NS] * 4, np.array(highs) * NS)
    d = m.period_duty_pct(t, v, 0.9, 0, t[-1])
    np.testing.assert_allclose(d, np.array(highs) * 50, atol=1e-9)
    assert d.min() == pytest.approx(lo, abs=1e-9) and d.max() == pytest.approx(hi, abs=1e-9)
    # the complement: high from each fall to the next rise, periods from fall to fall
    h = np.array(highs)
    dc = m.period_duty_pct(t, 1.8 - v, 0.9, 0, t[-1])
    np.testing.assert_allclose(dc, 100 * (2 - h[:-1]) / (2 + h[1:] - h[:-1]), atol=1e-9)


def test_period_duty_pct_uneven_periods():
    # a 2.2 ns period high 1.0 ns, then 1.8 ns high 1.0 ns: 45.45 % and 55.56 %
    t, v = clock_of([2.2 * NS, 1.8 * NS], [1.0 * NS, 1.0 * NS])
    np.testing.assert_allclose(m.period_duty_pct(t, v, 0.9, 0, t[-1]), [100 / 2.2, 100 / 1.8],
                               atol=1e-9)


@pytest.mark.parametrize("t0, t1, why", [
    (5 * NS, 4 * NS, "must come before"),
    (0.0, 1.5 * NS, "need at least one whole period"),
    (-1 * NS, 5 * NS, "outside the data"),
    (None, 5 * NS, "t0 is missing"),
])
def test_period_duty_pct_refuses(t0, t1, why):
    t, v = clock_of([2 * NS] * 3, [1 * NS] * 3)
    with pytest.raises(ValueError, match=why):
        m.period_duty_pct(t, v, 0.9, t0, t1)


# ---------------------------------------------------------------- window_margins

def windows(ref_m, hand_m, tail_cut=False):
    """Edge times of windows with the given margins (s), one every 20 ns.

    fb falls 1.8 ns after each reference edge that entered; win falls hand_m before it. Extra
    reference edges and fb falls outside the windows must not be picked.
    """
    en, ref, win, fb = [], [0.2 * NS], [], []
    for k, (rm, hm) in enumerate(zip(ref_m, hand_m)):
        te = (10 + 20 * k) * NS
        tr = te + rm
        tf = tr + 1.8 * NS
        en.append(te)
        ref.append(tr)
        fb += [te - 1 * NS, tf]
        win.append(tf - hm)
    if tail_cut:
        te = (10 + 20 * len(ref_m)) * NS
        en.append(te)
        ref.append(te + 0.3 * NS)
    return np.array(ref), np.array(en), np.array(win), np.array(fb)


@pytest.mark.parametrize("ref_m, hand_m", [
    ([400, 200, 300], [500, 250, 180]),
    ([200, 300, 400], [180, 250, 500]),
    ([300, 400, 200], [250, 500, 180]),
])
def test_window_margins_worst(ref_m, hand_m):
    w = m.window_margins(*windows(np.array(ref_m) * PS, np.array(hand_m) * PS))
    np.testing.assert_allclose(w["ref_margin"], np.array(ref_m) * PS, atol=1e-6 * PS)
    np.testing.assert_allclose(w["handback_margin"], np.array(hand_m) * PS, atol=1e-6 * PS)
    assert w["ref_margin_min"] == pytest.approx(200 * PS, abs=1e-6 * PS)
    assert w["handback_margin_min"] == pytest.approx(180 * PS, abs=1e-6 * PS)
    assert w["windows"] == 3
    # each window's reference edge, not the stray one at 0.2 ns
    np.testing.assert_array_equal(w["ref_edge"], windows(np.array(ref_m) * PS,
                                                         np.array(hand_m) * PS)[0][1:])


def test_window_margins_late_handback_is_negative():
    w = m.window_margins(*windows(np.array([300, 300]) * PS, np.array([200, -50]) * PS))
    assert w["handback_margin_min"] == pytest.approx(-50 * PS, abs=1e-6 * PS)


def test_window_margins_last_window_cut_off():
    w = m.window_margins(*windows(np.array([300, 250]) * PS, np.array([200, 210]) * PS,
                                  tail_cut=True))
    assert w["windows"] == 2
    assert w["ref_margin_min"] == pytest.approx(250 * PS, abs=1e-6 * PS)


def test_window_margins_refuses():
    ref, en, win, fb = windows(np.array([300, 300, 300]) * PS, np.array([200, 200, 200]) * PS)
    with pytest.raises(ValueError, match="yet another window follows"):
        m.window_margins(ref, en, np.delete(win, 1)[:1], fb)
    with pytest.raises(ValueError, match="did not shut before the next window"):
        m.window_margins(ref, en, np.delete(win, 0), fb)
    early = win.copy()
    early[1] = en[1] + 0.1 * NS
    with pytest.raises(ValueError, match="before its reference edge"):
        m.window_margins(ref, en, early, fb)
    late = win.copy()
    late[0] = en[0] + 15 * NS
    with pytest.raises(ValueError, match="stayed open across the reference edge"):
        m.window_margins(np.sort(np.append(ref, en[0] + 12 * NS)), en, late, fb)
    with pytest.raises(ValueError, match="fb did not fall"):
        m.window_margins(ref, en, win, np.delete(fb, [1, 2]))
    with pytest.raises(ValueError, match="not strictly increasing"):
        m.window_margins(ref, en[::-1], win, fb)
    with pytest.raises(ValueError, match="at least 1"):
        m.window_margins(ref, en, [], fb)
    with pytest.raises(ValueError, match="no whole window"):
        m.window_margins(ref[:1], en[:1], win[:1], fb[:1])


# ---------------------------------------------------------------- handoff_margins

def handoffs(park_m, ref_m, fbup_m, erdn_m):
    """Edge times of cycles with the given margins (s), one reference cycle every 20 ns.

    fb falls at the park's fb edge 1 ns before the next rise; the park comes park_m before that
    rise; en_ref rises ref_m before the reference edge; fb falls 1 ns after the reference edge;
    en_fb rises and en_ref falls fbup_m and erdn_m before that fall. fb also runs at 500 MHz
    before each park, and stray reference edges lie outside the windows.
    """
    ref, park, fbup, eru, erd, fbr, fbf = [0.5 * NS], [], [], [], [], [], []
    for k, (pm, rm, hm, dm) in enumerate(zip(park_m, ref_m, fbup_m, erdn_m)):
        t0 = (5 + 20 * k) * NS
        for j in range(3):
            fbr.append(t0 + 2 * j * NS)
            fbf.append(t0 + (2 * j + 1) * NS)
        tff = fbf[-1]
        fbr.append(tff + 1 * NS)
        park.append(tff + 1 * NS - pm)
        tr = tff + 4 * NS
        eru.append(tr - rm)
        ref.append(tr)
        fbf.append(tr + 1 * NS)
        fbup.append(tr + 1 * NS - hm)
        erd.append(tr + 1 * NS - dm)
        fbr.append(tr + 2 * NS)
    return [np.array(x) for x in (ref, park, fbup, eru, erd, fbr, fbf)]


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_handoff_margins_worst(order):
    park_m = np.array([400, 200, 300])[order] * PS
    ref_m = np.array([500, 250, 350])[order] * PS
    fbup_m = np.array([300, 600, 200])[order] * PS
    erdn_m = np.array([350, 160, 400])[order] * PS
    h = m.handoff_margins(*handoffs(park_m, ref_m, fbup_m, erdn_m))
    np.testing.assert_allclose(h["park"], park_m, atol=1e-6 * PS)
    np.testing.assert_allclose(h["ref"], ref_m, atol=1e-6 * PS)
    np.testing.assert_allclose(h["handback"], np.minimum(fbup_m, erdn_m), atol=1e-6 * PS)
    assert h["park_min"] == pytest.approx(200 * PS, abs=1e-6 * PS)
    assert h["ref_min"] == pytest.approx(250 * PS, abs=1e-6 * PS)
    assert h["handback_min"] == pytest.approx(160 * PS, abs=1e-6 * PS)
    assert h["windows"] == 3


def test_handoff_margins_late_is_negative():
    # park 100 ps after fb rose again, hand-back 50 ps after fb fell
    h = m.handoff_margins(*handoffs(np.array([300, -100]) * PS, np.array([300, 300]) * PS,
                                    np.array([300, -50]) * PS, np.array([300, 300]) * PS))
    assert h["park_min"] == pytest.approx(-100 * PS, abs=1e-6 * PS)
    assert h["handback_min"] == pytest.approx(-50 * PS, abs=1e-6 * PS)


def test_handoff_margins_refuses():
    ref, park, fbup, eru, erd, fbr, fbf = handoffs(*(np.array([300, 300, 300]) * PS,) * 4)
    with pytest.raises(ValueError, match="yet another window follows"):
        m.handoff_margins(ref[:2], park, fbup, eru, erd, fbr, fbf)
    with pytest.raises(ValueError, match="did not finish before the next park"):
        m.handoff_margins(ref, park, fbup[[0, 2]], eru, erd, fbr, fbf)
    with pytest.raises(ValueError, match="not strictly increasing"):
        m.handoff_margins(ref, park[::-1], fbup, eru, erd, fbr, fbf)
    with pytest.raises(ValueError, match="at least 1"):
        m.handoff_margins(ref, park, [], eru, erd, fbr, fbf)
    with pytest.raises(ValueError, match="missing"):
        m.handoff_margins(ref, park, fbup, None, erd, fbr, fbf)
    with pytest.raises(ValueError, match="no whole window"):
        m.handoff_margins(ref[:1], park[:1], fbup, eru, erd, fbr, fbf)


# ---------------------------------------------------------------- compared_edges

def compared(errs, tail_cut=False):
    """Edge times of windows whose compared edge comes errs (s) after the reference edge.

    A window opens every 20 ns, its reference edge 0.6 ns later, and shuts 1.5 ns after that.
    fb also rises 1 and 3 ns before each window opens and 1 ns after it shuts, and a reference
    edge comes before the first window: none of these may be picked.
    """
    wr, wf, ref, fb = [], [], [0.5 * NS], []
    for k, e in enumerate(errs):
        to = (10 + 20 * k) * NS
        tr = to + 0.6 * NS
        ts = tr + 1.5 * NS
        wr.append(to)
        wf.append(ts)
        ref.append(tr)
        fb += [to - 3 * NS, to - 1 * NS, tr + e, ts + 1 * NS]
    if tail_cut:
        to = (10 + 20 * len(errs)) * NS
        wr.append(to)
        ref.append(to + 0.6 * NS)
        fb.append(to + 0.6 * NS)
    return np.array(wr), np.array(wf), np.array(ref), np.array(fb)


def test_compared_edges_known():
    errs = np.array([35, -60, 0, 250, -7]) * PS
    wr, wf, ref, fb = compared(errs)
    c = m.compared_edges(wr, wf, ref, fb)
    np.testing.assert_allclose(c["err"], errs, rtol=0, atol=1e-6 * PS)
    np.testing.assert_array_equal(c["ref"], ref[1:])
    np.testing.assert_allclose(c["compared"], ref[1:] + errs, rtol=0, atol=1e-6 * PS)
    np.testing.assert_array_equal(c["open"], wr)
    np.testing.assert_array_equal(c["shut"], wf)
    assert c["windows"] == 5
    # ref and fb swapped: the sign turns (a fast ring reads negative)
    np.testing.assert_allclose(m.compared_edges(wr, wf, np.sort(ref[1:] + errs), ref[1:])["err"],
                               -errs, rtol=0, atol=1e-6 * PS)


def test_compared_edges_last_window_cut_off():
    c = m.compared_edges(*compared(np.array([20, -30]) * PS, tail_cut=True))
    assert c["windows"] == 2
    np.testing.assert_allclose(c["err"], np.array([20, -30]) * PS, rtol=0, atol=1e-6 * PS)


def test_compared_edges_refuses():
    wr, wf, ref, fb = compared(np.array([20, -30, 10]) * PS)
    with pytest.raises(ValueError, match="never shut, yet another window follows"):
        m.compared_edges(wr, wf[:1], ref, fb)
    with pytest.raises(ValueError, match="did not shut before the next window"):
        m.compared_edges(wr, wf[[0, 2]], ref, fb)
    with pytest.raises(ValueError, match="before a reference edge"):
        m.compared_edges(wr, wf, np.delete(ref, 2), fb)
    with pytest.raises(ValueError, match="before fb rose"):
        m.compared_edges(wr, wf, ref, np.delete(fb, 6))
    early = wf.copy()
    early[1] = wr[1] + 0.3 * NS
    with pytest.raises(ValueError, match="before a reference edge"):
        m.compared_edges(wr, early, ref, fb)
    with pytest.raises(ValueError, match="not strictly increasing"):
        m.compared_edges(wr[::-1], wf, ref, fb)
    with pytest.raises(ValueError, match="at least 1"):
        m.compared_edges(wr, [], ref, fb)
    with pytest.raises(ValueError, match="no whole window"):
        m.compared_edges(wr[-1:], wf[:1], ref, fb)
    with pytest.raises(ValueError, match="missing"):
        m.compared_edges(wr, wf, None, fb)


# ---------------------------------------------------------------- step response

def test_step_error_pct_known():
    k = np.arange(7)
    e_tran = 100 * 0.7 ** k * PS
    e_model = 100 * 0.75 ** k * PS
    worst = np.max(np.abs(e_model - e_tran)) / PS
    assert m.step_error_pct(e_model, e_tran, 100 * PS) == pytest.approx(worst, rel=1e-9)
    assert m.step_error_pct(e_tran, e_model, -100 * PS) == pytest.approx(worst, rel=1e-9)
    # a model with twice the transistors' response is off by the whole step at the first cycle
    assert m.step_error_pct(2 * e_tran, e_tran, 100 * PS) == pytest.approx(100.0, rel=1e-9)


@pytest.mark.parametrize("where", [0, 3, 6])
def test_step_error_pct_worst_anywhere(where):
    e_tran = np.zeros(7)
    e_model = np.full(7, 2 * PS)
    e_model[where] = -25 * PS
    assert m.step_error_pct(e_model, e_tran, 100 * PS) == pytest.approx(25.0, rel=1e-9)


def test_step_tail_error_pct_known():
    e_tran = np.array([100, 70, 49, 34.3, 24]) * PS
    e_model = np.array([100, 80, 49, 30.3, 24]) * PS
    # worst difference after the first cycle 10 ps, the transistors' peak there 70 ps
    assert m.step_tail_error_pct(e_model, e_tran) == pytest.approx(100 * 10 / 70, rel=1e-9)
    assert m.step_tail_error_pct(-e_model, -e_tran) == pytest.approx(100 * 10 / 70, rel=1e-9)
    # the first cycle is left out, however far apart
    e_model[0] = 0
    assert m.step_tail_error_pct(e_model, e_tran) == pytest.approx(100 * 10 / 70, rel=1e-9)


@pytest.mark.parametrize("e_model, e_tran, step, why", [
    ([1e-12, 2e-12, 0.0], [1e-12, 0.0], 1e-10, "cycles"),
    ([1e-12, np.nan], [1e-12, 0.0], 1e-10, "non-finite"),
    ([1e-12, 0.0], [1e-12, 0.0], 0.0, "must not be zero"),
    (None, [1e-12, 0.0], 1e-10, "missing"),
    ([1e-12], [1e-12], 1e-10, "at least 2"),
])
def test_step_error_pct_refuses(e_model, e_tran, step, why):
    with pytest.raises(ValueError, match=why):
        m.step_error_pct(e_model, e_tran, step)


def test_step_tail_error_pct_refuses():
    with pytest.raises(ValueError, match="no response"):
        m.step_tail_error_pct([1e-10, 0.0, 0.0], [1e-10, 0.0, 0.0])
    with pytest.raises(ValueError, match="cycles"):
        m.step_tail_error_pct([1e-10, 0.0], [1e-10, 0.0, 0.0])


def test_wrong_sign_cycles_known():
    err = np.array([100, 70, 49, 34, 24, 3, -2]) * PS
    dv = -np.array([0.7, 0.5, 0.35, 0.24, 0.17, 0.02, -0.01]) * 1e-3
    assert m.wrong_sign_cycles(err, dv, 10 * PS) == (0, 5)
    # a ring corrected the wrong way: every judged cycle counts
    assert m.wrong_sign_cycles(err, -dv, 10 * PS) == (5, 5)
    # a reference step the other way, corrected upward
    assert m.wrong_sign_cycles(-err, -dv, 10 * PS) == (0, 5)
    dv2 = dv.copy()
    dv2[2] = 0.0
    dv2[4] = 1e-4
    assert m.wrong_sign_cycles(err, dv2, 10 * PS) == (2, 5)


def test_wrong_sign_cycles_refuses():
    with pytest.raises(ValueError, match="cycles"):
        m.wrong_sign_cycles([1e-10, 0.0], [1e-3], 1e-11)
    with pytest.raises(ValueError, match="must not be negative"):
        m.wrong_sign_cycles([1e-10], [1e-3], -1e-11)
    with pytest.raises(ValueError, match="missing"):
        m.wrong_sign_cycles(None, [1e-3], 1e-11)


# ---------------------------------------------------------------- net_charge_sign

def cp_current(pulses, t_end):
    """PWL current of charge-pump pulses (start s, width s, amps), 10 ps edges."""
    t, i = [0.0], [0.0]
    for start, width, amps in pulses:
        t += [start, start + 10 * PS, start + 10 * PS + width, start + 20 * PS + width]
        i += [0.0, amps, amps, 0.0]
    t.append(t_end)
    i.append(0.0)
    return np.array(t), np.array(i)


UA = 1e-6
FC = 1e-15


def test_net_charge_known():
    # 100 uA for 200 ps plus edges: 21 fC up; 100 uA for 100 ps plus edges: 11 fC down.
    t, i = cp_current([(5 * NS, 200 * PS, 100 * UA), (8 * NS, 100 * PS, -100 * UA),
                       (25 * NS, 200 * PS, 100 * UA), (28 * NS, 300 * PS, -100 * UA),
                       (45 * NS, 200 * PS, 100 * UA), (48 * NS, 200 * PS, -100 * UA)], 60 * NS)
    bounds = np.array([0, 20, 40, 60]) * NS
    np.testing.assert_allclose(m.net_charge(t, i, bounds), [10 * FC, -10 * FC, 0.0],
                               rtol=0, atol=1e-6 * FC)
    np.testing.assert_array_equal(m.net_charge_sign(t, i, bounds), [1, -1, 0])
    np.testing.assert_array_equal(m.net_charge_sign(t, -i, bounds), [-1, 1, 0])


def test_net_charge_bound_inside_a_pulse():
    t, i = cp_current([(5 * NS, 200 * PS, 100 * UA)], 20 * NS)
    # Up to 5.11 ns: half the 10 ps rising edge plus 100 ps of the top, 10.5 fC.
    q = m.net_charge(t, i, np.array([0, 5.11, 20]) * NS)
    np.testing.assert_allclose(q, [10.5 * FC, 10.5 * FC], rtol=1e-9)
    # Half-way up the rising edge: 5 ps at a mean of 25 uA, 0.125 fC.
    q = m.net_charge(t, i, np.array([5, 5.005]) * NS)
    np.testing.assert_allclose(q, [0.125 * FC], rtol=1e-9)


def test_net_charge_sign_tolerance():
    t = np.array([0.0, 40 * NS])
    bounds = np.array([0, 20, 40]) * NS
    leak = np.full(2, 1e-9)  # 1 nA for 20 ns: 0.02 fC a cycle, none at the default 1 fC
    np.testing.assert_array_equal(m.net_charge_sign(t, leak, bounds), [0, 0])
    np.testing.assert_array_equal(m.net_charge_sign(t, -leak, bounds, q_tol=0.0), [-1, -1])
    offset = np.full(2, 1e-7)  # 100 nA for 20 ns: 2 fC a cycle
    np.testing.assert_array_equal(m.net_charge_sign(t, offset, bounds), [1, 1])
    np.testing.assert_array_equal(m.net_charge_sign(t, offset, bounds, q_tol=3 * FC), [0, 0])


@pytest.mark.parametrize("bounds, kw, why", [
    ([0, 70 * NS], {}, "outside the data"),
    ([-1 * NS, 10 * NS], {}, "outside the data"),
    ([20 * NS, 10 * NS], {}, "not strictly increasing"),
    ([10 * NS], {}, "at least 2"),
    ([0, 10 * NS], {"q_tol": -1e-15}, "must not be negative"),
])
def test_net_charge_sign_refuses(bounds, kw, why):
    t, i = cp_current([(5 * NS, 200 * PS, 100 * UA)], 60 * NS)
    with pytest.raises(ValueError, match=why):
        m.net_charge_sign(t, i, bounds, **kw)


# ---------------------------------------------------------------- forwarded_edges, held_figures

def test_forwarded_edges_follow_osc():
    print("forwarded_edges: clk_out 150 ps behind osc, stray edges between")
    rise, inj = synthetic_ring([10] * 4, [0.0] * 4)
    out = np.sort(np.concatenate((rise + 150 * PS, rise + 1.1 * NS)))
    np.testing.assert_allclose(m.forwarded_edges(out, inj, 1 * NS), inj + 150 * PS, atol=1e-6 * PS)


def test_forwarded_edges_refuses():
    rise, inj = synthetic_ring([10] * 3, [0.0] * 3)
    with pytest.raises(ValueError, match="no output rising edge within"):
        m.forwarded_edges(rise + 1.2 * NS, inj, 1 * NS)
    with pytest.raises(ValueError, match="no output rising edge within"):
        m.forwarded_edges(rise[rise < inj[-1]], inj, 1 * NS)
    with pytest.raises(ValueError, match="positive"):
        m.forwarded_edges(rise, inj, 0.0)
    with pytest.raises(ValueError, match="missing"):
        m.forwarded_edges(None, inj, 1 * NS)
    with pytest.raises(ValueError, match="not strictly increasing"):
        m.forwarded_edges(rise, inj[::-1], 1 * NS)


def test_held_figures_known():
    print("held_figures: replaced period 30 ps over the mean, one period 50 ps long")
    rise, inj = synthetic_ring([10] * 6, [100 / 3 * PS] * 6)
    f = m.held_figures(rise, inj)
    assert f["period_error_ps"] == pytest.approx(30.0, abs=1e-6)
    assert f["period_dev_max_ps"] == pytest.approx(30.0, abs=1e-6)
    assert f["period_mean_ps"] == pytest.approx(2000 + 10 / 3, abs=1e-6)
    rise = rise.copy()
    i = int(np.searchsorted(rise, inj[2])) + 4
    rise[i:] += 50 * PS
    inj = np.where(inj > rise[i - 1], inj + 50 * PS, inj)
    f = m.held_figures(rise, inj)
    assert f["period_dev_max_ps"] == pytest.approx(50 + 1 - 10 / 3 - 50 / 60, abs=1e-6)
    assert f["period_error_ps"] == pytest.approx(30.0 - 50 / 60, abs=1e-6)


def test_held_figures_refuses():
    rise, inj = synthetic_ring([10] * 3, [0.0] * 3)
    with pytest.raises(ValueError, match="not one of"):
        m.held_figures(rise, inj + 3 * PS)
    with pytest.raises(ValueError, match="at least 2"):
        m.held_figures(rise, inj[:1])


# ---------------------------------------------------------------- duty_figures, mean_power_mw

@pytest.mark.parametrize("duty, worst", [
    ([49.0, 53.5, 47.0], 53.5),
    ([53.5, 49.0, 47.0], 53.5),
    ([47.0, 49.0, 53.5], 53.5),
    ([52.0, 46.5, 50.5], 46.5),
    ([46.5, 52.0], 46.5),
])
def test_duty_figures_farthest_from_50(duty, worst):
    print(f"duty_figures: {duty} -> {worst}")
    f = m.duty_figures(duty)
    assert f["worst"] == worst
    assert f["min"] == min(duty) and f["max"] == max(duty)


@pytest.mark.parametrize("duty, why", [
    ([], "at least 1"), (None, "missing"), ([50.0, np.nan], "non-finite"),
    ([50.0, 120.0], "outside 0-100"), ([0.0, 50.0], "outside 0-100"),
])
def test_duty_figures_refuses(duty, why):
    with pytest.raises(ValueError, match=why):
        m.duty_figures(duty)


def test_mean_power_mw_known():
    print("mean_power_mw: 6 mA from 1.8 V, and a 20 mA pulse of 1 ns in 10 ns")
    t = np.linspace(0, 20 * NS, 2001)
    assert m.mean_power_mw(t, np.full(t.size, -6e-3), 1.8, 2 * NS, 12 * NS) == pytest.approx(
        10.8, rel=1e-12)
    i = np.where((t >= 5 * NS) & (t < 6 * NS), -26e-3, -6e-3)
    assert m.mean_power_mw(t, i, 1.8, 2 * NS, 12 * NS) == pytest.approx(10.8 + 3.6, rel=1e-3)
    assert m.mean_power_mw(t, i, 1.8, 7 * NS, 12 * NS) == pytest.approx(10.8, rel=1e-12)


def test_mean_power_mw_refuses():
    t = np.linspace(0, 20 * NS, 201)
    i = np.full(t.size, -6e-3)
    with pytest.raises(ValueError, match="wrong sign"):
        m.mean_power_mw(t, -i, 1.8, 2 * NS, 12 * NS)
    with pytest.raises(ValueError, match="must come before"):
        m.mean_power_mw(t, i, 1.8, 12 * NS, 2 * NS)
    with pytest.raises(ValueError, match="outside the data"):
        m.mean_power_mw(t, i, 1.8, 2 * NS, 30 * NS)
    with pytest.raises(ValueError, match="missing"):
        m.mean_power_mw(t, None, 1.8, 2 * NS, 12 * NS)
    with pytest.raises(ValueError, match="vdd"):
        m.mean_power_mw(t, i, None, 2 * NS, 12 * NS)


# ---------------------------------------------------------------- margin_figures

@pytest.mark.parametrize("park, ref, handback, least", [
    (400, 250, 300, 250), (250, 400, 300, 250), (300, 400, 250, 250), (-20, 400, 300, -20),
])
def test_margin_figures_least(park, ref, handback, least):
    print(f"margin_figures: park {park}, ref {ref}, hand-back {handback} -> {least} ps")
    f = m.margin_figures({"park_min": park * PS, "ref_min": ref * PS,
                          "handback_min": handback * PS, "windows": 12})
    assert f["margin_min_ps"] == pytest.approx(least, abs=1e-9)
    assert f["margin_park_ps"] == pytest.approx(park, abs=1e-9)
    assert f["margin_ref_ps"] == pytest.approx(ref, abs=1e-9)
    assert f["margin_handback_ps"] == pytest.approx(handback, abs=1e-9)
    assert f["margin_windows"] == 12


@pytest.mark.parametrize("mg, why", [
    (None, "missing"),
    ({"park_min": 1e-10, "ref_min": 1e-10, "windows": 3}, "handback_min is missing"),
    ({"park_min": 1e-10, "ref_min": np.nan, "handback_min": 1e-10, "windows": 3}, "not finite"),
    ({"park_min": 1e-10, "ref_min": 1e-10, "handback_min": 1e-10, "windows": 0}, "0 windows"),
])
def test_margin_figures_refuses(mg, why):
    with pytest.raises(ValueError, match=why):
        m.margin_figures(mg)


# ---------------------------------------------------------------- cycle_count_errors

def test_cycle_count_errors_known():
    print("cycle_count_errors: one short cycle, one of two reference periods, one missing")
    end = [3, 4, 5, 6, 8]
    counts = [10, 9, 10, 10, 10]
    refs = [1, 1, 1, 2, 1]
    errors, missing, found = m.cycle_count_errors(end, counts, refs, [3, 4, 5, 6, 7, 8], 10)
    assert errors == 3
    assert missing == [7]
    assert found.tolist() == [0, 1, 2, 3, 4]
    errors, missing, found = m.cycle_count_errors(end, counts, refs, [5, 8], 10)
    assert (errors, missing, found.tolist()) == (0, [], [2, 4])


def test_cycle_count_errors_refuses():
    with pytest.raises(ValueError, match="cycles"):
        m.cycle_count_errors([1, 2], [10], [1, 1], [1], 10)
    with pytest.raises(ValueError, match="missing"):
        m.cycle_count_errors([1, 2], [10, 10], None, [1], 10)
    with pytest.raises(ValueError, match="positive integer"):
        m.cycle_count_errors([1, 2], [10, 10], [1, 1], [1], 0)
