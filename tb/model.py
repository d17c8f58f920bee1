#!/usr/bin/env python3
# Behavioural model bench: fit, loop gain, false-lock sweep, jitter

import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))

import fit  # noqa: E402
import loopgain  # noqa: E402
import mdll  # noqa: E402
import measure  # noqa: E402

WORKERS = 4
SWEEP_CYCLES = 100
DEAD_CYCLES = 160
SETTLED = 10
SETTLED_SPREAD = 20e-12
STARTS_V = 6
HARMONICS = (2.00, 3.00)
DUTIES = (0.5,)

# Starts this far below a band's floor are dead rings, and harmonic starts lie this far above it
FLOOR_CLEAR = 0.03
TUNE_STEP = 0.01

# The logic's cycles from PRESET back to TRACK: PRESET, SEARCH over two band bits, BRACKET at
# three presets, PRESET again
PRESET_TO_TRACK = 8 + 2 * (2 + 4) + 3 * (4 + 4) + 8

# The whole grid, run by `make sweeps` outside CI (MODEL_GRID=full)
FULL_HARMONICS = (2.00, 2.03, 3.00, 3.03)
FULL_DUTIES = (0.25, 0.5, 0.75)
SWEEP_TMAX = float(os.environ.get("MODEL_TMAX", 100e-12))


def track_band(line, pump, n, fref):
    """The band the logic would lock in: the target inside its span, nearest pre_v."""
    d = 1 / (2 * n * fref)
    best = None
    for band in fit.BANDS:
        v = fit.vctrl_for(line[band], d)
        if v is not None and (best is None or abs(v - pump["pre_v"]) < best[0]):
            best = (abs(v - pump["pre_v"]), band, v)
    return None if best is None else best[1:]


def floor_margin_live(f, band, v):
    """Whether vctrl v lies clear above the band's floor in the model (its ring runs there)."""
    return v > fit.floor_of(f["line"][band]) + FLOOR_CLEAR


def harmonic_start(f, track, n, fref, h):
    """(band, vctrl) of the start at N T = h Tref: in the mode's own band if its live span
    holds that period, else in the next slower band that does; (track, None) when no band
    runs that slow above the level shifters' floor."""
    d = h / (2 * n * fref)
    order = sorted(fit.BANDS, key=lambda b: fit.half_period(f["line"][b], f["line"][b]["lo"]))
    floor_d = fit.half_period(f["line"][track], f["line"][track]["lo"])
    for band in order:
        lb = f["line"][band]
        if band != track and fit.half_period(lb, lb["lo"]) <= floor_d:
            continue
        v = fit.vctrl_for(lb, d)
        if v is not None and floor_margin_live(f, band, v):
            return band, v
    return track, None


def dead_start(f, band):
    """A vctrl below the band's floor, where its ring gives the divider no edge."""
    return max(fit.floor_of(f["line"][band]) - 2 * FLOOR_CLEAR, 0.0)


def sweep_runs(f, table, harmonics=HARMONICS, duties=DUTIES):
    """The false-lock grid: every range-edge mode from STARTS_V voltages over 0-vdd and from
    the harmonics, at each reference duty. A start below its band's floor is a dead ring."""
    runs = []
    for n, fref in loopgain.RANGE_EDGE_MODES:
        pick = track_band(f["line"], f["pump"], n, fref)
        if pick is None:
            continue
        band, v_lock = pick
        half = 1 if v_lock > f["pump"]["pre_v"] else 0
        code = table[(loopgain.N_OF_CODE.index(n), band, half)]
        starts = [("v%.2f" % v, band, float(v), None) for v in np.linspace(0, f["vdd"], STARTS_V)]
        for h in harmonics:
            b, v = harmonic_start(f, band, n, fref, h)
            if v is None:
                starts.append(("nt%.2f" % h, b, dead_start(f, b), h))
            else:
                starts.append(("nt%.2f" % h, b, v, h))
        for duty in duties:
            for tag, b, v0, h in starts:
                name = f"n{n}_f{fref / 1e6:g}_{tag}" + ("" if duty == 0.5 else f"_d{duty:g}")
                live = floor_margin_live(f, b, v0)
                run_code = code if b == band else table[(loopgain.N_OF_CODE.index(n), b,
                                                         1 if v0 > f["pump"]["pre_v"] else 0)]
                runs.append({"n": n, "fref": fref, "band": b, "track": band, "icp": run_code,
                             "track_icp": code, "vctrl0": float(v0), "duty": duty, "tag": tag,
                             "name": name, "ratio": h if live else None, "harmonic": h,
                             "dead": not live})
    return runs


