#!/usr/bin/env python3
"""window: the transistor loop started slow and near the 2x harmonic (the transistor side of the
review's findings on the window and the harmonic lock detector).

Run by signoff as a command bench with every leaf cell in `cell`. Three runs of the whole
transistor MDLL (tb/mdll_deck.py), N = 10, 50 MHz, the charge pump on from the start and vctrl
started (by .ic on the filter capacitor, the preset switch open) where the free-running ring is
slow: N*T = 1.03*Tref, 1.2*Tref and 2.03*Tref (the start voltages come from the line bench at the
held band; see START). In every run:
  - between two replaced edges the ring's input A must rise exactly N times (the injected edge
    counted), however slow the line;
  - in every reference cycle in which the ring runs more than 1% slow, the net charge into the
    filter (C times the change of vctrl over the cycle) must be UP;
  - the run must end locked at N, not at a harmonic: its last 4 reference cycles each hold N
    output periods.
Prints, over the three runs (schematic figures, transistor runs):
  count_errors        replaced-edge intervals whose count of A's rising edges is not N
  wrong_sign_cycles   slow reference cycles whose net charge was not UP
  slow_cycles         slow reference cycles seen (so that the sign check is not empty)
  unlocked_runs       runs that did not end locked at N
  and per run: a_counts_<case> = min and max counts, end_ratio_<case> = ring frequency over N*fref
  at the end.
"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))

import numpy as np  # noqa: E402

import mdll_deck  # noqa: E402
import measure  # noqa: E402

N = 10
FREF = 50e6
# Start voltages of vctrl for each case at tt, read off the line bench's tuning curve of the band
# held here: (band, icp, vctrl0, reference cycles).
START = {
    "tt": {
        "slow3": (0, 8, None, 16),
        "slow20": (0, 8, None, 20),
        "harm2": (0, 8, None, 30),
    },
}


def one(run_dir, case, band, icp, vctrl0, cycles, vdd):
    sub = os.path.join(run_dir, case)
    os.makedirs(sub, exist_ok=True)
    tref = 1 / FREF
    t_release = mdll_deck.T0 - 1e-9      # preset open and pump on before the first edge
    path, wr, tstop = mdll_deck.deck(sub, n=N, band=band, icp=icp, fref=FREF, cycles=cycles,
                                     t_release=t_release, tstep_max=5e-12, vctrl0=vctrl0,
                                     title=f"window bench, {case}")
    mdll_deck.run(path, os.path.join(sub, "ngspice.log"))
    d = measure.read_wrdata(wr)
    t = d["time"]
    if t[-1] < tstop * 0.999:
        raise SystemExit(f"{case}: simulation ended at {t[-1]:.4e} s of {tstop:.4e} s")
    thr = vdd / 2
    vreg_mid = float(np.median(d["xdut.vreg"])) / 2
    ref_r = measure.edges(t, d["xdut.refd"], thr, "rise")
    en_ref = d["xdut.en_ref"]
    entered = ref_r[np.interp(ref_r, t, en_ref) > thr]
    a_r = measure.edges(t, d["xdut.a"], vreg_mid, "rise")
    # the injected edge of A: its first rise after each reference edge that entered
    inj = measure.injected_edges(a_r, entered)
    j = np.searchsorted(a_r, inj)
    counts = np.diff(j)
    # slow cycles and the sign of their net charge, per reference cycle [ref_r[k], ref_r[k+1]]
    osc_r = measure.edges(t, d["xdut.osc"], thr, "rise")
    vctrl = d["xdut.vctrl"]
    slow = wrong = 0
    for k in range(ref_r.size - 1):
        a, b = ref_r[k], ref_r[k + 1]
        e = osc_r[(osc_r >= a) & (osc_r < b)]
        if e.size < 2:
            f_ring = 0.0 if e.size == 0 else 1 / (b - a)
        else:
            f_ring = (e.size - 1) / (e[-1] - e[0])
        if f_ring < 0.99 * N * FREF:
            slow += 1
            dv = np.interp(b, t, vctrl) - np.interp(a, t, vctrl)
            if dv <= 0:
                wrong += 1
    # ended locked at N: each of the last 4 reference cycles holds N output periods
    last = [np.count_nonzero((osc_r >= ref_r[k]) & (osc_r < ref_r[k + 1]))
            for k in range(ref_r.size - 5, ref_r.size - 1)]
    e_end = osc_r[osc_r >= ref_r[-5]]
    ratio = (e_end.size - 1) / (e_end[-1] - e_end[0]) / (N * FREF)
    ok_end = all(c == N for c in last)
    return {
        "count_errors": int(np.count_nonzero(counts != N)),
        "cmin": int(counts.min()), "cmax": int(counts.max()),
        "slow": slow, "wrong": wrong, "ok_end": ok_end, "ratio": ratio,
    }


def main():
    corner = mdll_deck.env("SIGNOFF_CORNER")
    run_dir = mdll_deck.env("SIGNOFF_DIR")
    vdd = float(mdll_deck.env("SIGNOFF_VDD"))
    cases = START.get(corner)
    if cases is None:
        raise SystemExit(f"no start points for corner {corner}")
    tot = {"count_errors": 0, "slow": 0, "wrong": 0, "unlocked": 0}
    for case, (band, icp, vctrl0, cycles) in cases.items():
        if vctrl0 is None:
            raise SystemExit(f"{case}: no start voltage yet")
        r = one(run_dir, case, band, icp, vctrl0, cycles, vdd)
        tot["count_errors"] += r["count_errors"]
        tot["slow"] += r["slow"]
        tot["wrong"] += r["wrong"]
        tot["unlocked"] += 0 if r["ok_end"] else 1
        print(f"a_count_min_{case} = {r['cmin']}")
        print(f"a_count_max_{case} = {r['cmax']}")
        print(f"end_ratio_{case} = {r['ratio']:.4f}")
    print(f"count_errors = {tot['count_errors']}")
    print(f"wrong_sign_cycles = {tot['wrong']}")
    print(f"slow_cycles = {tot['slow']}")
    print(f"unlocked_runs = {tot['unlocked']}")


if __name__ == "__main__":
    main()
