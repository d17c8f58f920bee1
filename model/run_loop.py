#!/usr/bin/env python3
"""REDMUL behavioural loop runs: N = 10, 50 MHz reference, 500 MHz, band 0.

Each start presets vctrl so that the ring's half period D is a given factor of its lock
value Tref / (2 N), runs model/loop.cir in its own folder under build/model/, and prints
per reference cycle the output count (rising edges of A in the cycle), the phase error
(compared fb edge minus the injected reference edge), vctrl and the charge pump's UP and
DN time, then

  lock_cycles: the first reference cycle after the pd is enabled from which every later
  cycle has N output periods and |phase error| <= 20 ps, with at least 10 such cycles.

Usage (from anywhere): python3 model/run_loop.py [start ...]; starts: slow5 slow3 harm2
harm200 harm303 slow3cp (all by default).
Exits non-zero when a simulation fails or a start does not lock.
"""
import os
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "model", "loop.cir")
PARAMS = os.path.join(ROOT, "model", "params_tt.inc")

N = 10
FREF = 50e6
VDD = 1.8
T_EN = 30e-9        # pd enabled (loop.cir t_en)
PHASE_TOL = 20e-12
LOCK_RUN = 10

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


def read_raw(path):
    """ngspice binary raw file: {name: array}."""
    with open(path, "rb") as f:
        data = f.read()
    head, _, body = data.partition(b"Binary:\n")
    lines = head.decode().splitlines()
    nvar = npts = 0
    names = []
    in_vars = False
    for line in lines:
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.startswith("\t"):
            names.append(line.split("\t")[2])
    arr = np.frombuffer(body[: 8 * nvar * npts], dtype=np.float64).reshape(npts, nvar)
    return {n: arr[:, i] for i, n in enumerate(names)}


def crossings(t, v, level, rising):
    """Times where v crosses level (linear interpolation)."""
    above = v > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def high_time(t, v, a, b):
    """Time v spends above vdd/2 inside [a, b)."""
    m = (t >= a) & (t < b)
    if m.sum() < 2:
        return 0.0
    tt, hv = t[m], (v[m] > VDD / 2).astype(float)
    return float(np.sum(hv[:-1] * np.diff(tt)))


def analyse(raw):
    t = raw["time"]
    v = {k: raw["v(%s)" % k] for k in ("refd_p", "a_an", "fb_p", "win_p", "up_p", "dn_p",
                                        "en_ref_p", "en_fb_p", "slow_p", "lag_p", "far_p",
                                        "vctrl")}
    h = VDD / 2
    t_ref = crossings(t, v["refd_p"], h, True)
    t_a = crossings(t, v["a_an"], h, True)
    t_fb = crossings(t, v["fb_p"], h, True)
    w_r = crossings(t, v["win_p"], h, True)
    w_f = crossings(t, v["win_p"], h, False)
    t_fbf = crossings(t, v["fb_p"], h, False)
    t_er = crossings(t, v["en_ref_p"], h, True)
    t_ef = crossings(t, v["en_fb_p"], h, True)

    # windows: compared edge = first fb rise after win rises; injected reference
    # edge = last reference edge before the first A rise inside the window
    err_at = {}
    margin_at = {}
    for wr in w_r:
        later = w_f[w_f > wr]
        wf = later[0] if len(later) else t[-1]
        fbs = t_fb[(t_fb > wr) & (t_fb < wf)]
        inj = t_a[(t_a > wr) & (t_a < wf)]
        if len(fbs) == 0 or len(inj) == 0:
            continue
        refs = t_ref[t_ref < inj[0]]
        if len(refs) == 0:
            continue
        k = int(np.argmin(np.abs(t_ref - refs[-1])))
        err_at[k] = fbs[0] - refs[-1]
        # margins: the reference edge after en_ref rose; en_fb back before fb falls
        er = t_er[(t_er > wr) & (t_er < refs[-1])]
        ef = t_ef[t_ef > inj[0]]
        ff = t_fbf[t_fbf > inj[0]]
        if len(er) and len(ef) and len(ff):
            margin_at[k] = (refs[-1] - er[-1], ff[0] - ef[0])

    # injected A edges: A rising while the window is open
    inj_edges = [ta for ta in t_a if np.interp(ta, t, v["win_p"]) > h]

    rows = []
    ks = [k for k in range(1, len(t_ref)) if t_ref[k - 1] > T_EN]
    for n, k in enumerate(ks, start=1):
        a, b = t_ref[k - 1], t_ref[k]
        count = int(np.sum((t_a >= a) & (t_a < b)))
        err = err_at.get(k, float("nan"))
        vc = float(np.interp(b, t, v["vctrl"]))
        up = high_time(t, v["up_p"], a, b)
        dn = high_time(t, v["dn_p"], a, b)
        flags = "".join("1" if np.interp(b + 0.5e-9, t, v[f]) > h else "0"
                        for f in ("slow_p", "lag_p", "far_p"))
        rows.append((n, count, err, vc, up, dn, flags, margin_at.get(k)))

    lock = -1
    ok = [r[1] == N and abs(r[2]) <= PHASE_TOL for r in rows]   # nan fails
    run = 0
    for i in range(len(ok) - 1, -1, -1):
        if not ok[i]:
            break
        run += 1
    def period_error(t0):
        """Worst |replaced period - mean period| from t0 on."""
        ta = t_a[t_a >= t0]
        per = np.diff(ta)
        replaced = [per[i - 1] for i in range(1, len(ta)) if ta[i] in inj_edges]
        return max(abs(x - per.mean()) for x in replaced)

    perr = (float("nan"), float("nan"))
    if run >= LOCK_RUN:
        lock = rows[len(ok) - run][0]
        # over the locked cycles, and over the last LOCK_RUN of them (settled)
        perr = (period_error(t_ref[ks[lock - 1] - 1]), period_error(t_ref[ks[-LOCK_RUN] - 1]))
    return rows, lock, perr


