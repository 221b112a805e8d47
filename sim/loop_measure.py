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


def static_phase_offset(skew, last=20):
    """Size of the mean feedback skew (s) over the last cycles."""
    skew = np.asarray(skew, dtype=float)
    if skew.size < last or not np.all(np.isfinite(skew)):
        raise MeasureError(f"static phase offset needs {last} finite cycles, got {skew.size}")
    return float(abs(np.mean(skew[-last:])))


def worst_phase_step(figures, runs):
    """Largest phase-step error over the runs, or None while any run lacks its comparison."""
    if not runs or any(name not in figures for name in runs):
        return None
    return max(figures[name] for name in runs)


def count_errors(dco_edges, fb_edges, ref_edges, ratio=32):
    """Reference cycles whose feedback period does not hold exactly ratio DCO cycles.

    Every reference edge must have exactly one feedback edge within half a
    reference period, so a missing or extra edge counts as an error of its cycle.
    Only feedback edges inside those windows are paired into periods, because the
    divider puts out one edge while it is held, before the first judged window.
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
    judged = fb_edges[(fb_edges >= ref_edges[0] - half) & (fb_edges < ref_edges[-1] + half)]
    for first, second in zip(judged[:-1], judged[1:]):
        held = np.count_nonzero((dco_edges >= first) & (dco_edges < second))
        errors += held != ratio
    return int(errors)


def restart_cycles(dco_edges, d2_rising, d2_falling, fb_edges, release):
    """DCO cycles that div2_tspc counts from the release to the first feedback edge.

    The release is asynchronous to the DCO, so the first counted DCO edge can fall
    either side of the div_hold crossing. The count therefore starts at the
    divider's own first d2 transition after the release (one DCO edge each up to
    the first rising d2 edge), and the rest is the span from that rising edge to
    the rising d2 edge that launched the feedback edge, in DCO periods. Spans
    between rising edges carry no latency difference. The launching d2 edge is
    the last one before the feedback edge, which holds while div16's delay is
    under one d2 period (625 ps).
    """
    dco_edges = np.asarray(dco_edges, dtype=float)
    d2_rising = np.asarray(d2_rising, dtype=float)
    d2_falling = np.asarray(d2_falling, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if dco_edges.size < 3:
        raise MeasureError("too few DCO edges for a period")
    period = np.median(np.diff(dco_edges))
    after = fb_edges[fb_edges > release]
    if after.size == 0:
        raise MeasureError("no feedback edge after the release")
    rising = d2_rising[(d2_rising > release) & (d2_rising < after[0])]
    if rising.size < 2:
        raise MeasureError("fewer than two d2 edges between the release and the first feedback edge")
    if after[0] - rising[-1] > np.median(np.diff(rising)):
        raise MeasureError("no d2 edge within one d2 period before the first feedback edge")
    leading = np.count_nonzero((d2_falling > release) & (d2_falling < rising[0]))
    span = (rising[-1] - rising[0]) / period
    if abs(span - round(span)) > 0.25:
        raise MeasureError(f"d2 span of {span:.2f} DCO periods is not a whole number")
    return int(leading + 1 + round(span))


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


# ----------------------------------------------------------------------
# Presets
# ----------------------------------------------------------------------
def code_centre(skews, codes, code):
    """Skew midway between the outer boundaries of one code in a fine sweep, and
    the number of sweep points that break monotonic order (bubbles)."""
    order = np.argsort(skews)
    skews, codes = np.asarray(skews)[order], np.asarray(codes)[order]
    bubbles = int(np.count_nonzero(np.diff(codes) > 0))
    above = np.nonzero(codes > code)[0]
    below = np.nonzero(codes < code)[0]
    if above.size == 0 or below.size == 0 or np.count_nonzero(codes == code) == 0:
        raise MeasureError(f"TDC fine sweep does not hold code {code} and both neighbours: codes {codes}")
    last_above = above[-1]
    first_below = np.nonzero(codes >= code)[0][-1] + 1
    if last_above + 1 >= codes.size or first_below >= codes.size or first_below <= last_above:
        raise MeasureError(f"TDC fine sweep has no clear code {code}: codes {codes}")
    early = (skews[last_above] + skews[last_above + 1]) / 2
    late = (skews[first_below - 1] + skews[first_below]) / 2
    return (early + late) / 2, late - early, bubbles


def fitted_centre(skews, codes, code):
    """Skew at which the least-squares line through a fine sweep's codes reads code.
    On even codes that is the middle of the code, and a point that a 20 ps step
    misreads by one code moves it by a fraction of a step instead of a whole edge."""
    skews, codes = np.asarray(skews, dtype=float), np.asarray(codes, dtype=float)
    if skews.shape != codes.shape or skews.size < 4 or not np.all(np.isfinite(skews)):
        raise MeasureError("a fitted centre needs four or more finite points")
    if not codes.min() < code < codes.max():
        raise MeasureError(f"the sweep does not read either side of code {code}: codes {codes}")
    slope, intercept = np.polyfit(skews, codes, 1)
    if slope >= 0:
        raise MeasureError(f"codes do not fall with the feedback delay: codes {codes}")
    return (code - intercept) / slope


def local_fine_step(codes, table, code):
    """Fall in frequency per fine unit over the table segment that holds code."""
    segment = int(np.clip(np.searchsorted(codes, code, side="right") - 1, 0, len(codes) - 2))
    return (table[segment] - table[segment + 1]) / (codes[segment + 1] - codes[segment])


# ----------------------------------------------------------------------
# Plant for the model
# ----------------------------------------------------------------------
def tdc_thresholds(skews, codes, count=32):
    """Phase lead (reference minus feedback time) at which the code rises from c to c + 1,
    for c = 0 to count - 1, from a sweep of feedback skews (feedback minus reference).

    The codes are first put in rising order along the phase lead, so a bubble (a
    conversion that reads across a neighbour) leaves every threshold where the
    count of readings puts it, rather than widening one code and narrowing the
    next. Each threshold then lies midway between the last point that reads c
    or less and the first that reads more. A code that no point reads gets no
    width: it is narrower than the sweep's spacing, or missing.
    """
    skews = np.asarray(skews, dtype=float)
    codes = np.asarray(codes)
    if skews.ndim != 1 or skews.shape != codes.shape or skews.size < 2 * count:
        raise MeasureError(f"a sweep of {count} codes needs {2 * count} or more points")
    if not np.all(np.isfinite(skews)):
        raise MeasureError("sweep skews hold NaN or infinite points")
    order = np.argsort(-skews)
    advance, codes = -skews[order], codes[order]
    steps = np.diff(codes)
    if np.count_nonzero(steps < 0) * 4 > np.count_nonzero(steps > 0):
        raise MeasureError(f"codes do not rise with the phase lead: codes {codes}")
    codes = np.sort(codes)
    if codes[0] != 0 or codes[-1] != count:
        raise MeasureError(f"the sweep does not run from code 0 to code {count}: codes {codes}")
    thresholds = []
    for code in range(count):
        last = np.nonzero(codes <= code)[0][-1]
        if last + 1 >= codes.size:
            raise MeasureError(f"no point reads above code {code}")
        thresholds.append(0.5 * (advance[last] + advance[last + 1]))
    return np.array(thresholds)


def smooth_thresholds(thresholds, degree=3):
    """A polynomial in the code through the thresholds, and the rms residual. Each
    threshold of a sweep on a 20 ps maximum step carries about a picosecond of
    numerical timing noise, more than the spread of the codes themselves."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.ndim != 1 or thresholds.size <= degree + 1 or not np.all(np.isfinite(thresholds)):
        raise MeasureError("thresholds to smooth must be finite and more than the degree plus one")
    codes = np.arange(thresholds.size)
    fitted = np.polyval(np.polyfit(codes, thresholds, degree), codes)
    if np.any(np.diff(fitted) <= 0):
        raise MeasureError("smoothed thresholds do not rise with the code")
    return fitted, float(np.sqrt(np.mean((fitted - thresholds) ** 2)))


