#!/usr/bin/env python3
# Relock sweep and cold start on the fitted model

import os
import pickle
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402
import loopgain  # noqa: E402
import mdll  # noqa: E402
import measure  # noqa: E402

RTL = os.path.join(ROOT, "rtl", "redmul_ctrl.sv")
GLUE = os.path.join(ROOT, "model", "ctrl_cosim.sv")

SEGMENT = 162
INTERMEDIATE = 100
START = 170
SETTLED = 10
BIAS_SHORT = 16
BIAS_PRODUCT = 1024
COLD_FREF = 100e6
COLD_N = 5
COLD_CYCLES = BIAS_PRODUCT + 200
TMAX = 50e-12
T0 = mdll.T0
T_EN = 1e-9
SAVE = ("refd_p", "fb_an", "en_ref_p", "vctrl", "lock_p", "code_p", "exit_p")

# The mode table's range-edge pairs, visited so that most changes jump between 250 and 500 MHz
TOUR = [(10, 25e6), (5, 100e6), (4, 62.5e6), (20, 25e6), (8, 31.25e6), (16, 31.25e6),
        (5, 50e6), (8, 62.5e6), (4, 100e6), (10, 50e6), (16, 25e6), (10, 25e6)]


# A MODE write followed by a reference change after each of these gaps (us)
WRITE_GAPS = ((0.5, 1.5, 3.0), (1.0, 2.0, 4.0))
WRITE_LOW, WRITE_HIGH = (4, 62.5e6), (5, 100e6)

# Reference cycles from a MODE write at N = 8 or 10 into the pass it starts, by the state the
# reference change lands in: PRESET 0-7, SEARCH 8-19, BRACKET 20-43 (pre_lo, pre_v, pre_hi),
# RECENTER 44-51, TRACK from 52
PASS_POINTS = (("PRESET", 4), ("SEARCH", 14), ("BRACKET at pre_lo", 24), ("BRACKET at pre_v", 32),
               ("BRACKET at pre_hi", 40), ("RECENTER, just after BRACKET", 46), ("TRACK", 58))
PASS_HIGH, PASS_LOW = (10, 50e6), (8, 31.25e6)

# Targets near a band's ends and the small reference change made just after BRACKET
BAND_END_STEPS = (("pre_hi", 0.98, 1.04), ("pre_lo", 1.02, 0.96))


class RelockFailed(RuntimeError):
    """A relock run could not be simulated or read."""


PRESET_KEEP = {"xbias", "xreg", "xlpf", "xcp"}
# BRACKET's own steps: pre_v, pre_lo, pre_v, pre_hi and back to pre_v
PRESET_STEPS = ((0, 1), (1, 0), (0, 1), (1, 1), (0, 1))
PRESET_FIRST = 400e-9
PRESET_HOLD = 250e-9
PRESET_TOL = 1e-3


def preset_wave(vdd):
    """PWL of preset0 and preset1 through PRESET_STEPS."""
    pts0, pts1 = [(0.0, 0.0)], [(0.0, vdd)]
    t = PRESET_FIRST
    last = (0, 1)
    for code in PRESET_STEPS[1:]:
        for pts, old, new in ((pts0, last[0], code[0]), (pts1, last[1], code[1])):
            pts += [(t, old * vdd), (t + 50e-12, new * vdd)]
        last = code
        t += PRESET_HOLD
    text = ["PWL(" + " ".join(f"{a:.6e} {b:.4g}" for a, b in p) + ")" for p in (pts0, pts1)]
    return text, t


def settle_tau(t, v, t_step, t_end, tol=PRESET_TOL):
    """Time constant that settles the step at t_step to tol in the time the transistors took:
    (t_settle, tau, step size). The final value is the mean of the last 5% of the step."""
    sel = (t >= t_step) & (t <= t_end)
    if np.count_nonzero(sel) < 10:
        raise ValueError(f"too few points in the preset step at {t_step:.3e} s")
    ts, vs = t[sel], v[sel]
    final = float(np.mean(vs[ts >= t_end - 0.05 * (t_end - t_step)]))
    size = abs(float(vs[0]) - final)
    if size <= 2 * tol:
        raise ValueError(f"the preset step at {t_step:.3e} s moved vctrl only {size * 1e3:.2f} mV")
    out = np.flatnonzero(np.abs(vs - final) > tol)
    t_settle = float(ts[out[-1]] - t_step)
    if ts[out[-1]] >= t_end - 0.1 * (t_end - t_step):
        raise ValueError(f"the preset step at {t_step:.3e} s did not settle to "
                         f"{tol * 1e3:g} mV in {(t_end - t_step) * 1e9:.0f} ns")
    return t_settle, t_settle / np.log(size / tol), size


