#!/usr/bin/env python3
"""Loop bench"""

import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))

import numpy as np  # noqa: E402

import mdll_deck  # noqa: E402
import measure  # noqa: E402

N = 10
FREF = 50e6
STEP = 100e-12
TSTEP = 10e-12          # 200 steps a 500 MHz period
G_TARGET = 0.3
C_LOOP = 6.0e-12        # lpf's MIM, nominal
ICP_UNIT = 5e-6

# Transistor run, in reference edges from the first. The cycles up to edge 2 start from the
# operating point, before the divider is in step, so the detector and pump are enabled just
# before edge 3, as the sequencer enables them when it closes the loop.
# The loop settles up to edge SETTLE, the held cycles end at edges SETTLE + 1 .. SETTLE + HELD,
# and the reference is 100 ps late from edge SETTLE + HELD + 1 on, whose cycle is the imposed one.
PUMP_EDGE = 3

# The transistor loop rings about its start for six or seven cycles once the pump is on (at tt
# the error alternated 49, 18, 34, 24, 28, 26 ps), then closes about a fifth of the rest of its
# way to the settled error each cycle (at ss 44.1, 42.4, 41.2, 40.2, 39.5 ps over cycles 10 to
# 14), so it gets sixteen before the held cycles
SETTLE = 16
HELD = 5
RESPONSE = 7
HOLD_TOL_PS = 5.0
LOCK_RUN = 10
SIGN_MIN_PS = 15.0      # errors nearer the settled one than this are not judged for sign

# Model's step: its start settles for MODEL_SETTLE cycles at a 50 ps maximum step. Its
# relative tolerance is tight, because at the default 1e-3 the model's still run scattered over
# 6-9 ps from cycle to cycle
MODEL_SETTLE = 25
MODEL_TSTEP = 50e-12
MODEL_OPTIONS = (".option reltol=1e-5",)

# Settling runs: pre_v held for two reference cycles, then up to 60 cycles of the closed loop;
# the settling run ends once its lock has held LOCK_RUN cycles.
PRESET_CYCLES = 2
SETTLING_CYCLES = 60

# Start search: ring runs on a 0.1 V grid in the two fast bands, three close points in the
# chosen band, then two open-loop runs of the whole loop a little fast of that point.
RING_BANDS = (0, 1)
RING_FINE = 0.015
OPEN_POINTS = (0.002, 0.008)
OPEN_CYCLES = 6

# A start whose operating point fails is taken once more this much higher
OP_NUDGE = 0.1e-3


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime) / 60


def run_cpu_minutes(log_text):
    """CPU time of one ngspice run, from the line mdll_deck.run appends to its log."""
    for line in reversed(log_text.splitlines()):
        if line.startswith("ngspice_cpu_s = "):
            return float(line.split("=")[1]) / 60
    raise SystemExit("loop: an ngspice log without its CPU time")


def say(text):
    print(f"loop: {text}", flush=True)


def nudged(start, vctrl0, *args):
    """start(*args, vctrl0), and again from OP_NUDGE higher, then OP_NUDGE lower, if its
    operating point fails or ngspice reports an error.

    The operating point of the whole loop, ring running, converges or not by the start's
    last digits, and at ss the operating point of an open-loop run met an overflow in a
    resistor's body equation ("out of range for ^") from one start and not from another that
    differed in its 15th digit. 0.1 mV moves the replaced period by about 3 ps, which the loop
    takes out."""
    for dv in (OP_NUDGE, -2 * OP_NUDGE):
        try:
            return start(*args, vctrl0)
        except SystemExit as e:
            if not isinstance(e, mdll_deck.OpFailed) and "reported 'Error:'" not in str(e):
                raise
            say(f"{e}: starting again from {vctrl0 + dv:.5f} V")
            vctrl0 += dv
    return start(*args, vctrl0)


def ring_points(run_dir, points, name):
    """Frequencies (Hz) of the transistor ring at each (band, vctrl), and pre_v."""
    path, files = mdll_deck.ring_deck(run_dir, points, name=name)
    text = mdll_deck.run(path, os.path.join(run_dir, f"{name}.log"))
    pre_v = None
    for line in text.splitlines():
        if line.startswith("pre_v_v = "):
            pre_v = float(line.split("=")[1])
    if pre_v is None:
        raise SystemExit(f"loop: the ring deck printed no pre_v; see {run_dir}/{name}.log")
    return [mdll_deck.ring_frequency(f) for _, _, f in files], pre_v