def tune_vctrl(work, params, band, d, v, name):
    """vctrl near v at which the behavioural ring itself runs half period d: the fit's
    polynomial and the calibrated ring differ by up to a percent between fitted points. Two
    rounds of free-running model rings, interpolated in ln D."""
    for k in range(2):
        vs = [v - TUNE_STEP, v + TUNE_STEP]
        got = fit.model_half_periods(work, params, band, vs, f"tune_{name}_{k}", tmax=SWEEP_TMAX)
        slope = (np.log(got[1]) - np.log(got[0])) / (vs[1] - vs[0])
        if not slope < 0:
            raise ValueError(f"{name}: the model ring does not speed up with vctrl")
        v = vs[0] + (np.log(d) - np.log(got[0])) / slope
    return float(v)


def tune_starts(work, params, runs):
    """Each harmonic start's vctrl, moved so that the model's ring runs the named period."""
    for r in runs:
        if r["ratio"] is not None:
            r["vctrl0"] = tune_vctrl(work, params, r["band"], r["ratio"] / (2 * r["n"] * r["fref"]),
                                     r["vctrl0"], r["name"])


def reached_ratio(fb_fall, entered, vctrl_t, vctrl, n, fref, tol=1e-3):
    """N T / Tref of the ring's own periods before the loop first moves vctrl by tol: fb's
    fall-to-fall intervals with no entered reference edge inside, the first fall left out as the
    start's own. Raises when fewer than two such periods are seen."""
    fb_fall = np.asarray(fb_fall, float)
    entered = np.asarray(entered, float)
    vctrl = np.asarray(vctrl, float)
    if fb_fall.size and not np.all(np.isfinite(fb_fall)) or not np.all(np.isfinite(vctrl)):
        raise ValueError("the run's fb edges or vctrl are not finite")
    moved = np.flatnonzero(np.abs(vctrl - vctrl[0]) > tol)
    t_move = vctrl_t[moved[0]] if moved.size else np.inf
    own = []
    for a, b in zip(fb_fall[1:-1], fb_fall[2:]):
        if b > t_move:
            break
        if not np.any((entered > a) & (entered <= b)):
            own.append(b - a)
    if len(own) < 2:
        raise ValueError(f"{len(own)} of the ring's own periods before vctrl moved, not 2")
    return n * float(np.median(own)) * fref


def start_error_pct(runs, reached):
    """Worst |reached / named - 1| over the harmonic starts the ring can run, in percent, and
    that start's name. reached holds each run's N T / Tref (None where none was read)."""
    worst = None
    for r, got in zip(runs, reached):
        if r["ratio"] is None:
            continue
        err = np.inf if got is None or not np.isfinite(got) else abs(got / r["ratio"] - 1) * 100
        if worst is None or err > worst[0]:
            worst = (float(err), r["name"])
    if worst is None:
        raise ValueError("no harmonic start was made with a live ring")
    return worst


def judge(cyc, n):
    """'lock' when the last SETTLED cycles each hold N periods in one reference period with
    err inside SETTLED_SPREAD of their mean; otherwise what the run ended on."""
    if cyc is None or cyc["cycles"] is None:
        return "no cycles"
    c = cyc["cycles"]
    if c["count"].size < SETTLED:
        return "too few cycles"
    count = c["count"][-SETTLED:]
    refs = cyc["refs"][-SETTLED:]
    err = c["err"][-SETTLED:]
    if np.any(refs != 1):
        return f"harmonic ({int(refs.max())} reference periods a cycle)"
    if np.any(count != n):
        return f"false count ({int(count.min())}-{int(count.max())} periods)"
    if np.ptp(err) > 2 * SETTLED_SPREAD:
        return "not settled"
    return "lock"