def fit_preset(work, c_loop):
    """Preset switch resistance of the model: the transistor bias, regulator, filter and pump
    stepped through the presets; the slowest step's settling to 1 mV sets rpre."""
    vdd = float(fit.env("SIGNOFF_VDD"))
    src = open(fit.ip_file(work, "redmul_ana")).read().lower().splitlines()
    drop = {ln.split()[0] for ln in src if ln[:1] == "x" and ln.split()[0] not in PRESET_KEEP}
    top = fit.top_variant(work, "redmul_preset", drop, ["vctrl"])
    folder = os.path.join(os.path.abspath(work), "preset")
    os.makedirs(folder, exist_ok=True)
    codes = {"band0": 0, "band1": 0, "nsel0": 0, "nsel1": 0, "nsel2": 0, "icp0": 0, "icp1": 0,
             "icp2": 0, "icp3": 0, "icp4": 0, "en": 1, "cp_en": 0}
    (w0, w1), tstop = preset_wave(vdd)
    lines = ["* Preset steps through the filter"] + fit.includes(top)
    lines += [f"Vdd vdd 0 {vdd}"] + fit.code_sources(codes, vdd)
    lines += [f"Vp0 preset0_s 0 {w0}", "Rp0 preset0_s preset0 200",
              f"Vp1 preset1_s 0 {w1}", "Rp1 preset1_s preset1 200",
              "Rrefin ref_in 0 1k", "Cup up 0 30f", "Cdn dn 0 30f"]
    lines.append(fit.dut_line(work, "redmul_preset", ["vctrl"]))
    wr = os.path.join(folder, "preset.txt")
    lines += fit.control("v(vctrl)", wr, tstop, 0.5e-9)
    deck_path = os.path.join(folder, "preset.sp")
    with open(deck_path, "w") as out:
        out.write("\n".join(lines) + "\n")
    fit.ngspice(deck_path, deck_path[:-3] + ".log")
    d = measure.read_wrdata(wr)
    worst = None
    for k in range(1, len(PRESET_STEPS)):
        t_step = PRESET_FIRST + (k - 1) * PRESET_HOLD
        ts, tau, size = settle_tau(d["time"], d["vctrl"], t_step, t_step + PRESET_HOLD)
        print(f"relock: preset step {k}: {size * 1e3:.0f} mV settled to 1 mV in "
              f"{ts * 1e9:.1f} ns (transistors), time constant {tau * 1e9:.1f} ns", flush=True)
        worst = tau if worst is None else max(worst, tau)
    rpre = worst / c_loop
    print(f"relock: model preset switch {rpre:.0f} ohm on {c_loop * 1e12:.2f} pF", flush=True)
    return rpre


def condition_header(work, name, vdd, temp):
    """The corner's header at another supply and temperature."""
    text = open(fit.env("SIGNOFF_HEADER")).read()
    text, n_temp = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.M)
    text, n_vdd = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text, flags=re.M)
    if n_temp != 1 or n_vdd != 1:
        raise RelockFailed("the corner's header has no single .temp and .param vdd line")
    path = os.path.join(os.path.abspath(work), f"header_{name}.spice")
    with open(path, "w") as out:
        out.write(text)
    return path


def ring_at(work, band, vctrl, d_guess, condition):
    """Half period of the free-running transistor ring in one band at vctrl, at a condition
    (name, vdd, temp) of the corner."""
    name, vdd, temp = condition
    vdd_corner = fit.env("SIGNOFF_VDD")
    top = fit.top_variant(work, "redmul_ring", fit.RING_DROP, fit.RING_PORTS)
    tstop = fit.RING_SETTLE + 2 * d_guess * 1.6 * (fit.RING_PERIODS + 2) + 0.5e-9
    tmax = min(max(d_guess / 25, 10e-12), 50e-12)
    deck_path, wr = fit.ring_deck(work, top, band, vctrl, tstop, tmax)
    header = condition_header(work, name, vdd, temp)
    text = open(deck_path).read().replace(f".include {fit.env('SIGNOFF_HEADER')}\n",
                                          f".include {header}\n")
    # every supply and logic level of the deck moves with the supply
    text = re.sub(rf"(?<=\s){re.escape(vdd_corner)}(?=[\s)]|$)", f"{vdd:g}", text, flags=re.M)
    deck_path = deck_path[:-3] + f"_{name}.sp"
    wr_new = wr[:-4] + f"_{name}.txt"
    text = text.replace(wr, wr_new)
    with open(deck_path, "w") as out:
        out.write(text)
    fit.ngspice(deck_path, deck_path[:-3] + ".log")
    d, _ = fit.ring_half_period(wr_new, tstop)
    if d is None:
        raise RelockFailed(f"the transistor ring stopped in band {band} at {vctrl:.3f} V, {name}")
    return d


DRIFT_N = 5
DRIFT_FREF = 100e6
DRIFT_RATE = 5e-4
DRIFT_HOLD = SEGMENT
DRIFT_ENDS = ((1.71, 125.0), (1.89, -40.0))


