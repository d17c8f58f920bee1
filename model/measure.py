"""Measurements on ngspice transient results for the loop and window benches.

All times are in seconds and currents in amperes, as ngspice writes them; a function whose name
ends in _ps or _pct returns picoseconds or percent. Every function raises ValueError with the
reason on missing, empty, garbled or non-monotonic input, and never returns a silent zero.
A loop that does not lock raises NoLock, which the calling bench must let end it with a failure.

The benches put model/ on sys.path and `import measure`. A typical loop measurement:
    d = read_wrdata("loop.txt")
    osc = edges(d["time"], d["osc"], vdd / 2, "rise")
    inj = injected_edges(osc, ref_edges_that_entered)
    c = ref_cycles(osc, inj, n)
    k = lock_cycles(c["count"], c["err"], n)
    print(f"lock_cycles = {k}")
    h = held_periods(osc, inj[k:])
    print(f"period_error_ps = {period_error_ps(h['replaced'] - h['mean']):.2f}")
"""

import re
import warnings

import numpy as np

__all__ = [
    "NoLock",
    "read_wrdata",
    "edges",
    "sample",
    "high_time",
    "injected_edges",
    "ref_cycles",
    "ref_periods",
    "lock_cycles",
    "period_error_ps",
    "held_periods",
    "forwarded_edges",
    "held_figures",
    "duty_pct",
    "period_duty_pct",
    "duty_figures",
    "mean_power_mw",
    "window_margins",
    "handoff_margins",
    "margin_figures",
    "cycle_count_errors",
    "compared_edges",
    "step_error_pct",
    "step_tail_error_pct",
    "wrong_sign_cycles",
    "net_charge",
    "net_charge_sign",
    "window_judge",
    "window_figures",
]


class NoLock(RuntimeError):
    """The loop never met the lock condition: a failed run, not a bad input."""


def _series(name, x, min_len=1):
    """x as a finite 1-D float array of at least min_len values."""
    if x is None:
        raise ValueError(f"{name} is missing")
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as e:
        raise ValueError(f"{name} is not numeric: {e}") from None
    if a.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {a.shape}")
    if a.size < min_len:
        raise ValueError(f"{name} has {a.size} values, needs at least {min_len}")
    if not np.all(np.isfinite(a)):
        i = int(np.flatnonzero(~np.isfinite(a))[0])
        raise ValueError(f"{name} has a non-finite value at index {i}")
    return a


def _increasing(name, a):
    """Raise unless a is strictly increasing."""
    d = np.diff(a)
    if np.any(d <= 0):
        i = int(np.flatnonzero(d <= 0)[0])
        raise ValueError(f"{name} is not strictly increasing at index {i + 1} "
                         f"({a[i]:.6e} then {a[i + 1]:.6e})")


def _scalar(name, x):
    if x is None:
        raise ValueError(f"{name} is missing")
    try:
        f = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {x!r}") from None
    if not np.isfinite(f):
        raise ValueError(f"{name} is not finite: {x!r}")
    return f


def _positive_int(name, x):
    if isinstance(x, (bool, np.bool_)) or not isinstance(x, (int, np.integer, float, np.floating)):
        raise ValueError(f"{name} must be a positive integer, got {x!r}")
    if not np.isfinite(x) or int(x) != x or x < 1:
        raise ValueError(f"{name} must be a positive integer, got {x!r}")
    return int(x)


def _count(name, x):
    if isinstance(x, (bool, np.bool_)) or not isinstance(x, (int, np.integer)) or x < 0:
        raise ValueError(f"{name} must be a count, got {x!r}")
    return int(x)


def _waveform(t, v):
    t = _series("t", t, 2)
    v = _series("v", v, 2)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} samples and v has {v.size}")
    _increasing("t", t)
    return t, v


# ngspice writes a node voltage as v(node) and keeps the case the deck used; names are not case
# sensitive in ngspice, so names are lower-cased and v(node) of a single node becomes node.
_NODE_VOLTAGE = re.compile(r"^v\(([^,()\s]+)\)$")


def _vector_name(raw):
    name = raw.lower()
    m = _NODE_VOLTAGE.match(name)
    return m.group(1) if m else name


