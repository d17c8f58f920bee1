"""Tests of the loop bench's figures (tb/loop.py judge) on a made-up transistor run."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tb"))

import loop  # noqa: E402

PS = 1e-12
NS = 1e-9
VDD = 1.8
VREG = 1.0
TREF = 1 / loop.FREF
N = loop.N
T_REF0 = 3 * NS
D_INJ = 0.6 * NS            # reference at the mux to the injected osc edge
FB_LEAD = 0.2 * NS          # fb rises this much before osc
A_LEAD = 0.5 * NS           # A rises this much before osc on the ring's own edges
OUT_DELAY = 0.15 * NS       # osc to clk_out
HELD_ERR = 20 * PS
RESPONSE_ERR = np.array([120, -60, 10, -20, 5, -8, 3]) * PS
SUPPLY_A = -6e-3


def ramps(edges, high, rising_first=True, t_ramp=5 * PS):
    """PWL corners of a wave that toggles at each of edges (crossing mid-swing there)."""
    t, v = [0.0], [0.0 if rising_first else high]
    level = 0.0 if rising_first else high
    for x in edges:
        nxt = high - level
        t += [x - t_ramp, x + t_ramp]
        v += [level, nxt]
        level = nxt
    return np.array(t), np.array(v)


def pulses(rises, width, high):
    """Edges of pulses of the given widths (s), one per rise."""
    width = np.broadcast_to(width, np.shape(rises))
    return np.sort(np.concatenate((rises, np.asarray(rises) + width)))


def run(ref_m=None, handback_at=None, clk_highs=None, extra_edge=None, wrong_sign=None,
        errs=None):
    """Waveforms of a transistor run with known figures.

    Reference cycles are 20 ns, 100 ps late from edge SETTLE + HELD + 1 on. Held cycles have
    a replaced period 20 ps over the others; response cycle i has RESPONSE_ERR[i] more. In
    held cycle 2 one ordinary osc period is 30 ps long and the next 30 ps short; clk_out
    follows osc 150 ps later, with the injected edges 6 ps later still and, in held cycle 2,
    the seventh edge 4 ps earlier. ref_m[k] is the entry margin of the window that ends cycle k
    (450 ps unless given); handback_at[k] where the hold falls after the reference edge (450
    ps); clk_highs[(k, j)] clk_out's high time in period j of cycle k (1 ns); extra_edge adds a
    ring edge to that response cycle; wrong_sign turns that response cycle's correction; errs
    replaces every cycle's error (s).
    Returns (d, expected) with the expected figures.
    """
    ref_m = ref_m or {}
    handback_at = handback_at or {}
    clk_highs = clk_highs or {}
    first, held_end = loop.SETTLE, loop.SETTLE + loop.HELD
    edges_n = loop.SETTLE + loop.HELD + loop.RESPONSE + 2
    ref = T_REF0 + TREF * np.arange(edges_n) + np.where(np.arange(edges_n) > held_end,
                                                        loop.STEP, 0.0)
    inj = ref + D_INJ
    err = np.full(edges_n - 1, HELD_ERR)
    err[held_end:held_end + loop.RESPONSE] += RESPONSE_ERR
    if errs is not None:
        err = np.asarray(errs, dtype=float)
    osc, shift_out, cycle_of = [inj[0] - 2 * NS * m for m in (3, 2, 1)], [0.0] * 3, [-1] * 3
    for k in range(edges_n - 1):
        period = (inj[k + 1] - inj[k] - err[k]) / N
        ring = inj[k] + period * np.arange(N)
        if k == first + 2:
            ring[5] += 30 * PS
        if extra_edge is not None and k == held_end + extra_edge:
            ring = np.sort(np.append(ring, ring[-1] + 0.5 * period))
        osc += list(ring)
        shift = np.zeros(ring.size)
        shift[0] = 6 * PS
        if k == first + 2:
            shift[6] = -4 * PS
        shift_out += list(shift)
        cycle_of += [k] * ring.size
    osc += [inj[-1] + 2 * NS * m for m in range(4)]
    shift_out += [6 * PS, 0, 0, 0]
    cycle_of += [edges_n - 1] * 4
    osc = np.array(osc)
    out = osc + OUT_DELAY + np.array(shift_out)
    is_inj = np.isin(osc, inj)

    # Duty: osc high 0.98 ns, clk_out 1 ns unless given
    idx_in_cycle = np.zeros(osc.size, dtype=int)
    for i in range(1, osc.size):
        idx_in_cycle[i] = 0 if is_inj[i] else idx_in_cycle[i - 1] + 1
    highs = np.array([clk_highs.get((c, j), 1 * NS) for c, j in zip(cycle_of, idx_in_cycle)])

    # fb and A in vreg; fb falls 52 % of 2 ns after it rises; A rises at the entry 50 ps after
    # the reference edge
    fb_rise = osc - FB_LEAD
    a_rise = np.where(is_inj, np.interp(osc, inj, ref) + 50 * PS, osc - A_LEAD)

    # Windows: park 0.5 ns before each reference edge, entry ref_m before it, en_fb back 0.1 ns
    # after it, the hold down at handback_at, en_ref down 1.3 ns after it
    park, entry, fb_on, hold_fall, ref_off = [], [], [], [], []
    for k in range(edges_n):
        r = ref[k]
        park.append(r - 0.5 * NS)
        entry.append(r - ref_m.get(k - 1, 450 * PS))
        fb_on.append(r + 0.1 * NS)
        hold_fall.append(r + handback_at.get(k - 1, 450 * PS))
        ref_off.append(r + 1.3 * NS)
    en_fb_edges = np.sort(np.concatenate((park, fb_on)))
    en_ref_edges = np.sort(np.concatenate((entry, ref_off)))
    hold_edges = np.sort(np.concatenate((hold_fall, ref_off)))

    # vctrl: a compare 1 ns after each reference edge ending a response cycle, against its error
    step_t, step_v = [], []
    for i, e in enumerate(RESPONSE_ERR):
        dv = -np.sign(e) * 1e-3 if abs(e) > loop.SIGN_MIN_PS * PS else 0.0
        if wrong_sign == i:
            dv = -dv
        step_t.append(ref[held_end + 1 + i] + 1 * NS)
        step_v.append(dv)

    waves = {
        "xdut.osc": ramps(pulses(osc, 0.98 * NS, VDD), VDD),
        "clk_out": ramps(pulses(out, highs, VDD), VDD),
        "xdut.fb": ramps(pulses(fb_rise, 1.04 * NS, VREG), VREG),
        "xdut.a": ramps(pulses(a_rise, 0.3 * NS, VREG), VREG),
        "xdut.refm": ramps(pulses(ref, TREF / 2, VDD), VDD),
        "xdut.en_fb": ramps(en_fb_edges, VDD, rising_first=False),
        "xdut.en_ref": ramps(en_ref_edges, VDD),
        "xdut.xmuxin.rh": ramps(hold_edges, VREG, rising_first=False),
    }
    t_end = osc[-1] + 3 * NS
    t = np.unique(np.concatenate([w[0] for w in waves.values()] + [[t_end]]
                                 + [np.array(step_t) + d for d in (-1 * PS, 1 * PS)]))
    t = t[(t >= 0) & (t <= t_end)]
    d = {"time": t}
    for name, (wt, wv) in waves.items():
        d[name] = np.interp(t, wt, wv)
    d["xdut.vreg"] = np.full(t.size, VREG)
    d["i(vdd)"] = np.full(t.size, SUPPLY_A)
    d["xdut.vctrl"] = 1.0 + sum(v * (t > s) for s, v in zip(step_t, step_v))

    # Expected period and duty figures over the held cycles' periods
    lo = int(np.flatnonzero(osc == inj[first])[0])
    hi = int(np.flatnonzero(osc == inj[held_end])[0])
    expected = {}
    for suffix, rise in (("", out), ("_osc", osc)):
        periods = np.diff(rise[lo:hi + 1])
        replaced = periods[is_inj[lo + 1:hi + 1]]
        mean = periods.mean()
        expected[f"period_error{suffix}_ps"] = np.max(np.abs(replaced - mean)) / PS
        expected[f"period_dev_max{suffix}_ps"] = np.max(np.abs(periods - mean)) / PS
    periods = np.diff(out[lo:hi + 1])
    duty = 100 * highs[lo:hi] / periods
    expected["loop_duty_pct"] = duty[np.argmax(np.abs(duty - 50))]
    duty_osc = 100 * 0.98 * NS / np.diff(osc[lo:hi + 1])
    expected["loop_duty_osc_pct"] = duty_osc[np.argmax(np.abs(duty_osc - 50))]
    expected["power_mw"] = -SUPPLY_A * VDD * 1e3
    return d, expected


def judged(tmp_path, **kw):
    d, expected = run(**kw)
    fig, fails, e_tran = loop.judge(d, VDD, str(tmp_path))
    return fig, fails, e_tran, expected


def test_settled_run_known_figures(tmp_path):
    print("judge: a settled run with known period, duty, power, margin and sign figures")
    fig, fails, e_tran, want = judged(tmp_path)
    assert fails == []
    assert fig["count_errors"] == 0
    for name in ("period_error_ps", "period_dev_max_ps", "period_error_osc_ps",
                 "period_dev_max_osc_ps"):
        assert fig[name] == pytest.approx(want[name], abs=1e-3), name
    # clk_out's injected edge 6 ps late: its replaced period reads 6 ps more than osc's
    assert fig["period_error_osc_ps"] == pytest.approx(18.0, abs=1e-3)
    assert fig["period_error_ps"] == pytest.approx(24.0, abs=1e-3)
    # the short period after the long one: 32 ps off at osc, 36 at clk_out
    assert fig["period_dev_max_osc_ps"] == pytest.approx(32.0, abs=1e-3)
    assert fig["period_dev_max_ps"] == pytest.approx(36.0, abs=1e-3)
    assert fig["loop_duty_pct"] == pytest.approx(want["loop_duty_pct"], abs=1e-6)
    assert fig["loop_duty_osc_pct"] == pytest.approx(want["loop_duty_osc_pct"], abs=1e-6)
    assert fig["loop_duty_osc_pct"] < 49
    assert fig["power_mw"] == pytest.approx(10.8, rel=1e-9)
    assert fig["margin_ref_ps"] == pytest.approx(450, abs=1e-3)
    assert fig["margin_park_ps"] == pytest.approx(900, abs=1e-3)
    assert fig["margin_min_ps"] == pytest.approx(450, abs=1e-3)
    assert fig["wrong_sign_cycles"] == 0 and fig["sign_cycles_judged"] == 3
    np.testing.assert_allclose(e_tran, RESPONSE_ERR, atol=1e-3 * PS)


@pytest.mark.parametrize("highs, worst", [
    ({(17, 2): 1.06 * NS, (18, 2): 0.94 * NS}, 106 / 1.998),
    ({(17, 2): 1.04 * NS, (18, 2): 0.93 * NS}, 93 / 1.998),
])
def test_duty_farthest_from_50(tmp_path, highs, worst):
    print(f"judge: clk_out duty {worst:.2f} % is the worst")
    fig, _, _, want = judged(tmp_path, clk_highs=highs)
    assert fig["loop_duty_pct"] == pytest.approx(worst, abs=1e-6)
    assert fig["loop_duty_pct"] == pytest.approx(want["loop_duty_pct"], abs=1e-6)


@pytest.mark.parametrize("kw, least", [
    ({"ref_m": {18: 300 * PS}}, 300.0),
    ({"handback_at": {19: 1.2 * NS}}, 240.0),
    ({"ref_m": {20: 350 * PS}, "handback_at": {18: 1.1 * NS}}, 340.0),
])
def test_least_margin(tmp_path, kw, least):
    print(f"judge: least margin {least:g} ps")
    fig, _, _, _ = judged(tmp_path, **kw)
    assert fig["margin_min_ps"] == pytest.approx(least, abs=1e-3)


def test_miscounted_cycle(tmp_path):
    print("judge: an extra edge in response cycle 2")
    fig, _, _, _ = judged(tmp_path, extra_edge=2)
    assert fig["count_errors"] == 1


def test_wrong_sign(tmp_path):
    print("judge: a wrong correction in response cycle 1")
    fig, _, _, _ = judged(tmp_path, wrong_sign=1)
    assert fig["wrong_sign_cycles"] == 1 and fig["sign_cycles_judged"] == 3


def test_run_without_clk_out_fails(tmp_path):
    print("judge: a run without clk_out must fail")
    d, _ = run()
    del d["clk_out"]
    with pytest.raises(KeyError):
        loop.judge(d, VDD, str(tmp_path))


def test_stopped_clk_out_fails(tmp_path):
    print("judge: a clk_out stuck low must fail")
    d, _ = run()
    d["clk_out"] = np.zeros_like(d["time"])
    with pytest.raises(ValueError):
        loop.judge(d, VDD, str(tmp_path))


# ---------------------------------------------------------------- settling run

T_RELEASE = T_REF0 + (loop.PRESET_CYCLES - 0.25) * TREF
SETTLING = np.array([200, -150, 90, 60, 40, 30, 24, 21, 20.5] + [20] * 20) * PS


def test_settling_run_lock_cycles(tmp_path, capsys):
    print("settle_figures: errors falling to 20 ps, within 5 ps of the tail's mean from 24 ps on")
    d, _ = run(errs=SETTLING)
    assert loop.settle_figures(d, VDD, T_RELEASE, str(tmp_path / "c.csv")) == []
    out = capsys.readouterr().out
    # the cycle of 24 ps is the seventh, the fifth after the release
    assert "lock_cycles = 4\n" in out
    assert "settle_start_error_ps = 90.000" in out
    assert loop.settle_lock(d, VDD, T_RELEASE) == 4


def test_settling_run_without_lock_fails(tmp_path):
    print("settle_figures: errors that alternate 20 ps apart never lock")
    d, _ = run(errs=np.array([10, 30] * 14 + [10]) * PS)
    fails = loop.settle_figures(d, VDD, T_RELEASE, str(tmp_path / "c.csv"))
    assert len(fails) == 1 and "no lock" in fails[0]
    assert loop.settle_lock(d, VDD, T_RELEASE) is None


def test_settling_run_garbled_fails(tmp_path):
    print("settle_figures: a run without the reference at the mux must fail")
    d, _ = run(errs=SETTLING)
    del d["xdut.refm"]
    with pytest.raises(KeyError):
        loop.settle_figures(d, VDD, T_RELEASE, str(tmp_path / "c.csv"))


def test_settling_probe_before_two_injected_edges(tmp_path):
    print("settle_lock: a probe that holds one injected edge is not locked yet; the figures fail")
    d, _ = run(errs=SETTLING)
    keep = d["time"] < T_REF0 + 0.5 * TREF
    short = {name: values[keep] for name, values in d.items()}
    assert loop.settle_lock(short, VDD, T_RELEASE) is None
    with pytest.raises(ValueError):
        loop.settle_figures(short, VDD, T_RELEASE, str(tmp_path / "c.csv"))


def test_settling_stops_from_the_first_possible_lock():
    print("settle_stops: once a cycle from the LOCK_RUN-th after the release")
    stops = loop.settle_stops()
    first = loop.PRESET_CYCLES + loop.LOCK_RUN
    assert len(stops) == loop.SETTLING_CYCLES - loop.LOCK_RUN
    assert stops[0] == pytest.approx(loop.mdll_deck.T0 + (first + 0.6) * TREF, abs=1e-15)
    np.testing.assert_allclose(np.diff(stops), TREF, rtol=1e-9)


# ---------------------------------------------------------------- loop gain and CPU time

def test_icp_for_known_gain():
    print("icp_for: Kd 1.333 ns/V gives code 14, g 0.311")
    icp, g = loop.icp_for(1.333e-9)
    assert icp == round(0.3 * 6e-12 / (2 * 10 * 1.333e-9 * 5e-6))
    assert g == pytest.approx(2 * 10 * 1.333e-9 * icp * 5e-6 / 6e-12, rel=1e-12)
    assert loop.icp_for(1e-12)[0] == 31 and loop.icp_for(1e-6)[0] == 1


def test_run_cpu_minutes():
    print("run_cpu_minutes: the last CPU line of a log, none fails")
    assert loop.run_cpu_minutes("x\nngspice_cpu_s = 30.0\nngspice_cpu_s = 90.0\n") == 1.5
    with pytest.raises(SystemExit):
        loop.run_cpu_minutes("no time here\n")


@pytest.mark.parametrize("freqs, want", [
    ([400e6, 480e6, 520e6], 0.95 + 0.05 * 0.5),
    ([600e6, 520e6, 480e6], 0.95 + 0.05 * 0.5),
    ([400e6, 450e6, 480e6], None),
])
def test_crossing_500(freqs, want):
    print(f"crossing_500: {freqs}")
    got = loop.crossing_500([0.9, 0.95, 1.0], freqs)
    assert got == want if want is None else got == pytest.approx(want, abs=1e-12)


# ---------------------------------------------------------------- model response

def test_model_response_takes_out_the_still_runs_drift():
    print("model_response: a still run drifting 1.5 ps a cycle leaves the step alone")
    drift = (90 - 1.5 * np.arange(loop.RESPONSE)) * PS
    step = RESPONSE_ERR
    np.testing.assert_allclose(loop.model_response(drift + step, drift), step, atol=1e-6 * PS)


@pytest.mark.parametrize("stepped, still", [
    (np.zeros(loop.RESPONSE), np.zeros(loop.RESPONSE - 1)),
    (np.zeros(loop.RESPONSE + 1), np.zeros(loop.RESPONSE)),
    (np.full(loop.RESPONSE, np.nan), np.zeros(loop.RESPONSE)),
    (None, np.zeros(loop.RESPONSE)),
])
def test_model_response_refuses(stepped, still):
    with pytest.raises(ValueError):
        loop.model_response(stepped, still)
