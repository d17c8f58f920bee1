"""Tests of the reference path bench's figures on made-up runs with known edges."""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import refpath  # noqa: E402

VDD = 1.8
VRQ = 1.4
TREF = 10e-9
T0 = 2e-9
CYCLES = 16
RAMP = 40e-12
GUARD = 1.5e-9


def square(t, rises, falls, high):
    """0 to high, crossing high/2 at each of rises and falls."""
    pts = [(t[0], high if falls[0] < rises[0] else 0.0)]
    for x, up in sorted([(r, True) for r in rises] + [(f, False) for f in falls]):
        a, b = (0.0, high) if up else (high, 0.0)
        pts += [(x - RAMP / 2, a), (x + RAMP / 2, b)]
    pts.append((t[-1], pts[-1][1]))
    return np.interp(t, [p[0] for p in pts], [p[1] for p in pts])


def run(fall_delays, rise_delay=0.2e-9, vrq=VRQ):
    """refd rises at T0 + k TREF and falls half a period later; refm falls fall_delays[k] after
    refd's kth fall and rises rise_delay after its rises; the guard ends GUARD after each fall."""
    t = np.arange(0, T0 + CYCLES * TREF, 5e-12)
    rises = T0 + np.arange(CYCLES) * TREF
    falls = rises + TREF / 2
    delays = np.resize(np.asarray(fall_delays, dtype=float), CYCLES)
    return {"time": t,
            "ref_in": square(t, rises - 0.1e-9, falls - 0.1e-9, VDD),
            "refd": square(t, rises, falls, VDD),
            "xdivn.refok": square(t, falls + GUARD, rises[1:], VDD),
            "refm": square(t, rises + rise_delay, falls + delays, vrq),
            "xrefdly.vrq": np.full(t.size, vrq)}


def judged(d):
    return refpath.figures(refpath.judge(d, VDD, t_from=50e-9))


def test_known_margin():
    missed, margin = judged(run([0.3e-9]))
    assert missed == 0
    assert margin == pytest.approx(1200.0, abs=1.0)


def test_records_time_each_edge_from_refd():
    records = refpath.judge(run([0.3e-9]), VDD, t_from=50e-9)
    assert len(records) == 10
    for r in records:
        assert r["guard_ns"] == pytest.approx(1.5, abs=1e-3)
        assert r["fall_ns"] == pytest.approx(0.3, abs=1e-3)
        assert r["rise_ps"] == pytest.approx(200.0, abs=1.0)
        assert r["delay_ps"] == pytest.approx(300.0, abs=1.0)


@pytest.mark.parametrize("delays", [[0.3e-9, 1.4e-9], [1.4e-9, 0.3e-9]])
def test_worst_margin_in_either_order(delays):
    missed, margin = judged(run(delays))
    assert missed == 0
    assert margin == pytest.approx(100.0, abs=1.0)


def test_fall_ahead_of_refd_counts_in_its_cycle():
    missed, margin = judged(run([-0.1e-9]))
    assert missed == 0
    assert margin == pytest.approx(1600.0, abs=1.0)


def test_fall_after_the_guard_is_negative():
    _, margin = judged(run([2.0e-9]))
    assert margin == pytest.approx(-500.0, abs=1.0)


def test_half_swing_never_falls():
    # refm between 0.87 and 1.22 V on a 1.2 V rail: it never crosses 0.6 V
    d = run([0.3e-9], vrq=1.2)
    d["refm"] = 0.87 + d["refm"] * (1.22 - 0.87) / 1.2
    missed, margin = judged(d)
    assert missed == 10
    assert margin is None


def test_threshold_is_half_the_rail():
    # a low level of 0.65 V falls through half of 1.4 V but not through half of 1.2 V
    for vrq, expected in ((1.4, 0), (1.2, 10)):
        d = run([0.3e-9], vrq=vrq)
        d["refm"] = 0.65 + d["refm"] * (1.3 - 0.65) / vrq
        missed, _ = judged(d)
        assert missed == expected


def test_runt_counts_as_missed():
    d = run([0.3e-9])
    t = d["time"]
    # a second fall and rise inside one judged cycle
    x = T0 + 7 * TREF + 1e-9
    d["refm"] = np.where((t > x) & (t < x + 0.1e-9), 0.0, d["refm"])
    missed, margin = judged(d)
    assert missed == 1
    assert margin == pytest.approx(1200.0, abs=1.0)


def test_missing_guard_fails():
    d = run([0.3e-9])
    del d["xdivn.refok"]
    with pytest.raises(ValueError, match="refok"):
        refpath.judge(d, VDD, t_from=50e-9)


def test_guard_that_never_ends_fails():
    d = run([0.3e-9])
    d["xdivn.refok"] = np.zeros(d["time"].size)
    with pytest.raises(ValueError, match="guard ended 0 times"):
        refpath.judge(d, VDD, t_from=50e-9)


def test_too_few_cycles_fails():
    with pytest.raises(ValueError, match="at least"):
        refpath.judge(run([0.3e-9]), VDD, t_from=120e-9)


def write_run(d, path):
    """d as ngspice's wrdata writes it, with the vector names on the first line."""
    names = ["ref_in", "refd", "xdivn.refok", "refm", "xrefdly.vrq"]
    with open(path, "w") as f:
        f.write(" ".join(["time"] + [f"v({n})" for n in names]) + "\n")
        np.savetxt(f, np.column_stack([d["time"]] + [d[n] for n in names]))


def test_main_reads_a_run(tmp_path, monkeypatch, capsys):
    path = tmp_path / "refpath.txt"
    write_run(run([0.3e-9]), path)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert refpath.main(["refpath.py", str(path)]) == 0
    out = capsys.readouterr().out
    assert "refm_missed_cycles = 0" in out
    assert "ref_low_margin_ps = 1200.0" in out


def test_main_without_a_fall_prints_no_margin(tmp_path, monkeypatch, capsys):
    d = run([0.3e-9])
    d["refm"] = np.full(d["time"].size, VRQ)
    path = tmp_path / "refpath.txt"
    write_run(d, path)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert refpath.main(["refpath.py", str(path)]) == 0
    out = capsys.readouterr().out
    assert "refm_missed_cycles = 10" in out
    assert "ref_low_margin_ps" not in out


def test_garbled_run_fails(tmp_path):
    path = tmp_path / "refpath.txt"
    path.write_text("time v(refd)\n0 1.8\nnot numbers\n")
    with pytest.raises(ValueError):
        refpath.judge(refpath.measure.read_wrdata(str(path)), VDD)