def crossing_500(vcs, freqs):
    """vctrl at which a band runs at N * FREF, linear between grid points, or None."""
    target = N * FREF
    for k in range(len(vcs) - 1):
        f0, f1 = freqs[k], freqs[k + 1]
        if f0 > 0 and f1 > 0 and (f0 - target) * (f1 - target) <= 0 and f0 != f1:
            return vcs[k] + (target - f0) * (vcs[k + 1] - vcs[k]) / (f1 - f0)
    return None


def find_band(run_dir, vdd):
    """Band whose 500 MHz point lies nearest pre_v, and that point, from the ring runs."""
    grid = np.round(np.arange(0.85, vdd - 0.25 + 1e-9, 0.1), 3)
    points = [(b, float(v)) for b in RING_BANDS for v in grid]
    freqs, pre_v = ring_points(run_dir, points, "ring_grid")
    found = {}
    for b in RING_BANDS:
        f = [freqs[k] for k, p in enumerate(points) if p[0] == b]
        for v, fk in zip(grid, f):
            say(f"ring band {b} vctrl {v:.3f} V: {fk / 1e6:.1f} MHz")
        v500 = crossing_500(list(grid), f)
        if v500 is not None:
            found[b] = v500
    if not found:
        raise SystemExit("loop: no band of the transistor ring runs at 500 MHz on the grid")
    band = min(found, key=lambda b: abs(found[b] - pre_v))
    say(f"pre_v {pre_v:.4f} V; band {band}, coarse 500 MHz point {found[band]:.4f} V")

    # Refine on three close points
    v0 = found[band]
    fine = [v0 - RING_FINE, v0, v0 + RING_FINE]
    freqs, _ = ring_points(run_dir, [(band, v) for v in fine], "ring_fine")
    for v, fk in zip(fine, freqs):
        say(f"ring band {band} vctrl {v:.4f} V: {fk / 1e6:.2f} MHz")
    if min(freqs) <= 0:
        raise SystemExit("loop: the transistor ring stopped near its 500 MHz point")
    period = 1 / np.array(freqs)
    c = np.polyfit(fine, period, 2)
    roots = np.roots(c - np.array([0, 0, 1 / (N * FREF)]))
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise SystemExit("loop: the fine ring points do not reach 500 MHz")
    v500 = float(roots[np.argmin(np.abs(roots - v0))])
    kd = abs(np.polyval(np.polyder(c), v500)) / 2
    say(f"ring 500 MHz point {v500:.4f} V, Kd {kd * 1e9:.3f} ns/V")
    return band, v500, pre_v, kd


def cycles_of(d, vdd):
    """Reference cycles of a whole-loop run, with the reference edge that ends each."""
    cyc, ref_r, entered = mdll_deck.ref_cycles(d, vdd, N)
    refs = measure.ref_periods(ref_r, entered)
    end_edge = np.searchsorted(ref_r, entered[1:] - 1e-15)
    return cyc, refs, end_edge, ref_r, entered


def steady(whole):
    """Which cycles to take from an open-loop run: whole ones (N periods in one reference
    period) that follow two whole ones.

    The cycle right after the first whole one still carries the start's disturbance: at tt one
    such cycle read 74 ps off the steady ones, and the start it gave was 168 ps off."""
    w = np.asarray(whole, dtype=bool)
    if w.ndim != 1 or w.size == 0:
        raise ValueError("steady: expected a non-empty row of cycles")
    one = np.concatenate(([False], w[:-1]))
    two = np.concatenate(([False, False], w[:-2]))[:w.size]
    return w & one & two