# The logic's exits from TRACK, as rtl/redmul_ctrl.sv takes them
TRACK_CYCLES = 64
LOCK_QUIET = 16
SAMPLE_BEFORE = 5e-12
FILL_EDGES = 4


def logic_samples(out, vdd):
    """The logic's inputs on each reference edge of a run: win on the rising and falling edges,
    slow_q and far_q on the rising ones, each read just before the edge."""
    d = out["data"]
    t = d["time"]
    h = vdd / 2
    rise = measure.edges(t, d["refd_p"], h, "rise")
    rise = rise[rise > t[0] + SAMPLE_BEFORE]
    if rise.size < 2:
        raise ValueError("fewer than two reference edges in the run")
    fall = measure.edges(t, d["refd_p"], h, "fall")
    fall = fall[fall > rise[0]]

    def at(name, times):
        return measure.sample(t, d[name], times - SAMPLE_BEFORE) >= h

    return {"rise": rise, "win_rise": at("win_p", rise), "slow": at("slow_p", rise),
            "far": at("far_p", rise), "win_fall": at("win_p", fall)}


def logic_track(s, start):
    """Run the logic's TRACK and LOCKED over the sampled edges, TRACK entered on rising edge
    `start` (at least FILL_EDGES, so that the synchronisers hold the window). Returns (state, edge, reason): ('LOCKED', edge of the lock, '') when lock is
    declared and held to the end, ('PRESET', edge, why) when the logic leaves for PRESET, and
    ('TRACK', None, ...) when the run ends before either."""
    win_rise, win_fall, slow, far = s["win_rise"], s["win_fall"], s["slow"], s["far"]
    if start < FILL_EDGES:
        raise ValueError(f"TRACK entered on edge {start}, before the synchronisers are full")
    if len(win_fall) < len(win_rise) - 1 or len(slow) != len(win_rise) or len(far) != len(win_rise):
        raise ValueError("the logic's samples do not line up with the reference edges")
    rise_sync = [False, False]
    fall_sync = [False, False]
    win_f = rise_last = fall_last = False
    still = quiet = timer = far_run = 0
    slow_r = far_r = False
    history = [False] * 7
    state, locked_at = "TRACK", None

    for k in range(len(win_rise)):
        # A live ring runs ahead of TRACK in the product, so the count of still windows starts
        # at zero there; the edges before only fill the synchronisers
        if k == start:
            still = 0
        changed = (rise_sync[1] != rise_last) or (win_f != fall_last) or (rise_sync[1] != win_f)
        dead = still >= 2

        # Step the sequencer
        if k >= start:
            if state == "TRACK":
                if not slow_r and not far_r and quiet == LOCK_QUIET - 1:
                    state, locked_at = "LOCKED", k
                    history = [False] * 7
                    far_run = 0
                elif dead or timer == TRACK_CYCLES - 1:
                    why = "dead ring" if dead else f"no lock in {TRACK_CYCLES} cycles"
                    return "PRESET", k, why
                quiet = 0 if (slow_r or far_r) else quiet + 1
            else:
                count = sum(history) + slow_r
                if count >= 2 or (far_r and far_run >= 3) or dead:
                    why = "dead ring" if dead else "loss of lock"
                    return "PRESET", k, why
                history = history[1:] + [slow_r]
                far_run = min(far_run + 1, 7) if far_r else 0
            timer += 1

        # Clock the registers
        still = 0 if changed else min(still + 1, 3)
        fall_last, win_f = win_f, fall_sync[1]
        rise_last = rise_sync[1]
        rise_sync = [bool(win_rise[k]), rise_sync[0]]
        slow_r, far_r = bool(slow[k]), bool(far[k])
        if k < len(win_fall):
            fall_sync = [bool(win_fall[k]), fall_sync[0]]

    if state == "LOCKED":
        return "LOCKED", locked_at, ""
    return "TRACK", None, "the run ended before lock or an exit"


