#!/usr/bin/env python3
"""REDMUL behavioural loop runs: N = 10, 50 MHz reference, 500 MHz, band 0.

Each start presets vctrl so that the ring's half period D is a given factor of its lock
value Tref / (2 N), runs model/loop.cir in its own folder under build/model/, which writes
its vectors with wrdata, and measures them with model/measure.py. A reference cycle runs
from one injected rising edge of A to the next (the cycles that start after the pd is
enabled); per cycle it prints

  cycle    reference periods from the first cycle's start to its own
  count    output periods (rising edges of A from the injected edge on)
  refs     reference periods the cycle spans (1 unless a reference edge did not enter)
  err      the phase error: replaced period - mean of the cycle's other periods
  cmp      the detector's view of the window that closes the cycle: compared fb edge -
           reference edge (positive: the ring was late)
  vctrl    at the cycle's closing reference edge
  up, dn   UP and DN time from that window's opening to the next window's
  slow lag far   slow_q lag_q far_q 0.5 ns after the closing reference edge, where the
           pd retimes them (lag_q and far_q there describe the window before)
  m_ref    the window's reference edge after en_ref rose
  m_back   fb's first fall after the reference edge, after the window shut

then lock_cycles: the number of the first cycle from which every later cycle has N output
periods in one reference period and |err| <= 20 ps, with at least 10 such cycles
(measure.lock_cycles), and over those cycles the least margins and the period error (the
worst |err|; settled: over the last 10 cycles).

Usage (from anywhere): python3 model/run_loop.py [start ...]; starts: slow5 slow3 harm2
harm200 harm303 slow3cp (all by default).
Exits non-zero, naming the start, when a simulation fails, a measurement is refused or a
start does not lock.
"""
import os
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import measure  # noqa: E402

DECK = os.path.join(ROOT, "model", "loop.cir")
PARAMS = os.path.join(ROOT, "model", "params_tt.inc")

N = 10
FREF = 50e6
VDD = 1.8
T_EN = 30e-9        # pd enabled (loop.cir t_en)
LOCK_RUN = 10       # locked cycles needed, and the settled span at the end of a run
FLAG_DELAY = 0.5e-9  # slow_q lag_q far_q read this long after the retiming reference edge

# start name: (D / D_lock, reference cycles, ring release time, charge pump changes)
STARTS = {
    "slow5": (1.05, 80, 3.3e-9, {}),     # line 5% slow, released 1.3 ns after a reference edge
    "slow3": (1.03, 80, 7.9e-9, {}),     # line 3% slow
    "harm2": (2.03, 100, 3.3e-9, {}),    # N T = 2.03 Tref: near the 2x harmonic
    "harm200": (2.00, 100, 3.3e-9, {}),  # N T = 2.00 Tref: on the 2x harmonic
    "harm303": (3.03, 100, 3.3e-9, {}),  # N T = 3.03 Tref: near the 3x harmonic
    # 3% slow with the pump's budget spent: Idn 2% above Iup and 1 nA leaking from vctrl
    "slow3cp": (1.03, 80, 7.9e-9, {"mis": 0.02, "leak": 1e-9}),
}

VECTORS = ("refd_p", "a_an", "fb_p", "win_p", "up_p", "dn_p", "en_ref_p", "slow_p", "lag_p",
           "far_p", "vctrl")


class RunFailed(RuntimeError):
    """The simulation did not run to its end."""


def read_params(path):
    """The .param values of params_tt.inc that the start needs (SPICE suffixes n, p, u)."""
    scale = {"n": 1e-9, "p": 1e-12, "u": 1e-6, "f": 1e-15, "k": 1e3, "meg": 1e6}
    vals = {}
    for line in open(path):
        if not line.lower().startswith(".param"):
            continue
        body = line.split("$")[0][len(".param"):]
        toks = body.replace("=", " = ").split()
        for i, tok in enumerate(toks):
            if tok == "=" and 0 < i < len(toks) - 1:
                v = toks[i + 1].lower()
                for suf in ("meg", "n", "p", "u", "f", "k"):
                    if v.endswith(suf):
                        vals[toks[i - 1]] = float(v[: -len(suf)]) * scale[suf]
                        break
                else:
                    vals[toks[i - 1]] = float(v)
    return vals


def vctrl_for(d_half, p):
    """Invert the ring's fit in band 0: D = d0 + k / (vctrl - v0)."""
    return p["line_v0_0"] + p["line_k_0"] / (d_half - p["line_d0_0"])


