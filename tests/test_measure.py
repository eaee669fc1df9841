# =============================================================================
# test_measure.py
# Known-answer tests of the measurements
# =============================================================================

import math

import numpy as np
import pytest

from howlo import measure
from howlo.measure import MeasureError

F_OSC = 77e9


# -----------------------------------------------------------------------------
# Signals
# -----------------------------------------------------------------------------

def uneven_time(periods, f=F_OSC, points=64, seed=1):
    """Time grid with steps spread from 0.5 to 1.5 of T/points."""
    rng = np.random.default_rng(seed)
    count = int(periods * points)
    steps = rng.uniform(0.5, 1.5, count) / (points * f)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= periods / f]


def sine(t, amplitude=0.2, f=F_OSC, phase=0.0):
    return amplitude * np.sin(2 * np.pi * f * t + phase)


def growing(t, tau, start=1e-3, final=0.2, f=F_OSC):
    envelope = np.minimum(start * np.exp(t / tau), final)
    return envelope * np.sin(2 * np.pi * f * t)


def parallel_rlc(f, g, c, l):
    w = 2 * np.pi * f
    return g + 1j * (w * c - 1 / (w * l))


# -----------------------------------------------------------------------------
# Crossings and frequency
# -----------------------------------------------------------------------------

def test_crossings_are_rising_and_interpolated():
    t = uneven_time(10)
    times = measure.crossings(t, sine(t))
    expected = np.arange(1, times.size + 1) / F_OSC
    assert times.size >= 9
    assert np.allclose(times, expected, rtol=0, atol=1e-4 / F_OSC)


def test_crossings_at_level():
    t = uneven_time(10)
    times = measure.crossings(t, sine(t, amplitude=0.2), level=0.1)
    expected = (np.arange(times.size) + 1 / 12) / F_OSC
    assert np.allclose(times, expected, rtol=0, atol=1e-3 / F_OSC)


def test_frequency_of_uneven_sine():
    t = uneven_time(60)
    assert measure.frequency(t, sine(t, phase=0.4)) == pytest.approx(F_OSC, rel=1e-4)


def test_frequency_counts_whole_periods():
    t = uneven_time(60, f=2 * F_OSC)
    assert measure.frequency(t, sine(t, f=2 * F_OSC)) == pytest.approx(2 * F_OSC, rel=1e-4)


def test_frequency_needs_enough_periods():
    t = uneven_time(30)
    with pytest.raises(MeasureError):
        measure.frequency(t, sine(t), cycles=50)


# -----------------------------------------------------------------------------
# Envelope and start-up
# -----------------------------------------------------------------------------

def test_cycle_peaks_follow_amplitude():
    t = uneven_time(20)
    times, peaks = measure.cycle_peaks(t, sine(t, amplitude=0.15))
    # Peaks are samples, so they sit at most one step off the true top
    assert np.all(peaks <= 0.15)
    assert np.all(peaks > 0.15 * (1 - 3e-3))
    quarter = (np.arange(times.size) + 1.25) / F_OSC
    assert np.allclose(times, quarter, rtol=0, atol=1.5 / (64 * F_OSC))


@pytest.mark.parametrize("fraction", [0.9, 0.5])
def test_startup_time_of_exponential_growth(fraction):
    tau = 0.12e-9
    t = uneven_time(160)
    expected = tau * math.log(fraction * 0.2 / 1e-3)
    result = measure.startup_time(t, growing(t, tau), fraction=fraction)
    assert abs(result - expected) < 1 / F_OSC


def test_startup_time_ignores_early_overshoot():
    t = uneven_time(160)
    v = growing(t, 0.12e-9)
    burst = (t > 0.2e-9) & (t < 0.26e-9)
    v[burst] = 0.2 * np.sin(2 * np.pi * F_OSC * t[burst])
    expected = 0.12e-9 * math.log(180)
    assert abs(measure.startup_time(t, v) - expected) < 1 / F_OSC


def test_startup_time_raises_without_oscillation():
    t = uneven_time(160)
    with pytest.raises(MeasureError):
        measure.startup_time(t, 1e-3 * np.exp(-t / 1e-10))
    with pytest.raises(MeasureError):
        measure.startup_time(t[t < 20 / F_OSC], sine(t[t < 20 / F_OSC]))


