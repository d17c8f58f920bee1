# Model fit from the transistor blocks
#
# Usage inside a signoff command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER,
# SIGNOFF_VDD, SIGNOFF_DIR set; every leaf cell in the bench's `cell`):
#
#     import fit
#     f = fit.fit_all(work)                  # transistor runs of this corner, two at a time
#     fit.write_params(f, work + "/params.inc")
#     e = fit.step_errors(work, f, n=10, fref=50e6, band=0, icp=9, step=100e-12,
#                         held=5, after=7)      # model run: err per cycle, seconds
#
# f["line"][band] holds lo, hi and coef of ln D over the live span, the points it was fitted to
# and v_dead, the first vctrl below them where the level shifters lost fb's edges;
# f["window"] the window-path delays (s); f["pump"] the pump's unit current, mismatch, leakage
# and the loop capacitance. Every figure comes from transistor runs of this tree at this corner:
# a run whose deck and inputs equal one finished earlier, in this bench or another, is copied from
# the run store (model/runstore.py), and the bench's log says so.

import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import measure  # noqa: E402

BANDS = (0, 1, 2, 3)
NSEL = {4: 0, 5: 1, 8: 2, 10: 3, 16: 4, 20: 5}
UPPER = ["mux_in", "vcdl", "mux_tap", "inv", "divn", "pd", "refbuf", "refdly", "obuf"]
SAVE = ["xdut.refd", "xdut.a", "xdut.fb", "xdut.en_fb", "xdut.en_ref", "win", "xdut.up",
        "xdut.dn", "xdut.vreg"]

# Ring sweep: vctrl from vdd down in 0.1 V steps to the level shifters' floor, which is then
# narrowed to FLOOR_STEP
VCTRL_STEP = 0.1
FLOOR_STEP = 0.025


class FitFailed(RuntimeError):
    """A transistor run of the fit failed or gave too little to fit."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise FitFailed(f"{name} is not set: run the fit inside a signoff command bench")
    return value


def ngspice(deck, log, shared=False):
    """Run one deck; a failed run, an ngspice error or a cut-short transient raises. A shared
    deck (one that another bench of the same sign-off run may make too) lives one folder below
    the fit's work folder, and an identical finished run is copied from the run store."""
    deck = os.path.abspath(deck)
    if shared:
        import runstore
        roots = [os.path.dirname(os.path.dirname(deck)), os.environ.get("SIGNOFF_DIR"), ROOT]
        return runstore.run(deck, log, lambda: ngspice(deck, log), roots,
                            say=lambda text: print(text, flush=True))
    with open(log, "w") as out:
        rc = subprocess.call(["ngspice", "-b", deck], stdout=out, stderr=subprocess.STDOUT,
                             cwd=os.path.dirname(deck))
    text = open(log).read()
    if rc != 0:
        raise FitFailed(f"ngspice exited {rc}; see {log}")
    for bad in ("Error:", "error:", "Timestep too small", "doAnalyses: TRAN"):
        if bad in text:
            raise FitFailed(f"ngspice reported '{bad}'; see {log}")
    return text


def run_parallel(jobs, width):
    """Run (deck, log) pairs, `width` at a time; raise on the first failure after all end."""
    pending = list(jobs)
    running = []
    failed = []
    while pending or running:
        while pending and len(running) < width:
            deck, log = pending.pop(0)
            out = open(log, "w")
            proc = subprocess.Popen(["ngspice", "-b", deck], stdout=out, stderr=subprocess.STDOUT,
                                    cwd=os.path.dirname(deck))
            running.append((proc, out, deck, log))
        time.sleep(0.2)
        for item in list(running):
            proc, out, deck, log = item
            if proc.poll() is None:
                continue
            out.close()
            running.remove(item)
            text = open(log).read()
            bad = [b for b in ("Error:", "error:", "Timestep too small", "doAnalyses: TRAN")
                   if b in text]
            if proc.returncode != 0 or bad:
                failed.append(log)
            print(f"fit: {os.path.basename(deck)} done", flush=True)
    if failed:
        raise FitFailed("ngspice failed; see " + " ".join(failed))


# Transistor decks

def ip_file(work, block):
    """The block's netlist as this fit first read it: copied once into the work folder, so that
    every run of one fit sees the same blocks."""
    folder = os.path.join(os.path.abspath(work), "ip")
    path = os.path.join(folder, block + ".spice")
    if not os.path.exists(path):
        os.makedirs(folder, exist_ok=True)
        shutil.copyfile(os.path.join(ROOT, "ip", block + ".spice"), path)
    return path


def top_variant(work, name, drop, ports):
    """redmul_ana renamed `name`, without the instances in `drop`, with `ports` added."""
    src = open(ip_file(work, "redmul_ana")).read().splitlines()
    out = []
    in_header = False
    for line in src:
        low = line.lower()
        if low.startswith(".subckt redmul_ana"):
            line = f".subckt {name}" + line[len(".subckt redmul_ana"):]
            in_header = True
        elif in_header and not line.startswith("+"):
            out[-1] += " " + " ".join(ports)
            in_header = False
        if low.split()[:1] and low.split()[0] in drop:
            continue
        if low.startswith(".ends"):
            line = f".ends {name}"
        out.append(line)
    path = os.path.join(work, name + ".spice")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")
    return path


def ana_ports(work):
    """The port list of redmul_ana, as the copied netlist declares it."""
    ports, in_header = [], False
    for line in open(ip_file(work, "redmul_ana")):
        low = line.strip()
        if low.lower().startswith(".subckt redmul_ana"):
            ports += low.split()[2:]
            in_header = True
        elif in_header and low.startswith("+"):
            ports += low[1:].split()
        elif in_header:
            break
    if not ports:
        raise FitFailed("ip/redmul_ana.spice declares no ports")
    return ports


def dut_line(work, name, extra):
    """The bench's instance of a redmul_ana variant: every port on the bench net of its name."""
    ports = ["0" if p == "vss" else p for p in ana_ports(work)]
    return "Xdut " + " ".join(ports + list(extra)) + " " + name


def with_presets(work, codes):
    """codes, with every preset select of redmul_ana released (0) unless set."""
    out = dict(codes)
    out.pop("preset", None)
    for p in ana_ports(work):
        if p.startswith("preset") and p not in out:
            out[p] = 0
    return out


def includes(top):
    lines = [f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}"]
    work = os.path.dirname(top)
    lines += [f".include {ip_file(work, b)}" for b in UPPER]
    lines.append(f".include {top}")
    lines.append(f".include {env('PDK_ROOT')}/sky130A/libs.ref/sky130_fd_sc_hd/spice/"
                 "sky130_fd_sc_hd.spice")
    return lines


def code_sources(codes, vdd):
    # held logic codes: a CMOS output of the logic, its rail through 200 ohm
    lines = []
    for node, bit in codes.items():
        lines.append(f"V{node} {node}_s 0 {vdd if bit else 0}")
        lines.append(f"R{node} {node}_s {node} 200")
    return lines


def control(save, wrfile, tstop, tmax):
    return [".option method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-15",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "set numdgt=15", f"save {save}", f"tran 1p {tstop:.6e} 0 {tmax:.3e}",
            f"wrdata {wrfile} {save}", "quit", ".endc", ".end"]


# Free-running ring: the IP without divider, filter, pump and output buffer, en_fb high.
RING_DROP = {"xdivn", "xlpf", "xcp", "xobuf", "xrefbuf"}
RING_PORTS = ["vctrl", "en_fb", "en_ref", "refd", "up", "dn"]
RING_SHIFTED = ["xdut.fbv", "xdut.osc", "xdut.e1v"]
RING_SAVE = ["xdut.fb", "xdut.vreg"] + RING_SHIFTED
RING_SETTLE = 1e-9
RING_PERIODS = 3
RING_DEAD_AFTER = 60e-9


