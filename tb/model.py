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
SETTLED = 10
SETTLED_SPREAD = 20e-12
STARTS_V = 6
HARMONICS = (2.00, 3.00)
DUTIES = (0.5,)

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


def start_vctrl(lb, d):
    """vctrl for half period d in one band, held to the fitted span's ends."""
    v = fit.vctrl_for(lb, d)
    if v is not None:
        return v
    return lb["lo"] if d > fit.half_period(lb, lb["lo"]) else lb["hi"]


def sweep_runs(f, table, harmonics=HARMONICS, duties=DUTIES):
    """The false-lock grid: every range-edge mode from STARTS_V voltages over 0-vdd and from
    the harmonics, at each reference duty."""
    runs = []
    for n, fref in loopgain.RANGE_EDGE_MODES:
        pick = track_band(f["line"], f["pump"], n, fref)
        if pick is None:
            continue
        band, v_lock = pick
        half = 1 if v_lock > f["pump"]["pre_v"] else 0
        code = table[(loopgain.N_OF_CODE.index(n), band, half)]
        starts = [("v%.2f" % v, v) for v in np.linspace(0, f["vdd"], STARTS_V)]
        for h in harmonics:
            starts.append(("nt%.2f" % h, start_vctrl(f["line"][band], h / (2 * n * fref))))
        for duty in duties:
            for tag, v0 in starts:
                name = f"n{n}_f{fref / 1e6:g}_{tag}" + ("" if duty == 0.5 else f"_d{duty:g}")
                runs.append({"n": n, "fref": fref, "band": band, "icp": code,
                             "vctrl0": float(v0), "duty": duty, "tag": tag, "name": name})
    return runs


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


def run_one(work, params, r):
    """One sweep run, judged as the logic would take it: its own ending when the logic holds
    TRACK or LOCKED to the end, or the edge at which the logic leaves for PRESET."""
    out = mdll.run(os.path.join(work, "sweep", r["name"]), params, n=r["n"], fref=r["fref"],
                   band=r["band"], icp=r["icp"], vctrl0=r["vctrl0"], cycles=SWEEP_CYCLES,
                   tmax=SWEEP_TMAX, duty=r["duty"])
    samples = logic_samples(out, params["vdd"])
    t_en = mdll.T0 + 0.75 / r["fref"]
    start = max(int(np.searchsorted(samples["rise"], t_en)), FILL_EDGES)
    state, edge, why = logic_track(samples, start)

    # a run whose cycles cannot be read (an entered edge with no output edge after it) ended in
    # no lock; the simulation itself ran, so the sweep goes on
    own = judge(out, r["n"]) if "error" not in out else f"unreadable: {out['error']}"
    if state == "PRESET":
        verdict = f"to PRESET after {edge - start} cycles of TRACK ({why})"
    elif state == "LOCKED":
        verdict = own if own != "lock" else f"lock (declared after {edge - start} cycles)"
    else:
        verdict = f"no lock declared: {own}"
    vend = float(out["data"]["vctrl"][-1])
    print(f"model: sweep {r['name']}: band {r['band']}, icp {r['icp']}, from "
          f"{r['vctrl0']:.3f} V: {verdict}, vctrl {vend:.3f} V, {out['cpu_s']:.1f} CPU-s",
          flush=True)
    return {"state": state, "verdict": verdict, "locked": state == "LOCKED" and own == "lock",
            "cpu_s": out["cpu_s"]}


def restart_runs(f, runs):
    """One run from pre_v for each mode of the sweep: where the logic leaves TRACK for PRESET,
    it searches the band again and comes back to TRACK from pre_v."""
    seen = {}
    for r in runs:
        key = (r["n"], r["fref"], r["duty"])
        if key not in seen:
            seen[key] = dict(r, vctrl0=f["pump"]["pre_v"], tag="restart",
                             name=r["name"].replace(r["tag"], "restart", 1))
    return seen


def final_verdicts(runs, results, restart_results):
    """Each start's ending: a start the logic sends to PRESET ends as its mode's restart does."""
    out = []
    for r, res in zip(runs, results):
        if res["state"] != "PRESET":
            out.append((res["locked"], res["verdict"]))
            continue
        again = restart_results[(r["n"], r["fref"], r["duty"])]
        if again["state"] == "PRESET":
            out.append((False, f"{res['verdict']}, then from pre_v {again['verdict']} again"))
        else:
            out.append((again["locked"], f"{res['verdict']}, then from pre_v {again['verdict']}"))
    return out


