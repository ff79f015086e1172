# ==============================================================================
# ripple.py  ripple, error and spectrum of a periodic capture
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from measure import MeasureError


class RippleError(MeasureError):
    pass


@dataclass
class Spectrum:
    frequency: np.ndarray
    amplitude: np.ndarray     # peak amplitude of each bin's sinusoid, V
    fundamental: float        # Hz
    line: float               # amplitude at the fundamental, V
    spur: float               # largest other line, V
    spur_frequency: float     # Hz

    @property
    def spur_dbc(self):
        return float(20 * np.log10(self.spur / self.line))


def _check(t, values, start, end):
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.size < 2 or t.shape != values.shape:
        raise RippleError("empty waveform or time and value of unequal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(values))):
        raise RippleError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise RippleError("time is not ascending")
    if not end > start or start < t[0] or end > t[-1] * (1 + 1e-9):
        raise RippleError(f"window {start:g} to {end:g} s lies outside the data ({t[0]:g} to {t[-1]:g} s)")
    return t, values


def resample(t, values, start, end, points):
    """values on an even grid of points from start up to, not including, end."""
    t, values = _check(t, values, start, end)
    grid = start + (end - start) * np.arange(points) / points
    return grid, np.interp(grid, t, values)


def peak_to_peak(t, values, start, end):
    t, values = _check(t, values, start, end)
    inside = (t >= start) & (t <= end)
    window = np.concatenate([values[inside], np.interp([start, end], t, values)])
    return float(np.ptp(window))


@dataclass
class Error:
    mean: float
    rms: float
    peak: float               # largest magnitude


def error(t, values, t_reference, reference, start, end, points=200000):
    """Statistics of values minus reference over a window, on an even grid."""
    grid, a = resample(t, values, start, end, points)
    _, b = resample(t_reference, reference, start, end, points)
    difference = a - b
    return Error(mean=float(np.mean(difference)), rms=float(np.sqrt(np.mean(difference ** 2))),
                 peak=float(np.max(np.abs(difference))))


def spectrum(t, values, start, fundamental, periods, per_period=1000):
    """Hann-windowed spectrum over exactly periods periods of the fundamental.

    The window spans a whole number of periods, so every harmonic falls on a bin
    and its amplitude is read there. The spur is the largest bin outside DC, the
    fundamental and the bins next to them, which the window widens into.
    """
    if periods < 4 or int(periods) != periods:
        raise RippleError(f"{periods!r} is not a whole number of periods of at least 4")
    periods = int(periods)
    end = start + periods / fundamental
    _, v = resample(t, values, start, end, periods * per_period)
    window = np.hanning(v.size + 1)[:-1]
    bins = np.fft.rfft((v - np.mean(v)) * window)
    amplitude = 2 * np.abs(bins) / np.sum(window)
    frequency = np.fft.rfftfreq(v.size, d=1 / (fundamental * per_period))
    line = float(amplitude[periods])
    if not line > 0:
        raise RippleError("no line at the fundamental")
    others = amplitude.copy()
    others[:2] = 0
    others[periods - 1:periods + 2] = 0
    k = int(np.argmax(others))
    return Spectrum(frequency=frequency, amplitude=amplitude, fundamental=fundamental, line=line,
                    spur=float(others[k]), spur_frequency=float(frequency[k]))