def test_startup_time_raises_on_small_amplitude():
    t = uneven_time(160)
    with pytest.raises(MeasureError):
        measure.startup_time(t, sine(t, amplitude=1e-4))


# -----------------------------------------------------------------------------
# Fundamental and output power
# -----------------------------------------------------------------------------

def test_fundamental_amplitude_and_phase():
    t = uneven_time(40)
    v = 0.5 + 0.1 * np.cos(2 * np.pi * F_OSC * t + 0.7) + 0.05 * np.cos(4 * np.pi * F_OSC * t)
    amplitude, phase = measure.fundamental(t, v, F_OSC)
    assert amplitude == pytest.approx(0.1, rel=5e-3)
    assert phase == pytest.approx(0.7, abs=1e-2)


def test_pout_of_100_mv_into_50_ohm():
    t = uneven_time(40)
    v = 0.3 + sine(t, amplitude=0.1, phase=1.1)
    assert measure.pout_dbm(t, v, F_OSC) == pytest.approx(-10.0, abs=0.05)
    assert measure.pout_dbm(t, 2 * v, F_OSC) == pytest.approx(-10.0 + 20 * math.log10(2), abs=0.05)
    assert measure.pout_dbm(t, v, F_OSC, r=100.0) == pytest.approx(-13.01, abs=0.05)


def test_fundamental_needs_whole_window():
    t = uneven_time(10)
    with pytest.raises(MeasureError):
        measure.fundamental(t, sine(t), F_OSC, cycles=20)
    with pytest.raises(MeasureError):
        measure.pout_dbm(t, np.zeros_like(t), F_OSC, cycles=5)


# -----------------------------------------------------------------------------
# Admittance
# -----------------------------------------------------------------------------

def test_single_root_of_parallel_rlc():
    c, l = 110e-15, 34e-12
    f = np.linspace(70e9, 95e9, 251)
    expected = 1 / (2 * np.pi * np.sqrt(l * c))
    assert measure.single_root(f, parallel_rlc(f, 1e-3, c, l)) == pytest.approx(expected, rel=1e-3)


def test_single_root_of_falling_sign():
    f = np.linspace(70e9, 95e9, 26)
    y = 1e-3 - 1j * (f - 81.5e9) * 1e-13
    assert measure.single_root(f, y) == pytest.approx(81.5e9, rel=1e-9)


def test_single_root_on_grid_point():
    f = np.linspace(70e9, 95e9, 26)
    y = 1e-3 + 1j * (f - 80e9)
    assert measure.single_root(f, y) == pytest.approx(80e9, rel=1e-12)


def test_single_root_raises_without_root():
    f = np.linspace(90e9, 100e9, 101)
    with pytest.raises(MeasureError):
        measure.single_root(f, parallel_rlc(f, 1e-3, 110e-15, 34e-12))


def test_single_root_raises_on_two_roots():
    f = np.linspace(70e9, 95e9, 251)
    y = 1e-3 + 1j * (f - 75e9) * (f - 85e9) * 1e-22
    with pytest.raises(MeasureError):
        measure.single_root(f, y)


@pytest.mark.parametrize("g_core, g_tank", [(2.5e-3, 1e-3), (1e-3, 2.5e-3)])
def test_margin_at_root(g_core, g_tank):
    f = np.linspace(70e9, 95e9, 251)
    w = 2 * np.pi * f
    y_core = -g_core + 1j * w * 30e-15
    y_tank = parallel_rlc(f, g_tank, 80e-15, 34e-12)
    f_ss, margin = measure.margin_at_root(f, y_core, y_tank)
    assert f_ss == pytest.approx(1 / (2 * np.pi * np.sqrt(34e-12 * 110e-15)), rel=1e-3)
    assert margin == pytest.approx(g_core / g_tank, rel=1e-9)


def test_margin_at_root_interpolates_and_keeps_sign():
    f = np.linspace(70e9, 95e9, 251)
    y_tank = parallel_rlc(f, 1e-3, 110e-15, 34e-12) + 1e-3 * (f - 70e9) / 25e9
    y_core = 0.5e-3 + 0j * f
    f_ss, margin = measure.margin_at_root(f, y_core, y_tank)
    g_tank = 1e-3 + 1e-3 * (f_ss - 70e9) / 25e9
    assert margin < 0
    assert margin == pytest.approx(-0.5e-3 / g_tank, rel=1e-9)


