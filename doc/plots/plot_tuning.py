#!/usr/bin/env python3
"""Plots the line's tuning curves from a line bench log: output frequency against vctrl per band.

Reads the lines `point band K vctrl V vreg V f_mhz F` that tb/line.sp prints and writes
doc/plots/tuning_<corner>.png. Usage:
  python3 doc/plots/plot_tuning.py RUN_LOG CORNER "run label"
"""
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
POINT = re.compile(r"^point band (\d) vctrl ([-\d.eE+]+) vreg ([-\d.eE+]+) f_mhz ([-\d.eE+]+)\s*$")
TAPS = {0: "band 0", 1: "band 1", 2: "band 2", 3: "band 3"}


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    log, corner, label = sys.argv[1:]
    curves = {}
    for line in open(log):
        m = POINT.match(line.strip())
        if m:
            b = int(m.group(1))
            curves.setdefault(b, []).append((float(m.group(2)), float(m.group(4))))
    if len(curves) != 4:
        raise SystemExit(f"{log}: found points of {len(curves)} bands, expected 4")
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    for b in sorted(curves):
        pts = sorted(curves[b])
        ax.plot([p[0] for p in pts], [p[1] for p in pts], "o-", ms=3, label=TAPS[b])
    ax.axhspan(250, 500, color="0.92", label="250–500 MHz")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("output frequency (MHz)")
    ax.legend(fontsize=8)
    ax.set_title(f"REDMUL line tuning, transistor line bench (schematic), {corner}\n{label}",
                 fontsize=9)
    fig.tight_layout()
    out = os.path.join(HERE, f"tuning_{corner}.png")
    fig.savefig(out, dpi=90)
    print(out)


if __name__ == "__main__":
    main()