def open_loop(run_dir, band, vdd, vctrl0):
    """One whole-loop run with the pump off from vctrl0 (.ic while the ring is parked).

    Returns vctrl, err and ring period of each cycle that follows two whole cycles, vctrl as its
    mean over the cycle: vreg sags by tens of mV while the ring runs, and vctrl follows it
    through the regulator's gate by about a millivolt, so a cycle right after a park runs
    faster than the next. Also returns the mean of vctrl0 less those cycle means."""
    sub = os.path.join(run_dir, f"open_{vctrl0:.4f}")
    os.makedirs(sub, exist_ok=True)
    path, wr, tstop = mdll_deck.deck(sub, n=N, band=band, icp=1, fref=FREF, cycles=OPEN_CYCLES,
                                     t_release=None, tstep_max=TSTEP, vctrl0=vctrl0,
                                     preset=False, title="loop bench, open loop",
                                     t_extra=4e-9, name="open")
    mdll_deck.run(path, os.path.join(sub, "ngspice.log"), vctrl0=vctrl0)
    d = mdll_deck.read(wr)
    if d["time"][-1] < tstop * 0.999:
        raise SystemExit(f"loop: open-loop run ended at {d['time'][-1]:.4e} s of {tstop:.4e} s")
    cyc, refs, end_edge, _, _ = cycles_of(d, vdd)
    ok = steady((cyc["count"] == N) & (refs == 1))
    for k in range(cyc["count"].size):
        say(f"open loop from {vctrl0:.4f} V, cycle {k}: {cyc['count'][k]} periods in "
            f"{refs[k]} reference periods")
    if not ok.any():
        raise SystemExit(f"loop: the open-loop run from {vctrl0:.4f} V had no three cycles of {N} "
                         "periods in one reference period running")
    tref = 1 / FREF
    v = np.array([measure.sample(d["time"], d["xdut.vctrl"],
                                 s + np.linspace(0, tref, 41)).mean()
                  for s in cyc["start"][ok]])
    return v, cyc["err"][ok], cyc["mean_other"][ok], float(np.mean(vctrl0 - v))


def find_start(run_dir, band, v500, vdd):
    """The .ic of vctrl at which the whole transistor loop, running, has its replaced period
    equal to the others, and Kd.

    Both runs start a little fast: a slow ring parks after the reference edge and lets it pass.
    They run one after the other, beside the model's fit.
    """
    runs = [nudged(open_loop, v500 + dv, run_dir, band, vdd) for dv in OPEN_POINTS]
    v = np.concatenate([r[0] for r in runs])
    err = np.concatenate([r[1] for r in runs])
    per = np.concatenate([r[2] for r in runs])
    sag = float(np.mean([r[3] for r in runs]))
    for vk, ek, pk in zip(v, err, per):
        say(f"open loop at vctrl {vk:.5f} V: err {ek * 1e12:.1f} ps, period {pk * 1e12:.1f} ps")
    slope, icpt = np.polyfit(v, err, 1)
    if slope <= 0:
        raise SystemExit(f"loop: the replaced period's error falls with vctrl "
                         f"({slope * 1e9:.2f} ps/mV): the ring or the count is wrong")
    kd = -np.polyfit(v, per, 1)[0] / 2
    say(f"running vctrl for zero error {-icpt / slope:.5f} V, {sag * 1e3:.2f} mV below its .ic")
    return float(-icpt / slope + sag), float(kd)


def transistor_run(run_dir, band, icp, vctrl0):
    tref = 1 / FREF
    cycles = SETTLE + HELD + RESPONSE
    t_on = mdll_deck.T0 + (PUMP_EDGE - 0.25) * tref
    path, wr, tstop = mdll_deck.deck(run_dir, n=N, band=band, icp=icp, fref=FREF, cycles=cycles,
                                     t_release=t_on, tstep_max=TSTEP, vctrl0=vctrl0,
                                     preset=False, step_at=SETTLE + HELD + 1, step=STEP,
                                     title="loop bench, transistor run", t_extra=6e-9,
                                     name="loop")
    text = mdll_deck.run(path, os.path.join(run_dir, "ngspice.log"), vctrl0=vctrl0)
    print(f"transistor_run_cpu_min = {run_cpu_minutes(text):.2f}", flush=True)
    d = mdll_deck.read(wr)
    if d["time"][-1] < tstop * 0.999:
        raise SystemExit(f"loop: transistor run ended at {d['time'][-1]:.4e} s of {tstop:.4e} s")
    return d