def dead_schedule(fref, start=FILL_EDGES):
    """(edge of PRESET, edge of TRACK again, pause) of a dead-ring start: the logic sees no
    window change on the two edges after TRACK's start and goes to PRESET, then the pump is off
    and vctrl preset to pre_v until TRACK comes back PRESET_TO_TRACK cycles later."""
    k_preset = start + 2
    k_track = k_preset + PRESET_TO_TRACK
    pause = (mdll.T0 + (k_preset + 0.25) / fref, mdll.T0 + (k_track - 0.25) / fref)
    return k_preset, k_track, pause


def run_one(work, params, r):
    """One sweep run, judged as the logic would take it: its own ending when the logic holds
    TRACK or LOCKED to the end, or the edge at which the logic leaves for PRESET. A dead-ring
    start runs DEAD_CYCLES with the logic's way back through PRESET to TRACK from pre_v."""
    pauses = ()
    cycles = SWEEP_CYCLES
    if r["dead"]:
        pauses = (dead_schedule(r["fref"])[2],)
        cycles = DEAD_CYCLES
    out = mdll.run(os.path.join(work, "sweep", r["name"]), params, n=r["n"], fref=r["fref"],
                   band=r["band"], icp=r["icp"], vctrl0=r["vctrl0"], cycles=cycles,
                   tmax=SWEEP_TMAX, duty=r["duty"], pauses=pauses)
    samples = logic_samples(out, params["vdd"])
    t_en = mdll.T0 + 0.75 / r["fref"]
    start = max(int(np.searchsorted(samples["rise"], t_en)), FILL_EDGES)

    # a run whose cycles cannot be read (an entered edge with no output edge after it) ended in
    # no lock; the simulation itself ran, so the sweep goes on
    own = judge(out, r["n"]) if "error" not in out else f"unreadable: {out['error']}"
    state, verdict, locked = ending(r, samples, start, own)
    reached = None
    if not r["dead"]:
        try:
            d = out["data"]
            fall = measure.edges(d["time"], d["fb_an"], params["vdd"] / 2, "fall")
            entered = samples["rise"][measure.sample(d["time"], d["en_ref_p"], samples["rise"])
                                      >= params["vdd"] / 2]
            reached = reached_ratio(fall, entered, d["time"], d["vctrl"], r["n"], r["fref"])
        except ValueError as e:
            print(f"model: sweep {r['name']}: N T / Tref not read: {e}", flush=True)
    vend = float(out["data"]["vctrl"][-1])
    named = "" if r["harmonic"] is None else f" (named {r['harmonic']:.2f})"
    start_text = ("a dead ring" if r["dead"] else
                  f"N T / Tref {reached:.4f}{named}" if reached is not None else "N T / Tref unread")
    print(f"model: sweep {r['name']}: band {r['band']}, icp {r['icp']}, from "
          f"{r['vctrl0']:.3f} V, {start_text}: {verdict}, vctrl {vend:.3f} V, "
          f"{out['cpu_s']:.1f} CPU-s", flush=True)
    return {"state": state, "verdict": verdict, "locked": locked, "cpu_s": out["cpu_s"],
            "cycles": cycles, "reached": reached, "settled_err": settled_errors(out, locked)}


def ending(r, samples, start, own):
    """(state, verdict, locked) of one run from the logic's samples, TRACK entered on edge
    start, and judge's reading of its last cycles (own). A live start ends where the logic
    leaves TRACK or LOCKED, or at the run's end. A dead-ring start must leave for PRESET on its
    scheduled edge, and is then judged from its return to TRACK."""
    if r["dead"]:
        k_preset, k_track, _ = dead_schedule(r["fref"])
        first = logic_track(samples, start)
        if first != ("PRESET", k_preset, "dead ring") or start != FILL_EDGES:
            return "FAILED", (f"the dead ring left TRACK as {first}, not for PRESET on edge "
                              f"{k_preset}"), False
        state, edge, why = logic_track(samples, k_track)
        if state == "PRESET":
            verdict = (f"dead ring, to PRESET, then from pre_v to PRESET again after "
                       f"{edge - k_track} cycles of TRACK ({why})")
        elif state == "LOCKED":
            verdict = "dead ring, to PRESET, then from pre_v " + (
                own if own != "lock" else f"lock (declared after {edge - k_track} cycles of TRACK)")
        else:
            verdict = f"dead ring, to PRESET, then from pre_v no lock declared: {own}"
    else:
        state, edge, why = logic_track(samples, start)
        if state == "PRESET":
            verdict = f"to PRESET after {edge - start} cycles of TRACK ({why})"
        elif state == "LOCKED":
            verdict = own if own != "lock" else f"lock (declared after {edge - start} cycles)"
        else:
            verdict = f"no lock declared: {own}"
    return state, verdict, state == "LOCKED" and own == "lock"