def _is_number(s):
    try:
        float(s)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames set.

    The first line holds the vector names, the first of them time; each further line holds one
    sample of every vector. Returns a dict of name -> float array, time under 'time'. Names are
    lower-cased and a single node's voltage v(osc) is stored as osc; every other name (i(vdd),
    vdd#branch, v(a,b)) is kept lower-cased as written. Time must be strictly increasing.
    """
    if path is None:
        raise ValueError("wrdata path is missing")
    try:
        with open(path, encoding="ascii") as f:
            header = f.readline()
            raw = header.split()
            if not raw:
                raise ValueError(f"{path}: empty file or empty header line")
            if _is_number(raw[0]):
                raise ValueError(f"{path}: first line holds numbers, not vector names; "
                                 "write the file with 'set wr_vecnames'")
            with warnings.catch_warnings():
                # numpy only warns, and returns no rows, on a file with no data
                warnings.simplefilter("error", UserWarning)
                data = np.loadtxt(f, dtype=float, ndmin=2)
    except FileNotFoundError:
        raise ValueError(f"{path}: no such wrdata file") from None
    except UnicodeDecodeError as e:
        raise ValueError(f"{path}: not an ngspice wrdata text file ({e})") from None
    except UserWarning as e:
        raise ValueError(f"{path}: vector names but no data ({e})") from None
    except ValueError as e:
        if str(e).startswith(str(path)):
            raise
        raise ValueError(f"{path}: garbled data, {e}") from None
    names = [_vector_name(r) for r in raw]
    if names[0] != "time":
        raise ValueError(f"{path}: first column is '{raw[0]}', not time; "
                         "read_wrdata reads transient results only")
    if names.count("time") > 1:
        raise ValueError(f"{path}: time appears {names.count('time')} times; "
                         "write the file with 'set wr_singlescale'")
    seen = {}
    for r, n in zip(raw, names):
        if n in seen:
            raise ValueError(f"{path}: vectors '{seen[n]}' and '{r}' both read as '{n}'")
        seen[n] = r
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns of data, the header names {len(names)}")
    if data.shape[0] < 2:
        raise ValueError(f"{path}: {data.shape[0]} samples, needs at least 2")
    bad = ~np.isfinite(data)
    if bad.any():
        k, j = (int(x) for x in np.argwhere(bad)[0])
        raise ValueError(f"{path}: data line {k + 1}, column '{raw[j]}' is not finite")
    try:
        _increasing("time", data[:, 0])
    except ValueError as e:
        raise ValueError(f"{path}: {e}") from None
    return {n: data[:, j].copy() for j, n in enumerate(names)}


def edges(t, v, thr, kind):
    """Times at which v crosses thr, linearly interpolated between samples.

    A sample at or above thr is high, one below it is low; kind 'rise' gives the low-to-high
    changes and 'fall' the high-to-low ones, so rises and falls alternate. An empty array means
    v never crossed thr that way: the caller decides whether that is a failure.
    """
    t, v = _waveform(t, v)
    thr = _scalar("thr", thr)
    if kind not in ("rise", "fall"):
        raise ValueError(f"kind must be 'rise' or 'fall', got {kind!r}")
    high = v >= thr
    if kind == "rise":
        i = np.flatnonzero(~high[:-1] & high[1:])
    else:
        i = np.flatnonzero(high[:-1] & ~high[1:])
    return t[i] + (thr - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def sample(t, v, times):
    """v at each of times, linearly interpolated; every time must lie inside the data."""
    t, v = _waveform(t, v)
    x = _series("times", times, 1)
    if x.min() < t[0] or x.max() > t[-1]:
        raise ValueError(f"times {x.min():.6e}..{x.max():.6e} s reach outside the data "
                         f"{t[0]:.6e}..{t[-1]:.6e} s")
    return np.interp(x, t, v)


def high_time(t, v, thr, bounds):
    """Time v spends at or above thr in each span [bounds[k], bounds[k + 1]] (s).

    The high spans run from each rising crossing of thr to the next falling one (see edges);
    v high at the first or last sample is high from the start or to the end of the data.
    """
    t, v = _waveform(t, v)
    thr = _scalar("thr", thr)
    b = _series("bounds", bounds, 2)
    _increasing("bounds", b)
    if b[0] < t[0] or b[-1] > t[-1]:
        raise ValueError(f"bounds {b[0]:.6e}..{b[-1]:.6e} s reach outside the data "
                         f"{t[0]:.6e}..{t[-1]:.6e} s")
    start = edges(t, v, thr, "rise")
    stop = edges(t, v, thr, "fall")
    if v[0] >= thr:
        start = np.concatenate(([t[0]], start))
    if v[-1] >= thr:
        stop = np.concatenate((stop, [t[-1]]))
    if start.size == 0:
        return np.zeros(b.size - 1)
    width = stop - start
    done = np.concatenate(([0.0], np.cumsum(width)))
    # high time from the start of the data to each bound: the spans begun before it, the last
    # of them cut at the bound
    i = np.searchsorted(start, b, side="right") - 1
    k = np.clip(i, 0, None)
    upto = np.where(i >= 0, done[k] + np.minimum(b - start[k], width[k]), 0.0)
    return np.diff(upto)


def injected_edges(osc_rise, ref_entered):
    """The first output rising edge after each reference edge that entered the ring."""
    osc_rise = _series("osc_rise", osc_rise, 1)
    ref_entered = _series("ref_entered", ref_entered, 1)
    _increasing("osc_rise", osc_rise)
    _increasing("ref_entered", ref_entered)
    j = np.searchsorted(osc_rise, ref_entered, side="right")
    if j[-1] >= osc_rise.size:
        raise ValueError(f"no output rising edge after the reference edge at {ref_entered[-1]:.6e} s")
    inj = osc_rise[j]
    if np.any(np.diff(j) == 0):
        k = int(np.flatnonzero(np.diff(j) == 0)[0])
        raise ValueError(f"reference edges at {ref_entered[k]:.6e} and {ref_entered[k + 1]:.6e} s "
                         "have no output rising edge between them")
    return inj


def _index_of(series, times, what, among):
    """Index in series of each of times, each of which must be one of its values (to 1 fs)."""
    j = np.clip(np.searchsorted(series, times), 0, series.size - 1)
    lo = np.clip(j - 1, 0, series.size - 1)
    j = np.where(np.abs(series[lo] - times) < np.abs(series[j] - times), lo, j)
    off = np.abs(series[j] - times)
    if np.any(off > 1e-15):
        k = int(np.flatnonzero(off > 1e-15)[0])
        raise ValueError(f"{what} {k} at {times[k]:.6e} s is not one of {among}")
    return j


def ref_cycles(osc_rise, inj_times, n):
    """Split the output's rising edges into reference cycles at the injected edges.

    inj_times are the injected edges themselves, each one of osc_rise (see injected_edges).
    Reference cycle k runs from injected edge k to injected edge k + 1; its periods are the
    differences of the output rising edges in it. Returns a dict of arrays, one value a cycle:
      start       time of the injected edge that opens the cycle (s)
      count       number of output periods (rising edges from the opening injected edge on)
      replaced    the period that ends at the next injected edge (s)
      mean_other  mean of the cycle's other periods (s); NaN for a cycle of one period
      err         replaced - mean_other (s); NaN for a cycle of one period
    n is the multiplication factor, checked for sense only (the counts are what was seen).
    """
    osc_rise = _series("osc_rise", osc_rise, 2)
    inj = _series("inj_times", inj_times, 2)
    _increasing("osc_rise", osc_rise)
    _increasing("inj_times", inj)
    n = _positive_int("n", n)
    j = _index_of(osc_rise, inj, "injected edge", "the output's rising edges; pass the output "
                  "rising edge that follows each reference edge that entered the ring "
                  "(injected_edges)")
    count = np.diff(j)
    if np.any(count < 1):
        k = int(np.flatnonzero(count < 1)[0])
        raise ValueError(f"injected edges {k} and {k + 1} are the same output edge")
    period = np.diff(osc_rise)
    replaced = period[j[1:] - 1]
    mean_other = np.full(count.size, np.nan)
    for k in range(count.size):
        if count[k] > 1:
            mean_other[k] = period[j[k]:j[k + 1] - 1].mean()
    return {
        "start": inj[:-1].copy(),
        "count": count,
        "replaced": replaced,
        "mean_other": mean_other,
        "err": replaced - mean_other,
    }


def ref_periods(ref_rise, entered):
    """Reference periods between consecutive reference edges that entered the ring.

    entered are the reference edges passed to injected_edges, each one of ref_rise; the k-th
    value belongs to reference cycle k of ref_cycles. It is 1 where every reference edge enters;
    2 where the ring let one pass, as a loop at the 2x harmonic does, whose cycles hold N output
    periods over two reference periods.
    """
    ref = _series("ref_rise", ref_rise, 2)
    ent = _series("entered", entered, 2)
    _increasing("ref_rise", ref)
    _increasing("entered", ent)
    return np.diff(_index_of(ref, ent, "entered edge", "the reference's rising edges"))


def lock_cycles(counts, errs, n, tol_ps=5.0, min_run=10):
    """The first reference cycle from which every later one is held in lock, as an index.

    From the returned cycle to the last given, every cycle has exactly n output periods and an
    err (seconds, as ref_cycles gives them) within tol_ps of the mean err of those same cycles,
    and there are at least min_run of them; otherwise NoLock is raised. The test is on the
    spread, not on the size: a loop held at a steady 30 ps error is locked, and its error is
    for period_error_ps to judge. NaN is not locked. Pass the cycles that count (those after
    the release and before a phase step, with a count of 0 where a cycle spanned more than one
    reference period); the index is into what was passed.
    """
    counts = _series("counts", counts, 1)
    if errs is None:
        raise ValueError("errs is missing")
    try:
        errs = np.asarray(errs, dtype=float)
    except (TypeError, ValueError) as e:
        raise ValueError(f"errs is not numeric: {e}") from None
    if errs.ndim != 1 or errs.size != counts.size:
        raise ValueError(f"counts has {counts.size} cycles and errs has shape {errs.shape}")
    if np.any(np.isinf(errs)):
        raise ValueError("errs has an infinite value")
    n = _positive_int("n", n)
    tol = _scalar("tol_ps", tol_ps)
    if tol <= 0:
        raise ValueError(f"tol_ps must be positive, got {tol_ps!r}")
    min_run = _positive_int("min_run", min_run)

    # Start after the last cycle with a wrong count or no error
    bad = np.flatnonzero((counts != n) | np.isnan(errs))
    first = int(bad[-1]) + 1 if bad.size else 0

    # Take the earliest start whose cycles all lie within tol of their own mean
    limit = tol * 1e-12 * (1 + 1e-9)
    for k in range(first, counts.size - min_run + 1):
        tail = errs[k:]
        if np.max(np.abs(tail - tail.mean())) <= limit:
            return k
    run = counts.size - first
    if run < min_run:
        if bad.size:
            k = int(bad[-1])
            why = f"cycle {k} had {int(counts[k])} periods and err {errs[k] * 1e12:.1f} ps"
        else:
            why = f"{counts.size} cycles given"
    else:
        tail = errs[counts.size - min_run:]
        why = (f"the last {min_run} cycles spread {np.ptp(tail) * 1e12:.1f} ps "
               f"(err {tail.min() * 1e12:.1f} to {tail.max() * 1e12:.1f} ps)")
    raise NoLock(f"no lock: no run of {min_run} or more cycles to the end with N = {n} periods "
                 f"and err within {tol:g} ps of its mean ({why})")


def period_error_ps(errs):
    """Worst |replaced period - mean period| in ps over the locked cycles' errs (seconds)."""
    errs = _series("errs", errs, 1)
    return float(np.max(np.abs(errs)) * 1e12)


