#!/usr/bin/env python3
"""Ripple bench"""

import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))

import numpy as np  # noqa: E402

import mdll_deck  # noqa: E402
import measure  # noqa: E402

DECK = os.path.join(HERE, "ripple.sp")
AMP = 0.02              # ripple, V peak
T0 = 2e-9               # the reference's first rising edge
T_TAIL = 3e-9           # run on after the last judged cycle
TSTEP = 10e-12
VCTRL_TOL = 0.005

# Each N: its reference period, the N code (n0 n1 n2) and the judged reference cycles, which
# span one ripple period. The judged cycles start one reference cycle after the first edge that
# entered, once vreg has recovered from the long first park, and no later than edge FIRST_MAX.
CASES = {10: (20e-9, (1, 1, 0), 10), 20: (40e-9, (1, 0, 1), 5)}
FIRST_MAX = 3

# Runs side by side: the clean and rippled runs of both N
JOBS = int(os.environ.get("RIPPLE_JOBS", "4"))


def say(text):
    print(text, flush=True)


def circuit(vdd_header, netlist):
    """tb/ripple.sp without its control, after the corner's header and netlist, its includes
    made absolute. Returns the title line and the body."""
    text = open(DECK).read()
    title, body = text.split("\n", 1)
    body = body[:body.index(".control")]
    pdk = mdll_deck.env("PDK_ROOT")
    out = []
    for line in body.splitlines():
        words = line.split()
        if words[:1] == [".include"]:
            path = words[1].replace("$PDK_ROOT", pdk)
            if not os.path.isabs(path):
                path = os.path.join(mdll_deck.ROOT, path)
            line = f".include {path}"
        out.append(line)
    return title, [f".include {vdd_header}", f".include {netlist}"] + out


def trim_deck(run_dir):
    """tb/ripple.sp as it stands (the free ring's trim), for this corner."""
    title, body = circuit(mdll_deck.env("SIGNOFF_HEADER"), mdll_deck.env("SIGNOFF_NETLIST"))
    text = open(DECK).read()
    control = text[text.index(".control"):]
    path = os.path.join(run_dir, "trim.sp")
    with open(path, "w") as f:
        f.write("\n".join([title] + body) + "\n" + control)
    return path


def stop_time(n):
    tref, _, cycles = CASES[n]
    return T0 + (FIRST_MAX + cycles) * tref + T_TAIL


def mdll_deck_text(title, body, n, ripple, vctrl, wr):
    """The MDLL at N with vctrl held at vctrl, with or without ripple, writing wr."""
    tref, (n0, n1, n2), _ = CASES[n]
    params = {"pm": 1, "pf": 0, "tr0": 0, "vc": f"{vctrl:.6f}", "amp": AMP if ripple else 0,
              "tref": f"{tref:.4e}", "n0": n0, "n1": n1, "n2": n2}
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "set numdgt=15"]
    control += [f"alterparam {k} = {v}" for k, v in params.items()]
    control += ["reset", f"tran {TSTEP:.3e} {stop_time(n):.6e} 0 {TSTEP:.3e}",
                f"wrdata {wr} v(clkm) v(osc) v(en_ref) v(vctrl) v(vreg)", "quit", ".endc",
                ".end"]
    return "\n".join([f"{title}: MDLL, N = {n}, ripple {'on' if ripple else 'off'}"] + body
                     + control) + "\n"


