# Sampled-loop gain at every lock point
#
# Usage:
#     import loopgain
#     table = loopgain.icp_table()                  # {(N code, band, half): icp code}, from the RTL
#     points = loopgain.lock_points(line, pump, table)
#     loopgain.bandwidth_ratio(0.5)                 # 0.115: -3 dB bandwidth over fref
# line and pump are fit.fit_line and fit.fit_pump of one corner.

import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import fit  # noqa: E402

RTL = os.path.join(ROOT, "rtl", "redmul_ctrl.sv")
N_OF_CODE = (4, 5, 8, 10, 16, 20)

# The mode table's range-edge pairs (N, fref): every N at both ends of its reference range
RANGE_EDGE_MODES = [(4, 62.5e6), (4, 100e6), (5, 50e6), (5, 100e6), (8, 31.25e6), (8, 62.5e6),
                    (10, 25e6), (10, 50e6), (16, 25e6), (16, 31.25e6), (20, 25e6)]


def icp_table(path=RTL):
    """The logic's pump code for each N code, band and half band, read from its case items."""
    text = open(path).read()
    items = re.findall(r"\{3'd(\d), 2'd(\d), 1'b(\d)\}\s*:\s*icp_table\s*=\s*5'd(\d+)\s*;", text)
    table = {(int(c), int(b), int(h)): int(v) for c, b, h, v in items}
    missing = [(c, b, h) for c in range(6) for b in range(4) for h in range(2)
               if (c, b, h) not in table]
    if missing:
        raise ValueError(f"{path}: the icp table has no entry for {missing[0]}")
    return table


def bandwidth_ratio(g):
    """-3 dB bandwidth over fref of e[k+1] = (1 - g) e[k] driven by the reference's phase.

    H(z) = g / (z - (1 - g)); |H|^2 = 1/2 where
    cos w = (1 + (1 - g)^2 - 2 g^2) / (2 (1 - g)). A loop whose response stays above -3 dB up to
    half the reference rate, or that does not settle (g outside (0, 2)), gives 0.5.
    """
    g = float(g)
    if not math.isfinite(g):
        raise ValueError(f"loop gain {g} is not a number")
    if g <= 0:
        raise ValueError(f"loop gain {g} is not positive: the loop does not correct")
    if g >= 2:
        return 0.5
    if abs(1 - g) < 1e-12:
        return 0.5
    c = (1 + (1 - g) ** 2 - 2 * g * g) / (2 * (1 - g))
    if c <= -1 or (1 - g) < 0 and c >= 1:
        return 0.5
    if c >= 1:
        return 0.0
    return math.acos(c) / (2 * math.pi)


def lock_points(line, pump, table):
    """Every lock point of every range-edge mode: each band whose fitted span holds the target.

    Returns dicts of n, fref, band, vctrl, kd (s/V), half, code, icp (A, mean of up and dn) and g.
    """
    points = []
    for n, fref in RANGE_EDGE_MODES:
        d = 1 / (2 * n * fref)
        for band in fit.BANDS:
            v = fit.vctrl_for(line[band], d)
            if v is None:
                continue
            half = 1 if v > pump["pre_v"] else 0
            code = table[(N_OF_CODE.index(n), band, half)]
            up, dn = fit.pump_current(pump, code, v)
            icp = 0.5 * (up + dn)
            kd = fit.kd(line[band], v)
            g = 2 * n * kd * icp / pump["c"]
            points.append({"n": n, "fref": fref, "band": band, "vctrl": v, "kd": kd,
                           "half": half, "code": code, "icp": icp, "g": g})
    return points


def unreached(points):
    """Range-edge modes with no lock point in any band."""
    have = {(p["n"], p["fref"]) for p in points}
    return [m for m in RANGE_EDGE_MODES if m not in have]