def ring_deck(work, top, band, vctrl, tstop, tmax):
    vdd = float(env("SIGNOFF_VDD"))
    name = f"ring_b{band}_{vctrl:.3f}"
    codes = {"band0": band & 1, "band1": band >> 1 & 1, "nsel0": 0, "nsel1": 0, "nsel2": 0,
             "icp0": 0, "icp1": 0, "icp2": 0, "icp3": 0, "icp4": 0,
             "en": 1, "preset": 0, "cp_en": 0, "en_ref": 0, "refd": 0, "win": 0}
    lines = [f"* Free-running ring, band {band}, vctrl {vctrl:.3f} V"] + includes(top)
    lines += [f"Vdd vdd 0 {vdd}", f"Vddl vddl 0 {vdd}"]
    lines += code_sources(with_presets(work, codes), vdd)
    lines += [f"Vvc vctrl_s 0 {vctrl:.4f}", "Rvc vctrl_s vctrl 10", "Cvc vctrl 0 1p",
              f"Venfb en_fb_s 0 PWL(0 0 0.5n 0 0.55n {vdd})", "Renfb en_fb_s en_fb 200",
              "Cup up 0 30f", "Cdn dn 0 30f"]
    lines.append(dut_line(work, "redmul_ring", RING_PORTS))
    lines += ["Rrefin ref_in 0 1k", "Cclk clk_out 0 10f", "Clogic ref_clk 0 20f",
              "Cslow slow_q 0 5f", "Clag lag_q 0 5f", "Cfar far_q 0 5f"]
    folder = os.path.join(work, "ring")
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, name + ".sp")
    wr = os.path.join(folder, name + ".txt")
    lines += control(" ".join(f"v({s})" for s in RING_SAVE), wr, tstop, tmax)
    with open(deck, "w") as f:
        f.write("\n".join(lines) + "\n")
    return deck, wr


def ring_half_period(wr, tstop):
    """(D, vreg) from the last RING_PERIODS periods of fb after RING_SETTLE; None for a dead
    ring."""
    d, vreg, _ = ring_reading(wr, tstop, shifted=False)
    return d, vreg


def ring_reading(wr, tstop, shifted=True):
    """(D, vreg, lost) from the last RING_PERIODS periods of fb after RING_SETTLE. D is None for
    a dead ring; lost names the level shifters' outputs that missed fb's edges there."""
    d = measure.read_wrdata(wr)
    t = d["time"]
    if t[-1] < tstop * 0.999:
        raise FitFailed(f"{wr}: the run ended at {t[-1]:.4e} s of {tstop:.4e} s")
    vreg = float(np.median(d["xdut.vreg"][t > RING_SETTLE]))
    rise = measure.edges(t, d["xdut.fb"], vreg / 2, "rise")
    rise = rise[rise > RING_SETTLE]
    if rise.size < 3:
        return None, vreg, []
    last = rise[-(RING_PERIODS + 1):]
    return float(np.mean(np.diff(last))) / 2, vreg, lost_edges(d, last) if shifted else []


def lost_edges(d, fb_rise):
    """The shifted outputs with fewer rising edges than fb between fb's first and last rise of
    fb_rise; each must follow every period of the ring for the divider to count it."""
    vdd = float(env("SIGNOFF_VDD"))
    t = d["time"]
    want = fb_rise.size - 1
    lost = []
    for name in RING_SHIFTED:
        rise = measure.edges(t, d[name], vdd / 2, "rise")
        seen = np.count_nonzero((rise > fb_rise[0]) & (rise <= fb_rise[-1]))
        if seen < want:
            lost.append(f"{name.split('.')[-1]} {seen} of {want}")
    return lost


def ring_point(work, top, band, vc, d_last):
    """(D or None, vreg, lost) of the transistor ring at one vctrl. The run lasts long enough
    for the settle and RING_PERIODS periods of a ring slower than d_last; a ring that shows
    too few edges is run four times longer before it counts as dead."""
    tstop = RING_SETTLE + 2 * d_last * 1.6 * (RING_PERIODS + 2) + 0.5e-9
    while True:
        tmax = min(max(d_last / 25, 10e-12), 50e-12)
        deck, wr = ring_deck(work, top, band, vc, tstop, tmax)
        ngspice(deck, deck[:-3] + ".log", shared=True)
        d, vreg, lost = ring_reading(wr, tstop)
        if d is not None or tstop > RING_DEAD_AFTER:
            return d, vreg, lost
        tstop *= 4


def sweep_band(work, top, band, vctrls):
    """Ring half period at each vctrl from the top down, to the first point where the ring
    stops or a level shifter loses its edges; the floor between that point and the last live
    one is then narrowed to FLOOR_STEP. Returns the live points and the floor's bounds."""
    points = []
    dead = None
    d_last = 0.3e-9

    def probe(vc):
        d, vreg, lost = ring_point(work, top, band, vc, d_last)
        if d is None:
            print(f"fit: band {band} vctrl {vc:.3f} V: ring stopped (vreg {vreg:.3f} V)",
                  flush=True)
            return None
        if lost:
            print(f"fit: band {band} vctrl {vc:.3f} V: D = {d * 1e12:.1f} ps but edges lost "
                  f"({', '.join(lost)}; vreg {vreg:.3f} V)", flush=True)
            return None
        print(f"fit: band {band} vctrl {vc:.3f} V: D = {d * 1e12:.1f} ps (vreg {vreg:.3f} V)",
              flush=True)
        return d

    for vc in vctrls:
        d = probe(vc)
        if d is None:
            dead = vc
            break
        points.append((vc, d))
        d_last = d

    # narrow the floor: below it no fb edge reaches the divider
    if dead is not None and points:
        live = points[-1][0]
        while live - dead > FLOOR_STEP * 1.001:
            mid = round(0.5 * (live + dead), 4)
            d = probe(mid)
            if d is None:
                dead = mid
            else:
                points.append((mid, d))
                live, d_last = mid, d
    return points, dead


POLY_DEGREE = 5

# The regulator saturates near the top of vctrl, where D flattens. ln D is a polynomial in
# u = vsat - wsat ln(1 + exp((vsat - vctrl) / wsat)), which follows vctrl below vsat and stops
# above it; vsat and wsat are chosen per band from these grids to fit best.
SAT_GRID = np.arange(1.0, 2.301, 0.025)
SAT_WIDTHS = (0.02, 0.03, 0.05, 0.07, 0.1, 0.15, 0.2)


def saturate(v, vsat, wsat):
    """The soft minimum of v and vsat, over a knee of width wsat."""
    z = (vsat - np.asarray(v, float)) / wsat
    return vsat - wsat * (np.maximum(z, 0) + np.log1p(np.exp(-np.abs(z))))


def _poly_in(u, d):
    """(coef, residue %) of the best monotone polynomial of ln d in u's normalised span."""
    lo, hi = float(u.min()), float(u.max())
    x = (2 * u - lo - hi) / (hi - lo)
    grid = np.linspace(-1, 1, 201)
    # at least two points more than the polynomial's coefficients, so that it does not interpolate
    for degree in range(min(POLY_DEGREE, u.size - 3), 0, -1):
        c = np.polyfit(x, np.log(d), degree)
        # keep D falling with vctrl over the whole span: a wiggle would flip Kd's sign
        if np.all(np.polyval(np.polyder(c), grid) < 0):
            return c, float(np.max(np.abs(np.exp(np.polyval(c, x)) / d - 1))) * 100
    return None, np.inf


def fit_log_poly(points):
    """ln D as a polynomial in x = (2 u - ulo - uhi) / (uhi - ulo) over the live points, u the
    saturated vctrl of the best knee on SAT_GRID and SAT_WIDTHS."""
    v = np.array([p[0] for p in points])
    d = np.array([p[1] for p in points])
    if v.size < 4:
        raise FitFailed(f"{v.size} live points are too few to fit D(vctrl)")
    best = None
    for vsat in SAT_GRID:
        for wsat in SAT_WIDTHS:
            u = saturate(v, vsat, wsat)
            c, err = _poly_in(u, d)
            if c is not None and (best is None or err < best[0] - 1e-9):
                best = (err, c, float(vsat), float(wsat), float(u.min()), float(u.max()))
    if best is None:
        raise FitFailed("no polynomial fit of ln D keeps D falling with vctrl")
    err, c, vsat, wsat, ulo, uhi = best
    coef = [float(a) for a in c[::-1]] + [0.0] * (POLY_DEGREE + 1 - len(c))
    return {"lo": float(v.min()), "hi": float(v.max()), "ulo": ulo, "uhi": uhi, "vsat": vsat,
            "wsat": wsat, "coef": coef, "err_max_pct": err}