def judge(d, vdd, run_dir):
    """Figures of the transistor run; returns them and the reasons it fails, if any."""
    t = d["time"]
    cyc, refs, end_edge, ref_r, entered = cycles_of(d, vdd)
    fails = []
    fig = {}

    # Count every cycle from the held ones on
    wanted = np.arange(SETTLE + 1, SETTLE + HELD + RESPONSE + 1)
    bad, missing, found = measure.cycle_count_errors(end_edge, cyc["count"], refs, wanted, N)
    fig["count_errors"] = bad
    if missing:
        fails.append(f"no cycle ends at reference edges {missing}")
        return fig, fails, None
    held = found[:HELD]
    resp = found[HELD:]

    # Check that the held cycles have settled
    err_held = cyc["err"][held]
    mean_held = float(np.mean(err_held))
    fig["held_err_mean_ps"] = mean_held * 1e12
    fig["held_err_spread_ps"] = float(np.max(np.abs(err_held - mean_held))) * 1e12
    for k in held:
        say(f"held cycle at {cyc['start'][k] * 1e9:.2f} ns: {cyc['count'][k]} periods, "
            f"err {cyc['err'][k] * 1e12:.2f} ps")
    try:
        if measure.lock_cycles(cyc["count"][held], err_held, N, tol_ps=HOLD_TOL_PS,
                               min_run=HELD) != 0:
            raise measure.NoLock("the first held cycles are not settled")
    except measure.NoLock as e:
        fails.append(f"held cycles not settled within {HOLD_TOL_PS:g} ps: {e}")

    # Period figures over every period of the held cycles, at clk_out (the forwarded clock,
    # behind the output buffer's duty loop) and at osc
    osc_r = measure.edges(t, d["xdut.osc"], vdd / 2, "rise")
    out_r = measure.edges(t, d["clk_out"], vdd / 2, "rise")
    inj = measure.injected_edges(osc_r, entered)
    span = inj[held[0]:held[-1] + 2]
    span_out = measure.forwarded_edges(out_r, span, 0.5 / (N * FREF))
    for suffix, rise, edges_held in (("", out_r, span_out), ("_osc", osc_r, span)):
        for name, value in measure.held_figures(rise, edges_held).items():
            fig[name.replace("_ps", f"{suffix}_ps")] = value

    # Duty at clk_out and at osc, and power, over the same span
    for suffix, node, edges_held in (("", "clk_out", span_out), ("_osc", "xdut.osc", span)):
        duty = measure.duty_figures(measure.period_duty_pct(t, d[node], vdd / 2, edges_held[0],
                                                            edges_held[-1]))
        fig[f"loop_duty{suffix}_pct"] = duty["worst"]
        fig[f"loop_duty{suffix}_min_pct"] = duty["min"]
        fig[f"loop_duty{suffix}_max_pct"] = duty["max"]
    fig["power_mw"] = measure.mean_power_mw(t, d["i(vdd)"], vdd, span[0], span[-1])

    # Margins of every window from the held cycles on
    m = (t >= span[0]) & (t <= span[-1])
    half_reg = float(np.median(d["xdut.vreg"][m])) / 2
    fb = d["xdut.fb"]
    en_fb = d["xdut.en_fb"]
    en_ref = d["xdut.en_ref"]
    park = measure.edges(t, en_fb, vdd / 2, "fall")
    ref_mux = measure.edges(t, d[f"xdut.{mdll_deck.mux_reference()}"], vdd / 2, "rise")

    # Take the hand-back at the mux's gates: fb is let in by en_fb or, in a mux that holds A
    # itself, by A high while en_ref is set; the reference is shut by en_ref or by the mux's hold
    fb_on = measure.edges(t, en_fb, vdd / 2, "rise")
    ref_off = measure.edges(t, en_ref, vdd / 2, "fall")
    hold = mdll_deck.mux_hold()
    if hold:
        a_rise = measure.edges(t, d["xdut.a"], half_reg, "rise")
        a_in = a_rise[measure.sample(t, en_ref, a_rise) > vdd / 2]
        fb_on = np.unique(np.concatenate((fb_on, a_in)))
        ref_off = np.unique(np.concatenate((ref_off, measure.edges(t, d[hold], half_reg,
                                                                   "fall"))))
    mg = measure.handoff_margins(ref_mux, park[park > span[0]], fb_on,
                                 measure.edges(t, en_ref, vdd / 2, "rise"), ref_off,
                                 measure.edges(t, fb, half_reg, "rise"),
                                 measure.edges(t, fb, half_reg, "fall"))
    fig.update(measure.margin_figures(mg))

    # Step response and its sign
    e_tran = cyc["err"][resp] - mean_held
    edge = ref_r[wanted[HELD:]]
    dv = (measure.sample(t, d["xdut.vctrl"], edge + 5e-9)
          - measure.sample(t, d["xdut.vctrl"], edge - 5e-9))
    wrong, judged = measure.wrong_sign_cycles(e_tran, dv, SIGN_MIN_PS * 1e-12)
    fig["wrong_sign_cycles"] = wrong
    fig["sign_cycles_judged"] = judged
    if judged == 0:
        fails.append("no cycle of the step response was far enough off to judge its sign")
    for k, (e, v) in enumerate(zip(e_tran, dv)):
        say(f"step response cycle {k}: err {e * 1e12:.2f} ps, vctrl moved {v * 1e3:.3f} mV")
    with open(os.path.join(run_dir, "step.csv"), "w") as f:
        f.write("cycle,err_ps,dvctrl_mv\n")
        for k, (e, v) in enumerate(zip(e_tran, dv)):
            f.write(f"{k},{e * 1e12:.3f},{v * 1e3:.4f}\n")
    with open(os.path.join(run_dir, "cycles.csv"), "w") as f:
        f.write("start_s,end_edge,count,err_ps,vctrl_v\n")
        for k in range(cyc["count"].size):
            f.write(f"{cyc['start'][k]:.6e},{end_edge[k]},{cyc['count'][k]},"
                    f"{cyc['err'][k] * 1e12:.2f},"
                    f"{np.interp(cyc['start'][k], t, d['xdut.vctrl']):.5f}\n")
    return fig, fails, e_tran


