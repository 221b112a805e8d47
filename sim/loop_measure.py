# ----------------------------------------------------------------------
# loop_measure.py    Lock figures from loop waveforms
# ----------------------------------------------------------------------
import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != value.shape:
        raise MeasureError("waveform needs equal time and value vectors of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds NaN or infinite points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("waveform time is not monotonic")
    return time, value


# ----------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------
def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    time, value = _checked(time, value)
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    time, value = _checked(time, value)
    at = np.asarray(at, dtype=float)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("sample time outside the waveform")
    return np.interp(at, time, value)


def thermometer_code(time, bits, at, vdd):
    """Number of bits above vdd/2 at each sample time."""
    if len(bits) == 0:
        raise MeasureError("no bits given")
    return sum((sample(time, bit, at) > vdd / 2).astype(int) for bit in bits)


def dither_value(time, bits, at, vdd):
    """Binary value of the dither bits, LSB first."""
    if len(bits) == 0:
        raise MeasureError("no bits given")
    return sum((sample(time, bit, at) > vdd / 2).astype(int) << weight
               for weight, bit in enumerate(bits))


# ----------------------------------------------------------------------
# Lock figures
# ----------------------------------------------------------------------
def phase_error(code, dither):
    """Phase error in TDC steps about the code-16 lock point, dither removed."""
    code = np.asarray(code, dtype=float)
    dither = np.asarray(dither, dtype=float)
    if code.size == 0 or code.shape != dither.shape:
        raise MeasureError("codes and dither values must be equal, non-empty vectors")
    return code - 16.0 - dither / 8.0


def residual_steps(error, last=20):
    """Worst phase error over the last cycles, measured from the lock point."""
    error = np.asarray(error, dtype=float)
    if error.size < last or not np.all(np.isfinite(error)):
        raise MeasureError(f"residual needs {last} finite cycles, got {error.size}")
    return float(np.max(np.abs(error[-last:])))


def count_errors(dco_edges, fb_edges, ref_edges, ratio=32):
    """Reference cycles whose feedback period does not hold exactly ratio DCO cycles.

    Every reference edge must also have exactly one feedback edge within half a
    reference period, so a missing or extra edge counts as an error of its cycle.
    """
    dco_edges = np.asarray(dco_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < 2 or fb_edges.size < 2 or dco_edges.size < ratio:
        raise MeasureError("too few edges to count")
    half = np.median(np.diff(ref_edges)) / 2
    errors = 0
    for edge in ref_edges:
        inside = np.count_nonzero((fb_edges >= edge - half) & (fb_edges < edge + half))
        errors += inside != 1
    for first, second in zip(fb_edges[:-1], fb_edges[1:]):
        held = np.count_nonzero((dco_edges >= first) & (dco_edges < second))
        errors += held != ratio
    return int(errors)


def sign_errors(true_error, correction, threshold=2.0):
    """Cycles whose frequency correction does not oppose a phase error of threshold or more.

    true_error is the phase error in TDC steps taken from the edges (positive
    when the feedback edge is early, so the DCO is fast), and correction is the
    frequency change that the loop made in response (negative when it slows the
    DCO). A correction of zero counts as an error. With no qualifying cycle the
    figure cannot be decided, so MeasureError is raised.
    """
    true_error = np.asarray(true_error, dtype=float)
    correction = np.asarray(correction, dtype=float)
    if true_error.size == 0 or true_error.shape != correction.shape:
        raise MeasureError("errors and corrections must be equal, non-empty vectors")
    qualifying = np.abs(true_error) >= threshold
    if not np.any(qualifying):
        raise MeasureError(f"no cycle has a phase error of {threshold} steps or more")
    opposed = np.sign(correction[qualifying]) == -np.sign(true_error[qualifying])
    return int(np.count_nonzero(~opposed))


def mean_frequency(edges, start, stop):
    """Mean frequency of the edges that fall between start and stop."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size < 3:
        raise MeasureError("fewer than three edges in the window")
    return (inside.size - 1) / (inside[-1] - inside[0])