def drift_chains(work, f, presets, workers=2):
    """Two chains that calibrate at one supply and temperature end and drift to the other.

    The ring's half period at the two ends, as a ratio to the corner's, is taken from the
    transistor ring at the lock point of 500 MHz from 100 MHz. The model's ring is the
    corner's, so the drift is applied as the same ratio on the reference period, which moves
    the lock point as the line's drift would."""
    vdd = f["vdd"]
    target = 1 / (2 * DRIFT_N * DRIFT_FREF)
    picks = [(abs(v - presets["pre_v"]), b, v) for b in fit.BANDS
             for v in [fit.vctrl_for(f["line"][b], target)] if v is not None]
    if not picks:
        raise RelockFailed(f"no band of the fit reaches {DRIFT_N * DRIFT_FREF / 1e6:g} MHz")
    _, band, v0 = min(picks)
    (v_hot, t_hot), (v_cold, t_cold) = DRIFT_ENDS
    ends = [("hot", v_hot, t_hot), ("cold", v_cold, t_cold), ("nominal", vdd, None)]
    temp0 = re.search(r"^\.temp\s+(\S+)", open(fit.env("SIGNOFF_HEADER")).read(), re.M)
    ends[2] = ("nominal", vdd, float(temp0.group(1)) if temp0 else 27.0)
    with ThreadPoolExecutor(max_workers=min(workers, 2)) as pool:
        d = list(pool.map(lambda c: ring_at(work, band, v0, target, c), ends))
    ratio = {ends[k][0]: d[k] / d[2] for k in range(2)}
    where = {name: f"{v:.3f} V and {temp:g} C" for name, v, temp in ends[:2]}
    for k in range(2):
        print(f"relock: drift: band {band} at {v0:.3f} V, {ends[k][1]:.3f} V and "
              f"{ends[k][2]:g} C: D = {d[k] * 1e12:.1f} ps, x{ratio[ends[k][0]]:.4f} of "
              f"{d[2] * 1e12:.1f} ps at the corner (transistors)", flush=True)
    out = {}
    for name, a, b in (("drift_hot_to_cold", "hot", "cold"), ("drift_cold_to_hot", "cold", "hot")):
        f_a, f_b = DRIFT_FREF * ratio[a], DRIFT_FREF * ratio[b]
        cycles = int(np.ceil(abs(np.log(f_b / f_a)) / DRIFT_RATE))
        steps = [step(f"calibrated at {where[a]}", DRIFT_N, f_a, cycles=START, counted=False)]
        steps += [step("drift", DRIFT_N, f_a * (f_b / f_a) ** ((k + 1) / cycles), cycles=1,
                       counted=False, write=False, quiet=True) for k in range(cycles)]
        steps.append(step(f"after {cycles} cycles of drift, held at {where[b]}", DRIFT_N, f_b,
                          cycles=DRIFT_HOLD, write=False))
        out[name] = steps
    return out


def fref_range(n):
    """Reference range of N in the mode table (Hz)."""
    return max(25e6, 250e6 / n), min(100e6, 500e6 / n)


def mode_for(target):
    """(N, fref) of the mode table that makes target (Hz) from the highest reference, or None
    outside every mode."""
    for n in sorted(mdll.NSEL):
        lo, hi = fref_range(n)
        if lo * (1 - 1e-9) <= target / n <= hi * (1 + 1e-9):
            return n, target / n
    return None


def boundary_targets(line, presets):
    """Band-boundary targets in the mode table: 0.95x each band's floor (its frequency at
    pre_lo, the lowest the logic brackets) and 1.05x its frequency at each preset."""
    out = []
    for band in fit.BANDS:
        f_at = {k: 1 / (2 * fit.half_period(line[band], v)) for k, v in presets.items()}
        out.append((f"band {band} floor x0.95", 0.95 * f_at["pre_lo"]))
        for k in ("pre_lo", "pre_v", "pre_hi"):
            out.append((f"band {band} {k} x1.05", 1.05 * f_at[k]))
    return [(label, f) for label, f in out if 250e6 * (1 - 1e-9) <= f <= 500e6 * (1 + 1e-9)]


def step(label, n, fref, cycles=SEGMENT, counted=True, write=True, quiet=False):
    return {"label": label, "n": n, "fref": fref, "cycles": cycles, "counted": counted,
            "write": write, "quiet": quiet}


def after_write(label, first, second, cycles):
    """A MODE write (first: N, reference) held for cycles, then the reference changed to
    second's with no write; the relock is counted from the reference change."""
    n, f_first = first
    return [step(f"N = {n} written at {f_first / 1e6:g} MHz", n, f_first, cycles=cycles,
                 counted=False),
            step(f"{label}: reference to {second / 1e6:g} MHz", n, second, write=False)]


def write_gap_chains():
    """MODE written, then the reference moved after each gap, between 250 MHz (N = 4 at
    62.5 MHz) and 500 MHz (N = 5 at 100 MHz) in both directions."""
    out = {}
    for k, gaps in enumerate(WRITE_GAPS):
        here = WRITE_LOW if k == 0 else WRITE_HIGH
        steps = [step("start", *here, cycles=START, counted=False)]
        for gap in gaps:
            there = WRITE_HIGH if here == WRITE_LOW else WRITE_LOW
            cycles = max(1, int(round(gap * 1e-6 * here[1])))
            steps += after_write(f"{gap:g} us after the write", (there[0], here[1]), there[1],
                                 cycles)
            here = there
        out[f"write_gap_{'ab'[k]}"] = steps
    return out