def icp_for(kd):
    """icp code for a loop gain near G_TARGET, and that gain."""
    icp = int(np.clip(round(G_TARGET * C_LOOP / (2 * N * kd * ICP_UNIT)), 1, 31))
    return icp, 2 * N * kd * icp * ICP_UNIT / C_LOOP


def print_figures(fig):
    for name, value in fig.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


def model_side(run_dir, ring):
    """Fit the model at this corner, run the settling run on it and the model's own step.

    ring is a future of (band, v500, pre_v, kd) from the ring runs. Returns the settling run's
    failures, the failures of runs that could not run, and the model's step response (s, from
    its own settled error), or None."""
    try:
        import fit
    except ImportError as e:
        return [], [f"no model fit: {e}"], None

    work = os.path.join(run_dir, "fit")
    os.makedirs(work, exist_ok=True)
    try:
        band, v500, pre_v, kd = ring.result()
    except SystemExit as e:
        return [], [f"ring runs: {e}"], None

    # Fit the lock band alone: the settling run and the model's step never leave it, and the
    # other three bands would cost three times its sweep
    # Fit the park memory where the open-loop runs start, a little fast of the transistor
    # ring's own 500 MHz point, so that the ring parks about as long as in lock; its two runs
    # need no block fit, so they go beside it
    say(f"model fit at this corner, band {band} (model/fit.py)")
    v_park = v500 + OPEN_POINTS[0]
    with ThreadPoolExecutor(1) as side:
        park = side.submit(fit.park_runs, work, band, v_park, N, FREF)
        try:
            f = fit.fit_all(work, width=1, bands=(band,))
        except fit.FitFailed as e:
            return [], [f"model fit: {e}"], None
        try:
            runs = park.result()
        except (fit.FitFailed, SystemExit) as e:
            return [], [f"park fit: {e}"], None
    try:
        icp, _ = icp_for(kd)
        f["park"] = fit.fit_park(work, f, band, N, FREF, vctrl=v_park, runs=runs)
        if f["park"]["delay"] is not None:
            print_figures({"park_delay_ps": f["park"]["delay"] * 1e12})
    except fit.FitFailed as e:
        return [], [f"model fit: {e}"], None
    except SystemExit as e:
        return [], [f"park fit: {e}"], None
    params = fit.write_params(f, os.path.join(work, "params.inc"))

    # Withhold lock_cycles of a settling run that could not run, and go on to the model's step:
    # its row then stands unmeasured, while the step and the transistor run are judged
    try:
        fails = settle_run(run_dir, float(mdll_deck.env("SIGNOFF_VDD")), band, icp, params,
                           pre_v)
    except (SystemExit, ValueError) as e:
        say(f"settling run could not run or be split into cycles, lock_cycles withheld: {e}")
        fails = [f"settling run could not run or be split into cycles: {e}"]

    # Take the model's response against its own still run, cycle by cycle
    say("model step runs")
    try:
        stepped = model_step(work, f, band, icp, STEP)
        still = model_step(work, f, band, icp, 0.0)
    except fit.FitFailed as e:
        return fails, [f"model step: {e}"], None
    return fails, [], model_response(stepped, still)


