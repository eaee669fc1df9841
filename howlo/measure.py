# =============================================================================
# measure.py
# Waveform and admittance measurements
# =============================================================================

import math
import numbers

import numpy as np


class MeasureError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} must be finite, got {value}")
    return value


def _count(value, name, least=1):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise MeasureError(f"{name} must be an integer, got {value!r}")
    if value < least:
        raise MeasureError(f"{name} must be at least {least}, got {value}")
    return int(value)


def _vector(values, name, kinds="iuf"):
    if values is None:
        raise MeasureError(f"{name} is missing")
    if isinstance(values, (str, bytes)):
        raise MeasureError(f"{name} must be numeric, got text")
    try:
        array = np.asarray(values)
    except ValueError as error:
        raise MeasureError(f"{name} is not a numeric vector ({error})") from None
    if array.dtype.kind not in kinds:
        raise MeasureError(f"{name} must be numeric, got {array.dtype} data")
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array.astype(complex if array.dtype.kind == "c" else float)


def _waveform(t, v):
    t = _vector(t, "time")
    v = _vector(v, "signal")
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} points but signal has {v.size}")
    if t.size < 3:
        raise MeasureError(f"waveform has only {t.size} points")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    if t[-1] <= t[0]:
        raise MeasureError("time span is zero")
    return t, v


def _grid(f, *columns):
    f = _vector(f, "frequency")
    if f.size < 2:
        raise MeasureError(f"frequency grid has only {f.size} point")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequency grid is not ascending")
    checked = []
    for name, column in columns:
        column = _vector(column, name, kinds="iufc")
        if column.size != f.size:
            raise MeasureError(f"{name} has {column.size} points but the grid has {f.size}")
        checked.append(column)
    return f, checked


# -----------------------------------------------------------------------------
# Time domain
# -----------------------------------------------------------------------------

def crossings(t, v, level=0.0):
    """Times of the rising crossings of level, linearly interpolated."""
    t, v = _waveform(t, v)
    level = _number(level, "level")

    below = v[:-1] < level
    above = v[1:] >= level
    index = np.nonzero(below & above)[0]

    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, cycles=50):
    """Frequency over the last whole periods between rising crossings."""
    cycles = _count(cycles, "cycles")
    times = crossings(t, v)
    if times.size < cycles + 1:
        raise MeasureError(f"need {cycles} whole periods, found {max(times.size - 1, 0)}")
    return cycles / (times[-1] - times[-1 - cycles])


def cycle_peaks(t, v):
    """Time and value of the positive peak in every period (the envelope)."""
    t, v = _waveform(t, v)
    times = crossings(t, v)
    if times.size < 2:
        raise MeasureError("signal has no whole period")

    peak_times = []
    peaks = []
    for start, stop in zip(times[:-1], times[1:]):
        inside = np.nonzero((t >= start) & (t <= stop))[0]
        top = inside[np.argmax(v[inside])]
        peak_times.append(t[top])
        peaks.append(v[top])
    return np.array(peak_times), np.array(peaks)


def startup_time(t, v, fraction=0.9, tail_cycles=20, min_amplitude=1e-3):
    """First time from which the envelope stays at or above fraction of its final value.

    The final amplitude is the mean peak of the last tail_cycles periods. The
    time is interpolated on the envelope between the last peak below the
    threshold and the first one above it.
    """
    fraction = _number(fraction, "fraction")
    if not 0.0 < fraction <= 1.0:
        raise MeasureError(f"fraction must lie in (0, 1], got {fraction}")
    tail_cycles = _count(tail_cycles, "tail_cycles")
    min_amplitude = _number(min_amplitude, "min_amplitude")

    times = crossings(t, v)
    if times.size < tail_cycles + 5:
        raise MeasureError(f"signal does not oscillate ({times.size} rising crossings)")

    peak_times, peaks = cycle_peaks(t, v)
    final = float(np.mean(peaks[-tail_cycles:]))
    if final < min_amplitude:
        raise MeasureError(f"final amplitude {final:.3g} is below {min_amplitude:.3g}")

    threshold = fraction * final
    low = np.nonzero(peaks < threshold)[0]
    if low.size == 0:
        return float(peak_times[0])
    first = low[-1] + 1
    if first == peaks.size:
        raise MeasureError("envelope ends below the threshold")

    p0, p1 = peaks[first - 1], peaks[first]
    t0, t1 = peak_times[first - 1], peak_times[first]
    return float(t0 + (threshold - p0) * (t1 - t0) / (p1 - p0))


