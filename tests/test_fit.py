"""Tests of the model fit's measurements: fits with known answers and refused inputs."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

import fit
import loopgain

CASES = Path(__file__).parent / "cases"
NS = 1e-9
PS = 1e-12


def hyperbola_points(d0=0.2 * NS, k=0.4 * NS, v0=0.5, grid=np.arange(0.65, 1.56, 0.1)):
    return [(float(v), d0 + k / (v - v0)) for v in grid]


# line fit

def test_log_poly_follows_a_hyperbola():
    print("fit of D = d0 + k / (v - v0) over 10 points")
    lb = fit.fit_log_poly(hyperbola_points())
    lb["points"] = hyperbola_points()
    assert lb["err_max_pct"] < 0.5
    assert fit.half_period(lb, 1.0) == pytest.approx(0.2 * NS + 0.4 * NS / 0.5, rel=0.005)


def test_kd_is_the_slope_with_its_sign():
    lb = fit.fit_log_poly(hyperbola_points())
    # |dD/dv| = k / (v - v0)^2 = 0.4 ns / 0.25 = 1.6 ns/V at 1.0 V
    assert fit.kd(lb, 1.0) == pytest.approx(1.6 * NS, rel=0.03)
    assert fit.kd(lb, 1.0) > 0


def test_vctrl_for_inverts_the_fit_and_refuses_outside_the_span():
    pts = hyperbola_points()
    lb = fit.fit_log_poly(pts)
    lb["points"] = pts
    v = fit.vctrl_for(lb, 1.0 * NS)
    assert v == pytest.approx(1.0, abs=0.005)
    assert fit.vctrl_for(lb, 0.1 * NS) is None
    assert fit.vctrl_for(lb, 10 * NS) is None


def test_a_short_band_gets_a_lower_degree():
    pts = hyperbola_points(grid=np.arange(1.05, 1.56, 0.1))
    lb = fit.fit_log_poly(pts)
    assert lb["coef"][-1] == 0.0
    assert lb["err_max_pct"] < 1.0


def test_too_few_points_fail():
    with pytest.raises(fit.FitFailed):
        fit.fit_log_poly(hyperbola_points()[:3])


def test_a_line_that_speeds_up_with_less_vctrl_fails():
    pts = [(v, 1 * NS * (0.5 + v)) for v in np.arange(0.65, 1.56, 0.1)]
    with pytest.raises(fit.FitFailed):
        fit.fit_log_poly(pts)


# window-path delays from waveforms

def ramp_wave(times_levels, t, vdd, edge=20 * PS):
    """A logic waveform: (time, level) changes, each a linear edge of `edge` centred there."""
    v = np.zeros_like(t)
    level = 0
    for tc, lv in times_levels:
        a = np.clip((t - tc) / edge + 0.5, 0, 1)
        v = np.where(t >= tc - edge / 2, level * (1 - a) + lv * a, v) if lv != level else v
        level = lv
    return v * vdd


def window_waves(t_park=300 * PS, t_up=250 * PS, t_dn=230 * PS, t_rst=90 * PS):
    """Two reference cycles of an MDLL with known delays: N = 10, D = 1 ns, 50 MHz."""
    vdd, vreg = 1.8, 1.0
    tref, d = 20 * NS, 0.95 * NS
    t = np.arange(0, 3 * tref + 2 * NS, 2 * PS)
    ref, a, fb, efb, erf, win, up, dn = ([] for _ in range(8))
    efb.append((0, 1))
    fb.append((0, 1))
    for k in range(3):
        r = 2 * NS + k * tref
        ai = r + 150 * PS
        ref += [(r, 1), (r + (0.6 * NS if k % 2 == 0 else tref - 0.7 * NS), 0)]
        if k > 0:
            a += [(ai, 1)]
            efb += [(ai + 160 * PS, 1)]
            erf += [(ai + 250 * PS, 0)]
            win += [(ai + 300 * PS, 0)]
        start = ai if k > 0 else r
        for j in range(10):
            ar = start + 2 * j * d
            if j > 0:
                a += [(ar - 0.001 * PS + 90 * PS, 1)]
                fb += [(ar, 1)]
            fb += [(ar + d - 90 * PS, 0)]
            a += [(ar + d, 0)]
        last_fall = start + 19 * d - 90 * PS
        park = last_fall + t_park
        efb += [(park, 0)]
        win += [(last_fall + 350 * PS, 1)]
        erf += [(park + 60 * PS if k % 2 == 0 else r + tref - 0.7 * NS + 200 * PS, 1)]
        cmp_fb = last_fall + d
        fb += [(cmp_fb, 1)]
        nxt = r + tref
        dn += [(cmp_fb + t_dn, 1)]
        up += [(nxt + t_up, 1)]
        late = max(cmp_fb + t_dn, nxt + t_up)
        up += [(late + t_rst, 0)]
        dn += [(late + t_rst, 0)]
    waves = {}
    for name, ev, full in (("xdut.refd", ref, vdd), ("xdut.a", a, vreg), ("xdut.fb", fb, vreg),
                           ("xdut.en_fb", efb, vreg), ("xdut.en_ref", erf, vreg),
                           ("win", win, vdd), ("xdut.up", up, vdd), ("xdut.dn", dn, vdd)):
        ev = sorted(ev)
        clean = []
        for tc, lv in ev:
            if not clean or clean[-1][1] != lv:
                clean.append((tc, lv))
        waves[name] = ramp_wave(clean, t, full)
    waves["xdut.vreg"] = np.full_like(t, vreg)
    waves["time"] = t
    return waves, vdd, t[-1]


def line_of(**kw):
    lb = fit.fit_log_poly(hyperbola_points(**kw))
    return {b: dict(lb) for b in range(4)}


def test_window_run_takes_50_mhz_where_the_line_reaches_it_mid_span():
    band, vctrl, fref = fit.window_band(line_of())
    assert fref == 50e6
    assert vctrl == pytest.approx(0.5 + 0.4 / 0.6, abs=0.01)


def test_window_run_takes_a_slower_reference_on_a_slow_line():
    print("a line whose top is 567 MHz: 45 MHz sits at the span's edge, 40 MHz inside")
    band, vctrl, fref = fit.window_band(line_of(d0=0.5 * NS))
    assert fref == 40e6
    assert vctrl == pytest.approx(1.3, abs=0.01)


def test_window_run_on_a_line_too_slow_for_every_reference_fails():
    with pytest.raises(fit.FitFailed):
        fit.window_band(line_of(d0=2 * NS))


def test_window_delays_known_answers():
    print("window delays from two synthetic reference cycles")
    w, vdd, tstop = window_waves()
    got = fit.window_delays(w, vdd, tstop)
    assert got["t_park"] == pytest.approx(300 * PS, abs=3 * PS)
    assert got["t_up"] == pytest.approx(250 * PS, abs=3 * PS)
    assert got["t_dn"] == pytest.approx(230 * PS, abs=3 * PS)
    assert got["t_rst"] == pytest.approx(90 * PS, abs=3 * PS)
    assert got["t_ref_a"] == pytest.approx(150 * PS, abs=3 * PS)
    assert got["t_back_fb"] == pytest.approx(160 * PS, abs=3 * PS)
    assert got["t_back_ref"] == pytest.approx(250 * PS, abs=3 * PS)
    assert got["t_enref"] == pytest.approx(60 * PS, abs=3 * PS)
    assert got["t_guard"] == pytest.approx(200 * PS, abs=3 * PS)


def test_window_delays_up_and_dn_are_not_swapped():
    w, vdd, tstop = window_waves(t_up=300 * PS, t_dn=200 * PS)
    got = fit.window_delays(w, vdd, tstop)
    assert got["t_up"] > got["t_dn"] + 80 * PS


def test_window_without_dn_fails():
    w, vdd, tstop = window_waves()
    w["xdut.dn"] = np.zeros_like(w["time"])
    with pytest.raises(fit.FitFailed):
        fit.window_delays(w, vdd, tstop)


def test_window_run_cut_short_fails():
    w, vdd, tstop = window_waves()
    with pytest.raises(fit.FitFailed):
        fit.window_delays(w, vdd, tstop * 1.5)


# pump

def pump_of(i31=155e-6):
    v = np.array([0.4, 0.8, 1.2, 1.55])
    return {"vctrl": v, "up31": np.full(4, i31), "dn31": np.array([1, 1, 1, 0.5]) * i31,
            "leak": np.zeros(4), "c": 6e-12, "pre_v": 1.05}


def test_pump_current_scales_with_code_and_keeps_up_and_dn_apart():
    up, dn = fit.pump_current(pump_of(), 10, 1.0)
    assert up == pytest.approx(50e-6)
    assert dn == pytest.approx(50e-6)
    up, dn = fit.pump_current(pump_of(), 10, 1.55)
    assert up == pytest.approx(50e-6)
    assert dn == pytest.approx(25e-6)


def test_pump_code_outside_range_fails():
    with pytest.raises(ValueError):
        fit.pump_current(pump_of(), 32, 1.0)


# loop gain and bandwidth

def shaped(params, name, v, vref):
    x = v - vref
    return 1 + x * (params[f"cp_{name}1"] + x * (params[f"cp_{name}2"] + x * params[f"cp_{name}3"]))


def test_pump_shape_follows_a_falling_up_current_and_keeps_dn_apart():
    print("up falls to 87% of its pre_v value at 1.2 V and to 53% at 1.46 V; dn is flat")
    v = np.array([0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.46])
    up = np.array([132.1, 168.1, 188.6, 176.3, 157.6, 125.2, 93.8]) * 1e-6
    pump = {"vctrl": v, "up31": up, "dn31": np.full(7, 140e-6), "leak": np.zeros(7),
            "c": 6.9e-12, "pre_v": 0.959}
    p = fit.pump_params(pump, 0.959)
    assert (p["cp_vlo"], p["cp_vhi"]) == (0.4, 1.46)
    assert p["iu4"] == pytest.approx(np.interp(0.959, v, up) * 16 / 31)
    got = shaped(p, "ua", v, 0.959) * np.interp(0.959, v, up)
    assert np.max(np.abs(got / up - 1)) < 0.1
    assert shaped(p, "ua", 1.2, 0.959) < 0.95
    assert shaped(p, "da", v, 0.959) == pytest.approx(np.ones(7), abs=1e-9)


def test_pump_shape_with_too_few_points_fails():
    pump = dict(pump_of(), vctrl=np.array([0.8, 1.2]), up31=np.full(2, 1e-4),
                dn31=np.full(2, 1e-4), leak=np.zeros(2))
    with pytest.raises(fit.FitFailed):
        fit.pump_params(pump, 1.0)


def test_bandwidth_of_the_sampled_loop():
    assert loopgain.bandwidth_ratio(0.5) == pytest.approx(0.115, abs=0.001)
    assert loopgain.bandwidth_ratio(0.25) == pytest.approx(
        math.acos((1 + 0.75 ** 2 - 2 * 0.0625) / 1.5) / (2 * math.pi), rel=1e-9)
    assert loopgain.bandwidth_ratio(0.45) < 0.1 < loopgain.bandwidth_ratio(0.5)


def test_bandwidth_grows_with_gain():
    g = [0.05, 0.1, 0.2, 0.4, 0.8]
    bw = [loopgain.bandwidth_ratio(x) for x in g]
    assert bw == sorted(bw)
    assert bw[1] > 1.8 * bw[0]


def test_bandwidth_of_a_loop_that_does_not_correct_fails():
    with pytest.raises(ValueError):
        loopgain.bandwidth_ratio(-0.1)
    with pytest.raises(ValueError):
        loopgain.bandwidth_ratio(float("nan"))
    assert loopgain.bandwidth_ratio(2.5) == 0.5


def test_icp_table_reads_the_rtl_and_refuses_a_short_one():
    table = loopgain.icp_table()
    assert len(table) == 48
    assert all(1 <= v <= 31 for v in table.values())
    with pytest.raises(ValueError):
        loopgain.icp_table(CASES / "icp_table_short.sv")


def test_lock_points_pick_the_half_and_the_gain():
    pts = hyperbola_points(d0=0.3 * NS, k=0.3 * NS, v0=0.45)
    lb = fit.fit_log_poly(pts)
    lb["points"] = pts
    line = {b: dict(lb) for b in range(4)}
    table = {(c, b, h): 4 + h for c in range(6) for b in range(4) for h in range(2)}
    points = loopgain.lock_points(line, pump_of(), table)
    assert points
    for p in points:
        assert p["half"] == (1 if p["vctrl"] > 1.05 else 0)
        up, dn = fit.pump_current(pump_of(), p["code"], p["vctrl"])
        assert p["g"] == pytest.approx(2 * p["n"] * p["kd"] * 0.5 * (up + dn) / 6e-12)


# behavioural ring's time step

def record_params():
    text = (Path(__file__).parent.parent / "model" / "params_fit_tt.inc").read_text()
    return {k: float(v) for k, v in re.findall(r"^\.param (\w+) = (\S+)$", text, re.M)}


def test_ring_period_holds_at_the_sweep_step(tmp_path):
    p = record_params()
    vctrls = [0.7, 1.0, 1.5]
    print("running the behavioural ring free at 100 ps and 5 ps maximum steps")
    coarse = fit.model_half_periods(tmp_path, p, 0, vctrls, "coarse", tmax=100e-12)
    fine = fit.model_half_periods(tmp_path, p, 0, vctrls, "fine", tmax=5e-12)
    for v, c, f in zip(vctrls, coarse, fine):
        print(f"vctrl {v:.2f} V: half period {c / PS:.2f} ps at 100 ps, {f / PS:.2f} ps at 5 ps")
    assert np.all(fine > 0.5 * NS)
    assert np.max(np.abs(coarse / fine - 1)) < 0.002


# the line's span and the level shifters' floor

def shifted_run(fb_periods, lost_from=None, vdd=1.8, period=2 * NS):
    """Waveforms of a ring run: fb on vreg and its three shifted copies on vdd, each a square
    wave of `period`; the shifted copies stop toggling from lost_from on."""
    t = np.linspace(0, fb_periods * period, fb_periods * 400 + 1)
    square = (np.floor(t / (period / 2)) % 2 == 1).astype(float)
    shifted = square.copy()
    if lost_from is not None:
        shifted[t >= lost_from] = 0.0
    d = {"time": t, "xdut.fb": square * 1.2}
    for name in fit.RING_SHIFTED:
        d[name] = shifted * vdd
    return d


def test_lost_edges_reads_a_shifter_that_stops(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    d = shifted_run(8)
    rise = fit.measure.edges(d["time"], d["xdut.fb"], 0.6, "rise")
    assert fit.lost_edges(d, rise[-4:]) == []
    d = shifted_run(8, lost_from=11 * NS)
    lost = fit.lost_edges(d, rise[-4:])
    assert len(lost) == 3 and lost[0].startswith("fbv 0 of 3")


def test_floor_is_halfway_to_the_first_dead_point():
    assert fit.floor_of({"lo": 0.75, "v_dead": 0.725}) == pytest.approx(0.7375)
    assert fit.floor_of({"lo": 0.05, "v_dead": None}) == -1.0


def test_sweep_narrows_the_floor_to_its_step(monkeypatch):
    print("a ring that loses its edges below 0.6625 V, swept from 1.0 V")
    floor = 0.6625

    def fake_point(work, top, band, vc, d_last):
        if vc < floor:
            return 1.5 * NS, 0.5, ["fbv 0 of 3"]
        return 0.3 * NS / (vc - 0.4), 0.8, []

    monkeypatch.setattr(fit, "ring_point", fake_point)
    points, dead = fit.sweep_band("w", "top", 0, [1.0, 0.9, 0.8, 0.7, 0.6, 0.5])
    live = [v for v, _ in points]
    assert min(live) >= floor and dead < floor
    assert min(live) - dead <= fit.FLOOR_STEP * 1.001
    assert 0.5 not in live and dead > 0.6 - 1e-9
    f = fit.fit_log_poly(points)
    f["v_dead"] = dead
    assert abs(fit.floor_of(f) - floor) <= fit.FLOOR_STEP / 2


def test_sweep_of_a_ring_dead_at_the_top_has_no_point(monkeypatch):
    monkeypatch.setattr(fit, "ring_point", lambda *a: (None, 0.3, []))
    points, dead = fit.sweep_band("w", "top", 0, [1.8, 1.7])
    assert points == [] and dead == 1.8
    with pytest.raises(fit.FitFailed):
        fit.fit_log_poly(points)


# the regulator's knee

def recorded_ring(band):
    rows = [ln.split() for ln in (CASES / "ring_points_tt.txt").read_text().splitlines()
            if ln and not ln.startswith("#")]
    return [(float(v), float(d) * PS) for b, v, d in rows if int(b) == band]


def test_saturate_follows_vctrl_below_the_knee_and_stops_above_it():
    assert fit.saturate(0.8, 1.5, 0.05) == pytest.approx(0.8 - 0.05 * math.exp(-14), rel=1e-9)
    assert fit.saturate(2.5, 1.5, 0.05) == pytest.approx(1.5 - 0.05 * math.exp(-20), rel=1e-9)
    assert fit.saturate(1.5, 1.5, 0.05) == pytest.approx(1.5 - 0.05 * math.log(2))


@pytest.mark.parametrize("band", [0, 1, 2, 3])
def test_knee_fit_holds_the_recorded_ring_from_floor_to_vdd(band):
    pts = recorded_ring(band)
    lb = fit.fit_log_poly(pts)
    print(f"band {band}: {len(pts)} points {lb['lo']:.3f}-{lb['hi']:.3f} V, knee "
          f"{lb['vsat']:.3f} V wide {lb['wsat']:.2f}, residue {lb['err_max_pct']:.2f} %")
    assert lb["hi"] == pytest.approx(1.8) and lb["lo"] < 0.7
    assert lb["err_max_pct"] < 1.0
    for v, d in pts:
        assert fit.half_period(lb, v) == pytest.approx(d, rel=0.01)


def test_kd_is_the_slope_of_the_knee_fit():
    lb = fit.fit_log_poly(recorded_ring(2))
    for v in (0.7, 1.0, 1.3, 1.6):
        h = 1e-4
        slope = (fit.half_period(lb, v - h) - fit.half_period(lb, v + h)) / (2 * h)
        assert fit.kd(lb, v) == pytest.approx(slope, rel=1e-3)
        assert fit.kd(lb, v) > 0


# parameters of a fit with one band

def test_band_defaults_are_ring_va_declarations():
    p = fit.band_defaults()
    assert len(p) == 44
    assert p["c0_0"] == pytest.approx(-20.7)
    assert p["c0_3"] == pytest.approx(-19.6)
    assert p["vdead_2"] == pytest.approx(0.55)


def test_band_defaults_without_a_declaration_fail(tmp_path, monkeypatch):
    text = (Path(fit.HERE) / "ring.va").read_text().replace("parameter real hi_2", "real hi_2")
    (tmp_path / "ring.va").write_text(text)
    monkeypatch.setattr(fit, "HERE", str(tmp_path))
    with pytest.raises(fit.FitFailed):
        fit.band_defaults()


def test_a_band_left_out_of_the_fit_keeps_the_defaults():
    print("band 1 fitted alone: its parameters come from the fit, band 0's from ring.va")
    lb = fit.fit_log_poly(hyperbola_points())
    lb["v_dead"] = 0.6
    window = {k: 1e-10 * (i + 1) for i, k in enumerate(
        ("t_fb_a", "t_ref_a", "t_park", "t_win", "t_enref", "t_guard", "t_back_fb",
         "t_back_ref", "t_win_off", "t_up", "t_dn", "t_rst"))}
    f = {"vdd": 1.8, "line": {1: lb}, "window": window, "pump": pump_of()}
    p = fit.model_params(f)
    assert p["c0_1"] == pytest.approx(lb["coef"][0])
    assert p["lo_1"] == pytest.approx(lb["ulo"])
    assert p["c0_0"] == pytest.approx(-20.7)
    assert p["c0_2"] == pytest.approx(-20.0)
    assert p["t_guard"] == pytest.approx(6e-10)