def held_periods(osc_rise, inj_times):
    """Every output period of the reference cycles bounded by inj_times, and their mean.

    inj_times are the injected edges that open and close the cycles (two or more, each one of
    osc_rise, see injected_edges). Returns a dict: periods (every period from the first injected
    edge to the last, s), replaced (the period that ends at each later injected edge, s) and mean
    (the mean of periods, s). The replaced cycle's period error is replaced - mean, and every
    period's deviation is periods - mean: pass either to period_error_ps for its worst.
    """
    osc_rise = _series("osc_rise", osc_rise, 2)
    inj = _series("inj_times", inj_times, 2)
    _increasing("osc_rise", osc_rise)
    _increasing("inj_times", inj)
    j = _index_of(osc_rise, inj, "injected edge", "the output's rising edges (injected_edges)")
    if np.any(np.diff(j) < 1):
        raise ValueError("two injected edges are the same output edge")
    periods = np.diff(osc_rise[j[0]:j[-1] + 1])
    replaced = osc_rise[j[1:]] - osc_rise[j[1:] - 1]
    return {"periods": periods, "replaced": replaced, "mean": float(periods.mean())}


def forwarded_edges(out_rise, osc_edges, delay_max):
    """The output's rising edge that follows each of osc_edges within delay_max (s).

    Maps edges of the ring's osc onto the forwarded clock behind the output buffer, whose
    rising edge follows osc's rising edge by the buffer's delay. An osc edge with no output
    rise within delay_max is refused.
    """
    out = _series("out_rise", out_rise, 1)
    osc = _series("osc_edges", osc_edges, 1)
    _increasing("out_rise", out)
    _increasing("osc_edges", osc)
    delay_max = _scalar("delay_max", delay_max)
    if delay_max <= 0:
        raise ValueError(f"delay_max must be positive, got {delay_max!r}")
    j = np.searchsorted(out, osc, side="right")
    late = (j >= out.size) | (out[np.clip(j, 0, out.size - 1)] - osc > delay_max)
    if np.any(late):
        k = int(np.flatnonzero(late)[0])
        raise ValueError(f"no output rising edge within {delay_max * 1e12:.0f} ps after the osc "
                         f"edge at {osc[k]:.6e} s")
    return out[j]