def fit_line(work, width=2, bands=BANDS):
    """Free-running transistor ring at 0.1 V steps of vctrl from vdd down to the level
    shifters' floor in every band, fitted per band."""
    vdd = float(env("SIGNOFF_VDD"))
    top = top_variant(work, "redmul_ring", RING_DROP, RING_PORTS)
    vctrls = [round(vdd - VCTRL_STEP * i, 3) for i in range(int(vdd / VCTRL_STEP) + 1)]
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=width) as pool:
        results = list(pool.map(lambda b: sweep_band(work, top, b, vctrls), bands))
    line = {}
    for band, (points, dead) in zip(bands, results):
        points = sorted(points, reverse=True)
        f = fit_log_poly(points)
        f["points"] = points
        f["v_dead"] = dead
        line[band] = f
        floor = f"floor {floor_of(f):.4f} V" if dead is not None else "no floor above 0 V"
        print(f"fit: band {band}: ln D polynomial over {f['lo']:.3f}-{f['hi']:.3f} V, "
              f"worst residue {f['err_max_pct']:.2f} %, {floor}", flush=True)
    return line


def floor_of(line_band):
    """vctrl of the level shifters' floor: halfway between the last live point and the first
    where edges were lost; -1 V where the sweep reached 0 V without losing one."""
    dead = line_band["v_dead"]
    return 0.5 * (dead + line_band["lo"]) if dead is not None else -1.0


def _x(line_band, vctrl):
    """(x, dx/dvctrl) of the fit's polynomial at vctrl. A band fitted without the knee has
    u = vctrl over its span."""
    lo, hi = line_band.get("ulo", line_band["lo"]), line_band.get("uhi", line_band["hi"])
    vsat, wsat = line_band.get("vsat", 10.0), line_band.get("wsat", 0.1)
    u = float(saturate(vctrl, vsat, wsat))
    du = 1 / (1 + np.exp(np.clip((vctrl - vsat) / wsat, -700, 700)))
    return (2 * u - lo - hi) / (hi - lo), 2 / (hi - lo) * float(du)


def half_period(line_band, vctrl):
    """D of the fit (s); vctrl is held inside the fitted span."""
    x, _ = _x(line_band, min(max(vctrl, line_band["lo"]), line_band["hi"]))
    return float(np.exp(np.polyval(line_band["coef"][::-1], x)))


def kd(line_band, vctrl):
    """|dD/dvctrl| of the fit (s/V)."""
    x, scale = _x(line_band, vctrl)
    slope = np.polyval(np.polyder(np.array(line_band["coef"][::-1])), x) * scale
    return float(-slope * half_period(line_band, vctrl))


def vctrl_for(line_band, d):
    """vctrl at which the fit gives half period d; None outside the fitted span."""
    lo, hi = line_band["lo"], line_band["hi"]
    if not half_period(line_band, hi) <= d <= half_period(line_band, lo):
        return None
    a, b = lo, hi
    for _ in range(60):
        m = 0.5 * (a + b)
        if half_period(line_band, m) > d:
            a = m
        else:
            b = m
    return 0.5 * (a + b)


# Window path: the whole IP with vctrl held, N = 10 at 50 MHz, the ring 2% fast.
WINDOW_DROP = {"xlpf"}
WINDOW_PORTS = ["vctrl"]
WINDOW_SAVE = ["xdut.refd", "xdut.a", "xdut.fb", "xdut.en_fb", "xdut.en_ref", "win", "xdut.up",
               "xdut.dn", "xdut.vreg"]
WINDOW_N = 10
WINDOW_FREF = 50e6
# Slower references for a corner whose line cannot run 20% above 500 MHz inside its span
WINDOW_FREF_FALLBACK = (45e6, 40e6, 35e6)
WINDOW_CENTRE = 0.4
WINDOW_FAST = 0.8
WINDOW_CYCLES = 5
WINDOW_T0 = 2e-9
WINDOW_TMAX = 5e-12
SHORT_HIGH = 0.6e-9
LONG_LOW = 3e-9


def window_reference(tref, vdd):
    """Reference of the window run: short and long high phases in turn, 200 ps edges.

    A short high phase lets the ring park while the reference is low; a long one makes it park
    while the reference is high, so that en_ref's guard after the reference's fall is seen too.
    The ring runs 20% fast, so that it parks 4 ns early, inside the long high phase, and the low
    phase after it is longer than any guard.
    """
    pts = [(0.0, 0.0)]
    for k in range(WINDOW_CYCLES + 1):
        tr = WINDOW_T0 + k * tref
        high = SHORT_HIGH if k % 2 == 0 else tref - LONG_LOW
        pts += [(tr, 0.0), (tr + 200e-12, vdd), (tr + high, vdd), (tr + high + 200e-12, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in pts)


def window_band(line):
    """The reference, band and vctrl of the window run: at 50 MHz the band whose point lies
    nearest the middle of its span; a slower reference only when no band holds the 50 MHz point
    inside the middle 80% of its span."""
    fallback = None
    for fref in (WINDOW_FREF,) + WINDOW_FREF_FALLBACK:
        d = 1 / (2 * WINDOW_N * fref) * WINDOW_FAST
        best = None
        for band, f in line.items():
            v = vctrl_for(f, d)
            if v is None:
                continue
            score = abs(v - 0.5 * (f["lo"] + f["hi"])) / (f["hi"] - f["lo"])
            if best is None or score < best[0]:
                best = (score, band, v, fref)
        if best is not None and best[0] <= WINDOW_CENTRE:
            return best[1:]
        if best is not None and fallback is None:
            fallback = best
    if fallback is None:
        raise FitFailed(f"no band of the fitted line runs {1 / WINDOW_FAST:.2f} times "
                        f"N x fref for the window run at any of "
                        f"{', '.join(f'{f / 1e6:g}' for f in (WINDOW_FREF,) + WINDOW_FREF_FALLBACK)} MHz")
    return fallback[1:]


def held_deck(work, name, title, band, vctrl, n, icp, pump_on, reference, tstop, save, tmax):
    """The whole IP with vctrl held through 10 ohm, the logic's codes as held levels, the
    reference from the PWL text reference, and the line driver and logic loads; returns the
    deck's and the waveforms' paths."""
    vdd = float(env("SIGNOFF_VDD"))
    top = top_variant(work, "redmul_fit", WINDOW_DROP, WINDOW_PORTS)
    ns = NSEL[n]
    codes = {"band0": band & 1, "band1": band >> 1 & 1,
             "nsel0": ns & 1, "nsel1": ns >> 1 & 1, "nsel2": ns >> 2 & 1}
    codes.update({f"icp{k}": icp >> k & 1 for k in range(5)})
    codes.update({"en": 1, "preset": 0, "cp_en": 1 if pump_on else 0})
    lines = [f"* {title}, band {band}, vctrl {vctrl:.4f} V"] + includes(top)
    lines += [f"Vdd vdd 0 {vdd}", f"Vddl vddl 0 {vdd}"]
    lines += code_sources(with_presets(work, codes), vdd)
    lines += [f"Vvc vctrl_s 0 {vctrl:.4f}", "Rvc vctrl_s vctrl 10", "Cvc vctrl 0 1p"]
    lines += [f"Vref ref_s 0 PWL({reference})", "Rref ref_s ref_in 50", "Cpad ref_in 0 50f"]
    lines.append(dut_line(work, "redmul_fit", WINDOW_PORTS))
    lines += ["Xdrv clk_out 0 0 vddl vddl drv_out sky130_fd_sc_hd__clkbuf_16",
              "Cdrv drv_out 0 1.03p", "Clogic ref_clk 0 20f",
              "Cstat win 0 5f", "Cslow slow_q 0 5f", "Clag lag_q 0 5f", "Cfar far_q 0 5f"]
    folder = os.path.join(work, name)
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"{name}.sp")
    wr = os.path.join(folder, f"{name}.txt")
    lines += control(" ".join(f"v({s})" for s in save), wr, tstop, tmax)
    with open(deck, "w") as f:
        f.write("\n".join(lines) + "\n")
    return deck, wr


