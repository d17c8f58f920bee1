"""Tests of the loop bench's cycle split (tb/mdll_deck.py) and its retry of a failed start."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tb"))

import loop  # noqa: E402
import mdll_deck  # noqa: E402

NS = 1e-9
VDD = 1.8
TREF = 20 * NS
REF_FIRST = 2 * NS
MUX_DELAY = 0.44 * NS


def pulses(t, starts, width, edge=20e-12):
    """A logic wave on t, high for width from each start, with linear edges of edge."""
    pts_t, pts_v = [0.0], [0.0]
    for s in starts:
        pts_t += [s - edge / 2, s + edge / 2, s + width - edge / 2, s + width + edge / 2]
        pts_v += [0.0, VDD, VDD, 0.0]
    pts_t.append(t[-1])
    pts_v.append(0.0)
    return np.interp(t, pts_t, pts_v)


def run_waves(en_ref_after, cycles=4):
    """Waveforms of a loop held at N = 10 with no error: the reference enters at the mux,
    MUX_DELAY after refd, and en_ref rises en_ref_after[k] after refd's edge k."""
    t = np.arange(0, REF_FIRST + cycles * TREF + 3 * NS, 1e-12)
    refd = REF_FIRST + TREF * np.arange(cycles + 1)
    osc = REF_FIRST + MUX_DELAY + 0.3 * NS + 2 * NS * np.arange(10 * cycles + 1)
    en_ref = [r + a for r, a in zip(refd, en_ref_after)]
    return {"time": t,
            "xdut.refd": pulses(t, refd, TREF / 2),
            "xdut.refm": pulses(t, refd + MUX_DELAY, TREF / 2),
            "xdut.en_ref": pulses(t, en_ref, 1.5 * NS),
            "xdut.osc": pulses(t, osc, 1 * NS)}


# ---------------------------------------------------------------- ref_cycles

def test_reference_enters_at_the_mux_not_at_refd():
    # en_ref rises 40 ps after refd but 400 ps before the mux's copy: every edge enters
    assert mdll_deck.mux_reference() == "refm"
    d = run_waves([40e-12] * 5)
    cyc, ref_r, entered = mdll_deck.ref_cycles(d, VDD, 10)
    np.testing.assert_array_equal(cyc["count"], [10, 10, 10, 10])
    np.testing.assert_allclose(entered, REF_FIRST + MUX_DELAY + TREF * np.arange(5), atol=2e-12)
    np.testing.assert_allclose(cyc["err"], 0, atol=1e-13)


def test_reference_after_en_ref_is_let_pass():
    # en_ref of edge 2 rises 150 ps after the mux's copy: that edge passes, and its cycle
    # spans two reference periods
    d = run_waves([40e-12, 40e-12, MUX_DELAY + 150e-12, 40e-12, 40e-12])
    cyc, ref_r, entered = mdll_deck.ref_cycles(d, VDD, 10)
    np.testing.assert_array_equal(cyc["count"], [10, 20, 10])
    np.testing.assert_array_equal(np.diff(np.searchsorted(ref_r, entered - 1e-15)), [1, 2, 1])


def test_run_without_the_mux_reference_fails():
    d = run_waves([40e-12] * 5)
    del d["xdut.refm"]
    with pytest.raises(KeyError):
        mdll_deck.ref_cycles(d, VDD, 10)


# ---------------------------------------------------------------- nudged starts

def test_failed_operating_point_starts_once_more_higher():
    tried = []

    def start(name, vctrl0):
        tried.append(vctrl0)
        if len(tried) == 1:
            raise mdll_deck.OpFailed("operating point failed")
        return name, vctrl0

    assert loop.nudged(start, 1.0, "run") == ("run", pytest.approx(1.0001))
    assert tried == [1.0, pytest.approx(1.0001)]


def test_third_failed_start_ends_the_bench():
    tried = []

    def start(vctrl0):
        tried.append(vctrl0)
        raise mdll_deck.OpFailed(f"operating point failed at {vctrl0}")

    with pytest.raises(SystemExit, match="0.9999"):
        loop.nudged(start, 1.0)
    assert tried == [1.0, pytest.approx(1.0001), pytest.approx(0.9999)]