def held_figures(rise, inj_times):
    """Period figures of the cycles bounded by inj_times on one clock (see held_periods).

    Returns a dict: period_error_ps (worst |replaced - mean|), period_dev_max_ps (worst
    |period - mean| over every period) and period_mean_ps.
    """
    h = held_periods(rise, inj_times)
    return {"period_error_ps": period_error_ps(h["replaced"] - h["mean"]),
            "period_dev_max_ps": period_error_ps(h["periods"] - h["mean"]),
            "period_mean_ps": h["mean"] * 1e12}


def duty_pct(t, v, thr, t0, t1):
    """Mean high time over mean period, in percent, over the whole periods in [t0, t1].

    Periods run from one rising crossing of thr to the next; the high time of each is from its
    rise to its fall. At least two whole periods must lie in the span.
    """
    t, v = _waveform(t, v)
    t0 = _scalar("t0", t0)
    t1 = _scalar("t1", t1)
    if not t0 < t1:
        raise ValueError(f"t0 ({t0:.6e} s) must come before t1 ({t1:.6e} s)")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"span {t0:.6e}..{t1:.6e} s is outside the data "
                         f"{t[0]:.6e}..{t[-1]:.6e} s")
    r = edges(t, v, thr, "rise")
    f = edges(t, v, thr, "fall")
    r = r[(r >= t0) & (r <= t1)]
    if r.size < 3:
        raise ValueError(f"{r.size} rising edges in {t0:.6e}..{t1:.6e} s: "
                         "need at least two whole periods")
    # Rises and falls alternate, so each period holds exactly one fall.
    k = np.searchsorted(f, r[:-1], side="right")
    if k[-1] >= f.size or np.any(f[k] >= r[1:]):
        raise ValueError("a period without a falling edge: the waveform is garbled")
    high = f[k] - r[:-1]
    period = np.diff(r)
    return float(100.0 * high.mean() / period.mean())


def period_duty_pct(t, v, thr, t0, t1):
    """Duty cycle of each whole period in [t0, t1], in percent, as an array.

    A period runs from one rising crossing of thr to the next and is high from its rise to its
    fall. At least one whole period must lie in the span.
    """
    t, v = _waveform(t, v)
    t0 = _scalar("t0", t0)
    t1 = _scalar("t1", t1)
    if not t0 < t1:
        raise ValueError(f"t0 ({t0:.6e} s) must come before t1 ({t1:.6e} s)")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"span {t0:.6e}..{t1:.6e} s is outside the data "
                         f"{t[0]:.6e}..{t[-1]:.6e} s")
    r = edges(t, v, thr, "rise")
    f = edges(t, v, thr, "fall")
    r = r[(r >= t0) & (r <= t1)]
    if r.size < 2:
        raise ValueError(f"{r.size} rising edges in {t0:.6e}..{t1:.6e} s: "
                         "need at least one whole period")
    k = np.searchsorted(f, r[:-1], side="right")
    if k[-1] >= f.size or np.any(f[k] >= r[1:]):
        raise ValueError("a period without a falling edge: the waveform is garbled")
    return 100.0 * (f[k] - r[:-1]) / np.diff(r)