def pass_chains():
    """A MODE write that starts a pass, then a reference change landing in each state of it,
    in both directions between 500 MHz (N = 10 at 50 MHz) and 250 MHz (N = 8 at 31.25 MHz)."""
    out = {}
    for k, origin in enumerate((PASS_HIGH, PASS_LOW)):
        here = origin
        steps = [step("start", *here, cycles=START, counted=False)]
        for state, offset in PASS_POINTS:
            there = PASS_LOW if here == PASS_HIGH else PASS_HIGH
            steps += after_write(f"change in {state}, {offset} cycles after the write",
                                 (there[0], here[1]), there[1], offset)
            here = there
        out[f"pass_{'ab'[k]}"] = steps
    return out


def band_end_targets(line, presets):
    """(label, target, change, ratios): a target near a band's frequency at pre_hi or pre_lo,
    a change of a few percent past it, and the ratios of 8 or more (whose BRACKET always takes
    24 cycles) that make both."""
    out = []
    for band in fit.BANDS:
        for key, near, change in BAND_END_STEPS:
            target = near / (2 * fit.half_period(line[band], presets[key]))
            ratios = []
            for n in (8, 10, 16, 20):
                lo, hi = fref_range(n)
                if all(lo * (1 - 1e-9) <= f / n <= hi * (1 + 1e-9)
                       for f in (target, target * change)):
                    ratios.append(n)
            if ratios:
                out.append((f"band {band} {key} x{near:g}, then x{change:g}", target, change,
                            ratios))
    return out


def band_end_chain(line, presets):
    """The band-end targets in turn, each written at a ratio other than the last one's, so
    that the write starts a pass, and its reference changed as RECENTER begins."""
    picks = band_end_targets(line, presets)
    if not picks:
        return {}
    start = mode_for(picks[0][1])
    steps = [step("start", *start, cycles=START, counted=False)]
    n = start[0]
    for label, target, change, ratios in picks:
        other = [r for r in ratios if r != n]
        if not other:
            continue
        n = other[0]
        steps += after_write(f"{label} ({target / 1e6:.1f} to {target * change / 1e6:.1f} MHz),"
                             f" just after BRACKET", (n, target / n), target * change / n,
                             PASS_POINTS[5][1])
    return {"band_end": steps}


def chains(line, presets):
    """Every relock chain: a start, then changes each held for its own number of cycles."""
    out = {}

    # range-edge modes, both N and reference changed together
    half = len(TOUR) // 2
    for name, part in (("tour_a", TOUR[:half + 1]), ("tour_b", TOUR[half:])):
        steps = [step("start", *part[0], cycles=START, counted=False)]
        steps += [step(f"to N = {n} at {fr / 1e6:g} MHz", n, fr) for n, fr in part[1:]]
        out[name] = steps

    # reference doubled with no register write, then N and the reference changed apart in
    # both orders, counted from the second change
    out["doubling"] = [
        step("start", 5, 50e6, cycles=START, counted=False),
        step("reference doubled to 100 MHz at N = 5", 5, 100e6, write=False),
        step("to N = 8 at 31.25 MHz", 8, 31.25e6),
        step("reference doubled to 62.5 MHz at N = 8", 8, 62.5e6, write=False),
        step("to N = 10 at 25 MHz", 10, 25e6),
        step("reference doubled to 50 MHz at N = 10", 10, 50e6, write=False),
        step("to N = 4 at 100 MHz", 4, 100e6),
        step("N = 20 written, reference still 100 MHz", 20, 100e6, cycles=INTERMEDIATE,
             counted=False),
        step("reference to 25 MHz after N", 20, 25e6, write=False),
        step("reference to 100 MHz, N still 20", 20, 100e6, cycles=INTERMEDIATE,
             counted=False, write=False),
        step("N = 4 written after the reference", 4, 100e6)]

    # band-boundary targets, visited in turn and then the other way round, each at the
    # highest reference that makes it, which costs the fewest simulated nanoseconds
    picks = []
    for label, f in boundary_targets(line, presets):
        m = mode_for(f)
        if m is not None:
            picks.append((label, f, m))
    for name, seq in (("boundary_up", picks), ("boundary_down", picks[::-1])):
        if not seq:
            continue
        first = seq[-1][2]
        steps = [step("start", first[0], first[1], cycles=START, counted=False)]
        for label, f, (n, fr) in seq:
            steps.append(step(f"{label}: {f / 1e6:.1f} MHz as N = {n} at {fr / 1e6:.3f} MHz",
                              n, fr))
        out[name] = steps

    # register writes, then reference changes at several gaps and in each state of a pass
    out.update(write_gap_chains())
    out.update(pass_chains())
    out.update(band_end_chain(line, presets))
    return out


def timeline(steps, duty=0.5):
    """Reference edges of a chain and the time each step begins (its first edge)."""
    edges, starts = [], []
    t = T0
    for s in steps:
        starts.append(t)
        for _ in range(s["cycles"]):
            edges.append((t, t + duty / s["fref"]))
            t += 1 / s["fref"]
    edges.append((t, t + duty / steps[-1]["fref"]))
    return edges, starts


def mode_pwl(steps, starts, vdd):
    """PWL of each mode node: the step's N code, set a quarter period before its first edge."""
    bits = []
    for s in steps:
        bits.append(mdll.NSEL[s["n"]] if s["write"] else None)
    out = []
    for b in range(3):
        pts = []
        level = None
        for s, t, code in zip(steps, starts, bits):
            if code is None:
                continue
            v = vdd if code >> b & 1 else 0.0
            if level is None:
                pts.append((0.0, v))
            elif v != level:
                tc = t - 0.25 / s["fref"]
                pts += [(tc, level), (tc + 20e-12, v)]
            level = v
        out.append("PWL(" + " ".join(f"{t:.9e} {v:.4g}" for t, v in pts) + ")")
    return out


