#!/usr/bin/env python3
# Pump current table of the control logic

import json
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import fit  # noqa: E402
import loopgain  # noqa: E402

FITS = os.path.join(HERE, "fits")
CORNERS = ("tt", "ss", "ff")

N_OF_CODE = loopgain.N_OF_CODE
FREF_RANGE = {4: (62.5e6, 100e6), 5: (50e6, 100e6), 8: (31.25e6, 62.5e6),
              10: (25e6, 50e6), 16: (25e6, 31.25e6), 20: (25e6, 25e6)}
FREF_STEPS = 33
G_LOW = 0.1
G_HIGH = 0.4
CODE_MAX = 31


class SpreadTooWide(ValueError):
    """No single code holds g within G_LOW..G_HIGH over a cell's lock points."""


# Corner fits

def load_fit(path):
    """One corner's line, pump and presets as tb/model_bw.py writes them (loop_fit.json)."""
    try:
        with open(path) as f:
            raw = json.load(f)
    except (OSError, json.JSONDecodeError) as e:
        raise ValueError(f"{path}: {e}") from None
    try:
        line = {int(b): raw["line"][str(b)] for b in fit.BANDS}
        for lb in line.values():
            if len(lb["coef"]) < 2 or not lb["lo"] < lb["hi"]:
                raise ValueError(f"{path}: a band's fit is empty")
        pump = raw["pump"]
        for key in ("vctrl", "up31", "dn31"):
            if len(pump[key]) != len(pump["vctrl"]) or len(pump[key]) < 2:
                raise ValueError(f"{path}: pump {key} does not match its vctrl grid")
        presets = tuple(float(raw["presets"][k]) for k in ("pre_lo", "pre_v", "pre_hi"))
        c = float(pump["c"])
    except (KeyError, TypeError) as e:
        raise ValueError(f"{path}: no {e}") from None
    if not presets[0] < presets[1] < presets[2]:
        raise ValueError(f"{path}: presets out of order {presets}")
    if not 1e-12 < c < 100e-12:
        raise ValueError(f"{path}: loop capacitance {c} F")
    return {"corner": raw.get("corner", os.path.basename(path)), "line": line, "pump": pump,
            "presets": presets}


def load_fits(folder=FITS, corners=CORNERS):
    return [load_fit(os.path.join(folder, c + ".json")) for c in corners]


# Lock points

def modes(fref_steps=FREF_STEPS):
    """(N, fref) over the whole mode table, fref_steps log-spaced references for each N."""
    out = []
    for n in N_OF_CODE:
        low, high = FREF_RANGE[n]
        steps = 1 if low == high else fref_steps
        out += [(n, low * (high / low) ** (k / max(steps - 1, 1))) for k in range(steps)]
    return out


def lock_points(fits, fref_steps=FREF_STEPS):
    """loopgain.mode_points over the whole mode table at every corner."""
    out = []
    for f in fits:
        for p in loopgain.mode_points(f["line"], f["pump"], f["presets"], modes(fref_steps)):
            p["corner"] = f["corner"]
            p["code_n"] = N_OF_CODE.index(p["n"])
            out.append(p)
    return out


# Codes

def code_for(units):
    """The code that centres g = code x unit on G_LOW..G_HIGH; SpreadTooWide if none holds."""
    u_min, u_max = min(units), max(units)
    if u_min <= 0:
        raise ValueError(f"unit gain {u_min} is not positive")
    centre = math.sqrt(G_LOW * G_HIGH / (u_min * u_max))
    low = max(1, math.ceil(G_LOW / u_min - 1e-9))
    high = min(CODE_MAX, math.floor(G_HIGH / u_max + 1e-9))
    if low > high:
        raise SpreadTooWide(f"unit gain {u_min:.4f}-{u_max:.4f} ({u_max / u_min:.2f}:1) "
                            f"needs a code in {G_LOW / u_min:.2f}-{G_HIGH / u_max:.2f}")
    return min(range(low, high + 1), key=lambda c: abs(math.log(c / centre)))


