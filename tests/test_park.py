"""Tests of the park memory fit: samples from waveforms with known delays, and the table."""

import numpy as np
import pytest

import fit

NS = 1e-9
PS = 1e-12
VDD = 1.8
T_FB_A = 0.3 * NS


def square(t, rises, falls, high):
    """A 0-to-high wave with 2 ps ramps at the given rise and fall times."""
    v = np.zeros_like(t)
    for r in rises:
        v += np.clip((t - r) / (2 * PS) + 0.5, 0, 1)
    for f in falls:
        v -= np.clip((t - f) / (2 * PS) + 0.5, 0, 1)
    return high * np.clip(v, 0, 1)


def waves(parks, dinj, dnext, n=10, period=2 * NS, high_frac=0.533):
    """Waveforms of a ring that parks before each entry: entry k after a park of parks[k]
    (fb's fall to A's rise, less T_FB_A), its A-to-osc delay dinj[k] over the ring's own
    0.9 ns, and its first period dnext[k] long."""
    a_r, a_f, fb_r, fb_f, osc, ref, en_on, en_off = [], [], [], [], [], [], [], []
    fb_fall = 5 * NS
    fb_f.append(fb_fall)
    fb_r.append(fb_fall + (1 - high_frac) * period)
    for L, di, dn in zip(parks, dinj, dnext):
        a0 = fb_fall + L + T_FB_A
        ref.append(a0 - 0.5 * NS)
        en_on.append(fb_fall + 0.05 * NS)
        en_off.append(a0 + 1 * NS)
        starts = [a0] + [a0 + di + j * period + dn for j in range(1, n)]
        osc.append(a0 + 0.9 * NS + di)
        osc += [s + 0.9 * NS for s in starts[1:]]
        a_r += starts
        for j, s in enumerate(starts):
            f = s + 0.5 * NS + (di if j == 0 else 0)
            a_f.append(f + 0.1 * NS)
            if j < n - 1:
                fb_f.append(f)
                fb_r.append(f + (1 - high_frac) * period)
        fb_fall = starts[-1] + 0.5 * NS
        fb_f.append(fb_fall)
        fb_r.append(fb_fall + (1 - high_frac) * period)
    t = np.arange(0, fb_fall + 3 * NS, 1 * PS)
    return {"time": t,
            "xdut.a": square(t, a_r, a_f, 1.0),
            "xdut.fb": square(t, [0.0] + fb_r, fb_f, 1.0),
            "xdut.osc": square(t, osc, [o + 1 * NS for o in osc], VDD),
            "xdut.refd": square(t, ref, [r + 5 * NS for r in ref], VDD),
            "xdut.en_ref": square(t, en_on, en_off, VDD),
            "xdut.vreg": np.full_like(t, 1.0)}


def test_samples_read_the_park_the_injected_delay_and_the_next_periods():
    print("three entries after parks of 350, 450 and 550 ps")
    parks, dinj, dnext = [350 * PS, 450 * PS, 550 * PS], [30 * PS, 50 * PS, 60 * PS], \
        [20 * PS, 25 * PS, 30 * PS]
    samples, rise = fit.park_samples(waves(parks, dinj, dnext), VDD, T_FB_A)
    assert len(samples) == 3
    for (L, i, m), L0, i0, m0 in zip(sorted(samples), parks, dinj, dnext):
        assert L == pytest.approx(L0, abs=2 * PS)
        assert i == pytest.approx(i0, abs=2 * PS)
        assert m == pytest.approx(m0, abs=2 * PS)
    assert rise == pytest.approx(0.533, abs=0.005)


def test_samples_keep_a_shorter_park_with_a_longer_delay_apart():
    print("the same three entries in the other order")
    parks, dinj, dnext = [550 * PS, 350 * PS, 450 * PS], [10 * PS, 70 * PS, 40 * PS], \
        [5 * PS, 35 * PS, 15 * PS]
    samples, _ = fit.park_samples(waves(parks, dinj, dnext), VDD, T_FB_A)
    got = {round(L / PS): (round(i / PS), round(m / PS)) for L, i, m in samples}
    assert got == {350: (70, 35), 450: (40, 15), 550: (10, 5)}