def model_response(stepped, still):
    """The model's step response (s): each cycle of the stepped run less the same cycle of the
    still run. Both start alike and run alike up to the step, so a still run that has not
    settled leaves its drift out of the response."""
    stepped = measure._series("stepped", stepped, RESPONSE)
    still = measure._series("still", still, RESPONSE)
    if stepped.size != still.size:
        raise ValueError(f"the stepped run has {stepped.size} cycles and the still run "
                         f"{still.size}")
    return stepped - still


def model_step(work, f, band, icp, step):
    """Errors (s) of the fitted model's response cycles, started at its own 500 MHz vctrl.

    The first is the cycle that ends at the delayed reference edge, as in the transistor run:
    MODEL_SETTLE cycles for the start to settle, HELD cycles, then the step."""
    import fit
    import mdll
    v0 = fit.vctrl_for(f["line"][band], 1 / (2 * N * FREF))
    if v0 is None:
        raise fit.FitFailed(f"band {band} of the fit does not reach {N * FREF / 1e6:g} MHz")
    step_at = MODEL_SETTLE + HELD
    run = mdll.run(os.path.join(work, f"step_{step * 1e12:.0f}ps"), fit.model_params(f), n=N,
                   fref=FREF, band=band, icp=icp, vctrl0=v0, cycles=step_at + RESPONSE + 1,
                   step_at=step_at, step=step, tmax=MODEL_TSTEP, extra=MODEL_OPTIONS)
    if run["cycles"] is None:
        raise fit.FitFailed(f"the model's step run gave no cycles: {run.get('error', '')}")
    try:
        errs = response_errors(run["cycles"], run["t_step"])
    except ValueError as e:
        raise fit.FitFailed(f"the model's step run: {e}") from None
    say(f"model step {step * 1e12:g} ps: " + ", ".join(f"{e * 1e12:.2f}" for e in errs) + " ps")
    return errs


def response_errors(cyc, t_step):
    """err (s) of the RESPONSE cycles from the one that ends at the delayed reference edge,
    whose undelayed time is t_step, out of measure.ref_cycles' cycles; each must hold N."""
    sel = cyc["start"] >= t_step - 1.5 / FREF
    errs = cyc["err"][sel][:RESPONSE]
    counts = cyc["count"][sel][:RESPONSE]
    if errs.size < RESPONSE or not np.all(np.isfinite(errs)) or np.any(counts != N):
        raise ValueError(f"{errs.size} whole cycles of {N} periods from the step on, "
                         f"not {RESPONSE}")
    return errs


def two_runs(run_dir, vdd, with_model):
    with ThreadPoolExecutor(2) as pool:
        ring = pool.submit(find_band, run_dir, vdd)
        if with_model:
            model = pool.submit(model_side, run_dir, ring)
        fails, broken, e_tran = [], [], None
        try:
            band, v500, pre_v, kd = ring.result()

            # Find the start with the pump off, then run the transistor loop from it
            say(f"open-loop runs of the whole loop at {v500 + OPEN_POINTS[0]:.4f} and "
                f"{v500 + OPEN_POINTS[1]:.4f} V")
            # Take icp from the ring runs' Kd, as the settling run and the model's step do
            vstart, kd_open = find_start(run_dir, band, v500, vdd)
            icp, g = icp_for(kd)
            print_figures({"band": band, "icp_code": icp, "kd_ns_per_v": kd * 1e9,
                           "kd_open_loop_ns_per_v": kd_open * 1e9, "loop_gain_g": g,
                           "vctrl_start_v": vstart})
            say(f"transistor run: band {band}, icp {icp}, from vctrl {vstart:.5f} V, "
                f"{SETTLE + HELD + RESPONSE} reference cycles")
            cpu0 = cpu_minutes()
            d = nudged(transistor_run, vstart, run_dir, band, icp)
            say(f"transistor run done, {cpu_minutes() - cpu0:.1f} CPU-min for the bench since")
            fig, fails, e_tran = judge(d, vdd, run_dir)

            # Withhold the figures of a run whose held cycles did not settle: its rows then
            # stand unmeasured, and the settling run's figures are still judged
            if fails:
                say("transistor run figures withheld: " + "; ".join(fails))
                e_tran = None
            else:
                print_figures(fig)
        except SystemExit as e:
            broken.append(f"transistor run: {e}")
        model_fails, model_broken, e_model = (model.result() if with_model
                                              else ([], [], None))
    fails += model_fails
    broken += model_broken

    # Compare the model's step response with the transistors'
    if e_model is not None and e_tran is not None:
        for k, (em, et) in enumerate(zip(e_model, e_tran)):
            say(f"step cycle {k}: model {em * 1e12:.2f} ps, transistors {et * 1e12:.2f} ps")
        print_figures({"step_error_pct": measure.step_error_pct(e_model, e_tran, STEP),
                       "step_tail_error_pct": measure.step_tail_error_pct(e_model, e_tran)})
    return fails, broken