def nearest_code(units):
    """The code nearest the centre, held to 1..CODE_MAX, for a cell no code can hold."""
    centre = math.sqrt(G_LOW * G_HIGH / (min(units) * max(units)))
    return min(max(round(centre), 1), CODE_MAX)


def table(points):
    """{(N code, band, half): code} and {cell: note} for cells no code holds or only an
    override reaches."""
    cells = {}
    for p in points:
        key = (p["code_n"], p["band"], p["half"])
        cells.setdefault(key, {"auto": [], "override": []})
        cells[key]["override" if p["override"] else "auto"].append(p["unit"])
    out, notes = {}, {}
    keys = [(c, b, h) for c in range(len(N_OF_CODE)) for b in fit.BANDS for h in (0, 1)]
    empty = {"auto": [], "override": []}

    # Centre g on the logic's own lock points
    for key in keys:
        units = cells.get(key, empty)["auto"]
        if not units:
            continue
        try:
            out[key] = code_for(units)
        except SpreadTooWide as e:
            out[key] = nearest_code(units)
            notes[key] = str(e)

    # Fill the cells only a band override reaches, or none
    for key in keys:
        if key in out:
            continue
        own = [v for (c, _, _), v in out.items() if c == key[0]]
        if not own:
            raise ValueError(f"N = {N_OF_CODE[key[0]]} has no lock point the logic reaches")
        units = cells.get(key, empty)["override"]
        if units:
            # Hold g at most G_HIGH, and inside the codes of the N's own cells
            top = math.floor(G_HIGH / max(units) + 1e-9)
            out[key] = min(max(top, min(own)), max(own))
            notes[key] = "band override only"
        else:
            out[key] = min(own)
            notes[key] = "no lock point"
    return out, notes


def safe_range(tab, code_n):
    """Lowest and highest code of the table for one N code."""
    codes = [v for (c, _, _), v in tab.items() if c == code_n]
    return min(codes), max(codes)


def case_items(tab):
    """The case items of the RTL's icp_table function, one a line."""
    return ["{3'd%d, 2'd%d, 1'b%d}: icp_table = 5'd%d;" % (c, b, h, v)
            for (c, b, h), v in sorted(tab.items())]


def safe_items(tab):
    """The case items of the RTL's icp_safe function."""
    out = []
    for code_n in range(len(N_OF_CODE)):
        low, high = safe_range(tab, code_n)
        label = "default:" if code_n == len(N_OF_CODE) - 1 else "3'd%d:   " % code_n
        out.append("%s begin low = 5'd%d; high = 5'd%d; end" % (label, low, high))
    return out


def main():
    fits = load_fits()
    print("icp table from the fits of " + ", ".join(f["corner"] for f in fits), flush=True)
    points = lock_points(fits)
    tab, notes = table(points)

    # g over each cell's lock points
    print("   N  band  half  code  points  g_min  g_max  kd_ns_per_V  note")
    for key in sorted(tab):
        code_n, band, half = key
        cell = [p for p in points if (p["code_n"], p["band"], p["half"]) == key]
        auto = [p for p in cell if not p["override"]] or cell
        if auto:
            g = [tab[key] * p["unit"] for p in auto]
            kd = [p["kd"] * 1e9 for p in auto]
            span = f"{min(g):5.3f}  {max(g):5.3f}  {min(kd):5.2f}-{max(kd):5.2f}"
        else:
            span = "    -      -            -"
        print(f"  {N_OF_CODE[code_n]:2d}  {band:4d}  {half:4d}  {tab[key]:4d}  {len(auto):6d}  "
              f"{span}  {notes.get(key, '')}")

    auto = [p for p in points if not p["override"]]
    g = [tab[(p["code_n"], p["band"], p["half"])] * p["unit"] for p in auto]
    print(f"lock points {len(auto)}, g {min(g):.3f} to {max(g):.3f}")
    for code_n, n in enumerate(N_OF_CODE):
        print("safe range N = %d: %d..%d" % ((n,) + safe_range(tab, code_n)))
    print("\n".join(case_items(tab)))
    print("\n".join(safe_items(tab)))
    return 1 if any(isinstance(v, str) and ":1)" in v for v in notes.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