def test_margin_at_root_raises_on_tank_without_loss():
    f = np.linspace(70e9, 95e9, 251)
    y_tank = parallel_rlc(f, -1e-4, 110e-15, 34e-12)
    with pytest.raises(MeasureError):
        measure.margin_at_root(f, -1e-3 + 0j * f, y_tank)


def test_margin_in_window_skips_a_far_root():
    f = np.linspace(50e9, 120e9, 141)
    w = 2 * np.pi * f
    y_core = -2e-3 + 1j * w * 30e-15
    y_tank = parallel_rlc(f, 1e-3, 80e-15, 34e-12)
    y_tank = y_tank - 1j * np.where(f > 100e9, 1.0, 0.0)
    f_ss, margin = measure.margin_in_window(f, y_core, y_tank)
    assert f_ss == pytest.approx(1 / (2 * np.pi * np.sqrt(34e-12 * 110e-15)), rel=2e-3)
    assert margin == pytest.approx(2.0, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.margin_at_root(f, y_core, y_tank)


def test_resonance_window_spans_ten_percent():
    f = np.linspace(50e9, 120e9, 141)
    keep = measure.resonance_window(f, parallel_rlc(f, 1e-3, 100e-15, 34.4e-12))
    f0 = 1 / (2 * np.pi * np.sqrt(34.4e-12 * 100e-15))
    assert f[keep].min() >= 0.9 * f0 and f[keep].min() < 0.9 * f0 + 0.5e9
    assert f[keep].max() <= 1.1 * f0 and f[keep].max() > 1.1 * f0 - 0.5e9


def test_resonance_window_needs_a_rising_zero():
    f = np.linspace(50e9, 120e9, 141)
    with pytest.raises(MeasureError):
        measure.resonance_window(f, parallel_rlc(f, 1e-3, 100e-15, 10e-12))
    with pytest.raises(MeasureError):
        measure.resonance_window(f, -parallel_rlc(f, 1e-3, 100e-15, 34.4e-12))


# -----------------------------------------------------------------------------
# Band
# -----------------------------------------------------------------------------

def test_band_margin_takes_nearer_edge():
    assert measure.band_margin(76.0e9, 78.5e9) == pytest.approx(1.0e9)
    assert measure.band_margin(75.5e9, 77.8e9) == pytest.approx(0.8e9)
    assert measure.band_margin(78.0e9, 80.0e9) == pytest.approx(-1.0e9)
    assert measure.band_margin(73.0e9, 76.5e9) == pytest.approx(-0.5e9)
    assert measure.band_margin(70e9, 80e9, f_target=72e9) == pytest.approx(2e9)


def test_band_margin_raises_on_swapped_edges():
    with pytest.raises(MeasureError):
        measure.band_margin(78.5e9, 76.0e9)


@pytest.mark.parametrize("edges", [
    [(3, 75.0e9, 77.6e9), (4, 75.8e9, 78.6e9), (5, 76.6e9, 79.5e9)],
    [(5, 76.6e9, 79.5e9), (4, 75.8e9, 78.6e9), (3, 75.0e9, 77.6e9)],
])
def test_best_band_margin_in_both_orders(edges):
    code, margin = measure.best_band_margin(edges)
    assert code == 4
    assert margin == pytest.approx(1.2e9)


def test_best_band_margin_can_be_negative():
    code, margin = measure.best_band_margin([(0, 80e9, 83e9), (1, 79e9, 82e9)])
    assert code == 1
    assert margin == pytest.approx(-2e9)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

T_GOOD = uneven_time(80)
V_GOOD = sine(T_GOOD)
F_GRID = np.linspace(70e9, 95e9, 251)
Y_GOOD = parallel_rlc(F_GRID, 1e-3, 110e-15, 34e-12)

WAVEFORM_CALLS = {
    "crossings":    lambda t, v: measure.crossings(t, v),
    "frequency":    lambda t, v: measure.frequency(t, v),
    "cycle_peaks":  lambda t, v: measure.cycle_peaks(t, v),
    "startup_time": lambda t, v: measure.startup_time(t, v),
    "fundamental":  lambda t, v: measure.fundamental(t, v, F_OSC),
    "pout_dbm":     lambda t, v: measure.pout_dbm(t, v, F_OSC),
}

with_nan = V_GOOD.copy()
with_nan[100] = np.nan
backwards = T_GOOD.copy()
backwards[[50, 51]] = backwards[[51, 50]]

BAD_WAVEFORMS = {
    "missing time":   (None, V_GOOD),
    "missing signal": (T_GOOD, None),
    "empty":          ([], []),
    "nan":            (T_GOOD, with_nan),
    "wrong length":   (T_GOOD, V_GOOD[:-3]),
    "text":           ("0 1 2 3", "0 1 0 -1"),
    "text list":      ([str(x) for x in T_GOOD], [str(x) for x in V_GOOD]),
    "two-dimensional": (np.vstack([T_GOOD, T_GOOD]), np.vstack([V_GOOD, V_GOOD])),
    "backwards time": (backwards, V_GOOD),
    "too short":      (T_GOOD[:2], V_GOOD[:2]),
}


@pytest.mark.parametrize("call", WAVEFORM_CALLS.values(), ids=WAVEFORM_CALLS.keys())
def test_good_waveform_passes(call):
    call(T_GOOD, V_GOOD)


@pytest.mark.parametrize("bad", BAD_WAVEFORMS.values(), ids=BAD_WAVEFORMS.keys())
@pytest.mark.parametrize("call", WAVEFORM_CALLS.values(), ids=WAVEFORM_CALLS.keys())
def test_bad_waveform_raises(call, bad):
    with pytest.raises(MeasureError):
        call(*bad)


@pytest.mark.parametrize("f", [None, "77e9", float("nan"), 0.0, -77e9])
def test_bad_frequency_raises(f):
    with pytest.raises(MeasureError):
        measure.fundamental(T_GOOD, V_GOOD, f)


ROOT_CALLS = {
    "single_root": lambda f, y: measure.single_root(f, y),
    "margin_core": lambda f, y: measure.margin_at_root(f, y, Y_GOOD),
    "margin_tank": lambda f, y: measure.margin_at_root(f, Y_GOOD, y),
}

y_nan = Y_GOOD.copy()
y_nan[10] = complex(np.nan, 0)
f_descending = F_GRID[::-1].copy()

BAD_GRIDS = {
    "missing grid":   (None, Y_GOOD),
    "missing y":      (F_GRID, None),
    "empty":          ([], []),
    "nan":            (F_GRID, y_nan),
    "wrong length":   (F_GRID, Y_GOOD[:-1]),
    "text":           ("70e9 80e9", "1 2"),
    "descending":     (f_descending, Y_GOOD),
    "single point":   (F_GRID[:1], Y_GOOD[:1]),
}


@pytest.mark.parametrize("call", ROOT_CALLS.values(), ids=ROOT_CALLS.keys())
def test_good_grid_passes(call):
    call(F_GRID, Y_GOOD)


@pytest.mark.parametrize("bad", BAD_GRIDS.values(), ids=BAD_GRIDS.keys())
@pytest.mark.parametrize("call", ROOT_CALLS.values(), ids=ROOT_CALLS.keys())
def test_bad_grid_raises(call, bad):
    with pytest.raises(MeasureError):
        call(*bad)


@pytest.mark.parametrize("f_lo, f_hi", [
    (None, 78e9), (76e9, None), (float("nan"), 78e9), (76e9, float("nan")),
    ("76e9", 78e9), ([76e9], 78e9), (True, 78e9),
])
def test_bad_band_edges_raise(f_lo, f_hi):
    with pytest.raises(MeasureError):
        measure.band_margin(f_lo, f_hi)
    with pytest.raises(MeasureError):
        measure.best_band_margin([(0, f_lo, f_hi)])


@pytest.mark.parametrize("edges", [
    None, [], "0 76e9 78e9", [(0, 76e9)], [(0, 76e9, 78e9, 1)], [(1, 78e9, 76e9)], [5],
])
def test_bad_edge_lists_raise(edges):
    with pytest.raises(MeasureError):
        measure.best_band_margin(edges)


def test_errors_are_value_errors():
    assert issubclass(MeasureError, ValueError)