def whole_run(run_dir, vdd):
    """Every block as transistors from pre_v: the settling run without a stand-in."""
    band, _, pre_v, kd = find_band(run_dir, vdd)
    icp, g = icp_for(kd)
    print_figures({"band": band, "icp_code": icp, "kd_ns_per_v": kd * 1e9, "loop_gain_g": g})
    tref = 1 / FREF
    t_release = mdll_deck.T0 + (PRESET_CYCLES - 0.25) * tref
    say(f"whole transistor loop from pre_v {pre_v:.4f} V: band {band}, icp {icp}, "
        f"{PRESET_CYCLES + SETTLING_CYCLES} reference cycles")
    path, wr, tstop = mdll_deck.deck(run_dir, n=N, band=band, icp=icp, fref=FREF,
                                     cycles=PRESET_CYCLES + SETTLING_CYCLES,
                                     t_release=t_release, tstep_max=TSTEP, preset=True,
                                     title="loop bench, whole transistor settling run",
                                     t_extra=4e-9, name="whole")
    text = mdll_deck.run(path, os.path.join(run_dir, "ngspice.log"), vctrl0=pre_v,
                         transient_op=True)
    print(f"whole_run_cpu_min = {run_cpu_minutes(text):.2f}", flush=True)
    d = mdll_deck.read(wr)
    if d["time"][-1] < tstop * 0.999:
        raise SystemExit(f"loop: whole run ended at {d['time'][-1]:.4e} s of {tstop:.4e} s")
    return settle_figures(d, vdd, t_release, os.path.join(run_dir, "whole_cycles.csv"))


def settle_run(run_dir, vdd, band, icp, params, pre_v):
    """Behavioural ring and divider, every other block as transistors, from pre_v, ended once
    its lock has held LOCK_RUN cycles.

    The filter's preset holds vctrl at pre_v through the operating point, so a transient
    operating point (at ff the plain one failed) is taken if it held vctrl within 2 mV of the
    ring runs' pre_v. Where that fails too, the operating point is taken with the ring held
    parked by sources, and the run starts from it."""
    tref = 1 / FREF
    t_release = mdll_deck.T0 + (PRESET_CYCLES - 0.25) * tref
    say(f"settling run from pre_v: band {band}, icp {icp}, up to "
        f"{PRESET_CYCLES + SETTLING_CYCLES} reference cycles")
    common = dict(n=N, band=band, icp=icp, fref=FREF, cycles=PRESET_CYCLES + SETTLING_CYCLES,
                  t_release=t_release, tstep_max=TSTEP, preset=True,
                  title="loop bench, settling run", t_extra=4e-9,
                  stand_in={"params": params})
    path, wr, tstop = mdll_deck.deck(run_dir, name="settle", stepped=True, **common)

    # Look for the lock once a cycle, from the first cycle by which it can have held its count
    probe = ["osc", "en_ref", mdll_deck.mux_reference()]
    log = os.path.join(run_dir, "settle.log")
    try:
        text, reached = mdll_deck.run_stepped(path, log, settle_stops(), probe,
                                              lambda d: settle_lock(d, vdd, t_release)
                                              is not None, vctrl0=pre_v, transient_op=True)
    except mdll_deck.OpFailed as e:
        say(f"{e}: operating point taken with the ring held parked")
        ic = os.path.join(run_dir, "settle_op.ic")
        op_path, _, _ = mdll_deck.deck(run_dir, name="settle_op", op_file=ic, **common)
        mdll_deck.run(op_path, os.path.join(run_dir, "settle_op.log"), vctrl0=pre_v,
                      transient_op=True)
        path, wr, tstop = mdll_deck.deck(run_dir, name="settle", stepped=True, ic_file=ic,
                                         **common)
        text, reached = mdll_deck.run_stepped(path, log, settle_stops(), probe,
                                              lambda d: settle_lock(d, vdd, t_release)
                                              is not None, vctrl0=pre_v)
    print(f"settling_run_cpu_min = {run_cpu_minutes(text):.2f}", flush=True)
    d = mdll_deck.read(wr)
    if d["time"][-1] < min(reached, tstop) * 0.999:
        raise SystemExit(f"loop: settling run ended at {d['time'][-1]:.4e} s of "
                         f"{min(reached, tstop):.4e} s")
    return settle_figures(d, vdd, t_release, os.path.join(run_dir, "settle_cycles.csv"))


