# Sampled-loop gain at every lock point
#
# Usage:
#     import loopgain
#     table = loopgain.icp_table()                  # {(N code, band, half): icp code}, from the RTL
#     presets = loopgain.fit_presets(work)          # {"pre_lo": V, "pre_v": V, "pre_hi": V}
#     points = loopgain.lock_points(line, pump, table, presets)
#     loopgain.bandwidth_ratio(0.5)                 # 0.115: -3 dB bandwidth over fref
# line and pump are fit.fit_line and fit.fit_pump of one corner.

import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import fit  # noqa: E402
import numpy as np  # noqa: E402

RTL = os.path.join(ROOT, "rtl", "redmul_ctrl.sv")
N_OF_CODE = (4, 5, 8, 10, 16, 20)

# The mode table's range-edge pairs (N, fref): every N at both ends of its reference range
RANGE_EDGE_MODES = [(4, 62.5e6), (4, 100e6), (5, 50e6), (5, 100e6), (8, 31.25e6), (8, 62.5e6),
                    (10, 25e6), (10, 50e6), (16, 25e6), (16, 31.25e6), (20, 25e6)]


def icp_table(path=RTL):
    """The logic's pump code for each N code, band and half band, read from its case items."""
    text = open(path).read()
    items = re.findall(r"\{3'd(\d), 2'd(\d), 1'b(\d)\}\s*:\s*icp_table\s*=\s*5'd(\d+)\s*;", text)
    table = {(int(c), int(b), int(h)): int(v) for c, b, h, v in items}
    missing = [(c, b, h) for c in range(6) for b in range(4) for h in range(2)
               if (c, b, h) not in table]
    if missing:
        raise ValueError(f"{path}: the icp table has no entry for {missing[0]}")
    return table


def bandwidth_ratio(g):
    """-3 dB bandwidth over fref of e[k+1] = (1 - g) e[k] driven by the reference's phase.

    H(z) = g / (z - (1 - g)); |H|^2 = 1/2 where
    cos w = (1 + (1 - g)^2 - 2 g^2) / (2 (1 - g)). A loop whose response stays above -3 dB up to
    half the reference rate, or that does not settle (g outside (0, 2)), gives 0.5.
    """
    g = float(g)
    if not math.isfinite(g):
        raise ValueError(f"loop gain {g} is not a number")
    if g <= 0:
        raise ValueError(f"loop gain {g} is not positive: the loop does not correct")
    if g >= 2:
        return 0.5
    if abs(1 - g) < 1e-12:
        return 0.5
    c = (1 + (1 - g) ** 2 - 2 * g * g) / (2 * (1 - g))
    if c <= -1 or (1 - g) < 0 and c >= 1:
        return 0.5
    if c >= 1:
        return 0.0
    return math.acos(c) / (2 * math.pi)


SETTLED_TAIL = 5


def step_bandwidth(response, step, points=2000):
    """-3 dB bandwidth over fref from a loop's error after a reference phase step.

    response[k] is the error (reference edge less the ring's Nth edge) of reference cycle k,
    k = 0 the cycle that took the step, less the error held before it. The ring's cycle length
    follows the reference's through H, and the error is what it has not yet followed, so H's
    impulse response is h[0] = 1 - response[0] / step and h[k] = -response[k] / step after
    it. |H| is taken relative to |H(0)|, which is 1 unless the loop corrects the two signs at
    different rates (see paired_bandwidth). The bandwidth is the lowest frequency at which it
    falls below 1 / sqrt 2, or 0.5 if it never does below half the reference rate. The response
    must have settled by its end (its last SETTLED_TAIL cycles within 5% of the step on average).
    """
    e = np.asarray(response, float)
    if e.ndim != 1 or e.size < 4 or not np.all(np.isfinite(e)):
        raise ValueError("the step response is empty, too short or not finite")
    if not (math.isfinite(step) and step != 0):
        raise ValueError(f"step {step} is not a finite, nonzero time")
    if not 0.8 < e[0] / step < 1.2:
        raise ValueError(f"the stepped cycle holds {e[0] / step:.2f} of the step, not about all "
                         "of it")
    tail = float(np.mean(e[-SETTLED_TAIL:])) / step
    if abs(tail) > 0.05:
        raise ValueError(f"the step response ends {tail * 100:.1f}% of the step away "
                         "from settled")
    h = -e / step
    h[0] += 1
    dc = float(np.sum(h))
    if not 0.5 < dc < 2:
        raise ValueError(f"the step response's DC gain is {dc:.3f}, not near 1")
    f = np.linspace(0, 0.5, points + 1)[1:]
    gain = np.abs(np.exp(-2j * np.pi * np.outer(f, np.arange(e.size))) @ h) / dc
    edge = 1 / math.sqrt(2)
    below = np.flatnonzero(gain < edge)
    if not below.size:
        return 0.5
    k = int(below[0])
    if k == 0:
        return float(f[0])
    a, b = gain[k - 1] - edge, gain[k] - edge
    return float(f[k - 1] + (f[k] - f[k - 1]) * a / (a - b))