def window_deck(work, band, vctrl, icp=8, fref=WINDOW_FREF):
    tref = 1 / fref
    tstop = WINDOW_T0 + WINDOW_CYCLES * tref
    deck, wr = held_deck(work, "window", "Window path fit", band, vctrl, WINDOW_N, icp, True,
                         window_reference(tref, float(env("SIGNOFF_VDD"))), tstop, WINDOW_SAVE,
                         WINDOW_TMAX)
    return deck, wr, tstop


def _after(series, t, within):
    """The first value of series in (t, t + within], or None."""
    j = np.searchsorted(series, t, side="right")
    if j < series.size and series[j] <= t + within:
        return float(series[j])
    return None


def _before(series, t, within):
    """The last value of series in [t - within, t), or None."""
    j = np.searchsorted(series, t, side="left") - 1
    if j >= 0 and series[j] >= t - within:
        return float(series[j])
    return None


def window_delays(d, vdd, tstop, n=WINDOW_N, fref=WINDOW_FREF):
    """Every delay of the window path from one run's waveforms (s); raises if one is unseen."""
    t = d["time"]
    if t[-1] < tstop * 0.999:
        raise FitFailed(f"the window run ended at {t[-1]:.4e} s of {tstop:.4e} s")
    vreg = float(np.median(d["xdut.vreg"]))
    hv, hr = vdd / 2, vreg / 2

    def e(name, thr, kind):
        return measure.edges(t, d[name], thr, kind)

    ref_r, ref_f = e("xdut.refd", hv, "rise"), e("xdut.refd", hv, "fall")
    a_r, a_f = e("xdut.a", hr, "rise"), e("xdut.a", hr, "fall")
    fb_r, fb_f = e("xdut.fb", hr, "rise"), e("xdut.fb", hr, "fall")
    efb_r, efb_f = e("xdut.en_fb", hr, "rise"), e("xdut.en_fb", hr, "fall")
    erf_r, erf_f = e("xdut.en_ref", hr, "rise"), e("xdut.en_ref", hr, "fall")
    win_r, win_f = e("win", hv, "rise"), e("win", hv, "fall")
    up_r, up_f = e("xdut.up", hv, "rise"), e("xdut.up", hv, "fall")
    dn_r, dn_f = e("xdut.dn", hv, "rise"), e("xdut.dn", hv, "fall")
    tref = 1 / fref
    span = 3e-9
    got = {k: [] for k in ("t_ref_a", "t_fb_a_rise", "t_fb_a_fall", "t_park", "t_win",
                           "t_enref", "t_guard", "t_back_fb", "t_back_ref", "t_win_off",
                           "t_up", "t_dn", "t_rst")}
    injected = set()

    # entries: each reference edge that raised A while en_ref was high
    for r in ref_r[ref_r > WINDOW_T0 + 0.5 * tref]:
        if measure.sample(t, d["xdut.en_ref"], [r])[0] < hr:
            continue
        a = _after(a_r, r, span)
        if a is None:
            continue
        injected.add(a)
        got["t_ref_a"].append(a - r)
        for key, series in (("t_back_fb", efb_r), ("t_back_ref", erf_f), ("t_win_off", win_f)):
            x = _after(series, a, span)
            if x is not None:
                got[key].append(x - a)
        u = _after(up_r, r, span)
        if u is not None:
            got["t_up"].append(u - r)

    # the ring's own edges through mux_in
    for a in a_r:
        if a in injected or a < WINDOW_T0 + 0.5 * tref:
            continue
        f = _before(fb_r, a, 0.5e-9)
        if f is not None:
            got["t_fb_a_rise"].append(a - f)
    for a in a_f[a_f > WINDOW_T0 + 0.5 * tref]:
        f = _before(fb_f, a, 0.5e-9)
        if f is not None:
            got["t_fb_a_fall"].append(a - f)

    # parks: fb's Nth fall to en_fb's fall, the window, and en_ref's set
    for p in efb_f[efb_f > WINDOW_T0 + 0.5 * tref]:
        f = _before(fb_f, p, 1.5e-9)
        if f is None:
            continue
        got["t_park"].append(p - f)
        w = _after(win_r, f, span)
        if w is not None:
            got["t_win"].append(w - f)
        er = _after(erf_r, p, tref)
        if er is None:
            continue
        if measure.sample(t, d["xdut.refd"], [p])[0] < hv:
            got["t_enref"].append(er - p)
        else:
            rf = _before(ref_f, er, tref)
            if rf is not None and rf > p:
                got["t_guard"].append(er - rf)
        # the compared fb edge and the detector's DN
        c = _after(fb_r, f, span)
        if c is not None:
            dn = _after(dn_r, c, span)
            if dn is not None:
                got["t_dn"].append(dn - c)

    # detector reset: both set, both cleared
    for u in up_r:
        dn = _before(dn_r, u + 1e-12, tref)
        uf = _after(up_f, u, span)
        df = _after(dn_f, u, span) if dn is not None else None
        if dn is not None and uf is not None and df is not None:
            got["t_rst"].append(min(uf, df) - max(u, dn))

    missing = [k for k, v in got.items() if not v]
    if missing:
        raise FitFailed("the window run did not show " + ", ".join(missing))
    out = {k: float(np.median(v)) for k, v in got.items()}
    out["t_fb_a"] = 0.5 * (out.pop("t_fb_a_rise") + out.pop("t_fb_a_fall"))
    out["vreg"] = vreg
    for k in sorted(out):
        if k.startswith("t_"):
            print(f"fit: window {k} = {out[k] * 1e12:.1f} ps ({len(got.get(k, [1]))} seen)",
                  flush=True)
    return out


def fit_window(work, line):
    band, vctrl, fref = window_band(line)
    print(f"fit: window run in band {band} at vctrl {vctrl:.4f} V from {fref / 1e6:g} MHz, "
          f"ring {(1 - WINDOW_FAST) * 100:.0f}% fast", flush=True)
    deck, wr, tstop = window_deck(work, band, vctrl, fref=fref)
    ngspice(deck, deck[:-3] + ".log", shared=True)
    w = window_delays(measure.read_wrdata(wr), float(env("SIGNOFF_VDD")), tstop, fref=fref)
    w["band"], w["vctrl"], w["fref"] = band, vctrl, fref
    return w


# Pump and filter: bias, regulator, pump and filter with vctrl held by a source.
PUMP_KEEP = {"xbias", "xreg", "xlpf", "xcp"}
PUMP_PORTS = ["vctrl", "up", "dn", "pre_v"]
PUMP_GRID = (0.4, 0.6, 0.8, 1.0, 1.2, 1.4)
PUMP_C_AT = 1.05
PUMP_SEGMENT = 25e-9
PUMP_EDGE = 100e-12
PULSE_PERIOD = 4e-9
PULSE_WIDTH = 1e-9
PULSE_EDGE = 50e-12


def pump_segments(vdd):
    """(vctrl, code, up, dn) of each held segment of the pump run.

    The pump's DC solution is not to be trusted (its replica amplifier has more than one), and
    held on for long its source does not represent the loop's short pulses, so each current is
    taken in a transient from a train of 1 ns pulses (every 4 ns), as charge over on-time.
    Every segment runs at code 31: after a change of code the replica amplifier takes far longer
    than a segment to settle, so the other codes are taken as code 31's current scaled by
    code / 31, the array's binary weights.
    """
    seg = []
    for v in PUMP_GRID + (vdd - 0.25,):
        seg += [(v, 31, 1, 0), (v, 31, 0, 1), (v, 31, 0, 0)]
    return seg