def judged_periods(d, half, n, tref, cycles, t0=T0, first_max=FIRST_MAX):
    """The periods at clk_out and at osc over a run's judged cycles.

    d holds the run's waveforms (time, clkm, osc, en_ref); half is the threshold (vdd/2). The
    judged cycles start at the reference edge one cycle after the first window (en_ref's first
    rise) and run for `cycles` reference cycles of N periods each, from the injected edge of that
    reference edge. An injected edge is found by its latency from its reference edge, taken at the
    first reference edge after the window opened, where the ring has waited parked: the first
    output edge after it is the injected one. Fails if the window opens too late, if the run is
    too short, or if a cycle's Nth edge after the first judged one lies more than an eighth of a
    period from its injected edge's time (an edge missed or added, or an injection missed).
    Returns (clk_out periods, osc periods, start), s."""
    missing = [k for k in ("time", "clkm", "osc", "en_ref") if k not in d]
    if missing:
        raise ValueError(f"the run's waveforms lack {', '.join(missing)}")
    t = d["time"]
    n = int(n)
    if n < 2 or cycles < 1 or not tref > 0:
        raise ValueError(f"N = {n}, {cycles} cycles and a {tref} s reference make no run")
    opened = measure.edges(t, d["en_ref"], half, "rise")
    if opened.size == 0:
        raise ValueError("the window never opened (en_ref never rose)")
    first = int(np.floor((opened[0] - t0) / tref)) + 2
    if first > first_max:
        raise ValueError(f"the first window opened at {opened[0]:.4e} s, too late to judge "
                         f"from reference edge {first_max}")
    start = t0 + first * tref
    entered = start - tref          # the first reference edge after the window opened
    period = tref / n
    count = n * cycles
    out = []
    for name, label in (("clkm", "clk_out"), ("osc", "osc")):
        rise = measure.edges(t, d[name], half, "rise")
        after = rise[rise > entered]
        if after.size == 0:
            raise ValueError(f"{label}: no rising edge after the reference edge at "
                             f"{entered:.4e} s")
        latency = after[0] - entered
        if latency >= 0.5 * tref:
            raise ValueError(f"{label}: the first edge after the reference edge at "
                             f"{entered:.4e} s came {latency * 1e9:.2f} ns later, over half a "
                             "reference period")
        rise = rise[rise > start + latency - 0.5 * period]
        if rise.size < count + 1:
            raise ValueError(f"{label}: {rise.size} rising edges after {start:.4e} s, "
                             f"the judged cycles need {count + 1}")
        for k in range(cycles + 1):
            due = start + k * tref + latency
            if abs(rise[k * n] - due) > period / 8:
                raise ValueError(f"cycle {k}: {label}'s edge {k * n} lies "
                                 f"{(rise[k * n] - due) * 1e12:+.1f} ps from its injected "
                                 f"edge's time {due:.4e} s (reference edge plus "
                                 f"{latency * 1e9:.3f} ns)")
        out.append(np.diff(rise[:count + 1]))
    return out[0], out[1], start


def added_pp(clean, rippled, n):
    """Peak-to-peak of what the ripple added to each period (rippled - clean), over every
    period and over the ring's own periods alone (all but the replaced one, which ends each
    reference cycle). Both in s."""
    clean = np.asarray(clean, dtype=float)
    rippled = np.asarray(rippled, dtype=float)
    if clean.ndim != 1 or clean.shape != rippled.shape or clean.size < n or clean.size % n:
        raise ValueError(f"{clean.size} clean and {rippled.size} rippled periods: not the same "
                         f"whole number of cycles of {n}")
    if not (np.all(np.isfinite(clean)) and np.all(np.isfinite(rippled))):
        raise ValueError("a period is not finite")
    if np.any(clean <= 0) or np.any(rippled <= 0):
        raise ValueError("a period is not positive")
    diff = rippled - clean
    own = diff[np.arange(diff.size) % n != n - 1]
    return float(np.ptp(diff)), float(np.ptp(own))


def figures(periods):
    """The printed figures from {N: {ripple: (clk_out periods, osc periods)}}, ripple 0 and 1.

    Per N: added_pp_n<N>_ps at clk_out, free_pp_n<N>_ps over the ring's own periods,
    added_pp_osc_n<N>_ps at osc, static_pp_n<N>_ps and period_mean_n<N>_ps of the clean run.
    period_jitter_pp_ps is the worst added_pp over N, free_running_pp_ps the worst free_pp."""
    if not periods:
        raise ValueError("no N was run")
    fig = {}
    worst, free = [], []
    for n in sorted(periods):
        runs = periods[n]
        if set(runs) != {0, 1}:
            raise ValueError(f"N = {n}: runs {sorted(runs)}, not one without ripple and one with")
        (clk0, osc0), (clk1, osc1) = runs[0], runs[1]
        pp, own = added_pp(clk0, clk1, n)
        pp_osc, _ = added_pp(osc0, osc1, n)
        fig[f"added_pp_n{n}_ps"] = pp * 1e12
        fig[f"free_pp_n{n}_ps"] = own * 1e12
        fig[f"added_pp_osc_n{n}_ps"] = pp_osc * 1e12
        fig[f"static_pp_n{n}_ps"] = float(np.ptp(clk0)) * 1e12
        fig[f"period_mean_n{n}_ps"] = float(np.mean(clk0)) * 1e12
        worst.append(pp)
        free.append(own)
    fig["free_running_pp_ps"] = max(free) * 1e12
    fig["period_jitter_pp_ps"] = max(worst) * 1e12
    return fig


