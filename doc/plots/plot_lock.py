#!/usr/bin/env python3
"""Lock transient plot"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
USAGE = """usage: plot_lock.py RUN_FOLDER CORNER "run label"

RUN_FOLDER is a loop bench run's folder for one corner, holding cycles.csv of a settling run or
of the transistor run; the label names the run that made the data. Writes
doc/plots/lock_CORNER.png."""


SETTLING = ["cycle", "count", "ref_periods", "err_ps", "vctrl_v"]
TRANSISTOR = ["start_s", "end_edge", "count", "err_ps", "vctrl_v"]


def read_cycles(path):
    """cycle, count, reference periods, err (ps) and vctrl (V) of each reference cycle, from a
    settling run's table or the transistor run's (whose cycles each span one reference period)."""
    with open(path) as f:
        head = f.readline().strip().split(",")
    if head not in (SETTLING, TRANSISTOR):
        raise SystemExit(f"{path}: columns {head}, neither {SETTLING} nor {TRANSISTOR}")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] < 2:
        raise SystemExit(f"{path}: {data.shape[0]} cycles, nothing to plot")
    if head == TRANSISTOR:
        return data[:, 1], data[:, 2], np.ones(data.shape[0]), data[:, 3], data[:, 4]
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4]


def main():
    if len(sys.argv) != 4:
        raise SystemExit(USAGE)
    run, corner, label = sys.argv[1:]
    print(f"plot_lock: reading {run}/cycles.csv")
    k, count, refs, err, vctrl = read_cycles(os.path.join(run, "cycles.csv"))
    fig, (a1, a2) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.6))
    a1.plot(k, err, "o-", ms=3)
    settled = np.mean(err[-10:])
    a1.axhspan(settled - 5, settled + 5, color="0.8", label="mean of the last 10 cycles ±5 ps")
    bad = (count != 10) | (refs != 1)
    if bad.any():
        a1.plot(k[bad], err[bad], "rx", label="not 10 periods in one reference period")
    a1.set_ylabel("replaced − mean other period (ps)")
    a1.set_yscale("symlog", linthresh=10)
    a1.legend(loc="upper right", fontsize=8)
    a2.plot(k, vctrl, "o-", ms=3, color="C1")
    a2.set_ylabel("vctrl (V)")
    a2.set_xlabel("reference cycle")
    fig.suptitle(f"REDMUL lock transient, {corner}\n{label}", fontsize=9)
    fig.tight_layout()
    out = os.path.join(HERE, f"lock_{corner}.png")
    fig.savefig(out, dpi=90)
    print(f"plot_lock: wrote {out}")


if __name__ == "__main__":
    main()
