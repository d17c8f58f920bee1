"""Jitter budget"""

import json
import os
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import measure  # noqa: E402

# Operating point of the budget
N = 10
F_REF = 50e6
F_OUT = N * F_REF
JITTER_BAND = (10e3, 25e6)

# Pump on-time of a compare at lock
PUMP_ON = 150e-12

# Simulation settings
BAND = 0
KICK_CHARGE = 0.25e-15
KICK_SPACING = 3
DRIFT_ORDER = 8
KICK_GUARD = 1.25
KICK_OFFSETS = (-1.2, -0.6, -0.25, 0.0, 0.25, 0.6, 1.2)
KICKS_PER_EDGE = len(KICK_OFFSETS)
SETTLE = 20e-9
SEARCH_SETTLE = 8e-9
SEARCH_RUN = 10e-9
KICK_STEP = 10e-12
NOISE_BAND = (1e3, 1e9, 5)

SOURCES = ("ring_thermal", "ring_flicker", "supply", "pump")


class BudgetError(RuntimeError):
    """A step of the budget could not be made; the budget has no figure."""


# ---------------------------------------------------------------------------------------------
# Input checks

def _finite(name, x, min_len=1):
    if x is None:
        raise ValueError(f"{name} is missing")
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as e:
        raise ValueError(f"{name} is not numeric: {e}") from None
    if a.ndim != 1 or a.size < min_len:
        raise ValueError(f"{name} needs at least {min_len} values, has shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name} holds a value that is not finite")
    return a