def trim(run_dir):
    path = trim_deck(run_dir)
    text = mdll_deck.run(path, os.path.join(run_dir, "trim.log"))
    for line in text.splitlines():
        if line.startswith("trim step"):
            say(line)
    m = re.search(r"^vctrl_500_v = (\S+)", text, re.M)
    if m is None:
        raise SystemExit(f"the trim gave no vctrl; see {run_dir}/trim.log")
    return float(m.group(1))


def mdll_run(run_dir, n, ripple, vctrl):
    """One MDLL run in its own folder; returns its waveforms."""
    sub = os.path.join(run_dir, f"n{n}_r{ripple}")
    os.makedirs(sub, exist_ok=True)
    wr = os.path.join(sub, "mdll.txt")
    title, body = circuit(mdll_deck.env("SIGNOFF_HEADER"), mdll_deck.env("SIGNOFF_NETLIST"))
    path = os.path.join(sub, "mdll.sp")
    with open(path, "w") as f:
        f.write(mdll_deck_text(title, body, n, ripple, vctrl, wr))
    say(f"N = {n}, ripple {ripple}: started")
    mdll_deck.run(path, os.path.join(sub, "ngspice.log"))
    d = measure.read_wrdata(wr)
    if d["time"][-1] < stop_time(n) * 0.999:
        raise SystemExit(f"N = {n}, ripple {ripple}: the run ended at {d['time'][-1]:.4e} s")
    if abs(d["vctrl"][0] - vctrl) > VCTRL_TOL:
        raise SystemExit(f"N = {n}, ripple {ripple}: vctrl started at {d['vctrl'][0]:.4f} V, "
                         f"not the held {vctrl:.4f} V")
    say(f"N = {n}, ripple {ripple}: done, vctrl drifted "
        f"{(d['vctrl'][-1] - d['vctrl'][0]) * 1e3:.3f} mV")
    return d


def cpu_minutes(run_dir):
    total = 0.0
    for root, _, files in os.walk(run_dir):
        for name in files:
            if name.endswith(".log"):
                for line in open(os.path.join(root, name)):
                    if line.startswith("ngspice_cpu_s = "):
                        total += float(line.split("=")[1])
    return total / 60


def main():
    run_dir = mdll_deck.env("SIGNOFF_DIR")
    vdd = float(mdll_deck.env("SIGNOFF_VDD"))
    wall = time.time()
    vlock = trim(run_dir)
    print(f"vctrl_500_v = {vlock:.6f}", flush=True)
    with ThreadPoolExecutor(max(1, JOBS)) as pool:
        futures = {(n, r): pool.submit(mdll_run, run_dir, n, r, vlock)
                   for n in sorted(CASES, reverse=True) for r in (0, 1)}
    periods = {}
    for (n, r), fut in futures.items():
        d = fut.result()
        tref, _, cycles = CASES[n]
        try:
            clk, osc, start = judged_periods(d, vdd / 2, n, tref, cycles)
        except ValueError as e:
            raise SystemExit(f"N = {n}, ripple {r}: {e}") from None
        say(f"N = {n}, ripple {r}: judged cycles from {start * 1e9:.1f} ns")
        periods.setdefault(n, {})[r] = (clk, osc)
    for name, value in figures(periods).items():
        print(f"{name} = {value:.3f}")
    print(f"ripple_cpu_min = {cpu_minutes(run_dir):.2f}")
    print(f"ripple_wall_min = {(time.time() - wall) / 60:.2f}")


if __name__ == "__main__":
    main()