def cpu_s():
    """CPU seconds of this process and every simulation it has run."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    work = fit.env("SIGNOFF_DIR")
    corner = fit.env("SIGNOFF_CORNER")
    t0 = time.time()
    print(f"model: corner {corner}: fitting the model to this corner's transistor blocks",
          flush=True)
    workers = int(os.environ.get("MODEL_WORKERS", WORKERS))
    f = fit.fit_all(work, width=workers)
    fit.write_params(f, os.path.join(work, "params.inc"))
    print(f"fit_cpu_s = {cpu_s():.0f}", flush=True)
    params = fit.model_params(f)
    table = loopgain.icp_table()

    # loop gain at every lock point the logic reaches (band overrides are model_bw's to print)
    presets = loopgain.fit_presets(work)
    points = [p for p in loopgain.lock_points(f["line"], f["pump"], table, presets)
              if not p["override"]]
    if not points:
        raise SystemExit("model: no lock point in any band")
    for p in points:
        p["bw"] = loopgain.bandwidth_ratio(p["g"])
    print(f"g_min = {min(p['g'] for p in points):.4f}")
    print(f"g_max = {max(p['g'] for p in points):.4f}")
    print(f"bandwidth_ratio_max = {max(p['bw'] for p in points):.4f}", flush=True)
    print(f"ring_fit_err_max_pct = "
          f"{max(f['line'][b]['model_err_max_pct'] for b in fit.BANDS):.3f}", flush=True)

    # false-lock sweep in TRACK from the control voltage itself
    if os.environ.get("MODEL_GRID", "ci") == "full":
        runs = sweep_runs(f, table, FULL_HARMONICS, FULL_DUTIES)
    else:
        runs = sweep_runs(f, table)
    print(f"model: false-lock sweep, {len(runs)} runs of {SWEEP_CYCLES} cycles and a restart "
          f"from pre_v for each mode, {workers} at a time", flush=True)
    restarts = restart_runs(f, runs)
    keys = list(restarts)
    every = runs + [restarts[k] for k in keys]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        every_result = list(pool.map(lambda r: run_one(work, params, r), every))
    results = every_result[:len(runs)]
    restart_results = dict(zip(keys, every_result[len(runs):]))
    endings = final_verdicts(runs, results, restart_results)
    cpu = sum(res["cpu_s"] for res in every_result)
    cpu_n10 = [res["cpu_s"] for r, res in zip(every, every_result) if r["n"] == 10]
    failed = [(r["name"], v) for r, (ok, v) in zip(runs, endings) if not ok]
    for name, v in failed:
        print(f"model: {name} did not lock: {v}", flush=True)
    print(f"lock_runs = {len(runs)}")
    print(f"false_locks = {len(failed)}")
    print(f"preset_returns = {sum(res['state'] == 'PRESET' for res in results)}")
    print(f"modes_swept = {len({(r['n'], r['fref']) for r in runs})}")
    print(f"cpu_s_per_cycle = {np.mean(cpu_n10) / SWEEP_CYCLES:.4f}")
    print(f"sweep_cpu_s = {cpu:.0f}")

    # jitter budget at 500 MHz from 50 MHz, with this corner's loop gain there
    main = [p for p in points if p["n"] == 10 and p["fref"] == 50e6]
    pick = track_band(f["line"], f["pump"], 10, 50e6)
    failed_parts = []
    if pick is None or not main:
        failed_parts.append("no lock point at 500 MHz from 50 MHz for the jitter budget")
    else:
        g500 = [p["g"] for p in main if p["band"] == pick[0]][0]
        print(f"model: jitter budget in band {pick[0]} with g = {g500:.3f} (model estimate from "
              f"simulated sensitivities and device noise)", flush=True)
        try:
            import noise
            result = noise.budget(work, g=g500, n=10, band=pick[0])
            print(f"jitter_rms_ps = {result['jitter_rms_ps']:.3f}")
        except Exception as e:  # the budget's own failures end the bench after the other figures
            failed_parts.append(f"jitter budget: {type(e).__name__}: {e}")

    # relock sweep, drift and cold start with the logic in the loop
    import model_relock
    failed_parts += model_relock.bench(work, f, workers, presets)
    print(f"bench_cpu_s = {cpu_s():.0f}")
    print(f"model: done in {time.time() - t0:.0f} s", flush=True)
    if failed_parts:
        raise SystemExit("model: " + "; ".join(failed_parts))


if __name__ == "__main__":
    try:
        main()
    except (fit.FitFailed, mdll.RunFailed, ValueError) as e:
        raise SystemExit(f"model: {e}")
