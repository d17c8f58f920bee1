#!/usr/bin/env python3
"""window: the transistor loop started slow and near the 2x harmonic (the transistor side of the
review's findings on the window and the harmonic lock detector).

Run by signoff as a command bench with every leaf cell in `cell`. Three runs of the whole
transistor MDLL (tb/mdll_deck.py), side by side, each in its own folder and on one ngspice
thread, N = 10, the charge pump on from the start and vctrl started (by .ic on the filter
capacitor, the preset switch open: the loop starts in TRACK) where the free-running ring is slow:
N*T = 1.03*Tref and 1.2*Tref at 50 MHz in band 0, and N*T = 2.03*Tref at 45 MHz in band 1 (band 0
does not run as slow as 246 MHz inside its working span at tt). The start voltages are read off
the line bench's tuning points at tt; see START. In every run:
  - between two replaced edges the ring's input A must rise exactly N times (the injected edge
    counted), however slow the line;
  - for every window compared after a stretch in which the ring ran more than 1% slow, the net
    charge into the filter (C times the change of vctrl across that compare) must be UP.
Prints, over the three runs (schematic figures, transistor runs):
  count_errors        replaced-edge intervals whose count of A's rising edges is not N
  wrong_sign_cycles   compares after a slow stretch whose net charge was not UP
  slow_cycles         compares after a slow stretch seen (so that the sign check is not empty)
  and per run: a_counts_<case> = min and max counts, end_ratio_<case> = ring frequency over N*fref
  at the end.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))

import numpy as np  # noqa: E402

import mdll_deck  # noqa: E402
import measure  # noqa: E402

N = 10
PUMP_OFF_CYCLES = 2     # reference cycles with the pump off at the start
# Start voltages of vctrl for each case at tt, interpolated on the line bench's tuning points at
# tt (band 0: 433.4 MHz at 0.95 V, 529.8 MHz at 1.05 V, 336.3 MHz at 0.85 V; band 1: 216.2 MHz at
# 0.85 V, 276.2 MHz at 0.95 V); icp for g near 0.3 with Kd 2.1 ns/V (band 0 at 500 MHz) and
# 1.5 ns/V (band 1 at 450 MHz). (band, icp, vctrl0, reference cycles, fref)
START = {
    "tt": {
        "slow3": (0, 9, 1.004, 10, 50e6),     # 485 MHz: N T = 1.03 Tref
        "slow20": (0, 9, 0.933, 12, 50e6),    # 417 MHz: N T = 1.2 Tref
        "harm2": (1, 12, 0.859, 20, 45e6),    # 222 MHz: N T = 2.03 Tref of 45 MHz
    },
}


def one(run_dir, case, band, icp, vctrl0, cycles, fref, vdd):
    sub = os.path.join(run_dir, case)
    os.makedirs(sub, exist_ok=True)
    tref = 1 / fref
    # the ring and divider run from the start; the pump is enabled a quarter cycle before the
    # third reference edge, once the divider's count has come into step (as after the search)
    t_on = mdll_deck.T0 + (PUMP_OFF_CYCLES - 0.25) * tref
    path, wr, tstop = mdll_deck.deck(sub, n=N, band=band, icp=icp, fref=fref, cycles=cycles,
                                     t_release=t_on, tstep_max=5e-12, vctrl0=vctrl0,
                                     preset=False, title=f"window bench, {case}")
    mdll_deck.run(path, os.path.join(sub, "ngspice.log"))
    d = measure.read_wrdata(wr)
    t = d["time"]
    if t[-1] < tstop * 0.999:
        raise SystemExit(f"{case}: simulation ended at {t[-1]:.4e} s of {tstop:.4e} s")
    return judge(d, vdd, fref, t_on)


def judge(d, vdd, fref, t_on):
    """Counts and correction signs of one run, per interval between replaced (injected) edges.

    Interval k runs from injected edge k to injected edge k + 1; it holds the ring's rising edges
    of A from the injected one on, and the ring is slow in it when the mean of its periods other
    than the replaced one exceeds 1.01 Tref / N. The window compared at injected edge k + 1 moves
    its charge around that edge: its net charge is C times the change of vctrl from the midpoint
    of interval k to the midpoint of interval k + 1. Only compares after the pump was enabled are
    judged for sign.
    """
    t = d["time"]
    thr = vdd / 2
    vreg_mid = float(np.median(d["xdut.vreg"])) / 2
    ref_r = measure.edges(t, d["xdut.refd"], thr, "rise")
    entered = ref_r[measure.sample(t, d["xdut.en_ref"], ref_r) > thr]
    a_r = measure.edges(t, d["xdut.a"], vreg_mid, "rise")
    inj = measure.injected_edges(a_r, entered)
    j = np.searchsorted(a_r, inj)
    counts = np.diff(j)
    mid = 0.5 * (inj[1:] + inj[:-1])
    vmid = measure.sample(t, d["xdut.vctrl"], mid)
    slow = wrong = 0
    for k in range(counts.size - 1):
        edges_k = a_r[j[k]:j[k + 1]]
        if edges_k.size < 2 or mid[k] < t_on:
            continue
        t_ring = (edges_k[-1] - edges_k[0]) / (edges_k.size - 1)
        if t_ring > 1.01 / (N * fref):
            slow += 1
            if vmid[k + 1] - vmid[k] <= 0:
                wrong += 1
    # the ring's frequency over the last 4 reference cycles, over N fref (1 once locked)
    osc_r = measure.edges(t, d["xdut.osc"], thr, "rise")
    e_end = osc_r[osc_r >= ref_r[-5]]
    ratio = (e_end.size - 1) / (e_end[-1] - e_end[0]) / (N * fref)
    return {
        "count_errors": int(np.count_nonzero(counts != N)),
        "cmin": int(counts.min()), "cmax": int(counts.max()),
        "slow": slow, "wrong": wrong, "ratio": ratio,
    }


def main():
    corner = mdll_deck.env("SIGNOFF_CORNER")
    run_dir = mdll_deck.env("SIGNOFF_DIR")
    vdd = float(mdll_deck.env("SIGNOFF_VDD"))
    cases = START.get(corner)
    if cases is None:
        raise SystemExit(f"no start points for corner {corner}")
    tot = {"count_errors": 0, "slow": 0, "wrong": 0}
    with ThreadPoolExecutor(len(cases)) as pool:
        futures = {case: pool.submit(one, run_dir, case, *args, vdd)
                   for case, args in cases.items()}
    for case, fut in futures.items():
        r = fut.result()
        tot["count_errors"] += r["count_errors"]
        tot["slow"] += r["slow"]
        tot["wrong"] += r["wrong"]
        print(f"a_count_min_{case} = {r['cmin']}")
        print(f"a_count_max_{case} = {r['cmax']}")
        print(f"end_ratio_{case} = {r['ratio']:.4f}")
    print(f"count_errors = {tot['count_errors']}")
    print(f"wrong_sign_cycles = {tot['wrong']}")
    print(f"slow_cycles = {tot['slow']}")


if __name__ == "__main__":
    main()
