#!/usr/bin/env python3
"""Plots the lock transient of a loop bench run: phase error and vctrl per reference cycle.

Reads the waveforms that tb/loop.py leaves in its run folder (loop.txt), splits them into
reference cycles with the loop bench's own measurement (model/measure.py), and writes
doc/plots/lock_<corner>.png. Usage:
  python3 doc/plots/plot_lock.py RUN_FOLDER CORNER "run label"
The label names the run that made the data (for example the signoff sim command and its date).
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(HERE)), "tb"))

import mdll_deck  # noqa: E402
import measure  # noqa: E402

N = 10


def cycles(path, vdd=1.8):
    """start, count, err (ps), vctrl per reference cycle, as tb/loop.py measures them."""
    d = measure.read_wrdata(path)
    cyc, _, _ = mdll_deck.ref_cycles(d, vdd, N)
    return (cyc["start"], cyc["count"], cyc["err"] * 1e12,
            measure.sample(d["time"], d["xdut.vctrl"], cyc["start"]))


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    run, corner, label = sys.argv[1:]
    start, count, err, vctrl = cycles(os.path.join(run, "loop.txt"))
    k = np.arange(start.size)
    fig, (a1, a2) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.6))
    a1.plot(k, err, "o-", ms=3)
    a1.axhspan(-20, 20, color="0.7", label="lock band ±20 ps")
    a1.set_ylabel("replaced − mean period (ps)")
    a1.legend(loc="upper right", fontsize=8)
    bad = count != np.median(count)
    if bad.any():
        a1.plot(k[bad], err[bad], "rx", label="count ≠ N")
    a2.plot(k, vctrl, "o-", ms=3, color="C1")
    a2.set_ylabel("vctrl (V)")
    a2.set_xlabel("reference cycle (from the first injected edge)")
    fig.suptitle(f"REDMUL lock transient, transistor loop (schematic), {corner}\n{label}", fontsize=9)
    fig.tight_layout()
    out = os.path.join(HERE, f"lock_{corner}.png")
    fig.savefig(out, dpi=90)
    print(out)


if __name__ == "__main__":
    main()
