# Behavioural MDLL runs
#
# Usage:
#     import mdll
#     r = mdll.run(folder, params, n=10, fref=50e6, band=0, icp=9, vctrl0=1.02, cycles=20)
#     r["cycles"]          measure.ref_cycles of fb's falls (A's periods): start, count, err (s)
#     r["refs"]            reference periods each cycle spans (1 unless an edge was let pass)
#     r["vctrl"]           vctrl at each cycle's start (V)
#     r["cpu_s"]           ngspice's CPU time
# params is fit.model_params(...) of one corner. The reference is 50% duty with 200 ps edges
# unless `edges` gives its (rise, fall) times; step_at and step delay it from that cycle on.
# In each of `pauses` ((start, end) times) the pump is off and vctrl is preset to pre_v.
# The ring runs from t = 0; the detector is enabled at t_en (default: before the second
# reference edge), so that the first window, whose phase the start sets, is not compared.

import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import measure  # noqa: E402

NSEL = {4: 0, 5: 1, 8: 2, 10: 3, 16: 4, 20: 5}
T0 = 2e-9
EDGE = 200e-12
VECTORS = ("refd_p", "a_an", "fb_an", "en_ref_p", "vctrl", "en_fb_an", "en_ref_an", "refd_an",
           "win_p", "slow_p", "far_p")


class RunFailed(RuntimeError):
    """The model's simulation did not run to its end."""


def reference_edges(fref, cycles, duty=0.5, step_at=None, step=0.0, t0=T0):
    """(rise, fall) times of a steady reference, delayed by step from cycle step_at on."""
    out = []
    for k in range(cycles + 1):
        d = step if step_at is not None and k >= step_at else 0.0
        tr = t0 + k / fref + d
        out.append((tr, tr + duty / fref))
    return out


def pwl(edges, vdd):
    # each edge has a corner at mid-swing: the bridge that reads the reference puts its edge on
    # the first time step past the crossing, and a corner is a step
    pts = [(0.0, 0.0)]
    for tr, tf in edges:
        pts += [(tr, 0.0), (tr + EDGE / 2, vdd / 2), (tr + EDGE, vdd),
                (tf, vdd), (tf + EDGE / 2, vdd / 2), (tf + EDGE, 0.0)]
    return " ".join(f"{t:.9e} {v:.4g}" for t, v in pts)


def level(name, node, bit, vdd):
    return f"V{name} {node} 0 {vdd if bit else 0}"


def switched(t_on, pauses, vdd, during):
    """PWL text of a level that is `during` (0 or 1) inside each pause and 1 - during outside
    them from t_on on (0 before t_on)."""
    outside = 0.0 if during else vdd
    pts = [(0.0, 0.0), (t_on, 0.0), (t_on + 20e-12, outside)]
    last = t_on + 20e-12
    for a, b in pauses:
        if not last < a < b:
            raise ValueError(f"pause {a:.4e}-{b:.4e} s does not follow {last:.4e} s")
        pts += [(a, outside), (a + 20e-12, vdd - outside), (b, vdd - outside),
                (b + 20e-12, outside)]
        last = b + 20e-12
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in pts)


