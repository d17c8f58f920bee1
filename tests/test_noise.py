"""Jitter budget tests"""

import os

import numpy as np
import pytest

import noise

CASES = os.path.join(os.path.dirname(__file__), "cases")
F_OUT = 500e6
PERIOD = 1 / F_OUT


def case(name):
    return os.path.join(CASES, name)


# kick shifts

def edge_train(shifts, kicks, offsets, drift=0.0, count=60):
    series = []
    for offset in offsets:
        e = offset + PERIOD * np.arange(count)
        e = e + drift * ((e - min(offsets)) / (count * PERIOD)) ** 2
        for t, s in zip(kicks, shifts):
            e = e + s * (e > t)
        series.append(e)
    return series


@pytest.mark.parametrize("shifts", [[3e-12, -2e-12, 1e-12, -4e-12], [-4e-12, 1e-12, -2e-12, 3e-12]])
def test_kick_shifts_known(shifts):
    print("kick shifts from a synthetic edge train, both orders")
    kicks = np.array([10, 22, 34, 46]) * PERIOD + 0.3 * PERIOD
    series = edge_train(shifts, kicks, [0.1e-9, 0.9e-9, 1.4e-9], drift=5e-12)
    found, period, residual = noise.kick_shifts(series, kicks, 0.75 * PERIOD)
    assert np.allclose(found, shifts, atol=1e-15)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert residual < 1e-14


def test_kick_shifts_skipped_edge_fails():
    kicks = np.array([10.3 * PERIOD])
    series = edge_train([1e-12], kicks, [0.1e-9])
    series[0] = np.delete(series[0], 30)
    with pytest.raises(ValueError, match="skips"):
        noise.kick_shifts(series, kicks, 0.75 * PERIOD)


def test_kick_shifts_bad_kicks_fail():
    kicks = np.array([20.3, 10.3]) * PERIOD
    series = edge_train([1e-12, 1e-12], np.sort(kicks), [0.1e-9])
    with pytest.raises(ValueError, match="rise"):
        noise.kick_shifts(series, kicks, 0.75 * PERIOD)
    with pytest.raises(ValueError, match="no edge after"):
        noise.kick_shifts(series, np.array([10.3, 80.0]) * PERIOD, 0.75 * PERIOD)
    with pytest.raises(ValueError):
        noise.kick_shifts([], np.array([1e-9]), 0.75 * PERIOD)


# integrals over the cycle

def test_white_period_variance_known():
    print("white noise into a triangular sensitivity: 1/2 int h^2 S over the period")
    phase = np.linspace(0, PERIOD, 401)[:-1]
    h = np.maximum(0, 1 - np.abs(phase - PERIOD / 2) / (PERIOD / 4)) * 1e3
    s = np.full(phase.size, 4e-24)
    # int of a triangle squared of peak H and half-width a: 2 a H^2 / 3
    expect = 0.5 * 4e-24 * 2 * (PERIOD / 4) * 1e6 / 3
    got = noise.white_period_variance(phase, h, s, PERIOD)
    assert got == pytest.approx(expect, rel=1e-3)
    shuffled = np.random.default_rng(1).permutation(phase.size)
    assert noise.white_period_variance(phase[shuffled], h[shuffled], s, PERIOD) == pytest.approx(got)


def test_flicker_coefficient_keeps_sign():
    print("a sensitivity of both signs against one device's flicker")
    phase = np.linspace(0, PERIOD, 200, endpoint=False)
    h = np.where(phase < PERIOD / 4, 2e3, -1e3)
    s = np.full(phase.size, 1e-22)
    got = noise.flicker_coefficient(phase, h, s, PERIOD)
    assert got == pytest.approx((2e3 * 0.25 - 1e3 * 0.75) * PERIOD * 1e-11, rel=0.02)
    assert got < 0


def test_cycle_integrals_reject_bad_input():
    phase = np.linspace(0, PERIOD, 10, endpoint=False)
    with pytest.raises(ValueError):
        noise.white_period_variance(phase, np.ones(10), -np.ones(10), PERIOD)
    with pytest.raises(ValueError):
        noise.white_period_variance(phase + PERIOD, np.ones(10), np.ones(10), PERIOD)
    with pytest.raises(ValueError):
        noise.flicker_coefficient(phase, np.full(10, np.nan), np.ones(10), PERIOD)
    with pytest.raises(ValueError):
        noise.flicker_coefficient(phase, np.ones(9), np.ones(10), PERIOD)


# spectra

def full_band_variance(density, f_out):
    f = np.linspace(1.0, f_out / 2, 20001)
    return np.trapezoid(density(f), f)


