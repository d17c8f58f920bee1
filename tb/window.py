#!/usr/bin/env python3
"""Window bench"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))

import mdll_deck  # noqa: E402
import measure  # noqa: E402

# Four starts of the whole transistor loop, N = 10, 12 reference cycles at a 10 ps step, the
# pump enabled before the third reference edge: 3% and 20% slow, near the 2x harmonic, and at
# band 0's top (the late-park case). A start whose vctrl at t = 0 is more than 10 mV off fails.
# Set WINDOW_JOBS to run fewer starts side by side.
N = 10
CYCLES = 12
PUMP_OFF_CYCLES = 2
TSTEP = 10e-12
VCTRL_TOL = 0.010

# ring points searched for the start voltages, per band
RING_POINTS = {
    0: [0.86, 0.90, 0.94, 0.98, 1.02, 1.25, 1.40, 1.55],
    1: [0.80, 0.84, 0.88, 0.92, 0.96],
}
# (band, icp, reference, target ring frequency or None for the band's top)
CASES = {
    "slow3": (0, 9, 50e6, N * 50e6 / 1.03),
    "slow20": (0, 9, 50e6, N * 50e6 / 1.2),
    "harm2": (1, 12, 45e6, N * 45e6 / 2.03),
    "fast": (0, 9, 50e6, None),
}
TOP_VCTRL_MAX = 1.55


def top_line(name):
    """The instance line of ip/redmul_ana.spice named name, with vss as 0."""
    for line in open(os.path.join(mdll_deck.ROOT, "ip", "redmul_ana.spice")):
        words = line.split()
        if words and words[0].lower() == name.lower():
            return " ".join("0" if w == "vss" else w for w in words)
    raise SystemExit(f"ip/redmul_ana.spice has no {name}")


def ring_deck(run_dir, points, tstop=30e-9, tstep_max=10e-12):
    """The free-running transistor ring (bias, reg, mux_in, vcdl, mux_tap, inv and the level
    shifters as in the analog top) at each (band, vctrl), vctrl held through 1 kOhm onto 4 pF,
    the mux on fb alone. Returns the deck's path and the list of (band, vctrl, wrdata path)."""
    vdd = float(mdll_deck.env("SIGNOFF_VDD"))
    lines = ["* window bench: ring runs", f".include {mdll_deck.env('SIGNOFF_HEADER')}",
             f".include {mdll_deck.env('SIGNOFF_NETLIST')}"]
    lines += [f".include {mdll_deck.ROOT}/ip/{b}.spice" for b in ("mux_in", "vcdl", "mux_tap", "inv")]
    lines += [".param vc=1.0 bs0=0 bs1=0", f"Vdd vdd 0 {vdd}", f"Ven ens 0 {vdd}", "Ren ens en 1k",
              top_line("Xbias"), "Vc vcs 0 {vc}", "Rc vcs vctrl 1k", "Clpf vctrl 0 4p",
              top_line("Xreg"), f"Vfb enfbs 0 {vdd}", "Rfb enfbs en_fb 1k", "Rer en_ref 0 1k",
              "Rrd refm 0 1k", f"Vb0 b0s 0 {{bs0*{vdd}}}", "Rb0 b0s band0 1k",
              f"Vb1 b1s 0 {{bs1*{vdd}}}", "Rb1 b1s band1 1k",
              top_line("Xmuxin"), top_line("Xline"), top_line("Xmuxtap"), top_line("Xinv"),
              top_line("Xls_osc"), top_line("Xe1b"), top_line("Xls_e1"), top_line("Xls_fb"),
              "Cosc osc 0 10f", "Ce1v e1v 0 3f", "Cfbv fbv 0 3f", "Cw_A A 0 2f", "Cw_T T 0 2f",
              "Cw_Tb Tb 0 2f", "Cw_fb fb 0 3f", "Cw_e1b e1b 0 1f",
              "XKfb vreg 0 fb vreg 0 0 kfb muxfb",
              ".option method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-15",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=15"]
    files = []
    for k, (band, vc) in enumerate(points):
        wr = os.path.join(run_dir, f"ring_{k}.txt")
        files.append((band, vc, wr))
        lines += [f"alterparam vc = {vc:.5f}", f"alterparam bs0 = {band & 1}",
                  f"alterparam bs1 = {band >> 1 & 1}", "reset",
                  f"tran 1p {tstop:.4e} 0 {tstep_max:.3e}", f"wrdata {wr} v(t) v(vreg)",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    path = os.path.join(run_dir, "ring.sp")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path, files


def ring_table(run_dir):
    """Free-running frequency of the transistor ring at each searched (band, vctrl)."""
    pts = [(b, v) for b, vs in RING_POINTS.items() for v in vs]
    path, files = ring_deck(run_dir, pts)
    print(f"ring runs at {len(pts)} points", flush=True)
    mdll_deck.run(path, os.path.join(run_dir, "ring.log"))
    table = {}
    for band, vc, wr in files:
        f = mdll_deck.ring_frequency(wr)
        print(f"ring band {band} vctrl {vc:.3f} V: {f / 1e6:.1f} MHz", flush=True)
        table.setdefault(band, []).append((vc, f))
    return table


def start_point(table, band, target):
    """vctrl for a target frequency in band (linear between the two points around it), or the
    fastest point of the band up to TOP_VCTRL_MAX when target is None."""
    pts = sorted(table[band])
    if target is None:
        vc, f = max((p for p in pts if p[0] <= TOP_VCTRL_MAX), key=lambda p: p[1])
        return vc, f
    for (v0, f0), (v1, f1) in zip(pts, pts[1:]):
        if f0 > 0 and f1 > f0 and f0 <= target <= f1:
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0), target
    raise SystemExit(f"band {band}: {target / 1e6:.1f} MHz is outside the ring points "
                     f"{[round(f / 1e6, 1) for _, f in pts]} MHz")


def one(run_dir, case, band, icp, fref, vctrl0, vdd):
    sub = os.path.join(run_dir, case)
    os.makedirs(sub, exist_ok=True)
    tref = 1 / fref
    t_on = mdll_deck.T0 + (PUMP_OFF_CYCLES - 0.25) * tref
    path, wr, tstop = mdll_deck.deck(sub, n=N, band=band, icp=icp, fref=fref, cycles=CYCLES,
                                     t_release=t_on, tstep_max=TSTEP, vctrl0=vctrl0,
                                     preset=False, title=f"window bench, {case}")
    print(f"{case}: started, vctrl0 {vctrl0:.4f} V, band {band}, {fref / 1e6:g} MHz", flush=True)
    mdll_deck.run(path, os.path.join(sub, "ngspice.log"), vctrl0=vctrl0, tol=VCTRL_TOL)
    d = measure.read_wrdata(wr)
    if d["time"][-1] < tstop * 0.999:
        raise SystemExit(f"{case}: simulation ended at {d['time'][-1]:.4e} s of {tstop:.4e} s")
    r = measure.window_judge(d, vdd, N, fref, t_on, fast=(case == "fast"),
                             t_count=mdll_deck.T0 + 0.5 * tref)
    print(f"{case}: done, counts {r['counts'].tolist()}", flush=True)
    return r


def main():
    # Run below the loop bench: its runs follow one another, while this bench's side-by-side
    # runs can fill whatever cores it leaves
    os.nice(5)
    corner = mdll_deck.env("SIGNOFF_CORNER")
    run_dir = mdll_deck.env("SIGNOFF_DIR")
    vdd = float(mdll_deck.env("SIGNOFF_VDD"))
    if corner != "tt":
        raise SystemExit(f"the window bench runs at tt only, not {corner}")
    table = ring_table(run_dir)
    starts = {}
    for case, (band, icp, fref, target) in CASES.items():
        vc, f = start_point(table, band, target)
        starts[case] = (band, icp, fref, vc)
        print(f"start_mhz_{case} = {f / 1e6:.2f}")
        print(f"start_vctrl_{case} = {vc:.4f}")
    jobs = int(os.environ.get("WINDOW_JOBS", "4"))
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        futures = {case: pool.submit(one, run_dir, case, *args, vdd)
                   for case, args in starts.items()}
    results = {case: fut.result() for case, fut in futures.items()}
    for name, value in measure.window_figures(results, N).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")

if __name__ == "__main__":
    main()
