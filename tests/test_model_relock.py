"""Relock sweep measurements: the binary raw reader, the relock count, the preset settling and
the choice of modes."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))

import model_relock as mr  # noqa: E402

TREF = 20e-9
DELAY = 0.7e-9


def write_raw(path, names, data, points=None, binary=True):
    """A binary raw file as ngspice writes it for one real transient plot."""
    rows = len(data[0])
    head = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {rows if points is None else points}",
            "Variables:"]
    head += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    blob = ("\n".join(head) + "\n" + ("Binary:\n" if binary else "Values:\n")).encode()
    blob += np.array(data, dtype="<f8").T.tobytes()
    with open(path, "wb") as f:
        f.write(blob)


def loop_edges(errs, n, counts=None, skip=()):
    """fb's falls, the reference's rises and the entered edges of a loop whose replaced period
    is errs[k] longer than the others in cycle k; a cycle listed in skip lets one reference
    edge pass, as on a harmonic."""
    ref = np.arange(len(errs) + 2) * TREF + 5e-9
    entered = [ref[0]]
    falls = []
    t = ref[0] + DELAY
    k = 0
    while k < len(errs):
        m = n if counts is None else counts[k]
        span = 2 * TREF if k in skip else TREF
        other = (span - errs[k]) / m
        falls += [t + i * other for i in range(m)]
        t += span
        k += 2 if k in skip else 1
        entered.append(ref[k])
    falls.append(t)
    return np.array(falls), ref, np.array(entered)


def test_raw_reader_drops_a_repeated_time_point(tmp_path):
    path = str(tmp_path / "c.raw")
    write_raw(path, ["time", "v(x)"], [[0.0, 1e-9, 1e-9, 2e-9], [0.0, 1.0, 1.5, 2.0]])
    d = mr.read_raw(path)
    assert np.allclose(d["time"], [0.0, 1e-9, 2e-9])
    assert np.allclose(d["x"], [0.0, 1.5, 2.0])


def test_raw_reader_reads_each_vector(tmp_path):
    path = str(tmp_path / "a.raw")
    t = np.array([0.0, 1e-9, 2e-9])
    write_raw(path, ["time", "v(fb_an)", "v(vctrl)"], [t, [0.0, 1.8, 0.9], [1.0, 1.1, 1.2]])
    d = mr.read_raw(path)
    assert np.allclose(d["time"], t)
    assert np.allclose(d["fb_an"], [0.0, 1.8, 0.9])
    assert np.allclose(d["vctrl"], [1.0, 1.1, 1.2])


@pytest.mark.parametrize("kind", ["short", "ascii", "count", "missing", "time"])
def test_raw_reader_refuses_bad_files(tmp_path, kind):
    path = str(tmp_path / "b.raw")
    t = [0.0, 1e-9, 2e-9]
    if kind == "short":
        write_raw(path, ["time", "v(x)"], [t, [0, 1, 2]], points=5)
    elif kind == "ascii":
        write_raw(path, ["time", "v(x)"], [t, [0, 1, 2]], binary=False)
    elif kind == "count":
        write_raw(path, ["time", "v(x)"], [t, [0, 1, 2]])
        blob = open(path, "rb").read().replace(b"No. Variables: 2", b"No. Variables: 3")
        open(path, "wb").write(blob)
    elif kind == "time":
        write_raw(path, ["time", "v(x)"], [[0.0, 2e-9, 1e-9], [0, 1, 2]])
    with pytest.raises(ValueError):
        mr.read_raw(path)


def window_passes(errs, k):
    w = errs[k:k + mr.SETTLED]
    return np.max(np.abs(w - w.mean())) <= 5e-12


def test_relock_counts_from_the_change_to_the_lock_test():
    # err falls from 200 ps by 0.8 a cycle
    errs = 200e-12 * 0.8 ** np.arange(40)
    falls, ref, entered = loop_edges(errs, 10)
    k, why = mr.relock_cycles(falls, ref, entered, ref[0], ref[-1] + 1e-9, 10)
    assert why is None
    assert window_passes(errs, k) and not window_passes(errs, k - 1)
    assert 12 <= k <= 16


def test_a_late_outlier_does_not_move_the_relock():
    errs = 200e-12 * 0.8 ** np.arange(60)
    k0, _ = mr.relock_cycles(*loop_edges(errs, 10), t0=5e-9, t1=1, n=10)
    errs[50] += 9e-12
    k1, _ = mr.relock_cycles(*loop_edges(errs, 10), t0=5e-9, t1=1, n=10)
    assert k1 == k0


def test_an_outlier_in_the_window_moves_the_relock():
    errs = 200e-12 * 0.8 ** np.arange(60)
    k0, _ = mr.relock_cycles(*loop_edges(errs, 10), t0=5e-9, t1=1, n=10)
    errs[k0 + 3] += 12e-12
    k1, _ = mr.relock_cycles(*loop_edges(errs, 10), t0=5e-9, t1=1, n=10)
    assert k1 == k0 + 4


def test_relock_counts_from_a_later_change():
    errs = 200e-12 * 0.8 ** np.arange(40)
    falls, ref, entered = loop_edges(errs, 10)
    k0, _ = mr.relock_cycles(falls, ref, entered, ref[0], ref[-1] + 1e-9, 10)
    k5, _ = mr.relock_cycles(falls, ref, entered, ref[5], ref[-1] + 1e-9, 10)
    assert k5 == k0 - 5


def test_a_wrong_count_holds_off_the_lock():
    errs = np.zeros(40)
    counts = [8] * 40
    counts[24] = 9
    falls, ref, entered = loop_edges(errs, 8, counts=counts)
    k, why = mr.relock_cycles(falls, ref, entered, ref[0], ref[-1] + 1e-9, 8)
    assert (k, why) == (25, None)


def test_a_let_pass_reference_edge_holds_off_the_lock():
    errs = np.zeros(40)
    falls, ref, entered = loop_edges(errs, 4, skip=(20,))
    k, why = mr.relock_cycles(falls, ref, entered, ref[0], ref[-1] + 1e-9, 4)
    assert (k, why) == (22, None)


def test_no_lock_in_the_segment_gives_the_reason():
    errs = 40e-12 * np.cos(np.arange(40) * 2.0)
    falls, ref, entered = loop_edges(errs, 10)
    k, why = mr.relock_cycles(falls, ref, entered, ref[0], ref[-1] + 1e-9, 10)
    assert k is None and "within 5 ps" in why


def test_a_slip_after_the_window_voids_it():
    errs = np.zeros(40)
    counts = [10] * 40
    counts[35] = 11
    falls, ref, entered = loop_edges(errs, 10, counts=counts)
    k, why = mr.relock_cycles(falls, ref, entered, ref[0], ref[-1] + 1e-9, 10)
    assert k is None and "11 periods" in why


def test_too_few_entered_edges_is_no_relock():
    errs = np.zeros(40)
    falls, ref, entered = loop_edges(errs, 10)
    k, why = mr.relock_cycles(falls, ref, entered[:5], ref[0], ref[-1] + 1e-9, 10)
    assert k is None and "entered" in why


def test_settle_tau_of_an_exponential():
    t = np.linspace(0, 250e-9, 5001)
    for tau, size in ((12e-9, 0.4), (25e-9, -0.2)):
        v = 1.0 + size * np.exp(-t / tau)
        t_settle, got, step = mr.settle_tau(t + 1e-6, v, 1e-6, 1e-6 + 250e-9)
        assert got == pytest.approx(tau, rel=0.02)
        assert step == pytest.approx(abs(size), rel=1e-3)
        assert t_settle == pytest.approx(tau * np.log(abs(size) / 1e-3), rel=0.02)


@pytest.mark.parametrize("tau, size", [(100e-9, 0.4), (10e-9, 0.001)])
def test_settle_tau_refuses_unsettled_or_empty_steps(tau, size):
    t = np.linspace(0, 250e-9, 2001)
    v = 1.0 + size * np.exp(-t / tau)
    with pytest.raises(ValueError):
        mr.settle_tau(t, v, 0.0, 250e-9)


def test_mode_for_takes_the_highest_reference():
    assert mr.mode_for(500e6) == (5, 100e6)
    assert mr.mode_for(400e6) == (4, 100e6)
    n, fref = mr.mode_for(300e6)
    assert (n, fref) == (4, pytest.approx(75e6))
    assert mr.mode_for(520e6) is None
    assert mr.mode_for(240e6) is None


def test_boundary_targets_scale_the_preset_frequencies():
    # D = 1 ns at every vctrl in band 0: 500 MHz everywhere, 2 ns (250 MHz) in the others
    flat = {"lo": 0.6, "hi": 1.6, "coef": [np.log(1e-9)] + [0.0] * 5}
    slow = {"lo": 0.6, "hi": 1.6, "coef": [np.log(2e-9)] + [0.0] * 5}
    line = {0: flat, 1: slow, 2: slow, 3: slow}
    presets = {"pre_lo": 0.8, "pre_v": 1.0, "pre_hi": 1.2}
    got = dict(mr.boundary_targets(line, presets))
    assert got["band 0 floor x0.95"] == pytest.approx(475e6)
    assert got["band 1 pre_v x1.05"] == pytest.approx(262.5e6)
    assert "band 0 pre_hi x1.05" not in got
    assert "band 1 floor x0.95" not in got


def test_mode_nodes_change_before_the_step():
    steps = [mr.step("start", 10, 50e6, cycles=3), mr.step("to 5", 5, 100e6, cycles=3),
             mr.step("same", 5, 50e6, cycles=3, write=False)]
    edges, starts = mr.timeline(steps)
    assert starts[1] == pytest.approx(mr.T0 + 3 / 50e6)
    assert edges[4][0] - edges[3][0] == pytest.approx(1 / 100e6)
    pwl = mr.mode_pwl(steps, starts, 1.8)
    # code 3 (N = 10) to code 1 (N = 5): bit 1 falls, bits 0 and 2 stay
    assert pwl[0] == "PWL(0.000000000e+00 1.8)"
    assert pwl[2] == "PWL(0.000000000e+00 0)"
    t = [float(x) for x in pwl[1][4:-1].split()[::2]]
    assert t[1] == pytest.approx(starts[1] - 0.25 / 100e6)


def counted(*cycles, segment=162):
    """Counted changes whose relock took each of cycles (None: no relock)."""
    return [("chain", mr.step(f"change {k}", 10, 50e6, cycles=segment), {"cycles": c})
            for k, c in enumerate(cycles)]


def test_sweep_figures_of_a_known_sweep():
    got = mr.sweep_figures(counted(87, 141, 64))
    assert got == {"relock_runs": 3, "relock_missed": 0, "relock_cycles_max": 141}


@pytest.mark.parametrize("order", [(30, 120), (120, 30)])
def test_sweep_figures_take_the_worst_in_either_order(order):
    assert mr.sweep_figures(counted(*order))["relock_cycles_max"] == 120


def test_a_change_with_no_relock_counts_its_whole_segment():
    got = mr.sweep_figures(counted(40, None, 90))
    assert got == {"relock_runs": 3, "relock_missed": 1, "relock_cycles_max": 162}


@pytest.mark.parametrize("bad", [[], counted(-3), counted(12.5), counted("88"), counted(200),
                                 [("chain", mr.step("x", 10, 50e6), "no result")],
                                 [("chain", mr.step("x", 10, 50e6, cycles=0), {"cycles": None})]])
def test_sweep_figures_refuse_garbled_results(bad):
    with pytest.raises(ValueError):
        mr.sweep_figures(bad)


def judged(*exits):
    """Judged steps, the first of them a chain's start, with early exits each."""
    return [("chain", mr.step("start" if k == 0 else f"change {k}", 10, 50e6),
             {"exits": n}, k == 0) for k, n in enumerate(exits)]


