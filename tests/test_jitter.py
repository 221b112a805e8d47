# ----------------------------------------------------------------------
# test_jitter.py    Tests of the jitter measurement
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from model.jitter import integrated_jitter, rms_time_error, time_error

REFERENCE = 10e-9
OUTPUT    = 625e-12


def modulated_clock(period, duration, tones=(), start=3e-9):
    """Edges of a clock with sinusoidal phase modulation, tones as (peak s, Hz)."""
    index = np.arange(int(round(duration / period)))
    ideal = start + index * period
    edges = ideal.copy()
    for peak, frequency in tones:
        edges += peak * np.sin(2 * np.pi * frequency * ideal + 0.3)
    return edges


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------
def test_tone_inside_band():
    edges = modulated_clock(REFERENCE, 1e-3, [(1e-12, 1e6)])
    assert integrated_jitter(edges) == pytest.approx(1e-12 / math.sqrt(2), rel=0.05, abs=0)
    assert rms_time_error(edges) == pytest.approx(1e-12 / math.sqrt(2), rel=0.02, abs=0)


def test_double_amplitude_doubles_jitter():
    single = integrated_jitter(modulated_clock(REFERENCE, 1e-3, [(1e-12, 1e6)]))
    double = integrated_jitter(modulated_clock(REFERENCE, 1e-3, [(2e-12, 1e6)]))
    assert double == pytest.approx(math.sqrt(2) * 1e-12, rel=0.05, abs=0)
    assert double / single == pytest.approx(2, rel=0.01, abs=0)


def test_tone_below_band_is_excluded():
    edges = modulated_clock(REFERENCE, 2e-3, [(1e-12, 5e3)])
    assert integrated_jitter(edges) < 0.05e-12
    assert rms_time_error(edges) > 0.6e-12


def test_tone_above_band_is_excluded_at_the_output_rate():
    inside = modulated_clock(OUTPUT, 250e-6, [(0.5e-12, 20e6)])
    both = modulated_clock(OUTPUT, 250e-6, [(0.5e-12, 20e6), (2e-12, 80e6)])
    expected = 0.5e-12 / math.sqrt(2)
    assert integrated_jitter(inside) == pytest.approx(expected, rel=0.05, abs=0)
    assert integrated_jitter(both) == pytest.approx(expected, rel=0.05, abs=0)


def test_white_time_error_scales_with_band():
    rng = np.random.default_rng(7)
    edges = modulated_clock(OUTPUT, 250e-6) + 1e-12 * rng.standard_normal(400000)
    expected = 1e-12 * math.sqrt((50e6 - 10e3) / (0.5 / OUTPUT))
    assert integrated_jitter(edges) == pytest.approx(expected, rel=0.05, abs=0)
    assert integrated_jitter(edges, 10e3, 100e6) == pytest.approx(math.sqrt(2) * expected,
                                                                   rel=0.05, abs=0)


def test_mean_frequency_is_removed():
    edges = modulated_clock(OUTPUT * (1 + 300e-6), 250e-6, [(1e-12, 1e6)])
    assert integrated_jitter(edges) == pytest.approx(1e-12 / math.sqrt(2), rel=0.05, abs=0)
    error, period = time_error(edges)
    assert period == pytest.approx(OUTPUT * (1 + 300e-6), rel=1e-9, abs=0)
    assert abs(error.mean()) < 1e-18


def test_period_is_the_least_squares_slope():
    # One late edge at the end of 16: the end-to-end period reads 1 ps / 15 long, while the
    # least-squares slope of a lone step at index 15 is 6 (1 ps) / (16 17) = 22.06 fs.
    edges = 1e-9 * np.arange(16)
    edges[-1] += 1e-12
    error, period = time_error(edges)
    assert (period - 1e-9) * 1e15 == pytest.approx(22.06, abs=0.01)
    assert abs(error.mean()) < 1e-18


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------
def test_empty_edge_list_raises():
    with pytest.raises(ValueError):
        integrated_jitter([])
    with pytest.raises(ValueError):
        rms_time_error(np.array([]))


def test_nan_edge_raises():
    edges = modulated_clock(REFERENCE, 1e-3)
    edges[500] = np.nan
    with pytest.raises(ValueError):
        integrated_jitter(edges)
    edges[500] = np.inf
    with pytest.raises(ValueError):
        rms_time_error(edges)


def test_swapped_edges_raise():
    edges = modulated_clock(REFERENCE, 1e-3)
    edges[[700, 701]] = edges[[701, 700]]
    with pytest.raises(ValueError):
        integrated_jitter(edges)
    edges = modulated_clock(REFERENCE, 1e-3)
    edges[900] = edges[899]
    with pytest.raises(ValueError):
        integrated_jitter(edges)


def test_garbled_shape_or_band_raises():
    edges = modulated_clock(REFERENCE, 1e-3)
    with pytest.raises(ValueError):
        integrated_jitter(edges.reshape(-1, 2))
    with pytest.raises(ValueError):
        integrated_jitter(edges, low=50e6, high=10e3)
    with pytest.raises(ValueError):
        integrated_jitter(edges, low=10e3, high=60e6)


def test_record_too_short_for_lower_band_edge_raises():
    with pytest.raises(ValueError):
        integrated_jitter(modulated_clock(REFERENCE, 100e-6, [(1e-12, 1e6)]))