def run_start(name, factor, ncyc, launch, cp, p):
    d_lock = 1 / FREF / (2 * N)
    vctrl0 = vctrl_for(factor * d_lock, p)
    folder = os.path.join(ROOT, "build", "model", "loop_" + name)
    os.makedirs(folder, exist_ok=True)
    raw = os.path.join(folder, "loop.raw")
    if os.path.exists(raw):
        os.remove(raw)
    cmd = ["ngspice", "-b",
           "-D", "start_vctrl=%.6f" % vctrl0,
           "-D", "start_launch=%.4g" % launch,
           "-D", "start_ncyc=%d" % ncyc,
           "-D", "rawfile=%s" % raw]
    for key, val in cp.items():
        cmd += ["-D", "start_%s=%g" % (key, val)]
    cmd.append(DECK)
    t0 = time.time()
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        rc = subprocess.call(cmd, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    wall = time.time() - t0
    if rc != 0 or not os.path.exists(raw):
        print("%s: ngspice failed (rc %d), see %s" % (name, rc, folder))
        return False
    rows, lock, perr = analyse(read_raw(raw))
    print("start %s: D = %.3f x lock, vctrl0 = %.4f V, ring released at %.1f ns%s"
          % (name, factor, vctrl0, launch * 1e9,
             "".join(", cp_%s = %g" % kv for kv in cp.items())))
    print("  slow lag far: slow_q lag_q far_q retimed at the cycle's closing reference edge")
    print("    (lag_q and far_q there describe the window before)")
    print("  m_ref: reference edge after en_ref rose; m_back: fb falls after en_fb rose (ps)")
    print("  cycle  count  phase_err_ps   vctrl_V   up_ps    dn_ps  slow lag far   m_ref  m_back")
    for n, count, err, vc, up, dn, flags, m in rows:
        es = "%12.1f" % (err * 1e12) if err == err else "%12s" % "none"
        ms = "%7.0f %7.0f" % (m[0] * 1e12, m[1] * 1e12) if m else "%7s %7s" % ("-", "-")
        print("  %5d  %5d  %s  %8.4f  %7.0f  %7.0f   %s   %s    %s  %s"
              % (n, count, es, vc, up * 1e12, dn * 1e12, flags[0], flags[1], flags[2], ms))
    # loop gain: the model's e[k+1] = (1 - g) e[k] against g = 2 N Kd Icp / C at lock
    d_lock_v = vctrl_for(d_lock, p)
    kd = p["line_k_0"] / (d_lock_v - p["line_v0_0"]) ** 2
    g_eq = 2 * N * kd * p["cp_icp"] / p["cp_c"]
    ratios = [b[2] / a[2] for a, b in zip(rows, rows[1:])
              if 40e-12 < abs(a[2]) < 600e-12 and 10e-12 < abs(b[2]) and a[2] * b[2] > 0]
    print("%s_kd_ns_per_v = %.3f" % (name, kd * 1e9))
    print("%s_g_equation = %.3f" % (name, g_eq))
    if len(ratios) >= 3:
        print("%s_g_measured = %.3f" % (name, 1 - float(np.median(ratios))))
    print("%s_lock_cycles = %d" % (name, lock))
    if lock > 0:
        locked = [r for r in rows if r[0] >= lock and r[7]]
        print("%s_margin_ref_ps = %.0f" % (name, min(r[7][0] for r in locked) * 1e12))
        print("%s_margin_back_ps = %.0f" % (name, min(r[7][1] for r in locked) * 1e12))
        print("%s_phase_err_max_ps = %.1f" % (name, max(abs(r[2]) for r in rows[lock - 1:]) * 1e12))
        print("%s_period_error_ps = %.1f" % (name, perr[0] * 1e12))
        print("%s_period_error_settled_ps = %.1f" % (name, perr[1] * 1e12))
    print("%s_final_vctrl = %.4f" % (name, rows[-1][3]))
    print("%s_run_s = %.1f" % (name, wall))
    return lock > 0


def main():
    names = sys.argv[1:] or list(STARTS)
    for n in names:
        if n not in STARTS:
            sys.exit("unknown start %s (known: %s)" % (n, " ".join(STARTS)))
    subprocess.check_call(["make", "-s", "-C", ROOT, "osdi"], stdout=subprocess.DEVNULL)
    p = read_params(PARAMS)
    good = True
    for n in names:
        good &= run_start(n, *STARTS[n], p)
    sys.exit(0 if good else 1)


if __name__ == "__main__":
    main()
