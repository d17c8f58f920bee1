#!/usr/bin/env python3
"""Pump current table of the control logic: icp code over N, band and half band.

The loop's gain per reference cycle is g = 2 N Kd Icp / C. The code for each N, band and
half band puts g at G_TARGET with Kd taken as the geometric mean of the two ends of that
half of the preset span, on the typical line fit in model/params_tt.inc. The pump's unit
current tracks the line's starve bias, so Icp Kd is taken as flat over corners.

Usage: python3 model/ctrl_icp_table.py          prints the table, g at each half's ends,
                                                and the case items of rtl/redmul_ctrl.sv
       import ctrl_icp_table; ctrl_icp_table.table()   {(code, band, half): icp}
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = os.path.join(ROOT, "model", "params_tt.inc")

N_OF_CODE = (4, 5, 8, 10, 16, 20)
C_LOOP = 6e-12
I_UNIT = 5e-6
G_TARGET = 0.2
CODE_MAX = 31

# Preset voltages of the model's filter: pre_lo, pre_v, pre_hi
PRESETS = (0.85, 1.05, 1.25)


def line_fit(path=PARAMS):
    """(k, v0) of each band from the .param lines of the fit file."""
    text = open(path).read()
    fit = {}
    for name, value in re.findall(r"(line_(?:k|v0)_\d)\s*=\s*([0-9.eE+-]+n?)", text):
        fit[name] = float(value[:-1]) * 1e-9 if value.endswith("n") else float(value)
    try:
        return [(fit["line_k_%d" % b], fit["line_v0_%d" % b]) for b in range(4)]
    except KeyError as missing:
        raise ValueError("%s: no %s" % (path, missing)) from None


def kd(k, v0, vctrl):
    """|dD/dvctrl| of the fit D = d0 + k / (vctrl - v0), in s/V."""
    if vctrl <= v0:
        raise ValueError("vctrl %.3f V is below the fit's v0 %.3f V" % (vctrl, v0))
    return k / (vctrl - v0) ** 2


def code_for(n, kd_center):
    """The code that puts g nearest G_TARGET, within 1..CODE_MAX."""
    code = round(G_TARGET * C_LOOP / (2 * n * kd_center * I_UNIT))
    return min(max(code, 1), CODE_MAX)


def gain(n, kd_value, code):
    return 2 * n * kd_value * code * I_UNIT / C_LOOP


def table(fit=None, presets=PRESETS):
    """{(N code, band, half): icp code}; half 0 is the lower half of the span."""
    fit = fit or line_fit()
    pre_lo, pre_v, pre_hi = presets
    out = {}
    for code_n, n in enumerate(N_OF_CODE):
        for band, (k, v0) in enumerate(fit):
            for half, (a, b) in enumerate(((pre_lo, pre_v), (pre_v, pre_hi))):
                out[(code_n, band, half)] = code_for(n, (kd(k, v0, a) * kd(k, v0, b)) ** 0.5)
    return out


def safe_range(tab, code_n):
    """Lowest and highest code of the table for one N code."""
    codes = [v for (c, _, _), v in tab.items() if c == code_n]
    return min(codes), max(codes)


def case_items(tab):
    """The case items of the RTL's icp_table function, one a line."""
    return ["{3'd%d, 2'd%d, 1'b%d}: icp_table = 5'd%d;" % (c, b, h, v)
            for (c, b, h), v in sorted(tab.items())]


def main():
    fit = line_fit()
    tab = table(fit)
    print("icp codes (g = %.2f at the geometric centre of each half)" % G_TARGET)
    print("   N  band  half  code   g_low   g_high")
    pre_lo, pre_v, pre_hi = PRESETS
    for (c, b, h), v in sorted(tab.items()):
        a, z = ((pre_lo, pre_v), (pre_v, pre_hi))[h]
        k, v0 = fit[b]
        g_a, g_z = gain(N_OF_CODE[c], kd(k, v0, a), v), gain(N_OF_CODE[c], kd(k, v0, z), v)
        print("  %2d  %4d  %4d  %4d  %6.3f  %6.3f" % (N_OF_CODE[c], b, h, v, g_a, g_z))
    for c, n in enumerate(N_OF_CODE):
        print("safe range N = %d: %d..%d" % ((n,) + safe_range(tab, c)))
    print("\n".join(case_items(tab)))


if __name__ == "__main__":
    sys.exit(main())