def test_mdll_reset_alone_parseval():
    print("no loop: edge j of a reference cycle carries j period errors, mean variance (N-1)/2")
    n, sigma2 = 10, (50e-15) ** 2

    def density(f):
        return noise.mdll_psd(f, lambda w: np.full(np.size(w), sigma2),
                              lambda w: np.zeros(np.size(w)), n, 0.0, F_OUT)

    assert full_band_variance(density, F_OUT) == pytest.approx(sigma2 * (n - 1) / 2, rel=0.01)


def test_mdll_pump_parseval():
    print("pump noise alone: d[k] is AR(1), edge j carries j d[k]")
    n, g, sigma2 = 10, 0.3, (20e-15) ** 2

    def density(f):
        return noise.mdll_psd(f, lambda w: np.zeros(np.size(w)),
                              lambda w: np.full(np.size(w), sigma2), n, g, F_OUT)

    var_d = sigma2 / (1 - (1 - g) ** 2)
    expect = var_d * (n - 1) * (2 * n - 1) / 6
    assert full_band_variance(density, F_OUT) == pytest.approx(expect, rel=0.01)


def simulate_mdll(n, g, sigma, cycles, seed):
    rng = np.random.default_rng(seed)
    u = rng.normal(0, sigma, (cycles, n))
    d = 0.0
    y = np.empty((cycles, n))
    for k in range(cycles):
        y[k] = np.concatenate([[0.0], np.cumsum(u[k])[:-1]]) + np.arange(n) * d
        d = (1 - g) * d - g / n * np.sum(u[k])
    return y.ravel()


@pytest.mark.parametrize("g", [0.3, 0.1])
def test_mdll_loop_against_time_domain(g):
    print(f"white ring noise, N = 10, g = {g}: lifted spectrum against a seeded time-domain run")
    from scipy import signal

    n, sigma = 10, 1.0
    y = simulate_mdll(n, g, sigma, 40000, seed=3)
    f, pxx = signal.welch(y, fs=F_OUT, nperseg=4000)
    band = (f >= 2e6) & (f <= 25e6)
    measured = np.trapezoid(pxx[band], f[band])
    model = noise.mdll_psd(f[band], lambda w: np.full(np.size(w), sigma ** 2),
                           lambda w: np.zeros(np.size(w)), n, g, F_OUT)
    assert np.trapezoid(model, f[band]) == pytest.approx(measured, rel=0.05)
    low = f[(f > 0) & (f < 1e6)][:3]
    assert np.all(noise.mdll_psd(low, lambda w: np.full(np.size(w), 1.0),
                                 lambda w: np.zeros(np.size(w)), n, g, F_OUT)
                  < noise.mdll_psd(np.array([20e6]), lambda w: np.full(np.size(w), 1.0),
                                   lambda w: np.zeros(np.size(w)), n, g, F_OUT))


def test_mdll_rejects_unstable_loop():
    with pytest.raises(ValueError):
        noise.mdll_psd(np.array([1e6]), lambda w: np.ones(np.size(w)),
                       lambda w: np.zeros(np.size(w)), 10, 2.5, F_OUT)
    with pytest.raises(ValueError):
        noise.mdll_psd(np.array([1e6]), lambda w: np.full(np.size(w), np.nan),
                       lambda w: np.zeros(np.size(w)), 10, 0.3, F_OUT)


def test_free_running_white_fm():
    print("white period noise of a free ring: S_x = sigma^2 f0 / (pi f)^2 well below f0")
    sigma2 = (30e-15) ** 2
    f = np.array([1e5, 1e6])
    got = noise.free_running_psd(f, lambda w: np.full(np.size(w), sigma2), F_OUT)
    assert got == pytest.approx(2 * sigma2 * F_OUT / (2 * np.pi * f) ** 2, rel=1e-3)


def test_rms_jitter_known_spectra():
    print("flat -100 dBc/Hz and an A/f^2 spectrum over 10 kHz-25 MHz")
    f = np.geomspace(1e3, 1e8, 200)
    flat = np.full(f.size, 2 * 1e-10 / (2 * np.pi * F_OUT) ** 2)
    assert noise.phase_noise_dbc(flat, F_OUT)[0] == pytest.approx(-100.0)
    expect = np.sqrt(2e-10 * (25e6 - 10e3)) / (2 * np.pi * F_OUT)
    assert noise.rms_jitter(f, flat, 10e3, 25e6) == pytest.approx(expect, rel=1e-3)
    a = 1e-18
    expect = np.sqrt(a * (1 / 10e3 - 1 / 25e6))
    assert noise.rms_jitter(f, a / f ** 2, 10e3, 25e6) == pytest.approx(expect, rel=1e-3)


def test_rms_jitter_rejects_bad_input():
    f = np.geomspace(1e3, 1e8, 20)
    with pytest.raises(ValueError):
        noise.rms_jitter(f, np.zeros(20), 10e3, 25e6)
    with pytest.raises(ValueError):
        noise.rms_jitter(f, np.ones(20), 10, 25e6)
    with pytest.raises(ValueError):
        noise.rms_jitter(f[::-1], np.ones(20), 10e3, 25e6)


