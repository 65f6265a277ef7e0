# Tone amplitudes from a transient

import math
from fractions import Fraction

import numpy as np


class WindowError(ValueError):
    pass


# Whole periods are judged to a millionth of a cycle, which is far above the
# rounding of the window ends and far below any real misfit.
CYCLE_TOLERANCE = 1e-6
MIN_POINTS_PER_PERIOD = 8
GRID_POINTS_PER_PERIOD = 16


def common_base(freqs):
    """Return the largest frequency of which every nonzero frequency is a whole multiple."""
    positive = [float(freq) for freq in np.atleast_1d(freqs) if freq != 0]
    if not positive or min(positive) < 0:
        raise WindowError("frequencies must be positive")
    base = positive[0]
    for freq in positive[1:]:
        ratio = Fraction(freq / base).limit_denominator(100000)
        if abs(float(ratio) - freq / base) > 1e-9 * freq / base:
            raise WindowError(f"{freq:.6g} Hz and {base:.6g} Hz have no common period")
        base /= ratio.denominator
    return base


def whole_window(start, end, base):
    """Return the end of the longest window from start to end that holds whole periods of base."""
    periods = math.floor((end - start) * base + CYCLE_TOLERANCE)
    if periods < 1:
        raise WindowError(f"{start:.6g} s to {end:.6g} s holds no whole period "
                          f"of {base:.6g} Hz")
    return start + periods / base


def clean(time, values):
    """Return time and values as arrays, dropping the earlier of repeated time points."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values)
    if time.ndim != 1 or time.shape != values.shape:
        raise WindowError("time and signal must be vectors of the same length")
    if len(time) < 4:
        raise WindowError(f"only {len(time)} time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise WindowError("non-finite time or signal value")
    if np.iscomplexobj(values):
        raise WindowError("a transient signal must be real")

    steps = np.diff(time)
    if np.any(steps < 0):
        raise WindowError("time vector is not increasing")
    keep = np.append(steps > 0, True)
    return time[keep], values[keep].astype(float)


def interpolate(time, values, query):
    """Cubic Hermite interpolation with slopes from second-order differences."""
    slope = np.gradient(values, time)
    index = np.clip(np.searchsorted(time, query, side="right") - 1, 0, len(time) - 2)
    step = time[index + 1] - time[index]
    s = (query - time[index]) / step
    return ((1 + 2 * s) * (1 - s) ** 2 * values[index]
            + s * (1 - s) ** 2 * step * slope[index]
            + s ** 2 * (3 - 2 * s) * values[index + 1]
            + s ** 2 * (s - 1) * step * slope[index + 1])


def grid_count(time, start, stop, fmax):
    """Return the number of uniform samples for the window, refusing too coarse data."""
    span = stop - start
    inside = time[(time >= start) & (time <= stop)]
    if fmax > 0 and len(inside) < MIN_POINTS_PER_PERIOD * fmax * span:
        raise WindowError(f"{len(inside)} time points in the window are too few "
                          f"for {fmax:.6g} Hz (need {MIN_POINTS_PER_PERIOD} a period)")
    count = GRID_POINTS_PER_PERIOD * math.ceil(fmax * span - CYCLE_TOLERANCE)
    if len(inside) > 1:
        count = max(count, math.ceil(span / np.median(np.diff(inside))))
    return max(count, GRID_POINTS_PER_PERIOD)


def check_window(time, start, stop):
    span = stop - start
    if not span > 0:
        raise WindowError(f"empty window {start:.6g} s to {stop:.6g} s")
    slack = 1e-9 * span
    if start < time[0] - slack or stop > time[-1] + slack:
        raise WindowError(f"window {start:.6g} s to {stop:.6g} s lies outside the "
                          f"data ({time[0]:.6g} s to {time[-1]:.6g} s)")


def tone_amplitudes(time, values, freqs, start, stop):
    """Return the complex amplitude of each frequency over the window [start, stop).

    The signal is resampled onto a uniform grid and transformed without a
    window function, so the window must hold a whole number of periods of
    every frequency. A returned amplitude a stands for Re(a exp(j 2 pi f (t - start))).
    """
    time, values = clean(time, values)
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    check_window(time, start, stop)
    if np.any(freqs < 0):
        raise WindowError("frequencies must not be negative")

    # demand whole periods of every frequency
    span = stop - start
    cycles = freqs * span
    bins = np.rint(cycles).astype(int)
    for freq, count in zip(freqs, cycles):
        if freq > 0 and count < 1 - CYCLE_TOLERANCE:
            raise WindowError(f"window of {span:.6g} s is shorter than one period "
                              f"of {freq:.6g} Hz")
        if abs(count - round(count)) > CYCLE_TOLERANCE:
            raise WindowError(f"window of {span:.6g} s holds {count:.6f} periods "
                              f"of {freq:.6g} Hz, not a whole number")

    # resample and transform
    count = grid_count(time, start, stop, freqs.max())
    grid = start + span * np.arange(count) / count
    spectrum = np.fft.rfft(interpolate(time, values, grid)) / count
    return spectrum[bins] * np.where(bins == 0, 1.0, 2.0)


def level_dbv(amplitude):
    """Return a tone amplitude in dBV, refusing one that has no level."""
    if not (np.isfinite(amplitude) and amplitude > 0):
        raise ValueError(f"tone amplitude {amplitude!r} has no level in dB")
    return 20 * np.log10(amplitude)
