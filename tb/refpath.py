#!/usr/bin/env python3
"""Reference path bench: refm against the entry guard"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))

import measure  # noqa: E402

# Judge the cycles that start after the quiet rail has taken the reference's load
T_JUDGE = 50e-9
CYCLES_MIN = 10


def cycles(t, refd, vdd, t_from):
    """Each judged reference cycle as (refd's fall, refd's rise, the next fall), from t_from, and
    the span in which refm's edges of that cycle are sought: from the middle of the high phase
    before it to the middle of the high phase after its rise, so that an edge of refm a little
    ahead of refd's still counts in its own cycle."""
    falls = measure.edges(t, refd, vdd / 2, "fall")
    rises = measure.edges(t, refd, vdd / 2, "rise")
    falls = falls[falls >= t_from]
    spans = []
    for start, end in zip(falls, falls[1:]):
        rise = rises[(rises > start) & (rises < end)]
        before = rises[rises < start]
        if rise.size != 1 or before.size == 0:
            raise ValueError(f"refd rose {rise.size} times between its falls at {start:.4e} and "
                             f"{end:.4e} s, and {before.size} times before them")
        spans.append((start, float(rise[0]), end,
                      (before[-1] + start) / 2, (rise[0] + end) / 2))
    return spans


def judge(d, vdd, t_from=T_JUDGE):
    """One record a cycle: refm's falls and rises through vrq/2, the guard's end (refok rising
    through vdd/2), refm's fall against both, and its rise against refd's and ref_in's."""
    t = d["time"]
    for name in ("ref_in", "refd", "xdivn.refok", "refm", "xrefdly.vrq"):
        if name not in d:
            raise ValueError(f"the run wrote no {name}")
    # refm against half its own rail, which sags as the delay cells switch
    refm = d["refm"] - d["xrefdly.vrq"] / 2
    refm_falls = measure.edges(t, refm, 0.0, "fall")
    refm_rises = measure.edges(t, refm, 0.0, "rise")
    guard = measure.edges(t, d["xdivn.refok"], vdd / 2, "rise")
    pad = measure.edges(t, d["ref_in"], vdd / 2, "rise")

    records = []
    for start, rise, end, low, high in cycles(t, d["refd"], vdd, t_from):
        inside = lambda edges: edges[(edges >= low) & (edges < high)]  # noqa: E731
        falls, rises = inside(refm_falls), inside(refm_rises)
        ends = guard[(guard > start) & (guard < rise)]
        if ends.size != 1:
            raise ValueError(f"the guard ended {ends.size} times in the low phase from {start:.4e} s")
        record = {"start": start, "falls": falls.size, "rises": rises.size,
                  "guard_ns": (ends[0] - start) * 1e9}
        if falls.size == 1:
            record["fall_ns"] = (falls[0] - start) * 1e9
            record["margin_ps"] = (ends[0] - falls[0]) * 1e12
        edge = inside(pad)
        if rises.size == 1 and edge.size == 1:
            record["rise_ps"] = (rises[0] - rise) * 1e12
            record["delay_ps"] = (rises[0] - edge[0]) * 1e12
        records.append(record)
    if len(records) < CYCLES_MIN:
        raise ValueError(f"{len(records)} reference cycles judged, at least {CYCLES_MIN} are needed")
    return records


def figures(records):
    """Cycles in which refm did not fall and rise once each, and the least margin by which refm
    fell before the guard ended (ps) over the cycles in which it fell once; None if in none."""
    missed = sum(1 for r in records if r["falls"] != 1 or r["rises"] != 1)
    margins = [r["margin_ps"] for r in records if "margin_ps" in r]
    return missed, (min(margins) if margins else None)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "refpath.txt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"refpath: reading {path}")
    d = measure.read_wrdata(path)
    records = judge(d, vdd)
    vrq = d["xrefdly.vrq"][d["time"] >= T_JUDGE]
    print(f"refpath: {len(records)} cycles from {records[0]['start'] * 1e9:.1f} ns, vrq "
          f"{vrq.min():.3f} to {vrq.max():.3f} V")
    falls = [r["fall_ns"] for r in records if "fall_ns" in r]
    print(f"refpath: guard ends {min(r['guard_ns'] for r in records):.3f} to "
          f"{max(r['guard_ns'] for r in records):.3f} ns after refd's fall; refm falls "
          + (f"{min(falls):.3f} to {max(falls):.3f} ns after it" if falls else "in no cycle"))
    rises = [r["rise_ps"] for r in records if "rise_ps" in r]
    if rises:
        delays = [r["delay_ps"] for r in records if "delay_ps" in r]
        print(f"refpath: refm rises {min(rises):.1f} to {max(rises):.1f} ps after refd and "
              f"{min(delays):.1f} to {max(delays):.1f} ps after ref_in")

    missed, margin = figures(records)
    print(f"refm_missed_cycles = {missed}")
    print(f"vrq_min_v = {vrq.min():.4f}")
    # A refm that never falls leaves the margin unmeasured, and its row fails as such
    if margin is None:
        print("refpath: refm never fell through vrq/2, so no margin can be read")
    else:
        print(f"ref_low_margin_ps = {margin:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, KeyError, ValueError) as failure:
        print(f"refpath: {failure}", file=sys.stderr)
        sys.exit(1)