def read_spectrum(path):
    """An ngspice wrdata file of noise densities: frequency first, then one or more vectors.

    Returns a dict of lower-cased name -> array. Frequency must rise strictly and every density
    must be finite and not negative."""
    try:
        with open(path, encoding="ascii") as f:
            names = f.readline().split()
            rows = [line.split() for line in f if line.strip()]
    except FileNotFoundError:
        raise ValueError(f"{path}: no such spectrum file") from None
    except UnicodeDecodeError as e:
        raise ValueError(f"{path}: not a text file ({e})") from None
    if not names or names[0].lower() != "frequency":
        raise ValueError(f"{path}: first column is not frequency")
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} rows, needs at least 2")
    try:
        data = np.array([[float(x) for x in r] for r in rows])
    except ValueError as e:
        raise ValueError(f"{path}: garbled number ({e})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not match the {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise ValueError(f"{path}: frequency does not rise strictly from above zero")
    if np.any(data[:, 1:] < 0):
        raise ValueError(f"{path}: a negative density")
    return {n.lower(): data[:, k] for k, n in enumerate(names)}


# ---------------------------------------------------------------------------------------------
# Impulse sensitivity from charge kicks

def kick_shifts(series, kicks, guard):
    """Time shift caused by each kick, from the edges of one transient.

    series: list of edge-time arrays (one node and direction each) of a free-running ring;
    kicks: kick times, rising; guard: edges closer than this after a kick are not used, while
    the ring's amplitude recovers. Every edge is modelled as its series' offset, plus a period
    and a smooth drift common to all series (Legendre terms of order 2 to DRIFT_ORDER in the
    edge's nominal time, for the slow settling of vreg), plus the sum of the shifts of the kicks
    before it. Returns (shifts in s, period in s, rms residual in s)."""
    kicks = _finite("kick times", kicks)
    if np.any(np.diff(kicks) <= 0):
        raise ValueError("kick times must rise")
    if not series:
        raise ValueError("no edge series")
    arrays = [_finite(f"edge series {k}", s, 4) for k, s in enumerate(series)]
    guess = np.median(np.concatenate([np.diff(a) for a in arrays]))
    if guess <= 0:
        raise ValueError("edges do not rise")
    rows = []
    for k, a in enumerate(arrays):
        index = np.round((a - a[0]) / guess)
        if np.any(np.diff(index) != 1):
            raise ValueError(f"edge series {k} skips or repeats a period")
        for e, j in zip(a, index):
            since = e - kicks
            if np.any((since >= 0) & (since < guard)):
                continue
            rows.append((k, j, a[0] + guess * j, e, (since >= guard).astype(float)))
    kicks_seen = np.sum([r[4] for r in rows], axis=0)
    if np.any(kicks_seen == 0):
        raise ValueError(f"{int(np.sum(kicks_seen == 0))} kicks have no edge after them")
    nominal = np.array([r[2] for r in rows])
    x = 2 * (nominal - nominal.min()) / (np.ptp(nominal) or 1.0) - 1
    drift = np.polynomial.legendre.legvander(x, DRIFT_ORDER)[:, 2:]
    offsets = np.zeros((len(rows), len(arrays)))
    offsets[np.arange(len(rows)), [r[0] for r in rows]] = 1.0
    steps = np.array([r[1] for r in rows])[:, None]
    after = np.array([r[4] for r in rows])
    a_matrix = np.hstack([offsets, steps, drift, after])
    b = np.array([r[3] - arrays[r[0]][0] for r in rows])
    if len(rows) <= a_matrix.shape[1]:
        raise ValueError("fewer usable edges than unknowns")
    scale = np.linalg.norm(a_matrix, axis=0)
    solution, _, rank, _ = np.linalg.lstsq(a_matrix / scale, b, rcond=None)
    if rank < a_matrix.shape[1]:
        raise ValueError("kick shifts cannot be told apart (two kicks with no edge between)")
    solution = solution / scale
    residual = b - a_matrix @ solution
    first = len(arrays) + 1 + drift.shape[1]
    return solution[first:], solution[len(arrays)], float(np.sqrt(np.mean(residual ** 2)))


def _periodic(phase, values, period):
    """Sorted phases in [0, period) with their values, wrapped once for the integral."""
    phase = _finite("phase", phase, 2)
    values = np.asarray(values, dtype=float)
    if values.shape[0] != phase.size:
        raise ValueError("phase and values differ in length")
    if not np.all(np.isfinite(values)):
        raise ValueError("a value is not finite")
    if period <= 0 or np.any(phase < 0) or np.any(phase >= period):
        raise ValueError("phases must lie in [0, period)")
    order = np.argsort(phase)
    p, v = phase[order], values[order]
    return np.concatenate([p, [p[0] + period]]), np.concatenate([v, v[:1]])


def cycle_integral(phase, values, period):
    """Integral over one period of a periodic function known at scattered phases (trapezoid)."""
    p, v = _periodic(phase, values, period)
    return np.trapezoid(v, p, axis=0)


def white_period_variance(phase, sensitivity, density, period):
    """Variance (s^2) added to each period by white current noise of one-sided density
    density(phase) (A^2/Hz) into a node of time sensitivity sensitivity(phase) (s/C)."""
    h = _finite("sensitivity", sensitivity, 2)
    s = _finite("density", density, 2)
    if np.any(s < 0):
        raise ValueError("a negative density")
    return 0.5 * cycle_integral(phase, h * h * s, period)


def flicker_coefficient(phase, sensitivity, density, period):
    """Time shift per period (s/sqrt(Hz)) from one device's flicker current, whose one-sided
    density density(phase) (A^2/Hz, one frequency) keeps its sign over the cycle."""
    h = _finite("sensitivity", sensitivity, 2)
    s = _finite("density", density, 2)
    if np.any(s < 0):
        raise ValueError("a negative density")
    return cycle_integral(phase, h * np.sqrt(s), period)


# ---------------------------------------------------------------------------------------------
# Spectra and the MDLL's reset

def per_sample(density, f, f_sample):
    """Two-sided spectrum per sample of samples of a slow process of one-sided density."""
    return 0.5 * f_sample * np.asarray(density, dtype=float) * np.sinc(f / f_sample) ** 2


def mdll_psd(f, ring_increments, pump_increments, n, g, f_out):
    """One-sided density (s^2/Hz) of the MDLL output's time error at offsets f.

    ring_increments(w): two-sided spectrum per output period of the ring's period noise, at
    normalized frequencies w in [0, pi]; pump_increments(W): the same per reference cycle of
    the period change that the pump's noise charge makes, W in [0, pi]. Within reference cycle
    k the output edge j (edge 0 is the reference's) lies the sum of the ring's first j period
    errors plus j times the period error d[k] away from ideal; the detector sees the Nth, and
    d[k+1] = (1 - g) d[k] - g/N (sum of the cycle's N errors) + pump noise. The result is the
    time-averaged spectrum of this cyclostationary sequence, found exactly by lifting it to
    vectors of N."""
    f = _finite("offset frequencies", f)
    if n < 1 or not (0 <= g < 2):
        raise ValueError(f"N = {n} and g = {g} do not make a stable loop")
    steps = np.arange(n)
    lower = (steps[:, None] >= steps[None, :] + 1).astype(float)
    ramp = steps.astype(float)
    out = np.empty(f.size)
    for i, fi in enumerate(f):
        w = 2 * np.pi * fi / f_out
        big_w = n * w
        wp = (big_w + 2 * np.pi * np.arange(n)) / n
        wf = np.where(wp > np.pi, 2 * np.pi - wp, wp)
        s_u = np.asarray(ring_increments(wf), dtype=float)
        if s_u.shape != (n,) or not np.all(np.isfinite(s_u)) or np.any(s_u < 0):
            raise ValueError("ring spectrum is not finite and positive")
        diff = steps[:, None] - steps[None, :]
        s_lift = (s_u[None, None, :] * np.exp(1j * wp[None, None, :] * diff[:, :, None])).sum(2) / n
        # d[k] follows the pump's charge through the loop's integrator
        z = np.exp(-1j * big_w)
        loop = z / (1 - (1 - g) * z)
        gain = lower - (g / n) * loop * np.outer(ramp, np.ones(n))
        folded = big_w % (2 * np.pi)
        s_d = float(np.asarray(pump_increments(np.array([min(folded, 2 * np.pi - folded)])))[0])
        if not np.isfinite(s_d) or s_d < 0:
            raise ValueError("pump spectrum is not finite and positive")
        s_y = gain @ s_lift @ gain.conj().T + s_d * abs(loop) ** 2 * np.outer(ramp, ramp)
        a = np.exp(-1j * w * steps)
        out[i] = 2 * float(np.real(a @ s_y @ a.conj())) / n / f_out
    return out


def free_running_psd(f, ring_increments, f_out):
    """One-sided density (s^2/Hz) of a free-running ring's time error: its period errors summed."""
    f = _finite("offset frequencies", f)
    w = 2 * np.pi * f / f_out
    return 2 * np.asarray(ring_increments(w), dtype=float) / np.abs(1 - np.exp(-1j * w)) ** 2 / f_out


def rms_jitter(f, density, f_low, f_high):
    """rms (s) of a one-sided time-error density over [f_low, f_high], log-log interpolated."""
    f = _finite("frequency", f, 2)
    s = _finite("density", density, 2)
    if f.size != s.size or np.any(np.diff(f) <= 0):
        raise ValueError("frequency must rise and match the density")
    if np.any(s <= 0):
        raise ValueError("a density is not positive")
    if f_low < f[0] * (1 - 1e-9) or f_high > f[-1] * (1 + 1e-9) or f_high <= f_low:
        raise ValueError(f"band {f_low:g}-{f_high:g} Hz is outside {f[0]:g}-{f[-1]:g} Hz")
    grid = np.geomspace(f_low, f_high, 4000)
    dense = np.exp(np.interp(np.log(grid), np.log(f), np.log(s)))
    return float(np.sqrt(np.trapezoid(dense, grid)))


def phase_noise_dbc(density, f_out):
    """Single-sideband phase noise (dBc/Hz) of a one-sided time-error density."""
    return 10 * np.log10(0.5 * (2 * np.pi * f_out) ** 2 * np.asarray(density, dtype=float))


def log_interp(f, x, y):
    """Log-log interpolation of a positive density, flat beyond its ends."""
    y = np.maximum(np.asarray(y, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(np.maximum(f, x[0])), np.log(x), np.log(y)))


# ---------------------------------------------------------------------------------------------
# Simulations at the corner

def _ring_frequency(d, settle):
    vreg = float(np.median(d["vreg"][d["time"] > settle]))
    rise = measure.edges(d["time"], d["a"], vreg / 2, "rise")
    rise = rise[rise > settle]
    if rise.size < 3:
        raise BudgetError(f"the ring stopped or runs too slowly: {rise.size} rising edges after "
                          f"{settle * 1e9:g} ns")
    period = (rise[-1] - rise[0]) / (rise.size - 1)
    return 1 / period, vreg, rise


def _point(decks, run_dir, tag, band, vctrl, save):
    """One short free-running run: (frequency, mean vreg, waveforms)."""
    out = decks.ring_tran(run_dir, tag, band, vctrl, SEARCH_SETTLE + SEARCH_RUN, 10e-12, save)
    d = measure.read_wrdata(out)
    f, vreg, _ = _ring_frequency(d, SEARCH_SETTLE)
    print(f"noise: ring at vctrl {vctrl:.4f} V runs at {f / 1e6:.2f} MHz, vreg {vreg:.4f} V",
          flush=True)
    return f, vreg, d


def find_vctrl(decks, run_dir, band, save, vdd):
    """vctrl at which the ring runs at F_OUT, by the secant method from two points.

    Returns (vctrl, frequency, mean vreg, waveforms of that run)."""
    a, b = 1.0, 1.05
    fa, _, _ = _point(decks, run_dir, "search0", band, a, save)
    fb, vb, db = _point(decks, run_dir, "search1", band, b, save)
    for k in range(2, 9):
        if abs(fb / F_OUT - 1) < 1e-3:
            return b, fb, vb, db
        if fb == fa:
            raise BudgetError("the ring's frequency does not move with vctrl")
        c = b + (F_OUT - fb) * (b - a) / (fb - fa)
        c = float(np.clip(c, 0.5, vdd - 0.2))
        fc, vc, dc = _point(decks, run_dir, f"search{k}", band, c, save)
        a, fa, b, fb, vb, db = b, fb, c, fc, vc, dc
    raise BudgetError(f"no vctrl found for {F_OUT / 1e6:g} MHz in band {band} "
                      f"(last {fb / 1e6:.1f} MHz at {b:.3f} V)")


def _crossings(d, nodes, level, start):
    series = []
    for n in nodes:
        for kind in ("rise", "fall"):
            e = measure.edges(d["time"], d[n], level, kind)
            series.append(e[e > start])
    return series


def plan_kicks(d, path, vreg, period, start, count):
    """Kick times: KICKS_PER_EDGE across each transition of every ring node and one in each
    level between, every KICK_SPACING periods from start. Returns a list of (node, time)."""
    ref = measure.edges(d["time"], d["a"], vreg / 2, "rise")
    ref = ref[ref > SEARCH_SETTLE]
    if ref.size < 3:
        raise BudgetError("too few periods in the planning run")
    t_ref = ref[-2]
    window = (d["time"] >= t_ref - 0.3 * period) & (d["time"] <= t_ref + 1.3 * period)
    t = d["time"][window]
    plans = []
    for n in path:
        v = d[n][window]
        phases = []
        for kind in ("rise", "fall"):
            mid = measure.edges(t, v, vreg / 2, kind)
            lo = measure.edges(t, v, 0.2 * vreg, kind)
            hi = measure.edges(t, v, 0.8 * vreg, kind)
            mid = mid[mid >= t_ref - 0.05 * period]
            if mid.size < 1 or lo.size < 1 or hi.size < 1:
                raise BudgetError(f"ring node {n} has no whole {kind} in a period")
            width = abs(hi[np.argmin(abs(hi - mid[0]))] - lo[np.argmin(abs(lo - mid[0]))]) / 0.6
            spread = np.array(KICK_OFFSETS) * width
            phases += list(mid[0] - t_ref + spread)
        edges_at = sorted(p % period for p in phases[KICKS_PER_EDGE // 2::KICKS_PER_EDGE])
        phases += [(edges_at[0] + edges_at[1]) / 2, (edges_at[1] + edges_at[0] + period) / 2]
        plans += [(n, p % period) for p in phases]
    # alternate a node's rise and fall kicks, whose shifts are of opposite sign, so that the
    # ring's phase stays near the plan; interleave the nodes
    per_node = 2 * KICKS_PER_EDGE + 2
    order = []
    for i in range(KICKS_PER_EDGE):
        for k in range(len(path)):
            order += [k * per_node + i, k * per_node + KICKS_PER_EDGE + i]
    for k in range(len(path)):
        order += [k * per_node + 2 * KICKS_PER_EDGE, k * per_node + 2 * KICKS_PER_EDGE + 1]
    kicks = []
    for slot, i in enumerate(order[:count]):
        n, p = plans[i]
        kicks.append((n, start + slot * KICK_SPACING * period + p))
    return kicks


def measure_isf(decks, run_dir, band, vctrl, path, save, plan_run, vreg, period):
    """Time sensitivity of every ring node from one transient of charge kicks.

    Returns (kicks as (node, phase, sensitivity s/C), period, residual s, waveforms)."""
    count = len(path) * (2 * KICKS_PER_EDGE + 2)
    start = SETTLE + 4 * period
    plan = plan_kicks(plan_run, path, vreg, period, start, count)
    kicks = {}
    for n, t in plan:
        kicks.setdefault(n, []).append((t, KICK_CHARGE))
    tstop = plan[-1][1] + (KICK_SPACING + 1) * period
    out = decks.ring_tran(run_dir, "isf", band, vctrl, tstop, KICK_STEP, save, kicks)
    d = measure.read_wrdata(out)
    series = _crossings(d, path, vreg / 2, SETTLE)
    times = np.array([t for _, t in plan])
    shifts, t_period, residual = kick_shifts(series, times, KICK_GUARD * period)
    ref = measure.edges(d["time"], d["a"], vreg / 2, "rise")
    found = []
    for (n, t), shift in zip(plan, shifts):
        before = ref[ref < t]
        if before.size == 0:
            raise BudgetError("a kick came before the ring's first edge")
        found.append((n, (t - before[-1]) % t_period, shift / KICK_CHARGE))
    print(f"noise: {len(plan)} kicks of {KICK_CHARGE * 1e15:g} fC, period {t_period * 1e12:.2f} ps, "
          f"edge residual {residual * 1e15:.1f} fs", flush=True)
    return found, t_period, residual, d


def bias_points(d, nodes, phases, period, vreg):
    """Every listed node's voltage at each phase of the last whole period before the kicks."""
    ref = measure.edges(d["time"], d["a"], vreg / 2, "rise")
    ref = ref[(ref > SETTLE) & (ref < SETTLE + 3.5 * period)]
    if ref.size < 2:
        raise BudgetError("no whole period before the kicks")
    t0 = ref[-2]
    return [{n: float(np.interp(t0 + p, d["time"], d[n])) for n in nodes} for p in phases]


def gate_spectra(decks, run_dir, node, gates, points):
    """Per-device white and flicker densities of the gates driving one node at its bias points.

    Returns (frequency, white[point] in A^2/Hz, flicker dict device -> [point, frequency])."""
    tag = f"gates_{node}"
    names = decks.gate_noise(run_dir, tag + "_names", gates, points, NOISE_BAND)
    devices = {}
    for inst, found in names.items():
        base = sorted({x for x in found if x.split(".")[-1].startswith("msky130")})
        if not base:
            raise BudgetError(f"no devices found in gate {inst}")
        devices[inst] = base + [b + ".1overf" for b in base]
    files = decks.gate_noise(run_dir, tag, gates, points, NOISE_BAND, devices)
    freq, white, flicker = None, np.zeros(len(points)), {}
    for (k, inst), path in files.items():
        s = read_spectrum(path)
        if freq is None:
            freq = s["frequency"]
        elif s["frequency"].size != freq.size or np.any(s["frequency"] != freq):
            raise BudgetError(f"{path}: a different frequency grid")
        for b in devices[inst][:len(devices[inst]) // 2]:
            total, flick = s[b] ** 2, s[b + ".1overf"] ** 2
            white[k] += max(total[-1] - flick[-1], 0.0)
            flicker.setdefault(b, np.zeros((len(points), freq.size)))[k] = flick
    return freq, white, flicker


def budget(run_dir, g, c_loop, icp_code, n=N, band=BAND):
    """Jitter budget of the MDLL output at 500 MHz from 50 MHz at this signoff corner.

    Call inside a signoff command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD set, the
    leaf cells in the bench's `cell`): budget(os.environ["SIGNOFF_DIR"], g, c_loop, icp_code),
    with the loop gain, the filter's capacitance (F) and the logic's pump code at the lock point
    as the fitted model gives them. It runs
    its decks in run_dir/noise and returns a dict: jitter_rms_ps (the total), jitter_<source>_ps
    for each of SOURCES, and the sensitivities behind them. Every figure is a model estimate from
    simulated sensitivities and device noise. Raises BudgetError or noise_decks.DeckError when a
    step fails."""
    import noise_decks as decks

    cpu0 = _cpu()
    if not (np.isfinite(c_loop) and 1e-12 < c_loop < 100e-12):
        raise BudgetError(f"loop capacitance {c_loop} F is not a fitted filter's")
    if int(icp_code) != icp_code or not 1 <= icp_code <= 31:
        raise BudgetError(f"icp code {icp_code} is not one of 1-31")
    work = os.path.abspath(os.path.join(run_dir, "noise"))
    os.makedirs(work, exist_ok=True)
    vdd = float(decks.env("SIGNOFF_VDD"))
    _, gates = decks.ring(band)
    nodes = sorted({x for gate in gates for x in gate[2]} - {"0"})

    # find the 500 MHz point and the ring's path
    vctrl, f0, vreg0, plan_run = find_vctrl(decks, work, band, nodes, vdd)
    f1, vreg1, _ = _point(decks, work, "lock_up", band, vctrl + 0.02, nodes)
    period = 1 / f0
    k_ctrl = (1 / f1 - 1 / f0) / 0.02
    k_vreg = (1 / f1 - 1 / f0) / (vreg1 - vreg0)
    if not (k_ctrl < 0 and k_vreg < 0):
        raise BudgetError("the ring does not speed up with vctrl and vreg")
    late = plan_run["time"] > SEARCH_SETTLE
    toggling = {x for x in nodes if np.ptp(plan_run[x][late]) > 0.5 * vreg0}
    path, driven = decks.ring_path(gates, band, toggling)
    iload = float(np.mean(plan_run["i(vload)"][late]))
    print(f"noise: ring path {' '.join(path)}; dT/dvctrl {k_ctrl * 1e9:.3f} ns/V, "
          f"dT/dvreg {k_vreg * 1e9:.3f} ns/V, ring current {iload * 1e6:.1f} uA", flush=True)

    # impulse sensitivity
    found, period, residual, isf_run = measure_isf(decks, work, band, vctrl, path, nodes,
                                                   plan_run, vreg0, period)

    # device noise at the cycle's bias points, per ring node
    sigma2 = 0.0
    flicker_c2 = None
    isf = {}
    for node in path:
        phase = np.array([p for x, p, _ in found if x == node])
        h = np.array([s for x, _, s in found if x == node])
        points = bias_points(isf_run, nodes, phase, period, vreg0)
        freq, white, flicker = gate_spectra(decks, work, node, driven[node], points)
        sigma2 += white_period_variance(phase, h, white, period)
        if flicker_c2 is None:
            flicker_c2 = np.zeros(freq.size)
        for device, dens in flicker.items():
            c = np.array([flicker_coefficient(phase, h, dens[:, j], period) for j in range(freq.size)])
            flicker_c2 += c * c
        isf[node] = {"phase_s": phase.tolist(), "sensitivity_s_per_c": h.tolist(),
                     "white_a2_per_hz": white.tolist()}

    # supply and pump
    supply = read_spectrum(decks.supply_noise(work, "supply", vctrl, iload, NOISE_BAND))
    k_d = -k_ctrl / 2
    code = int(icp_code)
    pump_file, pump_net = decks.pump_noise(work, "pump", vctrl, code, NOISE_BAND)
    pump = read_spectrum(pump_file)
    inputs = {
        "freq": freq.tolist(), "sigma2": sigma2, "flicker_c2": flicker_c2.tolist(),
        "f_supply": supply["frequency"].tolist(), "s_supply": (supply["onoise_spectrum"] ** 2).tolist(),
        "k_vreg": k_vreg, "f_pump": pump["frequency"].tolist(),
        "s_pump": (pump["onoise_spectrum"] ** 2).tolist(), "k_d": k_d, "n": n, "period": period,
        "c_loop": c_loop,
    }
    result = combine(g=g, **inputs)
    result.update({
        "inputs": inputs,
        "vctrl_500_v": vctrl, "vreg_500_v": vreg0, "band": band, "loop_gain": g,
        "kd_ns_per_v": k_d * 1e9, "dt_dvreg_ns_per_v": k_vreg * 1e9, "icp_code": code,
        "c_loop_pf": c_loop * 1e12,
        "pump_net_ua": pump_net * 1e6, "kicks": len(found), "kick_residual_fs": residual * 1e15,
        "path": path, "isf": isf, "cpu_s": _cpu() - cpu0,
    })
    with open(os.path.join(work, "budget.json"), "w") as f:
        json.dump(result, f, indent=1)
    return result


def combine(freq, sigma2, flicker_c2, f_supply, s_supply, k_vreg, f_pump, s_pump, k_d, g, n, period,
            c_loop):
    """Per-source and total jitter of the MDLL output from the simulated sensitivities."""
    f_out = 1 / period
    f_ref = f_out / n
    freq = _finite("frequency", freq, 2)
    flicker_c2 = _finite("flicker", flicker_c2, 2)
    pump_white = float(s_pump[-1])
    pump_flicker = np.maximum(np.asarray(s_pump) - pump_white, 0.0)
    if not (np.isfinite(c_loop) and c_loop > 0):
        raise BudgetError(f"loop capacitance {c_loop} F is not positive")
    pump_scale = (2 * k_d / c_loop) ** 2

    def f_of(w, rate):
        return np.maximum(np.asarray(w) * rate / (2 * np.pi), freq[0])

    def zero(w):
        return np.zeros(np.size(w))

    ring = {
        "ring_thermal": lambda w: np.full(np.size(w), sigma2),
        "ring_flicker": lambda w: per_sample(log_interp(f_of(w, f_out), freq, flicker_c2),
                                             f_of(w, f_out), f_out),
        "supply": lambda w: per_sample(k_vreg ** 2 * log_interp(f_of(w, f_out), f_supply, s_supply),
                                       f_of(w, f_out), f_out),
    }

    def pump(w):
        fw = f_of(w, f_ref)
        return pump_scale * (0.5 * pump_white * PUMP_ON
                             + per_sample(PUMP_ON ** 2 * log_interp(fw, f_pump, pump_flicker + 1e-300),
                                          fw, f_ref))

    offsets = np.geomspace(JITTER_BAND[0], JITTER_BAND[1], 61)
    spectra = {}
    for name in SOURCES:
        if name == "pump":
            spectra[name] = mdll_psd(offsets, zero, pump, n, g, f_out)
        else:
            spectra[name] = mdll_psd(offsets, ring[name], lambda w: np.zeros(np.size(w)), n, g, f_out)
    total = sum(spectra.values())
    result = {"jitter_rms_ps": rms_jitter(offsets, total, *JITTER_BAND) * 1e12}
    for name in SOURCES:
        result[f"jitter_{name}_ps"] = rms_jitter(offsets, spectra[name], *JITTER_BAND) * 1e12
    free = sum(free_running_psd(offsets, ring[name], f_out) for name in ring)
    result["period_jitter_fs"] = float(np.sqrt(sigma2)) * 1e15
    result["ring_pn_1mhz_dbc"] = float(np.interp(6.0, np.log10(offsets), phase_noise_dbc(free, f_out)))
    result["spectra"] = {"offset_hz": offsets.tolist(), "free_running": free.tolist(),
                         **{k: v.tolist() for k, v in spectra.items()}}
    return result


def regain(result, g):
    """The same budget at another loop gain g, from a budget's saved sensitivities.

    The pump's noise stays that of the code chosen for the budget's own g."""
    return combine(g=g, **result["inputs"])


def _cpu():
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise SystemExit("SIGNOFF_DIR is not set: run through a signoff command bench")
    if len(sys.argv) != 5:
        raise SystemExit("usage: noise.py G C_LOOP_PF ICP_CODE BAND (the lock point's loop gain, "
                         "fitted filter capacitance and pump code)")
    g, c_loop = float(sys.argv[1]), float(sys.argv[2]) * 1e-12
    code, band = int(sys.argv[3]), int(sys.argv[4])
    start = time.time()
    try:
        result = budget(run_dir, g, c_loop, code, band=band)
    except Exception as e:  # every failure ends the bench without a figure
        raise SystemExit(f"noise: {type(e).__name__}: {e}")
    print(f"noise: model estimate from simulated sensitivities and device noise, "
          f"band {band}, g = {g:g}, {time.time() - start:.0f} s", flush=True)
    for key in ["jitter_rms_ps"] + [f"jitter_{s}_ps" for s in SOURCES] + [
            "period_jitter_fs", "ring_pn_1mhz_dbc", "vctrl_500_v", "kd_ns_per_v",
            "dt_dvreg_ns_per_v", "icp_code", "c_loop_pf", "kicks", "kick_residual_fs", "cpu_s"]:
        print(f"{key} = {result[key]:.4g}")


if __name__ == "__main__":
    main()