def duty_figures(duty):
    """The worst of each period's duty (percent): the one farthest from 50, and min and max.

    Returns a dict: worst, min, max. Of two equally far from 50, the first is the worst.
    """
    d = _series("duty", duty, 1)
    if np.any((d <= 0) | (d >= 100)):
        raise ValueError("a duty cycle outside 0-100 %: not a clock's")
    return {"worst": float(d[np.argmax(np.abs(d - 50))]), "min": float(d.min()),
            "max": float(d.max())}


def mean_power_mw(t, i_supply, vdd, t0, t1):
    """Mean power drawn from a supply of vdd over [t0, t1], in mW.

    i_supply is ngspice's current through the supply's source, which runs from its + node into
    the source, so a supply that delivers power carries a negative current. A supply that
    absorbs power on average is refused, as a current of the wrong sign.
    """
    vdd = _scalar("vdd", vdd)
    t0 = _scalar("t0", t0)
    t1 = _scalar("t1", t1)
    if not t0 < t1:
        raise ValueError(f"t0 ({t0:.6e} s) must come before t1 ({t1:.6e} s)")
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd!r}")
    q = float(net_charge(t, i_supply, [t0, t1])[0])
    p = -q / (t1 - t0) * vdd * 1e3
    if p <= 0:
        raise ValueError(f"the supply absorbed {-p:.3g} mW on average: a current of the wrong "
                         "sign, or not the supply's")
    return p


def window_margins(ref_rise, en_ref_rise, win_fall, fb_fall):
    """Timing margins of each window, and the worst of each.

    A window starts where en_ref rises (the mux switched to the reference). Its reference edge is
    the first rising edge of ref after that: ref margin = t_ref - t_en_ref. It hands back where
    win falls, the first fall after en_ref rose; fb would fall first D after the injected edge,
    the first fall of fb after the reference edge: hand-back margin = t_fb_fall - t_win_fall,
    negative if the window shut after fb fell. A last window cut off by the end of the data is
    left out. A window that shuts before its reference edge, stays open across the next one or
    sees no fb fall before the next window is refused with the reason. Returns a dict:
    ref_margin, handback_margin (arrays, s), ref_margin_min, handback_margin_min (s),
    ref_edge (each window's reference edge, s) and windows (how many were measured).
    """
    ref = _series("ref_rise", ref_rise, 1)
    en = _series("en_ref_rise", en_ref_rise, 1)
    win = _series("win_fall", win_fall, 1)
    fb = _series("fb_fall", fb_fall, 1)
    for name, a in (("ref_rise", ref), ("en_ref_rise", en), ("win_fall", win), ("fb_fall", fb)):
        _increasing(name, a)
    ref_m, hand_m, ref_t = [], [], []
    for k, te in enumerate(en):
        nxt = en[k + 1] if k + 1 < en.size else np.inf
        i_ref = np.searchsorted(ref, te, side="right")
        i_win = np.searchsorted(win, te, side="right")
        cut = i_ref >= ref.size or i_win >= win.size
        if not cut:
            tr, tw = ref[i_ref], win[i_win]
            i_fb = np.searchsorted(fb, tr, side="right")
            cut = i_fb >= fb.size
        if cut:
            if k + 1 < en.size:
                raise ValueError(f"window {k} (en_ref rose at {te:.6e} s) has no reference edge, "
                                 "no hand-back or no fb fall, yet another window follows")
            break
        if tw >= nxt:
            raise ValueError(f"window {k} (en_ref rose at {te:.6e} s) did not shut before the "
                             "next window opened")
        if tr >= tw:
            raise ValueError(f"window {k} shut at {tw:.6e} s before its reference edge "
                             f"at {tr:.6e} s")
        if i_ref + 1 < ref.size and ref[i_ref + 1] < tw:
            raise ValueError(f"window {k} stayed open across the reference edge at "
                             f"{ref[i_ref + 1]:.6e} s: a dead or stalled ring")
        if fb[i_fb] >= nxt:
            raise ValueError(f"window {k}: fb did not fall before the next window opened")
        ref_m.append(tr - te)
        hand_m.append(fb[i_fb] - tw)
        ref_t.append(tr)
    if not ref_m:
        raise ValueError("no whole window in the data")
    ref_m = np.array(ref_m)
    hand_m = np.array(hand_m)
    return {
        "ref_margin": ref_m,
        "handback_margin": hand_m,
        "ref_margin_min": float(ref_m.min()),
        "handback_margin_min": float(hand_m.min()),
        "ref_edge": np.array(ref_t),
        "windows": int(ref_m.size),
    }


