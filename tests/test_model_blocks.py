"""Tests of the behavioural pump and ring in ngspice: known charges and periods."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import mdll
import measure

ROOT = Path(__file__).parent.parent
PS = 1e-12
NS = 1e-9
VDD = 1.8
C_LOOP = 6e-12


def record_params():
    text = (ROOT / "model" / "params_fit_tt.inc").read_text()
    p = {k: float(v) for k, v in re.findall(r"^\.param (\w+) = (\S+)$", text, re.M)}
    for k in ("ua", "da"):
        for j in (1, 2, 3):
            p.setdefault(f"cp_{k}{j}", 0.0)
    p.setdefault("cp_vref", p["pre_v"])
    return p


def pulses(starts, width, edge=10 * PS):
    pts = [(0.0, 0.0)]
    for t in starts:
        pts += [(t, 0.0), (t + edge, VDD), (t + width, VDD), (t + width + edge, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts)


def pump_run(folder, up_starts, dn_starts, width, tmax, i_up=50e-6, i_dn=50e-6):
    """The pump alone on its capacitor, code 16; returns vctrl's change (V)."""
    folder.mkdir(parents=True, exist_ok=True)
    tstop = 2 * NS * (max(len(up_starts), len(dn_starts)) + 1)
    wr = folder / "pump.txt"
    lines = ["* Pump pulse charge",
             f"Vup up 0 PWL({pulses(up_starts, width) if up_starts else '0 0'})",
             f"Vdn dn 0 PWL({pulses(dn_starts, width) if dn_starts else '0 0'})",
             "Vpre preset 0 0", "Vprev pre_v 0 1.0",
             "Vi0 icp0 0 0", "Vi1 icp1 0 0", "Vi2 icp2 0 0", "Vi3 icp3 0 0", f"Vi4 icp4 0 {VDD}",
             "Ncp up dn preset pre_v icp0 icp1 icp2 icp3 icp4 vctrl 0 pump",
             f".model pump redmul_pump iu4={i_up} id4={i_dn} c={C_LOOP} vlo=0.2 vhi=1.6 vref=1.0"
             f" vdd={VDD}",
             ".ic v(vctrl) = 1.0", ".option method=gear",
             f".tran 1p {tstop:.6e} 0 {tmax:.3e} uic", ".control",
             f"pre_osdi {ROOT}/build/osdi/pump.osdi", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames", "set numdgt=15", "run", f"wrdata {wr} v(vctrl)", "quit", ".endc",
             ".end"]
    deck = folder / "pump.sp"
    deck.write_text("\n".join(lines) + "\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    assert out.returncode == 0, out.stdout[-2000:] + out.stderr[-2000:]
    d = measure.read_wrdata(str(wr))
    assert d["time"][-1] > tstop * 0.999
    return float(d["vctrl"][-1] - d["vctrl"][0])


@pytest.mark.parametrize("tmax", [100 * PS, 10 * PS])
def test_pump_pulse_delivers_its_area_at_any_step(tmp_path, tmax):
    starts = [1 * NS + k * 2 * NS + 0.37 * k * PS for k in range(10)]
    width = 150 * PS
    want = 10 * 50e-6 * width / C_LOOP
    up = pump_run(tmp_path / "up", starts, [], width, tmax)
    dn = pump_run(tmp_path / "dn", [], starts, width, tmax)
    print(f"max step {tmax / PS:.0f} ps: ten 150 ps pulses of 50 uA move vctrl by {up * 1e3:+.3f} "
          f"mV (up) and {dn * 1e3:+.3f} mV (dn), {want * 1e3:.3f} mV expected")
    assert up == pytest.approx(want, rel=0.02)
    assert dn == pytest.approx(-want, rel=0.02)


def test_pump_equal_pulses_leave_the_current_difference_only(tmp_path):
    starts = [1 * NS + k * 2 * NS for k in range(10)]
    width = 150 * PS
    net = pump_run(tmp_path / "both", starts, starts, width, 100 * PS, i_up=55e-6, i_dn=50e-6)
    want = 10 * 5e-6 * width / C_LOOP
    print(f"ten equal pulses, 55 uA up against 50 uA dn: {net * 1e6:+.1f} uV, {want * 1e6:.1f} "
          f"uV expected")
    assert net == pytest.approx(want, rel=0.1)


def test_ring_period_after_the_injected_edge_is_the_rings_own(tmp_path):
    p = record_params()
    print("model loop at N = 10 from 50 MHz, band 0, code 9, 30 cycles at the sweep's step")
    r = mdll.run(tmp_path / "loop", p, n=10, fref=50e6, band=0, icp=9, vctrl0=p["pre_v"],
                 cycles=30, tmax=100 * PS)
    d = r["data"]
    falls = measure.edges(d["time"], d["fb_an"], p["vdd"] / 2, "fall")
    inj = measure.injected_edges(falls, r["entered"])
    period = np.diff(falls)
    j = np.searchsorted(falls, inj[-8:-1])
    after = period[j]
    others = np.delete(period[j[0] - 1:], np.concatenate([j - 1, j]) - (j[0] - 1))
    print(f"periods after the injected edge {np.round(after / PS, 1)} ps, others "
          f"{np.median(others) / PS:.1f} ps")
    assert np.max(np.abs(after / np.median(others) - 1)) < 0.01


def pwl_points(text):
    v = [float(x) for x in text.split()]
    return list(zip(v[0::2], v[1::2]))


def test_pauses_turn_the_pump_off_and_the_preset_on():
    en = pwl_points(mdll.switched(1 * NS, ((5 * NS, 9 * NS),), VDD, 0))
    pre = pwl_points(mdll.switched(1 * NS, ((5 * NS, 9 * NS),), VDD, 1))

    def level(pts, t):
        return float(np.interp(t, [p[0] for p in pts], [p[1] for p in pts]))

    for t, want_en, want_pre in ((0.5 * NS, 0, 0), (3 * NS, VDD, 0), (7 * NS, 0, VDD),
                                 (12 * NS, VDD, 0)):
        assert level(en, t) == pytest.approx(want_en)
        assert level(pre, t) == pytest.approx(want_pre)


def test_a_pause_before_the_enable_or_out_of_order_fails():
    with pytest.raises(ValueError):
        mdll.switched(5 * NS, ((2 * NS, 9 * NS),), VDD, 0)
    with pytest.raises(ValueError):
        mdll.switched(1 * NS, ((5 * NS, 4 * NS),), VDD, 1)


def test_a_dead_ring_start_comes_back_from_pre_v(tmp_path):
    print("ring started 0.3 V below band 0's floor, preset to pre_v from 20 to 60 ns")
    p = record_params()
    p["vdead_0"] = 0.7
    r = mdll.run(tmp_path / "dead", p, n=10, fref=50e6, band=0, icp=9, vctrl0=0.4, cycles=6,
                 pauses=((20 * NS, 60 * NS),))
    d = r["data"]
    t = d["time"]
    fall = measure.edges(t, d["fb_an"], VDD / 2, "fall")
    assert not np.any(fall < 20 * NS)
    assert np.count_nonzero(fall > 30 * NS) > 20
    # 1 kohm on the loop capacitance: 6.5 time constants by 59 ns
    assert float(np.interp(59 * NS, t, d["vctrl"])) == pytest.approx(p["pre_v"], abs=2e-3)