def test_ngspice_error_is_retried_from_another_start():
    tried = []

    def start(vctrl0):
        tried.append(vctrl0)
        if len(tried) < 3:
            raise SystemExit("ngspice reported 'Error:'; see run.log")
        return vctrl0

    assert loop.nudged(start, 1.0) == pytest.approx(0.9999)
    assert tried == [1.0, pytest.approx(1.0001), pytest.approx(0.9999)]


def test_other_failures_are_not_retried():
    tried = []

    def start(vctrl0):
        tried.append(vctrl0)
        raise SystemExit("ngspice exited 1")

    with pytest.raises(SystemExit, match="exited"):
        loop.nudged(start, 1.0)
    assert tried == [1.0]


# ---------------------------------------------------------------- the model's response cycles

def model_cycles(step_at, cycles=20, count=10):
    """measure.ref_cycles-like cycles of a run whose reference edge step_at came 100 ps late:
    each cycle's err is its index in ps, and the cycle that ends at the late edge holds 100."""
    start = REF_FIRST + TREF * np.arange(cycles)
    err = np.arange(cycles) * 1e-12
    err[step_at - 1] = 100e-12
    return {"start": start, "count": np.full(cycles, count), "err": err}


def test_response_starts_with_the_cycle_that_ends_at_the_late_edge():
    step_at = 12
    errs = loop.response_errors(model_cycles(step_at), REF_FIRST + step_at * TREF)
    assert errs.size == loop.RESPONSE
    assert errs[0] == pytest.approx(100e-12)
    np.testing.assert_allclose(errs[1:], np.arange(step_at, step_at + loop.RESPONSE - 1) * 1e-12)


def test_response_too_short_or_miscounted_fails():
    step_at = 15
    with pytest.raises(ValueError, match="whole cycles"):
        loop.response_errors(model_cycles(step_at, cycles=19), REF_FIRST + step_at * TREF)
    cyc = model_cycles(step_at)
    cyc["count"][step_at + 1] = 11
    with pytest.raises(ValueError, match="whole cycles"):
        loop.response_errors(cyc, REF_FIRST + step_at * TREF)


# ---------------------------------------------------------------- operating point checks

def fake_ngspice(tmp_path, monkeypatch, log_text):
    """An ngspice on PATH that prints log_text and exits 0."""
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    (tmp_path / "out.txt").write_text(log_text)
    tool.write_text(f"#!/bin/sh\ncat {tmp_path / 'out.txt'}\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")
    deck = tmp_path / "settle.sp"
    deck.write_text("* deck\n")
    return str(deck), str(tmp_path / "settle.log")


FALLBACK = ("Note: Transient op started\nNote: Transient op finished successfully\n"
            "sim_end_s = 1e-06\n")


def test_transient_op_taken_where_the_preset_held_vctrl(tmp_path, monkeypatch):
    deck, log = fake_ngspice(tmp_path, monkeypatch, FALLBACK + "vctrl_t0_v = 1.0672\n")
    assert "vctrl_t0_v" in mdll_deck.run(deck, log, vctrl0=1.0673, transient_op=True)


def test_transient_op_refused_by_default(tmp_path, monkeypatch):
    deck, log = fake_ngspice(tmp_path, monkeypatch, FALLBACK + "vctrl_t0_v = 1.0672\n")
    with pytest.raises(mdll_deck.OpFailed):
        mdll_deck.run(deck, log, vctrl0=1.0673)


def test_transient_op_with_vctrl_elsewhere_fails(tmp_path, monkeypatch):
    deck, log = fake_ngspice(tmp_path, monkeypatch, FALLBACK + "vctrl_t0_v = 1.0610\n")
    with pytest.raises(SystemExit, match="not the start"):
        mdll_deck.run(deck, log, vctrl0=1.0673, transient_op=True)


def test_transient_op_unfinished_fails(tmp_path, monkeypatch):
    deck, log = fake_ngspice(tmp_path, monkeypatch,
                             "Note: Transient op started\nvctrl_t0_v = 1.0672\n")
    with pytest.raises(mdll_deck.OpFailed):
        mdll_deck.run(deck, log, vctrl0=1.0673, transient_op=True)


# ---------------------------------------------------------------- a run ended at its lock

