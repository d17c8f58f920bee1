#!/usr/bin/env python3
"""Plots the lock transient of a loop bench run: phase error and vctrl per reference cycle.

Reads cycles.csv that tb/loop.py writes in its run folder (start_s, count, err_ps, vctrl_v) and
writes doc/plots/lock_<corner>.png. Usage:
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


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    run, corner, label = sys.argv[1:]
    path = os.path.join(run, "cycles.csv")
    data = np.loadtxt(path, delimiter=",", comments="#", ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 4:
        raise SystemExit(f"{path}: expected rows of start_s,count,err_ps,vctrl_v")
    start, count, err, vctrl = data.T
    k = np.arange(start.size)
    fig, (a1, a2) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.6))
    a1.plot(k, err, "o-", ms=3)
    a1.axhspan(-20, 20, color="0.9", label="lock band ±20 ps")
    a1.set_ylabel("replaced − mean period (ps)")
    a1.legend(loc="upper right", fontsize=8)
    bad = count != np.median(count)
    if bad.any():
        a1.plot(k[bad], err[bad], "rx", label="count ≠ N")
    a2.plot(k, vctrl, "o-", ms=3, color="C1")
    a2.set_ylabel("vctrl (V)")
    a2.set_xlabel("reference cycle after the preset's release")
    fig.suptitle(f"REDMUL lock transient, transistor loop (schematic), {corner}\n{label}", fontsize=9)
    fig.tight_layout()
    out = os.path.join(HERE, f"lock_{corner}.png")
    fig.savefig(out, dpi=90)
    print(out)


if __name__ == "__main__":
    main()