def compile_logic(folder, bias_cycles):
    vvp = os.path.join(folder, f"ctrl_{bias_cycles}.vvp")
    cmd = ["iverilog", "-g2012", "-s", "ctrl_cosim", "-P", f"ctrl_cosim.BIAS_CYCLES={bias_cycles}",
           "-o", vvp, GLUE, RTL]
    run = subprocess.run(cmd, capture_output=True, text=True)
    if run.returncode != 0:
        raise RelockFailed(f"iverilog exited {run.returncode}: {run.stderr.strip()}")
    return vvp


def deck(folder, params, presets, steps, vvp, tmax=TMAX, extra=()):
    """Top deck of one chain: the fitted loop of mdll.cir with the logic through d_cosim."""
    vdd = params["vdd"]
    edges, starts = timeline(steps)
    tstop = edges[-1][0] + 0.5 / steps[-1]["fref"]
    p = dict(params)
    p.update({f"set_{k}": v for k, v in presets.items()})
    lines = [f"* Relock chain, {len(steps) - 1} changes"]
    lines += [f".param {k} = {v:.9g}" for k, v in sorted(p.items())]
    for name in ("divider.cir", "detector.cir", "mdll.cir"):
        lines.append(f".include {os.path.join(ROOT, 'model', name)}")
    lines.append(f"Vref ref_src 0 PWL({mdll.pwl(edges, vdd)})")

    # enable and the register's N code
    # Pulse en before its rise: Icarus resets the logic on a falling edge of en, and a level
    # that is low from the first time point gives none, which leaves MODE unknown
    lines.append(f"Ven en_s 0 PWL(0 0 0.2n 0 0.22n {vdd} 0.5n {vdd} 0.52n 0 "
                 f"{T_EN:.4e} 0 {T_EN + 20e-12:.4e} {vdd})")
    for b, text in enumerate(mode_pwl(steps, starts, vdd)):
        lines.append(f"Vmode{b} mode{b}_s 0 {text}")
    lines.append("a_scn [en_s mode2_s mode1_s mode0_s] [en mode2 mode1 mode0] to_dig")

    # logic
    lines += ["a_logic [refd en slow_q lag_q far_q win mode2 mode1 mode0]",
              "+ [preset1 preset0 cp_en band1_q band0_q nsel2_q nsel1_q nsel0_q",
              "+  icp4_q icp3_q icp2_q icp1_q icp0_q lock lol cal_fail state1 state0",
              "+  early_exit] ctrl",
              f'.model ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"]',
              "a_codes [band0_q band1_q nsel0_q nsel1_q nsel2_q icp0_q icp1_q icp2_q icp3_q icp4_q",
              "+  cp_en preset1 preset0 lock early_exit]",
              "+ [band0 band1 nsel0 nsel1 nsel2 icp0 icp1 icp2 icp3 icp4 en_a p1 p0 lock_p exit_p]",
              "+ to_ana"]

    # preset select: 01 pre_lo, 10 pre_v, 11 pre_hi, 00 released
    h = vdd / 2
    lines += [f"Bpre_sel pre_v 0 v = v(p1) > {h} ? (v(p0) > {h} ? {{set_pre_hi}} : {{set_pre_v}})"
              f" : {{set_pre_lo}}",
              f"Bpre_on pre_a 0 v = (v(p1) > {h} || v(p0) > {h}) ? {vdd} : 0"]
    # band and icp as one probe, 100 band + icp
    icp = " + ".join(f"{1 << k} * v(icp{k})" for k in range(5))
    lines.append(f"Bcode code_p 0 v = (100 * (v(band0) + 2 * v(band1)) + {icp}) / {vdd}")
    lines += list(extra)
    lines.append(f".ic v(vctrl) = {presets['pre_v']:.6f}")
    lines.append(".option method=gear")
    raw = os.path.join(folder, "run.raw")
    save = " ".join(f"v({v})" for v in SAVE)
    lines += [f".tran 1p {tstop:.6e} 0 {tmax:.3e} uic", ".control",
              f"pre_osdi {ROOT}/build/osdi/ring.osdi", f"pre_osdi {ROOT}/build/osdi/pump.osdi",
              "set num_threads=1", "set filetype=binary", f"save {save}", "run",
              f"write {raw} {save}", "quit", ".endc", ".end"]
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")
    return path, raw, starts, tstop