def test_samples_of_a_run_with_two_entries_fail():
    print("two entries are too few")
    with pytest.raises(fit.FitFailed, match="whole entered cycles"):
        fit.park_samples(waves([350 * PS, 450 * PS], [30 * PS] * 2, [20 * PS] * 2), VDD, T_FB_A)


def test_samples_of_a_stopped_ring_fail():
    print("a run whose fb never moves")
    d = waves([350 * PS] * 3, [30 * PS] * 3, [20 * PS] * 3)
    d["xdut.fb"] = np.zeros_like(d["time"])
    with pytest.raises(fit.FitFailed):
        fit.park_samples(d, VDD, T_FB_A)


def test_table_merges_close_parks_and_scales_by_d():
    print("seven samples, two of them 5 ps apart, one far outside the span")
    s = [(900 * PS, 26 * PS, 17 * PS), (990 * PS, 34 * PS, 23 * PS),
         (995 * PS, 36 * PS, 25 * PS), (1090 * PS, 57 * PS, 31 * PS),
         (940 * PS, 25 * PS, 18 * PS), (1150 * PS, 64 * PS, 44 * PS),
         (17000 * PS, 21 * PS, 103 * PS)]
    table = fit.park_table(s, 1 * NS)
    assert len(table) == fit.PARK_POINTS
    x = [p[0] for p in table]
    assert x == sorted(x) and len(set(x)) == len(x)
    assert table[0] == pytest.approx((0.900, 0.026, 0.017))
    assert table[2] == pytest.approx((0.9925, 0.035, 0.024))
    assert max(x) < 2


def test_table_of_too_few_parks_fails():
    print("two distinct parks")
    with pytest.raises(fit.FitFailed, match="distinct park times"):
        fit.park_table([(900 * PS, 1 * PS, 1 * PS), (905 * PS, 1 * PS, 1 * PS),
                        (1000 * PS, 2 * PS, 2 * PS)], 1 * NS)


def test_params_without_a_fit_are_neutral():
    p = fit.park_params(None)
    assert p["rise_frac"] == 0.5
    assert all(p[f"park_i{k}"] == 0 and p[f"park_n{k}"] == 0 for k in range(fit.PARK_POINTS))


def test_table_keeps_the_kink_and_drops_points_on_a_line():
    print("nine parks on a straight line but one, 60 ps apart")
    s = [((900 + 60 * k) * PS, (20 + 10 * k) * PS, 10 * PS) for k in range(9)]
    s[4] = (1140 * PS, 90 * PS, 10 * PS)
    table = fit.park_table(s, 1 * NS)
    assert len(table) == fit.PARK_POINTS
    assert (1.14, 0.09, 0.01) in [tuple(round(v, 4) for v in p) for p in table]
    assert table[0][0] == pytest.approx(0.9) and table[-1][0] == pytest.approx(1.38)


def test_own_low_time_skips_the_injected_rises():
    print("three entries after parks of 1.3, 1.5 and 1.7 ns; the ring's own L is 1.2 ns")
    d = waves([1300 * PS, 1500 * PS, 1700 * PS], [10 * PS, 30 * PS, 50 * PS], [0.0] * 3)
    assert fit.own_low_time(d, VDD, T_FB_A) == pytest.approx(1200 * PS, abs=2 * PS)


def test_own_low_time_of_a_run_without_a_reference_fails():
    print("refd never rises")
    d = waves([1300 * PS] * 3, [10 * PS] * 3, [0.0] * 3)
    d["xdut.refd"] = np.zeros_like(d["time"])
    with pytest.raises(fit.FitFailed, match="no reference edge"):
        fit.own_low_time(d, VDD, T_FB_A)


def test_entry_delays_read_the_park_and_the_injected_delay():
    print("three entries after parks of 350, 450 and 550 ps, the last out of order")
    d = waves([350 * PS, 550 * PS, 450 * PS], [30 * PS, 60 * PS, 50 * PS], [0.0] * 3)
    got = sorted(fit.entry_delays(d, VDD, T_FB_A))
    assert len(got) == 3
    for (L, i), L0, i0 in zip(got, [350 * PS, 450 * PS, 550 * PS], [30 * PS, 50 * PS, 60 * PS]):
        assert L == pytest.approx(L0, abs=2 * PS)
        assert i == pytest.approx(i0, abs=2 * PS)