def at_edges(keys, values, wanted, what):
    """values[j] for the j whose keys[j] is each wanted edge; the edges are the same samples."""
    index = {float(k): j for j, k in enumerate(keys)}
    missing = [w for w in wanted if float(w) not in index]
    if missing:
        raise ValueError(f"no {what} for the reference edge at {missing[0]:.6e} s")
    return np.array([values[index[float(w)]] for w in wanted])


def analyse(d, tstop):
    """The per-cycle table, and what lock_figures needs, from the run's vectors."""
    t = d["time"]
    if t[-1] < tstop * 0.999:
        raise RunFailed(f"simulation ended at {t[-1]:.4e} s of {tstop:.4e} s")
    h = VDD / 2
    ref_r = measure.edges(t, d["refd_p"], h, "rise")
    a_r = measure.edges(t, d["a_an"], h, "rise")
    fb_r = measure.edges(t, d["fb_p"], h, "rise")
    fb_f = measure.edges(t, d["fb_p"], h, "fall")
    win_r = measure.edges(t, d["win_p"], h, "rise")
    win_f = measure.edges(t, d["win_p"], h, "fall")
    en_r = measure.edges(t, d["en_ref_p"], h, "rise")

    # the reference edges that entered the ring once the pd is enabled, and the cycles between
    # the injected edges of A that follow them
    entered = ref_r[measure.sample(t, d["en_ref_p"], ref_r) >= h]
    entered = entered[entered > T_EN]
    inj = measure.injected_edges(a_r, entered)
    cyc = measure.ref_cycles(a_r, inj, N)
    refs = measure.ref_periods(ref_r, entered)
    closing = entered[1:]       # the reference edge of the window that closes each cycle

    # the windows that close the cycles: the detector's view and the timing margins
    win = measure.compared_edges(win_r[win_r > entered[0]], win_f, ref_r, fb_r)
    mg = measure.window_margins(ref_r, en_r[en_r > entered[0]], win_f, fb_f)
    cmp_err = at_edges(win["ref"], win["err"], closing, "window")
    m_ref = at_edges(mg["ref_edge"], mg["ref_margin"], closing, "window margin")
    m_back = at_edges(mg["ref_edge"], mg["handback_margin"], closing, "window margin")
    opens = at_edges(win["ref"], win["open"], closing, "window")
    bounds = np.append(opens, t[-1])
    up = measure.high_time(t, d["up_p"], h, bounds)
    dn = measure.high_time(t, d["dn_p"], h, bounds)
    vc = measure.sample(t, d["vctrl"], closing)
    flags = np.array([measure.sample(t, d[f], closing + FLAG_DELAY) >= h
                      for f in ("slow_p", "lag_p", "far_p")]).T

    # a cycle's number: reference periods from the first cycle's start to its own
    number = np.concatenate(([0], np.cumsum(refs)[:-1]))
    rows = list(zip(number, cyc["count"], refs, cyc["err"], cmp_err, vc, up, dn, flags,
                    m_ref, m_back))
    return rows, (cyc, refs, number, ref_r, entered, en_r, win_f, fb_f)


def lock_figures(cyc, refs, number, ref_r, entered, en_r, win_f, fb_f):
    """lock_cycles and the figures over the locked cycles; raises measure.NoLock."""
    # N output periods in one reference period, and |err| within 20 ps
    k = measure.lock_cycles(cyc["count"] / refs, cyc["err"], N, min_run=LOCK_RUN)
    return {
        "lock": int(number[k]),
        "period_error_ps": measure.period_error_ps(cyc["err"][k:]),
        "period_error_settled_ps": measure.period_error_ps(cyc["err"][-LOCK_RUN:]),
        "margins": measure.window_margins(ref_r, en_r[en_r > entered[k]], win_f, fb_f),
    }


def print_table(rows):
    print("  err: replaced period - mean of the others; cmp: compared fb edge - reference edge")
    print("  up, dn: from the closing window's opening to the next; slow lag far: 0.5 ns after")
    print("    the closing reference edge (lag_q and far_q there describe the window before)")
    print("  m_ref: reference edge after en_ref rose; m_back: fb falls after the window shut (ps)")
    print("  cycle  count  refs    err_ps    cmp_ps   vctrl_V   up_ps   dn_ps  slow lag far"
          "  m_ref  m_back")
    for n, count, nref, err, cmp_e, vc, up, dn, fl, mr, mb in rows:
        es = "%9.1f" % (err * 1e12) if err == err else "%9s" % "none"
        print("  %5d  %5d  %4d  %s  %8.1f  %8.4f  %6.0f  %6.0f   %d   %d   %d  %6.0f  %6.0f"
              % (n, count, nref, es, cmp_e * 1e12, vc, up * 1e12, dn * 1e12,
                 fl[0], fl[1], fl[2], mr * 1e12, mb * 1e12))