def read_raw(path):
    """Vectors of an ngspice binary raw file of one real transient plot, by name (v(x) as x)."""
    try:
        blob = open(path, "rb").read()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such raw file") from None
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise ValueError(f"{path}: not a binary raw file (no 'Binary:' line)")
    header = blob[:mark].decode("ascii", "replace")
    nvar = re.search(r"^No\. Variables:\s*(\d+)", header, re.M)
    npts = re.search(r"^No\. Points:\s*(\d+)", header, re.M)
    flags = re.search(r"^Flags:\s*(\S+)", header, re.M)
    if not nvar or not npts:
        raise ValueError(f"{path}: header gives no variable or point count")
    if flags and flags.group(1).lower() != "real":
        raise ValueError(f"{path}: flags '{flags.group(1)}', only real data is read")
    nvar, npts = int(nvar.group(1)), int(npts.group(1))
    body = header.split("Variables:", 1)
    names = []
    if len(body) == 2:
        for line in body[1].splitlines():
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
    if len(names) != nvar:
        raise ValueError(f"{path}: header lists {len(names)} variables, not {nvar}")
    data = np.frombuffer(blob, dtype="<f8", offset=mark + len(b"Binary:\n"))
    if data.size < nvar * npts:
        raise ValueError(f"{path}: {data.size} values, {nvar * npts} expected")
    data = data[:nvar * npts].reshape(npts, nvar)
    out = {}
    for j, name in enumerate(names):
        m = re.fullmatch(r"v\(([^,()]+)\)", name)
        out[m.group(1) if m else name] = data[:, j].copy()
    if "time" not in out:
        raise ValueError(f"{path}: no time vector")
    # drop the first of two equal time points, which ngspice writes at some breakpoints
    dt = np.diff(out["time"])
    if npts < 2 or np.any(dt < 0):
        raise ValueError(f"{path}: time falls")
    keep = np.append(dt > 0, True)
    return {k: v[keep] for k, v in out.items()}


def relock_cycles(fb_fall, ref_rise, entered, t0, t1, n):
    """Reference cycles from t0 to the first cycle from which SETTLED cycles in a row pass the
    lock test (measure.lock_cycles) and every later cycle before t1 still holds N periods in
    one reference period, counting every reference edge from the one at t0. Returns
    (cycles, None) or (None, reason)."""
    rise = ref_rise[(ref_rise >= t0 - 1e-12) & (ref_rise < t1 - 1e-12)]
    e = entered[(entered >= t0 - 1e-12) & (entered < t1 - 1e-12)]
    a = fb_fall

    # Keep the entered edges after the last one with no output edge before the next
    j = np.searchsorted(a, e, side="right")
    if e.size and j[-1] >= a.size:
        e, j = e[:-1], j[:-1]
    gap = np.flatnonzero(np.diff(j) == 0)
    if gap.size:
        e = e[gap[-1] + 1:]
    if e.size < SETTLED + 1:
        return None, f"{e.size} reference edges entered the ring"
    inj = measure.injected_edges(a, e)
    cyc = measure.ref_cycles(a, inj, n)
    refs = measure.ref_periods(ref_rise, e)
    counts = np.where(refs == 1, cyc["count"], 0)
    errs = cyc["err"]

    # Take the test on a window of SETTLED cycles, not on every cycle to the segment's end:
    # the model's error has single-cycle outliers of 5-10 ps at its 50 ps step, and the last
    # of them would set the count
    bad = np.flatnonzero((counts != n) | np.isnan(errs))
    first = int(bad[-1]) + 1 if bad.size else 0
    why = None
    for k in range(first, counts.size - SETTLED + 1):
        try:
            measure.lock_cycles(counts[k:k + SETTLED], errs[k:k + SETTLED], n)
        except measure.NoLock as no:
            why = why or str(no)
            continue
        return int(np.searchsorted(rise, e[k] - 1e-12)), None
    if counts.size - first < SETTLED:
        k = int(bad[-1])
        return None, (f"cycle {k} of {counts.size} had {int(counts[k])} periods over "
                      f"{int(refs[k])} reference periods")
    tail = errs[-SETTLED:]
    return None, (f"no {SETTLED} cycles in a row within 5 ps of their mean; the last "
                  f"{SETTLED} spread {np.ptp(tail) * 1e12:.1f} ps")


