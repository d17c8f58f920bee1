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

RUN_FOLDER is a loop bench run's folder for one corner, holding settle_cycles.csv of the settling
run, cycles.csv of the transistor run, or both, or a loop_whole run's folder with its
whole_cycles.csv; the label names the run that made the data. Writes doc/plots/lock_CORNER.png,
or doc/plots/lock_whole_CORNER.png for a loop_whole run."""

N = 10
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


def draw(axes, cycles, title, xlabel):
    """Error and vctrl of one run's cycles on a column of two axes."""
    k, count, refs, err, vctrl = cycles
    a1, a2 = axes
    a1.plot(k, err, "o-", ms=3)
    settled = np.mean(err[-5:])
    a1.axhspan(settled - 5, settled + 5, color="0.8", label="last 5 cycles' mean ±5 ps")
    bad = (count != N) | (refs != 1)
    if bad.any():
        a1.plot(k[bad], err[bad], "rx", label=f"not {N} periods in one reference period")
    a1.set_yscale("symlog", linthresh=10)
    a1.set_title(title, fontsize=9)
    a1.legend(loc="upper right", fontsize=7)
    a2.plot(k, vctrl, "o-", ms=3, color="C1")
    a2.set_xlabel(xlabel)


def main():
    if len(sys.argv) != 4:
        raise SystemExit(USAGE)
    run, corner, label = sys.argv[1:]

    # Read whichever runs the folder holds
    runs = []
    for name, title, xlabel in (
            ("settle_cycles.csv", "settling run, fitted ring and divider, from pre_v",
             "reference cycle after release"),
            ("cycles.csv", "transistor run, started in lock, 100 ps step",
             "reference edge ending the cycle"),
            ("whole_cycles.csv", "whole transistor loop, from pre_v",
             "reference cycle after release")):
        path = os.path.join(run, name)
        if os.path.exists(path):
            print(f"plot_lock: reading {path}")
            runs.append((read_cycles(path), title, xlabel))
    if not runs:
        raise SystemExit(f"plot_lock: {run} holds neither settle_cycles.csv nor cycles.csv")

    # Draw one column a run
    fig, axes = plt.subplots(2, len(runs), squeeze=False, figsize=(4.2 * len(runs) + 1, 4.8))
    for j, (cycles, title, xlabel) in enumerate(runs):
        draw(axes[:, j], cycles, title, xlabel)
    axes[0, 0].set_ylabel("replaced − mean\nother period (ps)")
    axes[1, 0].set_ylabel("vctrl (V)")
    fig.suptitle(f"REDMUL lock transient, {corner}, N = {N}, 500 MHz\n{label}", fontsize=9)
    fig.tight_layout()
    whole = os.path.exists(os.path.join(run, "whole_cycles.csv"))
    out = os.path.join(HERE, f"lock_whole_{corner}.png" if whole else f"lock_{corner}.png")
    fig.savefig(out, dpi=90)
    print(f"plot_lock: wrote {out}")


if __name__ == "__main__":
    main()