def print_gain(name, rows, p):
    """The model's e[k+1] = (1 - g) e[k] on the detector's view against g = 2 N Kd Icp / C."""
    d_lock = 1 / FREF / (2 * N)
    kd = p["line_k_0"] / (vctrl_for(d_lock, p) - p["line_v0_0"]) ** 2
    g_eq = 2 * N * kd * p["cp_icp"] / p["cp_c"]
    # successive cycles of one reference period each, on the same side, well above the noise
    ratios = [b[4] / a[4] for a, b in zip(rows, rows[1:])
              if a[2] == 1 and b[2] == 1 and 40e-12 < abs(a[4]) < 600e-12
              and 10e-12 < abs(b[4]) and a[4] * b[4] > 0]
    print("%s_kd_ns_per_v = %.3f" % (name, kd * 1e9))
    print("%s_g_equation = %.3f" % (name, g_eq))
    if len(ratios) >= 3:
        print("%s_g_measured = %.3f" % (name, 1 - float(np.median(ratios))))


def run_start(name, factor, ncyc, launch, cp, p):
    """Run and measure one start; False (with the reason) unless it ran and locked."""
    d_lock = 1 / FREF / (2 * N)
    vctrl0 = vctrl_for(factor * d_lock, p)
    folder = os.path.join(ROOT, "build", "model", "loop_" + name)
    os.makedirs(folder, exist_ok=True)
    wr = os.path.join(folder, "loop.txt")
    if os.path.exists(wr):
        os.remove(wr)
    cmd = ["ngspice", "-b",
           "-D", "start_vctrl=%.6f" % vctrl0,
           "-D", "start_launch=%.4g" % launch,
           "-D", "start_ncyc=%d" % ncyc,
           "-D", "wrfile=%s" % wr]
    for key, val in cp.items():
        cmd += ["-D", "start_%s=%g" % (key, val)]
    cmd.append(DECK)
    t0 = time.time()
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        rc = subprocess.call(cmd, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    wall = time.time() - t0
    print("start %s: D = %.3f x lock, vctrl0 = %.4f V, ring released at %.1f ns%s"
          % (name, factor, vctrl0, launch * 1e9,
             "".join(", cp_%s = %g" % kv for kv in cp.items())))
    if rc != 0:
        print("%s: ngspice failed (rc %d), see %s" % (name, rc, folder))
        return False
    try:
        d = measure.read_wrdata(wr)
        missing = [v for v in VECTORS if v not in d]
        if missing:
            raise ValueError("%s: vectors %s are not in the file" % (wr, " ".join(missing)))
        rows, lock_in = analyse(d, ncyc / FREF)
        print_table(rows)
        print_gain(name, rows, p)
        fig = lock_figures(*lock_in)
    except RunFailed as e:
        print("%s: %s, see %s" % (name, e, folder))
        return False
    except measure.NoLock as e:
        print("%s_run_s = %.1f" % (name, wall))
        print("%s: %s" % (name, e))
        return False
    except ValueError as e:
        print("%s: measurement refused: %s" % (name, e))
        return False
    print("%s_lock_cycles = %d" % (name, fig["lock"]))
    print("%s_margin_ref_ps = %.0f" % (name, fig["margins"]["ref_margin_min"] * 1e12))
    print("%s_margin_back_ps = %.0f" % (name, fig["margins"]["handback_margin_min"] * 1e12))
    print("%s_period_error_ps = %.1f" % (name, fig["period_error_ps"]))
    print("%s_period_error_settled_ps = %.1f" % (name, fig["period_error_settled_ps"]))
    print("%s_final_vctrl = %.4f" % (name, rows[-1][5]))
    print("%s_run_s = %.1f" % (name, wall))
    return True


def main():
    names = sys.argv[1:] or list(STARTS)
    for n in names:
        if n not in STARTS:
            sys.exit("unknown start %s (known: %s)" % (n, " ".join(STARTS)))
    subprocess.check_call(["make", "-s", "-C", ROOT, "osdi"], stdout=subprocess.DEVNULL)
    p = read_params(PARAMS)
    failed = [n for n in names if not run_start(n, *STARTS[n], p)]
    if failed:
        sys.exit("failed starts: %s" % " ".join(failed))


if __name__ == "__main__":
    main()