RC_DECK = """* rc
V1 in 0 PULSE(0 1 0 1n 1n 5n 10n)
R1 in out 1k
C1 out 0 1p
.tran 10p 100n
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(out) v(in)
.endc
.end
"""


def rc_deck(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK)
    (tmp_path / "rc.sp.end").write_text(
        f"wrdata {tmp_path / 'full.txt'} v(out) v(in)\n"
        "let tend = time[length(time)-1]\necho \"sim_end_s = $&tend\"\n")
    return str(deck), str(tmp_path / "rc.log")


def test_stepped_run_ends_where_done(tmp_path):
    print("run_stepped: an RC deck stopped at 20 and 40 ns, done at the second stop")
    deck, log = rc_deck(tmp_path)
    seen = []

    def done(d):
        seen.append(d["time"][-1])
        return len(seen) == 2

    text, reached = mdll_deck.run_stepped(deck, log, [20e-9, 40e-9, 60e-9], ["out"], done)
    assert reached == pytest.approx(40e-9, abs=0.1e-9)
    np.testing.assert_allclose(seen, [20e-9, 40e-9], atol=0.1e-9)
    d = mdll_deck.measure.read_wrdata(str(tmp_path / "full.txt"))
    assert d["time"][-1] == pytest.approx(40e-9, abs=0.1e-9)
    assert "ngspice_cpu_s" in text


def test_stepped_run_never_done_runs_to_the_end(tmp_path):
    print("run_stepped: never done, the RC deck runs to 100 ns as one run would")
    deck, log = rc_deck(tmp_path)
    _, reached = mdll_deck.run_stepped(deck, log, [20e-9, 40e-9], ["out"], lambda d: False)
    assert reached == pytest.approx(100e-9, abs=1e-15)
    stepped = mdll_deck.measure.read_wrdata(str(tmp_path / "full.txt"))
    (tmp_path / "whole.sp").write_text(RC_DECK.replace(
        "save v(out) v(in)", f"save v(out) v(in)\nrun\nwrdata {tmp_path / 'whole.txt'} v(out) "
        "v(in)\nquit"))
    mdll_deck.run(str(tmp_path / "whole.sp"), str(tmp_path / "whole.log"))
    whole = mdll_deck.measure.read_wrdata(str(tmp_path / "whole.txt"))
    np.testing.assert_allclose(stepped["out"][-1], whole["out"][-1], atol=1e-6)


def test_stepped_run_refuses_stops_out_of_order(tmp_path):
    deck, log = rc_deck(tmp_path)
    with pytest.raises(ValueError, match="increase"):
        mdll_deck.run_stepped(deck, log, [40e-9, 20e-9], ["out"], lambda d: False)


def test_stepped_run_with_a_failing_deck_fails(tmp_path):
    print("run_stepped: a deck that names an unknown model must fail")
    deck, log = rc_deck(tmp_path)
    (tmp_path / "rc.sp").write_text(RC_DECK.replace("C1 out 0 1p", "C1 out 0 nomodel"))
    with pytest.raises(SystemExit):
        mdll_deck.run_stepped(deck, log, [20e-9], ["out"], lambda d: False)


FAKE_PIPE = r'''#!/usr/bin/env python3
import sys
for line in sys.stdin:
    line = line.strip()
    if line.startswith("echo") and "@@time" in line:
        print("@@time 3.34E-07")
    elif line == "echo @@mark":
        print("@@mark")
    elif line.startswith("wrdata"):
        open(line.split()[1], "w").write("time v(out)\n0 0\n3.34e-07 1\n")
    elif line == "quit":
        break
    sys.stdout.flush()
'''


def test_stepped_run_takes_a_stop_printed_short(tmp_path, monkeypatch):
    print("run_stepped: a stop at 334 ns that ngspice's echo prints as 3.34E-07 is reached")
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(FAKE_PIPE)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")
    deck, log = rc_deck(tmp_path)
    seen = []
    _, reached = mdll_deck.run_stepped(deck, log, [2e-9 + 16.6 * 20e-9], ["out"],
                                       lambda d: seen.append(d["time"][-1]) or True)
    assert seen == [3.34e-7] and reached == 3.34e-7
