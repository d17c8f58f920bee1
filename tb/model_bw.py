#!/usr/bin/env python3
# Loop gain and bandwidth at every lock point

import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))

import fit  # noqa: E402
import loopgain  # noqa: E402

STEP = 20e-12


def report(points, title, line, pump, judged=True):
    """Print every lock point with the bandwidth of its sampled loop's simulated phase steps,
    late and early, and the first-order formula's. A point that is not judged (a band override) may have a
    step that does not settle; it is printed as such."""
    print(f"{title}: N  fref_MHz  band  half  vctrl_V  kd_ns_per_V  icp_code  icp_uA  g"
          "  bw_over_fref  formula", flush=True)
    for p in points:
        try:
            p["bw"] = loopgain.sampled_bandwidth(line[p["band"]], pump, p, STEP)
            bw = f"{p['bw']:.4f}"
        except ValueError as err:
            if judged:
                raise
            bw = f"none ({err})"
        p["bw_formula"] = loopgain.bandwidth_ratio(p["g"])
        print(f"  {p['n']:2d}  {p['fref'] / 1e6:7.2f}  {p['band']}  {p['half']}  "
              f"{p['vctrl']:.4f}  {p['kd'] * 1e9:6.3f}  {p['code']:2d}  {p['icp'] * 1e6:7.2f}  "
              f"{p['g']:.3f}  {bw}  {p['bw_formula']:.4f}", flush=True)


def main():
    work = fit.env("SIGNOFF_DIR")
    print(f"model_bw: corner {fit.env('SIGNOFF_CORNER')}, transistor line and pump fits",
          flush=True)
    # Sweep the four bands side by side: this bench runs last in CI, beside few others
    line = fit.fit_line(work, int(os.environ.get("MODEL_WORKERS", 4)))
    pump = fit.fit_pump(work)
    presets = loopgain.fit_presets(work)

    # Keep the fit beside the run for the icp table's design
    dump = {"corner": fit.env("SIGNOFF_CORNER"), "vdd": float(fit.env("SIGNOFF_VDD")),
            "line": {str(b): {k: line[b][k] for k in ("lo", "hi", "coef", "points", "v_dead")}
                     for b in line},
            "pump": {k: (v.tolist() if hasattr(v, "tolist") else v) for k, v in pump.items()},
            "presets": presets}
    with open(os.path.join(work, "loop_fit.json"), "w") as out:
        json.dump(dump, out, indent=1)

    # Split the logic's own lock points from band overrides
    table = loopgain.icp_table()
    points = loopgain.lock_points(line, pump, table, presets)
    own = [p for p in points if not p["override"]]
    override = [p for p in points if p["override"]]
    if not own:
        raise SystemExit("model_bw: the logic reaches no lock point in any band")
    report(own, "lock points", line, pump)
    bw, worst = loopgain.widest(own)
    formula, _ = loopgain.widest(own, "bw_formula")
    print(f"widest: N = {worst['n']}, {worst['fref'] / 1e6:g} MHz, band {worst['band']}",
          flush=True)
    if override:
        report(override, "band override only, not judged", line, pump, judged=False)
    missing = loopgain.unreached(own)
    for n, fref in missing:
        print(f"model_bw: N = {n} at {fref / 1e6:g} MHz has no lock point the logic reaches",
              flush=True)

    print(f"lock_points = {len(own)}")
    print(f"modes_unreached = {len(missing)}")
    low, high = loopgain.gain_range(own)
    print(f"g_min = {low:.4f}")
    print(f"g_max = {high:.4f}")
    if override:
        print(f"override_g_min = {min(p['g'] for p in override):.4f}")
        print(f"override_g_max = {max(p['g'] for p in override):.4f}")
    print(f"c_loop_pf = {pump['c'] * 1e12:.4f}")
    print(f"bandwidth_ratio_formula_max = {formula:.4f}")
    print(f"bandwidth_ratio_max = {bw:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (fit.FitFailed, ValueError) as e:
        raise SystemExit(f"model_bw: {e}")