def handoff_margins(ref_rise, en_fb_fall, en_fb_rise, en_ref_rise, en_ref_fall, fb_rise,
                    fb_fall):
    """Margins of the park, the entry and the hand-back of each reference cycle (s).

    A window starts where en_fb falls (the park). park: from that fall to the rise of fb that
    follows fb's last fall before it, negative when the park came after fb had risen again.
    ref: from the next rise of en_ref to the next reference edge. handback: from the later of the
    next rise of en_fb after that reference edge and the next fall of en_ref to the first fall of
    fb after the reference edge, negative when the hand-back came late. Each event of a window
    must come before the next park; a last window cut off by the end of the data is left out.
    Returns a dict of arrays park, ref, handback and ref_edge (one value a window), their least
    values park_min, ref_min, handback_min, and windows (how many were measured).
    """
    names = ("ref_rise", "en_fb_fall", "en_fb_rise", "en_ref_rise", "en_ref_fall", "fb_rise",
             "fb_fall")
    arrays = [_series(name, a, 1) for name, a in zip(names, (ref_rise, en_fb_fall, en_fb_rise,
                                                             en_ref_rise, en_ref_fall, fb_rise,
                                                             fb_fall))]
    for name, a in zip(names, arrays):
        _increasing(name, a)
    ref, park, fbup, eru, erd, fbr, fbf = arrays

    def after(series, time):
        i = np.searchsorted(series, time, side="right")
        return series[i] if i < series.size else np.inf

    out = {"park": [], "ref": [], "handback": [], "ref_edge": []}
    for k, tp in enumerate(park):
        nxt = park[k + 1] if k + 1 < park.size else np.inf
        i = np.searchsorted(fbf, tp, side="right") - 1
        if i < 0:
            continue
        t_rise = after(fbr, fbf[i])
        te = after(eru, tp)
        tr = after(ref, te)
        th = after(fbup, tr)
        tf = after(erd, te)
        tfb = after(fbf, tr)
        last = max(t_rise, te, tr, th, tf, tfb)
        if not np.isfinite(last):
            if k + 1 < park.size:
                raise ValueError(f"window {k} (parked at {tp:.6e} s) has no entry, reference "
                                 "edge, hand-back or fb fall, yet another window follows")
            break
        if last >= nxt:
            raise ValueError(f"window {k} (parked at {tp:.6e} s) did not finish before the next "
                             f"park at {nxt:.6e} s")
        out["park"].append(t_rise - tp)
        out["ref"].append(tr - te)
        out["handback"].append(tfb - max(th, tf))
        out["ref_edge"].append(tr)
    if not out["ref"]:
        raise ValueError("no whole window in the data")
    res = {key: np.array(v) for key, v in out.items()}
    for key in ("park", "ref", "handback"):
        res[f"{key}_min"] = float(res[key].min())
    res["windows"] = int(res["ref"].size)
    return res


def margin_figures(mg):
    """The printed margins (ps) of a handoff_margins result, and the least of the three.

    Returns a dict: margin_park_ps, margin_ref_ps, margin_handback_ps, margin_min_ps and
    margin_windows.
    """
    if mg is None:
        raise ValueError("margins are missing")
    fig = {}
    for key in ("park", "ref", "handback"):
        fig[f"margin_{key}_ps"] = _scalar(f"{key}_min", mg.get(f"{key}_min")) * 1e12
    windows = mg.get("windows")
    if isinstance(windows, bool) or not isinstance(windows, (int, np.integer)) or windows < 1:
        raise ValueError(f"margins of {windows!r} windows")
    fig["margin_min_ps"] = min(fig["margin_park_ps"], fig["margin_ref_ps"],
                               fig["margin_handback_ps"])
    fig["margin_windows"] = int(windows)
    return fig


def cycle_count_errors(end_edge, counts, refs, wanted, n):
    """Cycles that end at the wanted reference edges without exactly n periods in one reference
    period; a wanted edge at which no cycle ends counts as one too.

    end_edge, counts and refs hold, for each cycle, the index of the reference edge that ends it,
    its output periods and its reference periods. Returns (errors, the wanted edges at which no
    cycle ends, the cycle index of every other wanted edge).
    """
    end = _series("end_edge", end_edge, 1)
    c = _series("counts", counts, 1)
    r = _series("refs", refs, 1)
    w = _series("wanted", wanted, 1)
    if not (end.size == c.size == r.size):
        raise ValueError(f"end_edge, counts and refs hold {end.size}, {c.size} and {r.size} cycles")
    n = _positive_int("n", n)
    index = {int(j): k for k, j in enumerate(end)}
    errors, missing, found = 0, [], []
    for j in w.astype(int):
        k = index.get(int(j))
        if k is None:
            missing.append(int(j))
            errors += 1
            continue
        found.append(k)
        errors += int(c[k] != n or r[k] != 1)
    return errors, missing, np.array(found, dtype=int)