def paired_bandwidth(late, early, step, step_early=None):
    """-3 dB bandwidth over fref from the errors after a late and an early phase step of the
    same size (step > 0) from the same start. The pump's up and dn currents differ, so a late
    step is corrected by dn first and up after, and an early one the other way; half their
    difference is the response of the loop at its mean gain, as noise about lock sees it, and
    it is free of any drift that the two runs share. An early step of another size
    (step_early > 0) is scaled to the late one's."""
    late, early = np.asarray(late, float), np.asarray(early, float)
    step_early = step if step_early is None else step_early
    if late.shape != early.shape:
        raise ValueError(f"late and early responses of {late.size} and {early.size} cycles")
    if not (step > 0 and step_early > 0):
        raise ValueError(f"steps {step} and {step_early} are not positive times")
    return step_bandwidth(0.5 * (late - early * step / step_early), step)


def sampled_bandwidth(line_band, pump, p, step=20e-12):
    """paired_bandwidth of the sampled loop at lock point p (n, fref, vctrl, code, g)."""
    cycles = step_cycles(p["g"])
    late, early = (sampled_step(line_band, pump, p["n"], p["fref"], p["vctrl"], p["code"],
                                step=s, cycles=cycles) for s in (step, -step))
    return paired_bandwidth(late, early, step)


def sampled_step(line_band, pump, n, fref, vctrl, code, step=20e-12, cycles=60):
    """Errors of the sampled loop after a reference phase step at a lock point.

    Cycle k's error x (s) is how much later the reference edge comes than the ring's Nth edge;
    it charges the pump for |x|, dn for a late reference and up for an early one, at the
    fitted currents of that vctrl, and the next cycle runs at the half period D of the new
    vctrl. The step lengthens cycle 0's reference period once: x[0] = step, then
    x[k] = Tref - 2 N D(v[k]), each less the lock's own.
    """
    c = float(pump["c"])
    tref = 1 / fref
    lock = tref - 2 * n * fit.half_period(line_band, vctrl)
    v = vctrl
    x = lock + step
    out = []
    for _ in range(cycles):
        out.append(x - lock)
        up, dn = fit.pump_current(pump, code, v)
        v = v - dn * (x - lock) / c if x > lock else v + up * (lock - x) / c
        x = tref - 2 * n * fit.half_period(line_band, v)
    return np.array(out)


def step_cycles(g, least=80, most=4000):
    """Cycles for a phase step of a first-order loop of gain g to settle within 0.1%."""
    if not (math.isfinite(g) and g > 0):
        raise ValueError(f"loop gain {g} is not a positive number")
    return int(min(most, max(least, math.ceil(7 / min(g, 1)))))


def gain_range(points):
    """(least, largest) loop gain g over the lock points."""
    g = [float(p["g"]) for p in points]
    if not g or not all(math.isfinite(x) and x > 0 for x in g):
        raise ValueError("no lock point, or a loop gain that is not a positive number")
    return min(g), max(g)


def widest(points, key="bw"):
    """(largest bandwidth over fref, its lock point) over the points."""
    if not points:
        raise ValueError("no lock point")
    bw = [float(p[key]) for p in points]
    if not all(math.isfinite(x) and 0 <= x <= 0.5 for x in bw):
        raise ValueError("a bandwidth is not a number in 0-0.5")
    k = int(np.argmax(bw))
    return bw[k], points[k]


def lock_points(line, pump, table, presets=None):
    """Every lock point of every range-edge mode.

    Without presets, each band whose fitted span holds the target counts, and the half is taken
    about the pump fit's pre_v. With presets (pre_lo, pre_v, pre_hi), the points are those of
    mode_points, each marked whether only a band override reaches it.
    Returns dicts of n, fref, band, vctrl, kd (s/V), half, code, icp (A, mean of up and dn), g
    and override.
    """
    if presets is None:
        presets = (-math.inf, pump["pre_v"], math.inf)
    elif isinstance(presets, dict):
        presets = tuple(presets[k] for k in PRESETS)
    points = []
    for p in mode_points(line, pump, presets, RANGE_EDGE_MODES):
        p["code"] = table[(N_OF_CODE.index(p["n"]), p["band"], p["half"])]
        up, dn = fit.pump_current(pump, p["code"], p["vctrl"])
        p["icp"] = 0.5 * (up + dn)
        p["g"] = 2 * p["n"] * p["kd"] * p["icp"] / pump["c"]
        points.append(p)
    return points