def test_entry_delays_keep_an_entry_whose_en_ref_sets_after_the_edge():
    print("en_ref rises 0.3 ns after refd's edge: park_samples drops it, entry_delays keeps it")
    d = waves([350 * PS, 450 * PS, 550 * PS, 650 * PS], [30 * PS] * 4, [0.0] * 4)
    t = d["time"]
    ref = fit.measure.edges(t, d["xdut.refd"], VDD / 2, "rise")
    late = (t > ref[1] - 2 * NS) & (t < ref[1] + 0.3 * NS)
    d["xdut.en_ref"] = np.where(late, 0.0, d["xdut.en_ref"])
    kept = sorted(round(L / PS) for L, _, _ in fit.park_samples(d, VDD, T_FB_A)[0])
    assert kept == [350, 550, 650]
    assert sorted(round(L / PS) for L, _ in fit.entry_delays(d, VDD, T_FB_A)) == \
        [350, 450, 550, 650]


def test_entry_delays_skip_an_edge_with_en_ref_low():
    print("en_ref never high: no entry")
    d = waves([350 * PS] * 3, [30 * PS] * 3, [0.0] * 3)
    d["xdut.en_ref"] = np.zeros_like(d["time"])
    assert fit.entry_delays(d, VDD, T_FB_A) == []


def test_park_delay_reads_400_ps_beyond_the_own_edge():
    print("dinj 10, 30, 50 ps after parks of -100, 300, 500 ps: 40 less 15 ps")
    own = 1200 * PS
    s = [(own - 100 * PS, 10 * PS, 0.0), (own + 300 * PS, 30 * PS, 0.0),
         (own + 500 * PS, 50 * PS, 0.0)]
    assert fit.park_delay(s, own) == pytest.approx(25 * PS, abs=0.01 * PS)
    assert fit.park_delay(s[::-1], own) == pytest.approx(25 * PS, abs=0.01 * PS)


def test_park_delay_from_a_run():
    print("the same from waveforms, the samples out of order")
    d = waves([1500 * PS, 1700 * PS, 1100 * PS], [30 * PS, 50 * PS, 10 * PS], [0.0] * 3)
    samples, _ = fit.park_samples(d, VDD, T_FB_A)
    own = fit.own_low_time(d, VDD, T_FB_A)
    assert fit.park_delay(samples, own) == pytest.approx(25 * PS, abs=2 * PS)


def test_park_delay_falling_with_the_park_keeps_its_sign():
    print("dinj 50 ps at a -200 ps park, 30 ps at 200 ps, -10 ps at 600 ps: -30 ps")
    s = [(600 * PS, -10 * PS, 0.0), (-200 * PS, 50 * PS, 0.0), (200 * PS, 30 * PS, 0.0)]
    assert fit.park_delay(s, 0.0) == pytest.approx(-30 * PS, abs=0.01 * PS)


def test_park_delay_reaches_a_little_beyond_the_samples():
    print("parks of 100, 200 and 300 ps: 0 and 400 ps on the lines through the end pairs")
    s = [(300 * PS, 14 * PS, 0.0), (100 * PS, 18 * PS, 0.0), (200 * PS, 16 * PS, 0.0)]
    assert fit.park_delay(s, 0.0) == pytest.approx(-8 * PS, abs=0.01 * PS)


def test_park_delay_outside_the_parks_fails():
    print("parks of 200 to 300 ps, of -100 to 200 ps, one sample and none")
    with pytest.raises(fit.FitFailed, match="do not reach 0 ps"):
        fit.park_delay([(200 * PS, 10 * PS, 0.0), (300 * PS, 30 * PS, 0.0)], 0.0)
    with pytest.raises(fit.FitFailed, match="do not reach 400 ps"):
        fit.park_delay([(-100 * PS, 10 * PS, 0.0), (200 * PS, 30 * PS, 0.0)], 0.0)
    with pytest.raises(fit.FitFailed, match="not 2"):
        fit.park_delay([(0.0, 10 * PS, 0.0)], 0.0)
    with pytest.raises(fit.FitFailed, match="not 2"):
        fit.park_delay([], 0.0)