def compared_edges(win_rise, win_fall, ref_rise, fb_rise):
    """The detector's view of each window: its compared edge minus its reference edge.

    A window opens where win rises and shuts at the first fall of win after that, before the
    next window opens. The pd's flops take D = win, so its reference edge is the first rising
    edge of ref after the window opens and its compared edge the first rising edge of fb after
    it opens; both must come before it shuts. err = compared - reference, positive when the
    ring's edge came after the reference edge (a slow ring). A last window cut off by the end of
    the data is left out. Returns a dict of arrays (s), one value a window: open, shut, ref,
    compared and err; and windows (how many were measured).
    """
    wr = _series("win_rise", win_rise, 1)
    wf = _series("win_fall", win_fall, 1)
    ref = _series("ref_rise", ref_rise, 1)
    fb = _series("fb_rise", fb_rise, 1)
    for name, a in (("win_rise", wr), ("win_fall", wf), ("ref_rise", ref), ("fb_rise", fb)):
        _increasing(name, a)
    t_open, t_shut, t_ref, t_fb = [], [], [], []
    for k, to in enumerate(wr):
        i_w = np.searchsorted(wf, to, side="right")
        if i_w >= wf.size:
            if k + 1 < wr.size:
                raise ValueError(f"window {k} (win rose at {to:.6e} s) never shut, yet another "
                                 "window follows")
            break
        ts = wf[i_w]
        if k + 1 < wr.size and ts >= wr[k + 1]:
            raise ValueError(f"window {k} (win rose at {to:.6e} s) did not shut before the next "
                             "window opened")
        i_r = np.searchsorted(ref, to, side="right")
        i_f = np.searchsorted(fb, to, side="right")
        if i_r >= ref.size or ref[i_r] >= ts:
            raise ValueError(f"window {k} (win rose at {to:.6e} s) shut at {ts:.6e} s before a "
                             "reference edge")
        if i_f >= fb.size or fb[i_f] >= ts:
            raise ValueError(f"window {k} (win rose at {to:.6e} s) shut at {ts:.6e} s before "
                             "fb rose")
        t_open.append(to)
        t_shut.append(ts)
        t_ref.append(ref[i_r])
        t_fb.append(fb[i_f])
    if not t_ref:
        raise ValueError("no whole window in the data")
    t_ref = np.array(t_ref)
    t_fb = np.array(t_fb)
    return {"open": np.array(t_open), "shut": np.array(t_shut), "ref": t_ref, "compared": t_fb,
            "err": t_fb - t_ref, "windows": int(t_ref.size)}


def step_error_pct(e_model, e_tran, step):
    """Largest |model - transistor| error over a step response, in percent of the step.

    e_model and e_tran are the errors of the same reference cycles after the step (s), the
    first of them the cycle the step was imposed on; step is the step's size (s, either sign).
    """
    e_model = _series("e_model", e_model, 2)
    e_tran = _series("e_tran", e_tran, 2)
    if e_model.size != e_tran.size:
        raise ValueError(f"e_model has {e_model.size} cycles and e_tran {e_tran.size}")
    step = _scalar("step", step)
    if step == 0:
        raise ValueError("step must not be zero")
    return float(100.0 * np.max(np.abs(e_model - e_tran)) / abs(step))


def step_tail_error_pct(e_model, e_tran):
    """Largest |model - transistor| error after the imposed first cycle, in percent of the
    transistors' largest |error| over those same cycles."""
    e_model = _series("e_model", e_model, 2)
    e_tran = _series("e_tran", e_tran, 2)
    if e_model.size != e_tran.size:
        raise ValueError(f"e_model has {e_model.size} cycles and e_tran {e_tran.size}")
    peak = np.max(np.abs(e_tran[1:]))
    if peak == 0:
        raise ValueError("the transistors' response after the first cycle is zero: no response")
    return float(100.0 * np.max(np.abs(e_model[1:] - e_tran[1:])) / peak)


def wrong_sign_cycles(err_dev, dv, min_err):
    """Reference cycles whose correction had the wrong sign.

    err_dev is each compared cycle's error from the settled one (s, positive when the reference
    edge came late, so the ring was early), dv the change of vctrl across that compare (V). A
    late reference must lower vctrl: a cycle with |err_dev| above min_err (s) is wrong unless dv
    has the opposite sign of err_dev. Returns (wrong, judged).
    """
    err = _series("err_dev", err_dev, 1)
    dv = _series("dv", dv, 1)
    if err.size != dv.size:
        raise ValueError(f"err_dev has {err.size} cycles and dv {dv.size}")
    min_err = _scalar("min_err", min_err)
    if min_err < 0:
        raise ValueError(f"min_err must not be negative, got {min_err!r}")
    judged = np.abs(err) > min_err
    right = np.sign(dv) == -np.sign(err)
    return int(np.count_nonzero(judged & ~right)), int(np.count_nonzero(judged))


def net_charge(t, i, bounds):
    """Integral of i dt over each span [bounds[k], bounds[k + 1]] (C), i piecewise linear."""
    t, i = _waveform(t, i)
    b = _series("bounds", bounds, 2)
    _increasing("bounds", b)
    if b[0] < t[0] or b[-1] > t[-1]:
        raise ValueError(f"bounds {b[0]:.6e}..{b[-1]:.6e} s reach outside the data "
                         f"{t[0]:.6e}..{t[-1]:.6e} s")
    q = np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))
    j = np.clip(np.searchsorted(t, b, side="right") - 1, 0, t.size - 2)
    ib = np.interp(b, t, i)
    qb = q[j] + 0.5 * (i[j] + ib) * (b - t[j])
    return np.diff(qb)


def net_charge_sign(t, i, bounds, q_tol=1e-15):
    """Sign of the net charge of each reference cycle: +1 up, -1 down, 0 within q_tol.

    i is the charge pump's output current into the loop filter (positive raises vctrl), bounds
    are the cycle boundaries; q_tol (C) is the charge counted as none, 1 fC by default, far
    below one minimum detector pulse.
    """
    q_tol = _scalar("q_tol", q_tol)
    if q_tol < 0:
        raise ValueError(f"q_tol must not be negative, got {q_tol!r}")
    q = net_charge(t, i, bounds)
    return np.where(q > q_tol, 1, np.where(q < -q_tol, -1, 0))