def settle_stops():
    """Times at which the settling run looks for its lock: 0.6 of a reference period after each
    reference edge from the one that can end the LOCK_RUN-th cycle after the release on."""
    tref = 1 / FREF
    first = PRESET_CYCLES + LOCK_RUN
    return [mdll_deck.T0 + (first + k + 0.6) * tref for k in range(SETTLING_CYCLES - LOCK_RUN)]


def settle_cycles(d, vdd, t_release):
    """The settling run's cycles after the release: their numbers from it, counts (0 where a
    cycle spanned more than one reference period), errors (s), reference periods and starts."""
    tref = 1 / FREF
    cyc, refs, _, _, _ = cycles_of(d, vdd)
    after = cyc["start"] > t_release
    counts = np.where(refs == 1, cyc["count"], 0)[after]
    number = np.floor((cyc["start"][after] - t_release) / tref + 0.5).astype(int)
    return number, counts, cyc["err"][after], refs[after], cyc["start"][after]


def settle_lock(d, vdd, t_release):
    """Index among settle_cycles of the cycle the lock holds from, or None while it has not
    held LOCK_RUN cycles."""
    # Take a probe with too few injected edges to split into cycles as not yet locked
    try:
        _, counts, errs, _, _ = settle_cycles(d, vdd, t_release)
    except ValueError:
        return None
    try:
        return measure.lock_cycles(counts, errs, N, tol_ps=HOLD_TOL_PS, min_run=LOCK_RUN)
    except measure.NoLock:
        return None


def settle_figures(d, vdd, t_release, table):
    """lock_cycles of a settling run, counted from the release, and its cycles written to
    table; fails on no lock."""
    number, counts, errs, refs, starts = settle_cycles(d, vdd, t_release)
    with open(table, "w") as f:
        f.write("cycle,count,ref_periods,err_ps,vctrl_v\n")
        for k, c, r, e, s in zip(number, counts, refs, errs, starts):
            f.write(f"{k},{c},{r},{e * 1e12:.2f},"
                    f"{np.interp(s, d['time'], d['xdut.vctrl']):.5f}\n")
            say(f"cycle {k}: {c} periods, err {e * 1e12:.1f} ps")
    try:
        k = measure.lock_cycles(counts, errs, N, tol_ps=HOLD_TOL_PS, min_run=LOCK_RUN)
    except measure.NoLock as e:
        return [f"settling run: {e}"]
    h = measure.held_periods(measure.edges(d["time"], d["xdut.osc"], vdd / 2, "rise"),
                             starts[k:])
    first = errs[np.isfinite(errs) & (counts == N)]
    print_figures({"settle_start_error_ps": float(first[0]) * 1e12,
                   "lock_cycles": int(number[k]),
                   "settled_period_error_ps": measure.period_error_ps(h["replaced"] - h["mean"])})
    return []


def main():
    corner = mdll_deck.env("SIGNOFF_CORNER")
    run_dir = mdll_deck.env("SIGNOFF_DIR")
    vdd = float(mdll_deck.env("SIGNOFF_VDD"))
    mode = sys.argv[1] if len(sys.argv) > 1 else "transistor"
    if mode not in ("transistor", "model", "whole"):
        raise SystemExit(f"loop: unknown mode {mode} (transistor, model or whole)")
    wall = time.time()
    say(f"corner {corner}: ring runs")
    if mode == "whole":
        fails, broken = whole_run(run_dir, vdd), []
    else:
        fails, broken = two_runs(run_dir, vdd, with_model=mode == "model")
    print(f"loop_cpu_min = {cpu_minutes():.2f}")
    say(f"wall {(time.time() - wall) / 60:.1f} min")
    for reason in fails + broken:
        say(f"FAILED: {reason}")

    # A run that could not run fails the bench; a judged failure leaves its figures unprinted,
    # so that its rows stand unmeasured while the others are judged
    if broken or (fails and mode == "whole"):
        raise SystemExit(1)


if __name__ == "__main__":
    main()