def deck(folder, params, n, band, icp, vctrl0, edges, tstop, tmax, extra=(), t_en=0.0,
         pauses=()):
    """Write the top deck of one run; returns its path and the wrdata file's."""
    # Give a parameter set fitted before the park memory equal transits and none, and one
    # fitted before the regulator's knee no knee
    import fit
    params = {**fit.park_params(None), **fit.line_defaults(), **params}
    vdd = params["vdd"]
    ns = NSEL[n]
    lines = [f"* MDLL model run: N = {n}, band {band}, icp {icp}, vctrl0 {vctrl0:.4f} V"]
    lines += [f".param {k} = {v:.9g}" for k, v in sorted(params.items())]
    for f in ("divider.cir", "detector.cir", "mdll.cir"):
        lines.append(f".include {HERE}/{f}")
    lines.append(f"Vref ref_src 0 PWL({pwl(edges, vdd)})")
    codes = {"band0": band & 1, "band1": band >> 1 & 1,
             "nsel0": ns & 1, "nsel1": ns >> 1 & 1, "nsel2": ns >> 2 & 1}
    codes.update({f"icp{k}": icp >> k & 1 for k in range(5)})
    lines += [level(k, k, b, vdd) for k, b in codes.items()]
    lines.append(f"Vprev pre_v 0 {params['pre_v']:.6g}")
    # the detector is enabled at t_en: the first window after the ring's release is not compared;
    # in each pause the pump is off and the preset switch holds vctrl at pre_v
    lines.append(f"Ven_a en_a 0 PWL({switched(t_en, pauses, vdd, 0)})")
    lines.append(f"Vpre_a pre_a 0 PWL({switched(t_en, pauses, vdd, 1)})")
    lines += list(extra)
    lines.append(f".ic v(vctrl) = {vctrl0:.6f}")
    lines.append(".option method=gear")
    wr = os.path.join(folder, "run.txt")
    save = " ".join(f"v({v})" for v in VECTORS)
    lines += [f".tran 1p {tstop:.6e} 0 {tmax:.3e} uic", ".control",
              f"pre_osdi {ROOT}/build/osdi/ring.osdi", f"pre_osdi {ROOT}/build/osdi/pump.osdi",
              "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
              f"save {save}", "run", f"wrdata {wr} {save}", "quit", ".endc", ".end"]
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path, wr


def simulate(path, wr, tstop):
    """Run the deck; returns (waveforms, CPU seconds). A failed run raises RunFailed."""
    if os.path.exists(wr):
        os.remove(wr)
    log = path[:-3] + ".log"

    # Take this child's own CPU time: the sweep runs several at once, and the process's total
    # for its children would count each other's runs too
    with open(log, "w") as out:
        proc = subprocess.Popen(["ngspice", "-b", path], stdout=out, stderr=subprocess.STDOUT,
                                cwd=os.path.dirname(path))
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    rc = proc.returncode
    cpu = usage.ru_utime + usage.ru_stime
    text = open(log).read()
    if rc != 0 or "Error" in text or "Timestep too small" in text:
        raise RunFailed(f"ngspice failed (rc {rc}); see {log}")
    d = measure.read_wrdata(wr)
    if d["time"][-1] < tstop * 0.999:
        raise RunFailed(f"the run ended at {d['time'][-1]:.4e} s of {tstop:.4e} s; see {log}")
    return d, cpu


def cycles_of(d, vdd, n, after=0.0):
    """Reference cycles of a run: measure.ref_cycles of fb's falls, the reference periods each
    spans, and vctrl at each cycle's start. fb falls a fixed delay after each rising edge of A,
    injected or not, so its periods are A's."""
    t = d["time"]
    h = vdd / 2
    a_r = measure.edges(t, d["fb_an"], h, "fall")
    ref_r = measure.edges(t, d["refd_p"], h, "rise")
    entered = ref_r[measure.sample(t, d["en_ref_p"], ref_r) >= h]
    entered = entered[entered > after]
    if entered.size < 3:
        return None
    inj = measure.injected_edges(a_r, entered)
    cyc = measure.ref_cycles(a_r, inj, n)
    refs = measure.ref_periods(ref_r, entered)
    vc = measure.sample(t, d["vctrl"], cyc["start"])
    return {"cycles": cyc, "refs": refs, "vctrl": vc, "entered": entered, "ref_rise": ref_r}


def run(folder, params, n, fref, band, icp, vctrl0, cycles, step_at=None, step=0.0,
        tmax=50e-12, duty=0.5, edges=None, extra=(), t_en=None, pauses=()):
    """One model run; see the usage above."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    if edges is None:
        edges = reference_edges(fref, cycles, duty, step_at, step)
    tstop = edges[-1][0] + 0.5 / fref
    if t_en is None:
        t_en = T0 + 0.75 / fref
    path, wr = deck(folder, params, n, band, icp, vctrl0, edges, tstop, tmax, extra, t_en, pauses)
    d, cpu = simulate(path, wr, tstop)
    try:
        out = cycles_of(d, params["vdd"], n) or {"cycles": None}
    except ValueError as e:
        out = {"cycles": None, "error": str(e)}
    out.update({"cpu_s": cpu, "data": d, "tstop": tstop,
                "t_step": T0 + step_at / fref if step_at is not None else None})
    return out