def fundamental(t, v, f, cycles=20):
    """Peak amplitude and phase (rad) of the component at f over the last whole periods.

    X = 2/Tw * integral of v exp(-j w t) dt over the window Tw = cycles / f,
    by the trapezoidal rule on the simulator's own time points, so that
    v ~ |X| cos(w t + arg X).
    """
    t, v = _waveform(t, v)
    f = _number(f, "f")
    if f <= 0:
        raise MeasureError(f"f must be positive, got {f}")
    cycles = _count(cycles, "cycles")

    window = cycles / f
    start = t[-1] - window
    if start < t[0]:
        raise MeasureError(f"waveform is shorter than {cycles} periods")

    # Window start on an interpolated point
    keep = t > start
    tw = np.concatenate(([start], t[keep]))
    vw = np.concatenate(([np.interp(start, t, v)], v[keep]))

    w = 2.0 * np.pi * f
    integrand = vw * np.exp(-1j * w * tw)
    integral = np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(tw))
    phasor = 2.0 / window * integral
    return float(abs(phasor)), float(np.angle(phasor))


def pout_dbm(t, v, f, r=50.0, cycles=20):
    """Power of the fundamental into r, in dBm."""
    r = _number(r, "r")
    if r <= 0:
        raise MeasureError(f"r must be positive, got {r}")
    amplitude, _ = fundamental(t, v, f, cycles)
    if amplitude == 0:
        raise MeasureError("fundamental is zero")
    return 10.0 * math.log10(amplitude**2 / (2.0 * r) / 1e-3)


# -----------------------------------------------------------------------------
# Admittance
# -----------------------------------------------------------------------------

def single_root(f, y):
    """Frequency of the one sign change of Im(y), linearly interpolated."""
    f, (y,) = _grid(f, ("admittance", y))
    im = y.imag
    sign = np.sign(im)

    # Exact zeros carry no sign, so compare the neighbours around them
    nonzero = np.nonzero(sign)[0]
    change = np.nonzero(sign[nonzero[:-1]] != sign[nonzero[1:]])[0]
    if change.size == 0:
        raise MeasureError("Im(y) has no sign change in the window")
    if change.size > 1:
        raise MeasureError(f"Im(y) changes sign {change.size} times in the window")

    left = nonzero[change[0]]
    right = nonzero[change[0] + 1]
    if right - left == 2:
        return float(f[left + 1])
    if right - left > 2:
        raise MeasureError("Im(y) is zero over several points")
    return float(f[left] - im[left] * (f[right] - f[left]) / (im[right] - im[left]))


def resonance_window(f, y, span=0.1):
    """Mask of the sweep within span of the first rising zero of Im(y)."""
    f, (y,) = _grid(f, ("admittance", y))
    span = _number(span, "span")
    if not 0.0 < span < 1.0:
        raise MeasureError(f"span must lie in (0, 1), got {span}")
    im = y.imag
    rise = np.nonzero((im[:-1] < 0) & (im[1:] >= 0))[0]
    if rise.size == 0:
        raise MeasureError("Im(y) never rises through zero in the sweep")
    k = rise[0]
    f0 = f[k] - im[k] * (f[k + 1] - f[k]) / (im[k + 1] - im[k])
    return (f >= (1 - span) * f0) & (f <= (1 + span) * f0)


def margin_in_window(f, y_core, y_tank, span=0.1):
    """margin_at_root inside the window around the first rising zero of Im(Y)."""
    f, (y_core, y_tank) = _grid(f, ("y_core", y_core), ("y_tank", y_tank))
    keep = resonance_window(f, y_core + y_tank, span)
    return margin_at_root(f[keep], y_core[keep], y_tank[keep])


def margin_at_root(f, y_core, y_tank):
    """Resonance f_ss and the margin -Re(y_core) / Re(y_tank) there."""
    f, (y_core, y_tank) = _grid(f, ("y_core", y_core), ("y_tank", y_tank))
    f_ss = single_root(f, y_core + y_tank)

    g_core = np.interp(f_ss, f, y_core.real)
    g_tank = np.interp(f_ss, f, y_tank.real)
    if g_tank <= 0:
        raise MeasureError(f"Re(y_tank) is {g_tank:.3g} S at the root, not a loss")
    return f_ss, float(-g_core / g_tank)


# -----------------------------------------------------------------------------
# Band
# -----------------------------------------------------------------------------

def band_margin(f_lo, f_hi, f_target=77e9):
    """Distance from f_target to the nearer band edge, negative when outside."""
    f_lo = _number(f_lo, "f_lo")
    f_hi = _number(f_hi, "f_hi")
    f_target = _number(f_target, "f_target")
    if f_hi < f_lo:
        raise MeasureError(f"band edges are swapped (f_lo {f_lo:.6g}, f_hi {f_hi:.6g})")
    return min(f_hi - f_target, f_target - f_lo)


def best_band_margin(edges, f_target=77e9):
    """Code whose band holds f_target with the largest margin, and that margin."""
    if edges is None or isinstance(edges, (str, bytes)):
        raise MeasureError("band edges are missing")
    margins = []
    for entry in edges:
        try:
            code, f_lo, f_hi = entry
        except (TypeError, ValueError):
            raise MeasureError(f"band entry {entry!r} is not (code, f_lo, f_hi)") from None
        margins.append((code, band_margin(f_lo, f_hi, f_target)))
    if not margins:
        raise MeasureError("band edges are empty")
    return max(margins, key=lambda item: item[1])
