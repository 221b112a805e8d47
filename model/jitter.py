# ----------------------------------------------------------------------
# jitter.py    Integrated and rms jitter of a clock's edges
# ----------------------------------------------------------------------
from __future__ import annotations

import math
from typing import NamedTuple

import numpy as np
from scipy.signal import periodogram

BAND_LOW  = 10e3
BAND_HIGH = 50e6


class TimeError(NamedTuple):
    error:  np.ndarray
    period: float


# ----------------------------------------------------------------------
# Time error against an ideal clock
# ----------------------------------------------------------------------
def time_error(edges) -> TimeError:
    """Edge times less the least-squares ideal clock of the same mean frequency."""
    times = np.asarray(edges, dtype=float)
    if times.ndim != 1 or len(times) < 16:
        raise ValueError("need a one-dimensional list of at least 16 edges")
    if not np.all(np.isfinite(times)):
        raise ValueError("edge list holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError("edge times must rise strictly")

    index = np.arange(len(times), dtype=float)
    rough = (times[-1] - times[0]) / (len(times) - 1)
    residual = times - times[0] - rough * index
    slope, intercept = np.polyfit(index, residual, 1)
    return TimeError(residual - (intercept + slope * index), rough + slope)


def rms_time_error(edges) -> float:
    return float(np.sqrt(np.mean(time_error(edges).error ** 2)))


# ----------------------------------------------------------------------
# Integrated jitter
# ----------------------------------------------------------------------
def _spectrum(error: np.ndarray, period: float) -> tuple[np.ndarray, np.ndarray]:
    return periodogram(error, fs=1 / period, window="hann", detrend=False,
                       scaling="density")


def time_error_spectrum(edges) -> tuple[np.ndarray, np.ndarray]:
    """One-sided density of the time error in s^2/Hz, Hann-windowed periodogram."""
    return _spectrum(*time_error(edges))


def integrated_jitter(edges, low: float = BAND_LOW, high: float = BAND_HIGH) -> float:
    """Rms time error of the edges inside low to high, in seconds."""
    if not (0 < low < high):
        raise ValueError("band must satisfy 0 < low < high")
    error, period = time_error(edges)
    duration = period * len(error)
    # Two periods of the lower edge put it on the second bin, clear of the window's
    # main lobe about zero. The margin allows for the edge count of a whole run.
    if duration < 1.99 / low:
        raise ValueError(f"record of {duration:.3g} s cannot resolve {low:.3g} Hz")
    if high > 0.5 / period * (1 + 1e-6):
        raise ValueError("upper band edge lies above half the edge rate")

    frequency, density = _spectrum(error, period)
    inside = (frequency >= low) & (frequency <= high)
    resolution = frequency[1] - frequency[0]
    return math.sqrt(float(np.sum(density[inside])) * resolution)
