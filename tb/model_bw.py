#!/usr/bin/env python3
# Loop gain and bandwidth at every lock point

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))

import fit  # noqa: E402
import loopgain  # noqa: E402


def report(points, prefix=""):
    """Print every lock point and the worst figures; returns bandwidth_ratio_max."""
    print(f"{prefix}lock points: N  fref_MHz  band  half  vctrl_V  kd_ns_per_V  icp_code  icp_uA  g"
          "  bw_over_fref", flush=True)
    for p in points:
        p["bw"] = loopgain.bandwidth_ratio(p["g"])
        print(f"{prefix}  {p['n']:2d}  {p['fref'] / 1e6:7.2f}  {p['band']}  {p['half']}  "
              f"{p['vctrl']:.4f}  {p['kd'] * 1e9:6.3f}  {p['code']:2d}  {p['icp'] * 1e6:7.2f}  "
              f"{p['g']:.3f}  {p['bw']:.4f}", flush=True)
    worst = max(points, key=lambda p: p["bw"])
    print(f"{prefix}widest: N = {worst['n']}, {worst['fref'] / 1e6:g} MHz, band {worst['band']}",
          flush=True)
    return worst["bw"]


def main():
    work = fit.env("SIGNOFF_DIR")
    print(f"model_bw: corner {fit.env('SIGNOFF_CORNER')}, transistor line and pump fits",
          flush=True)
    line = fit.fit_line(work, int(os.environ.get("MODEL_WORKERS", 2)))
    pump = fit.fit_pump(work)
    table = loopgain.icp_table()
    points = loopgain.lock_points(line, pump, table)
    if not points:
        raise SystemExit("model_bw: no lock point in any band")
    bw = report(points)
    missing = loopgain.unreached(points)
    for n, fref in missing:
        print(f"model_bw: N = {n} at {fref / 1e6:g} MHz has no lock point in any band", flush=True)
    print(f"lock_points = {len(points)}")
    print(f"modes_unreached = {len(missing)}")
    print(f"g_min = {min(p['g'] for p in points):.4f}")
    print(f"g_max = {max(p['g'] for p in points):.4f}")
    print(f"c_loop_pf = {pump['c'] * 1e12:.4f}")
    print(f"bandwidth_ratio_max = {bw:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (fit.FitFailed, ValueError) as e:
        raise SystemExit(f"model_bw: {e}")