def mode_points(line, pump, presets, modes):
    """Every band whose fitted span holds each mode's target, with Kd and the gain per code.

    The logic locks by itself in a band whose preset window (pre_lo to pre_hi) holds the target,
    or where SEARCH and BRACKET leave it when no window does. Any other band is reached only
    through a band override, and the point is marked override.
    """
    points = []
    for n, fref in modes:
        d = 1 / (2 * n * fref)
        found = search(line, presets, d)
        for band in fit.BANDS:
            v = fit.vctrl_for(line[band], d)
            if v is None:
                continue
            automatic = inside(v, presets) or (found is not None and found[0] == band)
            points.append({"n": n, "fref": fref, "band": band, "vctrl": v,
                           "half": 1 if v > presets[1] else 0, "kd": fit.kd(line[band], v),
                           "unit": unit_gain(n, line[band], pump, v),
                           "override": not automatic})
    return points


def inside(vctrl, presets):
    """Whether vctrl lies in the preset window, pre_lo to pre_hi."""
    return presets[0] <= vctrl <= presets[2]


def unit_gain(n, line_band, pump, vctrl):
    """Loop gain per code step, 2 N Kd I1 / C, with I1 the mean of up and dn at code 1."""
    up, dn = fit.pump_current(pump, 1, vctrl)
    return 2 * n * fit.kd(line_band, vctrl) * 0.5 * (up + dn) / float(pump["c"])


def slow(line_band, vctrl, d):
    """The window's verdict: the ring's half period at vctrl longer than the target d."""
    return fit.half_period(line_band, vctrl) > d


def search(line, presets, d):
    """(band, half) where SEARCH and BRACKET leave a target half period d, or None where the
    logic sets cal_fail (above band 0's window or below band 3's)."""
    pre_lo, pre_v, pre_hi = presets

    # Search the band bits at pre_v
    band = 1 if slow(line[2], pre_v, d) else 3
    if band == 1:
        band = 0 if slow(line[1], pre_v, d) else 1
    else:
        band = 2 if slow(line[3], pre_v, d) else 3

    # Bracket, stepping once to a neighbour
    for stepped in (False, True):
        at_lo, at_v, at_hi = (slow(line[band], p, d) for p in presets)
        if (at_hi or not at_lo) and not stepped:
            if (at_hi and band == 0) or (not at_hi and band == 3):
                return None
            band = band - 1 if at_hi else band + 1
            continue
        return band, 1 if at_hi else 0 if not at_lo else int(at_v)


PRESETS = ("pre_lo", "pre_v", "pre_hi")


def fit_presets(work):
    """pre_lo, pre_v and pre_hi of the bias block at this corner (V), from an operating point."""
    vdd = float(fit.env("SIGNOFF_VDD"))
    src = open(fit.ip_file(work, "redmul_ana")).read().lower().splitlines()
    drop = {ln.split()[0] for ln in src if ln[:1] == "x" and ln.split()[0] != "xbias"}
    top = fit.top_variant(work, "redmul_presets", drop, list(PRESETS))
    folder = os.path.join(os.path.abspath(work), "presets")
    os.makedirs(folder, exist_ok=True)
    codes = {"band0": 0, "band1": 0, "nsel0": 0, "nsel1": 0, "nsel2": 0, "icp0": 0, "icp1": 0,
             "icp2": 0, "icp3": 0, "icp4": 0, "en": 1, "preset": 0, "cp_en": 0}
    lines = ["* Bias presets"] + fit.includes(top)
    lines += [f"Vdd vdd 0 {vdd}"] + fit.code_sources(fit.with_presets(work, codes), vdd)
    lines += ["Rrefin ref_in 0 1k", "Rvc vctrl 0 1meg", "Cup up 0 30f", "Cdn dn 0 30f"]
    lines.append(fit.dut_line(work, "redmul_presets", PRESETS))
    lines += [".control", "set num_threads=1", "op"]
    for name in PRESETS:
        lines += [f"let {name} = v({name})", f'echo "preset {name} = $&{name}"']
    lines += ["quit", ".endc", ".end"]
    deck = os.path.join(folder, "presets.sp")
    with open(deck, "w") as f:
        f.write("\n".join(lines) + "\n")
    text = fit.ngspice(deck, deck[:-3] + ".log", shared=True)
    found = dict(re.findall(r"^preset (pre_\w+) = ([-+0-9.eE]+)\s*$", text, re.M))
    missing = [name for name in PRESETS if name not in found]
    if missing:
        raise fit.FitFailed(f"the presets run printed no {', '.join(missing)}; see {deck[:-3]}.log")
    out = {name: float(found[name]) for name in PRESETS}
    if not 0 < out["pre_lo"] < out["pre_v"] < out["pre_hi"] < vdd:
        raise fit.FitFailed("presets out of order: " + ", ".join(
            f"{k} {v:.4f} V" for k, v in out.items()))
    print("presets: " + ", ".join(f"{k} {v:.4f} V" for k, v in out.items()), flush=True)
    return out


def unreached(points):
    """Range-edge modes with no lock point in any band."""
    have = {(p["n"], p["fref"]) for p in points}
    return [m for m in RANGE_EDGE_MODES if m not in have]
