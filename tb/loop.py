#!/usr/bin/env python3
"""loop: the whole transistor MDLL at one corner, from preset to lock, then a reference phase step.

Run by signoff as a command bench (every leaf cell in `cell`), once a corner. Every analog block
is transistors (ip/redmul_ana.spice); the logic's codes are held by the deck (tb/mdll_deck.py).
500 MHz from a 50 MHz reference, N = 10. vctrl is preset to pre_v through the filter's own preset
switch for the first reference cycles, then the preset opens and the charge pump is enabled, with
whatever phase error the preset left. After lock is held, the reference steps 100 ps late.

Prints (schematic figures, transistor run):
  lock_cycles         reference cycles from the preset's release to the first cycle from which
                      every later cycle before the step has N output periods and |err| <= 20 ps,
                      with at least 10 such cycles (err: replaced period - mean of the others)
  period_error_ps     worst |replaced period - mean period| over those cycles
  power_mw            mean supply power of the IP over those cycles (the line driver apart)
  margin_ref_ps       least time from the mux switching to the reference to the reference edge
  margin_handback_ps  least time from the window's hand-back to the moment fb falls
Writes step.csv (err per cycle after the step) for the model comparison.
"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))

import numpy as np  # noqa: E402

import mdll_deck  # noqa: E402
import measure  # noqa: E402

# Codes held for the logic, per corner, from the line bench at that corner: the band in which
# 500 MHz lies nearest the preset voltage, and the icp code that gives a loop gain
# g = 2 N Kd Icp / C near 0.3 there (C = 6 pF, Kd of that band at 500 MHz):
#   tt: band 0, vctrl 1.02 V, Kd 2.10 ns/V -> 43 uA;  ss: band 0, 1.15 V, 1.45 ns/V -> 62 uA;
#   ff: band 1, 1.14 V, 1.83 ns/V -> 49 uA.
CODES = {
    "tt": {"band": 0, "icp": 9},
    "ss": {"band": 0, "icp": 12},
    "ff": {"band": 1, "icp": 10},
}
N = 10
FREF = 50e6
RELEASE_CYCLES = 2      # reference cycles of preset before the loop closes
LOCK_WINDOW = 28        # reference cycles from release to the step
AFTER_STEP = 6
STEP = 100e-12


def main():
    corner = mdll_deck.env("SIGNOFF_CORNER")
    run_dir = mdll_deck.env("SIGNOFF_DIR")
    c = CODES.get(corner)
    if c is None:
        raise SystemExit(f"no held codes for corner {corner}")
    tref = 1 / FREF
    t_release = mdll_deck.T0 + (RELEASE_CYCLES - 0.25) * tref   # a quarter cycle before an edge
    cycles = RELEASE_CYCLES + LOCK_WINDOW + AFTER_STEP
    step_at = RELEASE_CYCLES + LOCK_WINDOW
    path, wr, tstop = mdll_deck.deck(run_dir, n=N, band=c["band"], icp=c["icp"], fref=FREF,
                                     cycles=cycles, t_release=t_release, tstep_max=5e-12,
                                     step_at=step_at, step=STEP, title="loop bench")
    mdll_deck.run(path, os.path.join(run_dir, "ngspice.log"))
    d = measure.read_wrdata(wr)
    t = d["time"]
    if t[-1] < tstop * 0.999:
        raise SystemExit(f"simulation ended at {t[-1]:.4e} s of {tstop:.4e} s")
    vdd = float(mdll_deck.env("SIGNOFF_VDD"))
    thr_d = vdd / 2
    en_ref = d["xdut.en_ref"]
    cyc, ref_r, entered = mdll_deck.ref_cycles(d, vdd, N, after=t_release)
    # a cycle that spans more than one reference period (a reference edge let pass, as at a
    # harmonic) is never locked, whatever its count
    refs = measure.ref_periods(ref_r, entered)
    counts = np.where(refs == 1, cyc["count"], 0)
    t_step = mdll_deck.T0 + step_at * tref
    before = cyc["start"] < t_step - tref
    k0 = measure.lock_cycles(counts[before], cyc["err"][before], N)
    locked = np.flatnonzero(before)[k0:]
    # cycle index counted from the release: cycle 0 is the first whole cycle after it
    first_idx = int(np.floor((cyc["start"][locked[0]] - t_release) / tref + 0.5))
    print(f"lock_cycles = {first_idx}")
    print(f"period_error_ps = {measure.period_error_ps(cyc['err'][locked]):.2f}")
    ta, tb = cyc["start"][locked[0]], cyc["start"][locked[-1]] + tref
    m = (t >= ta) & (t <= tb)
    p = -np.trapezoid(d["i(vdd)"][m], t[m]) / (t[m][-1] - t[m][0]) * vdd
    print(f"power_mw = {p * 1e3:.3f}")
    en_r = measure.edges(t, en_ref, thr_d, "rise")
    win_f = measure.edges(t, d["win"], thr_d, "fall")
    vreg = d["xdut.vreg"]
    fb = d["xdut.fb"]
    fb_f = measure.edges(t, fb, float(np.median(vreg[m])) / 2, "fall")
    sel = (en_r >= ta) & (en_r < tb - tref)
    mg = measure.window_margins(ref_r, en_r[sel], win_f, fb_f)
    print(f"margin_ref_ps = {mg['ref_margin_min'] * 1e12:.1f}")
    print(f"margin_handback_ps = {mg['handback_margin_min'] * 1e12:.1f}")
    after = cyc["start"] >= t_step - tref / 2
    with open(os.path.join(run_dir, "step.csv"), "w") as f:
        f.write("# transistor loop: err (ps) per reference cycle from the 100 ps step on\n")
        for s, e, n_ in zip(cyc["start"][after], cyc["err"][after], cyc["count"][after]):
            f.write(f"{s:.6e},{e * 1e12:.2f},{n_}\n")
    with open(os.path.join(run_dir, "cycles.csv"), "w") as f:
        f.write("# start_s,count,err_ps,vctrl_v\n")
        for s, n_, e in zip(cyc["start"], cyc["count"], cyc["err"]):
            f.write(f"{s:.6e},{n_},{e * 1e12:.2f},{np.interp(s, t, d['xdut.vctrl']):.4f}\n")


if __name__ == "__main__":
    try:
        main()
    except measure.NoLock as e:
        raise SystemExit(f"loop: {e}")