def judge(d, vdd, steps, starts, tstop):
    """Per step: relock cycles or the reason there was none, the cycle the logic's LOCKED rose
    (None if it did not) and the falls of LOCKED since the last step that is not quiet. A
    quiet step gives None."""
    t = d["time"]
    h = vdd / 2
    fb_fall = measure.edges(t, d["fb_an"], h, "fall")
    ref_rise = measure.edges(t, d["refd_p"], h, "rise")
    entered = ref_rise[measure.sample(t, d["en_ref_p"], ref_rise) >= h]
    lock_rise = measure.edges(t, d["lock_p"], h, "rise")
    lock_fall = measure.edges(t, d["lock_p"], h, "fall")
    exit_rise = measure.edges(t, d["exit_p"], h, "rise")
    out = []
    since = T_EN
    for i, s in enumerate(steps):
        t0 = starts[i] if i else T_EN
        t1 = min(starts[i + 1] if i + 1 < len(steps) else tstop, float(t[-1]))
        if s["quiet"]:
            out.append(None)
            continue
        k, why = relock_cycles(fb_fall, ref_rise, entered, t0, t1, s["n"])
        flag = lock_rise[(lock_rise > t0) & (lock_rise < t1)]
        rise = ref_rise[(ref_rise >= t0 - 1e-12) & (ref_rise < t1)]
        k_flag = int(np.searchsorted(rise, flag[0])) if flag.size else None
        falls = int(np.count_nonzero((lock_fall > since) & (lock_fall < t1)))
        exits = int(np.count_nonzero((exit_rise > since) & (exit_rise < t1)))
        since = t1
        # read the codes half a reference period before the next change is written
        t_end = t1 - 0.5 / s["fref"]
        code = int(round(float(measure.sample(t, d["code_p"], [t_end])[0])))
        out.append({"cycles": k, "why": why, "lock_flag": k_flag, "lock_falls": falls,
                    "exits": exits,
                    "vctrl_end": float(measure.sample(t, d["vctrl"], [t_end])[0]),
                    "band": code // 100, "icp": code % 100})
    return out


def run_chain(work, name, steps, params, presets, vvp, tmax=TMAX, extra=(), gain=None):
    folder = os.path.join(work, "relock", name)
    os.makedirs(folder, exist_ok=True)
    path, raw, starts, tstop = deck(folder, params, presets, steps, vvp, tmax, extra)
    if os.path.exists(raw):
        os.remove(raw)
    print(f"relock: {name}: {sum(not s['quiet'] for s in steps) - 1} changes, "
          f"{tstop * 1e6:.2f} us", flush=True)
    try:
        d, cpu = simulate(path, raw, tstop)
    except mdll.RunFailed as e:
        raise RelockFailed(f"{name}: {e}") from None
    results = judge(d, params["vdd"], steps, starts, tstop)
    for s, r in zip(steps, results):
        if r is None:
            continue
        got = f"relocked in {r['cycles']} cycles" if r["cycles"] is not None else \
            f"no relock: {r['why']}"
        flag = f"LOCKED at {r['lock_flag']}" if r["lock_flag"] is not None else "no LOCKED"
        if r["lock_falls"]:
            flag += f", LOCKED fell {r['lock_falls']} times"
        if r["exits"]:
            flag += f", TRACK's early exit {r['exits']} times"
        where = f"band {r['band']}, icp {r['icp']}, vctrl {r['vctrl_end']:.3f} V"
        if gain is not None and r["icp"]:
            where += f", g {gain(s['n'], r['band'], r['icp'], r['vctrl_end']):.3f}"
        print(f"relock: {name}: {s['label']}: {got}; {flag}; {where}"
              + ("" if s["counted"] else " (not counted)"), flush=True)
    print(f"relock: {name}: {cpu:.0f} CPU-s", flush=True)
    os.remove(raw)
    return results, cpu


def simulate(path, raw, tstop):
    """Run one deck; returns (vectors, CPU seconds). A failed run raises mdll.RunFailed."""
    log = path[:-3] + ".log"

    # Take this child's own CPU time: other chains run at the same time
    with open(log, "w") as out:
        proc = subprocess.Popen(["ngspice", "-b", path], stdout=out, stderr=subprocess.STDOUT,
                                cwd=os.path.dirname(path))
        _, status, usage = os.wait4(proc.pid, 0)
    rc = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = open(log).read()
    if rc != 0 or "Error" in text or "Timestep too small" in text:
        raise mdll.RunFailed(f"ngspice failed (rc {rc}); see {log}")
    try:
        d = read_raw(raw)
    except ValueError as e:
        raise mdll.RunFailed(str(e)) from None
    if d["time"][-1] < tstop * 0.999:
        raise mdll.RunFailed(f"the run ended at {d['time'][-1]:.4e} s of {tstop:.4e} s; see {log}")
    return d, cpu


def _whole(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
        raise ValueError(f"{what} is {value!r}, not a count")
    return int(value)


def sweep_figures(counted):
    """relock_runs, relock_missed and relock_cycles_max of the counted changes, each
    (chain, step, result). A change with no relock counts as its whole segment, which is longer
    than the limit."""
    if not counted:
        raise ValueError("no counted change to judge")
    worst = None
    missed = 0
    for name, s, r in counted:
        segment = _whole(s.get("cycles"), f"{name}: {s.get('label')}: segment")
        if segment == 0:
            raise ValueError(f"{name}: {s.get('label')}: a segment of no cycles")
        got = r.get("cycles") if isinstance(r, dict) else "no result"
        if got is None:
            missed += 1
            got = segment
        got = _whole(got, f"{name}: {s.get('label')}: relock")
        if got > segment:
            raise ValueError(f"{name}: {s.get('label')}: relock in {got} cycles of a "
                             f"{segment}-cycle segment")
        worst = got if worst is None else max(worst, got)
    return {"relock_runs": len(counted), "relock_missed": missed, "relock_cycles_max": worst}


def exit_figures(results):
    """Early exits of TRACK over every judged step, each (chain, step, result, first), and
    over each chain's first step, a lock from pre_v after BIAS, where the exit must never
    fire."""
    total = at_start = 0
    for name, s, r, first in results:
        n = _whole(r.get("exits") if isinstance(r, dict) else None,
                   f"{name}: {s.get('label')}: early exits")
        total += n
        if first:
            at_start += n
    return {"relock_exits": total, "relock_exits_at_start": at_start}


def bench(work, f, workers, presets=None):
    """Relock sweep and cold start of one corner's fit; prints the figures and returns the
    reasons of any part that could not run. presets are loopgain.fit_presets(work), taken here
    when the caller has not."""
    params = fit.model_params(f)
    if presets is None:
        presets = loopgain.fit_presets(work)

    # Set the model's preset switch from the transistors' preset steps, so that BRACKET's
    # probes see the filter settle as slowly as it does
    params["cp_rpre"] = fit_preset(work, params["c_loop"])
    folder = os.path.join(os.path.abspath(work), "relock")
    os.makedirs(folder, exist_ok=True)
    vvp_short = compile_logic(folder, BIAS_SHORT)
    vvp_cold = compile_logic(folder, BIAS_PRODUCT)
    # MODEL_RELOCK=name,name runs only those chains (cold for the cold start)
    only = os.environ.get("MODEL_RELOCK", "").split(",") if os.environ.get("MODEL_RELOCK") \
        else None
    plan = chains(f["line"], presets)
    failed = []
    if only is None or any(k.startswith("drift") for k in only):
        try:
            plan.update(drift_chains(work, f, presets, workers))
        except (RelockFailed, fit.FitFailed) as e:
            failed.append(f"drift: {e}")
    if only is not None:
        plan = {k: v for k, v in plan.items() if k in only}
    jobs = [(name, steps, vvp_short) for name, steps in plan.items()]
    # the cold start is the longest chain: it goes first, so that it does not end the sweep alone
    if only is None or "cold" in only:
        jobs.insert(0, ("cold", [step(f"cold start, N = {COLD_N} at {COLD_FREF / 1e6:g} MHz",
                                   COLD_N, COLD_FREF, cycles=COLD_CYCLES, counted=False)],
                     vvp_cold))
    print(f"relock: {len(jobs)} chains, "
          f"{sum(s['counted'] for _, st, _ in jobs for s in st)} counted changes, "
          f"{workers} at a time", flush=True)

    def gain(n, band, icp, vctrl):
        up, dn = fit.pump_current(f["pump"], icp, vctrl)
        return 2 * n * fit.kd(f["line"][band], vctrl) * 0.5 * (up + dn) / f["pump"]["c"]

    def one(job):
        name, steps, vvp = job
        try:
            return run_chain(work, name, steps, params, presets, vvp, gain=gain)
        except (RelockFailed, ValueError) as e:
            return e

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, jobs))
    failed += [f"relock {job[0]}: {r}" for job, r in zip(jobs, results)
               if isinstance(r, Exception)]
    counted = []
    judged = []
    drift = []
    cold = None
    for (name, steps, _), r in zip(jobs, results):
        if isinstance(r, Exception):
            continue
        res, _ = r
        judged += [(name, s, x, k == 0) for k, (s, x) in enumerate(zip(steps, res))
                   if x is not None]
        if name == "cold":
            cold = res[0]
            continue
        counted += [(name, s, x) for s, x in zip(steps, res) if s["counted"]]
        if name.startswith("drift"):
            drift.append(res[-1])
    cpu = sum(r[1] for r in results if not isinstance(r, Exception))
    if counted:
        missed = [(name, s) for name, s, x in counted if x["cycles"] is None]
        for name, s in missed:
            print(f"relock: {name}: {s['label']}: no relock within {s['cycles']} cycles",
                  flush=True)
        for key, value in sweep_figures(counted).items():
            print(f"{key} = {value}")
    if judged:
        for key, value in exit_figures(judged).items():
            print(f"{key} = {value}")
    if drift:
        print(f"drift_runs = {len(drift)}")
        print(f"drift_lock_losses = {sum(x['lock_falls'] for x in drift)}")
    if cold is not None:
        if cold["cycles"] is None:
            failed.append(f"cold start: no lock in {COLD_CYCLES} cycles: {cold['why']}")
        else:
            print(f"cold_start_cycles = {cold['cycles']}")
    print(f"relock_cpu_s = {cpu:.0f}", flush=True)
    return failed


def corner_fit(work, corner, workers):
    """This corner's fit. MODEL_FIT names a pickle of an earlier fit of the same tree: it is
    read when it exists and written when it does not, to rerun the sweep without refitting."""
    keep = os.environ.get("MODEL_FIT")
    if keep and os.path.exists(keep):
        with open(keep, "rb") as src:
            f = pickle.load(src)
        if f.get("corner") != corner:
            raise RelockFailed(f"{keep} holds a fit at {f.get('corner')}, not at {corner}")
        print(f"relock: corner {corner}: the fit of {keep}", flush=True)
        return f
    print(f"relock: corner {corner}: fitting the model to this corner's transistor blocks",
          flush=True)
    f = fit.fit_all(work, width=min(workers, 2))
    if keep:
        with open(keep, "wb") as out:
            pickle.dump(f, out)
    return f


def main():
    work = fit.env("SIGNOFF_DIR")
    corner = fit.env("SIGNOFF_CORNER")
    workers = int(os.environ.get("MODEL_WORKERS", 4))
    f = corner_fit(work, corner, workers)
    failed = bench(work, f, workers)
    if failed:
        raise SystemExit("relock: " + "; ".join(failed))


if __name__ == "__main__":
    try:
        main()
    except (fit.FitFailed, RelockFailed, ValueError) as e:
        raise SystemExit(f"relock: {e}")
