#!/usr/bin/env python3
# Behavioural model bench: fit, loop gain, false-lock sweep, jitter

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))

import fit  # noqa: E402
import loopgain  # noqa: E402
import mdll  # noqa: E402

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


def run_one(work, params, r):
    out = mdll.run(os.path.join(work, "sweep", r["name"]), params, n=r["n"], fref=r["fref"],
                   band=r["band"], icp=r["icp"], vctrl0=r["vctrl0"], cycles=SWEEP_CYCLES,
                   tmax=SWEEP_TMAX, duty=r["duty"])
    # a run whose cycles cannot be read (an entered edge with no output edge after it) ended in
    # no lock; the simulation itself ran, so the sweep goes on
    verdict = judge(out, r["n"]) if "error" not in out else f"unreadable: {out['error']}"
    vend = float(out["data"]["vctrl"][-1])
    print(f"model: sweep {r['name']}: band {r['band']}, icp {r['icp']}, from "
          f"{r['vctrl0']:.3f} V: {verdict}, vctrl {vend:.3f} V, {out['cpu_s']:.1f} CPU-s",
          flush=True)
    return verdict, out["cpu_s"]


def main():
    work = fit.env("SIGNOFF_DIR")
    corner = fit.env("SIGNOFF_CORNER")
    t0 = time.time()
    print(f"model: corner {corner}: fitting the model to this corner's transistor blocks",
          flush=True)
    f = fit.fit_all(work)
    fit.write_params(f, os.path.join(work, "params.inc"))
    params = fit.model_params(f)
    table = loopgain.icp_table()

    # loop gain at every lock point
    points = loopgain.lock_points(f["line"], f["pump"], table)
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
    workers = int(os.environ.get("MODEL_WORKERS", WORKERS))
    print(f"model: false-lock sweep, {len(runs)} runs of {SWEEP_CYCLES} cycles, "
          f"{workers} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda r: run_one(work, params, r), runs))
    verdicts = [v for v, _ in results]
    cpu = sum(c for _, c in results)
    cpu_n10 = [c for (v, c), r in zip(results, runs) if r["n"] == 10]
    failed = [(r["name"], v) for r, v in zip(runs, verdicts) if v != "lock"]
    for name, v in failed:
        print(f"model: {name} did not lock: {v}", flush=True)
    print(f"lock_runs = {len(runs)}")
    print(f"false_locks = {len(failed)}")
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
    print(f"model: done in {time.time() - t0:.0f} s", flush=True)
    if failed_parts:
        raise SystemExit("model: " + "; ".join(failed_parts))


if __name__ == "__main__":
    try:
        main()
    except (fit.FitFailed, mdll.RunFailed, ValueError) as e:
        raise SystemExit(f"model: {e}")