def settled_errors(out, locked):
    """The replaced-period errors (s) of the last SETTLED cycles of a run that the logic holds
    in lock to its end; None otherwise. A run railed at its band's end also holds N periods
    with a steady error (about -340 ps at tt in band 1 against a 500 MHz target), but the logic
    sends it to PRESET."""
    if not locked:
        return None
    return out["cycles"]["err"][-SETTLED:].copy()


def restart_runs(f, runs):
    """One run from pre_v for each mode of the sweep, in the band the logic would lock in: where
    the logic leaves TRACK for PRESET, it searches the band again and comes back to TRACK from
    pre_v."""
    seen = {}
    for r in runs:
        key = (r["n"], r["fref"], r["duty"])
        if key not in seen:
            seen[key] = dict(r, vctrl0=f["pump"]["pre_v"], tag="restart", band=r["track"],
                             icp=r["track_icp"], dead=False, ratio=None, harmonic=None,
                             name=r["name"].replace(r["tag"], "restart", 1))
    return seen


def final_verdicts(runs, results, restart_results):
    """Each start's ending: a start the logic sends to PRESET ends as its mode's restart does;
    a dead-ring start carries its own way back in its run."""
    out = []
    for r, res in zip(runs, results):
        if res["state"] != "PRESET" or r.get("dead"):
            out.append((res["locked"], res["verdict"]))
            continue
        again = restart_results[(r["n"], r["fref"], r["duty"])]
        if again["state"] == "PRESET":
            out.append((False, f"{res['verdict']}, then from pre_v {again['verdict']} again"))
        else:
            out.append((again["locked"], f"{res['verdict']}, then from pre_v {again['verdict']}"))
    return out


def sweep_figures(runs, results, endings):
    """The sweep's printed figures: lock_runs, false_locks, preset_returns, dead_ring_starts."""
    if len(runs) != len(results) or len(runs) != len(endings):
        raise ValueError(f"{len(runs)} runs, {len(results)} results and {len(endings)} endings")
    if not runs:
        raise ValueError("the sweep made no run")
    return {"lock_runs": len(runs),
            "false_locks": sum(1 for ok, _ in endings if not ok),
            "preset_returns": sum(1 for res in results if res["state"] == "PRESET"),
            "dead_ring_starts": sum(1 for r in runs if r["dead"])}


def cpu_per_cycle(runs, results, n=10):
    """CPU seconds a reference cycle over the runs at N = n."""
    cpu = [res["cpu_s"] for r, res in zip(runs, results) if r["n"] == n]
    cycles = [res["cycles"] for r, res in zip(runs, results) if r["n"] == n]
    if not cpu or not all(np.isfinite(cpu)) or min(cycles) <= 0:
        raise ValueError(f"no readable run at N = {n} to time")
    return float(np.sum(cpu) / np.sum(cycles))


def mode_period_error(entries):
    """Worst |replaced-period error| (s) over the settled cycles of every locked run, each mode's
    worst and the mode that holds the largest. entries: (mode label, errors) pairs."""
    per_mode = {}
    for label, errs in entries:
        errs = np.asarray(errs, float)
        if errs.size == 0 or not np.all(np.isfinite(errs)):
            raise ValueError(f"{label}: settled errors missing or not finite")
        per_mode[label] = max(per_mode.get(label, 0.0), float(np.max(np.abs(errs))))
    if not per_mode:
        raise ValueError("no locked run to take the period error from")
    worst = max(per_mode, key=per_mode.get)
    return per_mode[worst], worst, per_mode