def pwl_of(values, vdd_scale=1.0):
    pts = []
    for k, x in enumerate(values):
        t = k * PUMP_SEGMENT
        if k:
            pts.append((t, values[k - 1] * vdd_scale))
        pts.append((t + PUMP_EDGE, x * vdd_scale))
    return "PWL(" + " ".join(f"{t:.6e} {v:.5g}" for t, v in pts) + ")"


def pulse_pwl(states, vdd):
    """PWL of an up or dn input: a pulse train in every segment whose state is 1."""
    pts = [(0.0, 0.0)]
    for k, on in enumerate(states):
        if not on:
            continue
        t = k * PUMP_SEGMENT + PULSE_PERIOD
        while t + PULSE_WIDTH + PULSE_EDGE < (k + 1) * PUMP_SEGMENT - 0.5e-9:
            pts += [(t, 0.0), (t + PULSE_EDGE, vdd), (t + PULSE_WIDTH, vdd),
                    (t + PULSE_WIDTH + PULSE_EDGE, 0.0)]
            t += PULSE_PERIOD
    return "PWL(" + " ".join(f"{t:.6e} {v:.5g}" for t, v in pts) + ")"


def fit_pump(work):
    """Up and dn currents against vctrl, per bit, leakage, pre_v and the capacitance on vctrl."""
    vdd = float(env("SIGNOFF_VDD"))
    src = open(ip_file(work, "redmul_ana")).read().lower().splitlines()
    drop = {ln.split()[0] for ln in src if ln[:1] == "x" and ln.split()[0] not in PUMP_KEEP}
    top = top_variant(work, "redmul_pump", drop, PUMP_PORTS)
    folder = os.path.join(os.path.abspath(work), "pump")
    os.makedirs(folder, exist_ok=True)
    seg = pump_segments(vdd)
    codes = {"band0": 0, "band1": 0, "nsel0": 0, "nsel1": 0, "nsel2": 0,
             "en": 1, "preset": 0, "cp_en": 0}
    lines = ["* Pump and filter fit"] + includes(top)
    lines += [f"Vdd vdd 0 {vdd}"] + code_sources(with_presets(work, codes), vdd)
    for k in range(5):
        lines += [f"Vicp{k} icp{k}_s 0 {pwl_of([c >> k & 1 for _, c, _, _ in seg], vdd)}",
                  f"Ricp{k} icp{k}_s icp{k} 200"]
    lines += [f"Vup up_s 0 {pulse_pwl([u for _, _, u, _ in seg], vdd)}", "Rup up_s up 200",
              f"Vdn dn_s 0 {pulse_pwl([d for _, _, _, d in seg], vdd)}", "Rdn dn_s dn 200",
              f"Vh vctrl 0 dc {PUMP_C_AT} ac 1 {pwl_of([v for v, _, _, _ in seg])}",
              "Rrefin ref_in 0 1k", "Cprev pre_v 0 5f"]
    lines.append(dut_line(work, "redmul_pump", PUMP_PORTS))
    tstop = len(seg) * PUMP_SEGMENT
    wr = f"{folder}/pump.txt"
    lines += [".option method=trap reltol=1e-4", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              "op", f"print v(pre_v) > {folder}/pre_v.txt",
              "ac lin 1 1meg 1meg", f"print imag(i(vh)) > {folder}/cap.txt",
              f"tran 10p {tstop:.6e} 0 100p", f"wrdata {wr} i(vh)", "quit", ".endc", ".end"]
    deck = os.path.join(folder, "pump.sp")
    with open(deck, "w") as f:
        f.write("\n".join(lines) + "\n")
    ngspice(deck, deck[:-3] + ".log", shared=True)
    d = measure.read_wrdata(wr)
    if d["time"][-1] < tstop * 0.999:
        raise FitFailed(f"the pump run ended at {d['time'][-1]:.4e} s of {tstop:.4e} s")
    t, i = d["time"], d["i(vh)"]

    # i(vh) is the current into vh from vctrl: up charges vctrl and flows into vh. Each pulsed
    # segment's mean current over whole pulse periods, less the idle segment's, over the duty.
    duty = (PULSE_WIDTH + PULSE_EDGE) / PULSE_PERIOD
    held = []
    for k in range(len(seg)):
        t0 = k * PUMP_SEGMENT + 3 * PULSE_PERIOD
        sel = (t >= t0) & (t <= t0 + 2 * PULSE_PERIOD)
        if np.count_nonzero(sel) < 3:
            raise FitFailed(f"the pump run has too few points in segment {k}")
        held.append(float(np.trapezoid(i[sel], t[sel]) / (t[sel][-1] - t[sel][0])))
    grid = []
    up31, dn31, leak = [], [], []
    for j, v in enumerate(PUMP_GRID + (vdd - 0.25,)):
        i_up, i_dn, i_off = held[3 * j: 3 * j + 3]
        grid.append(v)
        up31.append((i_up - i_off) / duty)
        dn31.append((i_off - i_dn) / duty)
        leak.append(-i_off)
    pump = {"vctrl": np.array(grid), "up31": np.array(up31), "dn31": np.array(dn31),
            "leak": np.array(leak)}
    if min(up31 + dn31) <= 0:
        raise FitFailed("a pump current is not positive: " + ", ".join(
            f"{x * 1e6:.2f}" for x in up31 + dn31) + " uA")
    pump["pre_v"] = _print_value(f"{folder}/pre_v.txt")
    pump["c"] = _print_value(f"{folder}/cap.txt") / (2 * np.pi * 1e6)
    if not 1e-12 < pump["c"] < 100e-12:
        raise FitFailed(f"loop capacitance {pump['c']:.3e} F is not believable")
    for v, u, dn in zip(grid, up31, dn31):
        print(f"fit: pump code 31 at {v:.2f} V: up {u * 1e6:.1f} uA, dn {dn * 1e6:.1f} uA",
              flush=True)
    print(f"fit: pump leakage {np.max(np.abs(pump['leak'])) * 1e9:.3f} nA at most, "
          f"C = {pump['c'] * 1e12:.3f} pF, pre_v = {pump['pre_v']:.4f} V", flush=True)
    return pump


def _print_value(path):
    """The value of a one-point ngspice print file."""
    for line in open(path):
        parts = line.replace("=", " = ").split()
        if len(parts) >= 3 and (parts[0] == "0" or parts[1] == "="):
            return abs(float(parts[-1]))
    raise FitFailed(f"{path}: no value")


def pump_current(pump, code, vctrl):
    """Up and dn currents of a code at vctrl (A): code 31's, scaled by code / 31."""
    if not 0 <= code <= 31:
        raise ValueError(f"icp code {code} is outside 0..31")
    v = pump["vctrl"]
    up = np.interp(vctrl, v, pump["up31"]) * code / 31
    dn = np.interp(vctrl, v, pump["dn31"]) * code / 31
    return float(up), float(dn)


# Behavioural ring against the transistor ring

CAL_PERIODS = 6
CAL_ROUNDS = 2