def window_judge(d, vdd, n, fref, t_on, fast=False, tol=0.01, t_count=0.0):
    """Counts and correction signs of one whole-loop run, per interval between injected edges.

    d holds the waveforms (read_wrdata) xdut.refm (the reference at the mux), xdut.en_ref,
    xdut.a, xdut.vreg, xdut.vctrl and xdut.osc. A reference edge entered the ring where en_ref
    was high as refm crossed vdd/2; its injected edge is A's next rise (at half of vreg).
    Interval k runs from injected edge k to k + 1 and holds counts[k] rises of A; counted holds
    those of the intervals that open after t_count (the first interval may open on the power-up
    state, before the divider has made a whole pass). The ring's
    period in it is the mean of its periods other than the replaced one; the compare at injected
    edge k + 1 moves vctrl from the midpoint of interval k to that of interval k + 1. Judged
    after t_on (the pump on): with fast False, each interval whose ring period exceeds
    (1 + tol) Tref / n is checked and counts as wrong unless vctrl rose; with fast True, each
    whose period is under (1 - tol) Tref / n is checked and is wrong unless vctrl fell.
    Returns a dict: counts and counted (arrays), checked, wrong, and ratio, the ring's frequency
    over the last four reference cycles over n fref.
    """
    vdd = _scalar("vdd", vdd)
    fref = _scalar("fref", fref)
    n = _positive_int("n", n)
    for name in ("xdut.refm", "xdut.en_ref", "xdut.a", "xdut.vreg", "xdut.vctrl", "xdut.osc"):
        if name not in d:
            raise ValueError(f"no vector {name} in the run")
    t = d["time"]
    ref_r = edges(t, d["xdut.refm"], vdd / 2, "rise")
    if ref_r.size < 6:
        raise ValueError(f"{ref_r.size} reference edges: need at least 6")
    entered = ref_r[sample(t, d["xdut.en_ref"], ref_r) > vdd / 2]
    if entered.size < 3:
        raise ValueError(f"{entered.size} reference edges entered the ring: need at least 3")
    a_r = edges(t, d["xdut.a"], float(np.median(d["xdut.vreg"])) / 2, "rise")
    inj = injected_edges(a_r, entered)
    j = np.searchsorted(a_r, inj)
    counts = np.diff(j)
    mid = 0.5 * (inj[1:] + inj[:-1])
    vmid = sample(t, d["xdut.vctrl"], mid)
    t_ideal = 1.0 / (n * fref)
    checked = wrong = 0
    for k in range(counts.size - 1):
        ring = a_r[j[k]:j[k + 1]]
        if ring.size < 2 or mid[k] < t_on:
            continue
        t_ring = (ring[-1] - ring[0]) / (ring.size - 1)
        dv = vmid[k + 1] - vmid[k]
        if not fast and t_ring > (1 + tol) * t_ideal:
            checked += 1
            wrong += int(dv <= 0)
        if fast and t_ring < (1 - tol) * t_ideal:
            checked += 1
            wrong += int(dv >= 0)
    osc_r = edges(t, d["xdut.osc"], vdd / 2, "rise")
    e_end = osc_r[osc_r >= ref_r[-5]]
    if e_end.size < 2:
        raise ValueError("no output edges over the last four reference cycles: a stopped ring")
    ratio = (e_end.size - 1) / (e_end[-1] - e_end[0]) / (n * fref)
    counted = counts[inj[:-1] > t_count]
    return {"counts": counts, "counted": counted, "checked": checked, "wrong": wrong,
            "ratio": float(ratio)}


def window_figures(results, n, fast="fast"):
    """The window bench's figures from the window_judge result of each start (a dict by name).

    Over every start but fast: count_errors (counted intervals without exactly n rises of A),
    wrong_sign_cycles and slow_cycles (the slow intervals judged); for fast: count_errors_fast,
    wrong_sign_fast and fast_cycles (the fast compares judged). Per start: a_count_min_<name>,
    a_count_max_<name> and end_ratio_<name>. A start with no counted interval is refused.
    """
    n = _positive_int("n", n)
    if not results or fast not in results or len(results) < 2:
        raise ValueError(f"need the fast start '{fast}' and at least one slow start, got "
                         f"{sorted(results or {})}")
    fig = {}
    slow = {"count_errors": 0, "wrong_sign_cycles": 0, "slow_cycles": 0}
    for name, r in results.items():
        counted = _series(f"{name}: counted", r.get("counted"), 1)
        checked = _count(f"{name}: checked", r.get("checked"))
        wrong = _count(f"{name}: wrong", r.get("wrong"))
        if wrong > checked:
            raise ValueError(f"{name}: {wrong} wrong of {checked} judged")
        errors = int(np.count_nonzero(counted != n))
        fig[f"a_count_min_{name}"] = int(counted.min())
        fig[f"a_count_max_{name}"] = int(counted.max())
        fig[f"end_ratio_{name}"] = _scalar(f"{name}: ratio", r.get("ratio"))
        if name == fast:
            fast_fig = {"count_errors_fast": errors, "wrong_sign_fast": wrong,
                        "fast_cycles": checked}
        else:
            slow["count_errors"] += errors
            slow["wrong_sign_cycles"] += wrong
            slow["slow_cycles"] += checked
    fig.update(slow)
    fig.update(fast_fig)
    return fig