STEP_SETTLE = 40
STEP_HELD = 5
STEP_AFTER = 30
STEP = 200e-12
STEP_TMAX = 50e-12
EARLY_TRIES = 3


def step_run(work, params, p):
    """Reference phase steps at one lock point of the behavioural model, one STEP late and one
    STEP early: STEP_SETTLE cycles from the lock vctrl of the model's own ring, STEP_HELD held,
    then STEP_AFTER cycles from the step. Returns the bandwidth over fref and the held cycles'
    errors of both runs (still settling: the model's static error creeps for tens of cycles,
    which the two runs share)."""
    v0 = tune_vctrl(work, params, p["band"], 1 / (2 * p["n"] * p["fref"]), p["vctrl"], p["name"])
    cpu = 0.0

    def one(step, tag):
        nonlocal cpu
        out = mdll.run(os.path.join(work, "step", f"{p['name']}_{tag}"), params, n=p["n"],
                       fref=p["fref"], band=p["band"], icp=p["code"], vctrl0=v0,
                       cycles=STEP_SETTLE + STEP_HELD + STEP_AFTER + 1,
                       step_at=STEP_SETTLE + STEP_HELD, step=step, tmax=STEP_TMAX)
        cpu += out["cpu_s"]
        if out["cycles"] is None:
            raise ValueError(f"{p['name']}: the {tag} step run's cycles cannot be read "
                             f"({out.get('error', 'too few entered edges')})")
        return step_cycles(out["cycles"], out["t_step"], p["fref"], STEP_HELD, STEP_AFTER,
                           out["refs"], p["n"])

    for k in range(EARLY_TRIES):
        size = STEP / 2 ** k
        try:
            held_late, late = one(size, f"late{k}")
            held_early, early = one(-size, f"early{k}")
        except PassedEdge as e:
            # an early reference edge can come before en_ref is set, where the lock leaves
            # less than the step between the park and the edge; both steps are halved, so that
            # their shared drift still cancels
            if k == EARLY_TRIES - 1:
                raise ValueError(f"{p['name']}, steps of {size * 1e12:.0f} ps: {e}")
            print(f"model: step {p['name']}: {e} at {size * 1e12:.0f} ps; halved", flush=True)
            continue
        bw = loopgain.paired_bandwidth(late, early, size)
        both = np.concatenate((held_late, held_early))
        return {"bw": bw, "held": float(np.mean(both)), "held_err": both, "cpu_s": cpu,
                "step_ps": size * 1e12}


class PassedEdge(ValueError):
    """A reference edge passed the ring in a step run's window."""


def step_cycles(cyc, t_step, fref, held, after, refs=None, n=None):
    """(held errors, errors from the stepped cycle on) of a step run. The stepped cycle is the
    one whose replaced period ends on the first moved reference edge. With refs and n, every
    cycle read must span one reference period and hold n periods (PassedEdge otherwise)."""
    start = np.asarray(cyc["start"])
    err = np.asarray(cyc["err"])
    first = int(np.searchsorted(start, t_step - 1.5 / fref))
    if first < held or first + after > err.size:
        raise ValueError(f"the step run holds {first} cycles before the step and "
                         f"{err.size - first} from it, not {held} and {after}")
    if refs is not None:
        window = slice(first - held, first + after)
        if np.any(np.asarray(refs)[window] != 1) or np.any(np.asarray(cyc["count"])[window] != n):
            raise PassedEdge("a reference edge passed the ring")
    before, response = err[first - held:first], err[first:first + after]
    if not (np.all(np.isfinite(before)) and np.all(np.isfinite(response))):
        raise ValueError("the step run has cycles of one period around the step")
    return before, response


def jitter_budget(work, f, p500):
    """rms jitter (ps) of the noise budget at the 500 MHz lock point p500 (model estimate from
    simulated sensitivities and device noise)."""
    print(f"model: jitter budget in band {p500['band']} with g = {p500['g']:.3f}, icp code "
          f"{p500['code']}, C = {f['pump']['c'] * 1e12:.3f} pF (model estimate from "
          f"simulated sensitivities and device noise)", flush=True)
    import noise
    result = noise.budget(work, g=p500["g"], n=10, band=p500["band"], c_loop=f["pump"]["c"],
                          icp_code=p500["code"])
    return result["jitter_rms_ps"]