def model_ring_deck(work, p, band, vctrls, name, tmax=50e-12):
    """Free-running behavioural ring at each vctrl; one wrdata file per point."""
    folder = os.path.join(os.path.abspath(work), "ring_model")
    os.makedirs(folder, exist_ok=True)
    p = {**park_params(None), **line_defaults(), **p}
    vdd = p["vdd"]
    lines = [f"* Behavioural ring, band {band}"]
    lines += [f".param {k} = {v:.9g}" for k, v in sorted(p.items())]
    lines += [f"Vc vctrl 0 {vctrls[0]:.4f}", f"Vb0 band0 0 {vdd * (band & 1)}",
              f"Vb1 band1 0 {vdd * (band >> 1 & 1)}", "Vr refd 0 0", "Ver en_ref 0 0",
              f"Vef en_fb 0 PWL(0 0 0.1n 0 0.11n {vdd})",
              "Nring vctrl band0 band1 refd en_ref en_fb a fb 0 ring"]
    model = open(os.path.join(HERE, "mdll.cir")).read()
    start = model.index(".model ring")
    end = model.index(".model pump")
    lines.append(model[start:end].strip())
    lines += [".option method=gear", ".control", f"pre_osdi {ROOT}/build/osdi/ring.osdi",
              "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
    files = []
    for i, vc in enumerate(vctrls):
        d = half_period_model_guess(p, band, vc)
        tstop = 0.2e-9 + 2 * d * (CAL_PERIODS + 2)
        lines += [f"alter vc dc = {vc:.4f}", f"tran 1p {tstop:.6e} 0 {tmax:.3e} uic",
                  f"wrdata {folder}/{name}_{i}.txt v(fb)", "destroy all"]
        files.append((f"{folder}/{name}_{i}.txt", tstop))
    lines += ["quit", ".endc", ".end"]
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as out:
        out.write("\n".join(lines) + "\n")
    return deck, files


def band_defaults():
    """{name: value} of every band parameter as ring.va declares it."""
    text = open(os.path.join(HERE, "ring.va")).read()
    found = re.findall(r"parameter\s+real\s+(\w+_[0-3])\s*=\s*([-+0-9.eE]+)\s*;", text)
    out = {name: float(value) for name, value in found}
    for band in BANDS:
        for key in ("lo", "hi", "vdead", "vsat", "wsat") + tuple(f"c{k}" for k in range(6)):
            if f"{key}_{band}" not in out:
                raise FitFailed(f"ring.va declares no {key}_{band}")
    return out


def line_defaults():
    """Knee parameters of a parameter set fitted before the knee: none inside any vctrl."""
    out = {}
    for band in BANDS:
        out[f"vsat_{band}"], out[f"wsat_{band}"] = 10.0, 0.1
    return out


def half_period_model_guess(p, band, vctrl):
    lo, hi = p[f"lo_{band}"], p[f"hi_{band}"]
    u = float(saturate(vctrl, p[f"vsat_{band}"], p[f"wsat_{band}"]))
    x = min(max((2 * u - lo - hi) / (hi - lo), -1), 1)
    return float(np.exp(np.polyval([p[f"c{k}_{band}"] for k in range(POLY_DEGREE, -1, -1)], x)))


def model_half_periods(work, p, band, vctrls, name, tmax=50e-12):
    deck, files = model_ring_deck(work, p, band, vctrls, name, tmax)
    ngspice(deck, deck[:-3] + ".log", shared=True)
    out = []
    for path, tstop in files:
        d = measure.read_wrdata(path)
        rise = measure.edges(d["time"], d["fb"], p["vdd"] / 2, "rise")
        if rise.size < CAL_PERIODS:
            raise FitFailed(f"{path}: the behavioural ring gave {rise.size} periods")
        out.append(float(np.mean(np.diff(rise[-CAL_PERIODS:]))) / 2)
    return np.array(out)


def calibrate_ring(work, f):
    """Correct the behavioural ring's ln D so that its own half period meets the transistors'
    at every fitted point; the ramps and the mux delay make it differ by a few percent."""
    for band in sorted(f["line"]):
        lb = f["line"][band]
        v = np.array([q[0] for q in lb["points"]])
        target = np.array([q[1] for q in lb["points"]])
        x = np.array([_x(lb, vc)[0] for vc in v])
        set_d = target.copy()
        for k in range(CAL_ROUNDS + 1):
            coef = np.polyfit(x, np.log(set_d), len(lb["coef"]) - 1)
            lb["model_coef"] = [float(a) for a in coef[::-1]]
            got = model_half_periods(work, model_params(f), band, v, f"b{band}_r{k}")
            err = got / target - 1
            print(f"fit: behavioural ring band {band}, round {k}: worst "
                  f"{np.max(np.abs(err)) * 100:.2f} % off the transistors", flush=True)
            if k < CAL_ROUNDS:
                set_d = set_d / (1 + err)
        lb["model_err_max_pct"] = float(np.max(np.abs(err)) * 100)


def fit_all(work, width=2, bands=BANDS):
    """Line (the bands given), window path and pump of this corner, from transistor runs made
    here."""
    t0 = time.time()
    line = fit_line(work, width, bands)
    window = fit_window(work, line)
    pump = fit_pump(work)
    f = {"corner": env("SIGNOFF_CORNER"), "vdd": float(env("SIGNOFF_VDD")),
         "line": line, "window": window, "pump": pump}
    calibrate_ring(work, f)
    print(f"fit: done in {time.time() - t0:.0f} s", flush=True)
    return f


# Parameter file of the behavioural model

def pump_params(pump, vctrl):
    """Per-bit currents and leakage of the pump at vctrl, the shape of code 31's currents over
    the fitted span, and its ends."""
    out = {}
    for b in range(5):
        out[f"iu{b}"], out[f"id{b}"] = pump_current(pump, 1 << b, vctrl)
    out["ileak"] = float(np.interp(vctrl, pump["vctrl"], pump["leak"]))

    # Shape each current over the whole span as a cubic, 1 at vctrl. A cut where code 31 fell
    # below 90% stopped the model's up current at 1.0 V at ss, where the pump still gave 87%.
    v = pump["vctrl"]
    x = v - vctrl
    degree = min(3, v.size - 2)
    if degree < 1:
        raise FitFailed(f"{v.size} pump points are too few for the pump's shape")
    basis = np.stack([x ** (k + 1) for k in range(degree)], axis=1)
    for name, key in (("ua", "up31"), ("da", "dn31")):
        ratio = pump[key] / np.interp(vctrl, v, pump[key])
        a = list(np.linalg.lstsq(basis, ratio - 1, rcond=None)[0]) + [0.0] * (3 - degree)
        for k in range(3):
            out[f"cp_{name}{k + 1}"] = float(a[k])
    out["cp_vref"] = float(vctrl)
    out["cp_vhi"] = float(v.max())
    out["cp_vlo"] = float(v.min())
    out["c_loop"] = pump["c"]
    out["pre_v"] = pump["pre_v"]
    return out


def model_params(f):
    """{name: value} of every .param the behavioural model reads, from one corner's fit."""
    p = {"vdd": f["vdd"], "cp_rpre": 1e3, "t_far": 100e-12}
    # a band left out of the fit keeps the model's own defaults
    p.update(band_defaults())
    for band in sorted(f["line"]):
        lb = f["line"][band]
        p[f"lo_{band}"], p[f"hi_{band}"] = lb.get("ulo", lb["lo"]), lb.get("uhi", lb["hi"])
        p[f"vsat_{band}"], p[f"wsat_{band}"] = lb.get("vsat", 10.0), lb.get("wsat", 0.1)
        for k, c in enumerate(lb.get("model_coef", lb["coef"])):
            p[f"c{k}_{band}"] = c
        # below the shifters' floor the divider sees no edge, so the model's ring stops there
        p[f"vdead_{band}"] = floor_of(lb)
    w = f["window"]
    for k in ("t_fb_a", "t_ref_a", "t_park", "t_win", "t_enref", "t_guard", "t_back_fb",
              "t_back_ref", "t_win_off", "t_up", "t_dn", "t_rst"):
        p[k] = w[k]
    p.update(pump_params(f["pump"], f["pump"]["pre_v"]))
    p.update(park_params(f.get("park")))
    return p


def write_params(f, path):
    """The model's parameter file for one corner's fit."""
    p = model_params(f)
    lines = [f"* Model parameters, corner {f['corner']}, fitted from its transistor runs"]
    for k in sorted(p):
        lines.append(f".param {k} = {p[k]:.6g}")
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")
    return path


def step_errors(work, f, n=10, fref=50e6, band=0, icp=9, step=100e-12, held=5, after=7,
                settle=25, tmax=50e-12):
    """Model run started at its own lock vctrl for n x fref: `settle` cycles for the start's
    phase to settle, `held` cycles, then the reference steps late by `step`. Returns err (s)
    per reference cycle from the step on, `after` of them."""
    import mdll
    p = model_params(f)
    d = 1 / (2 * n * fref)
    v0 = vctrl_for(f["line"][band], d)
    if v0 is None:
        raise FitFailed(f"band {band} of the fit does not reach {n * fref / 1e6:g} MHz")
    run = mdll.run(os.path.join(work, f"step_n{n}_b{band}"), p, n=n, fref=fref, band=band,
                   icp=icp, vctrl0=v0, cycles=settle + held + after + 1,
                   step_at=settle + held, step=step, tmax=tmax)
    cyc = run["cycles"]
    t_step = run["t_step"]
    sel = cyc["start"] >= t_step - 0.5 / fref
    errs = cyc["err"][sel][:after]
    if errs.size < after or not np.all(np.isfinite(errs)):
        raise FitFailed(f"the model run gave {errs.size} whole cycles after the step, not {after}")
    return [float(e) for e in errs]


# Park memory: the whole IP with vctrl held near the 500 MHz point and the pump off, the reference
# edges moved one at a time so that the ring waits parked for different times
PARK_N = 10
PARK_FREF = 50e6
PARK_OFFSETS = (0, 0, 0, 60e-12, 0, 120e-12, 0, 220e-12, 0, 400e-12, 0, -90e-12, 0, -170e-12, 0)
PARK_TMAX = 10e-12
PARK_SPAN = (-300e-12, 450e-12)
PARK_MERGE = 15e-12
PARK_POINTS = 6
PARK_NEXT = 4
PARK_DELAY_AT = 400e-12
PARK_DELAY_REACH = 150e-12
PARK_DELAY_OFFSETS = (0, 0, 0, 0, 550e-12, 0)
PARK_ENTRY_WITHIN = 1.5e-9


def park_reference(tref, vdd, offsets):
    """PWL of a 50% reference whose k-th rising edge is moved by offsets[k], 200 ps edges."""
    pts = [(0.0, 0.0)]
    for k, off in enumerate(offsets):
        tr = WINDOW_T0 + k * tref + off
        pts += [(tr, 0.0), (tr + 200e-12, vdd), (tr + tref / 2, vdd), (tr + tref / 2 + 200e-12, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in pts)


def park_deck(work, band, vctrl, n=PARK_N, fref=PARK_FREF, offsets=PARK_OFFSETS):
    tref = 1 / fref
    tstop = WINDOW_T0 + (len(offsets) - 0.5) * tref
    save = ["xdut.refd", "xdut.a", "xdut.fb", "xdut.en_ref", "xdut.osc", "xdut.vreg"]
    deck, wr = held_deck(work, "park", "Park memory fit", band, vctrl, n, 0, False,
                         park_reference(tref, float(env("SIGNOFF_VDD")), offsets), tstop, save,
                         PARK_TMAX)
    return deck, wr, tstop


def park_samples(d, vdd, t_fb_a, n=PARK_N):
    """(L, dinj, dnext) of every reference edge that entered the ring, each in seconds, and
    rise_frac, from one run's waveforms.

    L runs from fb's fall before the entry to the injected rise of A, less t_fb_a (so that it
    is the time the model's mux logic stays low); dinj is the injected edge's A-to-osc delay
    less that of the ring's own rising edges late in the same cycle; dnext is how much longer
    than those late periods the first PARK_NEXT periods after the entry run, in all. rise_frac
    is fb's median high share of a period."""
    t = d["time"]
    half_reg = float(np.median(d["xdut.vreg"])) / 2
    a_r = measure.edges(t, d["xdut.a"], half_reg, "rise")
    fb_f = measure.edges(t, d["xdut.fb"], half_reg, "fall")
    fb_r = measure.edges(t, d["xdut.fb"], half_reg, "rise")
    osc_r = measure.edges(t, d["xdut.osc"], vdd / 2, "rise")
    ref_r = measure.edges(t, d["xdut.refd"], vdd / 2, "rise")
    entered = ref_r[measure.sample(t, d["xdut.en_ref"], ref_r) > vdd / 2]
    samples = []
    for r in entered:
        a = a_r[a_r > r][:n]
        before = fb_f[fb_f < r]
        if a.size < n or before.size == 0 or osc_r[-1] <= a[-1]:
            continue
        o = osc_r[np.searchsorted(osc_r, a)]
        delay = o - a
        period = np.diff(o)
        own = np.median(delay[n - 4:])
        late = np.median(period[n - 5:n - 2])
        samples.append((a[0] - before[-1] - t_fb_a, delay[0] - own,
                        float(np.sum(period[:PARK_NEXT] - late))))
    if len(samples) < 3:
        raise FitFailed(f"the park run showed {len(samples)} whole entered cycles, not 3")
    high = []
    for r in fb_r:
        f = fb_f[fb_f > r]
        nxt = fb_r[fb_r > r]
        if f.size and nxt.size and f[0] < nxt[0] and nxt[0] - r < 0.25 / PARK_FREF:
            high.append((f[0] - r) / (nxt[0] - r))
    if not high:
        raise FitFailed("the park run showed no whole period of fb")
    return samples, float(np.median(high))


def park_table(samples, d0):
    """PARK_POINTS table points (L / d0, dinj / d0, dnext / d0) from the samples: those within
    PARK_SPAN of the median L, points closer than PARK_MERGE averaged, then the inner points
    that the line through their neighbours misses least dropped one at a time."""
    s = sorted(samples)
    mid = float(np.median([x[0] for x in s]))
    s = [x for x in s if PARK_SPAN[0] <= x[0] - mid <= PARK_SPAN[1]]
    merged = []
    for x in s:
        if merged and x[0] - merged[-1][-1][0] < PARK_MERGE:
            merged[-1].append(x)
        else:
            merged.append([x])
    pts = [tuple(float(np.mean([y[i] for y in g])) for i in range(3)) for g in merged]
    if len(pts) < 3:
        raise FitFailed(f"the park run gave {len(pts)} distinct park times, not 3")
    while len(pts) > PARK_POINTS:
        miss = []
        for k in range(1, len(pts) - 1):
            (x0, *y0), (x1, *y1), (x2, *y2) = pts[k - 1], pts[k], pts[k + 1]
            w = (x1 - x0) / (x2 - x0)
            miss.append(max(abs(y1[j] - (y0[j] + w * (y2[j] - y0[j]))) for j in range(2)))
        del pts[1 + int(np.argmin(miss))]
    while len(pts) < PARK_POINTS:
        last = pts[-1]
        pts.append((last[0] + PARK_MERGE, last[1], last[2]))
    return [(x / d0, i / d0, m / d0) for x, i, m in pts]


def park_runs(work, band, vctrl, n=PARK_N, fref=PARK_FREF):
    """The park fit's two transistor runs of the whole IP, side by side: the park run's
    waveforms, and the park delay run's or the reason it failed. Neither needs the block fits,
    so a bench may make them beside the fit."""
    from concurrent.futures import ThreadPoolExecutor
    tref = 1 / fref
    print(f"fit: park run in band {band} at vctrl {vctrl:.4f} V, {len(PARK_OFFSETS)} "
          "reference edges", flush=True)
    deck, wr, tstop = park_deck(work, band, vctrl, n, fref)
    reference = park_reference(tref, float(env("SIGNOFF_VDD")), PARK_DELAY_OFFSETS)
    deck2, wr2 = held_deck(work, "park_delay", "Park delay run", band, vctrl, n, 0, False,
                           reference, WINDOW_T0 + (len(PARK_DELAY_OFFSETS) - 0.5) * tref,
                           ["xdut.refd", "xdut.a", "xdut.fb", "xdut.en_ref", "xdut.osc",
                            "xdut.vreg"], PARK_TMAX)

    def delay_run():
        try:
            ngspice(deck2, deck2[:-3] + ".log")
            return measure.read_wrdata(wr2)
        except (FitFailed, OSError, ValueError) as e:
            return e
    with ThreadPoolExecutor(max_workers=1) as pool:
        second = pool.submit(delay_run)
        ngspice(deck, deck[:-3] + ".log")
        d = measure.read_wrdata(wr)
        d2 = second.result()
    if d["time"][-1] < tstop * 0.999:
        raise FitFailed(f"the park run ended at {d['time'][-1]:.4e} s of {tstop:.4e} s")
    return {"band": band, "vctrl": vctrl, "n": n, "fref": fref, "park": d, "delay": d2}


def fit_park(work, f, band, n=PARK_N, fref=PARK_FREF, vctrl=None, runs=None):
    """Park memory and rise_frac of the ring near the n x fref point of band, from one
    transistor run of the whole IP with vctrl held and the pump off (park_runs, made here
    unless runs holds them).

    vctrl should be where the whole IP's ring parks about as long as in lock: the free-running
    ring of the line fit carries lighter loads and runs its 500 MHz point some 10 mV higher (tt),
    where the whole ring would park 400 ps longer. Without it, the line fit's point is taken."""
    d0 = 1 / (2 * n * fref)
    if runs is None:
        if vctrl is None:
            vctrl = vctrl_for(f["line"][band], d0)
        if vctrl is None:
            raise FitFailed(f"band {band} of the fit does not reach {n * fref / 1e6:g} MHz")
        runs = park_runs(work, band, vctrl, n, fref)
    if (runs["band"], runs["n"], runs["fref"]) != (band, n, fref) or \
            (vctrl is not None and runs["vctrl"] != vctrl):
        raise FitFailed(f"the park runs were made in band {runs['band']} at "
                        f"{runs['vctrl']:.4f} V, not where this fit asks")
    vctrl = runs["vctrl"]
    d = runs["park"]
    samples, rise = park_samples(d, float(env("SIGNOFF_VDD")), f["window"]["t_fb_a"], n)
    for x, i, m in sorted(samples):
        print(f"fit: park L {x * 1e12:7.1f} ps: injected edge {i * 1e12:+6.1f} ps, "
              f"next periods {m * 1e12:+6.1f} ps", flush=True)

    # Leave out the entries after a missed reference edge: they parked a whole reference period,
    # which a ring in lock never does, and where they outnumber the rest their median would
    # carry the table's span away from every other sample
    samples = [x for x in samples if x[0] < 0.5 / fref]
    table = park_table(samples, d0)
    print(f"fit: rise_frac {rise:.4f}; park table (L/D, dinj/D, dnext/D): "
          + "; ".join(f"{x:.3f} {i:.4f} {m:.4f}" for x, i, m in table), flush=True)

    # Read what a park of PARK_DELAY_AT beyond the ring's own L adds to the injected edge, from
    # this run's entries and a short run whose one late edge parks the ring past it; a failed run
    # leaves the figure out, not the fit
    try:
        vdd = float(env("SIGNOFF_VDD"))
        own = own_low_time(d, vdd, f["window"]["t_fb_a"])
        parks = [(x - own, i, 0.0) for x, i in entry_delays(d, vdd, f["window"]["t_fb_a"], n)
                 if x < 0.5 / fref]
        d2 = runs["delay"]
        if isinstance(d2, Exception):
            raise d2
        more = entry_delays(d2, vdd, f["window"]["t_fb_a"], n)
        own2 = own_low_time(d2, vdd, f["window"]["t_fb_a"])
        parks += [(x - own2, i, 0.0) for x, i in more if x < 0.5 / fref]
        for x, i, _ in sorted(parks):
            print(f"fit: park {x * 1e12:7.1f} ps beyond the own L: injected edge "
                  f"{i * 1e12:+6.1f} ps", flush=True)
        delay = park_delay(parks, 0.0)
        print(f"fit: own L {own * 1e12:.1f} ps; a park of {PARK_DELAY_AT * 1e12:.0f} ps beyond "
              f"it delays the injected edge {delay * 1e12:+.2f} ps more than none", flush=True)
    except (FitFailed, OSError, ValueError) as e:
        print(f"fit: no park delay: {e}", flush=True)
        delay = None
    return {"band": band, "vctrl": vctrl, "rise_frac": rise, "table": table,
            "samples": samples, "delay": delay}


def entry_delays(d, vdd, t_fb_a, n=PARK_N):
    """(L, dinj) of every reference edge that raised A, as park_samples reads them, in seconds.

    An entry is a reference edge followed within PARK_ENTRY_WITHIN by a rise of A while en_ref is
    high. en_ref is read at A's rise, not at the edge: after a short park it sets between refd's
    edge and refm's, and the edge still enters."""
    t = d["time"]
    half_reg = float(np.median(d["xdut.vreg"])) / 2
    a_r = measure.edges(t, d["xdut.a"], half_reg, "rise")
    fb_f = measure.edges(t, d["xdut.fb"], half_reg, "fall")
    osc_r = measure.edges(t, d["xdut.osc"], vdd / 2, "rise")
    ref_r = measure.edges(t, d["xdut.refd"], vdd / 2, "rise")
    out = []
    for r in ref_r:
        a = a_r[a_r > r][:n]
        before = fb_f[fb_f < r]
        if (a.size < n or before.size == 0 or a[0] - r > PARK_ENTRY_WITHIN
                or osc_r.size == 0 or osc_r[-1] <= a[-1]
                or measure.sample(t, d["xdut.en_ref"], a[:1])[0] < vdd / 2):
            continue
        delay = osc_r[np.searchsorted(osc_r, a)] - a
        out.append((float(a[0] - before[-1] - t_fb_a),
                    float(delay[0] - np.median(delay[n - 4:]))))
    return out


def own_low_time(d, vdd, t_fb_a):
    """The ring's own L (s): fb's fall to A's next rise, less t_fb_a, the median over A's rises
    after the first reference edge, less those within PARK_ENTRY_WITHIN of the reference edge
    before them."""
    t = d["time"]
    half_reg = float(np.median(d["xdut.vreg"])) / 2
    a_r = measure.edges(t, d["xdut.a"], half_reg, "rise")
    fb_f = measure.edges(t, d["xdut.fb"], half_reg, "fall")
    ref_r = measure.edges(t, d["xdut.refd"], vdd / 2, "rise")
    if ref_r.size == 0:
        raise FitFailed("the park run showed no reference edge")
    lows = []
    for a in a_r[a_r > ref_r[0]]:
        last = ref_r[ref_r < a][-1]
        before = fb_f[fb_f < a]
        if a - last > PARK_ENTRY_WITHIN and before.size:
            lows.append(a - before[-1] - t_fb_a)
    if len(lows) < 3:
        raise FitFailed(f"the park run showed {len(lows)} of the ring's own rises of A, not 3")
    return float(np.median(lows))


def park_delay(samples, own, park=PARK_DELAY_AT, reach=PARK_DELAY_REACH):
    """The injected edge's extra delay (s) after a park `park` beyond the ring's own L, over an
    entry with none: dinj at own + park less dinj at own. Each is linear between the samples on
    either side of it, or on the line through the two outermost samples if it lies at most reach
    beyond them; raises if a park lies farther out or fewer than two samples are given."""
    pts = sorted((x[0] - own, x[1]) for x in samples)
    if len(pts) < 2:
        raise FitFailed(f"the park run gave {len(pts)} samples for the park delay, not 2")

    def at(p):
        if p < pts[0][0] - reach or p > pts[-1][0] + reach:
            raise FitFailed(f"the park run's parks ({pts[0][0] * 1e12:.0f} to "
                            f"{pts[-1][0] * 1e12:.0f} ps) do not reach {p * 1e12:.0f} ps")
        k = min(max(int(np.searchsorted([q[0] for q in pts], p)), 1), len(pts) - 1)
        (x0, y0), (x1, y1) = pts[k - 1], pts[k]
        return y0 if x1 == x0 else y0 + (y1 - y0) * (p - x0) / (x1 - x0)

    return float(at(park) - at(0.0))


def park_params(park):
    """The ring's rise_frac and park table from fit_park's result; with None, a ring of equal
    transits and no park memory."""
    p = {"rise_frac": 0.5}
    for k in range(PARK_POINTS):
        p[f"park_x{k}"], p[f"park_i{k}"], p[f"park_n{k}"] = float(k), 0.0, 0.0
    if park is not None:
        p["rise_frac"] = park["rise_frac"]
        for k, (x, i, m) in enumerate(park["table"]):
            p[f"park_x{k}"], p[f"park_i{k}"], p[f"park_n{k}"] = x, i, m
    return p