def band_map_fit(highest, bit_frequencies, band, band_ends, fine_codes=64):
    """Tank capacitance of each coarse code and of one fine unit, relative to band 0
    at fine 0, on the law f = highest / sqrt(1 + C).

    bit_frequencies holds band 2^k at fine 0 for every coarse bit k, and band_ends
    the given band at fine 0 and at the top fine code. Returns the capacitance of
    every coarse code (the sum of its bits), the fine unit's, and the error of the
    sum of bits at the measured band, in Hz.
    """
    values = np.asarray([highest, *bit_frequencies, *band_ends], dtype=float)
    if np.any(~np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("DCO frequencies must be finite and positive")
    bits = (highest / np.asarray(bit_frequencies, dtype=float)) ** 2 - 1.0
    if np.any(bits <= 0):
        raise MeasureError("a coarse bit raised the frequency")
    codes = np.arange(2 ** bits.size)
    coarse = np.array([sum(bits[k] for k in range(bits.size) if (code >> k) & 1) for code in codes])
    top, bottom = band_ends
    base = (highest / top) ** 2 - 1.0
    fine = ((highest / bottom) ** 2 - 1.0 - base) / fine_codes
    if fine <= 0:
        raise MeasureError("the fine bank raised the frequency")
    fit_error = highest / np.sqrt(1.0 + coarse[band]) - top
    return coarse, fine, float(fit_error)


WORD_SLOPES    = np.arange(-1.0, 1.0005, 0.002) * 1e-12   # s a tap
WORD_TOLERANCE = 1.0e-12


def word_offset_line(arrivals, words, tolerance=WORD_TOLERANCE):
    """Sense-amplifier offset of every tap as a line over the tap index, from the
    conversions' own words: tap k reads high while its arrival difference
    (start-line tap minus stop-line tap crossing) lies under o_k.

    Each high tap bounds the line from below and each low tap from above. The
    slope with the widest gap between the bounds is taken, and the intercept
    in its middle. A gap narrower than -tolerance means the words disagree with
    any line by more than that. Returns the offset of every tap, the intercept,
    the slope and the gap, all in s.
    """
    arrivals = np.asarray(arrivals, dtype=float)
    words = np.asarray(words)
    if arrivals.ndim != 2 or arrivals.shape != words.shape or arrivals.shape[0] < 2:
        raise MeasureError("offset line needs two or more conversions of arrivals and words alike")
    if not np.all(np.isfinite(arrivals)) or not np.all((words == 0) | (words == 1)):
        raise MeasureError("arrivals must be finite and words of 0 and 1")
    high, low = words == 1, words == 0
    if not high.any() or not low.any():
        raise MeasureError("the words hold no high or no low tap, so they bound no offset")
    taps = np.arange(arrivals.shape[1])
    shifted = arrivals[None, :, :] - WORD_SLOPES[:, None, None] * taps[None, None, :]
    below = np.where(high[None], shifted, -np.inf).max(axis=(1, 2))
    above = np.where(low[None], shifted, np.inf).min(axis=(1, 2))
    best = int(np.argmax(above - below))
    gap = float(above[best] - below[best])
    if gap < -tolerance:
        raise MeasureError(f"the words disagree with every offset line by {-gap * 1e12:.2f} ps or more")
    slope = float(WORD_SLOPES[best])
    intercept = 0.5 * float(above[best] + below[best])
    return intercept + slope * taps, intercept, slope, gap