def cpu_s():
    """CPU seconds of this process and every simulation it has run."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def whole_lines():
    """Make print from any thread write whole lines: the jitter budget and the relock sweep
    print beside the false-lock sweep, and a figure's line must not be split."""
    import builtins
    import threading
    lock = threading.Lock()
    plain = builtins.print

    def locked(*args, **kwargs):
        with lock:
            plain(*args, **kwargs)
    builtins.print = locked


def main():
    whole_lines()
    work = fit.env("SIGNOFF_DIR")
    corner = fit.env("SIGNOFF_CORNER")
    t0 = time.time()
    print(f"model: corner {corner}: fitting the model to this corner's transistor blocks",
          flush=True)
    workers = int(os.environ.get("MODEL_WORKERS", WORKERS))
    f = fit.fit_all(work, width=workers)
    fit.write_params(f, os.path.join(work, "params.inc"))
    print(f"fit_cpu_s = {cpu_s():.0f}", flush=True)
    # The fit's runs are shared with the loop bench through the run store, so they ran at its
    # priority; the model's runs go below the loop bench, whose runs follow one another, and
    # fill whatever cores it leaves
    os.nice(5)
    params = fit.model_params(f)
    table = loopgain.icp_table()

    # loop gain at every lock point the logic reaches (band overrides are model_bw's to print)
    presets = loopgain.fit_presets(work)
    points = [p for p in loopgain.lock_points(f["line"], f["pump"], table, presets)
              if not p["override"]]
    if not points:
        raise SystemExit("model: no lock point in any band")
    low, high = loopgain.gain_range(points)
    print(f"g_min = {low:.4f}")
    print(f"g_max = {high:.4f}")
    print(f"modes_unreached = {len(loopgain.unreached(points))}")
    print(f"bandwidth_ratio_formula_max = "
          f"{max(loopgain.bandwidth_ratio(p['g']) for p in points):.4f}", flush=True)
    sampled = [loopgain.sampled_bandwidth(f["line"][p["band"]], f["pump"], p) for p in points]
    print(f"bandwidth_ratio_sampled_max = {max(sampled):.4f}", flush=True)
    print(f"ring_fit_err_max_pct = "
          f"{max(f['line'][b]['model_err_max_pct'] for b in fit.BANDS):.3f}", flush=True)
    for b in fit.BANDS:
        print(f"model: band {b}: fitted {f['line'][b]['lo']:.3f}-{f['line'][b]['hi']:.3f} V, "
              f"level shifters' floor {fit.floor_of(f['line'][b]):.4f} V", flush=True)

    # false-lock sweep in TRACK from the control voltage itself
    if os.environ.get("MODEL_GRID", "ci") == "full":
        runs = sweep_runs(f, table, FULL_HARMONICS, FULL_DUTIES)
    else:
        runs = sweep_runs(f, table)
    tune_starts(work, params, runs)
    restarts = restart_runs(f, runs)
    keys = list(restarts)
    steps = [dict(p, name=f"step_n{p['n']}_f{p['fref'] / 1e6:g}_b{p['band']}") for p in points]
    print(f"model: false-lock sweep, {len(runs)} runs of {SWEEP_CYCLES} cycles "
          f"({sum(r['dead'] for r in runs)} dead-ring starts of {DEAD_CYCLES}), a restart from "
          f"pre_v for each mode, and a phase step at each of {len(steps)} lock points, "
          f"{workers} at a time", flush=True)
    every = runs + [restarts[k] for k in keys]

    # The jitter budget's transistor runs and the relock sweep with the RTL go beside the sweep:
    # they need only the fit and the lock points
    main = [p for p in points if p["n"] == 10 and p["fref"] == 50e6]
    pick = track_band(f["line"], f["pump"], 10, 50e6)
    at = [p for p in main if pick is not None and p["band"] == pick[0]]
    import model_relock
    side = ThreadPoolExecutor(max_workers=2)
    budget_job = side.submit(jitter_budget, work, f, at[0]) if at else None
    relock_job = side.submit(model_relock.bench, work, f, workers, presets)

    def job(item):
        kind, r = item
        if kind == "step":
            return step_run(work, params, r)
        return run_one(work, params, r)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        out = list(pool.map(job, [("step", p) for p in steps] + [("sweep", r) for r in every]))
    step_results, every_result = out[:len(steps)], out[len(steps):]
    results = every_result[:len(runs)]
    restart_results = dict(zip(keys, every_result[len(runs):]))
    endings = final_verdicts(runs, results, restart_results)
    cpu = sum(res["cpu_s"] for res in every_result)
    for r, (ok, v) in zip(runs, endings):
        if not ok:
            print(f"model: {r['name']} did not lock: {v}", flush=True)
    figures = sweep_figures(runs, results, endings)
    for key in ("lock_runs", "false_locks", "preset_returns", "dead_ring_starts"):
        print(f"{key} = {figures[key]}")
    print(f"modes_swept = {len({(r['n'], r['fref']) for r in runs})}")
    print(f"harmonic_starts_dead = "
          f"{sum(1 for r in runs if r['harmonic'] is not None and r['ratio'] is None)}")
    worst_start, worst_name = start_error_pct(runs, [res["reached"] for res in results])
    print(f"model: worst start {worst_name}")
    print(f"start_error_max_pct = {worst_start:.3f}")
    print(f"cpu_s_per_cycle = {cpu_per_cycle(every, every_result):.4f}")
    print(f"sweep_cpu_s = {cpu:.0f}")

    # bandwidth from each lock point's phase step
    for p, res in zip(points, step_results):
        p["bw"] = res["bw"]
        print(f"model: step N = {p['n']} at {p['fref'] / 1e6:g} MHz, band {p['band']}, icp "
              f"{p['code']}: g {p['g']:.3f}, bandwidth over fref {res['bw']:.4f} (formula "
              f"{loopgain.bandwidth_ratio(p['g']):.4f}, steps of {res['step_ps']:.0f} ps), "
              f"held error {res['held'] * 1e12:+.1f} ps",
              flush=True)
    bw, where = loopgain.widest(points)
    print(f"model: widest N = {where['n']}, {where['fref'] / 1e6:g} MHz, band {where['band']}")
    print(f"bandwidth_ratio_max = {bw:.4f}", flush=True)

    # replaced-period error over the mode table's range edges, from the locked runs above
    entries = [(f"N = {r['n']} at {r['fref'] / 1e6:g} MHz", res["settled_err"])
               for r, res in zip(every, every_result) if res["settled_err"] is not None]
    worst_err, worst_mode, per_mode = mode_period_error(entries)
    for label in sorted(per_mode, key=lambda x: -per_mode[x]):
        print(f"model: period error {label}: {per_mode[label] * 1e12:.1f} ps", flush=True)
    print(f"model: worst period error at {worst_mode} (model estimate)")
    print(f"mode_period_error_max_ps = {worst_err * 1e12:.2f}", flush=True)

    # jitter budget at 500 MHz from 50 MHz, with this corner's loop gain there
    failed_parts = []
    if budget_job is None:
        failed_parts.append("no lock point at 500 MHz from 50 MHz for the jitter budget")
    else:
        try:
            print(f"jitter_rms_ps = {budget_job.result():.3f}")
        except Exception as e:  # the budget's own failures end the bench after the other figures
            failed_parts.append(f"jitter budget: {type(e).__name__}: {e}")

    # relock sweep, drift and cold start with the logic in the loop
    failed_parts += relock_job.result()
    side.shutdown()
    print(f"bench_cpu_s = {cpu_s():.0f}")
    print(f"model: done in {time.time() - t0:.0f} s", flush=True)
    if failed_parts:
        raise SystemExit("model: " + "; ".join(failed_parts))


if __name__ == "__main__":
    try:
        main()
    except (fit.FitFailed, mdll.RunFailed, ValueError) as e:
        raise SystemExit(f"model: {e}")