# spectrum files

def test_read_spectrum_ok():
    s = noise.read_spectrum(case("noise_spectrum_ok.txt"))
    assert s["frequency"].tolist() == [1e3, 1e4, 1e5]
    assert s["onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8_lvt"][1] == pytest.approx(5e-12)


@pytest.mark.parametrize("name", ["noise_spectrum_garbled.txt", "noise_spectrum_negative.txt",
                                  "noise_spectrum_not_frequency.txt", "noise_spectrum_nan.txt",
                                  "noise_spectrum_falling.txt", "noise_spectrum_short_row.txt",
                                  "noise_spectrum_empty.txt", "noise_spectrum_missing.txt"])
def test_read_spectrum_bad(name):
    with pytest.raises(ValueError):
        noise.read_spectrum(case(name))


# ring path

RING = [
    ("x1", "inva", ["vreg", "0", "a", "tap1"]),
    ("x2", "inva", ["vreg", "0", "tap1", "t"]),
    ("x3", "inva", ["vreg", "0", "t", "fb"]),
    ("x4", "nanda", ["vreg", "0", "fb", "ef", "nf"]),
    ("x5", "nanda", ["vreg", "0", "nf", "vreg", "a"]),
    ("x6", "inva", ["vreg", "0", "a", "ef"]),
    ("x7", "inva", ["vreg", "0", "a", "e1"]),
]


@pytest.fixture
def cells(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", case("noise_cells.spice"))
    import noise_decks
    return noise_decks


def test_ring_path_over_toggling_nodes(cells):
    print("ring path from a through tap1, the static node ef left out")
    nodes, driven = cells.ring_path(RING, 0, {"a", "tap1", "t", "fb", "nf", "e1"})
    assert nodes == ["a", "tap1", "t", "fb", "nf"]
    assert [g[0] for g in driven["a"]] == ["x5"]
    through_tap, _ = cells.ring_path(RING, 0, {"a", "tap1", "t", "fb", "nf", "ef"})
    assert through_tap == ["a", "tap1", "t", "fb", "nf"]


def test_ring_path_fails_without_a_ring(cells):
    with pytest.raises(cells.DeckError, match="no toggling path"):
        cells.ring_path(RING, 0, {"a", "tap1", "fb", "nf"})
    with pytest.raises(cells.DeckError, match="even"):
        cells.ring_path(RING[:3] + [("x9", "inva", ["vreg", "0", "fb", "a"])], 0,
                        {"a", "tap1", "t", "fb"})
    with pytest.raises(cells.DeckError, match="not in the netlist"):
        cells.ring_path([("x1", "nora", ["vreg", "0", "a", "tap1"])], 0, {"a", "tap1"})


def test_per_sample_variance():
    print("a flat one-sided density sampled once a period: variance S f0 / 2, averaged by the period")
    s = 4e-18
    assert noise.per_sample(s, 1e3, F_OUT) == pytest.approx(0.5 * F_OUT * s, rel=1e-6)
    assert noise.per_sample(s, F_OUT / 2, F_OUT) == pytest.approx(0.5 * F_OUT * s * (2 / np.pi) ** 2)


# the loop's own filter and pump code

def pump_only(c_loop):
    tiny = [1e-40, 1e-40]
    return noise.combine(freq=[1e3, 1e9], sigma2=1e-60, flicker_c2=tiny, f_supply=[1e3, 1e9],
                         s_supply=tiny, k_vreg=1e-30, f_pump=[1e3, 1e9], s_pump=[1e-22, 1e-22],
                         k_d=0.5e-9, g=0.3, n=10, period=2e-9, c_loop=c_loop)


def test_pump_jitter_falls_with_the_fitted_capacitance():
    small, large = pump_only(5.46e-12), pump_only(2 * 5.46e-12)
    print(f"pump jitter {small['jitter_pump_ps']:.4g} ps at 5.46 pF, "
          f"{large['jitter_pump_ps']:.4g} ps at 10.92 pF")
    assert small["jitter_pump_ps"] > 0
    assert large["jitter_pump_ps"] == pytest.approx(small["jitter_pump_ps"] / 2, rel=1e-6)
    assert small["jitter_rms_ps"] == pytest.approx(small["jitter_pump_ps"], rel=1e-4)


def test_budget_refuses_a_capacitance_or_code_that_is_not_fitted():
    for c in (0.0, float("nan"), -6e-12):
        with pytest.raises(noise.BudgetError):
            pump_only(c)
    for c, code in ((6e-12, 0), (6e-12, 32), (6e-12, 7.5), (0.5e-12, 9)):
        with pytest.raises(noise.BudgetError):
            noise.budget("unused", 0.3, c, code)