def test_exit_figures_count_exits_and_those_at_the_start():
    assert mr.exit_figures(judged(0, 1, 2)) == {"relock_exits": 3, "relock_exits_at_start": 0}
    assert mr.exit_figures(judged(1, 0, 0)) == {"relock_exits": 1, "relock_exits_at_start": 1}


@pytest.mark.parametrize("bad", [None, -1, 0.5, "1"])
def test_exit_figures_refuse_garbled_counts(bad):
    with pytest.raises(ValueError):
        mr.exit_figures(judged(0, bad))


def test_pass_chains_land_a_change_in_each_state():
    for name, steps in mr.pass_chains().items():
        firsts = [s for s in steps[1:] if not s["counted"]]
        assert [s["cycles"] for s in firsts] == [p[1] for p in mr.PASS_POINTS]
        # every first step writes a new N, every counted one moves only the reference
        n = steps[0]["n"]
        for s in steps[1:]:
            if s["counted"]:
                assert not s["write"] and s["n"] == n
            else:
                assert s["write"] and s["n"] != n
            n = s["n"]


def test_write_gaps_in_reference_cycles():
    steps = mr.write_gap_chains()["write_gap_a"]
    gaps = [s["cycles"] / s["fref"] for s in steps[1:] if not s["counted"]]
    assert gaps == [pytest.approx(g * 1e-6, rel=0.02) for g in mr.WRITE_GAPS[0]]
    assert sum(s["counted"] for s in steps) == len(mr.WRITE_GAPS[0])


def test_band_end_targets_start_near_a_preset_and_change_past_it():
    # D = 1 ns at every vctrl in band 0 (500 MHz), 2 ns in the others (250 MHz)
    flat = {"lo": 0.6, "hi": 1.6, "coef": [np.log(1.25e-9)] + [0.0] * 5}
    slow = {"lo": 0.6, "hi": 1.6, "coef": [np.log(2.5e-9)] + [0.0] * 5}
    line = {0: flat, 1: slow, 2: slow, 3: slow}
    presets = {"pre_lo": 0.8, "pre_v": 1.0, "pre_hi": 1.2}
    got = {label: (target, change) for label, target, change, _ in
           mr.band_end_targets(line, presets)}
    assert got["band 0 pre_hi x0.98, then x1.04"] == (pytest.approx(392e6), 1.04)
    assert got["band 0 pre_lo x1.02, then x0.96"] == (pytest.approx(408e6), 0.96)
    assert "band 1 pre_lo x1.02, then x0.96" not in got
